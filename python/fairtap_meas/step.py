"""Response of the loop to a reference phase step, and its comparison with the model."""

import numpy as np

from .inputs import MeasurementError, number, positive, samples


def _cycles(errors, first, last):
    errors = samples("errors", errors)
    for name, value in (("first", first), ("last", last)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise MeasurementError(f"{name} must be a cycle index, got {value!r}")
    if not 0 <= first or last - first < 3:
        raise MeasurementError(f"cycle window {first} to {last} needs at least four cycles")
    if last >= errors.size:
        raise MeasurementError(f"cycle window {first} to {last} is not covered, errors exist for cycles 0 to {errors.size - 1}")
    return errors


def step_response(errors, settled, step_cycle, last, step):
    """Error of cycles step_cycle to last from its settled value, after checking that the step lands on step_cycle.

    A reference that arrives late by step makes tap 16 read early by step on the first cycle,
    so the error there must sit between half and one and a half steps below the settled value,
    and the cycle before must not.
    """
    errors = _cycles(errors, step_cycle, last)
    settled = number("settled", settled)
    step = positive("step", step)
    if step_cycle < 1:
        raise MeasurementError("the cycle before the step must be on record")

    left = errors - settled
    if not -1.5 * step < left[step_cycle] < -0.5 * step:
        raise MeasurementError(f"cycle {step_cycle} reads {left[step_cycle]:.4g} s from settled, not a step of -{step:.4g} s")
    if left[step_cycle - 1] < -0.5 * step:
        raise MeasurementError(f"cycle {step_cycle - 1} already reads {left[step_cycle - 1]:.4g} s, so the step is a cycle early")
    return left[step_cycle : last + 1]


def step_beta(response, step):
    """Per-cycle loop gain of a first-order loop, fitted by least squares to its response to a reference step.

    The response starts on the step cycle, where tap 16 reads early by the step. The line follows
    the reference from the next edge on, so what is left is the pump's correction for that one
    cycle: tap 16 reads late by beta*step on the next cycle, and each cycle after leaves (1 - beta)
    of it. The fit is bounded to 0 to 1, so a dead pump or a correction of the wrong sign gives 0.
    """
    response = samples("response", response, minimum=4)
    step = positive("step", step)
    later = response[1:]
    cycles = np.arange(later.size)

    def residual(beta):
        return float(np.sum((later - beta * step * (1 - beta) ** cycles) ** 2))

    # Coarse grid, then golden-section refinement in the best cell
    grid = np.linspace(0.0, 1.0, 201)
    best = int(np.argmin([residual(beta) for beta in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
        if residual(inner_low) < residual(inner_high):
            high = inner_high
        else:
            low = inner_low
    return float((low + high) / 2)


def step_agreement(response, reference, step):
    """Largest difference between two step responses, cycle by cycle, as a percentage of the step."""
    response = samples("response", response, minimum=4)
    reference = samples("reference", reference, minimum=4)
    if response.size != reference.size:
        raise MeasurementError(f"responses cover {response.size} and {reference.size} cycles")
    step = positive("step", step)
    return float(100 * np.max(np.abs(response - reference)) / step)
