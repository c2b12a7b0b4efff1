import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_meas import (  # noqa: E402
    MeasurementError,
    NotBracketed,
    correction,
    edges_per_cycle,
    lane_boundaries,
    pick_band,
    start_error,
    steered_level,
    step_agreement,
    step_beta,
    step_response,
    table_lock,
)
from test_meas import PERIOD, ns, ps  # noqa: E402

STEP = 100 * ps


def stepped(beta, settled=12 * ps, cycles=72, step_cycle=48):
    """Per-cycle errors of a first-order loop, settled when the reference steps late at step_cycle."""
    errors = np.full(cycles, float(settled))
    errors[step_cycle] = settled - STEP
    after = np.arange(cycles - step_cycle - 1)
    errors[step_cycle + 1:] = settled + beta * STEP * (1 - beta) ** after
    return errors


# Step response

def test_step_response_from_settled_value():
    response = step_response(stepped(0.2), 12 * ps, 48, 71, STEP)
    assert response.size == 24
    assert response[0] == pytest.approx(-STEP, abs=1e-3 * ps)
    assert response[1] == pytest.approx(0.2 * STEP, abs=1e-3 * ps)
    assert response[2] == pytest.approx(0.16 * STEP, abs=1e-3 * ps)


def test_step_response_rejects_step_on_wrong_cycle():
    with pytest.raises(MeasurementError):
        step_response(stepped(0.2, step_cycle=47), 12 * ps, 48, 71, STEP)
    with pytest.raises(MeasurementError):
        step_response(stepped(0.2, step_cycle=49), 12 * ps, 48, 71, STEP)


def test_step_response_rejects_step_of_wrong_sign():
    with pytest.raises(MeasurementError):
        step_response(-stepped(0.2, settled=0), 0.0, 48, 71, STEP)


@pytest.mark.parametrize(
    "errors, settled, first, last",
    [
        (stepped(0.2)[:60], 12 * ps, 48, 71),
        (np.append(stepped(0.2)[:-1], np.nan), 12 * ps, 48, 71),
        ("errors", 12 * ps, 48, 71),
        (stepped(0.2), "12p", 48, 71),
        (stepped(0.2), 12 * ps, 48.0, 71),
        (stepped(0.2), 12 * ps, 48, 50),
    ],
    ids=["short", "nan", "text", "settled text", "float cycle", "too few cycles"],
)
def test_step_response_rejects(errors, settled, first, last):
    with pytest.raises(MeasurementError):
        step_response(errors, settled, first, last, STEP)


@pytest.mark.parametrize("beta", [0.08, 0.157, 0.3])
def test_step_beta_known_decay(beta):
    assert step_beta(step_response(stepped(beta), 12 * ps, 48, 71, STEP), STEP) == pytest.approx(beta, abs=1e-4)


def test_step_beta_tells_half_gain():
    assert step_beta(stepped(0.16, settled=0)[48:], STEP) == pytest.approx(0.16, abs=1e-4)
    assert step_beta(stepped(0.08, settled=0)[48:], STEP) == pytest.approx(0.08, abs=1e-4)


def test_step_beta_takes_noise_about_settled():
    response = stepped(0.2, settled=0)[48:]
    response[15:] += 0.2 * ps * (-1.0) ** np.arange(response.size - 15)
    assert step_beta(response, STEP) == pytest.approx(0.2, abs=2e-3)


def test_step_beta_dead_pump_or_wrong_sign_is_zero():
    dead = np.zeros(24)
    dead[0] = -STEP
    assert step_beta(dead, STEP) == pytest.approx(0, abs=1e-3)
    assert step_beta(-stepped(0.2, settled=0)[48:], STEP) == pytest.approx(0, abs=1e-3)


def test_step_beta_lagging_correction_reads_lower():
    first_order = stepped(0.16, settled=0)[48:]
    lagging = first_order.copy()
    lagging[1:] = np.concatenate(([0.5 * first_order[1]], first_order[1:-1]))
    assert step_beta(lagging, STEP) < 0.16 - 0.02


@pytest.mark.parametrize(
    "response, step",
    [([-STEP, 0.2 * STEP], STEP), ([-STEP, np.nan, 0, 0], STEP), ("response", STEP), (np.zeros(24), 0.0),
     (np.zeros(24), -STEP)],
    ids=["short", "nan", "text", "zero step", "negative step"],
)
def test_step_beta_rejects(response, step):
    with pytest.raises(MeasurementError):
        step_beta(response, step)


def test_step_agreement_largest_cycle_difference_both_orders():
    transistors = stepped(0.2, settled=0)[48:]
    model = transistors.copy()
    model[3] += 7 * ps
    model[9] -= 4 * ps
    assert step_agreement(model, transistors, STEP) == pytest.approx(7.0)
    assert step_agreement(transistors, model, STEP) == pytest.approx(7.0)


@pytest.mark.parametrize(
    "response, reference, step",
    [
        (np.zeros(24), np.zeros(23), STEP),
        (np.zeros(24), np.zeros(24), 0.0),
        (np.zeros(24), np.zeros(24), -STEP),
        (np.zeros(24), np.full(24, np.nan), STEP),
    ],
    ids=["lengths differ", "zero step", "negative step", "nan"],
)
def test_step_agreement_rejects(response, reference, step):
    with pytest.raises(MeasurementError):
        step_agreement(response, reference, step)


# Edge counts and correction

def lane_rises(count_per_cycle=4, cycles=10, latency=1.3 * ns):
    rises = []
    for cycle in range(cycles + 1):
        rises += [cycle * PERIOD + latency + k * PERIOD / 4 for k in range(count_per_cycle)]
    return np.array(rises)


TAP0 = np.arange(11) * PERIOD


def test_edges_per_cycle_four_a_cycle():
    rises = lane_rises()
    boundaries = lane_boundaries(TAP0, rises, PERIOD, 0)
    assert list(edges_per_cycle(boundaries, rises)) == [4] * 10


def test_edges_per_cycle_sees_lost_and_extra_edges():
    rises = lane_rises()
    boundaries = lane_boundaries(TAP0, rises, PERIOD, 0)
    lost = np.delete(rises, 13)
    extra = np.sort(np.append(rises, 5 * PERIOD + 2.4 * ns))
    assert list(edges_per_cycle(boundaries, lost)) == [4, 4, 4, 3] + [4] * 6
    assert list(edges_per_cycle(boundaries, extra)) == [4] * 5 + [5] + [4] * 4


def test_edges_per_cycle_double_rate_counts_eight():
    rises = np.sort(np.concatenate([lane_rises(), lane_rises() + PERIOD / 16]))
    boundaries = lane_boundaries(TAP0, rises, PERIOD, 0)
    assert list(edges_per_cycle(boundaries, rises))[1:] == [8] * 9


def test_lane_boundaries_follow_latency():
    boundaries = lane_boundaries(TAP0, lane_rises(latency=1.6 * ns), PERIOD, 2)
    assert boundaries[0] == pytest.approx(2 * PERIOD + 1.6 * ns - PERIOD / 8)
    assert boundaries.size == TAP0.size - 2


@pytest.mark.parametrize(
    "tap0, rises, first",
    [
        (TAP0, [], 0),
        (TAP0, lane_rises(), 10),
        (TAP0, lane_rises(), 1.0),
        (TAP0[::-1], lane_rises(), 0),
        (TAP0, lane_rises(latency=9 * ns)[:1], 0),
    ],
    ids=["no rises", "last tap 0 rise", "float index", "unsorted", "latency beyond a period"],
)
def test_lane_boundaries_rejects(tap0, rises, first):
    with pytest.raises(MeasurementError):
        lane_boundaries(tap0, rises, PERIOD, first)


def test_edges_per_cycle_rejects_unsorted():
    with pytest.raises(MeasurementError):
        edges_per_cycle([0, 2, 1], [0.5])


def test_correction_late_tap_with_rising_vctrl():
    errors = 40 * ps * 0.88 ** np.arange(10)
    assert correction(errors, np.linspace(0.980, 0.9815, 10)) == 1


def test_correction_early_tap_with_falling_vctrl():
    errors = -40 * ps * 0.88 ** np.arange(10)
    assert correction(errors, np.linspace(0.980, 0.9785, 10)) == 1


def test_correction_wrong_sign_or_growing_error():
    shrinking = 40 * ps * 0.88 ** np.arange(10)
    assert correction(shrinking, np.linspace(0.980, 0.9785, 10)) == 0
    assert correction(shrinking[::-1], np.linspace(0.980, 0.9815, 10)) == 0


@pytest.mark.parametrize(
    "errors, vctrl",
    [([0.0, 1 * ps], [0.9, 0.91]), ([1 * ps], [0.9]), ([np.nan, 1 * ps], [0.9, 0.91]), ("late", [0.9, 0.91])],
    ids=["no first error", "one cycle", "nan", "text"],
)
def test_correction_rejects(errors, vctrl):
    with pytest.raises(MeasurementError):
        correction(errors, vctrl)


# Steering of the check run's hold and its start

def test_steered_level_late_line_raises_vctrl():
    # 60 ps late against a 4 ps target at 30 ns/V is 1.867 mV up
    assert steered_level(0.96, 60 * ps, 4 * ps, 30e-9) == pytest.approx(0.96 + 56e-12 / 30e-9, abs=1e-9)


def test_steered_level_early_line_lowers_vctrl_both_orders():
    up = steered_level(0.96, 30 * ps, -10 * ps, 30e-9)
    down = steered_level(0.96, -10 * ps, 30 * ps, 30e-9)
    assert up - 0.96 == pytest.approx(0.96 - down) and up > 0.96 > down


def test_steered_level_half_gain_moves_twice_as_far():
    full = steered_level(0.96, 40 * ps, 0.0, 30e-9) - 0.96
    half = steered_level(0.96, 40 * ps, 0.0, 15e-9) - 0.96
    assert half == pytest.approx(2 * full)


@pytest.mark.parametrize(
    "volts, error, target, gain",
    [(0.96, 10 * ps, 0.0, 0.0), (0.96, 10 * ps, 0.0, -30e-9), (0.96, np.nan, 0.0, 30e-9), ("0.96", 10 * ps, 0.0, 30e-9)],
    ids=["no gain", "negative gain", "nan error", "text"],
)
def test_steered_level_rejects(volts, error, target, gain):
    with pytest.raises(MeasurementError):
        steered_level(volts, error, target, gain)


def test_start_error_either_side_of_target():
    errors = [0.0, -300 * ps, 95 * ps, 81 * ps]
    assert start_error(errors, 2, 100 * ps) == pytest.approx(5 * ps)
    assert start_error(errors, 3, 70 * ps) == pytest.approx(11 * ps)
    assert start_error(errors, 1, 100 * ps) == pytest.approx(400 * ps)


@pytest.mark.parametrize(
    "errors, cycle",
    [([0.0, 1 * ps], 2), ([0.0, 1 * ps], -1), ([0.0, np.nan], 1), ([0.0, 1 * ps], 1.0), ([], 0)],
    ids=["past the end", "negative", "nan", "not an index", "empty"],
)
def test_start_error_rejects(errors, cycle):
    with pytest.raises(MeasurementError):
        start_error(errors, cycle, 0.0)


# Lock points from the tables

GRID = np.array([0.90, 0.95, 1.00, 1.05, 1.10])
BAND1 = np.array([14.69, 11.11, 8.93, 7.50, 6.52]) * ns


def test_table_lock_interpolates_and_gives_segment_gain():
    locked, gain = table_lock(GRID, BAND1, 8 * ns)
    assert locked == pytest.approx(1.00 + 0.05 * 0.93 / 1.43, abs=1e-9)
    assert gain == pytest.approx(1.43 * ns / 0.05, rel=1e-9)


def test_table_lock_longer_period_locks_lower():
    assert table_lock(GRID, BAND1, 10 * ns)[0] < table_lock(GRID, BAND1, 8 * ns)[0]


@pytest.mark.parametrize(
    "grid, delays, period",
    [
        (GRID, BAND1[::-1], 8 * ns),
        (GRID[::-1], BAND1, 8 * ns),
        (GRID, BAND1[:-1], 8 * ns),
        (GRID, BAND1, 0.0),
        (GRID, np.append(BAND1[:-1], np.nan), 8 * ns),
    ],
    ids=["rising delay", "falling grid", "lengths differ", "zero period", "nan"],
)
def test_table_lock_rejects(grid, delays, period):
    with pytest.raises(MeasurementError):
        table_lock(grid, delays, period)


def test_table_lock_outside_table_is_not_bracketed():
    with pytest.raises(NotBracketed):
        table_lock(GRID, BAND1, 20 * ns)


def test_pick_band_lowest_band_above_guard_both_orders():
    assert pick_band((0.905, 1.154), {0: 0.957, 1: 1.027}) == 0
    assert pick_band((0.905, 1.154), {1: 1.027, 0: 0.957}) == 0


def test_pick_band_passes_over_lock_below_guard():
    assert pick_band((0.905, 1.154), {0: 0.89, 1: 0.99, 2: 1.05}) == 1
    assert pick_band((0.905, 1.154), {2: 1.05, 1: 0.99, 0: 0.89}) == 1


@pytest.mark.parametrize(
    "levels, locks",
    [((1.154, 0.905), {0: 1.0}), ((0.905, 1.154), {}), ((0.905, 1.154), {0: 1.3}), ("window", {0: 1.0}),
     ((0.905, 1.154), [1.0]), ((0.905, 1.154), {0: "1.0"})],
    ids=["reversed window", "no band", "outside", "text", "not a map", "text voltage"],
)
def test_pick_band_rejects(levels, locks):
    with pytest.raises(MeasurementError):
        pick_band(levels, locks)
