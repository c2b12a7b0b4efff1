import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_meas import (  # noqa: E402
    MeasurementError,
    average_power,
    crossings,
    cycle_errors,
    duty_cycles,
    largest_magnitude,
    lock_error,
    loop_beta,
    net_charge,
    read_wrdata,
    spacing_errors,
    zero_crossing,
)

ns = 1e-9
ps = 1e-12
PERIOD = 8 * ns


def approx_ps(values):
    return pytest.approx(values, abs=0.01 * ps)


def approx_rel(values):
    # pytest.approx allows 1e-12 absolute by default, which would pass any femtocoulomb figure
    return pytest.approx(values, rel=1e-9, abs=0)


# wrdata reader

def write_wrdata(path, header, rows):
    # Same layout as ngspice, a sign column and eight decimals per field
    lines = ["".join(f" {name:<15}" for name in header)]
    lines += ["".join(f" {value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


GOOD_ROWS = [
    [0.0, 0.0, 1.8, -1e-3],
    [1e-10, 0.9, 1.7, -2e-3],
    [2e-10, 1.8, 1.6, -3e-3],
]


def test_read_wrdata_columns(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", ["time", "v(tap0)", "v(tap16)", "vdd#branch"], GOOD_ROWS)

    time, vectors = read_wrdata(path, ["vdd#branch", "v(tap0)"])

    assert time == approx_rel([0.0, 1e-10, 2e-10])
    assert vectors["v(tap0)"] == approx_rel([0.0, 0.9, 1.8])
    assert vectors["vdd#branch"] == approx_rel([-1e-3, -2e-3, -3e-3])
    assert set(vectors) == {"vdd#branch", "v(tap0)"}


def test_read_wrdata_real_ngspice_layout(tmp_path):
    text = (
        " time            v(a)            b              \n"
        " 0.00000000e+00  0.00000000e+00  1.80000000e+00 \n"
        " 3.00000000e-13  9.00000000e-01 -4.30436134e-12 \n"
    )
    path = tmp_path / "ngspice.txt"
    path.write_text(text)

    time, vectors = read_wrdata(path, ["b"])

    assert time == approx_rel([0.0, 3e-13])
    assert vectors["b"] == approx_rel([1.8, -4.30436134e-12])


@pytest.mark.parametrize(
    "header, rows, names",
    [
        (["time", "v(tap0)", "v(tap16)", "vdd#branch"], GOOD_ROWS, ["v(tap1)"]),
        (["time", "v(tap0)", "v(tap16)", "vdd#branch"], GOOD_ROWS[:1], ["v(tap0)"]),
        (["time", "v(tap0)", "v(tap16)", "vdd#branch"], [GOOD_ROWS[0], GOOD_ROWS[0], GOOD_ROWS[2]], ["v(tap0)"]),
        (["time", "v(tap0)", "v(tap16)", "vdd#branch"], [GOOD_ROWS[1], GOOD_ROWS[0]], ["v(tap0)"]),
        (["time", "v(tap0)", "v(tap16)", "vdd#branch"], [GOOD_ROWS[0], GOOD_ROWS[1][:3]], ["v(tap0)"]),
        (["time", "v(tap0)", "v(tap16)", "vdd#branch"], [GOOD_ROWS[0], [1e-10, np.nan, 0, 0]], ["v(tap0)"]),
        (["v(tap0)", "time", "v(tap16)", "vdd#branch"], GOOD_ROWS, ["v(tap0)"]),
        (["time", "v(tap0)", "v(tap0)", "vdd#branch"], GOOD_ROWS, ["v(tap0)"]),
    ],
    ids=["missing name", "one row", "time repeats", "time falls", "short row", "nan", "no time", "repeated name"],
)
def test_read_wrdata_rejects(tmp_path, header, rows, names):
    path = write_wrdata(tmp_path / "run.txt", header, rows)
    with pytest.raises(MeasurementError):
        read_wrdata(path, names)


def test_read_wrdata_rejects_text_field(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", ["time", "v(tap0)"], [[0.0, 0.0], [1e-10, 1.8]])
    path.write_text(path.read_text().replace("1.80000000e+00", "failed"))
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(tap0)"])


def test_read_wrdata_rejects_missing_or_empty_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt", ["v(tap0)"])

    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(MeasurementError):
        read_wrdata(empty, ["v(tap0)"])


def test_read_wrdata_rejects_bare_string_of_names(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", ["time", "v(tap0)", "v(tap16)", "vdd#branch"], GOOD_ROWS)
    with pytest.raises(MeasurementError):
        read_wrdata(path, "v(tap0)")


# crossings

# Slow rise, fast fall, so a swapped edge or level lands on a different time
SAW_T = np.array([0.0, 2.0, 2.5, 4.5, 5.0]) * ns
SAW_V = np.array([0.0, 1.8, 0.0, 1.8, 0.0])


def test_crossings_rise_and_fall():
    assert crossings(SAW_T, SAW_V, 0.45, "rise") == approx_ps(np.array([0.5, 3.0]) * ns)
    assert crossings(SAW_T, SAW_V, 0.45, "fall") == approx_ps(np.array([2.375, 4.875]) * ns)


def test_crossings_sample_on_level_counts_once():
    t = np.arange(5) * ns
    v = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
    assert crossings(t, v, 0.9, "rise") == approx_ps([1 * ns])
    assert crossings(t, v, 0.9, "fall") == approx_ps([3 * ns])


def test_crossings_none_is_empty():
    assert crossings(SAW_T, SAW_V, 2.0, "rise").size == 0


@pytest.mark.parametrize(
    "t, v, level, edge",
    [
        (SAW_T, SAW_V, 0.9, "rising"),
        (SAW_T, SAW_V[:-1], 0.9, "rise"),
        (SAW_T[::-1], SAW_V, 0.9, "rise"),
        (SAW_T, np.where(SAW_V > 1, np.nan, SAW_V), 0.9, "rise"),
        (SAW_T[:1], SAW_V[:1], 0.9, "rise"),
        (SAW_T, SAW_V, "half", "rise"),
    ],
    ids=["bad edge", "length", "time reversed", "nan", "one sample", "text level"],
)
def test_crossings_rejects(t, v, level, edge):
    with pytest.raises(MeasurementError):
        crossings(t, v, level, edge)


# cycle errors and lock error

TAP0 = 1 * ns + PERIOD * np.arange(6)


def test_cycle_errors_sign_and_pairing():
    offsets = np.array([30, -10, 5, 0, -25]) * ps
    tap16 = TAP0[:5] + PERIOD + offsets

    assert cycle_errors(TAP0, tap16) == approx_ps(offsets)
    assert cycle_errors(TAP0, TAP0[:5] + PERIOD - offsets) == approx_ps(-offsets)


def test_cycle_errors_stop_at_last_reference_edge():
    tap16 = TAP0 + PERIOD + 20 * ps
    assert cycle_errors(TAP0, tap16) == approx_ps(np.full(5, 20 * ps))


@pytest.mark.parametrize(
    "tap0, tap16",
    [
        (TAP0, TAP0[1:] + PERIOD),
        (TAP0, TAP0 + 20 * ps),
        (TAP0, []),
        (TAP0[:1], TAP0 + PERIOD),
        (TAP0[::-1], TAP0 + PERIOD),
        (TAP0, np.append(TAP0[:3] + PERIOD, np.nan)),
    ],
    ids=["tap 16 list one cycle late", "tap 16 list one cycle early", "no tap 16", "one tap 0", "unsorted", "nan"],
)
def test_cycle_errors_rejects(tap0, tap16):
    with pytest.raises(MeasurementError):
        cycle_errors(tap0, tap16)


@pytest.mark.parametrize(
    "errors, expected",
    [
        ([99, 12, 3, 1, 99], 12),
        ([99, 1, 3, 12, 99], 12),
        ([99, 2, -15, 3, 99], 15),
        ([99, -1, -2, -3, 99], 3),
    ],
    ids=["worst first", "worst last", "negative worst", "all negative"],
)
def test_lock_error_window(errors, expected):
    assert lock_error(np.array(errors) * ps, 1, 3) == approx_ps(expected * ps)


def test_lock_error_single_cycle():
    assert lock_error(np.array([5, -7, 9]) * ps, 1, 1) == approx_ps(7 * ps)


@pytest.mark.parametrize(
    "errors, first, last",
    [
        ([1, 2, 3], 1, 3),
        ([1, 2, 3], 2, 1),
        ([1, 2, 3], -1, 1),
        ([1, 2, 3], 0.0, 2),
        ([], 0, 0),
        ([1, np.nan, 3], 0, 2),
        ("1 2 3", 0, 2),
    ],
    ids=["past the end", "reversed", "negative", "float index", "empty", "nan", "text"],
)
def test_lock_error_rejects(errors, first, last):
    with pytest.raises(MeasurementError):
        lock_error(errors, first, last)


@pytest.mark.parametrize(
    "values, expected",
    [([-40, 3, 7], 40), ([3, 7, 40], 40), ([3, -50, 40], 50)],
    ids=["worst first", "worst last", "negative worst"],
)
def test_largest_magnitude(values, expected):
    assert largest_magnitude(values) == expected


def test_largest_magnitude_rejects_empty():
    with pytest.raises(MeasurementError):
        largest_magnitude([])


# duty cycle

RISES = np.arange(5) * 2 * ns
FALLS = np.array([0.9, 3.1, 4.8, 7.0]) * ns


def test_duty_cycles_window():
    assert duty_cycles(RISES, FALLS, 2 * ns, 6 * ns) == pytest.approx([55.0, 40.0])
    assert duty_cycles(RISES, FALLS, 0.0, 8 * ns) == pytest.approx([45.0, 55.0, 40.0, 50.0])


def test_duty_cycles_swapped_edges_differ():
    falls_as_rises = np.array([0.9, 3.1, 4.8, 7.0]) * ns
    rises_as_falls = np.array([2.0, 4.0, 6.0]) * ns
    assert duty_cycles(falls_as_rises, rises_as_falls, 3 * ns, 4 * ns) == pytest.approx([100 * 0.9 / 1.7])


@pytest.mark.parametrize(
    "rises, falls, t0, t1",
    [
        (RISES, FALLS, 2 * ns, 9 * ns),
        (RISES, FALLS, -1 * ns, 6 * ns),
        (RISES, np.sort(np.append(FALLS, 3.5 * ns)), 2 * ns, 6 * ns),
        (RISES, np.delete(FALLS, 1), 2 * ns, 6 * ns),
        (RISES, FALLS, 6 * ns, 2 * ns),
        (RISES, [], 2 * ns, 6 * ns),
        (RISES[::-1], FALLS, 2 * ns, 6 * ns),
        (RISES, FALLS, np.nan, 6 * ns),
    ],
    ids=["past the end", "before the start", "two falls", "no fall", "reversed window", "no falls", "unsorted", "nan"],
)
def test_duty_cycles_rejects(rises, falls, t0, t1):
    with pytest.raises(MeasurementError):
        duty_cycles(rises, falls, t0, t1)


# quadrature spacing

PH0 = np.arange(4) * 2 * ns
IDEAL = PERIOD / 16


def quadrature(late1=0.0, late2=0.0, late3=0.0):
    return [PH0, PH0 + IDEAL + late1, PH0 + 2 * IDEAL + late2, PH0 + 3 * IDEAL + late3]


def test_spacing_errors_known_offsets():
    errors = spacing_errors(quadrature(late1=10 * ps, late3=-20 * ps), IDEAL, 0.0, 4 * ns)
    assert errors == approx_ps(np.array([10, -10, -20, 20, 10, -10, -20, 20]) * ps)
    assert largest_magnitude(errors) == approx_ps(20 * ps)


def test_spacing_errors_scale_with_ideal():
    errors = spacing_errors(quadrature(), 2 * IDEAL, 0.0, 2 * ns)
    assert errors == approx_ps(np.full(4, -IDEAL))


@pytest.mark.parametrize(
    "rises, ideal, t0, t1",
    [
        ([PH0, PH0 + 3 * IDEAL, PH0 + 2 * IDEAL, PH0 + IDEAL], IDEAL, 0.0, 4 * ns),
        ([PH0, PH0 + IDEAL, np.delete(PH0, 1) + 2 * IDEAL, PH0 + 3 * IDEAL], IDEAL, 0.0, 4 * ns),
        ([PH0, PH0 + IDEAL, PH0 + 2 * IDEAL], IDEAL, 0.0, 4 * ns),
        (quadrature(), 0.0, 0.0, 4 * ns),
        (quadrature(), IDEAL, 0.0, 7 * ns),
        (quadrature(), IDEAL, 4 * ns, 0.0),
        ([PH0, PH0 + IDEAL, [np.nan], PH0 + 3 * IDEAL], IDEAL, 0.0, 4 * ns),
    ],
    ids=["order 0 270 180 90", "missing ph2 rise", "three phases", "zero ideal", "past the end", "reversed window", "nan"],
)
def test_spacing_errors_rejects(rises, ideal, t0, t1):
    with pytest.raises(MeasurementError):
        spacing_errors(rises, ideal, t0, t1)


# power and charge

RAMP_T = np.array([0.0, 10.0]) * ns
RAMP_I = np.array([0.0, 2e-3])


def test_average_power_interpolates_window_ends():
    assert average_power(RAMP_T, RAMP_I, 1.8, 2.5 * ns, 7.5 * ns) == approx_rel(1.8e-3)
    assert average_power(RAMP_T, RAMP_I, 1.8, 0.0, 5 * ns) == approx_rel(0.9e-3)


def test_average_power_supply_waveform():
    assert average_power(RAMP_T, [1e-3, 1e-3], [1.6, 2.0], 0.0, 10 * ns) == approx_rel(1.8e-3)


@pytest.mark.parametrize(
    "t, current, vdd, t0, t1",
    [
        (RAMP_T, -RAMP_I, 1.8, 0.0, 10 * ns),
        (RAMP_T, RAMP_I, 1.8, 0.0, 11 * ns),
        (RAMP_T, RAMP_I, 1.8, -1 * ns, 5 * ns),
        (RAMP_T, RAMP_I[:1], 1.8, 0.0, 5 * ns),
        (RAMP_T, [0.0, np.nan], 1.8, 0.0, 5 * ns),
        (RAMP_T, RAMP_I, [1.8], 0.0, 5 * ns),
        (RAMP_T, RAMP_I, "1.8", 0.0, 5 * ns),
        (RAMP_T, RAMP_I, 1.8, 5 * ns, 5 * ns),
    ],
    ids=["ngspice sign", "past the end", "before the start", "length", "nan", "vdd length", "text vdd", "empty window"],
)
def test_average_power_rejects(t, current, vdd, t0, t1):
    with pytest.raises(MeasurementError):
        average_power(t, current, vdd, t0, t1)


PULSE_T = np.array([0.0, 0.1, 1.0, 1.1, 1.2, 2.1, 2.2, 3.0]) * ns
PULSE_I = np.array([0, 100, 100, 0, -50, -50, 0, 0]) * 1e-6


def test_net_charge_signed():
    assert net_charge(PULSE_T, PULSE_I, 0.0, 3 * ns) == approx_rel(50e-15)
    assert net_charge(PULSE_T, PULSE_I, 0.0, 1.1 * ns) == approx_rel(100e-15)
    assert net_charge(PULSE_T, PULSE_I, 1.1 * ns, 3 * ns) == approx_rel(-50e-15)
    assert net_charge(PULSE_T, PULSE_I, 0.5 * ns, 0.6 * ns) == approx_rel(10e-15)


@pytest.mark.parametrize(
    "t, current, t0, t1",
    [
        (PULSE_T, PULSE_I, 0.0, 4 * ns),
        (PULSE_T, PULSE_I[:-1], 0.0, 3 * ns),
        (PULSE_T[::-1], PULSE_I, 0.0, 3 * ns),
        (PULSE_T, np.where(PULSE_I < 0, np.nan, PULSE_I), 0.0, 3 * ns),
        (PULSE_T, PULSE_I, 2 * ns, 1 * ns),
        (PULSE_T, None, 0.0, 3 * ns),
    ],
    ids=["past the end", "length", "time reversed", "nan", "reversed window", "none"],
)
def test_net_charge_rejects(t, current, t0, t1):
    with pytest.raises(MeasurementError):
        net_charge(t, current, t0, t1)


# offset search

OFFSETS = np.array([-20, -10, 0, 10, 20]) * ps


def test_zero_crossing_linear():
    assert zero_crossing(OFFSETS, 2 * OFFSETS - 6 * ps) == approx_ps(3 * ps)
    assert zero_crossing(OFFSETS, 6 * ps - 2 * OFFSETS) == approx_ps(3 * ps)
    assert zero_crossing(OFFSETS[::-1], (2 * OFFSETS - 6 * ps)[::-1]) == approx_ps(3 * ps)


def test_zero_crossing_uses_bracketing_pair():
    assert zero_crossing([0, 1, 2, 3], [-3, -1, 2, 5]) == pytest.approx(1 + 1 / 3)


def test_zero_crossing_exact_zero_sample():
    assert zero_crossing([0, 1, 2], [-1, 0, 4]) == 1.0


@pytest.mark.parametrize(
    "x, y",
    [
        ([0, 1, 2], [1, 2, 3]),
        ([0, 1, 2], [-1, -2, 0]),
        ([0, 1, 2, 3], [-1, 1, -1, 1]),
        ([0, 1, 2], [0, 0, 0]),
        ([0, 1, 2, 3], [0, -1, 1, 2]),
        ([0, 1, 2, 3], [-1, 0, 0, 1]),
        ([0, 2, 1], [-1, 1, 2]),
        ([0, 1, 2], [-1, 1]),
        ([0, 1], [-1, "x"]),
    ],
    ids=["no change", "touches zero", "three changes", "all zero", "zero outside bracket", "two zeros", "x not monotonic", "length", "text"],
)
def test_zero_crossing_rejects(x, y):
    with pytest.raises(MeasurementError):
        zero_crossing(x, y)


# Loop gain

def _decay(beta, start, offset, cycles=30):
    return [offset + start * (1 - beta) ** k for k in range(cycles)]


@pytest.mark.parametrize("beta", [0.08, 0.16, 0.30, 0.6])
def test_loop_beta_known_decay_with_static_offset(beta):
    assert loop_beta(_decay(beta, 100e-12, 3e-12), 1, 15, 3e-12) == pytest.approx(beta, abs=1e-9)


def test_loop_beta_tells_half_from_whole():
    assert loop_beta(_decay(0.16, 100e-12, 0), 0, 10, 0) == pytest.approx(0.16, rel=1e-9)
    assert loop_beta(_decay(0.08, 100e-12, 0), 0, 10, 0) == pytest.approx(0.08, rel=1e-9)


def test_loop_beta_same_for_early_and_late_start():
    late = _decay(0.2, 100e-12, 1e-12)
    early = _decay(0.2, -100e-12, 1e-12)
    assert loop_beta(late, 0, 12, 1e-12) == pytest.approx(loop_beta(early, 0, 12, 1e-12), rel=1e-9)


def test_loop_beta_negative_for_a_growing_error():
    assert loop_beta(_decay(-0.1, 10e-12, 0), 0, 10, 0) == pytest.approx(-0.1, rel=1e-9)


def test_loop_beta_ignores_settled_value_only_when_told():
    errors = _decay(0.16, 100e-12, 20e-12)
    assert loop_beta(errors, 0, 10, 20e-12) == pytest.approx(0.16, rel=1e-9)
    assert loop_beta(errors, 0, 10, 0) < 0.16


@pytest.mark.parametrize("errors, first, last, settled", [
    ([1e-12] * 20, 0, 10, 1e-12),
    (_decay(0.16, 100e-12, 0), 0, 2, 0),
    (_decay(0.16, 100e-12, 0, cycles=8), 0, 10, 0),
    (_decay(1.5, 100e-12, 0), 0, 10, 0),
    ("garbled", 0, 10, 0),
    ([1.0, float("nan"), 0.5, 0.25, 0.1], 0, 4, 0),
    (_decay(0.16, 100e-12, 0), 0, 10, "zero"),
])
def test_loop_beta_refuses_bad_input(errors, first, last, settled):
    with pytest.raises(MeasurementError):
        loop_beta(errors, first, last, settled)
