PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := rtl/kengro_decode.sv rtl/kengro_ctrl.sv benches/channel_logic.sv

.PHONY: all setup rtl layout layout-png channel agreement reset-test test pytest signoff crossings clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

build/rtl/channel_logic.vvp: $(LOGIC)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s channel_logic $(LOGIC)

rtl: build/rtl/channel_logic.vvp

# drawn core, and its schematic for the match without the estimated wire loads
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORE := circuits/kengro_core.sp circuits/kengro_ring.sp circuits/kengro_latch.sp

build/gds/kengro_core.gds: layout/kengro_core.py
	$(KLAYOUT) -rd out=$@ -r layout/kengro_core.py

build/lvs/kengro_core.sp: $(CORE)
	mkdir -p build/lvs
	cat $(CORE) | grep -v cparasitic > $@

layout: build/gds/kengro_core.gds build/lvs/kengro_core.sp

layout-png: layout
	$(KLAYOUT) -rd gds=build/gds/kengro_core.gds -rd png=doc/kengro_core.png -r layout/kengro_core_png.py

agreement: setup rtl layout
	signoff sim signoff/kengro.toml agreement --corner tt
	@cat build/signoff/kengro.sim.agreement/spec/agreement/tt/command.log

reset-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/reset_test.vvp -s reset_test rtl/kengro_decode.sv rtl/kengro_ctrl.sv benches/reset_test.sv
	vvp -n build/rtl/reset_test.vvp | grep " = "

channel: setup rtl
	signoff sim signoff/kengro.toml channel --corner tt
	@cat build/signoff/kengro.sim.channel/spec/channel/tt*/post.log

pytest: setup
	$(PYTHON) -m pytest -q

signoff: rtl layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

# each block's shortest bench at the crossings the locked corners leave out,
# one bench and corner a run; the figures are recorded in the crossings page
CROSS_BENCHES := rearm bias noise counter modes
crossings: setup rtl layout
	mkdir -p build/crossings
	@for bench in $(CROSS_BENCHES); do \
		case $$bench in rearm) at="--at vex=3.0"; slow="";; counter) at=""; slow="--at fclk=1.3e9";; *) at=""; slow="";; esac; \
		signoff sim signoff/kengro.toml $$bench --corner slow --at temp=85 $$at $$slow --out build/crossings/$$bench.slow_hot > build/crossings/$$bench.slow_hot.log 2>&1; \
		signoff sim signoff/kengro.toml $$bench --corner fast --at vdd=1.08 $$at --out build/crossings/$$bench.fast_low > build/crossings/$$bench.fast_low.log 2>&1; \
		signoff sim signoff/crossings/kengro.toml $$bench --corner fast_wcs $$at --out build/crossings/$$bench.fast_wcs > build/crossings/$$bench.fast_wcs.log 2>&1; \
		signoff sim signoff/crossings/kengro.toml $$bench --corner slow_bcs $$at $$slow --out build/crossings/$$bench.slow_bcs > build/crossings/$$bench.slow_bcs.log 2>&1; \
		tail -n 3 build/crossings/$$bench.*.log; \
	done

clean:
	rm -rf build
