#!/usr/bin/env python3
"""Tests of the benches' own measurements on a behavioural stand-in with known trips, hysteresis and delay."""

import importlib
import math
import os
import re
import subprocess
import sys
import tempfile
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = (f".lib {PDK}/libs.tech/combined/sky130.lib.spice tt\n"
          f".include {PDK}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n")
STAND_IN = (ROOT / "tests/cases/ideal_uvmon.spice").read_text()
BLOCKS = (ROOT / "tests/cases/ideal_blocks.spice").read_text()
TESTS = []


def test(function):
    TESTS.append(function)
    return function


def stand_in(text=STAND_IN, **values):
    """A stand-in with some of its parameters changed, e.g. ideal_hys=0.009."""
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text)
        assert count == 1, name
    return text


def folder():
    place = Path(tempfile.mkdtemp(prefix="uvmon_test_"))
    (place / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    return place


def signoff_files(place, circuit, vdd=1.8, temp=27):
    """The files that a signoff command bench would give, with the stand-in as the netlist."""
    (place / "header.spice").write_text(f"{MODELS}.temp {temp}\n.param vdd={vdd}\n")
    (place / "netlist.spice").write_text(circuit)
    return {"SIGNOFF_HEADER": str(place / "header.spice"), "SIGNOFF_NETLIST": str(place / "netlist.spice"),
            "SIGNOFF_DIR": str(place), "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
            "SPICE_USERINIT_DIR": str(place)}


def command_bench(arguments, circuit, vdd=1.8, temp=27):
    """Runs a command bench on a copy of its decks whose top cell is the stand-in. Gives (exit code, output)."""
    place = folder()
    copy = place / "tree"
    (copy / "benches").mkdir(parents=True)
    for path in (ROOT / "benches").iterdir():
        if path.is_file():
            text = path.read_text().replace(".include $ROOT/cells/uvmon.spice", "* stand-in from the netlist")
            (copy / "benches" / path.name).write_text(text)
    for name in ("model", "rtl"):
        (copy / name).symlink_to(ROOT / name)
    (copy / "build").mkdir()
    (copy / "build/uvmon_trim_cosim.vvp").symlink_to(ROOT / "build/uvmon_trim_cosim.vvp")
    environment = os.environ | signoff_files(place, circuit, vdd, temp)
    done = subprocess.run([sys.executable, *arguments], cwd=copy, env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def plain_deck(name, circuit, vdd=1.8, parameters=None):
    """Runs a plain bench deck as signoff would, with the stand-in as the monitor or its blocks. Gives the log.
    parameters replaces the defaults of deck parameters, as a row's at does; the bench's own include files
    are then copied into the deck, so that a default set there is replaced too."""
    place = folder()
    text = (ROOT / "benches" / name).read_text()
    if parameters:
        text = re.sub(r"(?m)^\.include (\w+\.spice)$", lambda match: (ROOT / "benches" / match[1]).read_text(), text)
        for key, value in parameters.items():
            text, count = re.subn(rf"(?m)^\.param {key} = \S+$", f".param {key} = {value}", text)
            assert count == 1, key
    text = re.sub(r"(?m)^\.include (\w+\.spice)$", lambda match: f".include {ROOT / 'benches' / match[1]}", text)
    text = re.sub(r"(?m)^\.include \.\./cells/uvmon_\w+\.spice\n", "", text)
    cells = "" if ".include ../cells/uvmon.spice" in text else f".include {place / 'stand_in.spice'}\n"
    text = text.replace(".include ../cells/uvmon.spice", f".include {place / 'stand_in.spice'}")
    title, body = text.split("\n", 1)
    (place / "stand_in.spice").write_text(circuit)
    deck = f"{title}\n{MODELS}.temp 27\n.param vdd={vdd}\n{cells}{body}"
    return run_deck.run(deck, Path(name).stem, place, {"SPICE_USERINIT_DIR": str(place)})


def near(value, expected, tolerance):
    assert abs(value - expected) <= tolerance, f"{value} is not within {tolerance} of {expected}"


def fails(function, *arguments):
    try:
        function(*arguments)
    except run_deck.BenchError:
        return
    raise AssertionError(f"{function.__name__} did not fail")


# THRESHOLD AND TRIM

@test
def threshold_at_code_16():
    code, output = command_bench(["benches/run_deck.py", "benches/threshold.sp", "vth_fall_v", "code"], stand_in())
    assert code == 0, output
    values = run_deck.figures(output, ["vth_fall_v", "code"])
    assert values["code"] == 16
    near(values["vth_fall_v"], 0.994 - 16*0.0026, 0.25e-3)


@test
def threshold_at_code_7_hot_and_low():
    # Trips of 0.9518 V (code 7) and 0.9492 V (code 8): the search must keep the higher one.
    circuit = stand_in(ideal_fall0=0.970)
    code, output = command_bench(["benches/run_deck.py", "benches/threshold.sp", "vth_fall_v", "code"], circuit, 1.62, 125)
    assert code == 0, output
    values = run_deck.figures(output, ["vth_fall_v", "code"])
    assert values["code"] == 7
    near(values["vth_fall_v"], 0.970 - 7*0.0026, 0.25e-3)


@test
def threshold_fails_on_a_stuck_flag():
    circuit = stand_in(ideal_fall0=-1)
    code, output = command_bench(["benches/run_deck.py", "benches/threshold.sp", "vth_fall_v"], circuit)
    assert code != 0, output
    assert "trip search" in output, output


# HYSTERESIS

@test
def hysteresis_of_15_mv():
    values = run_deck.figures(plain_deck("hysteresis.sp", stand_in()), ["vth_fall_v", "vth_rise_v", "vhys_mv"])
    near(values["vth_fall_v"], 0.9524, 0.25e-3)
    near(values["vth_rise_v"], 0.9674, 0.25e-3)
    near(values["vhys_mv"], 15.0, 0.3)


@test
def hysteresis_of_9_mv_at_another_trip():
    values = run_deck.figures(plain_deck("hysteresis.sp", stand_in(ideal_hys=0.009, ideal_fall0=1.010)),
                              ["vth_fall_v", "vth_rise_v", "vhys_mv"])
    near(values["vth_fall_v"], 1.010 - 0.0416, 0.25e-3)
    near(values["vhys_mv"], 9.0, 0.3)


@test
def hysteresis_at_codes_0_19_31():
    # Code 19 is 10011, whose bits in the wrong order would read 25.
    for code in (0, 19, 31):
        values = run_deck.figures(plain_deck("hysteresis.sp", stand_in(), parameters={"trim_code": code}),
                                  ["vth_fall_v", "vth_rise_v", "vhys_mv"])
        near(values["vth_fall_v"], 0.994 - code*0.0026, 0.25e-3)
        near(values["vth_rise_v"], 0.994 - code*0.0026 + 0.015, 0.25e-3)
        near(values["vhys_mv"], 15.0, 0.3)


@test
def hysteresis_fails_on_a_stuck_flag():
    fails(plain_deck, "hysteresis.sp", stand_in(ideal_fall0=-1))


# DELAY

@test
def delay_of_a_20_ns_pole():
    # The rail crosses the trip 0.33 ns after the middle of its edge (0.44 ns from 1.10 V).
    values = run_deck.figures(plain_deck("delay.sp", stand_in()), ["tpd_ns", "tpd_high_ns"])
    near(values["tpd_ns"], 20*math.log(2) + 0.33, 0.4)
    near(values["tpd_high_ns"], 20*math.log(2) + 0.44, 0.4)


@test
def delay_of_a_40_ns_pole():
    values = run_deck.figures(plain_deck("delay.sp", stand_in(ideal_tau="40n")), ["tpd_ns"])
    near(values["tpd_ns"], 40*math.log(2) + 0.33, 0.5)


@test
def delay_at_code_31():
    values = run_deck.figures(plain_deck("delay.sp", stand_in(ideal_tau="30n"), parameters={"trim_code": 31}),
                              ["vth_fall_v", "tpd_ns"])
    near(values["vth_fall_v"], 0.994 - 31*0.0026, 0.25e-3)
    near(values["tpd_ns"], 30*math.log(2) + 0.33, 0.4)


@test
def delay_split_behind_three_poles():
    # Preamp pole 2 ns: outp - outn starts at +50 mV, follows the 1 ns edge to -10 mV and crosses 0
    # 4.104 ns after the edge begins, 3.604 ns after the rail's middle. The decision takes 20 ns ln 2,
    # and a 3 ns pole behind it moves uv's half-supply crossing by the amount solved below.
    values = run_deck.figures(plain_deck("delay.sp", stand_in(ideal_preamp_tau="2n", ideal_buffer_tau="3n")),
                              ["tpd_ns", "tap_ns", "preamp_ns", "decision_ns", "buffer_ns"])
    tau, pole = 20.0, 3.0
    low, high = 0.0, 100.0
    for _ in range(60):
        middle = (low + high)/2
        level = 1 - (tau*math.exp(-middle/tau) - pole*math.exp(-middle/pole))/(tau - pole)
        low, high = (middle, high) if level < 0.5 else (low, middle)
    near(values["tap_ns"], 0.0, 0.1)
    near(values["preamp_ns"], 3.604, 0.15)
    near(values["decision_ns"], tau*math.log(2), 0.3)
    near(values["buffer_ns"], low - tau*math.log(2), 0.2)
    near(values["tap_ns"] + values["preamp_ns"] + values["decision_ns"] + values["buffer_ns"], values["tpd_ns"], 0.05)


# SUPPLY STEPS
# A trip that moves by ideal_supply_coeff times the supply's step: 0.06 moves it 6 mV on a 100 mV step,
# past the 5 mV margin, and 0.035 moves it 3.5 mV. A falling supply raises the trips when the coefficient
# is negative, which flips the rail-good case, and a rising one flips the rail-bad case.

@test
def supply_steps_without_a_flip():
    values = run_deck.figures(plain_deck("supply_step.sp", stand_in()), ["cases", "flips", "tap_kick_mv"])
    assert values["cases"] == 4 and values["flips"] == 0, values
    near(values["tap_kick_mv"], 0.0, 0.05)


@test
def supply_steps_flip_both_cases_at_1_8_v():
    values = run_deck.figures(plain_deck("supply_step.sp", stand_in(ideal_supply_coeff=-0.06)),
                              ["cases", "flips", "flips_rail_good", "flips_rail_bad"])
    assert values["cases"] == 4 and values["flips_rail_good"] == 1 and values["flips_rail_bad"] == 1, values
    assert values["flips"] == 2, values


@test
def supply_steps_below_the_margin():
    values = run_deck.figures(plain_deck("supply_step.sp", stand_in(ideal_supply_coeff=-0.035)), ["flips"])
    assert values["flips"] == 0, values


@test
def supply_steps_up_from_1_62_v_and_down_from_1_98_v():
    values = run_deck.figures(plain_deck("supply_step.sp", stand_in(ideal_supply_coeff=-0.06), vdd=1.62),
                              ["cases", "flips_rail_good", "flips_rail_bad"])
    assert values["cases"] == 2 and values["flips_rail_good"] == 0 and values["flips_rail_bad"] == 1, values
    values = run_deck.figures(plain_deck("supply_step.sp", stand_in(ideal_supply_coeff=-0.06), vdd=1.98),
                              ["cases", "flips_rail_good", "flips_rail_bad"])
    assert values["cases"] == 2 and values["flips_rail_good"] == 1 and values["flips_rail_bad"] == 0, values


@test
def preset_released_inside_the_band():
    values = run_deck.figures(plain_deck("supply_step.sp", stand_in()), ["preset_errors"])
    assert values["preset_errors"] == 0, values


@test
def preset_that_leaves_rail_bad_inside_the_band():
    # Forced to rail-bad, the released state holds 1 mV above the falling trip, inside the band.
    values = run_deck.figures(plain_deck("supply_step.sp", stand_in(ideal_preset_state=1)), ["preset_errors"])
    assert values["preset_errors"] == 1, values


@test
def supply_steps_fail_on_a_stuck_flag():
    fails(plain_deck, "supply_step.sp", stand_in(ideal_fall0=-1))


# TRIM CHANGES

@test
def trim_change_without_a_flag():
    values = run_deck.figures(plain_deck("trim_change.sp", stand_in()), ["vth_fall_v", "flips", "tap_step_mv"])
    near(values["vth_fall_v"], 0.994 - 15*0.0026, 0.25e-3)
    assert values["flips"] == 0, values
    near(values["tap_step_mv"], 0.0, 0.01)


@test
def trim_change_to_a_trip_above_the_rail():
    # Code 16 trips 4 mV above code 15 here, so the rail 3 mV above code 15's trip is bad at 16, and
    # back at 15 the hysteresis keeps it flagged: both changes count.
    values = run_deck.figures(plain_deck("trim_change.sp", stand_in(ideal_fall0=0.900, ideal_step=-0.004)),
                              ["vth_fall_v", "flips"])
    near(values["vth_fall_v"], 0.960, 0.25e-3)
    assert values["flips"] == 2, values


@test
def drop_onto_the_trip_with_and_without_a_tail():
    # A 150 mV drop behind a 100 ns pole lags by up to 150 mV less the edge's share; a coefficient of
    # 0.05 raises the trip by several mV for some 100 ns, above the landing 2 mV over it.
    values = run_deck.figures(plain_deck("trim_change.sp", stand_in()), ["drop_flags", "vth_fall_code8_v"])
    assert values["drop_flags"] == 0, values
    near(values["vth_fall_code8_v"], 0.994 - 8*0.0026, 0.25e-3)
    values = run_deck.figures(plain_deck("trim_change.sp", stand_in(ideal_tail_coeff=0.05)), ["drop_flags", "flips"])
    assert values["drop_flags"] == 1 and values["flips"] == 0, values


@test
def trim_change_fails_on_a_stuck_flag():
    fails(plain_deck, "trim_change.sp", stand_in(ideal_fall0=-1))


# SUPPLY

@test
def supply_of_60_ua():
    # 1.8 V on 36 kOhm and the 10 uA of the bias pin.
    values = run_deck.figures(plain_deck("supply.sp", stand_in()), ["idd_ua"])
    near(values["idd_ua"], 60.0, 0.5)


@test
def supply_of_30_ua():
    values = run_deck.figures(plain_deck("supply.sp", stand_in(ideal_load="90k")), ["idd_ua"])
    near(values["idd_ua"], 30.0, 0.5)


@test
def supply_worst_of_the_states_in_both_orders():
    names = ["idd_good_ua", "idd_bad_ua", "idd_preset_ua", "idd_ua"]
    values = run_deck.figures(plain_deck("supply.sp", stand_in(ideal_bad_extra="4u", ideal_preset_extra="2u")), names)
    near(values["idd_good_ua"], 60.0, 0.5)
    near(values["idd_bad_ua"], 64.0, 0.5)
    near(values["idd_preset_ua"], 62.0, 0.5)
    near(values["idd_ua"], 64.0, 0.5)
    values = run_deck.figures(plain_deck("supply.sp", stand_in(ideal_bad_extra="2u", ideal_preset_extra="4u")), names)
    near(values["idd_bad_ua"], 62.0, 0.5)
    near(values["idd_ua"], 64.0, 0.5)
    values = run_deck.figures(plain_deck("supply.sp", stand_in(ideal_load="30k")), ["idd_ua"])
    near(values["idd_ua"], 70.0, 0.5)


@test
def supply_fails_when_a_state_is_not_reached():
    fails(plain_deck, "supply.sp", stand_in(ideal_fall0=-1))
    fails(plain_deck, "supply.sp", stand_in(ideal_preset_state=1))


# DIVIDER

@test
def divider_trips_at_codes_0_16_31():
    values = run_deck.figures(plain_deck("divider.sp", stand_in()),
                              ["vth_code0_v", "vth_code16_v", "vth_code31_v", "step_mv"])
    near(values["vth_code0_v"], 0.994, 0.25e-3)
    near(values["vth_code16_v"], 0.994 - 16*0.0026, 0.25e-3)
    near(values["vth_code31_v"], 0.994 - 31*0.0026, 0.25e-3)
    near(values["step_mv"], 2.6, 0.02)


@test
def divider_tap_of_2_ns():
    values = run_deck.figures(plain_deck("divider_tap.sp", BLOCKS),
                              ["tau_tap_ns", "tau_c0_ns", "ratio_c16", "step_mv", "mux_error_mv"])
    near(values["tau_tap_ns"], 2.0, 0.15)
    near(values["tau_c0_ns"], 2.0, 0.15)
    near(values["ratio_c16"], 0.6 + 16*0.0017, 1e-4)
    near(values["step_mv"], 1000*(0.6/0.6 - 0.6/(0.6 + 31*0.0017))/31, 0.02)
    near(values["mux_error_mv"], 0, 0.01)


@test
def divider_tap_of_0_7_ns():
    values = run_deck.figures(plain_deck("divider_tap.sp", stand_in(BLOCKS, ideal_tap_tau="0.7n")), ["tau_tap_ns"])
    near(values["tau_tap_ns"], 0.7, 0.1)


def ramp_through_pole(time, tau, edge=1.0):
    """Share of a ramp of edge ns that has passed a pole of tau ns, time ns after the ramp began."""
    if time <= edge:
        return (time - tau*(1 - math.exp(-time/tau)))/edge
    return 1 - (tau/edge)*(math.exp(-(time - edge)/tau) - math.exp(-time/tau))


@test
def divider_tap_first_edge_and_tail_short_and_long():
    # With 3 % of the step behind a 200 ns pole, the tap has moved 97 % and the pole's share of its 3 %
    # 1.5 ns after the middle of the 1 ns edge, and 3 % of the step waits behind the pole at 100 and
    # 300 ns as e^(-t/200 ns) of it. A share of 1.03 gives each figure with the opposite sign.
    first = ramp_through_pole(2.0, 200.0)
    later, last = ramp_through_pole(100.5, 200.0), ramp_through_pole(300.5, 200.0)
    for share in (0.97, 1.03):
        names = [f"{figure}_c{code}{unit}" for figure, unit in (("first_edge", "_pct"), ("tail_100ns", "_pct"),
                                                                 ("tail_300ns", "_pct")) for code in (0, 16, 31)]
        values = run_deck.figures(plain_deck("divider_tap.sp", stand_in(BLOCKS, ideal_tap_share=share, ideal_tap_tau="200n")),
                                  names)
        for code in (0, 16, 31):
            near(values[f"first_edge_c{code}_pct"], -(1 - share)*(1 - first)*100, 0.05)
            near(values[f"tail_100ns_c{code}_pct"], (1 - share)*(1 - later)*100, 0.05)
            near(values[f"tail_300ns_c{code}_pct"], (1 - share)*(1 - last)*100, 0.05)


@test
def divider_tap_fails_on_a_dead_tap():
    fails(lambda: run_deck.figures(plain_deck("divider_tap.sp", stand_in(BLOCKS, ideal_ratio0=0, ideal_ratio_step=0)),
                                   ["tau_tap_ns"]))


# PREAMP

@test
def preamp_gain_of_2_and_pole_of_1_5_ns():
    values = run_deck.figures(plain_deck("preamp.sp", BLOCKS), ["a1", "tpole_ns", "cin_ff"])
    near(values["a1"], 2.0, 0.02)
    near(values["tpole_ns"], 1.5, 0.1)
    near(values["cin_ff"], 40, 2)


@test
def preamp_gain_of_1_2_and_pole_of_3_ns():
    values = run_deck.figures(plain_deck("preamp.sp", stand_in(BLOCKS, ideal_gain=1.2, ideal_pole="3n")),
                              ["a1", "tpole_ns"])
    near(values["a1"], 1.2, 0.02)
    near(values["tpole_ns"], 3.0, 0.15)


@test
def preamp_fails_with_no_gain():
    fails(plain_deck, "preamp.sp", stand_in(BLOCKS, ideal_gain=0))


# DECISION STAGE

@test
def decision_hysteresis_and_modes():
    # 16 mV at the decision input is 8 mV at the tap behind a gain of 2.
    values = run_deck.figures(plain_deck("decision.sp", BLOCKS),
                              ["uv_disabled_v", "uv_preset_v", "uv_released_v", "hys_tap_mv", "hys_input_mv"])
    near(values["uv_disabled_v"], 1.8, 0.01)
    near(values["uv_preset_v"], 0, 0.01)
    near(values["uv_released_v"], 1.8, 0.01)
    near(values["hys_tap_mv"], 8.0, 0.2)
    near(values["hys_input_mv"], 16.0, 0.3)


@test
def decision_hysteresis_behind_a_gain_of_1_5():
    values = run_deck.figures(plain_deck("decision.sp", stand_in(BLOCKS, ideal_gain=1.5, ideal_hys_input=0.009)),
                              ["hys_tap_mv", "hys_input_mv"])
    near(values["hys_tap_mv"], 6.0, 0.2)
    near(values["hys_input_mv"], 9.0, 0.3)


@test
def decision_fails_on_a_stuck_flag():
    fails(plain_deck, "decision.sp", stand_in(BLOCKS, ideal_hys_input=1))


# TAIL SATURATION
# At 0.4 and 0.6 V the tail sits on the two replicas that define the saturated line, so the ratio is 1.

@test
def preamp_tail_on_the_saturated_line():
    for drop in (0.4, 0.6):
        values = run_deck.figures(plain_deck("preamp.sp", stand_in(BLOCKS, ideal_preamp_tail_drop=drop)),
                                  ["vtail_v", "tail_sat"])
        near(values["vtail_v"], drop, 1e-3)
        near(values["tail_sat"], 1.0, 2e-3)


@test
def preamp_tail_in_triode():
    values = run_deck.figures(plain_deck("preamp.sp", stand_in(BLOCKS, ideal_preamp_tail_drop=0.03)),
                              ["vtail_v", "tail_sat"])
    near(values["vtail_v"], 0.03, 1e-3)
    assert 0.5 < values["tail_sat"] < 0.8, values


@test
def decision_tail_on_the_saturated_line_and_in_triode():
    values = run_deck.figures(plain_deck("decision.sp", stand_in(BLOCKS, ideal_decision_tail_drop=0.6)),
                              ["vtail_v", "tail_sat"])
    near(values["vtail_v"], 0.6, 1e-3)
    near(values["tail_sat"], 1.0, 2e-3)
    values = run_deck.figures(plain_deck("decision.sp", stand_in(BLOCKS, ideal_decision_tail_drop=0.03)),
                              ["tail_sat"])
    assert 0.5 < values["tail_sat"] < 0.8, values


@test
def tail_fails_without_a_tail_node():
    fails(plain_deck, "decision.sp", BLOCKS.replace("btail tail vss v = v(vdd) - ideal_decision_tail_drop\n", ""))


# ENABLE

@test
def enable_without_a_glitch():
    # uv falls ideal_tau*ln(2) after en when the rail is good.
    values = run_deck.figures(plain_deck("enable.sp", stand_in()), ["uv_low_ratio", "wake_ns"])
    near(values["uv_low_ratio"], 1.0, 0.01)
    near(values["wake_ns"], 20*math.log(2), 1.0)


@test
def enable_with_a_glitch_and_a_300_ns_wake():
    circuit = stand_in(ideal_glitch=0.8, ideal_wake_us=0.3, ideal_glitch_from_us=0.35, ideal_glitch_to_us=0.4)
    values = run_deck.figures(plain_deck("enable.sp", circuit), ["uv_low_ratio", "wake_ns"])
    near(values["uv_low_ratio"], 0.2, 0.01)
    near(values["wake_ns"], 300 + 20*math.log(2), 2.0)


@test
def enable_state_and_current_through_the_blanking():
    # The stand-in holds rail-bad for 0.3 us after en, and the rising trip is then in force, so a rail
    # 5 mV above the falling trip stays flagged. Through the blanking with preset held it draws 60 uA,
    # 4 uA for the rail-bad state and 2 uA for preset; uv falls 20 ns ln 2 after the blanking.
    names = ["state_errors", "idd_wake_ua", "preset_blank_ns", "band_before_pulse_ratio"]
    circuit = stand_in(ideal_wake_us=0.3, ideal_bad_extra="4u", ideal_preset_extra="2u")
    values = run_deck.figures(plain_deck("enable.sp", circuit), names)
    assert values["state_errors"] == 0, values
    near(values["band_before_pulse_ratio"], 0.0, 0.01)
    near(values["idd_wake_ua"], 66.0, 0.3)
    near(values["preset_blank_ns"], 300 + 20*math.log(2), 2.0)


@test
def enable_state_with_the_falling_trip_in_force():
    # Held rail-good through the wake-up, the stand-in reads the rail 5 mV above the falling trip as good
    # after both enables.
    circuit = stand_in(ideal_wake_us=0.3, ideal_wake_state=0)
    values = run_deck.figures(plain_deck("enable.sp", circuit), ["state_errors", "band_after_off_ratio"])
    assert values["state_errors"] == 2, values
    near(values["band_after_off_ratio"], 0.0, 0.01)


@test
def enable_fails_on_a_stuck_flag():
    fails(lambda: run_deck.figures(plain_deck("enable.sp", stand_in(ideal_fall0=-1)), ["uv_low_ratio"]))


# WHOLE CIRCUIT WITH THE FSM

@test
def monitor_trims_and_flags():
    code, output = command_bench(["benches/monitor.py"], stand_in())
    assert code == 0, output
    values = run_deck.figures(output, ["errors", "code", "vth_fall_v", "ov_code", "ov_vth_rise_v"])
    assert values["errors"] == 0 and values["code"] == 16, output
    near(values["vth_fall_v"], 0.9524, 0.25e-3)
    # Rising trips 1.0896 - 0.0026 code: code 16 at 1.0480 V is the lowest at or below 1.050 V.
    assert values["ov_code"] == 16, output
    near(values["ov_vth_rise_v"], 1.0480, 0.25e-3)


@test
def monitor_counts_a_flag_that_never_releases():
    # Hysteresis of 80 mV: the flag stays up after the return to 1.0 V, 50 mV above the lowest trip.
    code, output = command_bench(["benches/monitor.py"], stand_in(ideal_hys=0.080))
    assert code == 0, output
    values = run_deck.figures(output, ["errors", "uv_back"])
    assert values["uv_back"] == 1 and values["errors"] >= 1, output


@test
def monitor_counts_an_overvoltage_flag_that_never_releases():
    code, output = command_bench(["benches/monitor.py"], stand_in(ideal_ov_hys=0.080))
    assert code == 0, output
    values = run_deck.figures(output, ["errors", "ov_released", "uv_back"])
    assert values["ov_released"] == 1 and values["uv_back"] == 0 and values["errors"] >= 1, output


@test
def monitor_fails_on_a_stuck_flag():
    code, output = command_bench(["benches/monitor.py"], stand_in(ideal_fall0=-1))
    assert code != 0, output


# RUNNER

@test
def runner_needs_signoff_files():
    saved = {name: os.environ.pop(name, None) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    try:
        fails(run_deck.environment)
    finally:
        os.environ.update({name: value for name, value in saved.items() if value is not None})


@test
def runner_refuses_missing_and_garbled_figures():
    fails(run_deck.figures, "vhys_mv = 12.5\n", ["vhys_mv", "tpd_ns"])
    fails(run_deck.figures, "vhys_mv = abc\n", ["vhys_mv"])
    fails(run_deck.figures, "vhys_mv = nan\n", ["vhys_mv"])
    assert run_deck.figures("vhys_mv = 12.5\nvhys_mv = 13.5\n", ["vhys_mv"]) == {"vhys_mv": 13.5}


@test
def runner_refuses_an_unfilled_token():
    place = folder()
    (place / "deck.sp").write_text("title\nalter vrail pwl = [ @RAIL_PWL@ ]\n")
    fails(run_deck.render, place / "deck.sp", {})
    assert "[ 0 1 ]" in run_deck.render(place / "deck.sp", {"RAIL_PWL": "0 1"})


@test
def runner_refuses_an_ngspice_error():
    place = folder()
    fails(run_deck.run, "title\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nothere)\n.endc\n.end\n", "bad", place)


def load_modules():
    """Tests of the other benches' scripts, in tests/*_tests.py, which register with @test from here."""
    sys.modules.setdefault("run_tests", sys.modules[__name__])
    for path in sorted(Path(__file__).parent.glob("*_tests.py")):
        importlib.import_module(path.stem)


def main():
    load_modules()
    selected = [function for function in TESTS if not sys.argv[1:] or function.__name__ in sys.argv[1:]]

    def attempt(function):
        try:
            function()
            return function.__name__, ""
        except Exception:
            return function.__name__, traceback.format_exc(limit=3)

    with ThreadPoolExecutor(max_workers=int(os.environ.get("TEST_JOBS", "4"))) as pool:
        results = list(pool.map(attempt, selected))
    for name, problem in results:
        print(f"{'FAIL' if problem else 'ok  '} {name}")
        if problem:
            print(problem)
    failed = sum(bool(problem) for _, problem in results)
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
