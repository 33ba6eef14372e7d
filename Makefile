SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp

FSM_SOURCES := rtl/uvmon_trim.sv benches/uvmon_trim_cosim.sv

BENCHES := threshold delay hysteresis supply monitor preamp divider divider_tap decision

.PHONY: all fsm rtl-check test monitor check cpu-times clean

all: fsm

# LOGIC
build/uvmon_trim_cosim.vvp: $(FSM_SOURCES)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $(FSM_SOURCES)

fsm: build/uvmon_trim_cosim.vvp

rtl-check:
	mkdir -p build
	yosys -q -p "read_slang rtl/uvmon_trim.sv; synth -top uvmon_trim; check -assert" -l build/uvmon_trim.synth.log

# TESTS OF THE BENCHES' MEASUREMENTS
test: fsm
	$(PYTHON) tests/run_tests.py

# MAIN JOB: WHOLE CIRCUIT AT THE TYPICAL CORNER
monitor: fsm
	signoff sim signoff/uvmon.toml monitor --corner tt

# EVERYTHING THAT CI RUNS
check: fsm rtl-check test
	signoff run signoff/uvmon.toml

# CPU SECONDS OF ONE SIMULATION OF EACH BENCH AT TT
cpu-times: fsm
	mkdir -p build/cpu
	printf '%s\n' $(BENCHES) | xargs -P 8 -I{} sh -c \
	  '/usr/bin/time -f "{} %U %S" -o build/cpu/{}.time signoff sim signoff/uvmon.toml {} --corner tt --samples 0 --out build/cpu/{} > build/cpu/{}.log 2>&1'
	cat build/cpu/*.time | awk '{ printf "%-12s %6.1f s\n", $$1, $$2 + $$3 }'

clean:
	rm -rf build
