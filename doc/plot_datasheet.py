#!/usr/bin/env python3
"""Datasheet plots: delay against overdrive from the model bench's runs, and the mismatch run's spread.

    plot_datasheet.py delay RUN_FOLDER doc/delay_overdrive.png
    plot_datasheet.py ov_delay RUN_FOLDER doc/ov_delay_overdrive.png
    plot_datasheet.py mismatch RUN_FOLDER doc/mismatch_tt.png
    plot_datasheet.py summary RUN_FOLDER

RUN_FOLDER is the out folder of signoff sim or signoff run, whose spec/model/CORNER/command.log and
spec/model_ov/CORNER/command.log (or spec/BENCH/tt_sample_N/command.log) hold what the benches printed.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from model_fit import model_delay  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$", re.MULTILINE)


def printed(path):
    values = {name: float(value) for name, value in FIGURE_LINE.findall(Path(path).read_text())}
    if not values:
        raise SystemExit(f"{path}: no figures")
    return values


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def delay_plot(folder, target, bench="model", prefix=""):
    plot = pyplot()
    figure, axes = plot.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        log = Path(folder) / "spec" / bench / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"{log} is missing")
        values = {name[len(prefix):]: value for name, value in printed(log).items() if name.startswith(prefix)}
        points = [(5, values["delay_5mv_ns"]), (10, values["delay_10mv_ns"]), (20, values["delay_20mv_ns"]),
                  (50, values["delay_50mv_ns"])]
        law = [(step / 2, model_delay(step / 2000, values["delay_fixed_ns"], values["delay_charge_vns"],
                                      values["delay_knee_mv"] / 1000)) for step in range(6, 121)]
        axes.plot([x for x, _ in law], [y for _, y in law], color=COLOURS[corner], label=f"{corner} model")
        axes.plot([x for x, _ in points], [y for _, y in points], "o", color=COLOURS[corner],
                  markerfacecolor="none", label=f"{corner} transistors")
    axes.axhline(40, color="black", linestyle="--", linewidth=0.8)
    axes.text(58, 40.8, "40 ns", ha="right", fontsize=8)
    axes.set_xlabel("overdrive at the rail (mV)")
    axes.set_ylabel("delay (ns)")
    axes.set_xlim(0, 60)
    axes.set_ylim(0, 45)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def sample_figures(folder, bench, names):
    """Each name's values over the samples that printed it, and the samples that printed none."""
    logs = sorted((Path(folder) / "spec" / bench).glob("tt_sample_*/command.log"))
    if not logs:
        raise SystemExit(f"{folder}: no samples of bench {bench}")
    values = {name: [] for name in names}
    failed = []
    for log in logs:
        found = dict((name, float(value)) for name, value in FIGURE_LINE.findall(log.read_text()))
        if not all(name in found for name in names):
            failed.append(log.parent.name)
            continue
        for name in names:
            values[name].append(found[name])
    return values, failed


def statistics(data):
    """Least, greatest, mean and sample sigma."""
    if len(data) < 2:
        raise SystemExit(f"{len(data)} values are too few for a sigma")
    mean = sum(data) / len(data)
    sigma = (sum((value - mean) ** 2 for value in data) / (len(data) - 1)) ** 0.5
    return min(data), max(data), mean, sigma


def summary(folder):
    for bench, names in (("threshold", ["vth_fall_v", "code"]), ("model", ["vth_code16_v", "hysteresis_mv"])):
        values, failed = sample_figures(folder, bench, names)
        print(f"{bench}: {len(values[names[0]])} samples with figures, {len(failed)} without: {' '.join(failed)}")
        for name in names:
            least, greatest, mean, sigma = statistics(values[name])
            print(f"  {name}: {least:.6g} to {greatest:.6g}, mean {mean:.6g}, sigma {sigma:.4g}")


def mismatch_plot(folder, target):
    plot = pyplot()
    model, _ = sample_figures(folder, "model", ["vth_code16_v", "hysteresis_mv"])
    threshold, _ = sample_figures(folder, "threshold", ["vth_fall_v"])
    figure, axes = plot.subplots(1, 3, figsize=(9, 2.8))
    panels = [([1000 * value for value in model["vth_code16_v"]], "untrimmed trip, code 16 (mV)", None),
              ([1000 * value for value in threshold["vth_fall_v"]], "trimmed trip (mV)", (945, 955)),
              (model["hysteresis_mv"], "hysteresis (mV)", (9, 21))]
    for axes_one, (values, label, limits) in zip(axes, panels):
        axes_one.hist(values, bins=25, color="tab:blue")
        if limits:
            for limit in limits:
                axes_one.axvline(limit, color="black", linestyle="--", linewidth=0.8)
        axes_one.set_xlabel(label)
        axes_one.set_title(f"{len(values)} samples", fontsize=8)
    axes[0].set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "summary":
        summary(sys.argv[2])
    elif len(sys.argv) == 4 and sys.argv[1] in ("delay", "mismatch"):
        (delay_plot if sys.argv[1] == "delay" else mismatch_plot)(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 4 and sys.argv[1] == "ov_delay":
        delay_plot(sys.argv[2], sys.argv[3], "model_ov", "ov_")
    else:
        raise SystemExit(__doc__)
