import math

import run_deck
from run_tests import BLOCKS, command_bench, near, plain_deck, ramp_through_pole, stand_in, test

# Rising trips of the stand-in's overvoltage channel, 1.0896 V at code 0 and 2.6 mV lower for each code up
OV_RISE0 = 1.0896
OV_STEP = 0.0026


def refused(text, function, *arguments):
    try:
        function(*arguments)
    except run_deck.BenchError as error:
        assert text in str(error), error
        return
    raise AssertionError(f"{function.__name__} did not fail")


def deck_figures(name, circuit, names, parameters=None):
    return run_deck.figures(plain_deck(name, circuit, parameters=parameters), names)


def threshold(circuit, vdd=1.8, temp=27):
    names = ["ov_vth_rise_v", "ov_code", "ov_range_error"]
    code, output = command_bench(["benches/run_deck.py", "benches/ov_threshold.sp", *names], circuit, vdd, temp)
    assert code == 0, output
    return run_deck.figures(output, names)


# OVERVOLTAGE THRESHOLD AND TRIM

@test
def ov_threshold_at_code_16():
    values = threshold(stand_in())
    assert values["ov_code"] == 16 and values["ov_range_error"] == 0, values
    near(values["ov_vth_rise_v"], OV_RISE0 - 16*OV_STEP, 0.25e-3)


@test
def ov_threshold_ends_on_the_trip_at_or_below_the_target():
    # Trips of 1.0518 V (code 7) and 1.0492 V (code 8), then 1.0506 V (code 8) and 1.0480 V (code 9). The
    # search must keep the code below 1.050 V whichever trip lies nearer.
    for rise0, end in ((1.0700, 8), (1.0714, 9)):
        values = threshold(stand_in(ideal_ov_rise0=rise0))
        assert values["ov_code"] == end and values["ov_range_error"] == 0, values
        near(values["ov_vth_rise_v"], rise0 - end*OV_STEP, 0.25e-3)


@test
def ov_threshold_trims_at_1_8_v_and_reads_at_1_62_v():
    # At 1.8 V the trips stand 9 mV above those at 1.62 V, so the trim ends on code 19 (1.0492 V there)
    # and the trip read at 1.62 V is code 19's own there.
    values = threshold(stand_in(ideal_ov_supply_coeff=0.05), 1.62, 125)
    assert values["ov_code"] == 19, values
    near(values["ov_vth_rise_v"], OV_RISE0 - 19*OV_STEP, 0.25e-3)


@test
def ov_threshold_range_errors_at_both_ends():
    values = threshold(stand_in(ideal_ov_rise0=1.040))
    assert values["ov_code"] == 0 and values["ov_range_error"] == 1, values
    near(values["ov_vth_rise_v"], 1.040, 0.25e-3)
    values = threshold(stand_in(ideal_ov_rise0=1.138))
    assert values["ov_code"] == 31 and values["ov_range_error"] == 1, values
    near(values["ov_vth_rise_v"], 1.138 - 31*OV_STEP, 0.25e-3)


@test
def ov_threshold_fails_on_a_stuck_ov():
    for rise0 in (-1, 5):
        code, output = command_bench(["benches/run_deck.py", "benches/ov_threshold.sp", "ov_vth_rise_v"],
                                     stand_in(ideal_ov_rise0=rise0))
        assert code != 0 and "trip search" in output, output


# OVERVOLTAGE HYSTERESIS

HYSTERESIS = ["ov_vth_rise_v", "ov_vth_fall_v", "ov_vhys_mv"]


@test
def ov_hysteresis_of_15_mv():
    values = deck_figures("ov_hysteresis.sp", stand_in(), HYSTERESIS)
    near(values["ov_vth_rise_v"], OV_RISE0 - 16*OV_STEP, 0.25e-3)
    near(values["ov_vth_fall_v"], OV_RISE0 - 16*OV_STEP - 0.015, 0.25e-3)
    near(values["ov_vhys_mv"], 15.0, 0.3)


@test
def ov_hysteresis_of_9_mv_at_another_trip():
    values = deck_figures("ov_hysteresis.sp", stand_in(ideal_ov_hys=0.009, ideal_ov_rise0=1.070), HYSTERESIS)
    near(values["ov_vth_rise_v"], 1.070 - 16*OV_STEP, 0.25e-3)
    near(values["ov_vth_fall_v"], 1.070 - 16*OV_STEP - 0.009, 0.25e-3)
    near(values["ov_vhys_mv"], 9.0, 0.3)


@test
def ov_hysteresis_at_codes_0_5_31():
    # Code 5 is 00101, whose bits in the wrong order would read 20. The undervoltage code stays at 16.
    for code in (0, 5, 31):
        values = deck_figures("ov_hysteresis.sp", stand_in(), HYSTERESIS, {"trim_code_ov": code})
        near(values["ov_vth_rise_v"], OV_RISE0 - code*OV_STEP, 0.25e-3)
        near(values["ov_vth_fall_v"], OV_RISE0 - code*OV_STEP - 0.015, 0.25e-3)
        near(values["ov_vhys_mv"], 15.0, 0.3)


@test
def ov_hysteresis_fails_on_a_stuck_ov():
    refused("trip search", plain_deck, "ov_hysteresis.sp", stand_in(ideal_ov_rise0=-1))
    refused("trip search", plain_deck, "ov_hysteresis.sp", stand_in(ideal_ov_rise0=5))


# OVERVOLTAGE DELAY
# The rail crosses the rising trip 0.33 ns after the middle of its edge from 50 mV below, and 0.45 ns
# after it from 0.85 V.

@test
def ov_delay_of_a_30_ns_pole():
    values = deck_figures("ov_delay.sp", stand_in(), ["ov_vth_rise_v", "ov_tpd_ns", "ov_tpd_low_ns"])
    near(values["ov_vth_rise_v"], OV_RISE0 - 16*OV_STEP, 0.25e-3)
    near(values["ov_tpd_ns"], 30*math.log(2) + 0.33, 0.3)
    near(values["ov_tpd_low_ns"], 30*math.log(2) + 0.45, 0.3)


@test
def ov_delay_of_a_60_ns_pole_at_code_5():
    # The undervoltage channel's own pole is left at 20 ns.
    values = deck_figures("ov_delay.sp", stand_in(ideal_ov_tau="60n"), ["ov_vth_rise_v", "ov_tpd_ns", "ov_tpd_low_ns"],
                          {"trim_code_ov": 5})
    near(values["ov_vth_rise_v"], OV_RISE0 - 5*OV_STEP, 0.25e-3)
    near(values["ov_tpd_ns"], 60*math.log(2) + 0.33, 0.4)
    near(values["ov_tpd_low_ns"], 60*math.log(2) + 0.45, 0.4)


@test
def ov_delay_fails_on_a_stuck_ov():
    refused("trip search", plain_deck, "ov_delay.sp", stand_in(ideal_ov_rise0=-1))
    refused("trip search", plain_deck, "ov_delay.sp", stand_in(ideal_ov_rise0=5))


# OVERVOLTAGE ENABLE
# The rail sits 5 mV above the undervoltage falling trip when the channel turns on, so a kick of the
# trips by 6 mV flips uv, and the hysteresis then holds it flagged. One of 4 mV does not reach it.

ENABLE = ["vth_fall_v", "uv_kick_ratio", "uv_flips", "ov_wake_ns", "ov_disabled_ratio", "ov_high_ratio"]


@test
def ov_enable_without_a_kick():
    # ov falls 30 ns ln 2 after the 400 ns wake-up, with the rail far below its trip.
    values = deck_figures("ov_enable.sp", stand_in(), ENABLE)
    near(values["vth_fall_v"], 0.9524, 0.25e-3)
    near(values["uv_kick_ratio"], 0.0, 0.01)
    assert values["uv_flips"] == 0, values
    near(values["ov_wake_ns"], 400 + 30*math.log(2), 2.0)
    near(values["ov_disabled_ratio"], 0.0, 0.01)
    near(values["ov_high_ratio"], 1.0, 0.01)


@test
def ov_enable_counts_a_kick_that_reaches_uv():
    values = deck_figures("ov_enable.sp", stand_in(ideal_ov_kick=0.006, ideal_ov_kick_us=0.2), ENABLE)
    near(values["uv_kick_ratio"], 1.0, 0.01)
    assert values["uv_flips"] == 1, values
    values = deck_figures("ov_enable.sp", stand_in(ideal_ov_kick=0.004, ideal_ov_kick_us=0.2), ENABLE)
    near(values["uv_kick_ratio"], 0.0, 0.01)
    assert values["uv_flips"] == 0, values


@test
def ov_enable_reads_the_height_of_a_short_kick():
    # Without hysteresis uv is not held after the kick. 50 ns over the trip behind the undervoltage pole
    # of 100 ns lifts uv to 1 - e^-0.5 of the supply, short of half, and 100 ns lifts it to 1 - e^-1.
    for kick_us, flips in ((0.05, 0), (0.1, 1)):
        circuit = stand_in(ideal_tau="100n", ideal_hys=0, ideal_ov_kick=0.020, ideal_ov_kick_us=kick_us)
        values = deck_figures("ov_enable.sp", circuit, ENABLE)
        near(values["uv_kick_ratio"], 1 - math.exp(-kick_us/0.1), 0.02)
        assert values["uv_flips"] == flips, values


@test
def ov_enable_with_a_300_ns_wake_and_a_not_over_pulse():
    circuit = stand_in(ideal_ov_wake_us=0.3, ideal_ov_glitch=0.8, ideal_ov_glitch_from_us=0.35,
                       ideal_ov_glitch_to_us=0.4)
    values = deck_figures("ov_enable.sp", circuit, ENABLE)
    near(values["ov_wake_ns"], 300 + 30*math.log(2), 2.0)
    near(values["ov_high_ratio"], 0.2, 0.01)
    near(values["ov_disabled_ratio"], 0.0, 0.01)


@test
def ov_enable_catches_ov_while_the_channel_is_off():
    values = deck_figures("ov_enable.sp", stand_in(ideal_ov_off_level=0.3), ENABLE)
    near(values["ov_disabled_ratio"], 0.3, 0.01)
    near(values["ov_high_ratio"], 1.0, 0.01)


@test
def ov_enable_fails_on_a_stuck_ov_or_uv():
    # Held over, ov never falls after the wake-up. Held not-over through the wake-up as well, it never
    # rises in either run.
    refused("ov_valid", plain_deck, "ov_enable.sp", stand_in(ideal_ov_rise0=-1))
    refused("ov_valid", plain_deck, "ov_enable.sp", stand_in(ideal_ov_rise0=5, ideal_ov_wake_state=0))
    refused("trip search", plain_deck, "ov_enable.sp", stand_in(ideal_fall0=-1))


# WINDOW SUPPLY
# With both channels on, the stand-in draws 60 uA and 1.8 V on 120 kOhm, 75 uA in all. Each case below
# makes a different state the largest, and the rail slope of 20 uA/V puts the two preset states 4 uA
# apart in either order.

SUPPLY = ["idd_inside_ua", "idd_low_ua", "idd_high_ua", "idd_preset_low_ua", "idd_preset_high_ua", "idd_ua"]


def window_supply(**values):
    return deck_figures("window_supply.sp", stand_in(**values), SUPPLY)


def expect(values, inside, low, high, preset_low, preset_high):
    for name, current in zip(SUPPLY, (inside, low, high, preset_low, preset_high)):
        near(values[name], current, 0.5)
    near(values["idd_ua"], max(inside, low, high, preset_low, preset_high), 0.5)


@test
def window_supply_of_the_states_at_rest():
    expect(window_supply(), 75, 75, 75, 75, 75)
    expect(window_supply(ideal_ov_load="60k", ideal_bad_extra="4u", ideal_ov_bad_extra="2u", ideal_preset_extra="0.5u",
                         ideal_ov_preset_extra="0.5u"), 90, 94, 92, 91, 91)


@test
def window_supply_worst_of_the_states_in_both_orders():
    expect(window_supply(ideal_bad_extra="2u", ideal_ov_bad_extra="4u"), 75, 77, 79, 75, 75)
    expect(window_supply(ideal_preset_extra="3u", ideal_ov_preset_extra="1u", ideal_rail_slope="-20u"),
           75, 77, 73, 81, 77)
    expect(window_supply(ideal_preset_extra="3u", ideal_ov_preset_extra="1u", ideal_rail_slope="20u"),
           75, 73, 77, 77, 81)
    expect(window_supply(ideal_bad_extra="-2u", ideal_ov_bad_extra="-2u", ideal_preset_extra="-1u",
                         ideal_ov_preset_extra="-1u"), 75, 73, 73, 73, 73)


@test
def window_supply_fails_when_a_state_is_not_reached():
    for values in ({"ideal_ov_rise0": -1}, {"ideal_ov_rise0": 5}, {"ideal_ov_preset_state": 1},
                   {"ideal_fall0": -1}, {"ideal_preset_state": 1}):
        refused("a state was not reached", plain_deck, "window_supply.sp", stand_in(**values))


# DIVIDER TAP, OVERVOLTAGE TREE

def ov_step_mv(ratio0, ratio_step):
    return 1000*(0.6/ratio0 - 0.6/(ratio0 + 31*ratio_step))/31


@test
def divider_tap_overvoltage_ratios():
    names = ["ratio_c16", "ov_ratio_c0", "ov_ratio_c16", "ov_ratio_c31", "ov_step_mv", "ov_step_min_mv", "ov_step_max_mv"]
    values = deck_figures("divider_tap.sp", BLOCKS, names)
    near(values["ratio_c16"], 0.6 + 16*0.0017, 1e-4)
    near(values["ov_ratio_c0"], 0.55, 1e-4)
    near(values["ov_ratio_c16"], 0.55 + 16*0.0014, 1e-4)
    near(values["ov_ratio_c31"], 0.55 + 31*0.0014, 1e-4)
    near(values["ov_step_mv"], ov_step_mv(0.55, 0.0014), 0.02)
    near(values["ov_step_min_mv"], 1000*(0.6/(0.55 + 30*0.0014) - 0.6/(0.55 + 31*0.0014)), 0.02)
    near(values["ov_step_max_mv"], 1000*(0.6/0.55 - 0.6/(0.55 + 0.0014)), 0.02)
    values = deck_figures("divider_tap.sp", stand_in(BLOCKS, ideal_ov_ratio0=0.5, ideal_ov_ratio_step=0.0028), names)
    near(values["ratio_c16"], 0.6 + 16*0.0017, 1e-4)
    near(values["ov_ratio_c16"], 0.5 + 16*0.0028, 1e-4)
    near(values["ov_step_mv"], ov_step_mv(0.5, 0.0028), 0.02)


@test
def divider_tap_overvoltage_first_edge_and_tail():
    # As for the undervoltage tap, on a rising edge: 3 % of the step behind a 200 ns pole, or 3 % too
    # much at once. The undervoltage tap keeps its 2 ns pole, so figures read from it would differ.
    first = ramp_through_pole(2.0, 200.0)
    later, last = ramp_through_pole(100.5, 200.0), ramp_through_pole(300.5, 200.0)
    names = [f"ov_{figure}_c{code}_pct" for figure in ("first_edge", "tail_100ns", "tail_300ns") for code in (0, 16, 31)]
    for share in (0.97, 1.03):
        values = deck_figures("divider_tap.sp", stand_in(BLOCKS, ideal_ov_tap_share=share, ideal_ov_tap_tau="200n"), names)
        for code in (0, 16, 31):
            near(values[f"ov_first_edge_c{code}_pct"], -(1 - share)*(1 - first)*100, 0.05)
            near(values[f"ov_tail_100ns_c{code}_pct"], (1 - share)*(1 - later)*100, 0.05)
            near(values[f"ov_tail_300ns_c{code}_pct"], (1 - share)*(1 - last)*100, 0.05)


@test
def divider_tap_fails_on_a_dead_overvoltage_tap():
    refused("divide", plain_deck, "divider_tap.sp", stand_in(BLOCKS, ideal_ov_ratio0=0, ideal_ov_ratio_step=0))
