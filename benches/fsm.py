#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from run_deck import BenchError, compile_icarus, environment  # noqa: E402

SOURCES = [ROOT / "rtl" / "uvmon_trim.sv", ROOT / "model" / "uvmon_model.sv", ROOT / "benches" / "fsm_tb.sv"]
TYPICAL = ROOT / "model" / "uvmon_model_tt.params"
PARAMETERS = ("vth_center_v", "trim_step_v", "trim_bow_v", "hysteresis_v", "delay_fixed_ns", "delay_charge_vns",
              "delay_knee_v", "wake_ns")

RAIL = 0.950
RESOLUTION = 0.25e-3   # V that the 18 decision cycles resolve on the transistors
NEAR = 0.1e-3
CLEAR = 0.6e-3
BEYOND = 10e-3
BOUNDARIES = (0, 1, 4, 8, 11, 16, 17, 24, 27, 31)   # code whose trip is placed beside the rail
SEARCHES = {"single": 1, "double_pulse": 1, "second_start": 1, "restart": 2, "reset": 2}
SHOWN_ERRORS = 30      # error lines that the testbench prints at most


@dataclass(frozen=True)
class Case:
    name: str
    code: int          # code whose falling trip is placed
    offset: float      # that trip above the rail (V)
    scenario: str = "single"


@dataclass
class Run:
    searches: list     # (done, trim, range_error) of each search, -1 for an unknown value
    best_code: int     # the testbench's own reading of the model, -1 where no trip reaches the rail
    errors: int


# PARAMETERS OF THE MODEL

def read_parameters(text):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"parameter line {number} is not a name and a number: {line!r}")
        if fields[0] not in PARAMETERS:
            raise BenchError(f"parameter line {number} has an unknown name: {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"parameter line {number} has no number: {line!r}") from None
        if not math.isfinite(values[fields[0]]):
            raise BenchError(f"parameter line {number} is not finite: {line!r}")
    if missing := [name for name in PARAMETERS if name not in values]:
        raise BenchError(f"the parameters lack {', '.join(missing)}")
    if values["trim_step_v"] <= 0:
        raise BenchError(f"trim_step_v = {values['trim_step_v']} does not lower the trip with the code")
    return values


def write_parameters(path, values):
    path.write_text("".join(f"{name} {values[name]:.12g}\n" for name in PARAMETERS))


def falling_trip(values, code):
    offset = code - 16
    return values["vth_center_v"] - values["trim_step_v"] * offset + values["trim_bow_v"] * offset * offset


def placed(values, code, trip):
    """The parameters with the falling trip of the code moved to trip (V)."""
    offset = code - 16
    return values | {"vth_center_v": trip + values["trim_step_v"] * offset - values["trim_bow_v"] * offset * offset}


def best_code(values, rail=RAIL):
    return max((code for code in range(32) if falling_trip(values, code) >= rail), default=-1)


def outcome(values, rail=RAIL):
    """Code and range_error that a right search ends on."""
    best = best_code(values, rail)
    if best < 0:
        return 0, 1
    return best, int(best == 31)


def near_outcome(values):
    """The other end a search may take when a trip lies within the resolution of the rail, else None."""
    nearest = min(range(32), key=lambda code: abs(falling_trip(values, code) - RAIL))
    trip = falling_trip(values, nearest)
    if abs(trip - RAIL) >= RESOLUTION:
        return None
    return outcome(values, 2 * trip - RAIL)


# CASES

def half_step(values, code):
    """Half the step from the code to the next, or from code 30 to 31 for code 31 (V)."""
    lower = min(code + 1, 31)
    return (falling_trip(values, lower - 1) - falling_trip(values, lower)) / 2


def cases(values):
    found = [Case(f"inside_{code}", code, half_step(values, code)) for code in range(32)]
    for code in BOUNDARIES:
        for offset in (NEAR, -NEAR, CLEAR, -CLEAR):
            side = "above" if offset > 0 else "below"
            found.append(Case(f"boundary_{code}_{side}_{abs(offset) * 1e3:g}mv", code, offset))
    found += [
        Case("beyond_high", 31, BEYOND),
        Case("beyond_low", 0, -BEYOND),
        Case("double_pulse", 22, half_step(values, 22), "double_pulse"),
        Case("second_start", 13, half_step(values, 13), "second_start"),
        Case("second_start_code_0", 0, half_step(values, 0), "second_start"),
        Case("reset_after_done", 9, half_step(values, 9), "reset"),
        Case("reset_after_range_error", 31, BEYOND, "reset"),
        Case("restart", 19, half_step(values, 19), "restart"),
        Case("restart_below_range", 0, -BEYOND, "restart"),
    ]
    for case in found:
        if case.name.startswith("inside_") and best_code(placed(values, case.code, RAIL + case.offset)) != case.code:
            raise BenchError(f"case {case.name} does not place the best code at {case.code}")
    return found


def phase(index):
    """ns after a rising clock edge for the start edges of a case, away from both clock edges."""
    value = 7.0 + (index * 37.7) % 86.0
    return value + 12.0 if 44.0 < value < 56.0 else value


# OUTPUT OF THE TESTBENCH

SEARCH_LINE = re.compile(r"^search (\d+) done (-?\d+) trim (-?\d+) range_error (-?\d+)$")
BEST_LINE = re.compile(r"^best_code (-?\d+)$")
ERRORS_LINE = re.compile(r"^errors (\d+)$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$")


def testbench_lines(text):
    """The lines of a testbench's output before its end of run, and its count of error lines.

    The finish line of vvp may follow the end. Any other line after it, or a run with no end, raises.
    """
    lines = []
    error_lines = 0
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH_LINE.match(line):
            continue
        if ended:
            raise BenchError(f"output after the end of the run: {line}")
        if line.startswith("error at "):
            error_lines += 1
        elif line == "end of run":
            ended = True
        else:
            lines.append(line)
    if not ended:
        raise BenchError("the run did not reach its end")
    return lines, error_lines


def parse_run(text, searches):
    run = Run([], None, None)
    lines, error_lines = testbench_lines(text)
    for line in lines:
        if match := SEARCH_LINE.match(line):
            if int(match[1]) != len(run.searches) + 1:
                raise BenchError(f"search {match[1]} is out of order")
            run.searches.append(tuple(int(field) for field in match.groups()[1:]))
        elif match := BEST_LINE.match(line):
            if run.best_code is not None:
                raise BenchError("two best_code lines")
            run.best_code = int(match[1])
        elif match := ERRORS_LINE.match(line):
            if run.errors is not None:
                raise BenchError("two errors lines")
            run.errors = int(match[1])
        else:
            raise BenchError(f"unexpected output: {line}")
    if run.best_code is None or run.errors is None:
        raise BenchError("the run printed no best_code or no errors")
    if len(run.searches) != searches:
        raise BenchError(f"{len(run.searches)} searches printed, {searches} expected")
    if error_lines != min(run.errors, SHOWN_ERRORS):
        raise BenchError(f"{error_lines} error lines for errors {run.errors}")
    return run


# JUDGEMENT

def judge(values, run):
    """Whether a case fails, ends off the best code, or ends on the near side of a boundary."""
    expected = outcome(values)
    other = near_outcome(values)
    if run.best_code != best_code(values):
        raise BenchError(f"the testbench reads best code {run.best_code} from the model, not {best_code(values)}")
    failed = run.errors > 0
    off_best = False
    near_off = False
    for done, trim, range_error in run.searches:
        failed |= done != 1 or trim < 0 or range_error not in (0, 1)
        failed |= (trim == 31 and range_error != 1) or (0 < trim < 31 and range_error != 0)
        if (trim, range_error) == expected:
            continue
        if other is not None and (trim, range_error) == other:
            near_off = True
            continue
        off_best |= trim != expected[0]
        failed |= range_error != expected[1]
    return {"failed": failed, "off_best": off_best, "near_off": near_off and not off_best}


def tally(verdicts):
    return {
        "failures": sum(verdict["failed"] for verdict in verdicts),
        "off_best_codes": sum(verdict["off_best"] for verdict in verdicts),
        "near_boundary_off": sum(verdict["near_off"] for verdict in verdicts),
        "cases": len(verdicts),
    }


# SIMULATION

def simulate(program, case, values, index, folder):
    parameters = folder / f"fsm_{case.name}.params"
    write_parameters(parameters, values)
    done = subprocess.run(["vvp", "-n", str(program), f"+uvmon_params={parameters}", f"+scenario={case.scenario}",
                           f"+phase_ns={phase(index):.3f}"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"fsm_{case.name}.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} on case {case.name}: {output.strip()[-600:]}")
    return parse_run(output, SEARCHES[case.scenario])


def main():
    environment(("SIGNOFF_DIR",))
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR is no folder: {folder}")
    for source in [*SOURCES, TYPICAL]:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    typical = read_parameters(TYPICAL.read_text())
    program = compile_icarus(SOURCES, folder / "fsm_tb.vvp")

    verdicts = []
    for index, case in enumerate(cases(typical)):
        values = placed(typical, case.code, RAIL + case.offset)
        run = simulate(program, case, values, index, folder)
        verdict = judge(values, run)
        verdicts.append(verdict)
        if verdict["failed"] or verdict["off_best"] or verdict["near_off"]:
            ends = ", ".join(f"trim {trim} range_error {error}" for _, trim, error in run.searches)
            print(f"case {case.name}: expected trim {outcome(values)[0]} range_error {outcome(values)[1]}, "
                  f"ended on {ends}, {run.errors} testbench errors", file=sys.stderr)

    for name, value in tally(verdicts).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
