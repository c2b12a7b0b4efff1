"""Closed loop at one corner: settling from a preset error, a reference step, and the model on the same step."""

import copy
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fairtap_meas import (MeasurementError, NotBracketed, average_power, correction, crossings, cycle_errors,
                          edges_per_cycle, lane_boundaries, lane_duties, lane_window, largest_magnitude,
                          lock_error, loop_beta, pick_band, read_wrdata, spacing_errors, start_error, steered_level,
                          step_agreement, step_beta, step_response, table_lock)

from .ngspice import ROOT, BenchError, measures
from .ngspice import run as simulate

BLOCKS = ["refbuf", "clkdiv", "vcdl", "vbias", "pfd", "cpump", "vwin", "tapsamp", "combiner", "spine"]
FITTED = ["vcdl", "clkdiv"]
# Outside the loop, so left off in the split's settling run; the check run has them on transistors
OUTSIDE = ["combiner", "spine"]
LANES = [f"lane{lane}_ph{phase}" for lane in range(4) for phase in range(4)]
SAVED = ["v(ref_in)", "v(xtop.tap0)", "v(xtop.tap16)", "v(xtop.vctrl)", "i(vdd)"] + [f"v({lane})" for lane in LANES]

FREQUENCY = 125e6
JUDGED = (40, 47)
STEP_CYCLE = 48
STEP = 100e-12
# The step response is fitted over the step cycle and the eleven after it, which leave (1 - beta)^11
# of the first correction: 6% at typical and 3% at fast. The beta ratio read 0.9840 at typical and
# 1.0494 at fast against 0.9839 and 1.0453 fitted on to cycle 71, and agree_pct stayed at 0.8202
# and 1.7242 (signoff sim at each corner, commits 2fcd4ec and 2838f06). A second step at cycle 60
# would end by cycle 71.
STEP_FOLLOWED = 11
CYCLES = STEP_CYCLE + STEP_FOLLOWED + 1
PRESET = 100e-12
DECAY = (1, 12)
# Edge count and correction in the whole loop, from its second cycle, because the first tap 16
# edge after the DC start is slow
WHOLE_CHECK_FIRST = 2
WHOLE_CHECK_CYCLES = 10

# Check run
# A free vctrl moved away from its starting value before the first judged edge: at fast the band
# switching on after time zero coupled 12.7 mV into vctrl through the line's band 0 wiring (about
# 26 fF), and at typical the floating band plates starting to swing added 2.3 mV, which read 392
# and 77 ps of error. Held, the line still crept by 14 ps over its first five cycles (typical),
# and the model's lock point read 15 to 38 ps early on it, mostly because the line runs take
# 80 ps steps against the loop's 10 ps. So vctrl is held at the model's lock point, moved by the
# error of cycle 3 to the transistors' own lock point, and let go half a period before cycle 5's
# tap 0 edge, once the pump's pulse of cycle 4 has gone into the hold. Cycles 5 to 8 run free in
# lock for the lanes and the supply. The hold then takes vctrl again for cycle 10, 100 ps late,
# and from cycle 11 the loop must correct that. Steered on cycle 2, with every later cycle one
# earlier, the creep still to come read 8.26 against 6.31 ps of spacing at typical (commit 2838f06).
CHECK_STEER = 3
CHECK_FIRST = 5
# The error still rises after the release, and cycle 8 sets the spacing: over cycles 5 to 7 alone
# it read 5.78 against 6.31 ps at typical (commit 2838f06)
CHECK_LANES = (5, 8)
CHECK_LATE = 11
CHECK_LAST = 16
# Lane 3's edges are counted over the free cycles up to the one before the last corrected cycle, so
# the run can end soon after tap 0's edge of cycle 16, which closes the correction
CHECK_COUNTED = (5, 15)
CHECK_PRESET = 100e-12
# The run ends this long after the reference edge of cycle CHECK_LAST. Lane 3's boundary that closes
# cycle 15 lies less than an output period after tap 0 (1.3 ns after that edge at typical, 1.2 ns
# at fast, signoff sim at commit 2fcd4ec), and check_figures() fails a run that ends before it.
CHECK_TAIL = 4e-9
# Hold conductance in siemens, 0.04 mV off at the pump's 40 uA
HOLD_SIEMENS = 1.0
HOLD_RAMP = 100e-12
EDGE = 200e-12
SOURCE_OHMS = 50
# At 20 ps the check run took 22% fewer time points, but in its first 30 ns it rejected 771 steps
# against 49 and needed 3% more Newton iterations (typical, commit 2838f06)
MAX_STEP = 10e-12
# The split line's delay does not move with the time points, so the settling run takes 20 ps
# steps, and tap 16's error at lock alternated by 0.02 ps (slow) and 0.11 ps (fast) between even
# and odd cycles. The full fitted line needed 5 ps and still alternated by 1.1 ps at slow.
FITTED_MAX_STEP = 20e-12
# The all-behavioural loop keeps the full fitted line, and with it the 5 ps step
BEHAVIOURAL_MAX_STEP = 5e-12

# Transistor corners that take the whole loop; the others take the split
WHOLE_LOOP_CORNERS = ()


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


# Parameters

def vector(params, name):
    if name not in params:
        raise BenchError(f"parameter {name} is missing")
    values = np.atleast_1d(np.asarray(params[name], dtype=float))
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise BenchError(f"parameter {name} is not a list of numbers: {params[name]!r}")
    return values


def scalar(params, name):
    values = vector(params, name)
    if values.size != 1:
        raise BenchError(f"parameter {name} takes one value, got {values.size}")
    return float(values[0])


def load_params(path):
    """The parameter file as a dict of name to value (float) or values (list); anything unreadable raises."""
    params = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read parameter file {path}: {error.strerror or error}") from None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) < 2 or fields[0] in params:
            raise BenchError(f"{path}, line {number}: expected a new name and its values, got {line.strip()!r}")
        if fields[0] == "corner":
            params["corner"] = fields[1]
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise BenchError(f"{path}, line {number}: values of {fields[0]} are not numbers") from None
        params[fields[0]] = values[0] if len(values) == 1 else values
    return params


def operating_point(params, period):
    """Window, band, lock vctrl and delay gain of the rising-edge tables, as the model will see them."""
    levels = (scalar(params, "vguard"), scalar(params, "vhi"))
    grid = vector(params, "grid")
    locks = {}
    # Bands whose line was not run are missing from the file, and the search never reaches them
    for band in [band for band in range(4) if f"line_rise_b{band}" in params]:
        try:
            locks[band] = table_lock(grid, vector(params, f"line_rise_b{band}"), period)
        except NotBracketed:
            continue
    band = pick_band(levels, {band: volts for band, (volts, _) in locks.items()})
    locked, gain = locks[band]
    return dict(vlo=scalar(params, "vlo"), vhi=levels[1], band=band, vlock=locked, kd=gain)


# Fitted line and divider

def pwl_table(grid, delays):
    return ", ".join(f"{volts:.5f}, {delay * 1e9:.5f}" for volts, delay in zip(grid, delays))


def control_subckt(params):
    """vcdl_fit_control and the divider delay for the behavioural line and clkdiv, from the corner's parameters."""
    grid = vector(params, "grid")
    lag = scalar(params, "bias_tau")
    if lag < 0:
        raise BenchError(f"bias_tau is negative ({lag:.4g} s)")
    lines = [f".param clkdiv_fit_delay={scalar(params, 'clkdiv_delay'):.5e}",
             ".subckt vcdl_fit_control vctrl band0 band1 rise fall VDD VSS"]
    if lag > 0:
        # The lag is built on a 1 pF node, so its current is (vctrl - node) / tau in pF
        lines += [f"blag VSS effective i = 1p*(v(vctrl) - v(effective))/{lag:.5e}",
                  "clag effective VSS 1p"]
    else:
        lines.append("blag effective VSS v = v(vctrl)")

    # Band weights from the band inputs, which swing rail to rail
    weights = ["(1 - v(b0))*(1 - v(b1))", "v(b0)*(1 - v(b1))", "(1 - v(b0))*v(b1)", "v(b0)*v(b1)"]
    lines += ["bb0 b0 VSS v = min(max(v(band0)/v(VDD), 0), 1)",
              "bb1 b1 VSS v = min(max(v(band1)/v(VDD), 0), 1)"]
    # ngspice's pwl extrapolates, so vctrl is held inside the grid as the model holds it
    lines.append(f"bheld held VSS v = min(max(v(effective), {grid[0]:.5f}), {grid[-1]:.5f})")
    # A band whose line was not run has no term, so a line switched to it has no delay and its run fails
    measured = [band for band in range(4) if f"line_rise_b{band}" in params or f"line_fall_b{band}" in params]
    if not measured:
        raise BenchError("the parameter file has no line tables")
    for edge in ("rise", "fall"):
        terms = [f"{weights[band]}*pwl(v(held), {pwl_table(grid, vector(params, f'line_{edge}_b{band}'))})"
                 for band in measured]
        lines.append(f"b{edge} {edge} VSS v = " + "\n+ + ".join(terms))
    lines.append(".ends vcdl_fit_control")
    return "\n".join(lines) + "\n"


def drop_subckts(text, names):
    """The netlist text without the definitions of the named subcircuits."""
    kept, skipping = [], None
    for line in text.splitlines():
        fields = line.split()
        if skipping is None and len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() in names:
            skipping = fields[1].lower()
            continue
        if skipping is not None:
            if fields and fields[0].lower() == ".ends":
                skipping = None
            continue
        kept.append(line)
    if skipping is not None:
        raise BenchError(f"subcircuit {skipping} has no .ends")
    return "\n".join(kept) + "\n"


def left_off(text, name):
    """An empty stand-in for the named subcircuit of text, with a 1 Gohm tie on every pin but the supplies."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)\n(?!\+)", text)
    if not found:
        raise BenchError(f"netlist does not define {name}")
    pins = found.group(1).replace("\n+", " ").split()
    ties = [f"rtie{index} {pin} VSS 1e9" for index, pin in enumerate(pins) if pin not in ("VDD", "VSS")]
    return "\n".join([f".subckt {name} {' '.join(pins)}", *ties, f".ends {name}"]) + "\n"


def fitted_setting(setting, params, blocks=FITTED, left_off_blocks=()):
    """A copy of the setting whose netlist has behavioural blocks in place of the transistor ones.

    The line and divider take the corner's parameters. With the combiner left off, the line is
    vcdl_split, which builds only the taps that the detector and tapsamp read. The other
    behavioural blocks are plain stand-ins, which only the all-behavioural loop uses. Blocks in
    left_off_blocks are replaced by empty stand-ins, whose outputs stay low.
    """
    setting.require_cells(BLOCKS)
    unknown = (set(blocks) | set(left_off_blocks)) - set(BLOCKS)
    if unknown:
        raise BenchError(f"no such block: {sorted(unknown)}")
    original = setting.netlist.read_text()
    text = drop_subckts(original, [*blocks, *left_off_blocks])
    left = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text))
    if left & (set(blocks) | set(left_off_blocks)):
        raise BenchError(f"netlist still defines {sorted(left & (set(blocks) | set(left_off_blocks)))}")
    parts = [control_subckt(params), text]
    files = {block: block for block in blocks}
    if "vcdl" in files and "combiner" in left_off_blocks:
        files["vcdl"] = "vcdl_split"
    parts += [(ROOT / "spice" / "behavioural" / f"{files[block]}.spice").read_text() for block in blocks]
    parts += [left_off(original, block) for block in left_off_blocks]
    # Behavioural current-source nodes need a shunt, or the time step collapses
    parts.append(".option rshunt=1e10")
    fitted = copy.copy(setting)
    fitted.netlist = setting.folder / "cells_fitted.spice"
    fitted.netlist.write_text("\n".join(parts))
    fitted.includes = list(setting.includes)
    return fitted


# Catches a fitted line that snaps to the time step (tens of ps) or strays from its tables. The
# split line read within 1.2 ps of them at 5 to 20 ps steps, at slow and fast.
FIT_TOLERANCE = 5e-12


def check_fit(setting, params, point):
    """Tap 0 to tap 16 delay of the split settling run's line at the lock point against its tables, rise and fall;
    a miss raises."""
    vdd, band = setting.vdd, point["band"]
    period = 4 / FREQUENCY
    taps = " ".join(f"t{k}" for k in range(18))
    mids = " ".join(f"m{k}" for k in range(1, 18))
    buffers = " ".join(f"tb{k}" for k in range(18))
    detector = " ".join(f"pb{k}" for k in range(18))
    bits = [vdd if band & 1 else 0, vdd if band & 2 else 0]
    body = [control_subckt(params),
            (ROOT / "spice" / "behavioural" / "vcdl_split.spice").read_text(),
            f"vdd vdd 0 {vdd}",
            f"vb0 b0 0 {bits[0]}",
            f"vb1 b1 0 {bits[1]}",
            f"vctrl vc 0 {point['vlock']:.6f}",
            f"vsq sq 0 pulse({vdd} 0 1n {EDGE / 2} {EDGE / 2} {period / 2} {period})",
            f"xline sq vc vbp b0 b1 {taps} {mids} {buffers} {detector} vdd 0 vcdl",
            f".meas tran rise trig v(t0) val={vdd / 2} rise=1 targ v(t16) val={vdd / 2} rise=1",
            f".meas tran fall trig v(t0) val={vdd / 2} fall=2 targ v(t16) val={vdd / 2} fall=2",
            # the settling run's shunt, which also lets the operating point converge
            ".option rshunt=1e10",
            f".tran 10p {(1e-9 + 1.5 * period) * 1e9:.3f}n 0 {FITTED_MAX_STEP * 1e12:g}p"]
    # The fitted line uses no device model, so the kit's library is left out
    bare = copy.copy(setting)
    bare.header = setting.folder / "loop_fit_header.spice"
    bare.header.write_text(f".param vdd={vdd}\n")
    bare.netlist = setting.folder / "loop_fit_cells.spice"
    bare.netlist.write_text("* the fitted line is in the deck\n")
    bare.includes = []
    values = measures(simulate(bare, "loop_fit", "\n".join(body)), ["rise", "fall"])
    grid = vector(params, "grid")
    misses = {}
    for edge in ("rise", "fall"):
        table = float(np.interp(point["vlock"], grid, vector(params, f"line_{edge}_b{band}")))
        misses[edge] = values[edge] - table
        print(f"fit_{edge}_ps = {misses[edge] * 1e12:.3f}")
    if max(abs(miss) for miss in misses.values()) > FIT_TOLERANCE:
        raise BenchError(f"the fitted line misses its tables at the lock point by {misses} s")


# Decks

def reference_edges(period, cycles, step_cycle=None, step=STEP):
    return [1e-9 + period / 2 + k * period + (step if step_cycle is not None and k >= step_cycle else 0)
            for k in range(cycles + 2)]


def reference_pwl(vdd, edges, high):
    """PWL text for a reference whose rising edges sit at the given times.

    The reference starts high and falls once before the first edge, so the line has seen
    a whole pulse and its switched-off band capacitors have settled when timing starts.
    """
    fall = edges[0] - high
    points = [(0.0, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    for start in edges:
        points += [(start, 0.0), (start + EDGE, vdd), (start + high, vdd), (start + high + EDGE, 0.0)]
    return " ".join(f"{time * 1e12:.3f}p {volts:.4g}" for time, volts in points)


def hold_lines(hold, vdd):
    """Hold of vctrl, its steering from the error of one held cycle, and its two releases.

    hold gives the held level (volts), the steered cycle (cycle), the error of lock (target), the
    late offset of the second hold (late), the delay gain (gain), and the times to steer (steer_at),
    to let go (release_at), to hold again (late_at) and to let go again (late_release_at). ngspice
    prints the held cycle's error as steer_error and the level of lock as steer_volts.
    """
    volts, gain = hold["volts"], hold["gain"]
    times = [hold[name] for name in ("steer_at", "release_at", "late_at", "late_release_at")]
    if not (0 < times[0] and all(a + 2 * HOLD_RAMP < b for a, b in zip(times, times[1:]))):
        raise BenchError(f"the hold's times are out of order: {times}")
    steer_at, release_at, late_at, late_release_at = times
    cycle, half = hold["cycle"], vdd / 2
    grip = [(0, 1), (release_at, 1), (release_at + HOLD_RAMP, 0), (late_at, 0), (late_at + HOLD_RAMP, 1),
            (late_release_at, 1), (late_release_at + HOLD_RAMP, 0)]
    elements = [f"vsteer steer 0 pwl(0 {volts:.6f} 1 {volts:.6f})",
                "vgrip grip 0 pwl(" + " ".join(f"{time * 1e12:.3f}p {level}" for time, level in grip) + ")",
                f"bhold xtop.vctrl 0 i = {HOLD_SIEMENS:g} * v(grip) * (v(xtop.vctrl) - v(steer))"]
    # Tap 0 and tap 16 start high, so cycle k's error is tap 16's rise k less tap 0's rise k + 1.
    # The late level is set while the hold is open.
    moved = (release_at + late_at) / 2
    control = [f"stop when time = {steer_at:.6e}",
               "ANALYSIS",
               f"meas tran steer_tap0 when v(xtop.tap0)={half} rise={cycle + 1}",
               f"meas tran steer_tap16 when v(xtop.tap16)={half} rise={cycle}",
               "let steer_error = steer_tap16 - steer_tap0",
               f"let steer_volts = {volts:.6f} + (steer_error - ({hold['target']:.6e})) / {gain:.6e}",
               f"let late_volts = steer_volts - {hold['late']:.6e} / {gain:.6e}",
               "print steer_error steer_volts late_volts",
               f"alter @vsteer[pwl] = [ 0 {volts:.6f} {steer_at + 10e-12:.6e} {volts:.6f} "
               f"{steer_at + 10e-12 + HOLD_RAMP:.6e} $&steer_volts {moved:.6e} $&steer_volts "
               f"{moved + HOLD_RAMP:.6e} $&late_volts ]",
               "resume"]
    return elements, control


def loop_deck(setting, name, start_vctrl, edges, stop, library, max_step, hold=None):
    """The whole loop with the co-simulated controller in manual mode, vctrl starting at start_vctrl,
    or held, steered and let go as hold_lines() describes."""
    vdd = setting.vdd
    period = edges[1] - edges[0]
    pins = ["ref_in", "band0", "band1", "park", "arm", "clk_half", "vlow", "vhigh", "vguard",
            "s4", "s5", "s11", "s15", "s17"]
    body = [f"vdd vdd 0 {vdd}",
            f"vddl vddl 0 {vdd}",
            f"vsrc src 0 pwl({reference_pwl(vdd, edges, period / 2)})",
            f"rsrc src ref_in {SOURCE_OHMS}",
            f"xtop {' '.join(pins)}",
            f"+ {' '.join(LANES)} vdd 0 fairtap",
            "",
            "* controller, co-simulated",
            "ain [clk_half vlow vhigh vguard s4 s5 s11 s15 s17] [dclk dlow dhigh dguard d4 d5 d11 d15 d17] loop_adc",
            "alow dzero loop_low",
            "ahigh done loop_high",
            "* d_cosim takes each vector MSB first: vguard down to clk_half, rdata[7] down to band[0]",
            "acosim [dguard d17 d15 d11 d5 d4 dhigh dlow dzero dzero dzero dzero dzero dzero dzero dzero dzero",
            "+ dzero dzero done dclk]",
            "+ [dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dcalfail dlock darm dpark dband1 dband0] loop_logic",
            "aout [dband0 dband1 dpark darm] [lband0 lband1 lpark larm] loop_dac",
            f".model loop_adc adc_bridge(in_low={vdd / 2 - 0.05} in_high={vdd / 2 + 0.05} rise_delay=1p fall_delay=1p)",
            f".model loop_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
            ".model loop_low d_pulldown(load=0)",
            ".model loop_high d_pullup(load=0)",
            f".model loop_logic d_cosim simulation=\"{library}\" delay=10p",
            "",
            "* logic output cells, on their own supply"]
    for pin in ("band0", "band1", "park", "arm"):
        body += [f"xp1{pin} n{pin} l{pin} vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15",
                 f"xn1{pin} n{pin} l{pin} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15",
                 f"xp2{pin} {pin} n{pin} vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15",
                 f"xn2{pin} {pin} n{pin} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"]
    analysis = f"tran 5p {stop * 1e9:.3f}n 0 {max_step * 1e12:g}p"
    if hold is None:
        body += ["", f".ic v(xtop.vctrl)={start_vctrl:.6f}"]
        control = [analysis]
    else:
        elements, control = hold_lines(hold, vdd)
        body += ["", "* vctrl hold", *elements]
        control = [analysis if line == "ANALYSIS" else line for line in control]
    body += [".option klu",
             ".save " + " ".join(SAVED),
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             *control,
             f"wrdata {name}.dat " + " ".join(SAVED),
             ".endc"]
    return "\n".join(body)


def run_loop(setting, name, start_vctrl, edges, stop, library, max_step=MAX_STEP):
    simulate(setting, name, loop_deck(setting, name, start_vctrl, edges, stop, library, max_step))
    return read_wrdata(setting.folder / f"{name}.dat", SAVED)


def check_hold(params, point, edges):
    """The check run's hold: held at the model's lock point, the detector's offset included, steered by
    cycle CHECK_STEER's error, and let go at mid-cycle, after the pump's pulse has gone into the hold."""
    period = edges[1] - edges[0]
    offset = scalar(params, "pfd_offset")
    return dict(volts=point["vlock"] - offset / point["kd"], cycle=CHECK_STEER, target=offset, late=CHECK_PRESET,
                gain=point["kd"], steer_at=edges[CHECK_STEER] + 0.3 * period,
                release_at=edges[CHECK_FIRST - 1] + period / 2, late_at=edges[CHECK_LATE - 2] + period / 2,
                late_release_at=edges[CHECK_LATE - 1] + period / 2)


def run_check(setting, name, edges, stop, library, hold):
    """The check run with its held start; its time, waves and the steering that ngspice printed."""
    log = simulate(setting, name, loop_deck(setting, name, hold["volts"], edges, stop, library, MAX_STEP, hold))
    time, waves = read_wrdata(setting.folder / f"{name}.dat", SAVED)
    return time, waves, measures(log, ["steer_error", "steer_volts", "late_volts"])


def start_whole(setting, tables, cosim=None):
    """The whole transistor run, started in a thread from the line's tables alone.

    It needs nothing but the lock point, so it runs beside the rest of the characterisation.
    Returns the operating point and the run's future, for run() to take up.
    """
    period = 1 / FREQUENCY
    point = operating_point(tables, period)
    library = controller(cosim or ROOT / "build" / "cosim", point["band"])
    loop_setting = copy.copy(setting)
    loop_setting.includes = [*setting.includes, ROOT / "spice" / "fairtap.spice"]
    edges = reference_edges(period, CYCLES, STEP_CYCLE)
    start = point["vlock"] - PRESET / point["kd"]
    pool = ThreadPoolExecutor(1)
    future = pool.submit(run_loop, loop_setting, "loop", start, edges, edges[CYCLES] + period / 2, library)
    pool.shutdown(wait=False)
    return point, future


# Figures

def edge_lists(setting, time, waves):
    half = setting.vdd / 2
    tap0 = crossings(time, waves["v(xtop.tap0)"], half, "rise")
    tap16 = crossings(time, waves["v(xtop.tap16)"], half, "rise")
    # The error of reference cycle k is taken at its edge: tap 16 of cycle k-1 against tap 0 of cycle k
    errors = np.concatenate(([np.nan], cycle_errors(tap0, tap16)))
    return tap0, errors


def lane_figures(setting, time, waves, period, start, end):
    """Duty cycle at every lane and the largest spacing error at the farthest lane, over tap 0 times start to end.

    Output cycles are judged in lane time, up to the last one that ends before a step reaches the lane.
    """
    half = setting.vdd / 2
    duties = []
    for lane in LANES:
        duties += list(lane_duties(time, waves[f"v({lane})"], half, start, end, period))
    farthest = [crossings(time, waves[f"v(lane3_ph{phase})"], half, "rise") for phase in range(4)]
    begin, finish = lane_window(farthest[0], start, end, period)
    return {"duty_pct": [min(duties), max(duties)],
            "spacing_err_ps": [largest_magnitude(spacing_errors(farthest, period / 16, begin, finish)) * 1e12]}


def lock_figures(setting, time, waves, period, power=True, lanes=True):
    """Lock, decay and, where asked, power and the lane figures over the judged cycles of a settling run."""
    tap0, errors = edge_lists(setting, time, waves)
    first, last = JUDGED
    start, end = tap0[first], tap0[last + 1]
    settled = float(np.mean(errors[first:last + 1]))
    found = {
        "lock_err_ps": [lock_error(errors[1:], first - 1, last - 1) * 1e12],
        "preset_err_ps": [errors[1] * 1e12],
    }

    # The preset's decay is a first look at beta, and no row reads it. A fast loop with the bias
    # lag overshoots inside the fitted cycles, so a failed fit is reported and left out.
    try:
        found["beta"] = [loop_beta(errors[1:], DECAY[0] - 1, DECAY[1] - 1, settled)]
    except MeasurementError as error:
        print(f"preset decay: {error}; beta from the decay left out", file=sys.stderr)
    if power:
        found["power_mw"] = [average_power(time, -waves["i(vdd)"], setting.vdd, start, end) * 1e3]
    if lanes:
        found.update(lane_figures(setting, time, waves, period, start, end))
    return found, errors, settled


def check_figures(setting, time, waves, period, counted, corrected):
    """Rising edges per reference cycle at the farthest lane over the counted cycles, and the correction of
    the error over the corrected cycles, each given as its first and last cycle."""
    half = setting.vdd / 2
    tap0, errors = edge_lists(setting, time, waves)
    (first, last), (corrected_from, final) = counted, corrected
    # A counted cycle ends on the next tap 0 edge, and a corrected one is read on its own
    if max(last + 1, final) >= tap0.size or max(last, final) >= errors.size:
        raise BenchError(f"the run ends before cycle {max(last, final)} is complete")
    counts = []
    for phase in range(4):
        rises = crossings(time, waves[f"v(lane3_ph{phase})"], half, "rise")
        boundaries = lane_boundaries(tap0[:last + 2], rises, period, first)
        if boundaries[-1] > time[-1]:
            raise BenchError(f"lane 3 phase {phase} is not on record to the end of cycle {last}")
        counts += list(edges_per_cycle(boundaries, rises))
    vctrl = np.interp(tap0[corrected_from:final + 1], time, waves["v(xtop.vctrl)"])
    return {
        "check_edges": [min(counts), max(counts)],
        "check_correction": [correction(errors[corrected_from:final + 1], vctrl)],
        "check_first_err_ps": [errors[corrected_from] * 1e12],
        "check_last_err_ps": [errors[final] * 1e12],
        "check_vctrl_mv": [(vctrl[-1] - vctrl[0]) * 1e3],
    }


def check_run_figures(setting, time, waves, period, hold, steering):
    """Figures of the check run: where its hold found the transistors' lock point, how far each release's
    first cycle lies from the error it was held for, supply and lanes over the cycles in lock, and the
    edge count and the correction of the late start."""
    tap0, errors = edge_lists(setting, time, waves)
    if CHECK_LAST >= tap0.size or CHECK_LAST >= errors.size:
        raise BenchError(f"the check run ends before cycle {CHECK_LAST} is read")

    # The steering read from the waves must be the one that ngspice applied
    held = errors[CHECK_STEER]
    if abs(held - steering["steer_error"]) > 1e-12:
        raise BenchError(f"ngspice steered on {steering['steer_error']:.4g} s but cycle {CHECK_STEER}'s error "
                         f"is {held:.4g} s")
    locked = steered_level(hold["volts"], held, hold["target"], hold["gain"])
    late = steered_level(locked, hold["target"], hold["target"] + hold["late"], hold["gain"])
    for name, expected in (("steer_volts", locked), ("late_volts", late)):
        if abs(expected - steering[name]) > 1e-6:
            raise BenchError(f"ngspice set {name} to {steering[name]:.6f} V, expected {expected:.6f} V")

    first, last = CHECK_LANES
    start, end = tap0[first], tap0[last + 1]
    found = {
        "check_lock_point_err_ps": [(held - hold["target"]) * 1e12],
        "check_steer_mv": [(locked - hold["volts"]) * 1e3],
        "check_start_error_ps": [start_error(errors[1:], CHECK_FIRST - 1, hold["target"]) * 1e12,
                                 start_error(errors[1:], CHECK_LATE - 1, hold["target"] + hold["late"]) * 1e12],
        "power_mw": [average_power(time, -waves["i(vdd)"], setting.vdd, start, end) * 1e3],
    }
    found.update(lane_figures(setting, time, waves, period, start, end))
    found.update(check_figures(setting, time, waves, period, CHECK_COUNTED, (CHECK_LATE, CHECK_LAST)))
    return found


# Model

def model_step(setting, params_file, point, preset):
    """Per-cycle error of the model's step run from the same band, lock vctrl and preset, as {cycle: seconds}."""
    listing = ROOT / "model" / "sources.f"
    testbench = ROOT / "model" / "fairtap_model_tb.sv"
    for path in (listing, testbench):
        if not path.is_file():
            raise BenchError(f"missing model file {path}")
    binary = setting.folder / "loop_model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "fairtap_model_tb", "-o", str(binary), "-f", str(listing),
                            str(testbench)], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (setting.folder / "loop_model_build.log").write_text(build.stdout)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the model; see {setting.folder / 'loop_model_build.log'}")

    arguments = ["+run=step", f"+band={point['band']}", f"+vctrl={point['vlock']:.6f}",
                 f"+preset_ps={preset * 1e12:.3f}", f"+cycles={CYCLES}", f"+step_cycle={STEP_CYCLE}",
                 f"+step_ps={STEP * 1e12:.3f}", f"+params={Path(params_file).resolve()}", f"+fref_mhz={FREQUENCY / 1e6:g}"]
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=setting.folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = setting.folder / "loop_model.log"
    log.write_text(done.stdout)
    if done.returncode != 0 or re.search(r"(?im)^\s*(fatal|error)\b", done.stdout):
        raise BenchError(f"the model's step run failed; see {log}")

    errors = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if not fields or fields[0] != "error_ps":
            continue
        try:
            cycle, value = int(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise BenchError(f"unreadable line in {log}: {line.strip()!r}") from None
        if len(fields) != 3 or cycle in errors or not np.isfinite(value):
            raise BenchError(f"unreadable line in {log}: {line.strip()!r}")
        errors[cycle] = value * 1e-12
    missing = [cycle for cycle in range(1, CYCLES) if cycle not in errors]
    if missing:
        raise BenchError(f"the model's step run gives no error for cycles {missing[:5]}; see {log}")
    return errors


def comparison(transistor_errors, model_errors):
    """Agreement and fitted loop gains of the two step responses, from the step cycle to the last one."""
    first, last = JUDGED
    model = np.array([model_errors[cycle] for cycle in range(1, CYCLES)])
    transistors = np.asarray(transistor_errors[1:CYCLES], dtype=float)
    responses = []
    for errors in (transistors, model):
        settled = float(np.mean(errors[first - 1:last]))
        responses.append(step_response(errors, settled, STEP_CYCLE - 1, CYCLES - 2, STEP))
    beta_tr, beta_model = step_beta(responses[0], STEP), step_beta(responses[1], STEP)
    if beta_tr < 1e-3:
        raise BenchError(f"the transistor loop shows no correction after the step (beta {beta_tr:.2g})")
    return {
        "agree_pct": [step_agreement(responses[1], responses[0], STEP)],
        "beta_tr": [beta_tr],
        "beta_model": [beta_model],
        "beta_ratio": [beta_model / beta_tr],
    }


# Bench

def report(found):
    for name, values in found.items():
        for value in values:
            print(f"{name} = {value:.4f}", flush=True)


def write_errors(path, errors):
    with open(path, "w") as table:
        table.write("cycle,error_ps\n")
        for cycle, error in enumerate(errors):
            if cycle:
                table.write(f"{cycle},{error * 1e12:.3f}\n")


def controller(cosim, band):
    library = Path(cosim) / f"fairtap_loop_b{band}.so"
    if not library.exists():
        raise BenchError(f"missing co-simulated controller {library}; run 'make cosim' first")
    return library


def run(setting, params, params_file=None, cosim=None, behavioural=(), whole=False, started=None):
    """The loop bench at the setting's corner, on the parameters that the model bench measured there.

    The settling run takes the behavioural line and divider fitted to the parameters, with the
    combiner and spine left off. Beside it the check run, on transistors alone, holds vctrl at the
    model's lock point, steers the hold to the transistors' own and runs free in lock for the
    supply power, duty cycle and spacing, then holds tap 16 100 ps late for one cycle and gives the
    correction over the six free cycles after it and the edge count from lock. The model then runs
    the same step as the settling run, and the bench prints the comparison.
    Blocks named in behavioural replace their transistor cells in one settling run at any corner,
    whose figures are behavioural, and whole asks for the whole transistor loop at any corner.
    started holds what start_whole() returned, where the whole loop is already running.
    """
    period = 1 / FREQUENCY
    cosim = cosim or ROOT / "build" / "cosim"
    point = operating_point(params, period)
    print(f"vlo_v = {point['vlo']:.4f}")
    print(f"vhi_v = {point['vhi']:.4f}")
    print(f"band = {point['band']}")
    print(f"vlock_v = {point['vlock']:.5f}")
    print(f"kd_ns_per_v = {point['kd'] * 1e9:.3f}", flush=True)
    library = controller(cosim, point["band"])
    setting.includes = [*setting.includes, ROOT / "spice" / "fairtap.spice"]
    whole = whole or setting.corner in WHOLE_LOOP_CORNERS or bool(behavioural)

    # Settling run and step
    edges = reference_edges(period, CYCLES, STEP_CYCLE)
    start = point["vlock"] - PRESET / point["kd"]
    if behavioural:
        print(f"settling run: {', '.join(behavioural)} behavioural, {CYCLES} cycles; its figures are behavioural")
        loop_setting = fitted_setting(setting, params, behavioural)
    elif whole:
        print(f"settling run: every block on transistors, {CYCLES} cycles")
        loop_setting = setting
    else:
        check_fit(setting, params, point)
        print("settling run: line and clkdiv behavioural, fitted at this corner, combiner and spine left off, "
              f"every other block on transistors, {CYCLES} cycles")
        loop_setting = fitted_setting(setting, params, FITTED, OUTSIDE)
    step = MAX_STEP if loop_setting is setting else BEHAVIOURAL_MAX_STEP if behavioural else FITTED_MAX_STEP

    # The check run is held where the model expects lock, the detector's offset included, so it
    # needs nothing from the settling run and the two run side by side
    edges_check = reference_edges(period, CHECK_LAST)
    hold = check_hold(params, point, edges_check)
    if started is not None:
        early, settling = started
        if not whole or behavioural or early["band"] != point["band"] or abs(early["vlock"] - point["vlock"]) > 1e-6:
            raise BenchError(f"the loop run started early at {early} does not match this run's {point}")
    before = cpu_minutes()
    with ThreadPoolExecutor(2) as jobs:
        if started is None:
            settling = jobs.submit(run_loop, loop_setting, "loop", start, edges, edges[CYCLES] + period / 2,
                                   library, step)
        if not whole:
            print(f"check run: every block on transistors, vctrl held at {hold['volts']:.5f} V and steered by "
                  f"cycle {CHECK_STEER}'s error, free in lock from cycle {CHECK_FIRST}, lanes and supply over "
                  f"cycles {CHECK_LANES[0]} to {CHECK_LANES[1]}, held {CHECK_PRESET * 1e12:.0f} ps late again for "
                  f"cycle {CHECK_LATE - 1} and corrected over cycles {CHECK_LATE} to {CHECK_LAST}, lane 3's edges "
                  f"counted over cycles {CHECK_COUNTED[0]} to {CHECK_COUNTED[1]}", flush=True)
            check = jobs.submit(run_check, setting, "loop_check", edges_check, edges_check[CHECK_LAST] + CHECK_TAIL,
                                library, hold)
        time, waves = settling.result()
        if not whole:
            time_check, waves_check, steering = check.result()

    # A behavioural line draws no supply current, so power comes from transistor runs alone
    transistors = loop_setting is setting
    found, errors, _ = lock_figures(setting, time, waves, period, power=transistors,
                                    lanes=transistors or bool(behavioural))
    write_errors(setting.folder / "loop_errors.csv", errors)
    if whole:
        found.update(check_figures(setting, time, waves, period, (WHOLE_CHECK_FIRST, CYCLES - 2),
                                   (WHOLE_CHECK_FIRST, WHOLE_CHECK_FIRST + WHOLE_CHECK_CYCLES - 1)))
    else:
        found.update(check_run_figures(setting, time_check, waves_check, period, hold, steering))
    found["loop_cpu_min"] = [cpu_minutes() - before]
    report(found)

    # Model on the same step
    print("model: step run from the same band, lock vctrl and preset")
    if params_file is None:
        from .characterise import write_params
        params_file = setting.folder / "loop_params.txt"
        write_params(params, params_file)
    model_errors = model_step(setting, params_file, point, PRESET)
    report(comparison(errors, model_errors))


def main():
    """The loop outside the sign-off tool on a parameter file, for the all-behavioural loop while designing."""
    import argparse
    import sys

    from .ngspice import Setting

    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", help="run folder")
    parser.add_argument("--behavioural", default="", help="blocks to run as behavioural models, or 'all'")
    parser.add_argument("--cosim", default=str(ROOT / "build" / "cosim"), help="folder of the built controller")
    options = parser.parse_args()

    behavioural = BLOCKS if options.behavioural == "all" else [b for b in options.behavioural.split(",") if b]
    try:
        setting = Setting(options.dir, options.corner)
        if setting.own_init:
            # The schematic line is built of vcdl_stage, which has no behavioural stand-in
            setting.write_netlist([*BLOCKS, "vcdl_stage"])
        params_file = Path(options.params).resolve()
        run(setting, load_params(params_file), params_file=params_file, cosim=options.cosim, behavioural=behavioural)
    except (BenchError, MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
