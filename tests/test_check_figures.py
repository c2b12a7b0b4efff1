import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_bench.closedloop import check_figures  # noqa: E402
from fairtap_bench.ngspice import BenchError  # noqa: E402

PERIOD = 8e-9
VDD = 1.8
SETTING = SimpleNamespace(vdd=VDD)
STEP = 5e-12
RAMP = 50e-12
FIRST_TAP0 = 5.64e-9
COUNTED = (5, 15)
CORRECTED = (11, 16)


def square(time, rises, falls):
    level = np.zeros_like(time)
    for edge in rises:
        level += np.clip((time - edge) / RAMP, 0, 1)
    for edge in falls:
        level -= np.clip((time - edge) / RAMP, 0, 1)
    return VDD * level


def errors_by_cycle(late=100e-12, shrink=0.75):
    errors = {cycle: 5e-12 for cycle in range(1, 11)}
    errors.update({cycle: late * shrink ** (cycle - 11) for cycle in range(11, 18)})
    return errors


def waves(end_after=3.4e-9, errors=None, vctrl_slope=1e5, dropped=None):
    """Tap 0, tap 16, lane 3 and vctrl of a loop that counts four rises a cycle and corrects from cycle 11.

    The record ends end_after past tap 0's rise of cycle 16. dropped names one lane 3 rise, as
    (phase, time), to leave out.
    """
    errors = errors or errors_by_cycle()
    tap0 = FIRST_TAP0 + PERIOD * np.arange(18)
    end = tap0[16] + end_after
    time = np.arange(0, end, STEP)
    tap16 = np.array([tap0[cycle] + errors[cycle] for cycle in range(1, 18)])
    found = {"v(xtop.tap0)": square(time, tap0, tap0 + PERIOD / 2),
             "v(xtop.tap16)": square(time, tap16, tap16 + PERIOD / 2),
             "v(xtop.vctrl)": 0.95 + vctrl_slope * time}
    for phase in range(4):
        rises = tap0[0] + 0.3e-9 + phase * PERIOD / 16 + PERIOD / 4 * np.arange(72)
        if dropped and dropped[0] == phase:
            rises = rises[np.abs(rises - dropped[1]) > PERIOD / 8]
        found[f"v(lane3_ph{phase})"] = square(time, rises, rises + PERIOD / 8)
    return time, found


def figures(**options):
    time, found = waves(**options)
    return check_figures(SETTING, time, found, PERIOD, COUNTED, CORRECTED)


def test_four_rises_and_a_correction_on_a_record_that_ends_after_cycle_16_is_read():
    found = figures()
    assert found["check_edges"] == [4, 4]
    assert found["check_correction"] == [1]
    assert found["check_first_err_ps"][0] == pytest.approx(100, abs=0.5)
    assert found["check_last_err_ps"][0] == pytest.approx(100 * 0.75 ** 5, abs=0.5)
    assert found["check_vctrl_mv"][0] == pytest.approx(1e5 * 5 * PERIOD * 1e3, rel=1e-3)


def test_a_missing_rise_in_the_last_counted_cycle_shows():
    tap0_15 = FIRST_TAP0 + 15 * PERIOD
    assert figures(dropped=(2, tap0_15 + 0.3e-9 + 2 * PERIOD / 16 + PERIOD / 4))["check_edges"] == [3, 4]


def test_a_missing_rise_after_the_counted_cycles_is_not_counted():
    tap0_16 = FIRST_TAP0 + 16 * PERIOD
    assert figures(dropped=(0, tap0_16 + 0.3e-9 + PERIOD / 4))["check_edges"] == [4, 4]


@pytest.mark.parametrize("late, shrink, slope", [(100e-12, 1.05, 1e5), (100e-12, 0.75, -1e5)],
                         ids=["error grows", "vctrl falls"])
def test_a_wrong_correction_reads_0(late, shrink, slope):
    assert figures(errors=errors_by_cycle(late, shrink), vctrl_slope=slope)["check_correction"] == [0]


@pytest.mark.parametrize("end_after", [0.5e-9, -1e-9], ids=["before lane 3 closes cycle 15", "before cycle 16"])
def test_a_record_that_ends_early_fails(end_after):
    with pytest.raises(BenchError):
        figures(end_after=end_after)
