from run_tests import test

import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import fsm  # noqa: E402
import fsm_reset  # noqa: E402
from run_deck import BenchError, figures  # noqa: E402

# Trips of 0.990 V at code 0 down to 0.9125 V at code 31, 2.5 mV apart
STRAIGHT = {"vth_center_v": 0.950, "trim_step_v": 0.0025, "trim_bow_v": 0.0, "hysteresis_v": 0.014,
            "delay_fixed_ns": 4.3, "delay_charge_vns": 0.2, "delay_knee_v": 0.0055, "wake_ns": 500}
PARAMETER_FILE = ("# typical\nvth_center_v 0.94954\ntrim_step_v 0.0025848\ntrim_bow_v 7.16e-06\nhysteresis_v 0.01381\n"
                  "delay_fixed_ns 4.3097\ndelay_charge_vns 0.20775\ndelay_knee_v 0.005493\nwake_ns 500\n")
FINISH = "/work/benches/fsm_tb.sv:290: $finish called at 15352000 (1ps)\n"


def refused(function, *arguments):
    try:
        function(*arguments)
    except BenchError:
        return
    raise AssertionError(f"{function.__name__} did not fail")


def tb_output(searches, best, errors=0):
    lines = [f"error at {100 * (number + 1)}.000 ns: preset is 1 in cycle {number}"
             for number in range(min(errors, 30))]
    lines += [f"search {number} done {done} trim {trim} range_error {error}"
              for number, (done, trim, error) in enumerate(searches, 1)]
    return "\n".join([*lines, f"best_code {best}", f"errors {errors}", "end of run"]) + "\n" + FINISH


def case(code, offset, searches, errors=0):
    values = fsm.placed(STRAIGHT, code, fsm.RAIL + offset)
    return values, fsm.parse_run(tb_output(searches, fsm.best_code(values), errors), len(searches))


# MODEL PARAMETERS AND EXPECTED ENDS

@test
def fsm_parameters_and_placement():
    values = fsm.read_parameters(PARAMETER_FILE)
    assert values["trim_step_v"] == 0.0025848 and values["wake_ns"] == 500, values
    moved = fsm.placed(values, 7, 0.95125)
    assert abs(fsm.falling_trip(moved, 7) - 0.95125) < 1e-12
    assert fsm.best_code(moved) == 7
    assert moved["trim_bow_v"] == values["trim_bow_v"]
    refused(fsm.read_parameters, PARAMETER_FILE.replace("wake_ns 500\n", ""))
    refused(fsm.read_parameters, PARAMETER_FILE.replace("0.0025848", "2.58m"))
    refused(fsm.read_parameters, PARAMETER_FILE.replace("wake_ns 500", "wake_ns 500 ns"))
    refused(fsm.read_parameters, PARAMETER_FILE.replace("wake_ns 500", "wake_ns nan"))
    refused(fsm.read_parameters, PARAMETER_FILE + "gain 2\n")


@test
def fsm_expected_ends():
    # Code 16 trips at 0.950 V exactly, which counts as at or above the rail.
    assert fsm.outcome(STRAIGHT) == (16, 0)
    assert fsm.outcome(fsm.placed(STRAIGHT, 31, 0.9512)) == (31, 1)
    assert fsm.outcome(fsm.placed(STRAIGHT, 0, 0.9512)) == (0, 0)
    assert fsm.outcome(fsm.placed(STRAIGHT, 0, 0.9488)) == (0, 1)
    assert fsm.near_outcome(fsm.placed(STRAIGHT, 0, 0.9499)) == (0, 0)
    assert fsm.near_outcome(fsm.placed(STRAIGHT, 31, 0.9501)) == (30, 0)
    assert fsm.near_outcome(fsm.placed(STRAIGHT, 12, 0.9499)) == (12, 0)
    assert fsm.near_outcome(fsm.placed(STRAIGHT, 12, 0.9494)) is None
    names = [entry.name for entry in fsm.cases(STRAIGHT)]
    assert len(names) == len(set(names)) == 32 + 4 * len(fsm.BOUNDARIES) + 9, names


# TESTBENCH OUTPUT

@test
def fsm_reads_a_run():
    run = fsm.parse_run(tb_output([(1, 13, 0), (1, 12, 0)], 13, errors=2), 2)
    assert run.searches == [(1, 13, 0), (1, 12, 0)] and run.best_code == 13 and run.errors == 2, run
    run = fsm.parse_run(tb_output([(0, -1, -1)], -1, errors=45), 1)
    assert run.searches == [(0, -1, -1)] and run.best_code == -1 and run.errors == 45, run


@test
def fsm_refuses_missing_and_garbled_output():
    good = tb_output([(1, 13, 0)], 13)
    refused(fsm.parse_run, good, 2)
    refused(fsm.parse_run, good.replace("end of run\n", ""), 1)
    refused(fsm.parse_run, good.replace("errors 0\n", ""), 1)
    refused(fsm.parse_run, good.replace("best_code 13\n", ""), 1)
    refused(fsm.parse_run, good.replace("trim 13", "trim x"), 1)
    refused(fsm.parse_run, good.replace("search 1", "search 2"), 1)
    refused(fsm.parse_run, good.replace("errors 0", "errors 3"), 1)
    refused(fsm.parse_run, good + "search 2 done 1 trim 13 range_error 0\n", 1)
    refused(fsm.parse_run, "VVP ERROR: %cmp/u operand width mismatch\n" + good, 1)
    refused(fsm.parse_run, good.replace("best_code 13\n", "best_code 13\nbest_code 12\n"), 1)
    refused(fsm.parse_run, "", 1)


@test
def fsm_counts_each_case_once_in_its_class():
    verdicts = [fsm.judge(*entry) for entry in [
        case(13, 1.25e-3, [(1, 13, 0)]),                  # right
        case(13, 1.25e-3, [(1, 12, 0)]),                  # off the best code
        case(5, 1.25e-3, [(1, 31, 1)]),                   # off, and range_error where none is due
        case(16, 0.1e-3, [(1, 15, 0)]),                   # within the resolution
        case(0, -0.1e-3, [(1, 0, 0)]),                    # within the resolution, at the end of the range
        case(20, 1.25e-3, [(1, 20, 0)], errors=2),        # preset sequence
        case(31, 1.25e-3, [(1, 31, 0)]),                  # code 31 without range_error
        case(13, 1.25e-3, [(0, 13, 0)]),                  # done low
        case(9, 1.25e-3, [(1, 8, 0), (1, 10, 0)]),        # both searches off, counted once
        case(9, 1.25e-3, [(1, 9, 0), (1, 9, 0)]),         # right twice
    ]]
    assert fsm.tally(verdicts) == {"failures": 4, "off_best_codes": 3, "near_boundary_off": 2, "cases": 10}, \
        fsm.tally(verdicts)


@test
def fsm_counts_outside_the_resolution():
    # 0.6 mV from the trip and 0.1 mV from it but two codes off are both counted as off the best code.
    assert fsm.judge(*case(16, 0.6e-3, [(1, 15, 0)])) == {"failed": False, "off_best": True, "near_off": False}
    assert fsm.judge(*case(16, 0.1e-3, [(1, 14, 0)])) == {"failed": False, "off_best": True, "near_off": False}
    assert fsm.judge(*case(0, -10e-3, [(1, 0, 1)])) == {"failed": False, "off_best": False, "near_off": False}
    assert fsm.judge(*case(0, -10e-3, [(1, 0, 0)]))["failed"]


@test
def fsm_refuses_a_testbench_that_misreads_the_model():
    values = fsm.placed(STRAIGHT, 13, fsm.RAIL + 1.25e-3)
    refused(fsm.judge, values, fsm.parse_run(tb_output([(1, 13, 0)], 14), 1))


# RESET BENCH OUTPUT

RESET_OUTPUT = ("error at 2085.600 ns: wake: trim 00000 preset 0 done 0 range_error 0 instead of the reset values\n"
                "samples 41007\nresets 8\nfailures 1\nend of run\n" + FINISH)


@test
def fsm_reset_reads_a_run():
    assert fsm_reset.parse_run(RESET_OUTPUT) == {"failures": 1, "samples": 41007}


@test
def fsm_reset_refuses_missing_and_garbled_output():
    refused(fsm_reset.parse_run, RESET_OUTPUT.replace("end of run\n", ""))
    refused(fsm_reset.parse_run, RESET_OUTPUT.replace("samples 41007\n", ""))
    refused(fsm_reset.parse_run, RESET_OUTPUT.replace("failures 1", "failures one"))
    refused(fsm_reset.parse_run, RESET_OUTPUT.replace("failures 1", "failures 2"))
    refused(fsm_reset.parse_run, RESET_OUTPUT.replace("resets 8", "resets 7"))
    refused(fsm_reset.parse_run, RESET_OUTPUT.replace("samples 41007", "samples 900"))
    refused(fsm_reset.parse_run, RESET_OUTPUT + "failures 0\n")
    refused(fsm_reset.parse_run, "")


# BENCHES ON THE RTL

def bench(script):
    place = tempfile.mkdtemp(prefix="uvmon_fsm_")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": place})
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@test
def fsm_bench_on_the_rtl():
    values = figures(bench("fsm.py"), ["failures", "off_best_codes", "near_boundary_off", "cases"])
    assert values["failures"] == 0 and values["off_best_codes"] == 0, values
    assert values["cases"] == 32 + 4 * len(fsm.BOUNDARIES) + 9, values


@test
def fsm_reset_bench_on_the_rtl():
    values = figures(bench("fsm_reset.py"), ["failures", "samples"])
    assert values["failures"] == 0 and values["samples"] >= fsm_reset.LEAST_SAMPLES, values


@test
def fsm_bench_needs_its_run_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "fsm.py")], cwd=ROOT, capture_output=True, text=True,
                          env=environment)
    assert done.returncode != 0 and " = " not in done.stdout, done.stdout + done.stderr
