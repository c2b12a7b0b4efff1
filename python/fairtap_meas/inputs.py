"""Input checks shared by the measurements."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A waveform or edge list that cannot give a trustworthy figure."""


def samples(name, values, minimum=1):
    """Return values as a 1-D float array of finite numbers with at least minimum entries."""
    if isinstance(values, (str, bytes)):
        raise MeasurementError(f"{name}: expected numbers, got text {values!r}")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name}: {array.size} values, need at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: contains nan or inf")
    return array


def increasing(name, values, minimum=1):
    """Return values as in samples(), also requiring them to be strictly increasing."""
    array = samples(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        position = int(np.argmax(np.diff(array) <= 0))
        raise MeasurementError(
            f"{name}: not strictly increasing at index {position + 1} "
            f"({array[position]:.6g} then {array[position + 1]:.6g})"
        )
    return array


def number(name, value):
    """Return value as a finite float."""
    if isinstance(value, (str, bytes, bool)) or value is None:
        raise MeasurementError(f"{name}: expected a number, got {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: expected a number, got {value!r}") from None
    if not math.isfinite(result):
        raise MeasurementError(f"{name}: {result} is not finite")
    return result


def positive(name, value):
    """Return value as a finite float above zero."""
    result = number(name, value)
    if result <= 0:
        raise MeasurementError(f"{name}: must be positive, got {result:.6g}")
    return result


def window(t0, t1):
    """Return the window limits as floats, requiring t0 < t1."""
    start = number("t0", t0)
    stop = number("t1", t1)
    if not start < stop:
        raise MeasurementError(f"window [{start:.6g}, {stop:.6g}] is empty or reversed")
    return start, stop


def same_length(first_name, first, second_name, second):
    """Require two arrays to have one entry per sample each."""
    if first.size != second.size:
        raise MeasurementError(
            f"{first_name} has {first.size} samples but {second_name} has {second.size}"
        )
