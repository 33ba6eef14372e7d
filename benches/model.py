#!/usr/bin/env python3
"""Fits one channel of the real-number model at the run's corner and checks its delay at 10 mV."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fsm import read_parameters  # noqa: E402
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


def committed(corner, folder=ROOT / "model"):
    """The seven fitted parameters of each channel from the committed file of the corner, or of tt."""
    path = folder / f"uvmon_model_{corner}.params"
    if not path.is_file():
        path = folder / "uvmon_model_tt.params"
    try:
        values = read_parameters(path.read_text())
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    return (tuple(values[name] for name in CHANNEL_NAMES), tuple(values[f"ov_{name}"] for name in CHANNEL_NAMES))


def fit_channel(channel, folder):
    """Trips and delays of one channel on the transistors, and its fit."""
    if channel == "uv":
        falling, rising = uv_trips(folder)
        delays = transistor_delays("uv", falling[16], folder)
        trips = fit_trips(falling, rising)
        figures_out = {"vth_code0_v": falling[0], "vth_code16_v": falling[16], "vth_code31_v": falling[31],
                       "vth_rise_code16_v": rising}
    else:
        rising, falling = ov_trips(folder)
        delays = transistor_delays("ov", rising[16], folder)
        trips = fit_ov_trips(rising, falling)
        figures_out = {"vth_code0_v": rising[0], "vth_code16_v": rising[16], "vth_code31_v": rising[31],
                       "vth_fall_code16_v": falling}
    law = fit_delay({overdrive: delays[overdrive] for overdrive in FIT_OVERDRIVES})
    return (*trips, *law), delays, figures_out


def main(channel):
    environment()
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "run")
    fit, delays, found = fit_channel(channel, folder)
    center, step, bow, hysteresis, fixed, charge, knee = fit

    # PARAMETER FILES
    # The model needs both channels, so the other one's parameters come from the committed file. Only
    # this channel's are left for make model-params, which joins the two benches' files.
    uv_fit, ov_fit = committed(corner)
    values = parameter_values(fit, ov_fit) if channel == "uv" else parameter_values(uv_fit, fit)
    both = folder / "uvmon_model_both.params"
    write_parameters(both, values)
    prefix = "" if channel == "uv" else "ov_"
    own = {name: value for name, value in values.items() if name.startswith("ov_") == (channel == "ov")}
    write_parameters(folder / f"uvmon_model_{corner}.params", own)

    # MODEL IN ICARUS
    program = compile_icarus(MODEL_SOURCES, folder / "model_delay_tb.vvp")
    simulated = check_model(program, both, channel, delays, folder)
    error = 100 * abs(simulated[CHECK_OVERDRIVE] - delays[CHECK_OVERDRIVE]) / delays[CHECK_OVERDRIVE]

    print(f"{prefix}vth_center_v = {center:.6f}")
    for name, value in found.items():
        print(f"{prefix}{name} = {value:.6f}")
    print(f"{prefix}trim_step_mv = {step * 1e3:.5f}")
    print(f"{prefix}trim_bow_uv = {bow * 1e6:.4f}")
    print(f"{prefix}hysteresis_mv = {hysteresis * 1e3:.4f}")
    print(f"{prefix}delay_fixed_ns = {fixed:.5f}")
    print(f"{prefix}delay_charge_vns = {charge:.6g}")
    print(f"{prefix}delay_knee_mv = {knee * 1e3:.5f}")
    for overdrive in delays:
        print(f"{prefix}delay_{overdrive * 1e3:g}mv_ns = {delays[overdrive]:.4f}")
    print(f"{prefix}model_delay_10mv_ns = {simulated[CHECK_OVERDRIVE]:.4f}")
    print(f"{prefix}law_delay_10mv_ns = {model_delay(CHECK_OVERDRIVE, fixed, charge, knee):.4f}")
    print(f"{prefix}delay_error_pct = {error:.3f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in ("uv", "ov"):
            raise BenchError("usage: model.py uv|ov")
        main(sys.argv[1])
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
