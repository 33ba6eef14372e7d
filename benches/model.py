#!/usr/bin/env python3
"""Fits the real-number model at the run's corner and compares its delay at 10 mV with the transistors'."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_fit import FIT_OVERDRIVES, fit_delay, fit_trips, model_delay  # noqa: E402
from run_deck import ROOT, BenchError, compile_icarus, environment, figures, render, run  # noqa: E402

CHECK_OVERDRIVE = 0.010   # never used in the fit
WAKE_NS = 750             # time after en within which uv is valid, as the datasheet gives it; not fitted
MODEL_SOURCES = [ROOT / "model" / "uvmon_model.sv", ROOT / "benches" / "model_delay_tb.sv"]

# Falling trips: code, search bounds (V) and resolution (V). The bounds leave 100 mV of systematic
# offset either way. The trip at code 16 sets every overdrive, so it is found to 0.1 mV.
FALLING = {16: (0.85, 1.05, 0.1e-3), 0: (0.89, 1.09, 0.2e-3), 31: (0.81, 1.01, 0.2e-3)}
RISING_SPAN = 0.040


def trip(code, edge, low, high, resolution, folder):
    bits = {f"CODE{bit}": (code >> bit) & 1 for bit in range(5)}
    tokens = bits | {"EDGE": edge, "LOW": f"{low:.6f}", "HIGH": f"{high:.6f}", "RESOLUTION": f"{resolution:.3g}"}
    name = f"model_{'fall' if edge else 'rise'}_code{code}"
    return figures(run(render(ROOT / "benches" / "model_trip.sp", tokens), name, folder), ["trip_v"])["trip_v"]


def transistor_delay(trip_v, overdrive, folder):
    tokens = {"TRIP": f"{trip_v:.6f}", "OVERDRIVE": f"{overdrive:.6f}"}
    name = f"model_delay_{overdrive * 1e3:g}mv"
    return figures(run(render(ROOT / "benches" / "model_delay.sp", tokens), name, folder), ["delay_ns"])["delay_ns"]


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))


def model_delays(parameters, overdrives, folder):
    """Delay of the model in Icarus at each overdrive (ns)."""
    program = compile_icarus(MODEL_SOURCES, folder / "model_delay_tb.vvp")
    delays = {}
    for overdrive in overdrives:
        done = subprocess.run(["vvp", "-n", str(program), f"+uvmon_params={parameters}",
                               f"+overdrive={overdrive:.6f}"], cwd=folder, capture_output=True, text=True)
        output = done.stdout + done.stderr
        found = re.findall(r"^model_delay_ns = (\S+)$", output, re.MULTILINE)
        if done.returncode != 0 or len(found) != 1 or re.search(r"FATAL|ERROR", output):
            raise BenchError(f"the model's delay run at {overdrive * 1e3:g} mV failed: {output.strip()}")
        delays[overdrive] = float(found[0])
    return delays


def main():
    environment()
    folder = Path(os.environ["SIGNOFF_DIR"])

    # TRANSISTOR RUNS
    falling = {code: trip(code, 1, low, high, resolution, folder)
               for code, (low, high, resolution) in FALLING.items()}
    rising = trip(16, 0, falling[16], falling[16] + RISING_SPAN, 0.2e-3, folder)
    delays = {overdrive: transistor_delay(falling[16], overdrive, folder)
              for overdrive in (*FIT_OVERDRIVES, CHECK_OVERDRIVE)}

    # FIT
    center, step, bow, hysteresis = fit_trips(falling, rising)
    fixed, charge, knee = fit_delay({overdrive: delays[overdrive] for overdrive in FIT_OVERDRIVES})
    corner = os.environ.get("SIGNOFF_CORNER", "run")
    parameters = folder / f"uvmon_model_{corner}.params"
    write_parameters(parameters, {
        "vth_center_v": center, "trim_step_v": step, "trim_bow_v": bow, "hysteresis_v": hysteresis,
        "delay_fixed_ns": fixed, "delay_charge_vns": charge, "delay_knee_v": knee, "wake_ns": WAKE_NS})

    # MODEL IN ICARUS
    simulated = model_delays(parameters, (*FIT_OVERDRIVES, CHECK_OVERDRIVE), folder)
    for overdrive in FIT_OVERDRIVES:
        if abs(simulated[overdrive] - delays[overdrive]) > 0.01 * delays[overdrive]:
            raise BenchError(f"the model gives {simulated[overdrive]:.4g} ns at {overdrive * 1e3:g} mV, "
                             f"where it was fitted to {delays[overdrive]:.4g} ns")
    error = 100 * abs(simulated[CHECK_OVERDRIVE] - delays[CHECK_OVERDRIVE]) / delays[CHECK_OVERDRIVE]

    print(f"vth_center_v = {center:.6f}")
    print(f"vth_code0_v = {falling[0]:.6f}")
    print(f"vth_code16_v = {falling[16]:.6f}")
    print(f"vth_code31_v = {falling[31]:.6f}")
    print(f"vth_rise_code16_v = {rising:.6f}")
    print(f"trim_step_mv = {step * 1e3:.5f}")
    print(f"trim_bow_uv = {bow * 1e6:.4f}")
    print(f"hysteresis_mv = {hysteresis * 1e3:.4f}")
    print(f"delay_fixed_ns = {fixed:.5f}")
    print(f"delay_charge_vns = {charge:.6g}")
    print(f"delay_knee_mv = {knee * 1e3:.5f}")
    for overdrive in (*FIT_OVERDRIVES, CHECK_OVERDRIVE):
        print(f"delay_{overdrive * 1e3:g}mv_ns = {delays[overdrive]:.4f}")
    print(f"model_delay_10mv_ns = {simulated[CHECK_OVERDRIVE]:.4f}")
    print(f"law_delay_10mv_ns = {model_delay(CHECK_OVERDRIVE, fixed, charge, knee):.4f}")
    print(f"delay_error_pct = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
