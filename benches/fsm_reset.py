#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from fsm import (RAILS, TYPICAL, best_code, inside, placed, read_parameters,  # noqa: E402
                 testbench_lines, write_parameters)
from run_deck import BenchError, compile_icarus, environment  # noqa: E402

SOURCES = [ROOT / "rtl" / "uvmon_trim.sv", ROOT / "model" / "uvmon_model.sv", ROOT / "benches" / "fsm_reset_tb.sv"]
RESETS = 13
OV_RESETS = 4           # of them, in or after an overvoltage search
LEAST_SAMPLES = 85000   # the resets and searches take about 193 us at one sample each 2 ns
SHOWN_FAILURES = 30

COUNT_LINE = re.compile(r"^(samples|resets|ov_resets|failures) (\d+)$")


def parse_run(text):
    counts = {}
    lines, failure_lines = testbench_lines(text)
    for line in lines:
        if match := COUNT_LINE.match(line):
            if match[1] in counts:
                raise BenchError(f"two {match[1]} lines")
            counts[match[1]] = int(match[2])
        else:
            raise BenchError(f"unexpected output: {line}")
    if missing := [name for name in ("samples", "resets", "ov_resets", "failures") if name not in counts]:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    if counts["resets"] != RESETS or counts["ov_resets"] != OV_RESETS:
        raise BenchError(f"{counts['resets']} resets made with {counts['ov_resets']} on the overvoltage search, "
                         f"{RESETS} and {OV_RESETS} planned")
    if counts["samples"] < LEAST_SAMPLES:
        raise BenchError(f"only {counts['samples']} samples taken")
    if failure_lines != min(counts["failures"], SHOWN_FAILURES):
        raise BenchError(f"{failure_lines} error lines for failures {counts['failures']}")
    return {"failures": counts["failures"], "samples": counts["samples"], "ov_resets": counts["ov_resets"]}


def sixth_decisions(typical):
    """Parameters with the undervoltage best code at 0 and the overvoltage one at 31, so that both searches
    make their sixth decision."""
    values = typical
    for channel, code in (("uv", 0), ("ov", 31)):
        _, _, offset = inside(typical, channel, code)
        values = placed(values, code, RAILS[channel] + offset, channel)
        if best_code(values, channel) != code:
            raise BenchError(f"the reset case does not place the {channel} best code at {code}")
    return values


def main():
    environment(("SIGNOFF_DIR",))
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR is no folder: {folder}")
    for source in [*SOURCES, TYPICAL]:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    parameters = folder / "fsm_reset.params"
    write_parameters(parameters, sixth_decisions(read_parameters(TYPICAL.read_text())))

    program = compile_icarus(SOURCES, folder / "fsm_reset_tb.vvp")

    done = subprocess.run(["vvp", "-n", str(program), f"+uvmon_params={parameters}"], cwd=folder,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "fsm_reset.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}: {output.strip()[-600:]}")
    for line in output.splitlines():
        if line.startswith("error at "):
            print(line, file=sys.stderr)
    for name, value in parse_run(output).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
