"""Zero search over a swept quantity."""

import numpy as np

from .inputs import MeasurementError, samples, same_length


def zero_crossing(x, y):
    """The x at which y crosses zero, interpolated between the two bracketing points."""
    x = samples("x", x, minimum=2)
    y = samples("y", y, minimum=2)
    same_length("x", x, "y", y)
    steps = np.diff(x)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("x must be strictly increasing or strictly decreasing")

    nonzero = np.flatnonzero(y != 0)
    signs = np.sign(y[nonzero])
    changes = np.flatnonzero(signs[:-1] != signs[1:])
    if changes.size == 0:
        raise MeasurementError(f"y never changes sign (from {y.min():.4g} to {y.max():.4g})")
    if changes.size > 1:
        where = ", ".join(f"{x[nonzero[change]]:.4g}" for change in changes)
        raise MeasurementError(f"y changes sign {changes.size} times (after x = {where})")

    # An exact zero is accepted only as the single point between the bracketing pair.
    low = nonzero[changes[0]]
    high = nonzero[changes[0] + 1]
    zeros = y.size - nonzero.size
    if high - low == 1 and zeros == 0:
        return float(x[low] - y[low] * (x[high] - x[low]) / (y[high] - y[low]))
    if high - low == 2 and zeros == 1:
        return float(x[low + 1])
    raise MeasurementError("y is exactly zero away from its sign change, so the crossing is ambiguous")
