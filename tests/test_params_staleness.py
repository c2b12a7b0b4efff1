import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_bench.characterise import write_params  # noqa: E402
from fairtap_bench.closedloop import load_params  # noqa: E402
from fairtap_bench.ngspice import BenchError  # noqa: E402
from fairtap_bench.staleness import COMMITTED, drift, file_drift  # noqa: E402

GRID = np.linspace(0.90, 1.20, 7)


def parameters(grid=GRID, vlo=0.923, vguard=0.963, vhi=1.145, scale=None):
    """A typical file's window and line tables; each band's delay falls linearly with vctrl."""
    scale = scale or {}
    values = {"vlo": vlo, "vguard": vguard, "vhi": vhi, "grid": list(grid)}
    for band in range(4):
        for edge in ("rise", "fall"):
            delay = (10e-9 + 3e-9 * band) * (1 - 0.8 * (np.asarray(grid) - 0.9)) * (1.02 if edge == "fall" else 1)
            values[f"line_{edge}_b{band}"] = list(delay * scale.get((edge, band), 1.0))
    return values


# Known answers

def test_same_parameters_have_no_drift():
    found = drift(parameters(), parameters())
    assert found["window_mv"] == pytest.approx(0, abs=1e-9)
    assert found["guard_mv"] == pytest.approx(0, abs=1e-9)
    assert found["delay_pct"] == pytest.approx(0, abs=1e-9)


def test_window_guard_and_delay_known_answers():
    committed = parameters(vlo=0.926, vguard=0.971, vhi=1.138, scale={("rise", 2): 1.04})
    found = drift(committed, parameters())
    assert found["window_mv"] == pytest.approx(7.0, abs=1e-6)
    # guard 45 mV against 40
    assert found["guard_mv"] == pytest.approx(5.0, abs=1e-6)
    assert found["delay_pct"] == pytest.approx(4.0, rel=1e-6)
    assert found["delay_at"][:2] == ("rise", 2)


def test_delay_twice_as_long_reads_100_percent_and_shorter_reads_positive():
    assert drift(parameters(scale={("fall", 0): 2.0}), parameters())["delay_pct"] == pytest.approx(100, rel=1e-6)
    assert drift(parameters(scale={("fall", 0): 0.97}), parameters())["delay_pct"] == pytest.approx(3, rel=1e-6)


def test_tables_on_other_grids_are_compared_at_the_same_volts():
    # The delays are linear in vctrl, so a committed file on a shifted grid reads the same line
    shifted = np.linspace(0.88, 1.22, 11)
    assert drift(parameters(grid=shifted), parameters())["delay_pct"] == pytest.approx(0, abs=1e-6)
    # The same numbers labelled 20 mV higher are a line 0.016 of d0 slower at every volt
    moved = parameters()
    moved["grid"] = list(GRID + 0.02)
    found = drift(moved, parameters())
    assert found["delay_pct"] == pytest.approx(0.016 / 0.76 * 100, rel=1e-6)
    assert found["delay_at"][2] == pytest.approx(1.20)


def test_committed_grid_short_of_the_fresh_one_counts_its_end_value():
    short = np.linspace(0.95, 1.20, 6)
    found = drift(parameters(grid=short), parameters())
    assert found["delay_at"][2] == pytest.approx(0.90)
    assert found["delay_pct"] == pytest.approx(0.8 * 0.05 / (1 - 0.8 * 0.0) * 100, rel=1e-6)


# The worst in both orders

def test_window_takes_the_worse_end_in_both_orders():
    assert drift(parameters(vlo=0.933, vguard=0.973), parameters())["window_mv"] == pytest.approx(10, abs=1e-6)
    assert drift(parameters(vhi=1.125), parameters())["window_mv"] == pytest.approx(20, abs=1e-6)
    assert drift(parameters(vlo=0.918, vguard=0.958, vhi=1.148), parameters())["window_mv"] == pytest.approx(5, abs=1e-6)
    assert drift(parameters(vlo=0.926, vguard=0.966, vhi=1.137), parameters())["window_mv"] == pytest.approx(8, abs=1e-6)


def test_guard_sign_in_both_orders():
    assert drift(parameters(vguard=0.973), parameters())["guard_mv"] == pytest.approx(10, abs=1e-6)
    assert drift(parameters(vguard=0.953), parameters())["guard_mv"] == pytest.approx(10, abs=1e-6)
    # The whole window moved, the guard above Vlo did not
    assert drift(parameters(vlo=0.950, vguard=0.990), parameters())["guard_mv"] == pytest.approx(0, abs=1e-6)


def test_delay_takes_the_worst_band_and_edge_in_both_orders():
    first = drift(parameters(scale={("rise", 0): 1.06, ("fall", 3): 1.02}), parameters())
    second = drift(parameters(scale={("rise", 0): 1.02, ("fall", 3): 1.06}), parameters())
    assert first["delay_pct"] == pytest.approx(6, rel=1e-6) and first["delay_at"][:2] == ("rise", 0)
    assert second["delay_pct"] == pytest.approx(6, rel=1e-6) and second["delay_at"][:2] == ("fall", 3)


# Missing and garbled inputs

@pytest.mark.parametrize("name", ["vguard", "grid", "line_fall_b3"])
def test_committed_file_missing_an_entry_fails(name):
    committed = parameters()
    del committed[name]
    with pytest.raises(BenchError):
        drift(committed, parameters())


def test_fresh_file_without_line_tables_fails():
    fresh = {name: value for name, value in parameters().items() if not name.startswith("line_")}
    with pytest.raises(BenchError):
        drift(parameters(), fresh)


def test_table_of_the_wrong_length_fails():
    committed = parameters()
    committed["line_rise_b1"] = committed["line_rise_b1"][:-1]
    with pytest.raises(BenchError):
        drift(committed, parameters())


def test_grid_that_does_not_rise_fails():
    with pytest.raises(BenchError):
        drift(parameters(grid=GRID[::-1]), parameters())


@pytest.mark.parametrize("text", ["vhi 1.145x\n", "vhi\n", "grid 0.9 nan 1.0\n"], ids=["garbled", "no value", "nan"])
def test_garbled_committed_file_fails(tmp_path, text):
    fresh = tmp_path / "fresh.params"
    fresh.write_text("vlo 0.923\nvguard 0.963\nvhi 1.145\ngrid 0.9 0.95 1.0\nline_rise_b0 9e-9 8e-9 7e-9\n")
    committed = tmp_path / "committed.params"
    committed.write_text(fresh.read_text().replace("vhi 1.145\n", "").replace("grid 0.9 0.95 1.0\n", "") + text)
    with pytest.raises(BenchError):
        file_drift(committed, fresh)


def test_missing_committed_file_fails(tmp_path):
    fresh = tmp_path / "fresh.params"
    fresh.write_text("vlo 0.923\n")
    with pytest.raises(BenchError):
        file_drift(tmp_path / "none.params", fresh)


# The committed file itself

def test_committed_file_is_generated_and_complete(tmp_path):
    first = COMMITTED.read_text().splitlines()[0]
    assert first.startswith("# make model-params:") and "commit" in first
    values = load_params(COMMITTED)
    assert values["corner"] == "typical"
    # A complete file writes back without a missing entry, and reads against itself with no drift
    copy = tmp_path / "copy.params"
    write_params(values, copy)
    found = file_drift(COMMITTED, copy)
    assert found["window_mv"] < 1e-3 and found["guard_mv"] < 1e-3 and found["delay_pct"] < 1e-3
