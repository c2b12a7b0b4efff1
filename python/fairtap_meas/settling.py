"""How fast the line's delay follows vctrl, and the half-reference pattern of edge times."""

import numpy as np

from .inputs import MeasurementError, increasing, number, positive, samples, same_length


def first_edge_share(launches, delays, step_start, step_end, settle_edges=2):
    """Share in percent of the settled delay change that the first edge launched after a vctrl step shows.

    The delay before the step is that of the last edge to arrive before the step starts, and
    the settled one that of the edge settle_edges after the first edge.
    """
    launches = increasing("launches", launches, minimum=3)
    delays = samples("delays", delays, minimum=3)
    same_length("launches", launches, "delays", delays)
    start, end = number("step_start", step_start), number("step_end", step_end)
    if not start <= end:
        raise MeasurementError(f"step ends at {end:.6g} s, before it starts at {start:.6g} s")
    if isinstance(settle_edges, bool) or not isinstance(settle_edges, (int, np.integer)) or settle_edges < 1:
        raise MeasurementError(f"settle_edges must be a positive count, got {settle_edges!r}")

    before = delay_before(launches, delays, start)
    later = np.flatnonzero(launches >= end)
    if not later.size:
        raise MeasurementError("no edge is launched after the step")
    first = int(later[0])
    if first + settle_edges >= launches.size:
        raise MeasurementError(f"the run ends before {settle_edges} edges follow the first one after the step")

    reached, settled = delays[first], delays[first + settle_edges]
    change = settled - before
    # A change within rounding of the edge times would give a share of noise
    if abs(change) < 1e-13:
        raise MeasurementError(f"the delay moved by {change:.3g} s, too little to take a share of")
    return float(100 * (reached - before) / change)


def even_odd_difference(times, period):
    """Mean time of the even edges minus that of the odd ones, after a straight line is fitted out.

    Edge k is taken against k periods from the first, so a slow drift of all edges does
    not count. The first edge given is even.
    """
    times = increasing("times", times, minimum=4)
    period = positive("period", period)
    steps = np.diff(times)
    if np.any(np.abs(steps - period) > period / 4):
        index = int(np.argmax(np.abs(steps - period)))
        raise MeasurementError(f"edges {index} and {index + 1} are {steps[index]:.6g} s apart, not one period")

    count = np.arange(times.size)
    residual = times - times[0] - count * period
    sign = np.where(count % 2 == 0, 1.0, -1.0)
    basis = np.column_stack([np.ones(times.size), count, sign])
    coefficients, *_ = np.linalg.lstsq(basis, residual, rcond=None)
    return float(2 * coefficients[2])


def delay_before(launches, delays, time):
    """Delay of the last edge that arrives before time."""
    launches = increasing("launches", launches)
    delays = samples("delays", delays)
    same_length("launches", launches, "delays", delays)
    time = number("time", time)
    arrived = np.flatnonzero(launches + delays < time)
    if not arrived.size:
        raise MeasurementError(f"no edge arrives before {time:.6g} s")
    return float(delays[arrived[-1]])
