"""Supply power and charge over a time window."""

import numpy as np

from .inputs import MeasurementError, increasing, number, same_length, samples, window


def _integral(t, y, t0, t1):
    if t0 < t[0] or t1 > t[-1]:
        raise MeasurementError(
            f"window [{t0:.6g}, {t1:.6g}] is not inside the record [{t[0]:.6g}, {t[-1]:.6g}]"
        )
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))


def net_charge(t, current, t0, t1):
    """Integral of current over [t0, t1] in coulombs."""
    t = increasing("t", t, minimum=2)
    current = samples("current", current, minimum=2)
    same_length("t", t, "current", current)
    t0, t1 = window(t0, t1)
    return _integral(t, current, t0, t1)


def average_power(t, current, vdd, t0, t1):
    """Mean of vdd*current over [t0, t1] in watts, with current positive when drawn from the supply."""
    t = increasing("t", t, minimum=2)
    current = samples("current", current, minimum=2)
    same_length("t", t, "current", current)
    if np.ndim(vdd) == 0:
        supply = number("vdd", vdd)
    else:
        supply = samples("vdd", vdd)
        same_length("t", t, "vdd", supply)
    t0, t1 = window(t0, t1)

    power = _integral(t, supply * current, t0, t1) / (t1 - t0)

    # ngspice reports a source's current as flowing into its positive node, so a supply
    # that delivers power reads negative. Refuse a negative mean rather than pass it.
    if power < 0:
        raise MeasurementError(
            f"mean power is negative ({power:.4g} W); pass the current drawn from the supply, "
            "for example -i(vdd)"
        )
    return power
