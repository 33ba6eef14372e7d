SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp

FSM_SOURCES := rtl/uvmon_trim.sv benches/uvmon_trim_cosim.sv

.PHONY: all fsm rtl-check test monitor check clean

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

clean:
	rm -rf build
