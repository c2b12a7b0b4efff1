import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_meas import MeasurementError, detector_zero, power_law_level  # noqa: E402

ps = 1e-12
PERIOD = 8e-9
THRESHOLD = 0.67
EXPONENT = 1.2
LOCK = 1.0443
# about 37 aC a picosecond, the pump at typical in band 1
CURRENT = 37e-6


def line_delay(volts):
    """A starved line whose delay goes as (V - threshold)^-1.2 and is one period at LOCK."""
    return PERIOD * ((np.asarray(volts, dtype=float) - THRESHOLD) / (LOCK - THRESHOLD)) ** -EXPONENT


# Zero of the detector's charge

def test_detector_zero_known_answer():
    errors = np.array([-12, 28]) * ps
    zero, slope = detector_zero(errors, CURRENT * (errors - 8.5 * ps))
    assert zero == pytest.approx(8.5 * ps, abs=1e-3 * ps)
    assert slope == pytest.approx(CURRENT, rel=1e-9)


def test_detector_zero_either_order():
    errors = np.array([28, -12]) * ps
    zero, _ = detector_zero(errors, CURRENT * (errors + 4 * ps))
    assert zero == pytest.approx(-4 * ps, abs=1e-3 * ps)


def test_detector_zero_twice_the_charge_keeps_the_zero_and_doubles_the_slope():
    errors = np.array([-12, 28]) * ps
    zero, slope = detector_zero(errors, 2 * CURRENT * (errors - 8.5 * ps))
    assert zero == pytest.approx(8.5 * ps, abs=1e-3 * ps)
    assert slope == pytest.approx(2 * CURRENT, rel=1e-9)


def test_detector_zero_refuses_a_swapped_sign():
    errors = np.array([-12, 28]) * ps
    with pytest.raises(MeasurementError):
        detector_zero(errors, -CURRENT * (errors - 8.5 * ps))


@pytest.mark.parametrize("errors, charges", [
    ([1e-11], [1e-16]),
    ([1e-11, 1e-11], [1e-16, 2e-16]),
    ([1e-11, 2e-11], [1e-16]),
    ([1e-11, float("nan")], [1e-16, 2e-16]),
    ([1e-11, "late"], [1e-16, 2e-16]),
    ("1e-11 2e-11", [1e-16, 2e-16]),
    ([0.0, 1e-12], [1e-15, 1.001e-15]),
])
def test_detector_zero_garbled_input_fails(errors, charges):
    with pytest.raises(MeasurementError):
        detector_zero(errors, charges)


# Level of the held line at the target delay

def test_power_law_level_from_far_and_near_levels():
    levels = [0.963, 1.0412]
    level, exponent = power_law_level(levels, line_delay(levels), PERIOD, THRESHOLD)
    assert level == pytest.approx(LOCK, abs=1e-9)
    assert exponent == pytest.approx(EXPONENT, rel=1e-9)


def test_power_law_level_either_order_and_another_target():
    levels = [1.0412, 0.963]
    target = float(line_delay(1.046))
    assert power_law_level(levels, line_delay(levels), target, THRESHOLD)[0] == pytest.approx(1.046, abs=1e-9)


def test_power_law_level_moves_with_the_target():
    # 20 ps of target is about 0.8 mV here, and a swapped sign would move the other way
    levels = [0.963, 1.0412]
    later, _ = power_law_level(levels, line_delay(levels), PERIOD + 20 * ps, THRESHOLD)
    assert LOCK - 1.2e-3 < later < LOCK - 0.4e-3


def test_power_law_level_takes_the_curvature():
    # A straight line in vctrl through the same points misses by 0.73 mV, about 20 ps of delay
    levels = np.array([0.963, 1.0412])
    delays = line_delay(levels)
    straight = levels[0] + (PERIOD - delays[0]) * (levels[1] - levels[0]) / (delays[1] - delays[0])
    assert abs(straight - LOCK) > 0.5e-3
    assert power_law_level(levels, delays, PERIOD, THRESHOLD)[0] == pytest.approx(LOCK, abs=1e-9)


def test_power_law_level_close_levels_take_the_given_exponent():
    # 5 ps apart the fit is refused, and the given exponent is taken through the second level
    levels = [1.0441, 1.0443]
    delays = [PERIOD + 5 * ps, PERIOD]
    with pytest.raises(MeasurementError):
        power_law_level(levels, delays, PERIOD - 20 * ps, THRESHOLD, least_span=100 * ps)
    level, exponent = power_law_level(levels, line_delay(levels), float(line_delay(1.045)), THRESHOLD,
                                      exponent=EXPONENT, least_span=100 * ps)
    assert exponent == EXPONENT
    assert level == pytest.approx(1.045, abs=1e-9)
    steeper, _ = power_law_level(levels, line_delay(levels), float(line_delay(1.045)), THRESHOLD,
                                 exponent=2 * EXPONENT, least_span=100 * ps)
    assert LOCK < steeper < 1.045 - 0.2e-3


@pytest.mark.parametrize("levels, delays, target", [
    ([1.0], [8e-9], 8e-9),
    ([1.0, 1.0], [9e-9, 8e-9], 8e-9),
    ([1.0, 1.05], [8e-9, 9e-9], 8e-9),
    ([0.6, 1.05], [9e-9, 8e-9], 8e-9),
    ([1.0, 1.05], [9e-9, -8e-9], 8e-9),
    ([1.0, 1.05], [9e-9, 8e-9], 0.0),
    ([1.0, 1.05], [9e-9, 8e-9], "8e-9"),
    ([1.0, float("inf")], [9e-9, 8e-9], 8e-9),
    ([1.0, 1.001], [9e-9, 8.99e-9], 8e-9),
    ([1.0, 1.05], [9e-9, float("nan")], 8e-9),
])
def test_power_law_level_garbled_input_fails(levels, delays, target):
    with pytest.raises(MeasurementError):
        power_law_level(levels, delays, target, THRESHOLD)
