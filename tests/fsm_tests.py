from run_tests import test

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import fsm  # noqa: E402
import fsm_reset  # noqa: E402
import model_fit  # noqa: E402
from run_deck import BenchError, figures  # noqa: E402

# Undervoltage falling trips of 0.990 V at code 0 down to 0.9125 V at code 31, and overvoltage rising trips
# of 1.090 V down to 1.0125 V, both 2.5 mV apart
STRAIGHT = {"vth_center_v": 0.950, "trim_step_v": 0.0025, "trim_bow_v": 0.0, "hysteresis_v": 0.014,
            "delay_fixed_ns": 4.3, "delay_charge_vns": 0.2, "delay_knee_v": 0.0055, "wake_ns": 500,
            "ov_vth_center_v": 1.050, "ov_trim_step_v": 0.0025, "ov_trim_bow_v": 0.0, "ov_hysteresis_v": 0.012,
            "ov_delay_fixed_ns": 3.1, "ov_delay_charge_vns": 0.15, "ov_delay_knee_v": 0.004, "ov_wake_ns": 400}
PARAMETER_FILE = ("# typical\nvth_center_v 0.94954\ntrim_step_v 0.0025848\ntrim_bow_v 7.16e-06\nhysteresis_v 0.01381\n"
                  "delay_fixed_ns 4.3097\ndelay_charge_vns 0.20775\ndelay_knee_v 0.005493\nwake_ns 500\n"
                  "# placeholders\nov_vth_center_v 1.04877\nov_trim_step_v 0.0026211\nov_trim_bow_v 6.9e-06\n"
                  "ov_hysteresis_v 0.01205\nov_delay_fixed_ns 3.5\nov_delay_charge_vns 0.1812\n"
                  "ov_delay_knee_v 0.0049\nov_wake_ns 650\n")
FINISH = "/work/benches/fsm_tb.sv:290: $finish called at 15352000 (1ps)\n"
CASES_EACH = 32 + 4 * len(fsm.BOUNDARIES) + 2 + 7 + 4 + 5   # inside, boundaries, beyond, starts, interleaved, queued
BOTH = 4 + 5   # cases that search on both channels


def refused(function, *arguments):
    try:
        function(*arguments)
    except BenchError:
        return
    raise AssertionError(f"{function.__name__} did not fail")


def tb_output(searches, best, ov_best=-1, errors=0, ov_errors=0):
    lines = [f"error at {100 * (number + 1)}.000 ns: uv: preset is 1 in cycle {number}"
             for number in range(min(errors + ov_errors, 30))]
    lines += [f"search {number} {channel} done {done} trim {trim} range_error {error}"
              for number, (channel, done, trim, error) in enumerate(searches, 1)]
    return "\n".join([*lines, f"best_code {best}", f"ov_best_code {ov_best}", f"errors {errors}",
                      f"ov_errors {ov_errors}", "end of run"]) + "\n" + FINISH


def case(code, offset, searches, errors=0, channel="uv"):
    """A judged case of one channel on STRAIGHT with the code's trip offset from the rail, as (values, run, channel)."""
    values = fsm.placed(STRAIGHT, code, fsm.RAILS[channel] + offset, channel)
    output = tb_output([(channel, *search) for search in searches], fsm.best_code(values), fsm.best_code(values, "ov"),
                       errors if channel == "uv" else 0, errors if channel == "ov" else 0)
    return values, fsm.parse_run(output, [channel] * len(searches)), channel


# MODEL PARAMETERS AND EXPECTED ENDS

@test
def fsm_parameters_and_placement():
    values = fsm.read_parameters(PARAMETER_FILE)
    assert values["trim_step_v"] == 0.0025848 and values["wake_ns"] == 500, values
    assert values["ov_trim_step_v"] == 0.0026211 and values["ov_wake_ns"] == 650, values
    moved = fsm.placed(values, 7, 0.95125)
    assert abs(fsm.falling_trip(moved, 7) - 0.95125) < 1e-12
    assert fsm.best_code(moved) == 7
    assert moved["trim_bow_v"] == values["trim_bow_v"] and moved["ov_vth_center_v"] == values["ov_vth_center_v"]
    moved = fsm.placed(values, 7, 1.04875, "ov")
    assert abs(fsm.trip(moved, 7, "ov") - 1.04875) < 1e-12
    assert fsm.best_code(moved, "ov") == 7
    assert moved["vth_center_v"] == values["vth_center_v"]
    refused(fsm.read_parameters, PARAMETER_FILE.replace("wake_ns 500\n", ""))
    refused(fsm.read_parameters, PARAMETER_FILE.replace("ov_wake_ns 650\n", ""))
    refused(fsm.read_parameters, PARAMETER_FILE.replace("0.0025848", "2.58m"))
    refused(fsm.read_parameters, PARAMETER_FILE.replace("wake_ns 500", "wake_ns 500 ns"))
    refused(fsm.read_parameters, PARAMETER_FILE.replace("wake_ns 500", "wake_ns nan"))
    refused(fsm.read_parameters, PARAMETER_FILE.replace("ov_trim_step_v 0.0026211", "ov_trim_step_v -0.0026211"))
    refused(fsm.read_parameters, PARAMETER_FILE + "gain 2\n")
    refused(fsm.read_parameters, PARAMETER_FILE + "ov_gain 2\n")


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
    assert len(names) == len(set(names)) == 2 * CASES_EACH - BOTH, names


@test
def fsm_expected_ends_of_the_overvoltage_search():
    # Code 16 trips at 1.050 V exactly, which counts as at or below the rail. The lowest passing code is
    # the best, and the range error comes at code 0 or where no code passes.
    assert fsm.outcome(STRAIGHT, "ov") == (16, 0)
    assert fsm.outcome(fsm.placed(STRAIGHT, 0, 1.0488, "ov"), "ov") == (0, 1)
    assert fsm.outcome(fsm.placed(STRAIGHT, 0, 1.0512, "ov"), "ov") == (1, 0)
    assert fsm.outcome(fsm.placed(STRAIGHT, 31, 1.0488, "ov"), "ov") == (31, 0)
    assert fsm.outcome(fsm.placed(STRAIGHT, 31, 1.0512, "ov"), "ov") == (31, 1)
    assert fsm.outcome(fsm.placed(STRAIGHT, 9, 1.0488, "ov"), "ov") == (9, 0)
    assert fsm.outcome(fsm.placed(STRAIGHT, 9, 1.0512, "ov"), "ov") == (10, 0)
    assert fsm.near_outcome(fsm.placed(STRAIGHT, 31, 1.0501, "ov"), "ov") == (31, 0)
    assert fsm.near_outcome(fsm.placed(STRAIGHT, 0, 1.0499, "ov"), "ov") == (1, 0)
    assert fsm.near_outcome(fsm.placed(STRAIGHT, 12, 1.0501, "ov"), "ov") == (12, 0)
    assert fsm.near_outcome(fsm.placed(STRAIGHT, 12, 1.0506, "ov"), "ov") is None
    # The overvoltage placement leaves the undervoltage end alone and the reverse.
    assert fsm.outcome(fsm.placed(STRAIGHT, 9, 1.0512, "ov")) == (16, 0)
    assert fsm.outcome(fsm.placed(STRAIGHT, 9, 0.9512), "ov") == (16, 0)


@test
def fsm_cases_place_each_channel():
    found = {entry.name: entry for entry in fsm.cases(STRAIGHT)}
    plans = [entry.channels() for entry in found.values()]
    assert sum("uv" in plan for plan in plans) == sum("ov" in plan for plan in plans) == CASES_EACH, plans
    entry = found["ov_inside_20"]
    values = fsm.case_values(STRAIGHT, entry)
    assert fsm.outcome(values, "ov") == (20, 0) and abs(fsm.trip(values, 20, "ov") - 1.04875) < 1e-12
    entry = found["interleaved_uv_range_error_then_ov"]
    values = fsm.case_values(STRAIGHT, entry)
    assert entry.channels() == ["uv", "ov"] and entry.scenario == "interleaved"
    assert fsm.outcome(values) == (31, 1) and fsm.outcome(values, "ov") == (11, 0)
    entry = found["interleaved_ov_then_uv"]
    values = fsm.case_values(STRAIGHT, entry)
    assert entry.channels() == ["ov", "uv"]
    assert fsm.outcome(values, "ov") == (7, 0) and fsm.outcome(values) == (0, 1)
    assert found["ov_restart"].channels() == ["ov", "ov"] and found["ov_second_start_code_31"].channels() == ["ov"]


@test
def fsm_cases_queue_the_other_channel():
    found = {entry.name: entry for entry in fsm.cases(STRAIGHT)}
    assert found["cross_start"].channels() == ["uv", "ov"] and found["ov_cross_start"].channels() == ["ov", "uv"]
    queued = [entry for entry in found.values() if entry.scenario in ("cross_start", "same_edge")]
    assert len(queued) == 5 and all(entry.channel == "uv" for entry in queued if entry.scenario == "same_edge")
    # Each channel is placed, and the end-of-range check of each channel comes first in one case.
    for entry in queued:
        assert sorted(channel for channel, _, _ in entry.trips) == ["ov", "uv"], entry
    values = fsm.case_values(STRAIGHT, found["same_edge"])
    assert fsm.outcome(values) == (14, 0) and fsm.outcome(values, "ov") == (19, 0)
    values = fsm.case_values(STRAIGHT, found["same_edge_range_errors"])
    assert fsm.outcome(values) == (0, 1) and fsm.best_code(values) == -1
    values = fsm.case_values(STRAIGHT, found["ov_cross_start_range_errors"])
    assert fsm.outcome(values, "ov") == (31, 1) and fsm.best_code(values, "ov") == -1


# TESTBENCH OUTPUT

@test
def fsm_reads_a_run():
    run = fsm.parse_run(tb_output([("uv", 1, 13, 0), ("uv", 1, 12, 0)], 13, 20, errors=2), ["uv", "uv"])
    assert run.searches == [("uv", 1, 13, 0), ("uv", 1, 12, 0)], run
    assert run.best_codes == {"uv": 13, "ov": 20} and run.errors == {"uv": 2, "ov": 0}, run
    run = fsm.parse_run(tb_output([("uv", 0, -1, -1)], -1, errors=45), ["uv"])
    assert run.searches == [("uv", 0, -1, -1)] and run.best_codes["uv"] == -1 and run.errors["uv"] == 45, run
    run = fsm.parse_run(tb_output([("ov", 1, 20, 0), ("uv", 1, 3, 1)], 3, 20, errors=1, ov_errors=4), ["ov", "uv"])
    assert run.searches == [("ov", 1, 20, 0), ("uv", 1, 3, 1)] and run.errors == {"uv": 1, "ov": 4}, run


@test
def fsm_refuses_missing_and_garbled_output():
    good = tb_output([("uv", 1, 13, 0)], 13, 5)
    refused(fsm.parse_run, good, ["uv", "uv"])
    refused(fsm.parse_run, good, ["ov"])
    refused(fsm.parse_run, good.replace("end of run\n", ""), ["uv"])
    refused(fsm.parse_run, good.replace("errors 0\n", ""), ["uv"])
    refused(fsm.parse_run, good.replace("ov_errors 0\n", ""), ["uv"])
    refused(fsm.parse_run, good.replace("best_code 13\n", ""), ["uv"])
    refused(fsm.parse_run, good.replace("ov_best_code 5\n", ""), ["uv"])
    refused(fsm.parse_run, good.replace("trim 13", "trim x"), ["uv"])
    refused(fsm.parse_run, good.replace("search 1 uv", "search 1 xv"), ["uv"])
    refused(fsm.parse_run, good.replace("search 1", "search 2"), ["uv"])
    refused(fsm.parse_run, good.replace("errors 0", "errors 3"), ["uv"])
    refused(fsm.parse_run, good + "search 2 uv done 1 trim 13 range_error 0\n", ["uv"])
    refused(fsm.parse_run, "VVP ERROR: %cmp/u operand width mismatch\n" + good, ["uv"])
    refused(fsm.parse_run, good.replace("best_code 13\n", "best_code 13\nbest_code 12\n"), ["uv"])
    refused(fsm.parse_run, good.replace("ov_errors 0\n", "ov_errors 0\nov_errors 0\n"), ["uv"])
    refused(fsm.parse_run, "", ["uv"])
    interleaved = tb_output([("uv", 1, 13, 0), ("ov", 1, 20, 0)], 13, 20, ov_errors=1)
    assert fsm.parse_run(interleaved, ["uv", "ov"]).errors == {"uv": 0, "ov": 1}
    refused(fsm.parse_run, interleaved, ["ov", "uv"])
    refused(fsm.parse_run, interleaved.replace("ov_errors 1", "ov_errors 0"), ["uv", "ov"])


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
def fsm_counts_each_overvoltage_case_once_in_its_class():
    verdicts = [fsm.judge(*entry) for entry in [
        case(13, -1.25e-3, [(1, 13, 0)], channel="ov"),              # right
        case(13, -1.25e-3, [(1, 14, 0)], channel="ov"),              # off the best code
        case(5, -1.25e-3, [(1, 0, 1)], channel="ov"),                # off, and range_error where none is due
        case(16, -0.1e-3, [(1, 17, 0)], channel="ov"),               # within the resolution
        case(31, 0.1e-3, [(1, 31, 0)], channel="ov"),                # within the resolution, at the end of the range
        case(20, -1.25e-3, [(1, 20, 0)], errors=2, channel="ov"),    # preset sequence
        case(0, -1.25e-3, [(1, 0, 0)], channel="ov"),                # code 0 without range_error
        case(13, -1.25e-3, [(0, 13, 0)], channel="ov"),              # done low
        case(9, -1.25e-3, [(1, 8, 0), (1, 10, 0)], channel="ov"),    # both searches off, counted once
        case(9, -1.25e-3, [(1, 9, 0), (1, 9, 0)], channel="ov"),     # right twice
    ]]
    assert fsm.tally(verdicts, "ov") == {"ov_failures": 4, "ov_off_best_codes": 3, "ov_near_boundary_off": 2,
                                         "ov_cases": 10}, fsm.tally(verdicts, "ov")


@test
def fsm_judges_each_channel_of_a_run_on_its_own():
    # Undervoltage best code 21, overvoltage best code 6 (1.0512 V at code 5)
    values = fsm.placed(fsm.placed(STRAIGHT, 21, 0.9512), 5, 1.0512, "ov")
    assert fsm.outcome(values) == (21, 0) and fsm.outcome(values, "ov") == (6, 0)

    def run(searches, errors=0, ov_errors=0):
        output = tb_output(searches, 21, 6, errors, ov_errors)
        return fsm.parse_run(output, [search[0] for search in searches])

    both = run([("uv", 1, 21, 0), ("ov", 1, 5, 0)])
    assert fsm.judge(values, both, "uv") == {"failed": False, "off_best": False, "near_off": False}
    assert fsm.judge(values, both, "ov") == {"failed": False, "off_best": True, "near_off": False}
    swapped = run([("ov", 1, 21, 0), ("uv", 1, 6, 0)])
    assert fsm.judge(values, swapped, "uv")["off_best"] and fsm.judge(values, swapped, "ov")["off_best"]
    blamed = run([("uv", 1, 21, 0), ("ov", 1, 6, 0)], ov_errors=1)
    assert not fsm.judge(values, blamed, "uv")["failed"] and fsm.judge(values, blamed, "ov")["failed"]
    alone = run([("uv", 1, 21, 0)])
    assert fsm.judge(values, alone, "ov") is None
    assert fsm.tally([fsm.judge(values, alone, "ov"), fsm.judge(values, both, "ov")], "ov")["ov_cases"] == 1
    refused(fsm.judge, values, run([("uv", 1, 21, 0)], ov_errors=1), "ov")


@test
def fsm_judges_a_dropped_queued_search():
    # The undervoltage search ends on its best code, and the overvoltage start that came during it is
    # dropped: trim_ov stays 16 without a range error, and the testbench counts an error on that channel.
    values = fsm.placed(fsm.placed(STRAIGHT, 10, 0.9512), 24, 1.0488, "ov")
    output = tb_output([("uv", 1, 10, 0), ("ov", 1, 16, 0)], 10, 24, ov_errors=1)
    run = fsm.parse_run(output, fsm.Case("cross_start", (("uv", 10, 0), ("ov", 24, 0)), "cross_start").channels())
    assert fsm.judge(values, run, "uv") == {"failed": False, "off_best": False, "near_off": False}
    assert fsm.judge(values, run, "ov") == {"failed": True, "off_best": True, "near_off": False}


@test
def fsm_counts_outside_the_resolution():
    # 0.6 mV from the trip and 0.1 mV from it but two codes off are both counted as off the best code.
    assert fsm.judge(*case(16, 0.6e-3, [(1, 15, 0)])) == {"failed": False, "off_best": True, "near_off": False}
    assert fsm.judge(*case(16, 0.1e-3, [(1, 14, 0)])) == {"failed": False, "off_best": True, "near_off": False}
    assert fsm.judge(*case(0, -10e-3, [(1, 0, 1)])) == {"failed": False, "off_best": False, "near_off": False}
    assert fsm.judge(*case(0, -10e-3, [(1, 0, 0)]))["failed"]
    assert fsm.judge(*case(16, -0.6e-3, [(1, 17, 0)], channel="ov")) == \
        {"failed": False, "off_best": True, "near_off": False}
    assert fsm.judge(*case(16, -0.1e-3, [(1, 18, 0)], channel="ov")) == \
        {"failed": False, "off_best": True, "near_off": False}
    assert fsm.judge(*case(31, 10e-3, [(1, 31, 1)], channel="ov")) == \
        {"failed": False, "off_best": False, "near_off": False}
    assert fsm.judge(*case(31, 10e-3, [(1, 31, 0)], channel="ov"))["failed"]


@test
def fsm_refuses_a_testbench_that_misreads_the_model():
    values = fsm.placed(STRAIGHT, 13, fsm.RAIL + 1.25e-3)
    refused(fsm.judge, values, fsm.parse_run(tb_output([("uv", 1, 13, 0)], 14, 16), ["uv"]))
    refused(fsm.judge, values, fsm.parse_run(tb_output([("uv", 1, 13, 0)], 13, 15), ["uv"]), "ov")


# RESET BENCH OUTPUT

RESET_OUTPUT = ("error at 2085.600 ns: wake: trim 00000 trim_ov 10000 preset 0 preset_ov 0 done 0 range_error 0 "
                "range_error_ov 0 instead of the reset values\n"
                "samples 96457\nresets 13\nov_resets 4\nfailures 1\nend of run\n" + FINISH)


@test
def fsm_reset_reads_a_run():
    assert fsm_reset.parse_run(RESET_OUTPUT) == {"failures": 1, "samples": 96457, "ov_resets": 4}


@test
def fsm_reset_refuses_missing_and_garbled_output():
    refused(fsm_reset.parse_run, RESET_OUTPUT.replace("end of run\n", ""))
    refused(fsm_reset.parse_run, RESET_OUTPUT.replace("samples 96457\n", ""))
    refused(fsm_reset.parse_run, RESET_OUTPUT.replace("ov_resets 4\n", ""))
    refused(fsm_reset.parse_run, RESET_OUTPUT.replace("failures 1", "failures one"))
    refused(fsm_reset.parse_run, RESET_OUTPUT.replace("failures 1", "failures 2"))
    refused(fsm_reset.parse_run, RESET_OUTPUT.replace("resets 13", "resets 12"))
    refused(fsm_reset.parse_run, RESET_OUTPUT.replace("ov_resets 4", "ov_resets 0"))
    refused(fsm_reset.parse_run, RESET_OUTPUT.replace("samples 96457", "samples 41007"))
    refused(fsm_reset.parse_run, RESET_OUTPUT + "failures 0\n")
    refused(fsm_reset.parse_run, "")


@test
def fsm_reset_places_both_sixth_decisions():
    values = fsm_reset.sixth_decisions(STRAIGHT)
    assert fsm.outcome(values) == (0, 0) and fsm.outcome(values, "ov") == (31, 0)
    assert abs(fsm.trip(values, 0, "uv") - 0.95125) < 1e-12 and abs(fsm.trip(values, 31, "ov") - 1.04875) < 1e-12


# BENCHES ON THE RTL

def bench(script, root=ROOT, succeeds=True):
    place = tempfile.mkdtemp(prefix="uvmon_fsm_")
    done = subprocess.run([sys.executable, str(root / "benches" / script)], cwd=root, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": place})
    assert (done.returncode == 0) == succeeds, done.stdout + done.stderr
    return done.stdout


FIGURES = ["failures", "off_best_codes", "near_boundary_off", "cases", "ov_failures", "ov_off_best_codes",
           "ov_near_boundary_off", "ov_cases"]


def logic_copy():
    """A copy of the RTL, model, benches and fault patches, to be changed by a test."""
    place = Path(tempfile.mkdtemp(prefix="uvmon_logic_"))
    for name in ("rtl", "model", "benches"):
        shutil.copytree(ROOT / name, place / name)
    return place


@test
def fsm_bench_on_the_rtl():
    values = figures(bench("fsm.py"), FIGURES)
    assert values["failures"] == 0 and values["off_best_codes"] == 0, values
    assert values["ov_failures"] == 0 and values["ov_off_best_codes"] == 0, values
    assert values["cases"] == values["ov_cases"] == CASES_EACH, values


@test
def fsm_bench_counts_the_planted_sar_fault_on_the_undervoltage_search():
    place = logic_copy()
    patch = ROOT / "tests" / "cases" / "sar_wrong_bit.patch"
    done = subprocess.run(["git", "apply", str(patch)], cwd=place, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = figures(bench("fsm.py", place), FIGURES)
    assert values["failures"] > 0 and values["off_best_codes"] > 0, values
    assert values["ov_failures"] == 0 and values["ov_off_best_codes"] == 0, values


@test
def fsm_bench_counts_a_slip_in_the_overvoltage_search():
    # The overvoltage search keeps its bit on ov = 0.
    place = logic_copy()
    rtl = place / "rtl" / "uvmon_trim.sv"
    text, count = re.subn(r"kept_ov = ov_sync\[1\] \? \(code \| trial\) : code;",
                          "kept_ov = ov_sync[1] ? code : (code | trial);", rtl.read_text())
    assert count == 1
    rtl.write_text(text)
    values = figures(bench("fsm.py", place), FIGURES)
    assert values["ov_failures"] > 0 and values["ov_off_best_codes"] > 0, values
    assert values["failures"] == 0 and values["off_best_codes"] == 0, values


@test
def fsm_bench_counts_a_dropped_queued_start():
    # With the queue cut, done rises after the first search and the other channel's start is lost.
    place = logic_copy()
    rtl = place / "rtl" / "uvmon_trim.sv"
    text, count = re.subn(r"assign queued\s+=[^;]+;", "assign queued = 1'b0;", rtl.read_text())
    assert count == 1
    rtl.write_text(text)
    values = figures(bench("fsm.py", place), FIGURES)
    second = [entry.channels()[1] for entry in fsm.cases(fsm.read_parameters(fsm.TYPICAL.read_text()))
              if entry.scenario in ("cross_start", "same_edge")]
    assert values["failures"] == second.count("uv") and values["ov_failures"] == second.count("ov"), values
    assert values["off_best_codes"] == second.count("uv") and values["ov_off_best_codes"] == second.count("ov"), values


@test
def fsm_bench_fails_on_a_model_that_does_not_compile():
    place = logic_copy()
    model = place / "model" / "uvmon_model.sv"
    model.write_text(model.read_text().replace("endmodule", "endmodul", 1))
    stdout = bench("fsm.py", place, succeeds=False)
    assert " = " not in stdout, stdout


@test
def fsm_reset_bench_on_the_rtl():
    values = figures(bench("fsm_reset.py"), ["failures", "samples", "ov_resets"])
    assert values["failures"] == 0 and values["samples"] >= fsm_reset.LEAST_SAMPLES, values
    assert values["ov_resets"] == fsm_reset.OV_RESETS, values


@test
def fsm_reset_bench_counts_an_unknown_overvoltage_output():
    place = logic_copy()
    rtl = place / "rtl" / "uvmon_trim.sv"
    text, count = re.subn(r"preset_ov      <= 1'b0;", "preset_ov      <= 1'bx;", rtl.read_text())
    assert count == 1
    rtl.write_text(text)
    values = figures(bench("fsm_reset.py", place), ["failures"])
    assert values["failures"] > 0, values


@test
def fsm_reset_bench_counts_a_start_pending_through_a_reset():
    # The queue flags lose their reset, so the start_ov kept before the reset runs after the next search.
    place = logic_copy()
    rtl = place / "rtl" / "uvmon_trim.sv"
    text, count = re.subn(r"\n\s+uv_pending\s+<= 1'b0;\n\s+ov_pending\s+<= 1'b0;", "", rtl.read_text())
    assert count == 1
    rtl.write_text(text)
    values = figures(bench("fsm_reset.py", place), ["failures"])
    assert values["failures"] > 0, values


@test
def fsm_bench_needs_its_run_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "fsm.py")], cwd=ROOT, capture_output=True, text=True,
                          env=environment)
    assert done.returncode != 0 and " = " not in done.stdout, done.stdout + done.stderr


# COSIM WRAPPER
# One search of each channel with uv and ov held high, so every trial bit is kept: trim ends on 31 and
# trim_ov on 0, each with its range error. Each line gives the output vector, MSB first.

COSIM_TB = """
`timescale 1ns / 1ps
module cosim_tb;
    logic [5:0]  inputs;   // clk rst_n start start_ov uv ov
    logic [14:0] outputs;
    uvmon_trim_cosim dut (.inputs(inputs), .outputs(outputs));
    task automatic cycles(input int count);
        repeat (count) begin #50 inputs[5] = 1'b1; #50 inputs[5] = 1'b0; end
    endtask
    initial begin
        inputs = 6'b000011;
        #10 $display("reset %b", outputs);
        inputs[4] = 1'b1;
        cycles(2);
        inputs[2] = 1'b1;
        cycles(4);
        $display("ov_wake %b", outputs);
        cycles(200);
        $display("ov_done %b", outputs);
        inputs[3] = 1'b1;
        cycles(4);
        $display("uv_wake %b", outputs);
        cycles(200);
        $display("uv_done %b", outputs);
        $finish;
    end
endmodule
"""


@test
def cosim_wrapper_bit_order():
    place = Path(tempfile.mkdtemp(prefix="uvmon_cosim_"))
    (place / "cosim_tb.sv").write_text(COSIM_TB)
    program = place / "cosim_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), str(ROOT / "rtl/uvmon_trim.sv"),
                            str(ROOT / "benches/uvmon_trim_cosim.sv"), str(place / "cosim_tb.sv")],
                           capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stderr
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    lines = dict(line.split() for line in done.stdout.splitlines() if re.match(r"^\w+ [01]{15}$", line))
    #                  trim  trim_ov p po d e eo
    assert lines == {"reset":   "10000" "10000" "0" "0" "0" "0" "0",
                     "ov_wake": "10000" "01111" "0" "1" "0" "0" "0",
                     "ov_done": "10000" "00000" "0" "0" "1" "0" "1",
                     "uv_wake": "10000" "00000" "1" "0" "0" "0" "1",
                     "uv_done": "11111" "00000" "0" "0" "1" "1" "1"}, done.stdout


# MODEL
# STRAIGHT's overvoltage channel has its own delay law, hysteresis and wake, unlike the undervoltage one.

def model_run(testbench, *arguments, parameters=STRAIGHT, text=None):
    """Runs a testbench of the model. Gives (exit code, output)."""
    place = Path(tempfile.mkdtemp(prefix="uvmon_model_"))
    file = place / "model.params"
    file.write_text(text if text is not None else "".join(f"{name} {value}\n" for name, value in parameters.items()))
    program = place / "model.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), str(ROOT / "model/uvmon_model.sv"),
                            str(testbench)], capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stderr
    done = subprocess.run(["vvp", "-n", str(program), f"+uvmon_params={file}", *arguments],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def model_delay(overdrive, *arguments, **options):
    code, output = model_run(ROOT / "benches/model_delay_tb.sv", f"+overdrive={overdrive}", *arguments, **options)
    assert code == 0, output
    return figures(output, ["model_delay_ns"])["model_delay_ns"]


@test
def model_delay_of_each_channel_on_its_own_law():
    for overdrive in (0.010, 0.030):
        expected = model_fit.model_delay(overdrive, 3.1, 0.15, 0.004)
        assert abs(model_delay(overdrive, "+channel=ov") - expected) < 0.02, (overdrive, expected)
        expected = model_fit.model_delay(overdrive, 4.3, 0.2, 0.0055)
        assert abs(model_delay(overdrive) - expected) < 0.02, (overdrive, expected)
        assert abs(model_delay(overdrive, "+channel=uv") - expected) < 0.02, (overdrive, expected)


@test
def model_delay_refuses_an_unknown_channel():
    code, output = model_run(ROOT / "benches/model_delay_tb.sv", "+overdrive=0.01", "+channel=window")
    assert code != 0 and "model_delay_ns" not in output, output


@test
def model_refuses_a_missing_unknown_or_garbled_overvoltage_parameter():
    missing = {name: value for name, value in STRAIGHT.items() if name != "ov_delay_knee_v"}
    code, output = model_run(ROOT / "benches/model_delay_tb.sv", "+overdrive=0.01", parameters=missing)
    assert code != 0 and "lacks parameters" in output, output
    code, output = model_run(ROOT / "benches/model_delay_tb.sv", "+overdrive=0.01", parameters=STRAIGHT | {"ov_gain": 2})
    assert code != 0 and "unknown name" in output, output
    garbled = "".join(f"{name} {value}\n" for name, value in STRAIGHT.items()).replace("ov_wake_ns 400", "ov_wake_ns")
    code, output = model_run(ROOT / "benches/model_delay_tb.sv", "+overdrive=0.01", text=garbled)
    assert code != 0 and "not a name and a number" in output, output
    code, output = model_run(ROOT / "benches/model_delay_tb.sv", "+overdrive=0.01",
                             parameters=STRAIGHT | {"ov_trim_step_v": -0.0025})
    assert code != 0 and "out of its range" in output, output


# States and trips of the overvoltage channel, with the undervoltage channel watched for any change
# that the overvoltage inputs cause. The rail ramps at 1 mV/us, so each trip is read about 0.04 mV late.
MODEL_TB = """
`timescale 1ns / 1ps
module model_tb;
    real        rail = 1.060;
    logic       en = 1'b0, en_ov = 1'b0, preset = 1'b0, preset_ov = 1'b0;
    logic [4:0] trim = 5'd16, trim_ov = 5'd5;
    logic       uv, ov;
    int         uv_changes = 0;
    bit         ramping = 1'b0;
    uvmon_model dut (.rail(rail), .en(en), .en_ov(en_ov), .preset(preset), .preset_ov(preset_ov), .trim(trim),
                     .trim_ov(trim_ov), .uv(uv), .ov(ov));
    always @(uv) if ($realtime > 2000.0) uv_changes++;
    always @(posedge ov) if (ramping) $display("rise_v = %.6f", rail);
    always @(negedge ov) if (ramping) $display("fall_v = %.6f", rail);
    initial begin
        en = 1'b1;
        preset_ov = 1'b1;
        #10 $display("en_alone = %b", ov);
        en_ov = 1'b1;
        #10 $display("blanking = %b", ov);
        #500 $display("preset = %b", ov);
        en = 1'b0;
        #10 $display("en_low = %b", ov);
        en = 1'b1;
        #1000;
        preset_ov = 1'b0;
        trim = 5'd16;
        // Below the rising trip, up through it and down through the falling one
        ramping = 1'b1;
        repeat (4000) #10 rail = rail + 10e-6;
        repeat (6000) #10 rail = rail - 10e-6;
        ramping = 1'b0;
        // Overvoltage inputs toggled while the undervoltage channel holds
        repeat (20) begin
            #200 preset_ov = !preset_ov;
            #200 trim_ov = trim_ov + 5'd7;
            #200 en_ov = !en_ov;
        end
        $display("uv_changes = %0d", uv_changes);
        $finish;
    end
endmodule
"""


@test
def model_overvoltage_states_and_trips():
    place = Path(tempfile.mkdtemp(prefix="uvmon_model_tb_"))
    (place / "model_tb.sv").write_text(MODEL_TB)
    code, output = model_run(place / "model_tb.sv")
    assert code == 0, output
    # Off with en_ov low or en low, set through the blanking even under preset_ov, cleared by preset_ov after it
    states = figures(output, ["en_alone", "blanking", "preset", "en_low"])
    assert states == {"en_alone": 0, "blanking": 1, "preset": 0, "en_low": 0}, output
    rising = 1.050 + 0.0025 * 11   # code 5
    values = figures(output, ["rise_v", "fall_v", "uv_changes"])
    assert abs(values["rise_v"] - rising) < 0.1e-3, values
    assert abs(values["fall_v"] - (rising - 0.012)) < 0.1e-3, values
    assert values["uv_changes"] == 0, values
