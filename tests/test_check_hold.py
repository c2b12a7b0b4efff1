import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_bench.closedloop import (CHECK_FIRST, CHECK_LAST, CHECK_LATE, CHECK_STEER, check_hold,  # noqa: E402
                                      hold_lines, reference_edges)
from fairtap_bench.ngspice import BenchError  # noqa: E402

PERIOD = 8e-9
POINT = {"vlock": 0.964, "kd": 33e-9, "band": 0}
PARAMS = {"pfd_offset": 4e-12}


def hold():
    return check_hold(PARAMS, POINT, reference_edges(PERIOD, CHECK_LAST))


def test_hold_starts_at_the_lock_point_less_the_offset():
    found = hold()
    assert found["volts"] == pytest.approx(0.964 - 4e-12 / 33e-9)
    assert found["target"] == 4e-12 and found["late"] == pytest.approx(100e-12)


def test_hold_lets_go_mid_cycle_before_the_first_free_and_late_cycles():
    found = hold()
    edges = reference_edges(PERIOD, CHECK_LAST)
    assert edges[CHECK_STEER] < found["steer_at"] < edges[CHECK_STEER + 1]
    assert found["release_at"] == pytest.approx(edges[CHECK_FIRST - 1] + PERIOD / 2)
    assert found["late_at"] == pytest.approx(edges[CHECK_LATE - 2] + PERIOD / 2)
    assert found["late_release_at"] == pytest.approx(edges[CHECK_LATE - 1] + PERIOD / 2)


def test_steering_times_the_steered_cycle_and_moves_up_for_a_late_line():
    elements, control = hold_lines(hold(), 1.8)
    text = "\n".join(control)
    # Tap 0 and tap 16 start high, so cycle k is tap 16's rise k against tap 0's rise k + 1
    assert f"v(xtop.tap0)=0.9 rise={CHECK_STEER + 1}" in text
    assert f"v(xtop.tap16)=0.9 rise={CHECK_STEER}" in text
    assert re.search(r"let steer_volts = 0\.963879 \+ \(steer_error - \(4\.0+e-12\)\) / 3\.30+e-08", text)
    assert re.search(r"let late_volts = steer_volts - 1\.0+e-10 / 3\.30+e-08", text)
    assert control.index("ANALYSIS") == 1 and control[-1] == "resume"
    assert any(line.startswith("bhold xtop.vctrl 0 i =") for line in elements)


def test_grip_holds_lets_go_holds_and_lets_go():
    elements, _ = hold_lines(hold(), 1.8)
    grip = next(line for line in elements if line.startswith("vgrip"))
    levels = [int(value) for value in grip.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert levels == [1, 1, 0, 0, 1, 1, 0]


@pytest.mark.parametrize("name, moved", [("release_at", 30e-9), ("late_at", 20e-9), ("steer_at", -1e-9)],
                         ids=["release before steering", "late hold before release", "steer before start"])
def test_hold_out_of_order_fails(name, moved):
    found = hold()
    found[name] = moved
    with pytest.raises(BenchError):
        hold_lines(found, 1.8)
