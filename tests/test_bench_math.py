import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_meas import (  # noqa: E402
    MeasurementError,
    NotBracketed,
    choose_band,
    cycle_charges,
    cycle_offsets,
    edge_delays,
    fitted_lock_voltage,
    lane_duties,
    lane_window,
    lock_voltage,
    static_phase_error,
)
from test_meas import PERIOD, approx_ps, approx_rel, ns, ps  # noqa: E402

uA = 1e-6
fC = 1e-15

TAP0 = 1 * ns + PERIOD * np.arange(6)


# tap 0 to tap 16 delay

DELAYS = np.array([8.2, 7.9, 8.05, 8.4]) * ns


def launched(delays=DELAYS):
    # The first tap 16 rise belongs to an edge before the record
    return np.sort(np.append(TAP0[:delays.size] + delays, TAP0[0] + 0.1 * ns))


def test_edge_delays_known_delays():
    assert edge_delays(TAP0[:4], launched(), PERIOD) == approx_ps(DELAYS)


def test_edge_delays_swapped_lists_differ():
    assert edge_delays(TAP0[:4] + DELAYS, TAP0, PERIOD) == approx_ps(2 * PERIOD - DELAYS)


@pytest.mark.parametrize(
    "tap0, tap16, period",
    [
        (TAP0[:4], np.delete(launched(), 2), PERIOD),
        (TAP0[:4], np.sort(np.append(launched(), TAP0[1] + 7.0 * ns)), PERIOD),
        (TAP0[:4], TAP0[:4] + 0.4 * PERIOD, PERIOD),
        (TAP0[:4], launched(), 0.0),
        (TAP0[:4], launched(), -PERIOD),
        (TAP0[:4][::-1], launched(), PERIOD),
        (TAP0[:4], [], PERIOD),
        (TAP0[:4], np.append(launched()[:-1], np.nan), PERIOD),
        (TAP0[:4], launched(), "8n"),
    ],
    ids=["missing arrival", "two arrivals", "arrival too early", "zero period", "negative period", "unsorted",
         "no tap 16", "nan", "text period"],
)
def test_edge_delays_rejects(tap0, tap16, period):
    with pytest.raises(MeasurementError):
        edge_delays(tap0, tap16, period)


# lock voltage, fitted

GRID = np.linspace(0.6, 1.1, 6)
SLOPE = 2.5


def log_delay(vctrl, lock, curvature):
    return PERIOD * np.exp(-SLOPE * (vctrl - lock) + curvature * (vctrl - lock) ** 2)


def test_fitted_lock_voltage_exponential_line():
    lock, gain = fitted_lock_voltage(GRID, log_delay(GRID, 0.83, 0.0), PERIOD)
    assert lock == pytest.approx(0.83, abs=1e-9)
    assert gain == approx_rel(SLOPE * PERIOD)


@pytest.mark.parametrize("lock", [0.64, 1.04], ids=["near Vlo", "near Vhi"])
@pytest.mark.parametrize("curvature", [1.5, -1.5], ids=["bowed up", "bowed down"])
def test_fitted_lock_voltage_uses_three_nearest_points(lock, curvature):
    # Far points are pulled off the curve, so any wider fit misses the lock point
    delays = log_delay(GRID, lock, curvature)
    delays = np.where(GRID < lock - 0.2, 1.3 * delays, np.where(GRID > lock + 0.2, 0.7 * delays, delays))

    found, gain = fitted_lock_voltage(GRID, delays, PERIOD)
    assert found == pytest.approx(lock, abs=1e-9)
    assert gain == pytest.approx(SLOPE * PERIOD, rel=1e-6)

    assert fitted_lock_voltage(GRID[::-1], delays[::-1], PERIOD) == pytest.approx((found, gain), rel=1e-12)


# Three points on a parabola in x = (vctrl - 0.6) / 0.1, each with a second root in range
# on opposite sides, so the root nearest the middle point must be taken.
@pytest.mark.parametrize(
    "values, a, b",
    [([0.5, -0.1, -0.2], 0.25, -0.85), ([0.2, 0.1, -0.5], -0.25, 0.15)],
    ids=["far root above", "far root below"],
)
def test_fitted_lock_voltage_picks_nearer_root(values, a, b):
    c = values[0]
    x = (-b - np.sqrt(b * b - 4 * a * c)) / (2 * a)
    vctrl = 0.6 + 0.1 * np.arange(3)

    lock, gain = fitted_lock_voltage(vctrl, PERIOD * np.exp(values), PERIOD)
    assert lock == pytest.approx(0.6 + 0.1 * x, abs=1e-9)
    assert gain == pytest.approx(-(2 * a * x + b) / 0.1 * PERIOD, rel=1e-9)


@pytest.mark.parametrize(
    "vctrl, delays, period",
    [
        (GRID, log_delay(GRID, 0.83, 0.0)[::-1], PERIOD),
        (GRID, log_delay(GRID, 2.0, 0.0), PERIOD),
        ([0.7, 0.7, 0.8], [9 * ns, 8.5 * ns, 7 * ns], PERIOD),
        (GRID[:1], [8 * ns], PERIOD),
        (GRID, log_delay(GRID, 0.83, 0.0)[:-1], PERIOD),
        (GRID, np.where(GRID > 1, np.nan, log_delay(GRID, 0.83, 0.0)), PERIOD),
        (GRID, -log_delay(GRID, 0.83, 0.0), PERIOD),
        (GRID, log_delay(GRID, 0.83, 0.0), 0.0),
        ("0.6 0.7", [9 * ns, 7 * ns], PERIOD),
    ],
    ids=["delay rises", "period out of reach", "repeated vctrl", "one point", "length", "nan",
         "negative delay", "zero period", "text"],
)
def test_fitted_lock_voltage_rejects(vctrl, delays, period):
    with pytest.raises(MeasurementError):
        fitted_lock_voltage(vctrl, delays, period)


# lock voltage, interpolated

VOLTS = [0.800, 0.815, 0.830]
REFINED = [8.30 * ns, 8.05 * ns, 7.85 * ns]


@pytest.mark.parametrize(
    "period, expected",
    [(8.0 * ns, 0.81875), (8.2 * ns, 0.806), (8.05 * ns, 0.815)],
    ids=["upper pair", "lower pair", "on a point"],
)
def test_lock_voltage_interpolates(period, expected):
    assert lock_voltage(VOLTS, REFINED, period) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("period", [9 * ns, 7 * ns], ids=["all faster", "all slower"])
def test_lock_voltage_not_bracketed(period):
    with pytest.raises(NotBracketed):
        lock_voltage(VOLTS, REFINED, period)


@pytest.mark.parametrize(
    "volts, delays, period",
    [
        (VOLTS[::-1], REFINED, 8 * ns),
        (VOLTS, REFINED[:2], 8 * ns),
        (VOLTS, [8.3 * ns, np.nan, 7.85 * ns], 8 * ns),
        (VOLTS[:1], REFINED[:1], 8 * ns),
        (VOLTS, REFINED, -8 * ns),
        (VOLTS, [8 * ns, 8 * ns, 7.85 * ns], 8 * ns),
        (VOLTS, "8.3 8.05 7.85", 8 * ns),
    ],
    ids=["volts fall", "length", "nan", "one point", "negative period", "flat at the period", "text"],
)
def test_lock_voltage_rejects(volts, delays, period):
    # Garbled input must not pass for an unbracketed one, which the refine step retries
    with pytest.raises(MeasurementError) as raised:
        lock_voltage(volts, delays, period)
    assert not isinstance(raised.value, NotBracketed)


# band choice

LEVELS = (0.6, 1.2)
QUARTER = (10 * ns, 5 * ns)  # lock at a quarter of the window, 0.75 V
TWO_THIRDS = (16 * ns, 6.4 * ns)  # lock at two thirds, 1.0 V
TOO_SLOW = (20 * ns, 12 * ns)
TOO_FAST = (7 * ns, 4 * ns)


def test_choose_band_single_band_inverse_delay():
    # Linear in delay rather than in its inverse would give 0.84 V
    band, volts = choose_band(LEVELS, {2: QUARTER}, PERIOD)
    assert band == 2
    assert volts == pytest.approx(0.75, abs=1e-12)


@pytest.mark.parametrize(
    "table, expected",
    [
        ({0: QUARTER, 1: TWO_THIRDS, 2: TOO_SLOW, 3: TOO_FAST}, 1),
        ({0: TWO_THIRDS, 1: QUARTER, 2: TOO_SLOW, 3: TOO_FAST}, 0),
        ({0: TOO_FAST, 1: TOO_SLOW, 2: QUARTER, 3: TWO_THIRDS}, 3),
    ],
    ids=["nearest last", "nearest first", "uncovered bands first"],
)
def test_choose_band_nearest_window_middle(table, expected):
    band, volts = choose_band(LEVELS, table, PERIOD)
    assert band == expected
    assert volts == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize(
    "levels, table, period",
    [
        (LEVELS, {0: TOO_SLOW, 1: TOO_FAST}, PERIOD),
        (LEVELS, {}, PERIOD),
        ((1.2, 0.6), {0: QUARTER}, PERIOD),
        ((0.6,), {0: QUARTER}, PERIOD),
        ("0.6 1.2", {0: QUARTER}, PERIOD),
        (LEVELS, {0: QUARTER[::-1]}, PERIOD),
        (LEVELS, {0: (np.nan, 5 * ns)}, PERIOD),
        (LEVELS, {0: (10 * ns, -5 * ns)}, PERIOD),
        (LEVELS, {0: (10 * ns, 5 * ns, 4 * ns)}, PERIOD),
        (LEVELS, [QUARTER], PERIOD),
        (LEVELS, {0: QUARTER}, 0.0),
    ],
    ids=["no band covers", "empty table", "levels reversed", "one level", "text levels", "delay rises",
         "nan delay", "negative delay", "three delays", "list table", "zero period"],
)
def test_choose_band_rejects(levels, table, period):
    with pytest.raises(MeasurementError):
        choose_band(levels, table, period)


# lane window

LANE = np.array([0.5, 2.7, 4.7, 6.7, 8.7]) * ns


@pytest.mark.parametrize(
    "start, expected",
    [(2.0 * ns, (2.7 * ns, 63.7 * ns)), (2.7 * ns, (2.7 * ns, 63.7 * ns)), (0.2 * ns, (0.5 * ns, 61.5 * ns))],
    ids=["lane later", "rise on start", "first rise"],
)
def test_lane_window_shift(start, expected):
    # The end moves by the same lane delay, less three eighths of a reference period
    assert lane_window(LANE, start, start + 64 * ns, PERIOD) == approx_ps(expected)


@pytest.mark.parametrize(
    "rises, start, end, period",
    [
        (LANE, 9 * ns, 70 * ns, PERIOD),
        ([], 2 * ns, 66 * ns, PERIOD),
        (LANE, 66 * ns, 2 * ns, PERIOD),
        (LANE, 2 * ns, 4 * ns, PERIOD),
        (LANE[::-1], 2 * ns, 66 * ns, PERIOD),
        (np.append(LANE, np.nan), 2 * ns, 66 * ns, PERIOD),
        (LANE, 2 * ns, 66 * ns, 0.0),
        (LANE, None, 66 * ns, PERIOD),
    ],
    ids=["no rise after start", "no rises", "reversed window", "window collapses", "unsorted", "nan",
         "zero period", "no start"],
)
def test_lane_window_rejects(rises, start, end, period):
    with pytest.raises(MeasurementError):
        lane_window(rises, start, end, period)


# offset per cycle

OFFSETS = np.array([30, -15, 5, 0]) * ps


def tap16_near(offsets=OFFSETS):
    # Cycle 0 also has a tap 16 rise, late but inside its own half period
    return np.sort(np.append(TAP0[1:5] + offsets, TAP0[0] + 3 * ns))


def test_cycle_offsets_known_offsets():
    assert cycle_offsets(TAP0, tap16_near(), [1, 2, 3, 4]) == approx_ps(OFFSETS)
    assert cycle_offsets(TAP0, tap16_near(), [4, 2]) == approx_ps(OFFSETS[[3, 1]])


def test_cycle_offsets_sign():
    assert cycle_offsets(TAP0, tap16_near(-OFFSETS), [1, 2, 3, 4]) == approx_ps(-OFFSETS)


@pytest.mark.parametrize(
    "tap0, tap16, cycles",
    [
        (TAP0, tap16_near(), [0, 1]),
        (TAP0, tap16_near(), [5]),
        (TAP0, np.sort(np.append(tap16_near(), TAP0[2] + 3.9 * ns)), [2]),
        (TAP0, np.delete(tap16_near(), 2), [2]),
        (TAP0, tap16_near(), []),
        (TAP0, tap16_near(), [1.0]),
        (TAP0, tap16_near(), [True]),
        (TAP0, tap16_near(), "12"),
        (TAP0, np.append(tap16_near(), np.nan), [1]),
        (TAP0[::-1], tap16_near(), [1]),
        (TAP0[:2], tap16_near(), [1]),
    ],
    ids=["first cycle", "last cycle", "two tap 16 rises", "no tap 16 rise", "no cycles", "float index",
         "bool index", "text cycles", "nan", "unsorted", "two tap 0 rises"],
)
def test_cycle_offsets_rejects(tap0, tap16, cycles):
    with pytest.raises(MeasurementError):
        cycle_offsets(tap0, tap16, cycles)


# charge per cycle

CHARGE_T = np.linspace(0.0, 48 * ns, 961)


def triangles(*pulses):
    """Current of triangular pulses, each (centre, peak) 1 ns wide, so each carries peak * 0.5 ns."""
    current = np.zeros_like(CHARGE_T)
    for centre, peak in pulses:
        current += np.interp(CHARGE_T, [centre - 0.5 * ns, centre, centre + 0.5 * ns], [0.0, peak, 0.0])
    return current


# Cycles run from midway to midway between tap 0 rises (at 5, 13, 21 and 29 ns here), so the
# pulses at 12 and 14 ns fall in cycles 1 and 2. A rise-to-rise window would give 10 fC in cycle 1.
CHARGE_I = triangles((9.5 * ns, 40 * uA), (12 * ns, 10 * uA), (14 * ns, -30 * uA),
                     (17.5 * ns, -20 * uA), (25.5 * ns, 60 * uA))
CHARGES = np.array([25, -25, 30]) * fC


def test_cycle_charges_known_charges():
    assert cycle_charges(CHARGE_T, CHARGE_I, TAP0, [1, 2, 3]) == approx_rel(CHARGES)
    assert cycle_charges(CHARGE_T, CHARGE_I, TAP0, [3, 1]) == approx_rel(CHARGES[[2, 0]])
    assert cycle_charges(CHARGE_T, -CHARGE_I, TAP0, [1, 2, 3]) == approx_rel(-CHARGES)


@pytest.mark.parametrize(
    "t, current, tap0, cycles",
    [
        (CHARGE_T, CHARGE_I, TAP0, [0]),
        (CHARGE_T, CHARGE_I, TAP0, [5]),
        (CHARGE_T, CHARGE_I, TAP0 + 16 * ns, [4]),
        (CHARGE_T, CHARGE_I[:-1], TAP0, [1]),
        (CHARGE_T, np.where(CHARGE_I < 0, np.nan, CHARGE_I), TAP0, [1]),
        (CHARGE_T[::-1], CHARGE_I, TAP0, [1]),
        (CHARGE_T, CHARGE_I, TAP0, []),
        (CHARGE_T, None, TAP0, [1]),
    ],
    ids=["first cycle", "last cycle", "past the record", "length", "nan", "time reversed", "no cycles", "none"],
)
def test_cycle_charges_rejects(t, current, tap0, cycles):
    with pytest.raises(MeasurementError):
        cycle_charges(t, current, tap0, cycles)


# static phase error

SWEPT = np.array([-30, -15, -14, 0, 2, 15, 31]) * ps
PUMP = 20 * uA


def test_static_phase_error_known_line():
    error, current = static_phase_error(SWEPT, PUMP * (SWEPT - 3 * ps))
    assert error == approx_ps(3 * ps)
    assert current == approx_rel(PUMP)


def test_static_phase_error_sign_and_order():
    order = np.array([4, 0, 6, 2, 5, 1, 3])
    error, current = static_phase_error(SWEPT[order], (PUMP * (SWEPT + 3 * ps))[order])
    assert error == approx_ps(-3 * ps)
    assert current == approx_rel(PUMP)


@pytest.mark.parametrize(
    "offsets, charges",
    [
        (SWEPT, -PUMP * (SWEPT - 3 * ps)),
        (SWEPT, PUMP * (SWEPT - 200 * ps)),
        (SWEPT[:2], PUMP * SWEPT[:2]),
        (SWEPT, PUMP * SWEPT[:-1]),
        (np.full(5, 10 * ps), np.arange(5) * fC),
        (SWEPT, np.append(PUMP * SWEPT[:-1], np.nan)),
        (SWEPT, "garbled"),
    ],
    ids=["charge falls", "zero far outside", "two cycles", "length", "offsets constant", "nan", "text"],
)
def test_static_phase_error_rejects(offsets, charges):
    with pytest.raises(MeasurementError):
        static_phase_error(offsets, charges)


# duty over a lane's window

def clock(time, first, output, high):
    """A clock with 20 ps edges, rising first at first, high for high of each output period."""
    phase = np.mod(time - first, output)
    level = np.clip(np.minimum(phase, high - phase) / 20e-12 + 0.5, 0, 1)
    level = np.where(phase > output - 10e-12, np.clip((phase - output) / 20e-12 + 0.5, 0, 1), level)
    return np.where(time < first - 10e-12, 0.0, level)


@pytest.mark.parametrize("high", [0.45, 0.55])
def test_lane_duties_known_duty(high):
    time = np.arange(0, 40 * ns, 2 * ps)
    output = PERIOD / 4
    wave = clock(time, 1.3 * ns, output, high * output)
    duties = lane_duties(time, wave, 0.5, 9 * ns, 25 * ns, PERIOD)
    assert duties == pytest.approx(np.full(duties.size, 100 * high), abs=0.01)
    # the window moves by the lane's 0.3 ns and stops three eighths of a period early
    assert duties.size == 7


def test_lane_duties_without_edges_fails():
    time = np.arange(0, 40 * ns, 2 * ps)
    with pytest.raises(MeasurementError):
        lane_duties(time, np.zeros_like(time), 0.5, 9 * ns, 25 * ns, PERIOD)
