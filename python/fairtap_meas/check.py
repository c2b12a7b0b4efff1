"""Figures of the short transistor run that starts in lock."""

import numpy as np

from .inputs import MeasurementError, increasing, number, positive, samples


def edges_per_cycle(boundaries, rises):
    """Number of rises in each interval [boundary k, boundary k+1)."""
    boundaries = increasing("boundaries", boundaries, minimum=2)
    rises = increasing("rises", rises, minimum=0)
    positions = np.searchsorted(rises, boundaries, side="left")
    return np.diff(positions).astype(int)


def lane_boundaries(tap0_rises, lane_rises, period, first):
    """Cycle boundaries in a lane's own time, from tap 0 rise first onward.

    Each boundary sits an eighth of a period before a lane rise, which is half an output
    period. The rise taken is the lane's first at or after tap 0 rise first. It may belong to
    the cycle before when the lane lags tap 0 by more than an output period, but a cycle of
    four evenly spaced rises is counted whole whichever rise it starts on.
    """
    tap0 = increasing("tap0_rises", tap0_rises, minimum=2)
    lane = increasing("lane_rises", lane_rises, minimum=1)
    if isinstance(first, bool) or not isinstance(first, (int, np.integer)) or not 0 <= first < tap0.size - 1:
        raise MeasurementError(f"first must index a tap 0 rise with one after it, got {first!r}")
    later = lane[lane >= tap0[first]]
    if not later.size:
        raise MeasurementError(f"lane has no rise after tap 0 rise {first}")
    latency = later[0] - tap0[first]
    if latency >= period:
        raise MeasurementError(f"lane's first rise comes {latency:.4g} s after tap 0, beyond a period")
    return tap0[first:] + latency - period / 8


def correction(errors, vctrl):
    """1 when the phase error shrinks from first to last cycle and vctrl moved the way that shrinks it, else 0.

    A late tap 16 (positive error) needs a shorter line, so vctrl must rise.
    """
    errors = samples("errors", errors, minimum=2)
    vctrl = samples("vctrl", vctrl, minimum=2)
    if errors[0] == 0:
        raise MeasurementError("the first cycle has no error to correct")
    shrinks = abs(errors[-1]) < abs(errors[0])
    right_way = np.sign(vctrl[-1] - vctrl[0]) == np.sign(errors[0])
    return int(shrinks and right_way)


def steered_level(volts, error, target, gain):
    """vctrl that moves a held line from error to target, at a delay gain in s/V (positive, delay falling).

    A late tap 16 (error above target) needs a shorter line, so vctrl goes up.
    """
    volts = number("volts", volts)
    error = number("error", error)
    target = number("target", target)
    gain = positive("gain", gain)
    return volts + (error - target) / gain


def start_error(errors, cycle, target):
    """Distance of one cycle's phase error from the error the run was started for."""
    errors = samples("errors", errors)
    if isinstance(cycle, bool) or not isinstance(cycle, (int, np.integer)) or not 0 <= cycle < errors.size:
        raise MeasurementError(f"cycle must index one of {errors.size} errors, got {cycle!r}")
    return abs(float(errors[cycle]) - number("target", target))
