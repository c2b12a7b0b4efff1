"""Lock points from the model's delay tables."""

import numpy as np

from .inputs import MeasurementError, increasing, number, positive, same_length, samples
from .line import lock_voltage


def table_lock(grid, delays, period):
    """vctrl at which a delay table, read linearly between grid points, equals the period, and the delay gain there (s/V).

    The gain is the slope of the grid interval that holds the lock point, as the model sees it.
    """
    grid = increasing("grid", grid, minimum=2)
    delays = samples("delays", delays, minimum=2)
    same_length("grid", grid, "delays", delays)
    period = positive("period", period)

    locked = lock_voltage(grid, delays, period)
    index = min(int(np.searchsorted(grid, locked, side="right")) - 1, grid.size - 2)
    gain = (delays[index] - delays[index + 1]) / (grid[index + 1] - grid[index])
    if gain <= 0:
        raise MeasurementError(f"delay does not fall with vctrl at {locked:.4f} V")
    return locked, float(gain)


def pick_band(levels, locks):
    """The band that the band search settles in: the lowest whose lock point lies inside (Vguard, Vhi).

    The search starts parked in band 0 and moves up while vctrl stays below the guard, so a band
    whose lock point lies below Vguard is passed over.
    """
    try:
        guard, high = (number("Vguard", levels[0]), number("Vhi", levels[1]))
    except (TypeError, IndexError, KeyError):
        raise MeasurementError(f"levels must be (Vguard, Vhi), got {levels!r}") from None
    if not guard < high:
        raise MeasurementError(f"Vguard {guard:.4f} V is not below Vhi {high:.4f} V")
    if not hasattr(locks, "items"):
        raise MeasurementError(f"locks must map bands to lock voltages, got {locks!r}")

    inside = sorted(band for band, volts in locks.items() if guard < number(f"band {band}", volts) < high)
    if not inside:
        raise MeasurementError(f"no band locks inside {guard:.4f} to {high:.4f} V: {dict(locks)}")
    return inside[0]
