#!/usr/bin/env python3
"""Plots the whole-circuit waveform of a monitor run (wrdata columns: time and value of each vector)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

NAMES = ["rail", "uv", "ov", "preset", "preset_ov", "en", "en_ov", "code", "ov_code"]


def read(path):
    rows = [list(map(float, line.split())) for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows or len(rows[0]) != 2 * len(NAMES):
        raise SystemExit(f"{path}: expected {2 * len(NAMES)} columns of wrdata")
    time = [row[0] * 1e6 for row in rows]
    return time, {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(NAMES)}


def main(source, target):
    time, wave = read(source)
    figure, axes = plot.subplots(4, 1, sharex=True, figsize=(7, 5.2), gridspec_kw={"height_ratios": [2, 1, 1, 1]})
    axes[0].plot(time, wave["rail"], color="tab:blue")
    axes[0].set_ylabel("rail (V)")
    for axis, channel, flag in ((axes[1], "", "uv"), (axes[2], "_ov", "ov")):
        axis.plot(time, wave[flag], color="tab:red", label=flag)
        axis.plot(time, wave["preset" + channel], color="tab:gray", label="preset" + channel)
        axis.plot(time, wave["en" + channel], color="tab:green", linestyle=":", label="en" + channel)
        axis.set_ylabel("logic (V)")
        axis.legend(loc="right", fontsize=7)
    axes[3].plot(time, wave["code"], color="tab:purple", label="trim")
    axes[3].plot(time, wave["ov_code"], color="tab:orange", label="trim_ov")
    axes[3].set_ylabel("code")
    axes[3].legend(loc="right", fontsize=7)
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_monitor.py WAVE.txt OUT.png")
    main(*sys.argv[1:])
