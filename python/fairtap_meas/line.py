"""Delay line figures: tap delays, lock voltage, band choice and lane timing."""

import numpy as np

from .edges import crossings, duty_cycles
from .inputs import MeasurementError, increasing, number, positive, same_length, samples, window


class NotBracketed(MeasurementError):
    """No pair of neighbouring points brackets the period."""


def edge_delays(tap0_rises, tap16_rises, period):
    """Delay from each tap 0 rise to the tap 16 rise it launched, taken half to one and a half periods later."""
    tap0 = increasing("tap0_rises", tap0_rises)
    tap16 = increasing("tap16_rises", tap16_rises)
    period = positive("period", period)

    delays = []
    for rise in tap0:
        arrivals = tap16[(tap16 > rise + period / 2) & (tap16 < rise + 1.5 * period)]
        if arrivals.size != 1:
            raise MeasurementError(f"tap 0 rise at {rise:.6g} s has {arrivals.size} tap 16 rises a period later")
        delays.append(arrivals[0] - rise)
    return np.array(delays)


def _curve(vctrl, delays, minimum):
    """A delay curve's points in order of rising vctrl."""
    vctrl = samples("vctrl", vctrl, minimum=minimum)
    delays = samples("delays", delays, minimum=minimum)
    same_length("vctrl", vctrl, "delays", delays)
    order = np.argsort(vctrl)
    vctrl, delays = vctrl[order], delays[order]
    if np.any(np.diff(vctrl) <= 0):
        raise MeasurementError("vctrl repeats a value")
    return vctrl, delays


def fitted_lock_voltage(vctrl, delays, period):
    """vctrl at which the delay equals the period, and the delay gain there (s/V, positive).

    The log of the delay is fitted by a parabola through the three points nearest the period.
    The answer may lie up to one point spacing outside them.
    """
    vctrl, delays = _curve(vctrl, delays, 2)
    period = positive("period", period)
    if np.any(np.diff(delays) >= 0) or np.any(delays <= 0):
        raise MeasurementError("delay does not fall as vctrl rises")

    error = np.log(delays) - np.log(period)
    nearest = np.sort(np.argsort(np.abs(error))[:3])
    points, values = vctrl[nearest], error[nearest]
    fit = np.polyfit(points, values, points.size - 1)
    roots = np.roots(fit)
    roots = roots[np.isreal(roots)].real
    spacing = np.max(np.diff(points))
    roots = roots[(roots > points[0] - spacing) & (roots < points[-1] + spacing)]
    if roots.size == 0:
        raise MeasurementError(f"no vctrl near {points[0]:.4f} to {points[-1]:.4f} V gives {period:.4g} s")

    # A parabola can cross twice in range, so we take the root nearest the best point
    lock = roots[np.argmin(np.abs(roots - points[np.argmin(np.abs(values))]))]
    gain = -np.polyval(np.polyder(fit), lock) * period
    return float(lock), float(gain)


def fitted_delay_at(vctrl, delays, level):
    """Delay at vctrl = level, from a parabola in the log of the delay through the three points nearest it.

    level must lie inside the points' span.
    """
    vctrl, delays = _curve(vctrl, delays, 3)
    level = number("level", level)
    if np.any(delays <= 0):
        raise MeasurementError("delays must be positive")
    if not vctrl[0] <= level <= vctrl[-1]:
        raise MeasurementError(f"{level:.4f} V lies outside {vctrl[0]:.4f} to {vctrl[-1]:.4f} V")

    nearest = np.sort(np.argsort(np.abs(vctrl - level))[:3])
    fit = np.polyfit(vctrl[nearest], np.log(delays[nearest]), 2)
    return float(np.exp(np.polyval(fit, level)))


def search_gaps(bands, low, high):
    """Parts of the reference range from low to high (Hz) where the band search finds no band.

    bands lists each band's delay at the guard and at Vhi, in the order the search tries them.
    The search takes the first band whose lock point lies at or above the guard, which is the
    first whose delay at the guard reaches the period, and that band holds the period only if
    its delay at Vhi is no longer. Returns (from, to) pairs in Hz, lowest first.
    """
    low, high = positive("low", low), positive("high", high)
    if not low < high:
        raise MeasurementError(f"reference range {low:.6g} to {high:.6g} Hz is empty or reversed")
    if isinstance(bands, (str, bytes)) or not hasattr(bands, "__len__") or not len(bands):
        raise MeasurementError(f"bands must list (delay at the guard, delay at Vhi) pairs, got {bands!r}")

    shortest, longest = 1 / high, 1 / low
    gaps, start = [], shortest
    for band, pair in enumerate(bands):
        at_guard, at_vhi = _two(pair, f"band {band}: expected (delay at the guard, delay at Vhi)")
        at_guard = positive(f"band {band} delay at the guard", at_guard)
        at_vhi = positive(f"band {band} delay at Vhi", at_vhi)
        if not at_vhi < at_guard:
            raise MeasurementError(f"band {band}: delay at Vhi {at_vhi:.4g} s is not below {at_guard:.4g} s "
                                   "at the guard")
        end = min(at_guard, longest)
        if end > start:
            # Periods from start to end fall to this band; those under its delay at Vhi are lost
            if at_vhi > start:
                gaps.append((start, min(at_vhi, end)))
            start = end
    if start < longest:
        gaps.append((start, longest))
    return sorted((1 / late, 1 / early) for early, late in gaps)


def lock_voltage(volts, delays, period):
    """vctrl at which the delay equals the period, by interpolation inside the first bracketing pair.

    Delay falls as vctrl rises. Raises NotBracketed when no neighbouring pair brackets the period.
    """
    volts = increasing("volts", volts, minimum=2)
    delays = samples("delays", delays, minimum=2)
    same_length("volts", volts, "delays", delays)
    period = positive("period", period)

    for index in range(volts.size - 1):
        (v0, v1), (d0, d1) = volts[index:index + 2], delays[index:index + 2]
        if d0 >= period >= d1:
            if d0 == d1:
                raise MeasurementError(f"delay is flat at the period between {v0:.4f} and {v1:.4f} V")
            return float(v0 + (d0 - period) * (v1 - v0) / (d0 - d1))
    raise NotBracketed(f"no neighbouring points bracket {period:.4g} s, delays {delays.min():.4g} "
                       f"to {delays.max():.4g} s")


def _two(value, what):
    """The two members of value, which must be a pair."""
    if isinstance(value, (str, bytes)):
        raise MeasurementError(f"{what}, got {value!r}")
    try:
        first, second = value
    except (TypeError, ValueError):
        raise MeasurementError(f"{what}, got {value!r}") from None
    return first, second


def _levels(levels):
    low, high = _two(levels, "levels must be (Vlo, Vhi)")
    low, high = number("Vlo", low), number("Vhi", high)
    if not low < high:
        raise MeasurementError(f"Vlo {low:.4f} V is not below Vhi {high:.4f} V")
    return low, high


def _band_delays(band, pair):
    slow, fast = _two(pair, f"band {band}: expected (delay at Vlo, delay at Vhi)")
    slow = positive(f"band {band} delay at Vlo", slow)
    fast = positive(f"band {band} delay at Vhi", fast)
    if not fast < slow:
        raise MeasurementError(f"band {band}: delay does not fall from Vlo to Vhi ({slow:.4g} to {fast:.4g} s)")
    return slow, fast


def choose_band(levels, table, period):
    """The band whose lock point lies nearest the middle of the window, as the band search would pick.

    levels is (Vlo, Vhi) and table maps each band to its delays at Vlo and Vhi. Inside a band
    the starve current, and so the inverse of the delay, is taken as linear in vctrl.
    """
    low, high = _levels(levels)
    period = positive("period", period)
    if not hasattr(table, "items") or not table:
        raise MeasurementError(f"table must map bands to their delays, got {table!r}")

    choices = []
    for band, pair in table.items():
        slow, fast = _band_delays(band, pair)
        if fast <= period <= slow:
            share = (1 / period - 1 / slow) / (1 / fast - 1 / slow)
            volts = low + share * (high - low)
            choices.append((abs(share - 0.5), band, volts))
    if not choices:
        raise MeasurementError(f"no band covers {period * 1e9:.3f} ns between Vlo and Vhi; delays {table}")
    _, band, volts = min(choices)
    return band, float(volts)


def lane_window(rises, start, end, period):
    """The window [start, end) of tap 0 moved to a lane by that lane's own delay.

    The last output cycle of each phase ends on the stepped edge, so the window stops
    half an output period before it.
    """
    rises = increasing("rises", rises, minimum=0)
    start, end = window(start, end)
    period = positive("period", period)

    later = rises[rises >= start]
    if not later.size:
        raise MeasurementError(f"lane has no rising edge after {start:.4g} s")
    delay = later[0] - start
    begin, finish = start + delay, end + delay - period / 4 - period / 8
    if not begin < finish:
        raise MeasurementError(f"lane window [{begin:.4g}, {finish:.4g}] s is empty")
    return float(begin), float(finish)


def lane_duties(time, wave, level, start, end, period):
    """Duty cycles in percent of one output's cycles over tap 0 times start to end, moved to it by its own delay."""
    rises, falls = crossings(time, wave, level, "rise"), crossings(time, wave, level, "fall")
    begin, finish = lane_window(rises, start, end, period)
    return duty_cycles(rises, falls, begin, finish)
