#!/usr/bin/env python3
"""Plots the whole-circuit waveform of a monitor run (wrdata columns: time and value of each vector)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

NAMES = ["rail", "uv", "preset", "en", "code"]


def read(path):
    rows = [list(map(float, line.split())) for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows or len(rows[0]) != 2 * len(NAMES):
        raise SystemExit(f"{path}: expected {2 * len(NAMES)} columns of wrdata")
    time = [row[0] * 1e6 for row in rows]
    return time, {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(NAMES)}


def main(source, target):
    time, wave = read(source)
    figure, axes = plot.subplots(3, 1, sharex=True, figsize=(7, 4.2), gridspec_kw={"height_ratios": [2, 1, 1]})
    axes[0].plot(time, wave["rail"], color="tab:blue")
    axes[0].set_ylabel("rail (V)")
    axes[1].plot(time, wave["uv"], color="tab:red", label="uv")
    axes[1].plot(time, wave["preset"], color="tab:gray", label="preset")
    axes[1].plot(time, wave["en"], color="tab:green", linestyle=":", label="en")
    axes[1].set_ylabel("logic (V)")
    axes[1].legend(loc="right", fontsize=7)
    axes[2].plot(time, wave["code"], color="tab:purple")
    axes[2].set_ylabel("trim code")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_monitor.py WAVE.txt OUT.png")
    main(*sys.argv[1:])
