"""Stage delays of a short line probe and the zero of the detector's charge."""

import numpy as np

from .inputs import MeasurementError, increasing, positive, same_length, samples


class ZeroOutside(MeasurementError):
    """The charge does not change sign inside the swept offsets.

    estimate holds the straight-line zero of all points, for a wider or shifted sweep.
    """

    def __init__(self, message, estimate):
        super().__init__(message)
        self.estimate = estimate


def following_delays(starts, stops, limit):
    """For each start, the time to the first stop after it, which must come within limit."""
    starts = increasing("starts", starts)
    stops = increasing("stops", stops)
    limit = positive("limit", limit)

    delays = []
    for start in starts:
        later = stops[stops > start]
        if not later.size or later[0] - start >= limit:
            raise MeasurementError(f"no stop within {limit:.4g} s of the start at {start:.6g} s")
        delays.append(later[0] - start)
    return np.array(delays)


def charge_zero(offsets, charges, width, per_side=2):
    """Offset of zero charge, from a straight line through the points within width of it, and the slope there.

    A first fit over every point places the zero. The local fit then needs at least per_side
    points on each side and three in all, and the charge must change sign inside the swept
    offsets, or ZeroOutside is raised.
    """
    if per_side not in (1, 2):
        raise MeasurementError(f"per_side must be 1 or 2, got {per_side!r}")
    least = max(3, 2 * per_side)
    offsets = samples("offsets", offsets, minimum=least)
    charges = samples("charges", charges, minimum=least)
    same_length("offsets", offsets, "charges", charges)
    width = positive("width", width)
    if np.ptp(offsets) <= 0:
        raise MeasurementError("offsets do not vary")

    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasurementError(f"net charge does not rise with the offset (slope {slope:.4g} A)")
    estimate = -intercept / slope
    if not (np.any(charges < 0) and np.any(charges > 0)):
        raise ZeroOutside(f"charge keeps one sign over offsets {offsets.min():.4g} to {offsets.max():.4g} s, "
                          f"zero near {estimate:.4g} s", estimate)

    # Two passes, so that a curved characteristic does not pull the window off the zero
    zero = estimate
    for _ in range(2):
        near = np.abs(offsets - zero) <= width
        below, above = np.count_nonzero(near & (offsets < zero)), np.count_nonzero(near & (offsets > zero))
        if below < per_side or above < per_side or below + above < 3:
            raise ZeroOutside(f"zero near {zero:.4g} s has {below} points below and {above} above it within "
                              f"{width:.4g} s", zero)
        slope, intercept = np.polyfit(offsets[near], charges[near], 1)
        if slope <= 0:
            raise MeasurementError(f"net charge does not rise with the offset near {zero:.4g} s")
        zero = -intercept / slope
    if not offsets.min() < zero < offsets.max():
        raise ZeroOutside(f"zero at {zero:.4g} s lies outside the swept {offsets.min():.4g} to "
                          f"{offsets.max():.4g} s", zero)
    return float(zero), float(slope)
