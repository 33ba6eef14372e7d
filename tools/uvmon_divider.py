#!/usr/bin/env python3
"""Writes cells/uvmon_divider.spice from the split of the string and the sizes below."""

import sys
from pathlib import Path

# SPLIT OF THE MAIN STRING
# Whole units below the overvoltage section, then groups of units in parallel (a group of k is 1/k unit).
LOWER_UNITS = 10
LOWER_GROUPS = []
# Whole units above the undervoltage section, then groups towards the rail.
UPPER_UNITS = 6
UPPER_GROUPS = [4, 16]

# UNIT RESISTOR
UNIT_WIDTH = 1.41
UNIT_LENGTH = 10.0
FINE_UNITS = 31
# The overvoltage fine string has untapped units at each end, so its 31 steps span 31/38 of the shunted
# unit and a code moves the rising trip by about 2.6 mV at 1.05 V. With 31/40 the range fell short of
# 1.015 V at code 31 by up to 4 mV at ss_hot.
OV_BELOW = 4
OV_ABOVE = 2

# SWITCHES, LEVEL 1 AT THE FINE TAPS TO LEVEL 5 AT THE OUTPUT
NMOS_WIDTH = [0.7, 0.7, 1.0, 1.5, 2.0]
PMOS_WIDTH = [0.42, 0.42, 0.42, 0.42, 0.42]
SWITCH_LENGTH = 0.15
SWITCH_REASONS = [
    "level 1, narrow for the 16 hanging branches",
    "level 2, narrow for the 8 hanging branches",
    "level 3",
    "level 4, wider for the series resistance",
    "level 5, widest, only two on the output",
]

# CHANNELS
# Each channel has its own fine string, tree, trim inverters and tap capacitors. Node and device names
# of the overvoltage channel carry the prefix "ov", its code lines are trim_ov0 to trim_ov4.
# Compensation: name, top, bottom (fine-string nodes by index), side of a square MIM in um, reason.
# Switched tap capacitors: bit, side of a square MIM in um. Each adds the string's ratio step for each
# code of its weight to the tap's share of the rail, so the capacitive divider follows the code to
# within two codes.
CHANNELS = {
    "uv": {
        "prefix": "", "trim": "trim", "tap": "tap",
        "compensation": [
            ("low", "rail", 8, 9.0, "lower half of the fine string"),
            ("high", "rail", 24, 9.0, "upper half of the fine string"),
            ("tap", "rail", "tap", 17.2, "with the floor and the switched capacitors, a little under the string's ratio at every code"),
            ("floor", "tap", "vss", 11.6, "holds the tap against the preamp pair's gates when the supply steps"),
        ],
        "switched": [(4, 3.73), (3, 2.6), (2, 1.79)],
    },
    "ov": {
        "prefix": "ov", "trim": "trim_ov", "tap": "tap_ov",
        "compensation": [
            ("low", "rail", 8, 9.0, "lower half of the fine string"),
            ("high", "rail", 24, 9.0, "upper half of the fine string"),
            ("tap", "rail", "tap", 16.1, "with the floor and the switched capacitors, a little under the overvoltage string's ratio at every code"),
            ("floor", "tap", "vss", 12.4, "holds the tap against the preamp pair's gates when the supply steps"),
        ],
        "switched": [(4, 3.33), (3, 2.33), (2, 1.6)],
    },
}
SWITCH_WIDTH = 4.0
# Quiet copy of the rail: res_high_po W and L in um, and NMOS gate capacitors W and L in um
QUIET_RESISTOR = (0.35, 1000.0)
QUIET_CAPACITORS = [(10.0, 10.0), (10.0, 10.0)]

# WIRE ESTIMATES IN FF
TAP_WIRE = 5.0
BRANCH_WIRE = 0.5


def mos(name, drain, gate, source, bulk, model, width, reason):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model}_01v8 w={width:g} l={SWITCH_LENGTH:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}  ; {reason}")


def resistor(name, top, bottom, reason):
    return f"{name} {top} {bottom} vss sky130_fd_pr__res_high_po w={UNIT_WIDTH:g} l={UNIT_LENGTH:g}  ; {reason}"


def chain(prefix, start, end, units, groups):
    """Units in series from start to end, the parallel groups last."""
    lines = []
    stages = [1] * units + list(groups)
    nodes = [start] + [f"{prefix}{index + 1}" for index in range(len(stages) - 1)] + [end]
    for index, count in enumerate(stages):
        for member in range(count):
            suffix = f"_{member + 1}" if count > 1 else ""
            reason = "unit" if count == 1 else f"1/{count} unit"
            lines.append(resistor(f"xr{prefix}{index + 1}{suffix}", nodes[index + 1], nodes[index], reason))
    return lines


def units_of(units, groups):
    return units + sum(1.0 / count for count in groups)


def fine(channel, index):
    return f"{CHANNELS[channel]['prefix']}fine{index}"


def node(channel, name):
    """A fine-string index or a port name of the channel."""
    if isinstance(name, int):
        return fine(channel, name)
    return CHANNELS[channel]["tap"] if name == "tap" else name


def trim_inverters(channel):
    trim = CHANNELS[channel]["trim"]
    out = []
    for bit in range(5):
        out.append(mos(f"xm{trim}p{bit}", f"{trim}{bit}_b", f"{trim}{bit}", "vdd", "vdd", "pfet", 0.84, "static code"))
        out.append(mos(f"xm{trim}n{bit}", f"{trim}{bit}_b", f"{trim}{bit}", "vss", "vss", "nfet", 0.42, "static code"))
    return out


def compensation(channel):
    prefix = CHANNELS[channel]["prefix"]
    return [f"xc{prefix}{name} {node(channel, top)} {node(channel, bottom)} sky130_fd_pr__cap_mim_m3_1 "
            f"w={side:g} l={side:g}  ; {reason}"
            for name, top, bottom, side, reason in CHANNELS[channel]["compensation"]]


def switched(channel):
    prefix, trim, tap = (CHANNELS[channel][key] for key in ("prefix", "trim", "tap"))
    out = []
    for bit, side in CHANNELS[channel]["switched"]:
        plate = f"{prefix}plate{bit}"
        out.append(f"xc{prefix}switched{bit} {tap} {plate} sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}  ; bit {bit}")
        out.append(mos(f"xm{prefix}platerail{bit}", plate, f"{trim}{bit}_b", "rail", "rail", "pfet", SWITCH_WIDTH,
                       "wide, because the rail is its only gate drive"))
        out.append(mos(f"xm{prefix}platequiet{bit}", plate, f"{trim}{bit}", "quiet", "rail", "pfet", SWITCH_WIDTH,
                       "wide, because the rail is its only gate drive"))
    return out


def tree(channel):
    prefix, trim, tap = (CHANNELS[channel][key] for key in ("prefix", "trim", "tap"))
    out = []
    inputs = [fine(channel, index) for index in range(FINE_UNITS + 1)]
    for level in range(1, 6):
        bit = level - 1
        outputs = [tap] if level == 5 else [f"{prefix}branch{level}_{index}" for index in range(len(inputs) // 2)]
        out.append(f"* {channel.upper()} MUX LEVEL {level}")
        if level == 1:
            out.append("* The PMOS halves are off near 0.6 V when slow, so the NMOS halves set the resistance.")
        for index, output in enumerate(outputs):
            for side, on_gate, off_gate in ((0, f"{trim}{bit}_b", f"{trim}{bit}"), (1, f"{trim}{bit}", f"{trim}{bit}_b")):
                source = inputs[2 * index + side]
                name = f"{prefix}{level}_{2 * index + side}"
                out.append(mos(f"xmn{name}", output, on_gate, source, "vss", "nfet",
                               NMOS_WIDTH[bit], SWITCH_REASONS[bit]))
                out.append(mos(f"xmp{name}", output, off_gate, source, "vdd", "pfet",
                               PMOS_WIDTH[bit], "minimum"))
        inputs = outputs
        out.append("")
    return out


def wires(channel):
    prefix, tap = CHANNELS[channel]["prefix"], CHANNELS[channel]["tap"]
    out = [f"c{tap}wire {tap} vss {TAP_WIRE:g}f  ; estimate, route to the preamp"]
    for level in range(1, 5):
        for index in range(2 ** (5 - level)):
            out.append(f"c{prefix}branch{level}_{index} {prefix}branch{level}_{index} vss {BRANCH_WIRE:g}f  ; estimate")
    return out


def netlist():
    lower = units_of(LOWER_UNITS, LOWER_GROUPS)
    upper = units_of(UPPER_UNITS, UPPER_GROUPS)
    shunted = FINE_UNITS / (FINE_UNITS + 1)
    ov_units = OV_BELOW + FINE_UNITS + OV_ABOVE
    ov_shunted = ov_units / (ov_units + 1)
    total = lower + ov_shunted + shunted + upper
    uv_centre = (lower + ov_shunted + 16 * shunted / FINE_UNITS) / total
    ov_centre = (lower + (OV_BELOW + 16) / (ov_units + 1)) / total
    trims = " ".join([f"trim{bit}" for bit in range(5)] + [f"trim_ov{bit}" for bit in range(5)])
    out = ["* Generated by tools/uvmon_divider.py from the split and sizes at its top.",
           f".subckt uvmon_divider rail tap tap_ov {trims} vdd vss",
           ""]

    out.append("* MAIN STRING")
    out.append(f"* {lower:g} units below the overvoltage section and {upper:g} above the undervoltage one put code 16")
    out.append(f"* at a ratio of {uv_centre:.5f} on the undervoltage tap and {ov_centre:.5f} on the overvoltage tap.")
    out += chain("lower", "vss", "ovbase", LOWER_UNITS, LOWER_GROUPS)
    out.append(resistor("xrovshunt", "fine0", "ovbase", "unit, shunted by the overvoltage fine string"))
    out.append(resistor("xrshunt", f"fine{FINE_UNITS}", "fine0", "unit, shunted by the undervoltage fine string"))
    out += chain("upper", f"fine{FINE_UNITS}", "rail", UPPER_UNITS, UPPER_GROUPS)
    out.append("")

    out.append("* UNDERVOLTAGE FINE STRING")
    for index in range(FINE_UNITS):
        out.append(resistor(f"xrfine{index + 1}", fine("uv", index + 1), fine("uv", index), "unit"))
    out.append("")

    out.append("* OVERVOLTAGE FINE STRING")
    nodes = (["ovbase"] + [f"ovbelow{index + 1}" for index in range(OV_BELOW - 1)]
             + [fine("ov", index) for index in range(FINE_UNITS + 1)]
             + [f"ovabove{index + 1}" for index in range(OV_ABOVE - 1)] + ["fine0"])
    for index in range(ov_units):
        reason = "unit" if OV_BELOW <= index < OV_BELOW + FINE_UNITS else "unit, untapped"
        out.append(resistor(f"xrovfine{index + 1}", nodes[index + 1], nodes[index], reason))
    out.append("")

    out.append("* COMPENSATION")
    out.append("* The rail reaches the fine strings and the taps through these capacitors at about the tap")
    out.append("* ratio, so the strings only settle the remainder. Retune the tap ones to the preamp input.")
    out += compensation("uv") + compensation("ov")
    out.append("")

    out.append("* TRIM INVERTERS")
    out += trim_inverters("uv") + trim_inverters("ov")
    out.append("")

    out.append("* SWITCHED TAP CAPACITORS")
    out.append("* The upper trim bits put the lower plate of a capacitor on the tap either on the rail or on a quiet")
    out.append("* copy of it, so the tap's capacitive share of a rail step follows the string's ratio. A fixed")
    out.append("* share left the first edge 6.6 % short at code 31, and the rest settled through the mux in 15 to")
    out.append("* 30 ns. Both ends sit at the rail's DC level, so a code change moves no plate and does not kick")
    out.append("* the tap. Plates switched to vss instead kicked it by up to four codes' worth and latched a false")
    out.append("* uv on an enabled monitor. The switches are PMOS in a well on the rail, without body effect.")
    width, length = QUIET_RESISTOR
    out.append(f"xrquiet quiet rail vss sky130_fd_pr__res_high_po w={width:g} l={length:g}  ; about 0.93 MOhm")
    for index, (width, length) in enumerate(QUIET_CAPACITORS):
        area = width * 0.29
        out.append(f"xcquiet{index + 1} vss quiet vss vss sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} "
                   f"ad={area:.4g} as={area:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"
                   + ("  ; gate capacitors, about 1.6 us with the resistor" if index == 0 else ""))
    out += switched("uv") + switched("ov")
    out.append("")

    out += tree("uv") + tree("ov")

    out.append("* WIRE ESTIMATES")
    out += wires("uv") + wires("ov")
    out.append("")
    out.append(".ends uvmon_divider")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    default = Path(__file__).resolve().parent.parent / "cells" / "uvmon_divider.spice"
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else default
    target.write_text(netlist())
