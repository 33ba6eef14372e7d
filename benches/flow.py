#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/uvmon_trim.sdc"
CORNER_STA = ROOT / "flow/corner_sta.tcl"
CORNERS = ("slow", "fast")
FIGURES = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
           "route_violations")
STA_NAMES = ("setup_slack_ns", "hold_slack_ns", "antenna_nets", "cells_without_liberty", "unannotated_drivers")
CORE_COUNT = "2"

# Build the final report and its parasitics but stop before the GDS merge, which takes most of
# the run and feeds no figure.
TARGET = "{LOG_DIR}/6_report.log"

STA_LINE = re.compile(rf"^({'|'.join(STA_NAMES)}) = (.*)$")
DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_SOURCES = re.compile(r"^\s+srcs:.*$")
DRC_BOX = re.compile(r"^\s+bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+$")


class FlowError(Exception):
    pass


# PARSING

def make_variables(text, names):
    """Values from the flow's print-NAME targets, one 'NAME: value' line each."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            if name in found:
                raise FlowError(f"the flow printed {name} twice")
            found[name] = value.strip()
    for name in names:
        if not found.get(name):
            raise FlowError(f"the flow gave no value for {name}")
    return found


def corner_figures(log):
    """Slack and checks from one corner's STA log. Anything missing, repeated or failed raises FlowError."""
    # A clean session prints no warning. Any warning, such as a port missing from the SDC or an
    # unconstrained endpoint, fails the corner.
    if problem := re.search(r"^\s*(\[(ERROR|WARNING) .*|(Error|Warning): .*)$", log, re.MULTILINE):
        raise FlowError(f"the STA session reported: {problem[1]}")
    values = {}
    for line in log.splitlines():
        match = STA_LINE.match(line.strip())
        if not match:
            continue
        name, text = match[1], match[2].strip()
        if name in values:
            raise FlowError(f"the STA session printed {name} twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{name} = {text} is not a number") from None
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise FlowError(f"{name} = {text}: no constrained path or no result")
        values[name] = value
    if missing := [name for name in STA_NAMES if name not in values]:
        raise FlowError(f"the STA session printed no {', '.join(missing)}")
    for name in ("antenna_nets", "cells_without_liberty", "unannotated_drivers"):
        if values[name] < 0 or values[name] != int(values[name]):
            raise FlowError(f"{name} = {values[name]} is not a count")
    if values["cells_without_liberty"]:
        raise FlowError(f"{values['cells_without_liberty']:.0f} cells have no Liberty view, so their paths are untimed")
    if values["unannotated_drivers"]:
        raise FlowError(f"{values['unannotated_drivers']:.0f} driven nets have no parasitics")
    return values


def route_drc_count(report, metrics):
    """Violations in the detailed router's DRC report, which must agree with the route step's own metric."""
    count = 0
    expected = "type"
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if expected == "type" and DRC_TYPE.match(line):
            expected = "sources"
        elif expected == "sources" and DRC_SOURCES.match(line):
            expected = "box"
        elif expected == "box" and DRC_BOX.match(line):
            expected = "type"
            count += 1
        else:
            raise FlowError(f"DRC report line {number} is not a {expected} line: {line.strip()[:80]}")
    if expected != "type":
        raise FlowError("the DRC report ends inside a violation")
    try:
        metric = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the route metrics give no detailedroute__route__drc_errors") from None
    if type(metric) is not int or metric != count:
        raise FlowError(f"the DRC report lists {count} violations but the route metrics say {metric}")
    return count


def figures(corners, drc_count):
    """The bench's figures from each corner's STA values and the route DRC count."""
    values = {}
    for corner in CORNERS:
        if corner not in corners:
            raise FlowError(f"no STA result for the {corner} corner")
        values[f"setup_slack_{corner}_ns"] = corners[corner]["setup_slack_ns"]
        values[f"hold_slack_{corner}_ns"] = corners[corner]["hold_slack_ns"]
    antennas = max(int(corners[corner]["antenna_nets"]) for corner in CORNERS)
    values["route_violations"] = drc_count + antennas
    return values


# TOOLS

def run(command, log, **options):
    """Runs a command with its output in log. A failure raises FlowError."""
    with open(log, "w") as stream:
        code = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              **options).returncode
    if code != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{command[0]} exited with {code}, see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing flow output: {path}")
    return path.read_text(errors="replace")


def setup():
    if missing := [name for name in ("SIGNOFF_DIR", "FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]:
        raise FlowError(f"{', '.join(missing)} unset")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"missing tool: {tool}")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    for path in (makefile, CONFIG, SDC, CORNER_STA):
        if not path.is_file():
            raise FlowError(f"missing file: {path}")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Drop a seed or a work area that a caller may have exported, so the run keeps the flow's defaults.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("OR_SEED", "WORK_HOME", "FLOW_VARIANT", "DESIGN_CONFIG", "NUM_CORES")}
    environment["TMPDIR"] = "/tmp"
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder / 'orfs'}",
               "FLOW_VARIANT=base", f"NUM_CORES={CORE_COUNT}"]
    return folder, environment, command


def measure():
    folder, environment, command = setup()

    # Flow variables
    names = ["LOG_DIR", "RESULTS_DIR", "REPORTS_DIR", *(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)]
    text = run([*command, "-s", *(f"print-{name}" for name in names)], folder / "flow_variables.log",
               cwd=folder, env=environment)
    places = make_variables(text, names)

    # Flow
    run([*command, TARGET.format(**places)], folder / "flow.log", cwd=folder, env=environment)
    results = Path(places["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        read(results / name)

    # Route DRC
    drc_count = route_drc_count(read(Path(places["REPORTS_DIR"]) / "5_route_drc.rpt"),
                                read(Path(places["LOG_DIR"]) / "5_2_route.json"))

    # One corner at a time
    corners = {}
    for corner in CORNERS:
        libraries = places[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"the {corner} corner has {len(libraries)} Liberty files, not one")
        settings = environment | {"STA_LIBERTY": libraries[0], "STA_ODB": str(results / "6_final.odb"),
                                  "STA_SDC": str(SDC), "STA_SPEF": str(results / "6_final.spef")}
        log = run(["openroad", "-no_init", "-no_splash", "-threads", CORE_COUNT, "-exit", str(CORNER_STA)],
                  folder / f"sta_{corner}.log", cwd=folder, env=settings)
        corners[corner] = corner_figures(log)

    return figures(corners, drc_count)


def main():
    try:
        values = measure()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        value = values[name]
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
