import math
import subprocess
import tempfile
from pathlib import Path

import model_fit
import run_deck
import run_tests
from run_tests import ROOT, fails, near, test

TYPICAL = {"vth_center_v": 0.9495, "trim_step_v": 0.0026, "trim_bow_v": 7e-6, "hysteresis_v": 0.014,
           "delay_fixed_ns": 4.3, "delay_charge_vns": 0.21, "delay_knee_v": 0.0055, "wake_ns": 500}


def law(fixed, charge, knee):
    return {overdrive: model_fit.model_delay(overdrive, fixed, charge, knee) for overdrive in model_fit.FIT_OVERDRIVES}


def icarus_delay(parameters, overdrive, text=None):
    """Delay of uvmon_model.sv in the model's delay testbench. Gives (exit code, output)."""
    place = Path(tempfile.mkdtemp(prefix="uvmon_model_"))
    file = place / "model.params"
    file.write_text(text if text is not None else "".join(f"{name} {value}\n" for name, value in parameters.items()))
    program = place / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model/uvmon_model.sv"),
                    str(ROOT / "benches/model_delay_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+uvmon_params={file}", f"+overdrive={overdrive}"],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


# DELAY LAW

@test
def fit_recovers_a_positive_knee():
    fixed, charge, knee = model_fit.fit_delay(law(4.3, 0.21, 0.0055))
    near(fixed, 4.3, 1e-6)
    near(charge, 0.21, 1e-9)
    near(knee, 0.0055, 1e-9)


@test
def fit_recovers_a_negative_knee_and_twice_the_charge():
    fixed, charge, knee = model_fit.fit_delay(law(6.0, 0.42, -0.0025))
    near(fixed, 6.0, 1e-6)
    near(charge, 0.42, 1e-9)
    near(knee, -0.0025, 1e-9)


@test
def step_law_at_10_mv():
    # A ramp that ends exactly at the crossing would give t0 + k/(v_od + v_knee); the bench's 1 ns edge
    # crosses at 0.83 ns and adds its own share, about 0.4 ns here.
    delay = model_fit.model_delay(0.010, 4.3, 0.21, 0.0055)
    step = 4.3 + 0.21 / (0.010 + 0.0055)
    assert step < delay < step + 0.6, (delay, step)


@test
def fit_refuses_two_points_a_rising_delay_and_nan():
    delays = law(4.3, 0.21, 0.0055)
    fails(model_fit.fit_delay, {0.005: delays[0.005], 0.050: delays[0.050]})
    fails(model_fit.fit_delay, {0.005: delays[0.050], 0.020: delays[0.020], 0.050: delays[0.005]})
    fails(model_fit.fit_delay, {0.005: math.nan, 0.020: delays[0.020], 0.050: delays[0.050]})
    fails(model_fit.fit_delay, {0.005: delays[0.005], 0.010: delays[0.020], 0.050: delays[0.050]})


# TRIPS

@test
def trips_give_step_bow_and_hysteresis():
    falling = {code: model_fit.falling_trip(code, 0.9495, 0.0026, 7e-6) for code in (0, 16, 31)}
    center, step, bow, hysteresis = model_fit.fit_trips(falling, 0.9635)
    near(center, 0.9495, 1e-12)
    near(step, 0.0026, 1e-12)
    near(bow, 7e-6, 1e-12)
    near(hysteresis, 0.014, 1e-12)


@test
def trips_refuse_a_rising_curve_a_low_rising_trip_and_a_missing_code():
    fails(model_fit.fit_trips, {0: 0.912, 16: 0.950, 31: 0.993}, 0.964)
    fails(model_fit.fit_trips, {0: 0.993, 16: 0.950, 31: 0.912}, 0.940)
    fails(model_fit.fit_trips, {0: 0.993, 16: 0.950}, 0.964)
    fails(model_fit.fit_trips, {0: 0.993, 16: "0.950", 31: 0.912}, 0.964)


# MODEL IN ICARUS

@test
def model_follows_its_law_at_two_overdrives():
    for overdrive in (0.010, 0.030):
        code, output = icarus_delay(TYPICAL, overdrive)
        assert code == 0, output
        value = run_deck.figures(output, ["model_delay_ns"])["model_delay_ns"]
        near(value, model_fit.model_delay(overdrive, 4.3, 0.21, 0.0055), 0.02)


@test
def model_refuses_a_missing_and_a_garbled_parameter():
    missing = {name: value for name, value in TYPICAL.items() if name != "delay_knee_v"}
    code, output = icarus_delay(missing, 0.010)
    assert code != 0 and "lacks parameters" in output, output
    garbled = "".join(f"{name} {value}\n" for name, value in TYPICAL.items()).replace("0.0055", "fast")
    code, output = icarus_delay(None, 0.010, garbled)
    assert code != 0 and "not a name and a number" in output, output


# WHOLE BENCH

@test
def model_bench_refuses_a_delay_that_ignores_the_overdrive():
    # The stand-in's flag follows a plain RC, so its delay differs with the overdrive only by where the
    # 1 ns edge crosses the trip, and no t0 + k/(v_od + v_knee) passes through it.
    code, output = run_tests.command_bench(["benches/model.py"], run_tests.stand_in())
    assert code != 0 and "t0 + k/(v_od + v_knee)" in output, output
