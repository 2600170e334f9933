PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := rtl/kengro_decode.sv rtl/kengro_ctrl.sv benches/channel_logic.sv

.PHONY: all setup rtl lint layout layout-png datasheet channel agreement reset-test rtl-test flow model model-lint test pytest signoff crossings clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

build/rtl/channel_logic.vvp: $(LOGIC)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s channel_logic $(LOGIC)

rtl: lint build/rtl/channel_logic.vvp

lint:
	verilator --lint-only -Wall --quiet --top-module kengro_ctrl rtl/kengro_decode.sv rtl/kengro_ctrl.sv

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

# datasheet tables and plots from the last signoff run of both configurations
datasheet: layout-png
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m measure.datasheet

# the logic around the real-number model, one run a parameter table
RTL_TABLES := tt slow fast overflow
RTL_TEST := rtl/kengro_decode.sv rtl/kengro_ctrl.sv model/kengro_model.sv benches/rtl_test.sv

build/rtl/rtl_test.vvp: $(RTL_TEST)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s rtl_test $(RTL_TEST)

rtl-test: lint build/rtl/rtl_test.vvp
	@total=0; \
	for table in $(RTL_TABLES); do \
		log=build/rtl/rtl_test_$$table.log; \
		vvp -n build/rtl/rtl_test.vvp +params=tests/cases/rtl_$$table.txt > $$log 2>&1 \
			|| { cat $$log; echo "rtl test on table $$table stopped" >&2; exit 1; }; \
		count=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $$log); \
		[ "$$(grep -c '^failures = ' $$log)" = 1 ] && [ -n "$$count" ] \
			|| { cat $$log; echo "rtl test on table $$table gave no failure count" >&2; exit 1; }; \
		sed -n "s/^rtl \(check\|step\)/rtl $$table \1/p" $$log; \
		echo "failures_$$table = $$count"; \
		total=$$((total + count)); \
	done; \
	echo "failures = $$total"

# real-number model: its testbench with the logic, a lint, and the model bench at typical
MODEL := model/kengro_model.sv rtl/kengro_decode.sv rtl/kengro_ctrl.sv model/kengro_model_tb.sv

build/model/kengro_model_tb.vvp: $(MODEL)
	mkdir -p build/model
	iverilog -g2012 -o $@ -s kengro_model_tb $(MODEL)

# several processes drive the model's outputs and its delays come from the table
model-lint: build/model/kengro_model_tb.vvp
	verilator --lint-only -Wall -Wno-BLKSEQ -Wno-ZERODLY -Wno-MULTIDRIVEN -Wno-UNUSEDSIGNAL --timing model/kengro_model.sv

model: setup layout model-lint
	signoff sim signoff/kengro.toml model --corner tt
	@grep " = " build/signoff/kengro.sim.model/spec/model/tt/command.log

agreement: setup rtl layout
	signoff sim signoff/kengro.toml agreement --corner tt
	@cat build/signoff/kengro.sim.agreement/spec/agreement/tt/command.log

reset-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/reset_test.vvp -s reset_test rtl/kengro_decode.sv rtl/kengro_ctrl.sv benches/reset_test.sv
	vvp -n build/rtl/reset_test.vvp | grep " = "

# stock ORFS flow of the logic in build/flow, two threads, then its figures
flow:
	flow/run.sh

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
