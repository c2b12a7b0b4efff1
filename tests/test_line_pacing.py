import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_bench.characterise import (AFTER_PULSE, EDGE, PERIOD, _pacing, _waits,  # noqa: E402
                                        controlled_transient, pwl)
from fairtap_bench.ngspice import BenchError  # noqa: E402
from fairtap_meas import crossings, exponential_time_constant  # noqa: E402

# A matched transmission line stands in for the delay line, so tap 16 is the reference 3 ns late
DELAY = 3e-9
WAIT = 5e-9
STEP = 20e-12
SCHEDULE = [(1.0, WAIT, "level"), (0.9, WAIT, "level"), (0.8, WAIT, "probe")]
# The second level's bound ends it before its pulse's fall reaches tap 16
SPANS = [PERIOD + DELAY + 2e-9, PERIOD + 1e-9, PERIOD / 2 + DELAY + 2e-9]
NAMES = [f"{name}{index}" for index in range(3) for name in ("start", "done")]


@pytest.fixture
def paced(bare_setting):
    setting = bare_setting
    vdd = setting.vdd
    rise = 2e-9 + EDGE + WAIT
    reference = [(0.0, vdd), (2e-9, vdd), (2e-9 + EDGE, 0.0), (rise, 0.0), (rise + EDGE, vdd),
                 (rise + PERIOD, vdd), (rise + PERIOD + EDGE, 0.0)]
    control = [(0.0, SCHEDULE[0][0])]
    body = [".subckt stand_in in", f"tline in 0 tap16 0 z0=50 td={DELAY}", "rload tap16 0 50", ".ends",
            f"vrefp srcp 0 {pwl(reference)}", "xp srcp stand_in", f"vvcp vcp 0 {pwl(control)}", "rvcp vcp 0 1k"]
    lines = _pacing("p", vdd, SCHEDULE, reference, control, SPANS, 80e-9, STEP)
    return setting, body, lines


def test_each_level_starts_after_tap16_has_passed_the_last_pulse(paced):
    setting, body, lines = paced
    t, waves, times = controlled_transient(setting, "paced", body, lines, ["v(xp.tap16)", "v(vcp)", "v(srcp)"], NAMES)
    half = setting.vdd / 2
    assert times["start0"] == pytest.approx(2e-9 + EDGE + WAIT, abs=1e-15)

    # The first level ends one step after its pulse's fall at tap 16
    fall = crossings(t, waves["v(xp.tap16)"], half, "fall")
    passed = fall[fall > times["start0"]][0]
    assert passed == pytest.approx(times["start0"] + PERIOD + EDGE / 2 + DELAY, abs=2e-12)
    assert 0 <= times["done0"] - passed <= STEP
    assert times["start1"] == pytest.approx(times["done0"] + AFTER_PULSE + WAIT, abs=1e-15)

    # The second is cut off by its bound, with its fall still on the way
    assert times["done1"] == pytest.approx(times["start1"] + SPANS[1], abs=STEP)
    assert times["start2"] == pytest.approx(times["done1"] + AFTER_PULSE + WAIT, abs=1e-15)

    # The probe's pulse is half a period wide, and the run ends once it has passed
    rises = crossings(t, waves["v(srcp)"], half, "rise")
    falls = crossings(t, waves["v(srcp)"], half, "fall")
    starts = np.array([times[f"start{index}"] for index in range(3)])
    assert rises[-3:] == pytest.approx(starts + EDGE / 2, abs=1e-12)
    assert falls[-1] - rises[-1] == pytest.approx(PERIOD / 2, abs=1e-12)
    assert t[-1] == pytest.approx(times["done2"], abs=1e-15)
    assert times["done2"] - times["start2"] == pytest.approx(PERIOD / 2 + EDGE / 2 + DELAY, abs=STEP)

    # vctrl moves to each level AFTER_PULSE after the last level ended, over 1 ns
    for index, (level, _, _) in enumerate(SCHEDULE):
        switch = times[f"done{index - 1}"] + AFTER_PULSE if index else 0.0
        settled = t > switch + 1.01e-9
        if index < 2:
            settled &= t < times[f"done{index}"] + AFTER_PULSE
        assert waves["v(vcp)"][settled] == pytest.approx(level, abs=1e-9)


def test_paced_run_fails_without_the_times_it_prints(paced):
    setting, body, lines = paced
    with pytest.raises(BenchError):
        controlled_transient(setting, "paced", body, lines, ["v(xp.tap16)"], NAMES + ["start3"])


def test_run_that_counts_its_pulses_keeps_every_time_point_of_the_whole_run(paced):
    setting, body, _ = paced
    end = 2e-9 + EDGE + WAIT + PERIOD + DELAY + 10e-9
    whole = [f"tran {STEP / 10:.4e} {end:.6e} 0 {STEP:.4e}"]
    # The start's fall at tap 16, then the one pulse
    cut = _waits("v(xp.tap16)", setting.vdd / 2, "<><", go=whole[0])
    probes = ["v(xp.tap16)", "v(srcp)"]
    t_whole, waves_whole, _ = controlled_transient(setting, "whole", body, whole, probes, [])
    t_cut, waves_cut, _ = controlled_transient(setting, "cut", body, cut, probes, [])
    fall = crossings(t_whole, waves_whole["v(xp.tap16)"], setting.vdd / 2, "fall")[-1]
    assert t_whole[-1] == pytest.approx(end)
    assert fall < t_cut[-1] <= fall + STEP
    assert np.array_equal(t_cut, t_whole[:t_cut.size])
    for probe in probes:
        assert np.array_equal(waves_cut[probe], waves_whole[probe][:t_cut.size])


def test_settling_run_stops_once_past_its_level(paced):
    setting, _, _ = paced
    vdd = setting.vdd
    body = ["vs s 0 1.8", "rs s vp 20k", "cs vp 0 1p", ".ic v(vp)=0"]
    lines = [f"stop when v(vp) > {0.95 * vdd:.6g}", "tran 2.0000e-10 4.000000e-07 0 2.0000e-09"]
    t, waves, _ = controlled_transient(setting, "settle", body, lines, ["v(vp)"], [])
    assert waves["v(vp)"][-1] >= 0.95 * vdd > waves["v(vp)"][-2]
    assert t[-1] < 70e-9
    assert exponential_time_constant(t, waves["v(vp)"], vdd, 0.1 * vdd, 0.9 * vdd) == pytest.approx(20e-9, rel=0.02)
