#!/usr/bin/env python3
"""Fits both channels of the real-number model at the run's corner and checks their delays at 10 mV."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_fit import FIT_OVERDRIVES, fit_delay, fit_ov_trips, fit_trips, model_delay  # noqa: E402
from run_deck import ROOT, BenchError, compile_icarus, environment, figures, render, run  # noqa: E402

CHECK_OVERDRIVE = 0.010   # never used in the fit
WAKE_NS = 750             # time after en within which uv is valid, from the datasheet, not fitted
OV_WAKE_NS = 1000         # time after en_ov within which ov is valid, from the datasheet, not fitted
MODEL_SOURCES = [ROOT / "model" / "uvmon_model.sv", ROOT / "benches" / "model_delay_tb.sv"]
CHANNEL_NAMES = ("vth_center_v", "trim_step_v", "trim_bow_v", "hysteresis_v", "delay_fixed_ns", "delay_charge_vns",
                 "delay_knee_v")

# UNDERVOLTAGE SEARCHES
# Falling trips: code, search bounds (V) and resolution (V). The bounds leave 100 mV of systematic
# offset either way. The trip at code 16 sets every overdrive, so it is found to 0.1 mV.
FALLING = {16: (0.85, 1.05, 0.1e-3), 0: (0.89, 1.09, 0.2e-3), 31: (0.81, 1.01, 0.2e-3)}
RISING_SPAN = 0.040

# OVERVOLTAGE SEARCHES
# The rising trip at code 16 gets its own 100 mV either way and is not placed from the undervoltage
# trip, because the preamp's inputs are swapped there and a preamp offset moves the two trips apart.
# The planted bleed fault moves the undervoltage trip by up to 53 mV. Codes 0 and 31 only add the
# string's steps to the trip at code 16, so they are searched 12.5 mV either side of 2.6 mV a code
# from it, and the falling trip up to 25.4 mV below it. Each span lies just under a power of two times
# its resolution, so a narrower one would save no trial.
OV_RISING_16 = (0.948, 1.148, 0.1e-3)
OV_STEP = 0.0026
OV_CODE_SPAN = 0.025
OV_FALLING_SPAN = 0.0254
OV_RESOLUTION = 0.2e-3


def trip(channel, code, edge, low, high, resolution, folder):
    bits = {f"CODE{bit}": (code >> bit) & 1 for bit in range(5)}
    tokens = bits | {"EDGE": edge, "LOW": f"{low:.6f}", "HIGH": f"{high:.6f}", "RESOLUTION": f"{resolution:.3g}"}
    prefix = {"uv": "model", "ov": "model_ov"}[channel]
    name = f"{prefix}_{'fall' if edge else 'rise'}_code{code}"
    log = run(render(ROOT / "benches" / f"{prefix}_trip.sp", tokens), name, folder)
    return figures(log, ["trip_v"])["trip_v"]


def transistor_delay(channel, trip_v, overdrive, folder):
    tokens = {"TRIP": f"{trip_v:.6f}", "OVERDRIVE": f"{overdrive:.6f}"}
    prefix = {"uv": "model", "ov": "model_ov"}[channel]
    name = f"{prefix}_delay_{overdrive * 1e3:g}mv"
    log = run(render(ROOT / "benches" / f"{prefix}_delay.sp", tokens), name, folder)
    return figures(log, ["delay_ns"])["delay_ns"]


def ov_bounds(code, rising_16):
    """Search bounds of the overvoltage rising trip at a code, around 2.6 mV a code from code 16 (V)."""
    expected = rising_16 - OV_STEP * (code - 16)
    return expected - OV_CODE_SPAN / 2, expected + OV_CODE_SPAN / 2


def uv_trips(folder):
    """Falling trips at codes 0, 16 and 31 and the rising trip at code 16 (V)."""
    falling = {code: trip("uv", code, 1, low, high, resolution, folder)
               for code, (low, high, resolution) in FALLING.items()}
    return falling, trip("uv", 16, 0, falling[16], falling[16] + RISING_SPAN, 0.2e-3, folder)


def ov_trips(folder):
    """Rising trips at codes 0, 16 and 31 and the falling trip at code 16 (V)."""
    rising = {16: trip("ov", 16, 0, *OV_RISING_16, folder)}
    for code in (0, 31):
        rising[code] = trip("ov", code, 0, *ov_bounds(code, rising[16]), OV_RESOLUTION, folder)
    return rising, trip("ov", 16, 1, rising[16] - OV_FALLING_SPAN, rising[16], OV_RESOLUTION, folder)


def transistor_delays(channel, trip_v, folder):
    return {overdrive: transistor_delay(channel, trip_v, overdrive, folder)
            for overdrive in (*FIT_OVERDRIVES, CHECK_OVERDRIVE)}


def parameter_values(fit, ov_fit):
    """The model's parameters from each channel's center, step, bow, hysteresis, t0, k and v_knee."""
    values = dict(zip(CHANNEL_NAMES, fit, strict=True)) | {"wake_ns": WAKE_NS}
    values |= {f"ov_{name}": value for name, value in zip(CHANNEL_NAMES, ov_fit, strict=True)}
    return values | {"ov_wake_ns": OV_WAKE_NS}


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))


def model_delays(program, parameters, channel, overdrives, folder):
    """Delay of the model in Icarus at each overdrive (ns)."""
    delays = {}
    for overdrive in overdrives:
        done = subprocess.run(["vvp", "-n", str(program), f"+uvmon_params={parameters}",
                               f"+overdrive={overdrive:.6f}", f"+channel={channel}"],
                              cwd=folder, capture_output=True, text=True)
        output = done.stdout + done.stderr
        found = re.findall(r"^model_delay_ns = (\S+)$", output, re.MULTILINE)
        if done.returncode != 0 or len(found) != 1 or re.search(r"FATAL|ERROR", output):
            raise BenchError(f"the model's {channel} delay run at {overdrive * 1e3:g} mV failed: {output.strip()}")
        delays[overdrive] = float(found[0])
    return delays


def check_model(program, parameters, channel, delays, folder):
    """The model's delays, which must meet the transistors' within 1 % at the fitted overdrives."""
    simulated = model_delays(program, parameters, channel, tuple(delays), folder)
    for overdrive in FIT_OVERDRIVES:
        if abs(simulated[overdrive] - delays[overdrive]) > 0.01 * delays[overdrive]:
            raise BenchError(f"the model gives {simulated[overdrive]:.4g} ns for {channel} at {overdrive * 1e3:g} mV, "
                             f"where it was fitted to {delays[overdrive]:.4g} ns")
    return simulated


def main():
    environment()
    folder = Path(os.environ["SIGNOFF_DIR"])

    # UNDERVOLTAGE
    falling, rising = uv_trips(folder)
    delays = transistor_delays("uv", falling[16], folder)
    center, step, bow, hysteresis = fit_trips(falling, rising)
    fixed, charge, knee = fit_delay({overdrive: delays[overdrive] for overdrive in FIT_OVERDRIVES})

    # OVERVOLTAGE
    ov_rising, ov_falling = ov_trips(folder)
    ov_delays = transistor_delays("ov", ov_rising[16], folder)
    ov_center, ov_step, ov_bow, ov_hysteresis = fit_ov_trips(ov_rising, ov_falling)
    ov_fixed, ov_charge, ov_knee = fit_delay({overdrive: ov_delays[overdrive] for overdrive in FIT_OVERDRIVES})

    # PARAMETER FILE
    corner = os.environ.get("SIGNOFF_CORNER", "run")
    parameters = folder / f"uvmon_model_{corner}.params"
    write_parameters(parameters, parameter_values((center, step, bow, hysteresis, fixed, charge, knee),
                                                  (ov_center, ov_step, ov_bow, ov_hysteresis, ov_fixed, ov_charge,
                                                   ov_knee)))

    # MODEL IN ICARUS
    program = compile_icarus(MODEL_SOURCES, folder / "model_delay_tb.vvp")
    simulated = check_model(program, parameters, "uv", delays, folder)
    ov_simulated = check_model(program, parameters, "ov", ov_delays, folder)
    error = 100 * abs(simulated[CHECK_OVERDRIVE] - delays[CHECK_OVERDRIVE]) / delays[CHECK_OVERDRIVE]
    ov_error = 100 * abs(ov_simulated[CHECK_OVERDRIVE] - ov_delays[CHECK_OVERDRIVE]) / ov_delays[CHECK_OVERDRIVE]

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
    for overdrive in delays:
        print(f"delay_{overdrive * 1e3:g}mv_ns = {delays[overdrive]:.4f}")
    print(f"model_delay_10mv_ns = {simulated[CHECK_OVERDRIVE]:.4f}")
    print(f"law_delay_10mv_ns = {model_delay(CHECK_OVERDRIVE, fixed, charge, knee):.4f}")
    print(f"delay_error_pct = {error:.3f}")

    print(f"ov_vth_center_v = {ov_center:.6f}")
    print(f"ov_vth_code0_v = {ov_rising[0]:.6f}")
    print(f"ov_vth_code16_v = {ov_rising[16]:.6f}")
    print(f"ov_vth_code31_v = {ov_rising[31]:.6f}")
    print(f"ov_vth_fall_code16_v = {ov_falling:.6f}")
    print(f"ov_trim_step_mv = {ov_step * 1e3:.5f}")
    print(f"ov_trim_bow_uv = {ov_bow * 1e6:.4f}")
    print(f"ov_hysteresis_mv = {ov_hysteresis * 1e3:.4f}")
    print(f"ov_delay_fixed_ns = {ov_fixed:.5f}")
    print(f"ov_delay_charge_vns = {ov_charge:.6g}")
    print(f"ov_delay_knee_mv = {ov_knee * 1e3:.5f}")
    for overdrive in ov_delays:
        print(f"ov_delay_{overdrive * 1e3:g}mv_ns = {ov_delays[overdrive]:.4f}")
    print(f"ov_model_delay_10mv_ns = {ov_simulated[CHECK_OVERDRIVE]:.4f}")
    print(f"ov_law_delay_10mv_ns = {model_delay(CHECK_OVERDRIVE, ov_fixed, ov_charge, ov_knee):.4f}")
    print(f"ov_delay_error_pct = {ov_error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
