"""Fits behind the model's parameters: delay curves, edge pairs and first-order lags."""

import numpy as np

from .inputs import MeasurementError, increasing, number, positive, same_length, samples

DELAY_FIT_TOLERANCE = 0.025


def paired_delays(launches, arrivals, starts, span):
    """Delay from the one launch edge inside each [start, start + span) to the first arrival after it.

    The arrival must also fall inside the same span, so an edge that never came or a stray
    extra launch raises rather than pairing with the next window's edge.
    """
    launches = increasing("launches", launches, minimum=0)
    arrivals = increasing("arrivals", arrivals, minimum=0)
    starts = increasing("starts", starts)
    span = positive("span", span)

    delays = []
    for start in starts:
        launch = launches[(launches >= start) & (launches < start + span)]
        if launch.size != 1:
            raise MeasurementError(f"window at {start:.6g} s holds {launch.size} launch edges, expected one")
        arrival = arrivals[(arrivals > launch[0]) & (arrivals < start + span)]
        if arrival.size == 0:
            raise MeasurementError(f"launch at {launch[0]:.6g} s has no arrival before {start + span:.6g} s")
        delays.append(arrival[0] - launch[0])
    return np.array(delays)


def fit_delay(vctrl, delays):
    """Fit D(v) = A*(v - v0)^-alpha + B to a line's measured delays, as (A, v0, alpha, B).

    The starve current goes roughly as a power of the overdrive, so the delay diverges at v0.
    v0 and alpha are searched on a grid, and A and B solved by least squares in relative error
    for each pair. Raises if any point misses the fit by more than 2.5%.
    """
    vctrl = samples("vctrl", vctrl, minimum=5)
    delays = samples("delays", delays, minimum=5)
    same_length("vctrl", vctrl, "delays", delays)
    if np.any(delays <= 0):
        raise MeasurementError("delays must be positive")
    order = np.argsort(vctrl)
    vctrl, delays = vctrl[order], delays[order]
    if np.any(np.diff(vctrl) <= 0):
        raise MeasurementError("vctrl repeats a value")
    if np.any(np.diff(delays) >= 0):
        raise MeasurementError("delay does not fall as vctrl rises")

    # Weighted basis x = (v - v0)^-alpha / D and 1 / D, fitted to 1, for every (v0, alpha) at once
    offsets = np.linspace(vctrl[0] - 0.8, vctrl[0] - 0.01, 159)[:, None, None]
    alphas = np.linspace(0.5, 5.0, 181)[None, :, None]
    x = (vctrl - offsets) ** -alphas / delays
    y = np.broadcast_to(1 / delays, x.shape)
    xx, xy, yy = np.sum(x * x, -1), np.sum(x * y, -1), np.sum(y * y, -1)
    x1, y1 = np.sum(x, -1), np.sum(y, -1)
    determinant = xx * yy - xy ** 2
    scale = (x1 * yy - y1 * xy) / determinant
    floor = (y1 * xx - x1 * xy) / determinant
    misfit = np.sum((scale[..., None] * x + floor[..., None] * y - 1) ** 2, -1)
    misfit[~(scale > 0) | ~np.isfinite(misfit)] = np.inf
    if not np.isfinite(misfit.min()):
        raise MeasurementError("no power law with a positive scale fits the delays")
    row, column = np.unravel_index(np.argmin(misfit), misfit.shape)
    parameters = (float(scale[row, column]), float(offsets[row, 0, 0]), float(alphas[0, column, 0]),
                  float(floor[row, column]))

    misses = fitted_delay(parameters, vctrl) / delays - 1
    worst = int(np.argmax(np.abs(misses)))
    if abs(misses[worst]) > DELAY_FIT_TOLERANCE:
        raise MeasurementError(f"delay fit misses {vctrl[worst]:.4f} V by {misses[worst] * 100:.2f}%")
    return parameters


def fitted_delay(parameters, vctrl):
    """Delay of a fit from fit_delay at vctrl."""
    scale, offset, alpha, floor = parameters
    vctrl = np.asarray(vctrl, dtype=float)
    if np.any(vctrl <= offset):
        raise MeasurementError(f"vctrl at or below the fit's divergence at {offset:.4f} V")
    return scale * (vctrl - offset) ** -alpha + floor


def fitted_gain(parameters, vctrl):
    """Delay gain -dD/dv of a fit (s/V, positive)."""
    scale, offset, alpha, _ = parameters
    vctrl = np.asarray(vctrl, dtype=float)
    if np.any(vctrl <= offset):
        raise MeasurementError(f"vctrl at or below the fit's divergence at {offset:.4f} V")
    return scale * alpha * (vctrl - offset) ** (-alpha - 1)


def fitted_voltage(parameters, delay):
    """vctrl at which a fit gives the delay."""
    scale, offset, alpha, floor = parameters
    delay = positive("delay", delay)
    if delay <= floor:
        raise MeasurementError(f"the fit never reaches {delay:.4g} s (its floor is {floor:.4g} s)")
    return float(offset + (scale / (delay - floor)) ** (1 / alpha))


def lag_time_constant(elapsed, fractions):
    """Time constant of a first-order lag from the share of a step still to come at each elapsed time.

    The lag starts with the whole step to come, so only the time constant is fitted, by least
    squares on the shares themselves. Shares at or below zero give a time constant of 0.
    """
    elapsed = samples("elapsed", elapsed)
    fractions = samples("fractions", fractions)
    same_length("elapsed", elapsed, "fractions", fractions)
    if np.any(elapsed <= 0):
        raise MeasurementError("every elapsed time must follow the step")
    if np.any(fractions >= 1):
        raise MeasurementError(f"a share of {fractions.max():.3f} of the step is still to come, which no lag gives")
    if np.all(fractions <= 0):
        return 0.0

    # The squared misfit has one minimum in the time constant, so a bracketing search finds it
    def misfit(tau):
        return float(np.sum((np.exp(-elapsed / tau) - fractions) ** 2))

    low, high = 1e-3 * elapsed.min(), 1e2 * elapsed.max()
    for _ in range(200):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if misfit(first) < misfit(second):
            high = second
        else:
            low = first
    return float((low + high) / 2)


def exponential_time_constant(t, v, final, low, high):
    """Time constant of v settling towards final, fitted to log(final - v) while v is between low and high."""
    t = increasing("t", t, minimum=2)
    v = samples("v", v, minimum=2)
    same_length("t", t, "v", v)
    final, low, high = number("final", final), number("low", low), number("high", high)
    if not low < high < final:
        raise MeasurementError(f"need low < high < final, got {low:.4g}, {high:.4g}, {final:.4g}")

    inside = (v >= low) & (v <= high)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three samples between {low:.4g} and {high:.4g}")
    slope = np.polyfit(t[inside], np.log(final - v[inside]), 1)[0]
    if slope >= 0:
        raise MeasurementError("v does not approach its final value")
    return float(-1 / slope)


def stop_level(passes, lowest):
    """The lowest level at which a line still passed an edge, from (level, passed) probes at or below lowest.

    lowest is the lowest level that the line was timed at, which is returned when every probe
    failed. A failing probe must lie below every passing one, and at least one must fail, or
    the stop is not bracketed and this raises.
    """
    lowest = number("lowest", lowest)
    if isinstance(passes, (str, bytes)):
        raise MeasurementError(f"passes must be (level, passed) pairs, got {passes!r}")
    try:
        probes = sorted((number("probe level", level), passed) for level, passed in passes)
    except (TypeError, ValueError):
        raise MeasurementError(f"passes must be (level, passed) pairs, got {passes!r}") from None
    if any(not isinstance(passed, (bool, np.bool_)) for _, passed in probes):
        raise MeasurementError("every probe needs a passed flag of True or False")
    if any(level > lowest for level, _ in probes):
        raise MeasurementError(f"every probe must lie at or below the lowest timed level {lowest:.4f} V")
    failing = [level for level, passed in probes if not passed]
    passing = [level for level, passed in probes if passed]
    if not failing:
        raise MeasurementError("every probe passed an edge, so the stop is not bracketed")
    if passing and max(failing) > min(passing):
        raise MeasurementError(f"edges pass at some probe levels and not at higher ones: {probes}")
    return float(min(passing)) if passing else lowest
