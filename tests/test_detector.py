import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_meas import MeasurementError  # noqa: E402
from fairtap_meas.detector import ZeroOutside, charge_zero, following_delays  # noqa: E402

ns = 1e-9
ps = 1e-12
fC = 1e-15
uA = 1e-6


# delays to the following edge

def test_following_delays_known():
    delays = following_delays([0, 10 * ns, 20 * ns], [1 * ns, 3 * ns, 12 * ns, 25 * ns], 8 * ns)
    assert delays == pytest.approx([1 * ns, 2 * ns, 5 * ns], rel=1e-12, abs=0)


def test_following_delays_takes_first_stop_after_start():
    delays = following_delays([5 * ns], [4 * ns, 6 * ns, 7 * ns], 8 * ns)
    assert delays == pytest.approx([1 * ns], rel=1e-12, abs=0)


@pytest.mark.parametrize(
    "starts, stops, limit",
    [
        ([0, 10 * ns], [1 * ns], 8 * ns),
        ([0, 10 * ns], [1 * ns, 19 * ns], 8 * ns),
        ([10 * ns, 0], [1 * ns, 12 * ns], 8 * ns),
        ([0], [np.nan], 8 * ns),
        ([0], "1e-9", 8 * ns),
        ([0], [1 * ns], 0),
        ([], [1 * ns], 8 * ns),
    ],
    ids=["no stop", "stop too late", "starts unsorted", "nan", "text", "zero limit", "no starts"],
)
def test_following_delays_rejects(starts, stops, limit):
    with pytest.raises(MeasurementError):
        following_delays(starts, stops, limit)


# zero of the charge

SWEPT = np.array([-45, -44, -30, -31, -15, -14, 0, 1, 15, 16, 30, 29, 45, 46]) * ps
PUMP = 30 * uA


def test_charge_zero_known_line():
    zero, slope = charge_zero(SWEPT, PUMP * (SWEPT - 7 * ps), 25 * ps)
    assert zero == pytest.approx(7 * ps, abs=0.01 * ps)
    assert slope == pytest.approx(PUMP, rel=1e-9)


def test_charge_zero_sign_and_order():
    order = np.random.default_rng(1).permutation(SWEPT.size)
    zero, slope = charge_zero(SWEPT[order], (PUMP * (SWEPT + 7 * ps))[order], 25 * ps)
    assert zero == pytest.approx(-7 * ps, abs=0.01 * ps)
    assert slope == pytest.approx(PUMP, rel=1e-9)


def test_charge_zero_ignores_far_points():
    # A flat step beyond 30 ps would pull a fit over every point by several picoseconds
    charges = PUMP * (SWEPT - 4 * ps)
    charges[SWEPT >= 30 * ps] = 0.2 * fC
    zero, slope = charge_zero(SWEPT, charges, 25 * ps)
    assert zero == pytest.approx(4 * ps, abs=0.01 * ps)
    assert slope == pytest.approx(PUMP, rel=1e-9)


def test_charge_zero_outside_gives_estimate():
    with pytest.raises(ZeroOutside) as raised:
        charge_zero(SWEPT, PUMP * (SWEPT - 60 * ps), 25 * ps)
    assert raised.value.estimate == pytest.approx(60 * ps, abs=0.01 * ps)
    with pytest.raises(ZeroOutside) as raised:
        charge_zero(SWEPT, PUMP * (SWEPT + 60 * ps), 25 * ps)
    assert raised.value.estimate == pytest.approx(-60 * ps, abs=0.01 * ps)


def test_charge_zero_at_the_edge_of_the_sweep():
    # Inside the sweep, but with one point above it, so the local fit is refused
    with pytest.raises(ZeroOutside):
        charge_zero(SWEPT, PUMP * (SWEPT - 45.5 * ps), 25 * ps)


THREE = np.array([-21.3, -1.8, 19.4]) * ps


def test_charge_zero_three_points_one_each_side():
    zero, slope = charge_zero(THREE, PUMP * (THREE - 6 * ps), 45 * ps, per_side=1)
    assert zero == pytest.approx(6 * ps, abs=0.01 * ps)
    assert slope == pytest.approx(PUMP, rel=1e-9)
    zero, _ = charge_zero(THREE[::-1], (PUMP * (THREE + 12 * ps))[::-1], 45 * ps, per_side=1)
    assert zero == pytest.approx(-12 * ps, abs=0.01 * ps)


def test_charge_zero_three_points_outside():
    with pytest.raises(ZeroOutside) as raised:
        charge_zero(THREE, PUMP * (THREE - 25 * ps), 45 * ps, per_side=1)
    assert raised.value.estimate == pytest.approx(25 * ps, abs=0.01 * ps)
    # Three points need both of the outer ones inside the fit width
    with pytest.raises(ZeroOutside):
        charge_zero(THREE, PUMP * (THREE - 15 * ps), 30 * ps, per_side=1)


@pytest.mark.parametrize(
    "offsets, charges, per_side",
    [
        (THREE[:2], PUMP * THREE[:2], 1),
        (THREE, PUMP * THREE, 2),
        (THREE, PUMP * THREE, 3),
        (THREE, PUMP * THREE, 0),
    ],
    ids=["two points", "three points, two a side", "three a side", "none a side"],
)
def test_charge_zero_rejects_per_side(offsets, charges, per_side):
    with pytest.raises(MeasurementError):
        charge_zero(offsets, charges, 45 * ps, per_side=per_side)


@pytest.mark.parametrize(
    "offsets, charges, width",
    [
        (SWEPT, -PUMP * (SWEPT - 3 * ps), 25 * ps),
        (SWEPT[:3], PUMP * SWEPT[:3], 25 * ps),
        (SWEPT, PUMP * SWEPT[:-1], 25 * ps),
        (np.full(6, 10 * ps), np.arange(6) * fC, 25 * ps),
        (SWEPT, np.append(PUMP * SWEPT[:-1], np.nan), 25 * ps),
        (SWEPT, "garbled", 25 * ps),
        (SWEPT, PUMP * SWEPT, 0),
    ],
    ids=["charge falls", "three points", "length", "offsets constant", "nan", "text", "zero width"],
)
def test_charge_zero_rejects(offsets, charges, width):
    with pytest.raises(MeasurementError):
        charge_zero(offsets, charges, width)
