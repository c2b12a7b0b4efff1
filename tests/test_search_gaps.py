import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_meas import MeasurementError, fitted_delay_at, search_gaps  # noqa: E402

ns = 1e-9
MHz = 1e6
LOW, HIGH = 110 * MHz, 140 * MHz


def megahertz(gaps):
    """The gaps as one flat list of MHz, each start before its end."""
    return [edge / MHz for gap in gaps for edge in gap]


# band search over the reference range

def test_one_band_covers_the_range():
    assert search_gaps([(10 * ns, 5 * ns)], LOW, HIGH) == []


def test_slowest_band_short_at_the_guard():
    gaps = search_gaps([(6.5 * ns, 4 * ns), (8.5 * ns, 6 * ns)], LOW, HIGH)
    assert megahertz(gaps) == pytest.approx([110, 1e3 / 8.5], abs=1e-9)


def test_reference_faster_than_band_0_at_vhi():
    gaps = search_gaps([(12 * ns, 7.5 * ns)], LOW, HIGH)
    assert megahertz(gaps) == pytest.approx([1e3 / 7.5, 140], abs=1e-9)


def test_next_band_short_of_the_guard_delay_at_vhi():
    gaps = search_gaps([(7.5 * ns, 4 * ns), (12 * ns, 8 * ns)], LOW, HIGH)
    assert megahertz(gaps) == pytest.approx([125, 1e3 / 7.5], abs=1e-9)


def test_two_gaps_lowest_first():
    gaps = search_gaps([(7.5 * ns, 4 * ns), (8.5 * ns, 8 * ns)], LOW, HIGH)
    assert megahertz(gaps) == pytest.approx([110, 1e3 / 8.5, 125, 1e3 / 7.5], abs=1e-9)


@pytest.mark.parametrize(
    "bands, expected",
    [([(10 * ns, 8.2 * ns), (8 * ns, 4 * ns)], [1e3 / 8.2, 140]),
     ([(8 * ns, 4 * ns), (10 * ns, 8.2 * ns)], [1e3 / 8.2, 125])],
    ids=["slow band first", "fast band first"],
)
def test_first_band_reaching_the_period_takes_it(bands, expected):
    assert megahertz(search_gaps(bands, LOW, HIGH)) == pytest.approx(expected, abs=1e-9)


def test_band_passed_over_takes_nothing():
    bands = [(8 * ns, 4 * ns), (7 * ns, 3 * ns), (10 * ns, 7.9 * ns)]
    assert search_gaps(bands, LOW, HIGH) == []


@pytest.mark.parametrize(
    "bands, low, high",
    [([], LOW, HIGH),
     ("8e-9 4e-9", LOW, HIGH),
     ([(4 * ns, 8 * ns)], LOW, HIGH),
     ([(8 * ns, -4 * ns)], LOW, HIGH),
     ([(np.nan, 4 * ns)], LOW, HIGH),
     ([(8 * ns, 4 * ns, 2 * ns)], LOW, HIGH),
     ([(10 * ns, 5 * ns)], HIGH, LOW),
     ([(10 * ns, 5 * ns)], 0, HIGH)],
    ids=["no band", "text", "vhi slower than the guard", "negative", "nan", "three delays", "reversed range",
         "zero frequency"],
)
def test_search_gaps_rejects(bands, low, high):
    with pytest.raises(MeasurementError):
        search_gaps(bands, low, high)


# delay between grid points

GRID = np.linspace(1.15, 0.92, 5)


def log_parabola(vctrl):
    return 8 * ns * np.exp(-4 * (vctrl - 1.0) + 6 * (vctrl - 1.0) ** 2)


def test_fitted_delay_at_log_parabola():
    assert fitted_delay_at(GRID, log_parabola(GRID), 0.96) == pytest.approx(log_parabola(0.96), rel=1e-9)
    assert fitted_delay_at(GRID[::-1], log_parabola(GRID[::-1]), 0.96) == pytest.approx(log_parabola(0.96),
                                                                                       rel=1e-9)


def test_fitted_delay_at_uses_three_nearest_points():
    # The two points farthest from the level are pulled off the curve
    delays = log_parabola(GRID) * np.array([0.7, 0.8, 1, 1, 1])
    assert fitted_delay_at(GRID, delays, 0.95) == pytest.approx(log_parabola(0.95), rel=1e-9)


def test_fitted_delay_at_grid_point():
    assert fitted_delay_at(GRID, log_parabola(GRID), GRID[0]) == pytest.approx(log_parabola(GRID[0]), rel=1e-9)


@pytest.mark.parametrize(
    "vctrl, delays, level",
    [(GRID, log_parabola(GRID), 0.90),
     (GRID, log_parabola(GRID), 1.2),
     (GRID[:2], log_parabola(GRID[:2]), 1.0),
     (GRID, log_parabola(GRID)[:-1], 1.0),
     (GRID, -log_parabola(GRID), 1.0),
     (GRID, np.where(GRID > 1.1, np.nan, log_parabola(GRID)), 1.0),
     ([1.0, 1.0, 0.9], [7 * ns, 7 * ns, 9 * ns], 0.95),
     (GRID, log_parabola(GRID), "1.0")],
    ids=["under the grid", "over the grid", "two points", "length", "negative delay", "nan", "repeated vctrl",
         "text level"],
)
def test_fitted_delay_at_rejects(vctrl, delays, level):
    with pytest.raises(MeasurementError):
        fitted_delay_at(vctrl, delays, level)
