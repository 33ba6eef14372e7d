SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp

FSM_SOURCES := rtl/uvmon_trim.sv benches/uvmon_trim_cosim.sv

BENCHES := threshold delay hysteresis supply supply_step trim_change monitor enable preamp divider divider_tap decision model model_ov fsm fsm_reset flow \
  ov_threshold ov_delay ov_hysteresis ov_enable window_supply
DRAWN := uvmon_buffer uvmon_preamp uvmon_decision

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(PYTHON_EXE)
JOBS ?= 8

.PHONY: all fsm rtl-check layout layout-images test monitor check crossings hysteresis-mismatch ov-hysteresis-mismatch window-sweeps cpu-times model-params mismatch clean

all: fsm layout

# LOGIC
build/uvmon_trim_cosim.vvp: $(FSM_SOURCES)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $(FSM_SOURCES)

fsm: build/uvmon_trim_cosim.vvp

rtl-check:
	mkdir -p build
	yosys -q -p "read_slang rtl/uvmon_trim.sv; synth -top uvmon_trim; check -assert" -l build/uvmon_trim.synth.log

# LAYOUT
# Each drawn block has one Magic script, which writes its .mag and GDS under build/layout. The
# scripts share their drawing procedures from layout/draw.tcl.
# Magic exits with 0 after an error in a script, so the views are removed first and must exist after.
build/layout/%.mag build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f build/layout/$*.mag build/layout/$*.gds
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	test -s build/layout/$*.mag && test -s build/layout/$*.gds || { tail -20 build/layout/$*.log; exit 1; }

layout: $(DRAWN:%=build/layout/%.mag)

doc/%_layout.png: build/layout/%.gds doc/plot_layout.py
	$(LAYOUT_PYTHON) doc/plot_layout.py $< $@

layout-images: $(DRAWN:%=doc/%_layout.png)

# TESTS OF THE BENCHES' MEASUREMENTS
test: fsm
	TEST_JOBS=$(JOBS) $(PYTHON) tests/run_tests.py

# MAIN JOB: WHOLE CIRCUIT AT THE TYPICAL CORNER
monitor: fsm layout
	signoff sim signoff/uvmon.toml monitor --corner tt

# EVERYTHING THAT CI RUNS
# The drawn blocks are signed off beside the monitor, each on one core, because their KLayout DRC must
# run on one thread. They finish long before the monitor, so it keeps every core.
check: fsm rtl-check test layout
	mkdir -p build/signoff
	for block in $(DRAWN); do signoff run -j 1 signoff/$$block.toml > build/signoff/$$block.log 2>&1 & done; \
	status=0; signoff run -j $(JOBS) signoff/uvmon.toml || status=1; \
	for block in $(DRAWN); do wait -n || status=1; done; \
	for block in $(DRAWN); do cat build/signoff/$$block.log; done; exit $$status

# SHORTEST BENCH OF EACH BLOCK AT THE CROSSINGS, OUTSIDE CI
CROSSINGS := ss_cold_high_vdd,ff_hot_low_vdd,ff_cold,ss_cold_low_rc,ss_hot_high_rc,ff_hot_high_rc
CROSSING_BENCHES := divider_tap preamp decision delay hysteresis enable supply_step ov_delay ov_hysteresis ov_enable

crossings: fsm layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 8 --out build/crossings

# HYSTERESIS OVER MISMATCH WHERE IT IS NARROWEST, OUTSIDE CI
# 20 samples at code 31 and 20 at code 16, fast at -40 C and 1.98 V, with every row of the bench there.
hysteresis-mismatch: fsm layout
	signoff sim benches/crossings.toml hysteresis --corner ff_cold --samples 20 -j $(JOBS) --out build/hysteresis_mismatch

# SWEEPS OF THE WINDOW, OUTSIDE CI
# The overvoltage rows at the bias ends, the end codes and the fast cold crossing, with the window's
# benches' other rows, at the four corners.
window-sweeps: fsm layout
	signoff sim benches/sweeps.toml ov_delay ov_hysteresis ov_enable window_supply --samples 0 -j $(JOBS) --out build/window_sweeps

# OVERVOLTAGE HYSTERESIS OVER MISMATCH AT BOTH ENDS, OUTSIDE CI
# 20 samples at code 31 fast at -40 C and 1.98 V, and at code 0 at ss_hot, where it is widest.
ov-hysteresis-mismatch: fsm layout
	signoff sim benches/crossings.toml ov_hysteresis --corner ff_cold,ss_hot --samples 20 -j $(JOBS) --out build/ov_hysteresis_mismatch

# CPU SECONDS OF ONE SIMULATION OF EACH BENCH AT TT
cpu-times: fsm layout
	mkdir -p build/cpu
	printf '%s\n' $(BENCHES) | xargs -P 8 -I{} sh -c \
	  '/usr/bin/time -f "{} %U %S" -o build/cpu/{}.time signoff sim signoff/uvmon.toml {} --corner tt --samples 0 --out build/cpu/{} > build/cpu/{}.log 2>&1'
	cat build/cpu/*.time | awk '{ printf "%-12s %6.1f s\n", $$1, $$2 + $$3 }'

# MODEL PARAMETERS AT THE FOUR CORNERS
# The fsm bench reads the typical set. Each file joins the two model benches' files from their run folders.
model-params: fsm layout
	signoff sim signoff/uvmon.toml model model_ov --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 8 --out build/model
	for corner in tt ss_cold ss_hot ff_hot; do \
	  { echo "# Written by make model-params from the model benches at $$corner (signoff sim, extracted core)."; \
	    cat build/model/spec/model/$$corner/uvmon_model_$$corner.params \
	        build/model/spec/model_ov/$$corner/uvmon_model_$$corner.params; } > model/uvmon_model_$$corner.params; \
	done

# LONG MISMATCH RUN AT TT, OUTSIDE CI
# 200 samples of the trimmed threshold, and of the untrimmed trip and hysteresis at code 16.
mismatch: fsm layout
	signoff sim signoff/uvmon.toml threshold model --corner tt --samples 200 -j $(JOBS) --out build/mismatch

clean:
	rm -rf build
