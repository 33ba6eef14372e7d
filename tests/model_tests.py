import math
import subprocess
import tempfile
from pathlib import Path

import model
import model_fit
import run_deck
import run_tests
from run_tests import ROOT, fails, near, test

TYPICAL = {"vth_center_v": 0.9495, "trim_step_v": 0.0026, "trim_bow_v": 7e-6, "hysteresis_v": 0.014,
           "delay_fixed_ns": 4.3, "delay_charge_vns": 0.21, "delay_knee_v": 0.0055, "wake_ns": 500,
           "ov_vth_center_v": 1.048, "ov_trim_step_v": 0.0025, "ov_trim_bow_v": 5e-6, "ov_hysteresis_v": 0.016,
           "ov_delay_fixed_ns": 3.1, "ov_delay_charge_vns": 0.15, "ov_delay_knee_v": 0.004, "ov_wake_ns": 400}


def law(fixed, charge, knee):
    return {overdrive: model_fit.model_delay(overdrive, fixed, charge, knee) for overdrive in model_fit.FIT_OVERDRIVES}


def parameter_file(parameters, text=None):
    place = Path(tempfile.mkdtemp(prefix="uvmon_model_"))
    file = place / "model.params"
    file.write_text(text if text is not None else "".join(f"{name} {value}\n" for name, value in parameters.items()))
    return file


def icarus_delay(parameters, overdrive, text=None, channel="uv"):
    """Delay of uvmon_model.sv in the model's delay testbench. Gives (exit code, output)."""
    file = parameter_file(parameters, text)
    program = file.parent / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model/uvmon_model.sv"),
                    str(ROOT / "benches/model_delay_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+uvmon_params={file}", f"+overdrive={overdrive}",
                           f"+channel={channel}"], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def bench_script(script, circuit):
    """Runs a few lines on the model bench's functions on a stand-in, as signoff would run the bench.
    The lines see model and folder. Gives (exit code, output)."""
    preamble = ("import os, sys\nfrom pathlib import Path\nsys.path.insert(0, 'benches')\nimport model\n"
                "folder = Path(os.environ['SIGNOFF_DIR'])\n")
    return run_tests.command_bench(["-c", preamble + script], circuit)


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


@test
def ov_trips_give_step_bow_and_hysteresis_with_either_bow():
    for step, bow, hysteresis in ((0.0026, 7e-6, 0.015), (0.0052, -9e-6, 0.009)):
        rising = {code: model_fit.falling_trip(code, 1.048, step, bow) for code in (0, 16, 31)}
        center, fitted_step, fitted_bow, fitted_hysteresis = model_fit.fit_ov_trips(rising, 1.048 - hysteresis)
        near(center, 1.048, 1e-12)
        near(fitted_step, step, 1e-12)
        near(fitted_bow, bow, 1e-12)
        near(fitted_hysteresis, hysteresis, 1e-12)


@test
def ov_trips_refuse_a_rising_curve_a_high_falling_trip_a_missing_code_and_garbled_values():
    fails(model_fit.fit_ov_trips, {0: 1.006, 16: 1.048, 31: 1.087}, 1.033)
    fails(model_fit.fit_ov_trips, {0: 1.090, 16: 1.048, 31: 1.009}, 1.063)
    fails(model_fit.fit_ov_trips, {0: 1.090, 16: 1.048, 31: 1.009}, 1.048)
    fails(model_fit.fit_ov_trips, {0: 1.090, 16: 1.048}, 1.033)
    fails(model_fit.fit_ov_trips, {0: 1.090, 16: "1.048", 31: 1.009}, 1.033)
    fails(model_fit.fit_ov_trips, {0: 1.090, 16: 1.048, 31: math.nan}, 1.033)
    # The undervoltage fit's order: a falling trip given where the overvoltage fit wants the rising one.
    fails(model_fit.fit_ov_trips, {0: 1.090, 16: 1.033, 31: 1.009}, 1.048)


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
    for name in ("delay_knee_v", "ov_delay_knee_v"):
        missing = {key: value for key, value in TYPICAL.items() if key != name}
        code, output = icarus_delay(missing, 0.010)
        assert code != 0 and "lacks parameters" in output, output
    garbled = "".join(f"{name} {value}\n" for name, value in TYPICAL.items()).replace("0.0055", "fast")
    code, output = icarus_delay(None, 0.010, garbled)
    assert code != 0 and "not a name and a number" in output, output


# BENCH FUNCTIONS

@test
def parameter_file_carries_each_channel_under_its_own_names():
    # Each channel's law comes back from the written file through the bench's own Icarus runs. Swapped
    # channels would give the other law, 1 to 2 ns away.
    fit = (0.9495, 0.0026, 7e-6, 0.014, 4.3, 0.21, 0.0055)
    ov_fit = (1.048, 0.0025, 5e-6, 0.016, 3.1, 0.15, 0.004)
    values = model.parameter_values(fit, ov_fit)
    assert len(values) == 16 and values["wake_ns"] == 750 and values["ov_wake_ns"] == 1000, values
    assert values["ov_vth_center_v"] == 1.048 and values["ov_hysteresis_v"] == 0.016, values
    file = parameter_file(None, "")
    model.write_parameters(file, values)
    program = run_deck.compile_icarus(model.MODEL_SOURCES, file.parent / "model.vvp")
    for channel, (fixed, charge, knee) in (("uv", fit[4:]), ("ov", ov_fit[4:])):
        delays = model.model_delays(program, file, channel, (0.010, 0.030), file.parent)
        for overdrive, delay in delays.items():
            near(delay, model_fit.model_delay(overdrive, fixed, charge, knee), 0.02)


@test
def model_check_refuses_the_other_channels_delays():
    values = model.parameter_values((0.9495, 0.0026, 7e-6, 0.014, 4.3, 0.21, 0.0055),
                                    (1.048, 0.0025, 5e-6, 0.016, 3.1, 0.15, 0.004))
    file = parameter_file(values)
    program = run_deck.compile_icarus(model.MODEL_SOURCES, file.parent / "model.vvp")
    ov_delays = law(3.1, 0.15, 0.004)
    simulated = model.check_model(program, file, "ov", ov_delays, file.parent)
    near(simulated[0.020], ov_delays[0.020], 0.02)
    fails(model.check_model, program, file, "uv", ov_delays, file.parent)
    fails(model.model_delays, program, file, "window", (0.010,), file.parent)


@test
def ov_bounds_hold_the_end_codes_on_either_side():
    low, high = model.ov_bounds(0, 1.048)
    assert 1.048 + 16 * 0.0022 > low and 1.048 + 16 * 0.0030 < high and low > 1.048, (low, high)
    low, high = model.ov_bounds(31, 1.048)
    assert 1.048 - 15 * 0.0030 > low and 1.048 - 15 * 0.0022 < high and high < 1.048, (low, high)


# OVERVOLTAGE DECKS ON THE STAND-IN

@test
def ov_trips_of_the_bench_at_every_code_both_edges():
    # Rising trips 1.0832 V at code 0, 1.048 V at 16 and 1.0148 V at 31 on a step of 2.2 mV, falling 15 mV
    # lower. Codes 0 and 31 lie about 6 mV from the middle of their searches.
    script = ("rising, falling = model.ov_trips(folder)\n"
              "for code, value in rising.items():\n"
              "    print(f'code{code}_v =', value)\n"
              "print('fall_v =', falling)\n")
    code, output = bench_script(script, run_tests.stand_in(ideal_ov_rise0=1.0832, ideal_ov_step=0.0022))
    assert code == 0, output
    values = run_deck.figures(output, ["code0_v", "code16_v", "code31_v", "fall_v"])
    near(values["code16_v"], 1.048, 0.15e-3)
    near(values["code0_v"], 1.0832, 0.25e-3)
    near(values["code31_v"], 1.0832 - 31 * 0.0022, 0.25e-3)
    near(values["fall_v"], 1.033, 0.25e-3)


@test
def ov_trip_of_the_deck_fails_on_a_stuck_flag():
    code, output = bench_script("model.trip('ov', 16, 0, *model.OV_RISING_16, folder)\n",
                                run_tests.stand_in(ideal_ov_rise0=5))
    assert code != 0 and "trip search" in output, output


@test
def ov_delay_of_the_deck_at_10_and_50_mv():
    # The stand-in trips at 1.056 V, 8 mV above the trip that the deck is given, and ov follows the
    # crossing by 30 ns ln 2. The 1 ns edge from 0.998 V crosses 1.056 V 0.47 ns after its middle at
    # 10 mV and 0.08 ns after it at 50 mV.
    script = ("print('delay_10mv_ns =', model.transistor_delay('ov', 1.048, 0.010, folder))\n"
              "print('delay_50mv_ns =', model.transistor_delay('ov', 1.048, 0.050, folder))\n")
    code, output = bench_script(script, run_tests.stand_in(ideal_ov_rise0=1.0976))
    assert code == 0, output
    values = run_deck.figures(output, ["delay_10mv_ns", "delay_50mv_ns"])
    near(values["delay_10mv_ns"], 30 * math.log(2) + 0.058 / 0.060 - 0.5, 0.15)
    near(values["delay_50mv_ns"], 30 * math.log(2) + 0.058 / 0.100 - 0.5, 0.15)


@test
def ov_delay_of_the_deck_fails_short_of_the_trip_and_when_ov_starts_high():
    # 10 mV above the given trip stops 2 mV short of the stand-in's at 1.060 V.
    code, output = bench_script("model.transistor_delay('ov', 1.048, 0.010, folder)\n",
                                run_tests.stand_in(ideal_ov_rise0=1.1016))
    assert code != 0 and "model_ov_delay_10mv" in output, output
    code, output = bench_script("model.transistor_delay('ov', 1.048, 0.010, folder)\n",
                                run_tests.stand_in(ideal_ov_rise0=0.9))
    assert code != 0 and "ov is high before the step" in output, output


# WHOLE BENCH

@test
def model_bench_refuses_a_delay_that_ignores_the_overdrive():
    # The stand-in's flag follows a plain RC, so its delay differs with the overdrive only by where the
    # 1 ns edge crosses the trip, and no t0 + k/(v_od + v_knee) passes through it.
    for channel in ("uv", "ov"):
        code, output = run_tests.command_bench(["benches/model.py", channel], run_tests.stand_in())
        assert code != 0 and "t0 + k/(v_od + v_knee)" in output, output


@test
def model_bench_refuses_a_missing_channel():
    code, output = run_tests.command_bench(["benches/model.py"], run_tests.stand_in())
    assert code != 0 and "usage" in output, output


@test
def committed_parameters_refuse_a_garbled_and_a_short_file():
    place = Path(tempfile.mkdtemp(prefix="uvmon_committed_"))
    good = (ROOT / "model" / "uvmon_model_tt.params").read_text()
    (place / "uvmon_model_tt.params").write_text(good)
    uv_fit, ov_fit = model.committed("ff_cold", place)
    near(uv_fit[0], model.read_parameters(good)["vth_center_v"], 1e-12)
    near(ov_fit[0], model.read_parameters(good)["ov_vth_center_v"], 1e-12)
    (place / "uvmon_model_tt.params").write_text(good.replace("ov_delay_knee_v", "ov_delay_knee_v abc\n#"))
    fails(model.committed, "tt", place)
    (place / "uvmon_model_tt.params").write_text("\n".join(good.splitlines()[:-3]) + "\n")
    fails(model.committed, "tt", place)
