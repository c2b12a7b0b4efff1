"""Tests of the random jitter estimate's measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_meas import MeasurementError  # noqa: E402
from fairtap_meas.jitter import (band_variance, baseline_shifts, cycle_edges, flicker_area,  # noqa: E402
                                 flicker_variance, impulse_sensitivity, loop_transfer, read_spectrum,
                                 vctrl_density, white_flicker, white_variance)

CASES = Path(__file__).resolve().parent / "cases"


# Kick shifts and the ISF

def test_cycle_edges_picks_one_crossing_per_cycle():
    starts = np.array([0.0, 4e-9, 8e-9])
    crossings = np.array([0.5e-9, 2.5e-9, 4.51e-9, 6.5e-9, 8.49e-9, 10.5e-9])
    assert cycle_edges(crossings, starts, 0.5e-9, 0.3e-9) == pytest.approx([0.5e-9, 4.51e-9, 8.49e-9])


def test_cycle_edges_refuses_a_missing_or_doubled_edge():
    starts = np.array([0.0, 4e-9])
    with pytest.raises(MeasurementError):
        cycle_edges(np.array([0.5e-9]), starts, 0.5e-9, 0.3e-9)
    with pytest.raises(MeasurementError):
        cycle_edges(np.array([0.4e-9, 0.6e-9, 4.5e-9]), starts, 0.5e-9, 0.3e-9)


def test_baseline_follows_a_drift_between_clean_cycles():
    drift = 1e-12 * np.arange(9)
    kicked = np.array([0, 1, 1, 1, 0, 1, 1, 1, 0], dtype=bool)
    times = 500e-12 + drift + kicked * 2e-12
    assert baseline_shifts(times, ~kicked) == pytest.approx(kicked * 2e-12, abs=1e-18)


def test_baseline_refuses_a_kick_outside_the_clean_cycles():
    with pytest.raises(MeasurementError):
        baseline_shifts(np.zeros(4), np.array([False, True, False, True]))


def test_isf_is_shift_over_charge_in_time_order():
    taus, isf = impulse_sensitivity([30e-12, -10e-12, 10e-12], [1e-12, -2e-12, 4e-12], 1e-15)
    assert taus == pytest.approx([-10e-12, 10e-12, 30e-12])
    assert isf == pytest.approx([-2e3, 4e3, 1e3])


def test_isf_catches_a_charge_off_by_two_and_a_swapped_sign():
    taus, shifts = [0.0, 10e-12, 20e-12], [2e-12, 3e-12, 2e-12]
    right = impulse_sensitivity(taus, shifts, 1e-15)[1]
    assert impulse_sensitivity(taus, shifts, 2e-15)[1] == pytest.approx(right / 2)
    assert impulse_sensitivity(taus, shifts, -1e-15)[1] == pytest.approx(-right)
    with pytest.raises(MeasurementError):
        impulse_sensitivity(taus, shifts, 0.0)


def test_isf_refuses_garbled_kicks():
    with pytest.raises(MeasurementError):
        impulse_sensitivity([0.0, 1e-12, 1e-12], [1e-12, 1e-12, 1e-12], 1e-15)
    with pytest.raises(MeasurementError):
        impulse_sensitivity([0.0, 1e-12, float("nan")], [1e-12, 1e-12, 1e-12], 1e-15)
    with pytest.raises(MeasurementError):
        impulse_sensitivity([0.0, 1e-12, 2e-12], [1e-12, 1e-12], 1e-15)


# Noise weighting

def test_flat_isf_and_white_noise_give_the_closed_form():
    # Gamma = 2 ps/fC for 300 ps, S = 1e-22 A^2/Hz: variance Gamma^2 S / 2 T
    gamma, level, width = 2e3, 1e-22, 300e-12
    taus = np.linspace(0, width, 31)
    variance = white_variance(taus, np.full(taus.size, gamma), [0, width], [level, level])
    assert variance == pytest.approx(gamma ** 2 * level / 2 * width, rel=1e-9)


def test_white_variance_catches_a_charge_off_by_two():
    taus = np.linspace(0, 300e-12, 31)
    isf = 2e3 * np.sin(np.pi * taus / 300e-12)
    right = white_variance(taus, isf, [0, 300e-12], [1e-22, 1e-22])
    assert white_variance(taus, isf / 2, [0, 300e-12], [1e-22, 1e-22]) == pytest.approx(right / 4)


def test_white_variance_weighs_the_noise_where_the_isf_is():
    # The noise changes across the edge; the ISF sits in the first half only
    taus = np.linspace(0, 200e-12, 21)
    isf = np.where(taus <= 100e-12, 1e3, 0.0)
    early = white_variance(taus, isf, [0, 100e-12, 200e-12], [1e-22, 1e-22, 9e-22])
    late = white_variance(taus, isf, [0, 100e-12, 200e-12], [9e-22, 9e-22, 1e-22])
    assert early < late / 5


def test_flicker_of_one_sign_adds_and_a_swapped_sign_cancels():
    taus = np.linspace(0, 100e-12, 11)
    area = flicker_area(taus, np.full(taus.size, 1e3), [0, 100e-12], [4e-16, 4e-16])
    assert area == pytest.approx(1e3 * 2e-8 * 100e-12)
    half = np.where(taus < 50e-12, 1e3, -1e3)
    half[5] = 0.0
    assert flicker_area(taus, half, [0, 100e-12], [4e-16, 4e-16]) == pytest.approx(0.0, abs=1e-30)


def test_flicker_band_gives_k_ln_25000():
    assert flicker_variance(3e-12, 10e3, 250e6) == pytest.approx(9e-24 * math.log(25000))
    with pytest.raises(MeasurementError):
        flicker_variance(3e-12, 250e6, 10e3)


def test_band_integral_of_a_1_over_f_density():
    frequencies = np.geomspace(1e3, 1e9, 61)
    assert band_variance(frequencies, 2e-30 / frequencies, 10e3, 250e6) == pytest.approx(
        2e-30 * math.log(25000), rel=1e-4)
    with pytest.raises(MeasurementError):
        band_variance(frequencies, 2e-30 / frequencies, 100.0, 250e6)


def test_white_and_flicker_fit():
    frequencies = np.geomspace(10e3, 250e6, 23)
    white, flicker, exponent = white_flicker(frequencies, [3e-24 + 6e-18 / frequencies,
                                                           1e-24 + 2e-18 / frequencies])
    assert exponent == pytest.approx(1.0)
    assert white == pytest.approx([3e-24, 1e-24], rel=1e-6)
    assert flicker == pytest.approx([6e-18, 2e-18], rel=1e-6)


def test_fit_finds_the_flicker_exponent():
    frequencies = np.geomspace(10e3, 250e6, 23)
    white, flicker, exponent = white_flicker(frequencies, [3e-24 + 6e-19 / frequencies ** 0.85])
    assert exponent == pytest.approx(0.85)
    assert flicker[0] == pytest.approx(6e-19, rel=1e-6)


def test_fit_refuses_a_spectrum_that_is_not_white_plus_flicker():
    frequencies = np.geomspace(10e3, 250e6, 23)
    with pytest.raises(MeasurementError):
        white_flicker(frequencies, [1e-10 / frequencies ** 2])
    with pytest.raises(MeasurementError):
        white_flicker(frequencies, [np.zeros(frequencies.size)])
    with pytest.raises(MeasurementError):
        white_flicker(frequencies, [])


def test_flicker_band_with_another_exponent():
    exponent = 0.85
    expected = 4 * (250e6 ** 0.15 - 10e3 ** 0.15) / 0.15
    assert flicker_variance(2.0, 10e3, 250e6, exponent) == pytest.approx(expected)
    frequencies = np.geomspace(1e3, 1e9, 61)
    assert band_variance(frequencies, 4 / frequencies ** exponent, 10e3, 250e6) == pytest.approx(expected, rel=1e-4)


def test_loop_transfer_at_low_frequency_is_one_over_beta_squared():
    assert loop_transfer(np.array([1e3]), 0.2, 8e-9)[0] == pytest.approx(25, rel=1e-4)
    with pytest.raises(MeasurementError):
        loop_transfer(np.array([1e3]), 2.5, 8e-9)


def test_white_pump_charge_through_the_loop():
    # White charge sequence of variance s2 on C: x variance s2 / (C^2 beta (2 - beta))
    period, pulse, white, capacitance, beta, gain = 8e-9, 150e-12, 2e-23, 5e-12, 0.2, 20e-9
    frequencies = np.geomspace(1.0, 62.5e6, 4001)
    density = vctrl_density(frequencies, np.full(frequencies.size, white), pulse, capacitance, beta, period, gain)
    expected = gain ** 2 * white / 2 * pulse / capacitance ** 2 / (beta * (2 - beta))
    assert band_variance(frequencies, density, 1.0, 62.5e6) == pytest.approx(expected, rel=0.01)
    doubled = vctrl_density(frequencies, np.full(frequencies.size, white), 2 * pulse, capacitance, beta, period, gain)
    assert band_variance(frequencies, doubled, 1.0, 62.5e6) == pytest.approx(2 * expected, rel=0.01)
    with pytest.raises(MeasurementError):
        vctrl_density(frequencies, np.full(frequencies.size, -white), pulse, capacitance, beta, period, gain)


def test_slow_pump_noise_counts_as_pulse_times_current():
    # 1/f above a white floor: the excess charge is pulse * i, far less than the white gating gives
    period, pulse, capacitance, beta, gain = 8e-9, 150e-12, 5e-12, 0.2, 20e-9
    frequencies = np.geomspace(10e3, 62.5e6, 200)
    current = 1e-23 + 1e-15 / frequencies
    density = vctrl_density(frequencies, current, pulse, capacitance, beta, period, gain)
    transfer = loop_transfer(frequencies, beta, period)
    white = current.min()
    expected = gain ** 2 / capacitance ** 2 * transfer * (white * pulse * period + (current - white) * pulse ** 2)
    assert density == pytest.approx(expected)
    assert density[0] < gain ** 2 / capacitance ** 2 * transfer[0] * current[0] * pulse * period / 10


# Spectrum files

def test_read_spectrum_squares_the_density():
    frequencies, density = read_spectrum(CASES / "jitter_noise.txt")
    assert frequencies[0] == pytest.approx(1e4)
    assert density[0] == pytest.approx(1.112168e-11 ** 2)


@pytest.mark.parametrize("text", ["", "frequency onoise\n1e4 1e-11\n", "time v(a)\n1 2\n2 3\n3 4\n",
                                  "frequency noise1.onoise_spectrum\n1e4 1e-11\n2e4 x\n3e4 1e-11\n",
                                  "frequency noise1.onoise_spectrum\n1e4 1e-11\n2e4 0\n3e4 1e-11\n"])
def test_read_spectrum_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_spectrum(path)


def test_read_spectrum_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_spectrum(tmp_path / "absent.txt")
