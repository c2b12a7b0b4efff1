import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_meas import MeasurementError  # noqa: E402
from fairtap_meas.settling import delay_before, even_odd_difference, first_edge_share  # noqa: E402

ns = 1e-9
ps = 1e-12
PERIOD = 8 * ns


# first_edge_share

def launches(count=7):
    return 0.5 * ns + PERIOD * np.arange(count)


def step_delays(first, final=8.1 * ns, before=8.0 * ns):
    # Edges 0 to 2 arrive before the step, edge 3 is the first after it, edges 4 on are settled
    return np.array([before, before, before, first, final, final, final])


STEP = (3 * PERIOD + 0.2 * ns, 3 * PERIOD + 0.3 * ns)


def test_share_of_a_known_step():
    assert first_edge_share(launches(), step_delays(8.075 * ns), *STEP) == pytest.approx(75, abs=1e-6)


def test_share_keeps_its_sign_when_the_delay_falls():
    delays = step_delays(7.96 * ns, final=7.9 * ns)
    assert first_edge_share(launches(), delays, *STEP) == pytest.approx(40, abs=1e-6)


def test_share_above_100_for_an_overshoot():
    assert first_edge_share(launches(), step_delays(8.12 * ns), *STEP) == pytest.approx(120, abs=1e-6)


def test_share_takes_the_edge_in_flight_as_not_before():
    # Edge 2 arrives after the step starts, so the delay before is edge 1's
    delays = step_delays(8.05 * ns)
    delays[2] = 8.02 * ns
    assert first_edge_share(launches(), delays, *STEP) == pytest.approx(50, abs=1e-6)


def test_share_fails_without_a_change():
    with pytest.raises(MeasurementError):
        first_edge_share(launches(), step_delays(8.0 * ns, final=8.0 * ns), *STEP)


def test_share_fails_when_the_run_is_short():
    with pytest.raises(MeasurementError):
        first_edge_share(launches(5), step_delays(8.05 * ns)[:5], *STEP)


def test_share_fails_on_a_reversed_step():
    with pytest.raises(MeasurementError):
        first_edge_share(launches(), step_delays(8.05 * ns), STEP[1], STEP[0])


def test_share_fails_on_garbled_delays():
    delays = step_delays(8.05 * ns)
    delays[4] = np.nan
    with pytest.raises(MeasurementError):
        first_edge_share(launches(), delays, *STEP)
    with pytest.raises(MeasurementError):
        first_edge_share(launches(), "8e-9", *STEP)


# even_odd_difference

def alternating(count, difference, drift=0.0):
    k = np.arange(count)
    return 1 * ns + k * PERIOD + k * drift + np.where(k % 2 == 0, difference / 2, -difference / 2)


def test_even_odd_known_answer():
    assert even_odd_difference(alternating(10, 0.7 * ps), PERIOD) == pytest.approx(0.7 * ps, abs=1e-6 * ps)


def test_even_odd_sign_follows_the_later_set():
    assert even_odd_difference(alternating(10, -0.4 * ps), PERIOD) == pytest.approx(-0.4 * ps, abs=1e-6 * ps)


def test_even_odd_ignores_a_drift():
    times = alternating(9, 0.3 * ps, drift=2 * ps)
    assert even_odd_difference(times, PERIOD) == pytest.approx(0.3 * ps, abs=1e-6 * ps)


def test_even_odd_zero_for_even_edges():
    assert even_odd_difference(alternating(8, 0.0), PERIOD) == pytest.approx(0.0, abs=1e-6 * ps)


def test_even_odd_fails_on_a_missing_edge():
    times = np.delete(alternating(10, 0.5 * ps), 4)
    with pytest.raises(MeasurementError):
        even_odd_difference(times, PERIOD)


def test_even_odd_fails_on_too_few_or_garbled_edges():
    with pytest.raises(MeasurementError):
        even_odd_difference(alternating(3, 0.5 * ps), PERIOD)
    with pytest.raises(MeasurementError):
        even_odd_difference(alternating(8, 0.5 * ps)[::-1], PERIOD)
    with pytest.raises(MeasurementError):
        even_odd_difference(alternating(8, 0.5 * ps), -PERIOD)


# delay_before

def test_delay_before_takes_the_last_arrival():
    delays = np.array([8.0, 8.1, 8.2, 8.3]) * ns
    assert delay_before(launches(4), delays, 3 * PERIOD + 0.2 * ns) == pytest.approx(8.1 * ns, abs=1e-6 * ps)
    assert delay_before(launches(4), delays, 3 * PERIOD + 0.8 * ns) == pytest.approx(8.2 * ns, abs=1e-6 * ps)


def test_delay_before_fails_when_nothing_arrived():
    with pytest.raises(MeasurementError):
        delay_before(launches(4), np.full(4, 8 * ns), 8 * ns)
    with pytest.raises(MeasurementError):
        delay_before(launches(4), np.full(3, 8 * ns), 30 * ns)
