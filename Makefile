PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := rtl/kengro_decode.sv rtl/kengro_ctrl.sv benches/channel_logic.sv

.PHONY: all setup rtl channel test pytest signoff clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

build/rtl/channel_logic.vvp: $(LOGIC)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s channel_logic $(LOGIC)

rtl: build/rtl/channel_logic.vvp

channel: setup rtl
	signoff sim signoff/kengro.toml channel --corner tt | tee build/channel.tt.log
	@grep -h "^interval" build/signoff/kengro.sim.channel/spec/channel/tt/post.log 2>/dev/null || true

pytest: setup
	$(PYTHON) -m pytest -q

signoff: rtl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
