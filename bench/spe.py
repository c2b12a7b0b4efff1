#!/usr/bin/env python3
"""Static phase error of the detector path, with the line's lock point and gain."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_bench import ngspice  # noqa: E402
from fairtap_bench.ngspice import BenchError  # noqa: E402
from fairtap_meas import (MeasurementError, crossings, cycle_charges, cycle_offsets,  # noqa: E402
                          fitted_delay_at, fitted_lock_voltage, net_charge, read_wrdata, search_gaps)
from fairtap_meas.detector import ZeroOutside, charge_zero, following_delays  # noqa: E402

FREQUENCIES_MHZ = (110, 125, 140)
REFERENCE_RANGE_HZ = (110e6, 140e6)
# The charge is close to straight within the detector's reset pulse. Over the 117 sweeps of five
# offsets 15 ps apart in the CI run on commit 614d51f, a line through the outer three moved the
# zero by 1.0 ps at most (0.3 ps rms) from the five-point fit, at 60% of the simulated cycles.
OFFSETS_PS = (-20, 0, 20)
FIT_WIDTH_PS = 45
# Between the nominal zeros of the slow and fast corners
ZERO_GUESS_PS = -2
# Detector runs, in reference periods: the first reference rise, and the stop after the last,
# which must pass the end of the last cycle at about 0.57
FIRST_RISE_PERIODS = 1.1
STOP_PERIODS = 0.65
CHARGE_TOLERANCE = "3e-17"
# ngspice's own default
DEFAULT_CHARGE_TOLERANCE = "1e-14"
PROBE_STEP_S = 20e-12
GRID_POINTS = 5
STAGES = 16
EDGE_S = 200e-12
SOURCE_OHMS = 50
CAPACITANCE_STEP_V = 0.008
# A coarse step under the lead, so that every threshold lies inside its fine sweep
WINDOW_START_V = 0.3
WINDOW_COARSE_V = 0.02
WINDOW_FINE_V = 0.002
WINDOW_LEAD_V = 0.024
COMBINER_GATE = "sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26"


# Deck pieces

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def clock_points(rises, vdd, high):
    """A clock that starts high and rises at each listed time, high for a fixed time after each rise."""
    points = [(0.0, vdd)]
    for index, rise in enumerate(rises):
        fall = rises[index - 1] + high if index else rise - high
        points += [(fall, vdd), (fall + EDGE_S, 0.0), (rise, 0.0), (rise + EDGE_S, vdd)]
    return points


def reference(name, rises, vdd, high):
    """Bench source through its own impedance into a reference buffer; returns the lines and ref_sq."""
    return [f"v{name} s{name} 0 {pwl(clock_points(rises, vdd, high))}",
            f"r{name} s{name} i{name} {SOURCE_OHMS}",
            f"xrb{name} i{name} q{name} vdd 0 refbuf",
            f"cw{name} q{name} 0 6f"], f"q{name}"


def stages(names, first_input, vctrl, vbp, bits):
    """Line stages in series, each named by its tap, with two combiner stack gates on every tap and mid node."""
    lines, node = [], first_input
    for name in names:
        lines.append(f"xs{name} {node} m{name} t{name} tb{name} pb{name} {vctrl} {vbp} {bits} vdd 0 vcdl_stage")
        for side in "sr":
            lines += [f"xg{side}t{name} 0 t{name} 0 0 {COMBINER_GATE}",
                      f"xg{side}m{name} 0 m{name} 0 0 {COMBINER_GATE}"]
        node = f"t{name}"
    return lines


def band_bits(band, vdd):
    return [vdd if band & 1 else 0.0, vdd if band & 2 else 0.0]


class Circuit:
    """A bench netlist loaded once, whose sources take each run's values.

    Runs of one netlist differ only in their sources' values and the charge tolerance, so they
    share one ngspice session and its mismatch draws, and a run whose netlist differs in any
    other line raises. Every waveform came out bit for bit as from its own ngspice run
    (signoff sim at typical, and at fast with samples 1 to 3, commit 2838f06).
    """

    def __init__(self, setting, name, saved):
        self.setting = setting
        self.name = name
        self.saved = saved
        self.session = None
        self.fixed = None

    def run(self, name, body, stop, vectors, max_step, charge_tolerance=DEFAULT_CHARGE_TOLERANCE):
        fixed, sources = split_sources(body)
        if self.session is None:
            text = f".option klu\nvdd vdd 0 {self.setting.vdd}\n" + "\n".join(body)
            self.session = ngspice.Session(self.setting, self.name, text, title=f"spe {self.name}")
            self.fixed = fixed
            first = [f"save {' '.join(self.saved)}"]
        elif fixed != self.fixed:
            raise BenchError(f"{name}: the netlist differs from the one loaded for {self.name}")
        else:
            first = []
        if not set(vectors) <= set(self.saved):
            raise BenchError(f"{name}: {self.name} does not save {sorted(set(vectors) - set(self.saved))}")

        # Keeping only the listed vectors took 10 to 14% off the CPU time of a detector run
        # (typical f110_0, two runs side by side)
        commands = [*first, f"option chgtol={charge_tolerance}", *alterations(sources),
                    f"tran 5p {stop:.6e} 0 {max_step:.3e}",
                    f"wrdata {name}.txt {' '.join(vectors)}",
                    "destroy all"]
        self.session.run(name, "\n".join(commands), strict=True)
        return read_wrdata(self.setting.folder / f"{name}.txt", vectors)

    def close(self, failed=False):
        if self.session is not None:
            self.session.close(failed)


def split_sources(body):
    """The body's lines with each independent voltage source's value cut off, and those values by name."""
    fixed, sources = [], {}
    for line in body:
        words = line.split(maxsplit=3)
        if words[0][0].lower() == "v":
            if len(words) != 4:
                raise BenchError(f"source without a value: {line}")
            sources[words[0]] = words[3]
            line = " ".join(words[:3])
        fixed.append(line)
    return fixed, sources


def netlist_value(text):
    """A plain decimal number as an expression that alter evaluates to the netlist reader's value.

    The netlist reader gathers the digits into a whole number and scales it by a power of ten,
    and alter read some numbers (1.014728) one bit away from that. One bit in vline moved the
    zero by 0.06 to 0.08 ps (typical, 125 and 140 MHz), so alter is given that same product.
    """
    match = re.fullmatch(r"([+-]?)(\d*)(?:\.(\d*))?(?:[eE]([+-]?\d+))?", text)
    if not match or not (match.group(2) or match.group(3)):
        raise BenchError(f"not a plain number: {text!r}")
    sign, whole, fraction, exponent = match.groups()
    digits = (whole + (fraction or "")).lstrip("0") or "0"
    if len(digits) > 15:
        raise BenchError(f"too many digits to carry exactly: {text!r}")
    power = int(exponent or 0) - len(fraction or "")
    if digits == "0" or power == 0:
        return f"{sign}{digits}".lstrip("+")
    return f"{sign}{digits} * 1e{power}".lstrip("+")


def alterations(sources):
    """ngspice alter commands that give each source the value its netlist line would."""
    commands = []
    for name, value in sources.items():
        if value.startswith("pwl(") and value.endswith(")"):
            commands.append(f"alter @{name}[pwl] = [ {value[4:-1]} ]")
        else:
            commands.append(f"alter @{name}[dc] = {netlist_value(value)}")
    return commands


# Window thresholds

def thresholds(setting, name):
    """Vlo, Vguard and Vhi of vwin as a dict: a coarse DC sweep of its input, then a fine one around each threshold.

    The fine sweeps step on the points of the whole 2 mV sweep from 0.3 V to vdd that the other
    benches run, from WINDOW_LEAD_V below each coarse threshold to as far above it. They gave
    exactly that sweep's thresholds (signoff sim at typical, and at fast with samples 1 to 3,
    commit 2838f06) at a third of its CPU time.
    """
    vdd = setting.vdd
    levels = {"vlo": ("vlow", "fall"), "vguard": ("vguard", "fall"), "vhi": ("vhigh", "rise")}
    commands = ["save v(vc) v(vlow) v(vhigh) v(vguard)",
                f"dc vctrl {WINDOW_START_V} {vdd} {WINDOW_COARSE_V}"]
    for threshold, (node, edge) in levels.items():
        commands.append(f"meas dc coarse_{threshold} find v(vc) when v({node})={vdd / 2} {edge}=1")
    for threshold in levels:
        steps = f"floor((coarse_{threshold} - {WINDOW_START_V}) / {WINDOW_FINE_V})"
        commands += [f"let start = {WINDOW_START_V} + {WINDOW_FINE_V} * {steps} - {WINDOW_LEAD_V}",
                     f"let stop = start + {2 * WINDOW_LEAD_V}",
                     f'set start_{threshold} = "$&start"',
                     f'set stop_{threshold} = "$&stop"']
    for threshold, (node, edge) in levels.items():
        commands += [f"dc vctrl $start_{threshold} $stop_{threshold} {WINDOW_FINE_V}",
                     f"meas dc {threshold} find v(vc) when v({node})={vdd / 2} {edge}=1"]
    body = "\n".join([f"vdd vdd 0 {vdd}",
                      "vctrl vc 0 0",
                      "xwin vc vlow vhigh vguard vdd 0 vwin",
                      ".control", *commands, ".endc"])
    values = ngspice.measures(ngspice.run(setting, name, body), list(levels))
    if not 0 < values["vlo"] < values["vguard"] < values["vhi"] < vdd:
        raise BenchError(f"vwin thresholds out of order: {values}")
    return values


# Line gain

def band_delays(circuit, band, grid):
    """Line delay of one band on a vctrl grid from Vhi down to Vlo, as sixteen times a stage's.

    Four stages run from a reference buffer, and the two middle ones, driven and loaded by
    starved stages as in the line, are timed on rising edges. vctrl steps once a rising edge
    has passed, and each level gets one edge.
    """
    step = 24e-9
    rises = 4e-9 + step * np.arange(grid.size)
    levels = [(0.0, grid[0])]
    for index in range(1, grid.size):
        switch = rises[index] - step / 4
        levels += [(switch, grid[index - 1]), (switch + 1e-9, grid[index])]

    setting = circuit.setting
    bits = band_bits(band, setting.vdd)
    body, ref_sq = reference("r", rises, setting.vdd, step / 2)
    body += [f"vc vc 0 {pwl(levels)}",
             f"vb0 b0 0 {bits[0]}",
             f"vb1 b1 0 {bits[1]}",
             "xbias vc vbp ist vdd 0 vbias",
             "cwvbp vbp 0 30f",
             "xdio ist ist 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58",
             *stages(["0", "1", "2", "3"], ref_sq, "vc", "vbp", "b0 b1")]
    vectors = ["v(t0)", "v(t2)"]
    t, waves = circuit.run(f"band{band}", body, rises[-1] + step * 0.45, vectors, 50e-12)

    first = crossings(t, waves["v(t0)"], setting.vdd / 2, "rise")
    third = crossings(t, waves["v(t2)"], setting.vdd / 2, "rise")
    if first.size != grid.size:
        raise MeasurementError(f"band {band}: {first.size} rises of the first stage for {grid.size} levels")
    return STAGES * following_delays(first, third, step / 2) / 2


def choose_band(circuit, grid, table, period, guard):
    """The sequencer's choice, the first band whose lock point lies at or above the guard, with its lock point and gain.

    Where every band's lock point lies under the guard, the search rejects band 3 too and sets
    cal_fail. The detector is then measured at band 3's lock point, which the loop holds in manual
    mode. Bands are simulated only as far as the choice needs them.
    """
    under = None
    for band in range(4):
        if band not in table:
            table[band] = band_delays(circuit, band, grid)
        delays = table[band]
        if delays[-1] >= period:
            if delays[0] > period:
                raise BenchError(f"band {band} cannot reach {period * 1e9:.3f} ns inside the window")
            vlock, gain = fitted_lock_voltage(grid, delays, period)
            if vlock >= guard:
                return band, vlock, gain
            under = band, vlock, gain
    if under is not None and under[0] == 3:
        print(f"{period * 1e9:.3f} ns: every lock point lies under the guard ({guard:.4f} V); band 3 at "
              f"{under[1]:.4f} V, where the search would set cal_fail", file=sys.stderr)
        return under
    raise BenchError(f"no band locks {period * 1e9:.3f} ns at or above the guard")


def search_coverage(circuit, grid, table, guard):
    """Each band's delay at the guard and at Vhi, and the parts of the reference range that no band takes.

    Bands are simulated in the search's order until one reaches the longest period at the guard.
    """
    low, high = REFERENCE_RANGE_HZ
    reach = []
    for band in range(4):
        if band not in table:
            table[band] = band_delays(circuit, band, grid)
        at_guard = fitted_delay_at(grid, table[band], guard)
        reach.append((at_guard, float(table[band][0])))
        if at_guard >= 1 / low:
            break
    return reach, search_gaps(reach, low, high)


# Detector path

def clock(name, rises, vdd, high, first_fall=None):
    """Bench clock that rises at each listed time and falls a fixed time later, after the last rise too.

    It starts low, or high with a first fall at first_fall. It drives a reference buffer through
    its own source impedance; returns the lines and the buffer's output.
    """
    points = [(0.0, vdd), (first_fall, vdd), (first_fall + EDGE_S, 0.0)] if first_fall is not None else [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE_S, vdd), (rise + high, vdd), (rise + high + EDGE_S, 0.0)]
    return [f"v{name} s{name} 0 {pwl(points)}",
            f"r{name} s{name} i{name} {SOURCE_OHMS}",
            f"xrb{name} i{name} q{name} vdd 0 refbuf",
            f"cw{name} q{name} 0 6f"], f"q{name}"


def detector_path(circuit, name, band, period, vlock, centre, probe=False):
    """Tap 0 and tap 16 from starved stages into the detector and pump, with vctrl held at the lock point.

    Tap 0 comes from stage 0 behind its own reference buffer, loaded by stages 1 and 2. Tap 16
    comes from stage 16, driven by stage 15, which a third stage starts from a second reference,
    and loaded by stage 17. A third reference drives the stage whose buffer arms the detector,
    half a period before each tap 0 rise. The second reference leads by two stage delays less than
    a period, plus the swept offset.

    The first compared cycle read 1.4 to 1.8 ps off the others (typical, 110 MHz), so it only warms
    the pump and carries the first offset. A probe runs as far as that cycle, with the default
    charge tolerance, and returns the bench's own offset there, tap 16 against tap 0 less the
    commanded offset.
    """
    vdd = circuit.setting.vdd
    offsets = (np.array(OFFSETS_PS[:1] + OFFSETS_PS) + centre) * 1e-12
    rises = FIRST_RISE_PERIODS * period + period * np.arange(offsets.size)
    feedback = rises - period * 2 / STAGES + offsets
    bits = band_bits(band, vdd)
    start = vlock + CAPACITANCE_STEP_V

    # The line's clocks start high. Started low, the first tap 16 rise came 640 ps late and the
    # later ones still 10 ps off, which we put down to the floating band capacitor plates. Their
    # first falls come after the capacitance window, each where it would fall in a running line.
    # The arming clock starts low, so that its first edge is the rise that arms the detector.
    body = [f"vline vline 0 {vlock:.6f}",
            f"vvc vc 0 {pwl([(0.0, start), (0.3 * period, start), (0.3 * period + 0.5e-9, vlock)])}",
            f"vb0 b0 0 {bits[0]}",
            f"vb1 b1 0 {bits[1]}",
            f"varm arm 0 {pwl([(0.0, 0.0), (0.05 * period, 0.0), (0.05 * period + EDGE_S, vdd)])}",
            "xbias vline vbp ist vdd 0 vbias",
            "cwvbp vbp 0 30f",
            "cwist ist 0 10f"]
    for tag, times, first_fall, stage_names in (
            ("a", rises, rises[0] - period / 2, ("0", "1", "2")),
            ("b", feedback, feedback[0] - period / 2, ("14", "15", "16", "17")),
            ("c", np.append(rises - period / 2, rises[-1] + period / 2), None, ("8",))):
        lines, ref_sq = clock(tag, times, vdd, period / 2, first_fall)
        body += lines + stages(stage_names, ref_sq, "vline", "vbp", "b0 b1")
    body += ["cwpfd0 pb0 0 15f", "cwpfd16 pb16 0 15f", "cwpfd8 pb8 0 3f",
             "xpfd pb0 pb16 pb8 arm vc up upb dn dnb vdd 0 pfd",
             "xpump up upb dn dnb ist b0 b1 0 vc vdd 0 cpump",
             *(f"cw{node} {node} 0 4f" for node in ("up", "upb", "dn", "dnb"))]

    vectors = ["v(t0)", "v(t16)", "v(pb0)", "v(pb16)", "i(vvc)"]
    if probe:
        t, waves = circuit.run(name, body, rises[0] + period / 4, vectors[:2], PROBE_STEP_S)
        tap0 = crossings(t, waves["v(t0)"], vdd / 2, "rise")
        tap16 = crossings(t, waves["v(t16)"], vdd / 2, "rise")
        if tap0.size != 1 or tap16.size != 1:
            raise MeasurementError(f"{name}: {tap0.size} tap 0 and {tap16.size} tap 16 rises in the warm cycle")
        return float(tap16[0] - tap0[0] - offsets[0])

    # The default charge tolerance of 10 fC let the steps across a pump pulse grow to the
    # maximum, which moved the zero by several picoseconds. At 0.05 fC the detector buffers'
    # delays at the fast corner moved by up to a picosecond from one offset grid to the next,
    # and the zero with them (5.2 to 6.9 ps at 125 MHz over five grids). At 0.03 fC it read
    # 6.15 to 6.64 ps, and 6.09 to 6.45 ps over three grids at 0.01 fC with 8% more iterations.
    stop = rises[-1] + STOP_PERIODS * period
    t, waves = circuit.run(name, body, stop, vectors, 200e-12, CHARGE_TOLERANCE)
    tap0 = crossings(t, waves["v(t0)"], vdd / 2, "rise")
    tap16 = crossings(t, waves["v(t16)"], vdd / 2, "rise")
    if tap0.size != rises.size:
        raise MeasurementError(f"{name}: {tap0.size} tap 0 rises for {rises.size} reference rises")

    # A cycle runs from midway between tap 0 rises to midway after. The first and last have no
    # simulated neighbour, and the reference is exactly periodic, so theirs are a period away.
    # One cycle per offset is enough, because the replica node carries well under 0.1 fC from one
    # cycle into the next.
    edges = np.concatenate([[tap0[0] - period], tap0, [tap0[-1] + period]])
    cycles = list(range(2, 2 + len(OFFSETS_PS)))
    measured = cycle_offsets(edges, tap16, cycles)
    charges = cycle_charges(t, waves["i(vvc)"], edges, cycles)

    # Buffer skew, pfdbuf16 behind tap 16 less pfdbuf0 behind tap 0
    late0 = following_delays(edges[cycles], crossings(t, waves["v(pb0)"], vdd / 2, "rise"), period / 4)
    late16 = following_delays(edges[cycles] + measured, crossings(t, waves["v(pb16)"], vdd / 2, "rise"), period / 4)
    capacitance = net_charge(t, waves["i(vvc)"], 0.1 * period, 0.45 * period) / CAPACITANCE_STEP_V
    return measured, charges, float(np.mean(late16 - late0)), capacitance


def static_phase_error(circuit, frequency, band, vlock, centre):
    """Zero of the charge, swept once more around its estimate when it falls outside the first sweep.

    centre (ps) is the commanded offset at the middle of the first sweep. Returns the zero, the
    pump current, the buffer skew, the capacitance, the measured offsets and charges, and the
    bench's own offset (measured less commanded) in the sweep that found the zero.
    """
    period = 1e-6 / frequency
    for attempt in range(2):
        measured, charges, skew, capacitance = detector_path(circuit, f"f{frequency}_{attempt}", band, period,
                                                             vlock, centre)
        own = float(np.mean(measured)) - (centre + np.mean(OFFSETS_PS)) * 1e-12
        try:
            zero, current = charge_zero(measured, charges, FIT_WIDTH_PS * 1e-12, per_side=1)
            return zero, current, skew, capacitance, measured, charges, own
        except ZeroOutside as outside:
            print(f"{frequency} MHz: {outside}", file=sys.stderr)
            centre += round((outside.estimate - np.mean(measured)) * 1e12)
    raise BenchError(f"{frequency} MHz: the charge has no zero inside the swept offsets, twice")


def measure_frequencies(bands, path, grid, table, guard):
    previous = None
    for frequency in FREQUENCIES_MHZ:
        band, vlock, gain = choose_band(bands, grid, table, 1e-6 / frequency, guard)
        if previous is None or band != previous[1]:
            # Mismatch moves tap 16 against tap 0 by up to about 160 ps in this bench, differently
            # in every band, so a short probe finds it first.
            own = detector_path(path, f"f{frequency}_probe", band, 1e-6 / frequency, vlock, 0, probe=True)
            centre = round((ZERO_GUESS_PS * 1e-12 - own) * 1e12)
            print(f"{frequency} MHz probe: tap 16 lands {own * 1e12:+.1f} ps from its commanded offset",
                  file=sys.stderr)
        else:
            # Within a band that offset goes about as the square of the period, and the zero
            # moves by a picosecond or two between frequencies.
            centre = round((zero - own * (previous[0] / frequency) ** 2) * 1e12)
        zero, current, skew, capacitance, measured, charges, own = static_phase_error(
            path, frequency, band, vlock, centre)
        previous = frequency, band
        print(f"{frequency} MHz band {band}: offsets (ps) {np.round(measured * 1e12, 2).tolist()}, "
              f"charge (fC) {np.round(charges * 1e15, 3).tolist()}, buffer skew {skew * 1e12:.2f} ps",
              file=sys.stderr)
        print(f"spe_ps = {abs(zero) * 1e12:.3f}")
        print(f"spe_signed_ps = {zero * 1e12:.3f}")
        print(f"vlock_v = {vlock:.4f}")
        print(f"kd_ns_per_v = {gain * 1e9:.3f}")
        print(f"icp_ua = {current * 1e6:.3f}")
        print(f"cvctrl_pf = {capacitance * 1e12:.3f}")
        print(f"beta = {gain * current / capacitance:.4f}")
        print(f"band = {band}")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("run by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD")
    setting = ngspice.Setting()
    setting.require_cells(["refbuf", "vcdl_stage", "vbias", "pfd", "cpump", "vwin"])
    # The stand-in stages are the drawn stage cell, extracted on its own
    source = setting.line_source("vcdl_stage")
    print(f"line stages: the {source} netlist", file=sys.stderr)
    print(f"line_extracted = {int(source == 'extracted')}", flush=True)
    window = thresholds(setting, "window")
    vlo, vhi = window["vlo"], window["vhi"]
    grid = np.linspace(vhi, vlo, GRID_POINTS)
    table = {}
    bands = Circuit(setting, "bands", ["v(t0)", "v(t2)"])
    path = Circuit(setting, "path", ["v(t0)", "v(t16)", "v(pb0)", "v(pb16)", "i(vvc)"])
    try:
        reach, gaps = search_coverage(bands, grid, table, window["vguard"])
        for band, (at_guard, at_vhi) in enumerate(reach):
            print(f"band {band}: {at_guard * 1e9:.3f} ns at the guard, {at_vhi * 1e9:.3f} ns at Vhi", file=sys.stderr)
        for start, end in gaps:
            print(f"the band search finds no band from {start / 1e6:.2f} to {end / 1e6:.2f} MHz", file=sys.stderr)
        print(f"search_gap_mhz = {sum(end - start for start, end in gaps) / 1e6:.3f}")
        print(f"guard_height_mv = {(window['vguard'] - vlo) * 1e3:.1f}", flush=True)
        measure_frequencies(bands, path, grid, table, window["vguard"])
    except BaseException:
        for circuit in (bands, path):
            circuit.close(failed=True)
        raise
    for circuit in (bands, path):
        circuit.close()

    print(f"vlo_v = {vlo:.4f}", file=sys.stderr)
    print(f"vhi_v = {vhi:.4f}", file=sys.stderr)
    for band, delays in sorted(table.items()):
        print(f"band {band} delay (ns) at vctrl {' '.join(f'{v:.3f}' for v in grid)}: "
              f"{' '.join(f'{delay * 1e9:6.2f}' for delay in delays)}", file=sys.stderr)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"spe: {error}", file=sys.stderr)
        sys.exit(1)
