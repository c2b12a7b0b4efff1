"""Edge times and the timing figures built from them."""

import numpy as np

from .inputs import MeasurementError, increasing, number, same_length, samples, window


def crossings(t, v, level, edge):
    """Times at which v crosses level on a 'rise' or 'fall' edge, interpolated linearly between samples."""
    t = increasing("t", t, minimum=2)
    v = samples("v", v, minimum=2)
    same_length("t", t, "v", v)
    level = number("level", level)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # A sample exactly at the level counts as high, so rises and falls always alternate.
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def largest_magnitude(values):
    """Largest absolute value in values."""
    values = samples("values", values)
    return float(np.max(np.abs(values)))


def cycle_errors(tap0_rises, tap16_rises):
    """Per-cycle phase error, tap 16's k-th rise minus tap 0's (k+1)-th rise, positive when tap 16 is late."""
    tap0 = increasing("tap0_rises", tap0_rises, minimum=2)
    tap16 = increasing("tap16_rises", tap16_rises, minimum=1)

    count = min(tap16.size, tap0.size - 1)
    errors = tap16[:count] - tap0[1 : count + 1]

    # Pairing is by index, so both lists must start on the same reference cycle. An error
    # beyond half a period means they do not, or the line is a whole period off.
    half_periods = np.diff(tap0)[:count] / 2
    wrong = np.flatnonzero(np.abs(errors) >= half_periods)
    if wrong.size:
        cycle = int(wrong[0])
        raise MeasurementError(
            f"cycle {cycle}: tap 16 is {errors[cycle]:.4g} s from tap 0's next rise, beyond half "
            "a period, so the edge lists are misaligned or the line is out of lock"
        )
    return errors


def lock_error(errors, first, last):
    """Largest phase error magnitude over cycles first to last inclusive."""
    errors = samples("errors", errors)
    for name, value in (("first", first), ("last", last)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise MeasurementError(f"{name} must be a cycle index, got {value!r}")
    if not 0 <= first <= last:
        raise MeasurementError(f"cycle window {first} to {last} is empty or negative")
    if last >= errors.size:
        raise MeasurementError(
            f"cycle window {first} to {last} is not covered, errors exist for cycles 0 to {errors.size - 1}"
        )
    return largest_magnitude(errors[first : last + 1])


def _covered(name, rises, t0, t1):
    if rises[0] > t0 or rises[-1] < t1:
        raise MeasurementError(
            f"{name} run from {rises[0]:.6g} to {rises[-1]:.6g} s and do not span the window "
            f"[{t0:.6g}, {t1:.6g}]"
        )


def duty_cycles(rises, falls, t0, t1):
    """Duty cycle in percent of every whole cycle, rise to next rise, that starts in [t0, t1)."""
    rises = increasing("rises", rises, minimum=2)
    falls = increasing("falls", falls)
    t0, t1 = window(t0, t1)
    _covered("rises", rises, t0, t1)

    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        if not t0 <= start < t1:
            continue
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasurementError(
                f"cycle starting at {start:.6g} s has {inside.size} falls, expected exactly one"
            )
        duties.append(100 * (inside[0] - start) / (stop - start))
    return np.array(duties)


def spacing_errors(rises_by_phase, ideal, t0, t1):
    """Signed errors of the spacings ph1-ph0, ph2-ph1, ph3-ph2 and next ph0-ph3 against ideal, for each ph0 rise in [t0, t1)."""
    if isinstance(rises_by_phase, (str, bytes)) or len(rises_by_phase) != 4:
        raise MeasurementError("rises_by_phase must hold four edge lists, ph0 to ph3")
    phases = [increasing(f"ph{index} rises", rises) for index, rises in enumerate(rises_by_phase)]
    ideal = number("ideal", ideal)
    if ideal <= 0:
        raise MeasurementError(f"ideal spacing must be positive, got {ideal}")
    t0, t1 = window(t0, t1)
    _covered("ph0 rises", phases[0], t0, t1)

    # Each ph0 cycle must hold exactly one rise of ph1, ph2 and ph3, in that order.
    # A wrong order (a line locked at three periods gives 0, 270, 180, 90) fails here.
    errors = []
    for start, stop in zip(phases[0][:-1], phases[0][1:]):
        if not t0 <= start < t1:
            continue
        edges = [start]
        for index in (1, 2, 3):
            rises = phases[index]
            inside = rises[(rises > start) & (rises < stop)]
            if inside.size != 1:
                raise MeasurementError(
                    f"ph0 cycle starting at {start:.6g} s holds {inside.size} ph{index} rises, expected one"
                )
            edges.append(inside[0])
        edges.append(stop)
        if np.any(np.diff(edges) <= 0):
            raise MeasurementError(f"ph0 cycle starting at {start:.6g} s has phases out of order")
        errors.extend(np.diff(edges) - ideal)
    return np.array(errors)
