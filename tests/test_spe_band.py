import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("spe_bench", ROOT / "bench" / "spe.py")
spe = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spe)

GRID = np.linspace(1.15, 0.92, 5)
PERIOD = 8e-9


def band_table(at_vhi, at_vlo):
    """Delays on the grid from Vhi down to Vlo, rising as 1/(v - 0.6)."""
    inverse = 1 / (GRID - 0.6)
    share = (inverse - inverse[0]) / (inverse[-1] - inverse[0])
    return at_vhi + share * (at_vlo - at_vhi)


def lock_voltage(delays):
    return spe.fitted_lock_voltage(GRID, delays, PERIOD)[0]


def test_first_band_above_the_guard():
    table = {0: band_table(4.8e-9, 9.6e-9), 1: band_table(5.7e-9, 11.8e-9)}
    band, vlock, _ = spe.choose_band(None, GRID, table, PERIOD, guard=0.95)
    assert band == 0 and vlock == pytest.approx(lock_voltage(table[0]))


def test_band_under_the_guard_is_passed_over():
    table = {0: band_table(4.8e-9, 8.2e-9), 1: band_table(5.7e-9, 11.8e-9)}
    assert lock_voltage(table[0]) < 0.95 < lock_voltage(table[1])
    assert spe.choose_band(None, GRID, table, PERIOD, guard=0.95)[0] == 1


def test_every_lock_under_the_guard_takes_band_3(capsys):
    table = {band: band_table(4.8e-9 + band * 0.1e-9, 8.1e-9 + band * 0.1e-9) for band in range(4)}
    band, vlock, _ = spe.choose_band(None, GRID, table, PERIOD, guard=1.1)
    assert band == 3 and vlock == pytest.approx(lock_voltage(table[3]))
    assert "cal_fail" in capsys.readouterr().err


def test_no_band_reaching_the_period_fails():
    table = {band: band_table(3e-9, 6e-9 + band * 0.3e-9) for band in range(4)}
    with pytest.raises(spe.BenchError, match="no band locks"):
        spe.choose_band(None, GRID, table, PERIOD, guard=0.95)


def test_band_out_of_window_fails():
    table = {0: band_table(4.8e-9, 7.0e-9), 1: band_table(8.5e-9, 14e-9)}
    with pytest.raises(spe.BenchError, match="cannot reach"):
        spe.choose_band(None, GRID, table, PERIOD, guard=0.95)


def test_coverage_stops_at_the_band_that_reaches_110_mhz():
    table = {0: band_table(4.8e-9, 8.2e-9), 1: band_table(5.7e-9, 11.8e-9)}
    reach, gaps = spe.search_coverage(None, GRID, table, guard=0.95)
    assert len(reach) == 2 and gaps == []
    assert reach[0][1] == 4.8e-9 and reach[0][0] == pytest.approx(spe.fitted_delay_at(GRID, table[0], 0.95))


def test_coverage_gap_under_the_guard():
    # Band 3 reaches 9.09 ns only under the guard, so the lowest references find no band
    table = {band: band_table(3.0e-9 + band * 0.4e-9, 7.6e-9 + band * 0.5e-9) for band in range(4)}
    reach, gaps = spe.search_coverage(None, GRID, table, guard=0.95)
    assert len(reach) == 4
    assert gaps[0][0] == 110e6 and gaps[0][1] == pytest.approx(1 / reach[3][0])
