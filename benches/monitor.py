#!/usr/bin/env python3
"""Whole monitor with the trim FSM: trims at 0.950 V, then flags a drop of the rail and releases it."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_deck import ROOT, BenchError, environment, figures, render, run  # noqa: E402

FSM = ROOT / "build" / "uvmon_trim_cosim.vvp"
TRIM_CHECK = 16.9e-6   # the FSM is done by 16.2 us, with the sixth decision
RISE_AT = 17e-6
DROP_AT = 19e-6
RECOVER_AT = 20e-6
STOP = 21.5e-6
ABOVE = 0.040          # above the falling trip, beyond the widest hysteresis
BELOW = 0.010


def fsm_deck(rail_pwl, stop, checks="", report=""):
    return render(ROOT / "benches" / "monitor_fsm.sp", {
        "RAIL_PWL": rail_pwl, "STOP": f"{stop:.4g}", "CHECK_TRIM": f"{TRIM_CHECK:.4g}",
        "CHECKS": checks, "REPORT": report})


def trimmed(folder):
    log = run(fsm_deck("0 0.95 1 0.95", TRIM_CHECK + 0.1e-6), "monitor_trim", folder)
    return figures(log, ["fsm_code", "fsm_done", "fsm_range_error", "uv_disabled"])


def falling_trip(code, folder):
    bits = {f"CODE{bit}": (int(code) >> bit) & 1 for bit in range(5)}
    log = run(render(ROOT / "benches" / "monitor_trip.sp", bits), "monitor_trip", folder)
    return figures(log, ["vth_fall_v"])["vth_fall_v"]


def drop_and_recover(trip, folder):
    high, low = trip + ABOVE, trip - BELOW
    pwl = (f"0 0.95 {RISE_AT:.4g} 0.95 {RISE_AT + 100e-9:.4g} {high:.6f} {DROP_AT:.4g} {high:.6f} "
           f"{DROP_AT + 1e-9:.6g} {low:.6f} {RECOVER_AT:.4g} {low:.6f} {RECOVER_AT + 1e-9:.6g} {high:.6f} "
           f"{STOP + 1e-6:.4g} {high:.6f}")
    checks = "\n".join([
        f"meas tran uv_rail_good find v(uv) at={DROP_AT - 0.1e-6:.4g}",
        f"meas tran uv_rail_low find v(uv) at={DROP_AT + 0.5e-6:.4g}",
        f"meas tran uv_recovered find v(uv) at={STOP - 0.1e-6:.4g}"])
    report = "\n".join(f'let {name}_flag = {name} gt half\necho "{name} = $&{name}_flag"'
                       for name in ("uv_rail_good", "uv_rail_low", "uv_recovered"))
    report += "\nwrdata monitor_wave.txt v(rail) v(uv) v(preset) v(en) code"
    log = run(fsm_deck(pwl, STOP, checks, report), "monitor_drop", folder)
    return figures(log, ["fsm_code", "fsm_done", "fsm_range_error", "uv_disabled",
                         "uv_rail_good", "uv_rail_low", "uv_recovered"])


def errors(trim, drop):
    """Checkpoints where the monitor or its trim did the wrong thing."""
    wrong = [
        trim["fsm_done"] != 1,
        trim["fsm_range_error"] != 0,
        trim["uv_disabled"] != 1,
        drop["fsm_code"] != trim["fsm_code"],
        drop["fsm_done"] != 1,
        drop["uv_disabled"] != 1,
        drop["uv_rail_good"] != 0,
        drop["uv_rail_low"] != 1,
        drop["uv_recovered"] != 0,
    ]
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

    trim = trimmed(folder)
    trip = falling_trip(trim["fsm_code"], folder)
    drop = drop_and_recover(trip, folder)
    print(f"code = {trim['fsm_code']:.0f}")
    print(f"vth_fall_v = {trip:.6f}")
    for name in ("uv_rail_good", "uv_rail_low", "uv_recovered"):
        print(f"{name} = {drop[name]:.0f}")
    print(f"errors = {errors(trim, drop)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
