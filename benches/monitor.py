#!/usr/bin/env python3
"""Whole monitor with the trim FSM: trims both channels, then flags a low and a high rail and releases them."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_deck import ROOT, BenchError, environment, figures, render, run  # noqa: E402

FSM = ROOT / "build" / "uvmon_trim_cosim.vvp"
CHECKS = ["fsm_code", "fsm_code_after", "fsm_ov_code", "fsm_done", "fsm_range_error", "fsm_ov_done",
          "fsm_ov_range_error", "uv_disabled", "ov_disabled", "uv_inside", "ov_inside", "uv_low", "ov_low",
          "uv_back", "ov_back", "uv_high", "ov_high", "uv_released", "ov_released"]

# Level that each check must read, 1 for a flag or a done.
EXPECTED = {"fsm_done": 1, "fsm_range_error": 0, "fsm_ov_done": 1, "fsm_ov_range_error": 0, "uv_disabled": 1,
            "ov_disabled": 0, "uv_inside": 0, "ov_inside": 0, "uv_low": 1, "ov_low": 0, "uv_back": 0,
            "ov_back": 0, "uv_high": 0, "ov_high": 1, "uv_released": 0, "ov_released": 0}


def whole_run(folder):
    log = run(render(ROOT / "benches" / "monitor_fsm.sp"), "monitor_fsm", folder)
    return figures(log, CHECKS)


def trips(code, ov_code, folder):
    tokens = {f"CODE{bit}": (int(code) >> bit) & 1 for bit in range(5)}
    tokens |= {f"OV_CODE{bit}": (int(ov_code) >> bit) & 1 for bit in range(5)}
    log = run(render(ROOT / "benches" / "monitor_trip.sp", tokens), "monitor_trip", folder)
    return figures(log, ["vth_fall_v", "ov_vth_rise_v"])


def errors(checks):
    """Checkpoints where the monitor or its trims did the wrong thing, and the undervoltage code moved by
    the overvoltage search."""
    wrong = [checks[name] != level for name, level in EXPECTED.items()]
    wrong.append(checks["fsm_code_after"] != checks["fsm_code"])
    return sum(wrong)


def main():
    environment()
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not FSM.is_file():
        raise BenchError(f"{FSM} is not built (make fsm)")
    # ngspice lowers the case of the path in sim_args, so the FSM is linked into the run folder.
    link = folder / "uvmon_trim_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(FSM)

    checks = whole_run(folder)
    found = trips(checks["fsm_code"], checks["fsm_ov_code"], folder)
    print(f"code = {checks['fsm_code']:.0f}")
    print(f"ov_code = {checks['fsm_ov_code']:.0f}")
    print(f"vth_fall_v = {found['vth_fall_v']:.6f}")
    print(f"ov_vth_rise_v = {found['ov_vth_rise_v']:.6f}")
    for name in EXPECTED:
        print(f"{name} = {checks[name]:.0f}")
    print(f"errors = {errors(checks)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
