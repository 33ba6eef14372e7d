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
CHANNEL_PARAMETERS = ("vth_center_v", "trim_step_v", "trim_bow_v", "hysteresis_v", "delay_fixed_ns",
                      "delay_charge_vns", "delay_knee_v", "wake_ns")
PREFIXES = {"uv": "", "ov": "ov_"}   # of each channel's parameter names and figures
PARAMETERS = tuple(prefix + name for prefix in PREFIXES.values() for name in CHANNEL_PARAMETERS)

RAIL = 0.950
RAILS = {"uv": RAIL, "ov": 1.050}
RESOLUTION = 0.25e-3   # V that the 18 decision cycles resolve on the transistors
NEAR = 0.1e-3
CLEAR = 0.6e-3
BEYOND = 10e-3
BOUNDARIES = (0, 1, 4, 8, 11, 16, 17, 24, 27, 31)   # code whose trip is placed beside the rail
SEARCHES = {"single": 1, "double_pulse": 1, "second_start": 1, "cross_start": 2, "same_edge": 2, "restart": 2,
            "reset": 2, "interleaved": 2}
BOTH_CHANNELS = ("cross_start", "same_edge", "interleaved")   # scenarios whose second search is on the other channel
SHOWN_ERRORS = 30      # error lines that the testbench prints at most


@dataclass(frozen=True)
class Case:
    name: str
    trips: tuple       # (channel, code, offset) of each placed trip, offset being the trip above its rail (V)
    scenario: str = "single"

    @property
    def channel(self):
        """Channel of the first search."""
        return self.trips[0][0]

    def channels(self):
        """Channel of each search, in order."""
        if self.scenario in BOTH_CHANNELS:
            return [self.channel, other(self.channel)]
        return [self.channel] * SEARCHES[self.scenario]


@dataclass
class Run:
    searches: list     # (channel, done, trim, range_error) of each search, -1 for an unknown value
    best_codes: dict   # the testbench's own reading of the model for each channel, -1 where none passes
    errors: dict       # testbench errors counted against each channel


def other(channel):
    return "ov" if channel == "uv" else "uv"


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
    for prefix in PREFIXES.values():
        if values[f"{prefix}trim_step_v"] <= 0:
            raise BenchError(f"{prefix}trim_step_v = {values[prefix + 'trim_step_v']} does not lower the trip "
                             "with the code")
    return values


def write_parameters(path, values):
    path.write_text("".join(f"{name} {values[name]:.12g}\n" for name in PARAMETERS))


# TRIPS
# The trip that a search reads is the falling trip of the undervoltage channel and the rising trip of the
# overvoltage channel. Both fall as the code rises.

def trip(values, code, channel="uv"):
    prefix = PREFIXES[channel]
    offset = code - 16
    return (values[f"{prefix}vth_center_v"] - values[f"{prefix}trim_step_v"] * offset
            + values[f"{prefix}trim_bow_v"] * offset * offset)


def falling_trip(values, code):
    return trip(values, code, "uv")


def placed(values, code, level, channel="uv"):
    """The parameters with the channel's trip at the code moved to level (V)."""
    prefix = PREFIXES[channel]
    offset = code - 16
    return values | {f"{prefix}vth_center_v": level + values[f"{prefix}trim_step_v"] * offset
                     - values[f"{prefix}trim_bow_v"] * offset * offset}


def best_code(values, channel="uv", rail=None):
    """Highest code whose falling trip is at or above the rail, or lowest code whose rising trip is at or
    below it on the overvoltage channel. -1 where no code passes."""
    rail = RAILS[channel] if rail is None else rail
    if channel == "uv":
        return max((code for code in range(32) if trip(values, code, channel) >= rail), default=-1)
    return min((code for code in range(32) if trip(values, code, channel) <= rail), default=-1)


def outcome(values, channel="uv", rail=None):
    """Code and range error that a right search ends on."""
    best = best_code(values, channel, rail)
    if channel == "uv":
        return (0, 1) if best < 0 else (best, int(best == 31))
    return (31, 1) if best < 0 else (best, int(best == 0))


def near_outcome(values, channel="uv"):
    """The other end a search may take when a trip lies within the resolution of the rail, else None."""
    rail = RAILS[channel]
    nearest = min(range(32), key=lambda code: abs(trip(values, code, channel) - rail))
    level = trip(values, nearest, channel)
    if abs(level - rail) >= RESOLUTION:
        return None
    return outcome(values, channel, 2 * level - rail)


# CASES

def half_step(values, code, channel="uv"):
    """Half the step that ends the code's span of rails (V). On the undervoltage channel this is the step
    to the next code, from 30 to 31 for code 31; on the overvoltage channel the step from the code before,
    from 0 to 1 for code 0."""
    lower = min(code + 1, 31) if channel == "uv" else max(code, 1)
    return (trip(values, lower - 1, channel) - trip(values, lower, channel)) / 2


def inside(values, channel, code):
    """The placement that makes the code the best one, half a step from the rail."""
    step = half_step(values, code, channel)
    return channel, code, step if channel == "uv" else -step


def case_values(typical, case):
    values = typical
    for channel, code, offset in case.trips:
        values = placed(values, code, RAILS[channel] + offset, channel)
    return values


def placement_cases(values, channel):
    """One search on each placement of the channel's trips: inside each code's span of rails, beside the rail
    at the boundary codes, and beyond each end of the range."""
    prefix = PREFIXES[channel]
    found = [Case(f"{prefix}inside_{code}", (inside(values, channel, code),)) for code in range(32)]
    for code in BOUNDARIES:
        for offset in (NEAR, -NEAR, CLEAR, -CLEAR):
            side = "above" if offset > 0 else "below"
            found.append(Case(f"{prefix}boundary_{code}_{side}_{abs(offset) * 1e3:g}mv", ((channel, code, offset),)))
    return found + [
        Case(f"{prefix}beyond_high", ((channel, 31, BEYOND),)),
        Case(f"{prefix}beyond_low", ((channel, 0, -BEYOND),)),
    ]


def cases(values):
    found = placement_cases(values, "uv") + [
        Case("double_pulse", (inside(values, "uv", 22),), "double_pulse"),
        Case("second_start", (inside(values, "uv", 13),), "second_start"),
        Case("second_start_code_0", (inside(values, "uv", 0),), "second_start"),
        Case("reset_after_done", (inside(values, "uv", 9),), "reset"),
        Case("reset_after_range_error", (("uv", 31, BEYOND),), "reset"),
        Case("restart", (inside(values, "uv", 19),), "restart"),
        Case("restart_below_range", (("uv", 0, -BEYOND),), "restart"),
        Case("cross_start", (inside(values, "uv", 10), inside(values, "ov", 24)), "cross_start"),
    ]

    # The overvoltage search makes its sixth decision at code 31.
    found += placement_cases(values, "ov") + [
        Case("ov_double_pulse", (inside(values, "ov", 9),), "double_pulse"),
        Case("ov_second_start", (inside(values, "ov", 18),), "second_start"),
        Case("ov_second_start_code_31", (inside(values, "ov", 31),), "second_start"),
        Case("ov_reset_after_done", (inside(values, "ov", 22),), "reset"),
        Case("ov_reset_after_range_error", (("ov", 0, -BEYOND),), "reset"),
        Case("ov_restart", (inside(values, "ov", 12),), "restart"),
        Case("ov_restart_above_range", (("ov", 31, BEYOND),), "restart"),
        Case("ov_cross_start", (inside(values, "ov", 21), inside(values, "uv", 5)), "cross_start"),
    ]

    # One search of each channel, the first ending with and without a range error
    found += [
        Case("interleaved_uv_then_ov", (inside(values, "uv", 21), ("ov", 0, -BEYOND)), "interleaved"),
        Case("interleaved_uv_range_error_then_ov", (("uv", 31, BEYOND), inside(values, "ov", 11)), "interleaved"),
        Case("interleaved_ov_then_uv", (inside(values, "ov", 7), ("uv", 0, -BEYOND)), "interleaved"),
        Case("interleaved_ov_range_error_then_uv", (("ov", 31, BEYOND), inside(values, "uv", 25)), "interleaved"),
    ]

    # A start of the other channel during a search, or on the same edge as start, queues that channel's
    # search behind the one under way. Each channel's end-of-range check hands over to the queued search once.
    found += [
        Case("ov_cross_start_range_errors", (("ov", 31, BEYOND), ("uv", 31, BEYOND)), "cross_start"),
        Case("same_edge", (inside(values, "uv", 14), inside(values, "ov", 19)), "same_edge"),
        Case("same_edge_range_errors", (("uv", 0, -BEYOND), ("ov", 0, -BEYOND)), "same_edge"),
    ]

    for case in found:
        for placement in case.trips:
            channel, code, _ = placement
            if placement == inside(values, channel, code) and best_code(case_values(values, case), channel) != code:
                raise BenchError(f"case {case.name} does not place the {channel} best code at {code}")
    return found


def phase(index):
    """ns after a rising clock edge for the start edges of a case, away from both clock edges."""
    value = 7.0 + (index * 37.7) % 86.0
    return value + 12.0 if 44.0 < value < 56.0 else value


# OUTPUT OF THE TESTBENCH

SEARCH_LINE = re.compile(r"^search (\d+) (uv|ov) done (-?\d+) trim (-?\d+) range_error (-?\d+)$")
BEST_LINE = re.compile(r"^(best_code|ov_best_code) (-?\d+)$")
ERRORS_LINE = re.compile(r"^(errors|ov_errors) (\d+)$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$")
CHANNEL_OF = {"best_code": "uv", "ov_best_code": "ov", "errors": "uv", "ov_errors": "ov"}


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


def parse_run(text, channels):
    """The run of a case whose searches were planned on the channels given, in order."""
    run = Run([], {}, {})
    lines, error_lines = testbench_lines(text)
    for line in lines:
        if match := SEARCH_LINE.match(line):
            if int(match[1]) != len(run.searches) + 1:
                raise BenchError(f"search {match[1]} is out of order")
            run.searches.append((match[2], *(int(field) for field in match.groups()[2:])))
        elif match := BEST_LINE.match(line):
            if CHANNEL_OF[match[1]] in run.best_codes:
                raise BenchError(f"two {match[1]} lines")
            run.best_codes[CHANNEL_OF[match[1]]] = int(match[2])
        elif match := ERRORS_LINE.match(line):
            if CHANNEL_OF[match[1]] in run.errors:
                raise BenchError(f"two {match[1]} lines")
            run.errors[CHANNEL_OF[match[1]]] = int(match[2])
        else:
            raise BenchError(f"unexpected output: {line}")
    for name, channel in CHANNEL_OF.items():
        if channel not in (run.best_codes if "best" in name else run.errors):
            raise BenchError(f"the run printed no {name}")
    if [search[0] for search in run.searches] != list(channels):
        raise BenchError(f"searches on {[search[0] for search in run.searches]} printed, {list(channels)} planned")
    if error_lines != min(sum(run.errors.values()), SHOWN_ERRORS):
        raise BenchError(f"{error_lines} error lines for errors {run.errors['uv']} and ov_errors {run.errors['ov']}")
    return run


# JUDGEMENT

def judge(values, run, channel="uv"):
    """Whether the channel's searches in a case fail, end off the best code, or end on the near side of a
    boundary. None when the case made no search on the channel."""
    if run.best_codes[channel] != best_code(values, channel):
        raise BenchError(f"the testbench reads {channel} best code {run.best_codes[channel]} from the model, "
                         f"not {best_code(values, channel)}")
    searches = [search[1:] for search in run.searches if search[0] == channel]
    if not searches:
        if run.errors[channel]:
            raise BenchError(f"{run.errors[channel]} errors against the {channel} channel, which made no search")
        return None
    expected = outcome(values, channel)
    near = near_outcome(values, channel)
    end_of_range = 31 if channel == "uv" else 0   # the code that always comes with a range error
    failed = run.errors[channel] > 0
    off_best = False
    near_off = False
    for done, trim, range_error in searches:
        failed |= done != 1 or trim < 0 or range_error not in (0, 1)
        failed |= (trim == end_of_range and range_error != 1) or (0 < trim < 31 and range_error != 0)
        if (trim, range_error) == expected:
            continue
        if near is not None and (trim, range_error) == near:
            near_off = True
            continue
        off_best |= trim != expected[0]
        failed |= range_error != expected[1]
    return {"failed": failed, "off_best": off_best, "near_off": near_off and not off_best}


def tally(verdicts, channel="uv"):
    counted = [verdict for verdict in verdicts if verdict is not None]
    prefix = PREFIXES[channel]
    return {
        f"{prefix}failures": sum(verdict["failed"] for verdict in counted),
        f"{prefix}off_best_codes": sum(verdict["off_best"] for verdict in counted),
        f"{prefix}near_boundary_off": sum(verdict["near_off"] for verdict in counted),
        f"{prefix}cases": len(counted),
    }


# SIMULATION

def simulate(program, case, values, index, folder):
    parameters = folder / f"fsm_{case.name}.params"
    write_parameters(parameters, values)
    done = subprocess.run(["vvp", "-n", str(program), f"+uvmon_params={parameters}", f"+scenario={case.scenario}",
                           f"+channel={case.channel}", f"+phase_ns={phase(index):.3f}"],
                          cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"fsm_{case.name}.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} on case {case.name}: {output.strip()[-600:]}")
    return parse_run(output, case.channels())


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

    verdicts = {channel: [] for channel in PREFIXES}
    for index, case in enumerate(cases(typical)):
        values = case_values(typical, case)
        run = simulate(program, case, values, index, folder)
        for channel in PREFIXES:
            verdict = judge(values, run, channel)
            verdicts[channel].append(verdict)
            if verdict and (verdict["failed"] or verdict["off_best"] or verdict["near_off"]):
                ends = ", ".join(f"trim {trim} range_error {error}" for search, _, trim, error in run.searches
                                 if search == channel)
                code, error = outcome(values, channel)
                print(f"case {case.name}, {channel}: expected trim {code} range_error {error}, ended on {ends}, "
                      f"{run.errors[channel]} testbench errors", file=sys.stderr)

    for channel in PREFIXES:
        for name, value in tally(verdicts[channel], channel).items():
            print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
