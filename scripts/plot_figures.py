#!/usr/bin/env python3
"""Draws the datasheet's tuning and lock plots (doc/plots/*.png) from a tuning table or a model
parameter file, and a loop bench run folder."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_bench.closedloop import load_params  # noqa: E402
from fairtap_meas import read_wrdata  # noqa: E402


def table_curves(table):
    rows = list(csv.DictReader(open(table)))
    volts = [float(row["vctrl_v"]) for row in rows]
    return volts, {band: [float(row[f"band{band}_ns"]) for row in rows] for band in range(4)}, None


def params_curves(path):
    """Rising-edge line tables of a model parameter file, in ns, with its window."""
    params = load_params(path)
    volts = list(params["grid"])
    curves = {band: [delay * 1e9 for delay in params[f"line_rise_b{band}"]] for band in range(4)}
    return volts, curves, (params["vlo"], params["vhi"])


def tuning(curves, window, title, out):
    volts, delays, own_window = curves
    window = window or own_window
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    for band in range(4):
        axis.plot(volts, delays[band], marker="o", markersize=3, label=f"band {band}")
    axis.axhspan(1e3 / 140, 1e3 / 110, color="0.85", label="110 to 140 MHz")
    if window:
        for level in window:
            axis.axvline(level, color="0.4", linestyle="--", linewidth=0.8)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("tap 0 to tap 16 delay (ns)")
    axis.set_yscale("log")
    ticks = [4, 5, 6, 7, 8, 10, 15, 20, 30]
    axis.set_yticks(ticks, [str(tick) for tick in ticks])
    axis.minorticks_off()
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def lock(folder, title, out):
    cycles, errors = [], []
    for row in csv.DictReader(open(folder / "loop_errors.csv")):
        cycles.append(int(row["cycle"]))
        errors.append(float(row["error_ps"]))
    time, waves = read_wrdata(folder / "loop.dat", ["v(xtop.vctrl)"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=110)
    top.plot(cycles, errors, marker=".", markersize=3)
    top.axhspan(-15, 15, color="0.9")
    top.axvspan(40, 47, color="0.8", label="judged")
    top.set_ylabel("tap 16 late (ps)")
    top.set_xlabel("reference cycle")
    top.set_title(title, fontsize=8)
    top.legend(fontsize=7)
    bottom.plot(time * 1e9, waves["v(xtop.vctrl)"] * 1e3, linewidth=0.6)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vctrl (mV)")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--tuning", help="CSV written by bench/tuning.py")
    source.add_argument("--params", help="model parameter file, whose rising-edge line tables are drawn")
    parser.add_argument("--loop", required=True, help="loop bench run folder")
    parser.add_argument("--window", nargs=2, type=float, help="Vlo and Vhi to mark")
    parser.add_argument("--tuning-title", required=True, help="title naming the run that made the tables")
    parser.add_argument("--lock-title", required=True, help="title naming the run that made the loop")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    options = parser.parse_args()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    curves = params_curves(options.params) if options.params else table_curves(options.tuning)
    tuning(curves, options.window, options.tuning_title, out / "tuning.png")
    lock(Path(options.loop), options.lock_title, out / "lock.png")


if __name__ == "__main__":
    main()
