#!/usr/bin/env python3
"""Draws doc/plots/jitter.png, phase noise by source at the farthest lane tap, from the jitter bench's density table."""
import argparse
import csv
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_meas.jitter import phase_noise_dbc  # noqa: E402

CARRIER = 500e6
LABELS = {"line": "line, 15 stages", "refbuf": "reference buffer and stage 0", "combiner": "combiner",
          "spine": "spine", "bias": "bias (vbp)", "vctrl": "pump on vctrl", "total": "total"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="jitter_density.csv from the jitter bench's run folder")
    parser.add_argument("out")
    parser.add_argument("--title", default="")
    options = parser.parse_args()

    lines = [line for line in open(options.table) if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or "frequency_hz" not in rows[0] or "total" not in rows[0]:
        sys.exit(f"{options.table}: not a jitter density table")
    frequencies = np.array([float(row["frequency_hz"]) for row in rows])

    figure, axis = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    for name in [key for key in rows[0] if key != "frequency_hz"]:
        density = np.array([float(row[name]) for row in rows])
        shown = density > 0
        if not np.any(shown):
            continue
        axis.semilogx(frequencies[shown], phase_noise_dbc(density[shown], CARRIER),
                      color="black" if name == "total" else None, linewidth=1.6 if name == "total" else 1.0,
                      label=LABELS.get(name, name))
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise at 500 MHz (dBc/Hz)")
    axis.set_xlim(frequencies[0], frequencies[-1])
    axis.grid(True, which="major", color="0.85", linewidth=0.6)
    axis.set_title(textwrap.fill(options.title, 80), fontsize=7.5)
    axis.legend(fontsize=6.5, loc="lower left")
    figure.tight_layout()
    figure.savefig(options.out)


if __name__ == "__main__":
    main()
