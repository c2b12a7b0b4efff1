import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("lanes_post", ROOT / "bench" / "lanes.py")
lanes = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lanes)

VDD = 1.8
PERIOD = 1 / 140e6
OUTPUT = PERIOD / 4
STEP = 5e-12
EDGE = 50e-12
END = 1e-9 + 8.5 * PERIOD


def square(time, first_rise, period, duty):
    """A trapezoid clock from 0 to VDD with 50 ps edges, rising first at first_rise."""
    phase = np.mod(time - first_rise, period)
    high = duty * period
    wave = np.clip(phase / EDGE + 0.5, 0, 1)
    wave = np.where(phase > high - EDGE / 2, np.clip((high - phase) / EDGE + 0.5, 0, 1), wave)
    wave = np.where(phase > period - EDGE / 2, np.clip((phase - period) / EDGE + 0.5, 0, 1), wave)
    return VDD * np.where(time < first_rise - EDGE / 2, 0.0, wave)


def write(path, duties, lane_delay=0.4e-9, tap0_period=PERIOD, garble=False):
    """lanes.dat with tap 0, the combiner's outputs and the lanes, each output at the duty given for it."""
    time = np.arange(0, END, STEP)
    columns = {"v(tap0)": square(time, 1e-9, tap0_period, 0.5)}
    for phase in range(4):
        first = 1.2e-9 + phase * OUTPUT / 4
        columns[f"v(ph{phase})"] = square(time, first, OUTPUT, duties.get(f"ph{phase}", 0.5))
        for lane in range(4):
            name = f"lane{lane}_ph{phase}"
            columns[f"v({name})"] = square(time, first + lane_delay * (1 + lane / 4), OUTPUT,
                                           duties.get(name, 0.5))
    rows = [" ".join(f"{value:.6e}" for value in values) for values in zip(time, *columns.values())]
    if garble:
        rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", "x", 1)
    path.write_text("\n".join(["time " + " ".join(columns), *rows]) + "\n")
    return path


def found(path):
    figures = lanes.figures(path, VDD)
    named = {}
    for name, value in figures:
        named.setdefault(name, []).append(value)
    return named


def test_even_clocks_read_fifty(tmp_path):
    named = found(write(tmp_path / "lanes.dat", {}))
    assert named["duty_pct"] == pytest.approx([50, 50], abs=0.05)
    assert named["combiner_duty_min_pct"] == pytest.approx([50], abs=0.05)


@pytest.mark.parametrize("low, high", [("lane2_ph1", "lane0_ph3"), ("lane0_ph3", "lane2_ph1")])
def test_worst_lanes_in_either_order(tmp_path, low, high):
    named = found(write(tmp_path / "lanes.dat", {low: 0.45, high: 0.55}))
    assert named["duty_pct"] == pytest.approx([45, 55], abs=0.05)
    low_lane, high_lane = low[4], high[4]
    assert named[f"lane{low_lane}_duty_min_pct"] == pytest.approx([45], abs=0.05)
    assert named[f"lane{high_lane}_duty_max_pct"] == pytest.approx([55], abs=0.05)
    # the combiner's outputs stay at 50%, so a lane is not mistaken for a phase
    assert named["combiner_duty_min_pct"] == pytest.approx([50], abs=0.05)
    assert named["combiner_duty_max_pct"] == pytest.approx([50], abs=0.05)


def test_cycle_count(tmp_path):
    named = found(write(tmp_path / "lanes.dat", {}))
    # four reference periods of sixteen outputs, less the part of a cycle the window leaves off
    assert 15 * 16 <= named["lane_cycles"][0] <= 16 * 16


def test_combiner_duty_is_its_own(tmp_path):
    named = found(write(tmp_path / "lanes.dat", {"ph2": 0.47}))
    assert named["combiner_duty_min_pct"] == pytest.approx([47], abs=0.05)
    assert named["duty_pct"] == pytest.approx([50, 50], abs=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(lanes.MeasurementError):
        lanes.figures(tmp_path / "lanes.dat", VDD)


def test_garbled_file_fails(tmp_path):
    with pytest.raises(lanes.MeasurementError):
        lanes.figures(write(tmp_path / "lanes.dat", {}, garble=True), VDD)


def test_wrong_reference_period_fails(tmp_path):
    with pytest.raises(lanes.MeasurementError, match="not"):
        lanes.figures(write(tmp_path / "lanes.dat", {}, tap0_period=1 / 125e6), VDD)


def test_main_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert lanes.main() == 1


def test_main_prints_both_ends(tmp_path, monkeypatch, capsys):
    write(tmp_path / "lanes.dat", {"lane3_ph0": 0.46})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert lanes.main() == 0
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    duty = [float(value) for name, value in printed if name == "duty_pct"]
    assert duty == pytest.approx([46, 50], abs=0.05)
