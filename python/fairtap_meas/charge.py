"""Pump charge per reference cycle and the static phase error it gives."""

import numpy as np

from .inputs import MeasurementError, increasing, same_length, samples
from .supply import net_charge


def _cycles(cycles, tap0):
    if isinstance(cycles, (str, bytes)):
        raise MeasurementError(f"cycles must be a list of cycle indices, got {cycles!r}")
    try:
        cycles = list(cycles)
    except TypeError:
        raise MeasurementError(f"cycles must be a list of cycle indices, got {cycles!r}") from None
    if not cycles:
        raise MeasurementError("no cycles listed")
    for index in cycles:
        if isinstance(index, (bool, np.bool_)) or not isinstance(index, (int, np.integer)):
            raise MeasurementError(f"cycle {index!r} is not a cycle index")
        if index < 1 or index + 1 >= tap0.size:
            raise MeasurementError(f"cycle {index} has no neighbouring tap 0 rises")
    return cycles


def cycle_offsets(tap0_rises, tap16_rises, cycles):
    """For each listed cycle, the tap 16 rise within half a period of its tap 0 rise, minus that rise."""
    tap0 = increasing("tap0_rises", tap0_rises, minimum=3)
    tap16 = increasing("tap16_rises", tap16_rises)

    offsets = []
    for index in _cycles(cycles, tap0):
        rise = tap0[index]
        start = (tap0[index - 1] + rise) / 2
        stop = (rise + tap0[index + 1]) / 2
        near = tap16[(tap16 > start) & (tap16 < stop)]
        if near.size != 1:
            raise MeasurementError(f"tap 0 rise at {rise:.6g} s has {near.size} tap 16 rises within half a period")
        offsets.append(near[0] - rise)
    return np.array(offsets)


def cycle_charges(t, current, tap0_rises, cycles):
    """Charge over each listed cycle, from midway before its tap 0 rise to midway after it."""
    tap0 = increasing("tap0_rises", tap0_rises, minimum=3)

    charges = []
    for index in _cycles(cycles, tap0):
        start = (tap0[index - 1] + tap0[index]) / 2
        stop = (tap0[index] + tap0[index + 1]) / 2
        charges.append(net_charge(t, current, start, stop))
    return np.array(charges)


def static_phase_error(offsets, charges):
    """Offset at which a straight line through (offset, charge) crosses zero, with its slope (the pump current).

    Every cycle carries its own offset, because tap 16 against tap 0 moves by up to about 15 ps
    from cycle to cycle at one reference period, so a fit beats interpolating between steps.
    """
    offsets = samples("offsets", offsets, minimum=3)
    charges = samples("charges", charges, minimum=3)
    same_length("offsets", offsets, "charges", charges)
    if np.ptp(offsets) <= 0:
        raise MeasurementError("offsets do not vary")

    current, intercept = np.polyfit(offsets, charges, 1)
    if current <= 0:
        raise MeasurementError(f"net charge does not rise with the offset (slope {current:.4g} A)")
    error = -intercept / current
    span = offsets.max() - offsets.min()
    if not offsets.min() - span / 2 <= error <= offsets.max() + span / 2:
        raise MeasurementError(f"zero charge at {error:.4g} s lies far outside the swept offsets")
    return float(error), float(current)
