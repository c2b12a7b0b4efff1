"""Loop gain from the decay of a phase error."""

import numpy as np

from .inputs import MeasurementError, number, samples


def loop_beta(errors, first, last, settled):
    """Per-cycle loop gain beta, where each cycle leaves (1 - beta) of the error, fitted over cycles first to last.

    The error is taken from its settled value, so a static phase error drops out.
    """
    errors = samples("errors", errors)
    settled = number("settled", settled)
    for name, value in (("first", first), ("last", last)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise MeasurementError(f"{name} must be a cycle index, got {value!r}")
    if not 0 <= first or last - first < 3:
        raise MeasurementError(f"cycle window {first} to {last} needs at least four cycles")
    if last >= errors.size:
        raise MeasurementError(f"cycle window {first} to {last} is not covered, errors exist for cycles 0 to {errors.size - 1}")

    # A decaying error keeps its side of the settled value; a loop with beta above 1 rings.
    left = errors[first : last + 1] - settled
    if np.any(left == 0) or not (np.all(left > 0) or np.all(left < 0)):
        raise MeasurementError(f"the error crosses its settled value inside cycles {first} to {last}, so no decay can be fitted")

    cycles = np.arange(left.size)
    slope = np.polyfit(cycles, np.log(np.abs(left)), 1)[0]
    return float(1 - np.exp(slope))
