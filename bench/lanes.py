#!/usr/bin/env python3
"""Lane duty bench, post step: duty cycles at the lane taps from the lanes deck's run at lock.

The deck holds the line at its 140 MHz lock point and writes lanes.dat in its run folder
($SIGNOFF_DIR). Every output cycle of the combiner's four phases and of the sixteen lane taps is
judged at VDD/2, from tap 0's fourth to its eighth rising edge, moved to each output by its own
delay. Prints duty_pct twice (least and most over the lane taps), each lane's least and most, and
the combiner outputs' least and most.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_meas import MeasurementError, crossings, lane_duties, read_wrdata  # noqa: E402

FREQUENCY = 140e6
# Judged from tap 0's fourth rising edge to its eighth, counted from one
JUDGED = (4, 8)
PHASES = [f"v(ph{phase})" for phase in range(4)]
LANES = {lane: [f"v(lane{lane}_ph{phase})" for phase in range(4)] for lane in range(4)}


def figures(path, vdd, frequency=FREQUENCY):
    """Figures from the deck's lanes.dat, as a list of (name, value)."""
    names = ["v(tap0)", *PHASES, *(name for lane in LANES.values() for name in lane)]
    time, waves = read_wrdata(path, names)
    level, period = vdd / 2, 1 / frequency
    tap0 = crossings(time, waves["v(tap0)"], level, "rise")
    first, last = JUDGED
    if tap0.size < last:
        raise MeasurementError(f"{path}: tap 0 rises {tap0.size} times, the judged cycles need {last}")
    # tap 0 must run at the reference's period, or the window is not the one asked for
    spacing = tap0[first:last] - tap0[first - 1:last - 1]
    if abs(spacing.mean() - period) > 0.01 * period:
        raise MeasurementError(f"{path}: tap 0 runs at {1e9 * spacing.mean():.4g} ns, not {1e9 * period:.4g} ns")
    start, end = tap0[first - 1], tap0[last - 1]

    found = []
    lane_values = []
    for lane, names_of_lane in LANES.items():
        values = [value for name in names_of_lane for value in lane_duties(time, waves[name], level, start, end, period)]
        lane_values += values
        found += [(f"lane{lane}_duty_min_pct", min(values)), (f"lane{lane}_duty_max_pct", max(values))]
    combiner = [value for name in PHASES for value in lane_duties(time, waves[name], level, start, end, period)]
    found += [("combiner_duty_min_pct", min(combiner)), ("combiner_duty_max_pct", max(combiner)),
              ("lane_cycles", len(lane_values)),
              ("duty_pct", min(lane_values)), ("duty_pct", max(lane_values))]
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("error: lanes post step needs SIGNOFF_DIR and SIGNOFF_VDD", file=sys.stderr)
        return 1
    try:
        found = figures(Path(folder) / "lanes.dat", float(vdd))
    except (MeasurementError, ValueError) as error:
        print(f"error: lanes post step: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
