"""Lock point of the loop from the line and detector with vctrl held by the bench."""

import numpy as np

from .inputs import MeasurementError, number, positive, samples, same_length


def detector_zero(errors, charges):
    """Tap 16 error at which the pump's charge per cycle crosses zero, and the charge per second of error.

    The charge is taken on the straight line through two or more (error, charge) points, and
    must rise as tap 16 comes later, because a late tap 16 pumps vctrl up.
    """
    errors = samples("errors", errors, minimum=2)
    charges = samples("charges", charges, minimum=2)
    same_length("errors", errors, "charges", charges)
    span = np.ptp(errors)
    if span <= 0:
        raise MeasurementError("the errors do not vary")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope <= 0:
        raise MeasurementError(f"the charge does not rise as tap 16 comes later (slope {slope:.4g} A)")
    zero = -intercept / slope
    if not errors.min() - 2 * span <= zero <= errors.max() + 2 * span:
        raise MeasurementError(f"the charge crosses zero at {zero:.4g} s, far outside the errors {errors.tolist()}")
    return float(zero), float(slope)


def power_law_level(levels, delays, target, threshold, exponent=None, least_span=0.0):
    """Control voltage at which the line delay reaches target, and the exponent of the law used.

    The delay is taken as (V - threshold) to a negative power, the law of a starved stage. The
    power is fitted through both held levels, unless their delays lie closer than least_span,
    where the fit would be ill-conditioned and the given exponent is taken through the last
    level instead. The level may be extrapolated by at most twice the spacing of the levels.
    """
    levels = samples("levels", levels, minimum=2)
    delays = samples("delays", delays, minimum=2)
    same_length("levels", levels, "delays", delays)
    if levels.size != 2:
        raise MeasurementError(f"expected two held levels, got {levels.size}")
    target = positive("target", target)
    threshold = number("threshold", threshold)
    least_span = number("least_span", least_span)
    if np.any(levels <= threshold):
        raise MeasurementError(f"levels {levels.tolist()} must all lie above the threshold {threshold:.4g} V")
    if np.any(delays <= 0):
        raise MeasurementError(f"delays {delays.tolist()} must be positive")
    if levels[0] == levels[1]:
        raise MeasurementError(f"the two held levels are equal ({levels[0]:.6g} V)")

    overdrive = np.log(levels - threshold)
    if abs(delays[1] - delays[0]) >= least_span:
        exponent = -(np.log(delays[1]) - np.log(delays[0])) / (overdrive[1] - overdrive[0])
        if exponent <= 0:
            raise MeasurementError(f"the delay does not fall as vctrl rises ({delays.tolist()} s at {levels.tolist()} V)")
        span = abs(levels[1] - levels[0])
    elif exponent is None:
        raise MeasurementError(f"the delays {delays.tolist()} s lie too close for a fit, and no exponent is given")
    else:
        exponent = positive("exponent", exponent)
        span = abs(np.log(delays[1] / target)) / exponent * (levels[1] - threshold)
    level = threshold + np.exp(overdrive[1] + (np.log(delays[1]) - np.log(target)) / exponent)
    if not levels.min() - 2 * span <= level <= levels.max() + 2 * span:
        raise MeasurementError(f"the delay reaches {target:.4g} s at {level:.4g} V, far outside the levels")
    return float(level), float(exponent)
