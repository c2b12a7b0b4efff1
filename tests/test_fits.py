import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_meas import (  # noqa: E402
    MeasurementError,
    exponential_time_constant,
    fit_delay,
    fitted_delay,
    fitted_gain,
    fitted_voltage,
    lag_time_constant,
    paired_delays,
    stop_level,
)

ns = 1e-9


# Edge pairs

def test_paired_delays_known():
    delays = paired_delays([1 * ns, 11 * ns], [5 * ns, 16 * ns], [0, 10 * ns], 9 * ns)
    assert delays == pytest.approx([4 * ns, 5 * ns], abs=1e-15)


def test_paired_delays_skips_earlier_arrival():
    # An arrival before its launch belongs to the previous edge and must not be taken
    delays = paired_delays([2 * ns], [1 * ns, 7 * ns], [0], 9 * ns)
    assert delays == pytest.approx([5 * ns], abs=1e-15)


def test_paired_delays_swapped_lists_fail():
    with pytest.raises(MeasurementError):
        paired_delays([5 * ns, 16 * ns], [1 * ns, 11 * ns], [4 * ns, 15 * ns], 0.5 * ns)


def test_paired_delays_missing_arrival_fails():
    with pytest.raises(MeasurementError):
        paired_delays([1 * ns, 11 * ns], [5 * ns], [0, 10 * ns], 9 * ns)


def test_paired_delays_two_launches_fail():
    with pytest.raises(MeasurementError):
        paired_delays([1 * ns, 2 * ns], [5 * ns], [0], 9 * ns)


def test_paired_delays_garbled_fails():
    with pytest.raises(MeasurementError):
        paired_delays("1 2", [5 * ns], [0], 9 * ns)
    with pytest.raises(MeasurementError):
        paired_delays([1 * ns, np.nan], [5 * ns], [0], 9 * ns)


# Delay curve

VOLTS = np.array([0.80, 0.88, 0.96, 1.04, 1.12, 1.20])
TRUE = (2e-10, 0.55, 2.5, 1e-9)


def curve(volts):
    scale, offset, alpha, floor = TRUE
    return scale * (volts - offset) ** -alpha + floor


def test_fit_delay_known_curve():
    parameters = fit_delay(VOLTS, curve(VOLTS))
    grid = np.linspace(0.8, 1.2, 41)
    assert fitted_delay(parameters, grid) == pytest.approx(curve(grid), rel=0.003)

    scale, offset, alpha, _ = TRUE
    gain = scale * alpha * (1.0 - offset) ** (-alpha - 1)
    assert fitted_gain(parameters, 1.0) == pytest.approx(gain, rel=0.02)


def test_fit_delay_order_free():
    forward = fit_delay(VOLTS, curve(VOLTS))
    backward = fit_delay(VOLTS[::-1], curve(VOLTS)[::-1])
    assert forward == pytest.approx(backward)


def test_fitted_voltage_inverts():
    parameters = fit_delay(VOLTS, curve(VOLTS))
    assert fitted_voltage(parameters, float(curve(np.array([0.93]))[0])) == pytest.approx(0.93, abs=1e-3)


def test_fitted_voltage_below_floor_fails():
    parameters = fit_delay(VOLTS, curve(VOLTS))
    with pytest.raises(MeasurementError):
        fitted_voltage(parameters, 0.5 * parameters[3])


def test_fit_delay_rising_delay_fails():
    with pytest.raises(MeasurementError):
        fit_delay(VOLTS, curve(VOLTS)[::-1])


def test_fit_delay_outlier_fails():
    delays = curve(VOLTS)
    delays[2] *= 1.06
    with pytest.raises(MeasurementError):
        fit_delay(VOLTS, delays)


def test_fit_delay_garbled_fails():
    with pytest.raises(MeasurementError):
        fit_delay(VOLTS[:4], curve(VOLTS[:4]))
    with pytest.raises(MeasurementError):
        fit_delay(VOLTS, list(curve(VOLTS)[:-1]) + ["x"])


# Lags

def test_lag_time_constant_known():
    elapsed = np.array([8, 16]) * ns
    assert lag_time_constant(elapsed, np.exp(-elapsed / (5 * ns))) == pytest.approx(5 * ns, rel=1e-3)
    assert lag_time_constant(elapsed, np.exp(-elapsed / (10 * ns))) == pytest.approx(10 * ns, rel=1e-3)


def test_lag_time_constant_settled_is_zero():
    assert lag_time_constant([8 * ns, 16 * ns], [-0.01, 0.0]) == 0.0


def test_lag_time_constant_overshoot_fails():
    with pytest.raises(MeasurementError):
        lag_time_constant([8 * ns, 16 * ns], [1.2, 0.5])


def test_lag_time_constant_garbled_fails():
    with pytest.raises(MeasurementError):
        lag_time_constant([8 * ns], [0.2, 0.1])
    with pytest.raises(MeasurementError):
        lag_time_constant([-1 * ns, 8 * ns], [0.5, 0.2])


def test_exponential_time_constant_known():
    t = np.linspace(0, 400 * ns, 801)
    v = 1.8 * (1 - np.exp(-t / (50 * ns)))
    assert exponential_time_constant(t, v, 1.8, 0.18, 1.62) == pytest.approx(50 * ns, rel=1e-3)


def test_exponential_time_constant_wrong_way_fails():
    t = np.linspace(0, 400 * ns, 801)
    v = 1.8 * np.exp(-t / (50 * ns))
    with pytest.raises(MeasurementError):
        exponential_time_constant(t, v, 1.8, 0.18, 1.62)


def test_exponential_time_constant_garbled_fails():
    with pytest.raises(MeasurementError):
        exponential_time_constant([0, 1, 1], [0, 1, 2], 1.8, 0.18, 1.62)
    with pytest.raises(MeasurementError):
        exponential_time_constant([0, 1, 2], [0, 1, 2], 1.8, 1.62, 0.18)


# Stop of the line

def test_stop_level_bracketed():
    assert stop_level([(0.83, True), (0.805, False)], 0.855) == pytest.approx(0.83)
    assert stop_level([(0.805, False), (0.83, True)], 0.855) == pytest.approx(0.83)


def test_stop_level_first_probe_fails():
    assert stop_level([(0.83, False), (0.805, False)], 0.855) == pytest.approx(0.855)


def test_stop_level_unbracketed_fails():
    with pytest.raises(MeasurementError):
        stop_level([(0.83, True), (0.805, True)], 0.855)


def test_stop_level_out_of_order_fails():
    with pytest.raises(MeasurementError):
        stop_level([(0.83, False), (0.805, True)], 0.855)


def test_stop_level_garbled_fails():
    with pytest.raises(MeasurementError):
        stop_level("0.83 yes", 0.855)
    with pytest.raises(MeasurementError):
        stop_level([(0.83, "yes"), (0.805, False)], 0.855)
    with pytest.raises(MeasurementError):
        stop_level([(0.86, False)], 0.855)


def test_stop_level_probe_at_lowest():
    assert stop_level([(0.855, True), (0.83, False)], 0.855) == pytest.approx(0.855)
