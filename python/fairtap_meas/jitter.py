"""Random jitter estimate: impulse sensitivities from charge kicks, weighted by device noise."""

import math

import numpy as np

from .inputs import MeasurementError, increasing, number, positive, same_length, samples


def cycle_edges(crossings, starts, offset, tolerance):
    """The one crossing of each cycle that lies within tolerance of start + offset, as an array.

    A cycle with no such crossing, or with two, raises.
    """
    crossings = samples("crossings", crossings)
    starts = increasing("starts", starts)
    offset = number("offset", offset)
    tolerance = positive("tolerance", tolerance)
    found = []
    for index, start in enumerate(starts):
        near = crossings[np.abs(crossings - start - offset) < tolerance]
        if near.size != 1:
            raise MeasurementError(f"cycle {index}: {near.size} crossings within {tolerance:.3g} s of "
                                   f"{start + offset:.6g} s, expected one")
        found.append(near[0])
    return np.array(found)


def baseline_shifts(times, clean):
    """Shift of an edge in every cycle from the clean cycles' times, interpolated between them.

    times holds the edge's time in each cycle, measured from that cycle's reference edge; clean
    marks the cycles without a kick. The line settles slowly after its start, so the baseline is
    interpolated linearly between the clean cycles on either side, and a cycle outside the span
    of clean cycles raises.
    """
    times = samples("times", times, minimum=2)
    clean = np.asarray(clean, dtype=bool)
    if clean.shape != times.shape:
        raise MeasurementError(f"clean marks {clean.size} cycles for {times.size} edge times")
    index = np.flatnonzero(clean)
    if index.size < 2:
        raise MeasurementError(f"{index.size} clean cycles, need at least two")
    cycles = np.arange(times.size)
    outside = (cycles < index[0]) | (cycles > index[-1])
    if np.any(outside & ~clean):
        raise MeasurementError(f"cycle {int(np.flatnonzero(outside & ~clean)[0])} lies outside the clean cycles")
    return times - np.interp(cycles, index, times[index])


def impulse_sensitivity(taus, shifts, charge):
    """ISF samples (s/C) sorted by kick time: each edge shift over the kick charge.

    taus are the kick times from the kicked node's own clean crossing, and shifts the change of
    the output edge (positive when later). A charge of zero or two kicks at one time raises.
    """
    taus = samples("taus", taus, minimum=3)
    shifts = samples("shifts", shifts, minimum=3)
    same_length("taus", taus, "shifts", shifts)
    charge = number("charge", charge)
    if charge == 0:
        raise MeasurementError("kick charge is zero")
    order = np.argsort(taus)
    taus, shifts = taus[order], shifts[order]
    if np.any(np.diff(taus) <= 0):
        raise MeasurementError("two kicks share one time")
    return taus, shifts / charge


EXPONENTS = np.round(np.arange(0.5, 1.5001, 0.01), 2)


def _fit(frequencies, psd, exponent):
    design = np.column_stack([1 / psd, frequencies ** -exponent / psd])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(psd), rcond=None)
    white, flicker = max(white, 0.0), max(flicker, 0.0)
    return white, flicker, float(np.max(np.abs((white + flicker * frequencies ** -exponent) / psd - 1)))


def white_flicker(frequencies, spectra, worst=0.3):
    """White levels W (A^2/Hz), flicker levels K and one exponent a of spectra fitted as W + K/f^a.

    Every point weighs by its own level, so both ends of a spectrum count. The kit's devices
    give exponents near 0.85 (NMOS) and 1 (PMOS), so a is fitted, one for all spectra of a node,
    from 0.5 to 1.5. A fit that misses any point by more than worst raises.
    """
    frequencies = increasing("frequencies", frequencies, minimum=3)
    if frequencies[0] <= 0:
        raise MeasurementError("a noise spectrum needs positive frequencies")
    spectra = [samples("psd", psd, minimum=3) for psd in spectra]
    if not spectra:
        raise MeasurementError("no noise spectra to fit")
    for psd in spectra:
        same_length("frequencies", frequencies, "psd", psd)
        if np.any(psd <= 0):
            raise MeasurementError("a noise spectrum has a zero or negative level")
    best = None
    for exponent in EXPONENTS:
        fits = [_fit(frequencies, psd, exponent) for psd in spectra]
        misfit = max(fit[2] for fit in fits)
        if best is None or misfit < best[0]:
            best = misfit, exponent, fits
    misfit, exponent, fits = best
    if misfit > worst:
        raise MeasurementError(f"the spectra are not white plus 1/f^a: the fit misses a point by {misfit:.0%}")
    return np.array([fit[0] for fit in fits]), np.array([fit[1] for fit in fits]), float(exponent)


def _on_kicks(name, taus, instants, values):
    instants = increasing(f"{name} instants", instants, minimum=2)
    values = samples(f"{name} values", values, minimum=2)
    same_length(f"{name} instants", instants, f"{name} values", values)
    if np.any(values < 0):
        raise MeasurementError(f"{name}: negative noise level")
    # Beyond the outer instants the level is held
    return np.interp(taus, instants, values)


def white_variance(taus, isf, instants, white):
    """Timing variance (s^2) from white noise: the integral of ISF^2 times the one-sided PSD over two."""
    taus = increasing("taus", taus, minimum=2)
    isf = samples("isf", isf, minimum=2)
    same_length("taus", taus, "isf", isf)
    level = _on_kicks("white", taus, instants, white)
    return float(np.trapezoid(isf ** 2 * level / 2, taus))


def flicker_area(taus, isf, instants, flicker):
    """Flicker weight (s): the integral of ISF times sqrt(K), for a current PSD K/f.

    The flicker current moves little over one transition, so it adds up with one sign across
    the edge. Where several devices share it, this is an upper bound.
    """
    taus = increasing("taus", taus, minimum=2)
    isf = samples("isf", isf, minimum=2)
    same_length("taus", taus, "isf", isf)
    level = _on_kicks("flicker", taus, instants, flicker)
    return float(np.trapezoid(isf * np.sqrt(level), taus))


def flicker_variance(area, low, high, exponent=1.0):
    """Timing variance (s^2) of a timing PSD area^2/f^exponent integrated from low to high."""
    area = number("area", area)
    low, high = positive("low", low), positive("high", high)
    exponent = positive("exponent", exponent)
    if not low < high:
        raise MeasurementError(f"band {low:.4g} to {high:.4g} Hz is empty")
    if abs(exponent - 1) < 1e-9:
        return area ** 2 * math.log(high / low)
    return area ** 2 * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)


def loop_transfer(frequencies, beta, period):
    """|H|^2 from one cycle's charge on vctrl (per unit voltage step) to vctrl's error, the loop closed.

    The loop removes beta of the error each reference cycle: x[n+1] = (1 - beta) x[n] + v[n].
    """
    frequencies = samples("frequencies", frequencies)
    beta, period = number("beta", beta), positive("period", period)
    if not 0 < beta < 2:
        raise MeasurementError(f"loop gain beta {beta:.4g} is outside 0 to 2, where the loop is unstable")
    phase = 2 * np.pi * frequencies * period
    return 1 / np.abs(np.exp(1j * phase) - (1 - beta)) ** 2


def vctrl_density(frequencies, current, pulse, capacitance, beta, period, gain):
    """Timing PSD (s^2/Hz, one-sided) of the pump's noise charge on vctrl, through the loop and line gain.

    current is the pump's noise current PSD (A^2/Hz) on the frequency grid while its sources
    conduct, which they do for pulse seconds each cycle. The spectrum's lowest level is taken as
    white: gated by the pulse, it gives each cycle a charge of variance white/2 * pulse. The rest
    moves little within a pulse, so its charge is pulse times the current.
    """
    frequencies = samples("frequencies", frequencies)
    current = samples("current", current)
    same_length("frequencies", frequencies, "current", current)
    if np.any(current < 0):
        raise MeasurementError("negative pump noise")
    pulse, capacitance = positive("pulse", pulse), positive("capacitance", capacitance)
    period, gain = positive("period", period), number("gain", gain)
    white = float(np.min(current))
    charge = white * pulse * period + (current - white) * pulse ** 2
    return gain ** 2 * charge / capacitance ** 2 * loop_transfer(frequencies, beta, period)


def band_variance(frequencies, density, low, high):
    """Integral of a PSD given on a frequency grid, from low to high, log-linear between points."""
    frequencies = increasing("frequencies", frequencies, minimum=2)
    density = samples("density", density, minimum=2)
    same_length("frequencies", frequencies, "density", density)
    low, high = positive("low", low), positive("high", high)
    if low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] * (1 + 1e-9):
        raise MeasurementError(f"band {low:.4g} to {high:.4g} Hz is not covered by "
                               f"{frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(density, 1e-300))))
    return float(np.trapezoid(values, grid))


def phase_noise_dbc(density, carrier):
    """Single-sideband phase noise (dBc/Hz) of a clock at carrier whose timing PSD is density."""
    density = samples("density", density)
    carrier = positive("carrier", carrier)
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * np.maximum(density, 1e-300) / 2)


def read_spectrum(path):
    """Frequencies and one-sided PSD (unit^2/Hz) from an ngspice wrdata file of a noise spectrum (unit/sqrt(Hz))."""
    try:
        lines = [line.split() for line in open(path).read().splitlines()
                 if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror or error})") from None
    if len(lines) < 4 or [word.lower() for word in lines[0][:1]] != ["frequency"] or len(lines[0]) != 2:
        raise MeasurementError(f"{path}: not a noise spectrum with a frequency column and one vector")
    try:
        values = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: a line is not two numbers") from None
    if values.ndim != 2 or values.shape[1] != 2:
        raise MeasurementError(f"{path}: a line is not two numbers")
    frequencies = increasing(f"{path} frequencies", values[:, 0], minimum=3)
    density = samples(f"{path} density", values[:, 1], minimum=3)
    if np.any(density <= 0):
        raise MeasurementError(f"{path}: zero or negative noise density")
    return frequencies, density ** 2
