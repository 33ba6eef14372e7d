from run_tests import test

import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STA_LOG = (CASES / "flow_sta_slow.log").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 42, "detailedroute__route__drc_errors": count})


def refused(function, *arguments):
    try:
        function(*arguments)
    except flow.FlowError:
        return
    raise AssertionError(f"{function.__name__} did not fail")


def corner(setup, hold, antennas=0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "antenna_nets": antennas}


# STA LOG OF ONE CORNER

@test
def flow_slack_of_a_corner():
    values = flow.corner_figures(STA_LOG)
    assert values["setup_slack_ns"] == -0.37, values
    assert values["hold_slack_ns"] == 0.125, values
    assert values["antenna_nets"] == 0, values


@test
def flow_refuses_a_missing_or_garbled_slack():
    refused(flow.corner_figures, STA_LOG.replace("hold_slack_ns = 0.1250\n", ""))
    refused(flow.corner_figures, STA_LOG.replace("setup_slack_ns = -0.3700", "setup_slack_ns = -0.37ns"))
    refused(flow.corner_figures, STA_LOG.replace("hold_slack_ns = 0.1250", "hold_slack_ns = nan"))
    refused(flow.corner_figures, STA_LOG + "hold_slack_ns = 0.5000\n")
    refused(flow.corner_figures, "")


@test
def flow_refuses_an_unconstrained_corner():
    # OpenSTA gives 1e30 as the worst slack when no path is constrained.
    refused(flow.corner_figures, STA_LOG.replace("setup_slack_ns = -0.3700", "setup_slack_ns = 1e+30"))


@test
def flow_refuses_untimed_cells_unannotated_nets_and_errors():
    refused(flow.corner_figures, STA_LOG.replace("cells_without_liberty = 0", "cells_without_liberty = 2"))
    refused(flow.corner_figures, STA_LOG.replace("unannotated_drivers = 0", "unannotated_drivers = 1"))
    refused(flow.corner_figures, STA_LOG.replace("antenna_nets = 0", "antenna_nets = 1.5"))
    refused(flow.corner_figures, STA_LOG + "[ERROR STA-1670] 6_final.spef line 251, syntax error\n")


@test
def flow_refuses_a_warning_from_the_sta_session():
    refused(flow.corner_figures, "[WARNING STA-0366] port 'trimx' not found.\n" + STA_LOG)
    refused(flow.corner_figures, STA_LOG + "Warning: There are 8 unconstrained endpoints.\n  done\n")


# ROUTE DRC REPORT

@test
def flow_route_drc_count():
    assert flow.route_drc_count(DRC_REPORT, metrics(5)) == 5
    assert flow.route_drc_count("", metrics(0)) == 0


@test
def flow_route_drc_must_agree_with_the_metric():
    refused(flow.route_drc_count, DRC_REPORT, metrics(4))
    refused(flow.route_drc_count, DRC_REPORT, metrics(10))
    refused(flow.route_drc_count, "", json.dumps({"detailedroute__route__drc_errors__iter:0": 0}))
    refused(flow.route_drc_count, "", "{not json")


@test
def flow_route_drc_refuses_a_garbled_report():
    refused(flow.route_drc_count, DRC_REPORT + "violation type: Short\n", metrics(5))
    refused(flow.route_drc_count, DRC_REPORT.replace("on Layer met1", "on met1", 1), metrics(5))
    refused(flow.route_drc_count, DRC_REPORT + "total 5 violations\n", metrics(5))


# FIGURES

@test
def flow_figures_of_both_corners():
    values = flow.figures({"slow": corner(-0.37, 0.52), "fast": corner(4.25, 0.08)}, 3)
    assert values == {"setup_slack_slow_ns": -0.37, "hold_slack_slow_ns": 0.52, "setup_slack_fast_ns": 4.25,
                      "hold_slack_fast_ns": 0.08, "route_violations": 3}, values


@test
def flow_antennas_take_the_worse_corner():
    for slow, fast in ((0, 2), (2, 0)):
        values = flow.figures({"slow": corner(1, 1, slow), "fast": corner(1, 1, fast)}, 3)
        assert values["route_violations"] == 5, (slow, fast, values)


@test
def flow_refuses_a_missing_corner():
    refused(flow.figures, {"slow": corner(1, 1)}, 0)


@test
def flow_make_variables():
    text = "make: Entering directory\nLOG_DIR: /run/logs\nRESULTS_DIR: /run/results\n"
    assert flow.make_variables(text, ["LOG_DIR", "RESULTS_DIR"]) == {"LOG_DIR": "/run/logs", "RESULTS_DIR": "/run/results"}
    refused(flow.make_variables, text, ["LOG_DIR", "SLOW_LIB_FILES"])
    refused(flow.make_variables, text + "SLOW_LIB_FILES: \n", ["SLOW_LIB_FILES"])


# WHOLE SCRIPT

def fake_flow(recipe):
    """A stand-in for the flow's Makefile that prints its variables and runs recipe for any target."""
    place = Path(tempfile.mkdtemp(prefix="uvmon_flow_"))
    (place / "flow").mkdir()
    (place / "flow/Makefile").write_text(f"print-%:\n\t@echo '$*: $(WORK_HOME)/$*'\n%:\n\t@{recipe}\n")
    return place


def run_script(place):
    environment = {**os.environ, "SIGNOFF_DIR": str(place / "run"), "FLOW_HOME": str(place / "flow")}
    return subprocess.run([sys.executable, str(Path(flow.__file__))], env=environment, capture_output=True,
                          text=True)


@test
def flow_prints_no_figure_without_its_flow():
    place = fake_flow("true")
    for missing in ("SIGNOFF_DIR", "FLOW_HOME"):
        environment = {**os.environ, "SIGNOFF_DIR": str(place / "run"), "FLOW_HOME": str(place / "no_flow")}
        environment.pop(missing)
        done = subprocess.run([sys.executable, str(Path(flow.__file__))], env=environment, capture_output=True,
                              text=True)
        assert done.returncode != 0 and done.stdout == "", (missing, done.stdout, done.stderr)
        assert "flow:" in done.stderr, done.stderr


@test
def flow_fails_when_the_flow_leaves_no_results():
    done = run_script(fake_flow("true"))
    assert done.returncode != 0 and done.stdout == "", (done.stdout, done.stderr)
    assert "missing flow output" in done.stderr, done.stderr


@test
def flow_fails_when_a_flow_step_fails():
    done = run_script(fake_flow("exit 2"))
    assert done.returncode != 0 and done.stdout == "", (done.stdout, done.stderr)
    assert "make exited with 2" in done.stderr, done.stderr
