#!/usr/bin/env python3
"""Quadrature spacing at the farthest lane, in the closed loop started at this sample's own lock point."""

import copy
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_bench import ngspice  # noqa: E402
from fairtap_bench.closedloop import drop_subckts, reference_edges, reference_pwl  # noqa: E402
from fairtap_bench.ngspice import BenchError, command_setting  # noqa: E402
from fairtap_meas import (MeasurementError, crossings, cycle_errors, detector_zero,  # noqa: E402
                          largest_magnitude, net_charge, power_law_level, read_wrdata, spacing_errors)

BLOCKS = ["refbuf", "vcdl", "vcdl_stage", "vbias", "pfd", "cpump", "vwin", "combiner", "spine"]
# Blocks that only the logic reads. They are left out of the loop run, with their outputs tied
# down, because the divider, window comparator and tap sampler took 23% of its CPU time and no
# tap or vctrl sees them (vwin is run alone for its thresholds).
LOGIC_SIDE = {"clkdiv": ["clk_half"], "vwin": ["vlow", "vhigh", "vguard"],
              "tapsamp": ["s4", "s5", "s11", "s15", "s17"]}
FREQUENCY = 125e6
EDGE = 200e-12
SOURCE_OHMS = 50
# At 20 ps the line delay read 3.4 ps short of a 5 ps run and single spacings moved by up to
# 1.2 ps; 10 ps cost 1.6 times the CPU for 0.8 ps of line delay (held runs, typical, nominal
# devices, the line with its 2 fF wire estimates)
MAX_STEP = 20e-12
PINS = ["ref_in", "band0", "band1", "park", "arm", "clk_half", "vlow", "vhigh", "vguard", "s4", "s5", "s11", "s15",
        "s17"]
LANES = [f"lane{lane}_ph{phase}" for lane in range(4) for phase in range(4)]
FARTHEST = [f"v(lane3_ph{phase})" for phase in range(4)]
SAVED = ["v(xtop.tap0)", "v(xtop.tap16)", "v(xtop.vctrl)", "i(vhold)", "v(charge)", *FARTHEST]

# Guesses of the held levels take the line delay as (vctrl - Vthn)^-1.2, with Vthn 0.25 V under
# Vlo as vwin sets it. The line tables of the three corners give exponents of 0.9 to 1.5 at lock,
# so the lock point itself takes the exponent fitted between two held runs where it can.
EXPONENT = 1.2
VLO_OVERDRIVE = 0.25

# Schedule, by comparison (tap 16 of cycle c against tap 0 of cycle c + 1). Each held level is
# started from DC, because after a step of vctrl the bias takes several cycles to settle: a
# 58 mV step left tap 16 drifting by 70 ps over the next two cycles. Band tests, each from DC at
# Vguard, from band 0 up, choose the band. A probe run from DC at the power law's guess gives the
# line delay nearer lock, or 300 ps late of lock where the test lay within 150 ps of it. The main
# run starts from DC at the lock that the power law puts beyond the probe. Its fourth reference edge
# comes late, so that the two comparisons around it read the detector at two known errors. vctrl
# is then set to the lock point, held through the next comparison, reset there once more and
# released.
FIRST = 0
SHIFTED_EDGE = 3
# The detector's charge bends near zero: two points 16 ps apart put its zero 2.8 ps above the
# error at which the loop settled over nine closed cycles, and 8 ps apart 1.2 ps above (typical,
# nominal devices, the line before its starve devices grew 1.5 times). The main run starts up to
# about 25 ps from that zero, though, and points 8 ps apart then put it beyond their reach at
# slow, so the judged cycles carry a residual of a few picoseconds, which tap16_drift_ps and
# vctrl_drift_uv show.
SHIFT = 8e-12
DETECTOR = (2, 3)
LAST_RESET = 5
JUDGED = (5, 6)
LANE_CYCLES = 2
# vctrl floats through each cycle, as in the closed loop, and the switch sets it to the held level
# for a short time before each mid-cycle. Held without a break, the line read 3 ps faster at the
# same vctrl than in the closed loop, because the line's own kicks on vctrl were shunted.
RESET = 0.4e-9
# The step to the lock point reaches the edge then in flight, and the pump's pulse for that edge
# comes as the first judged edge starts, so vctrl is held without a break until the pulse is over
FORCED = 0.2
NEAR_LOCK = 150e-12
# A band test within NEAR_LOCK of lock sends the probe this much late of lock, so that two held
# runs always lie far enough apart for the line's power law to be fitted
PROBE_LATE = 300e-12
# The line's power law is fitted through the probe and the main run's start when their delays lie
# at least this far apart, and otherwise taken with the exponent above
LEAST_SPAN = 100e-12
# 10 ohm against the 5 pF on vctrl settles a reset within 50 ps. At 1 mohm a step of the held
# level stopped the run with too small a time step.
SWITCH = "holdswitch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)"
# The pump's charge is read from a bench integrator on the holding source's current, because
# meas integ read at a stop differed from the finished run's waveform by 0.07 fC (2 ps). Read
# at a stop, the integrator still differs from the finished waveform by up to about 0.02 fC, so
# the lock point refitted from the finished waveform may stand up to 50 uV from the one set.
CHARGE = ["fcharge 0 charge vhold 1", "ccharge charge 0 1p", "rcharge charge 0 1e9"]


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def middle(edges, cycle):
    """Mid-cycle after reference edge cycle, where the pump is idle."""
    return edges[cycle] + (edges[1] - edges[0]) / 2


def window(edges, comparison):
    """The whole period that holds a comparison's pump pulses."""
    return middle(edges, comparison), middle(edges, comparison + 1)


def resets(edges, vdd):
    """PWL of the reset switch's control: closed from DC to before the first edge, then before each mid-cycle."""
    points = [(0.0, vdd), (edges[0] - 1e-9, vdd), (edges[0] - 1e-9 + 10e-12, 0.0)]
    for cycle in range(LAST_RESET + 1):
        end = middle(edges, cycle)
        points += [(end - RESET, 0.0), (end - RESET + 10e-12, vdd), (end, vdd), (end + 10e-12, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def reset_level(time, vctrl, edges, cycle):
    """vctrl at the end of the reset before mid-cycle cycle."""
    end = middle(edges, cycle)
    return held_level(time, vctrl, end - RESET / 2, end)


def final_stop(edges):
    return edges[JUDGED[-1] + 1] + (edges[1] - edges[0]) / 3


def error_lines(name, comparison, half):
    """meas lines for tap 16's error at one comparison, as the vector NAME."""
    return [f"meas tran {name}_late when v(xtop.tap16)={half} rise={comparison + 1}",
            f"meas tran {name}_ref when v(xtop.tap0)={half} rise={comparison + 2}",
            f"let {name} = {name}_late - {name}_ref"]


def first_run(name, edges, half, transient, comparison):
    """Control lines for a run from DC up to a comparison, whose error is saved as NAME, and its waveforms."""
    return ["delete all",
            f"stop when time = {middle(edges, comparison + 1):.6e}",
            transient,
            *error_lines(name, comparison, half),
            f"wrdata {name}.dat {' '.join(SAVED[:2])}"]


def band_tests(edges, half, transient, vdd, band=0):
    """Nested control lines that run the band test in each band from band, until tap 16 is late at Vguard."""
    bits = [f"alter vband0 dc = {vdd if band & 1 else 0}", f"alter vband1 dc = {vdd if band & 2 else 0}"]
    name = f"quad_test{band}"
    lines = [*bits, *first_run(name, edges, half, transient, FIRST), f"set band = {band}", f"set dtest = $&{name}"]
    if band < 3:
        lines += [f"if {name} lt 0", *("  " + line for line in band_tests(edges, half, transient, vdd, band + 1)),
                  "end"]
    return lines


def power_law(name, level, delay, target, threshold):
    """Control line for the level at which the line delay would reach target, from its delay at level."""
    return (f"let {name} = {threshold:.6f} + ({level} - {threshold:.6f})"
            f" * exp(ln(({delay}) / ({target})) / {EXPONENT})")


def deck(setting, levels, period):
    """The top level with the logic replaced by bench sources and vctrl held, and its control script.

    The band is the first from band 0 up in which tap 16 is late at Vguard, since the band search
    keeps a band whose lock lies above Vguard.
    """
    vdd = setting.vdd
    half = vdd / 2
    edges = reference_edges(period, JUDGED[-1] + 2)
    reference = list(edges)
    reference[SHIFTED_EDGE] += SHIFT
    arm = edges[0] - 0.45 * period
    guard = levels["vguard"]
    threshold = levels["vlo"] - VLO_OVERDRIVE
    transient = f"tran 5p {final_stop(edges):.6e} 0 {MAX_STEP * 1e12:g}p"
    body = [f"vdd vdd 0 {vdd}",
            f"vsrc src 0 pwl({reference_pwl(vdd, reference, period / 2)})",
            f"rsrc src ref_in {SOURCE_OHMS}",
            "",
            "* logic outputs held by the bench: band 0, park low, arm rising before the first tap 8 edge",
            "vband0 band0 0 dc 0",
            "vband1 band1 0 dc 0",
            "vpark park 0 dc 0",
            f"varm arm 0 pwl(0 0 {arm:.6e} 0 {arm + EDGE:.6e} {vdd})",
            "",
            "* vctrl set by bench switches until release, and the charge into the holding source",
            f"vhold hold 0 dc {guard:.6f}",
            f"vreset reset 0 pwl({resets(edges, vdd)})",
            "vforce force 0 dc 0",
            "sreset hold xtop.vctrl reset 0 holdswitch",
            "sforce hold xtop.vctrl force 0 holdswitch",
            f".model {SWITCH}",
            *CHARGE,
            "",
            f"xtop {' '.join(PINS)}",
            f"+ {' '.join(LANES)} vdd 0 fairtap",
            "",
            ".option klu",
            ".save " + " ".join(SAVED),
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "",
            "* band test, from band 0 up; values that later runs need are kept as variables, because",
            "* vectors stay with the run that made them",
            *band_tests(edges, half, transient, vdd),
            f"let aim = {period:.6e}",
            f"if ($dtest) * ($dtest) lt {NEAR_LOCK ** 2:.4e}",
            f"  let aim = {period + PROBE_LATE:.6e}",
            "end",
            power_law("vprobe", f"{guard:.6f}", f"{period:.6e} + ($dtest)", "aim", threshold),
            "set vprobe = $&vprobe",
            "",
            "* probe",
            "alter vhold dc = $vprobe",
            *first_run("quad_probe", edges, half, transient, FIRST),
            f"set dprobe = $&quad_probe",
            "",
            "* main run from the lock point that the test and probe give, and the held run that the",
            "* lock point is later fitted from: the test when it lay far from lock in band 0, else the probe",
            f"let dguard = {period:.6e} + ($dtest)",
            f"let dnear = {period:.6e} + ($dprobe)",
            f"let exponent = ln(dguard / dnear) / ln(($vprobe - {threshold:.6f}) / {guard - threshold:.6f})",
            f"let vstart = {threshold:.6f} + ($vprobe - {threshold:.6f}) * exp(ln(dnear / {period:.6e}) / exponent)",
            "set vfar = $vprobe",
            "set dfar = $&dnear",
            f"if ($dtest) * ($dtest) ge {NEAR_LOCK ** 2:.4e}",
            f"  set vfar = {guard:.6f}",
            "  set dfar = $&dguard",
            "end",
            "set vstart = $&vstart",
            "alter vhold dc = $vstart",
            "delete all",
            f"stop when time = {middle(edges, DETECTOR[1] + 1):.6e}",
            transient,
            *error_lines("early", DETECTOR[0], half),
            *error_lines("late", DETECTOR[1], half),
            *(f"meas tran {name} find v(charge) at={time:.6e}" for name, time in
              (("qa", middle(edges, DETECTOR[0])), ("qb", middle(edges, DETECTOR[1])),
               ("qc", middle(edges, DETECTOR[1] + 1)))),
            "",
            "* zero of the charge, and the line's power law through the probe and the start",
            "let qearly = (qb - qa) * 1p",
            "let qlate = (qc - qb) * 1p",
            "let zero = early - qearly * (late - early) / (qlate - qearly)",
            f"let dstart = {period:.6e} + (early + late) / 2",
            f"let exponent = {EXPONENT}",
            f"if ($dfar - dstart) * ($dfar - dstart) ge {LEAST_SPAN ** 2:.4e}",
            f"  let exponent = ln($dfar / dstart) / ln(($vstart - {threshold:.6f}) / ($vfar - {threshold:.6f}))",
            "end",
            f"let vzero = {threshold:.6f} + ($vstart - {threshold:.6f})"
            f" * exp(ln(dstart / ({period:.6e} + zero)) / exponent)",
            "alter vhold dc = $&vzero",
            "alter vforce dc = 1",
            "echo held band $band vprobe $vprobe vfar $vfar vstart $vstart vzero $&vzero",
            "delete all",
            f"stop when time = {edges[DETECTOR[1] + 2] + FORCED * period:.6e}",
            "resume",
            "alter vforce dc = 0",
            "delete all",
            "resume",
            f"wrdata quad.dat {' '.join(SAVED)}",
            ".endc"]
    return "\n".join(body), edges


def loop_setting(setting):
    """A copy of the setting whose netlist has the logic-side blocks as empty stand-ins.

    Each stand-in takes its ports from the block's instance in the top level and ties the
    outputs that the logic would read to VSS through 1 Gohm, so they are not left floating.
    """
    top = (ROOT / "spice" / "fairtap.spice").read_text()
    parts = [drop_subckts(setting.netlist.read_text(), list(LOGIC_SIDE))]
    for block, outputs in LOGIC_SIDE.items():
        found = re.search(rf"(?im)^x\S+\s+((?:[^\n]|\n\+)*?)\s+{block}\s*$", top)
        if not found:
            raise BenchError(f"the top level has no instance of {block}")
        ports = found.group(1).replace("\n+", " ").split()
        if not set(outputs) <= set(ports):
            raise BenchError(f"the instance of {block} in the top level lacks {sorted(set(outputs) - set(ports))}")
        parts.append("\n".join([f".subckt {block} {' '.join(ports)}",
                                 *(f"rtie{index} {pin} VSS 1e9" for index, pin in enumerate(outputs)),
                                 f".ends {block}"]))
    loop = copy.copy(setting)
    loop.netlist = setting.folder / "quad_cells.spice"
    loop.netlist.write_text("\n".join(parts) + "\n")
    loop.includes = [*setting.includes, ROOT / "spice" / "fairtap.spice"]
    return loop


def held_level(time, vctrl, start, end):
    inside = (time > start) & (time < end)
    if not np.any(inside):
        raise MeasurementError(f"no vctrl samples between {start:.4g} and {end:.4g} s")
    return float(np.mean(vctrl[inside]))


def steered(log):
    """Band and levels that the control script chose, from its echo line."""
    for line in log.splitlines():
        fields = line.split()
        if fields[:2] == ["held", "band"]:
            try:
                values = dict(zip(fields[1::2], (float(field) for field in fields[2::2])))
            except ValueError:
                break
            if sorted(values) == ["band", "vfar", "vprobe", "vstart", "vzero"] and values["band"] in (0, 1, 2, 3):
                return values
            break
    raise BenchError("the control script did not report its band and held levels")


def run_error(setting, name, comparison):
    """Tap 16's error at one comparison of a run from DC."""
    half = setting.vdd / 2
    time, waves = read_wrdata(setting.folder / f"{name}.dat", SAVED[:2])
    tap0 = crossings(time, waves["v(xtop.tap0)"], half, "rise")
    tap16 = crossings(time, waves["v(xtop.tap16)"], half, "rise")
    errors = cycle_errors(tap0, tap16)
    if errors.size <= comparison:
        raise MeasurementError(f"{name} has {errors.size} tap 16 comparisons, expected {comparison + 1}")
    return errors[comparison]


def figures(setting, thresholds, period, edges, chosen):
    half = setting.vdd / 2
    guard = thresholds["vguard"]
    threshold = thresholds["vlo"] - VLO_OVERDRIVE
    tests = []
    for band in range(4):
        tests.append(run_error(setting, f"quad_test{band}", FIRST))
        if tests[-1] >= 0:
            break
    else:
        raise BenchError(f"tap 16 is early at Vguard in every band "
                         f"({np.round(np.array(tests) * 1e12, 1).tolist()} ps), so the band search finds no lock")
    test = tests[-1]
    if band != chosen["band"]:
        raise BenchError(f"the control script chose band {chosen['band']:.0f}, but the band tests read "
                         f"{np.round(np.array(tests) * 1e12, 1).tolist()} ps")
    probe = run_error(setting, "quad_probe", FIRST)
    far_level, far = (guard, test) if abs(test) >= NEAR_LOCK else (chosen["vprobe"], probe)
    if abs(far_level - chosen["vfar"]) > 1e-6:
        raise BenchError(f"the control script fitted lock from {chosen['vfar']:.6f} V, not {far_level:.6f} V")

    time, waves = read_wrdata(setting.folder / "quad.dat", SAVED)
    tap0 = crossings(time, waves["v(xtop.tap0)"], half, "rise")
    tap16 = crossings(time, waves["v(xtop.tap16)"], half, "rise")
    errors = cycle_errors(tap0, tap16)
    first, last = JUDGED
    if errors.size <= last or tap0.size <= last + 1:
        raise MeasurementError(f"{errors.size} tap 16 comparisons, expected {last + 1}")
    vctrl = waves["v(xtop.vctrl)"]

    # Lock point from the errors and charges of the held runs, read again from the waveforms, with
    # the charge that the control script read and the holding current's own integral beside it. The
    # resets leave vctrl a few tens of microvolts off the holding source, by the line's current
    # through the switch (-15 to 33 uV in the runs made).
    start = chosen["vstart"]
    detector = [errors[comparison] for comparison in DETECTOR]
    charges = [net_charge(time, waves["i(vhold)"], *window(edges, comparison)) for comparison in DETECTOR]
    integrated = [np.diff(np.interp(window(edges, comparison), time, waves["v(charge)"]))[0] * 1e-12
                  for comparison in DETECTOR]
    if max(abs(a - b) for a, b in zip(charges, integrated)) > 0.02e-15:
        raise BenchError(f"the charge integrator reads {integrated} C, the holding current {charges} C")
    zero, current = detector_zero(detector, integrated)
    line = period + float(np.mean(detector))
    lock, exponent = power_law_level([far_level, start], [period + far, line], period + zero, threshold,
                                     exponent=EXPONENT, least_span=LEAST_SPAN)
    if abs(chosen["vzero"] - lock) > 50e-6:
        raise BenchError(f"the control script set vctrl to {chosen['vzero']:.6f} V, but the held runs put lock "
                         f"at {lock:.6f} V")
    offsets = [reset_level(time, vctrl, edges, DETECTOR[0]) - start, reset_level(time, vctrl, edges, LAST_RESET) - lock]
    if max(abs(offset) for offset in offsets) > 100e-6:
        raise BenchError(f"vctrl sat {offsets[0] * 1e6:.1f} uV from the source at the start "
                         f"and {offsets[1] * 1e6:.1f} uV at the last reset")
    # A lock under Vguard is printed, not refused: the band test reads tap 16 at the first
    # comparison after DC, up to 20 ps off its settled value, so a lock within a millivolt or so
    # of Vguard may fall on either side of it
    if not thresholds["vlo"] < lock < thresholds["vhi"]:
        raise BenchError(f"the lock point {lock:.4f} V in band {band} lies outside Vlo to Vhi "
                         f"({thresholds['vlo']:.4f} to {thresholds['vhi']:.4f} V), where the loop cannot hold")

    # Spacing at the farthest lane over the last reference cycles
    rises = [crossings(time, waves[name], half, "rise") for name in FARTHEST]
    later = rises[0][rises[0] > tap0[first]]
    if not later.size:
        raise MeasurementError("lane 3 phase 0 has no rising edge in the judged cycles")
    begin = later[0]
    spacings = spacing_errors(rises, period / 16, begin, begin + LANE_CYCLES * period - period / 8)
    judged = errors[first:last + 1]
    before = [held_level(time, vctrl, tap0[cycle] - period / 4, tap0[cycle]) for cycle in (first, last + 1)]
    return {
        "spacing_err_ps": largest_magnitude(spacings) * 1e12,
        "spacing_count": spacings.size,
        "band": band,
        "vguard_v": guard,
        "guard_margin_mv": (lock - guard) * 1e3,
        "vhi_v": thresholds["vhi"],
        "band_test_err_ps": test * 1e12,
        "probe_v": chosen["vprobe"],
        "probe_err_ps": probe * 1e12,
        "vctrl_held_v": start,
        "reset_offset_start_uv": offsets[0] * 1e6,
        "reset_offset_last_uv": offsets[1] * 1e6,
        "held_err_ps": (line - period) * 1e12,
        "spe_held_ps": zero * 1e12,
        "icp_ua": current * 1e6,
        "exponent": exponent,
        "vctrl_start_v": chosen["vzero"],
        "vctrl_refit_v": lock,
        "tap16_err_ps": float(np.mean(judged)) * 1e12,
        "tap16_drift_ps": float(judged[-1] - judged[0]) * 1e12,
        "vctrl_drift_uv": (before[1] - before[0]) * 1e6,
    }


def main():
    setting = command_setting(__doc__, BLOCKS)
    source = setting.line_source()
    print(f"line: the {source} netlist", file=sys.stderr)
    print(f"line_extracted = {int(source == 'extracted')}", flush=True)
    period = 1 / FREQUENCY

    thresholds = ngspice.thresholds(setting, "window")
    loop = loop_setting(setting)
    text, edges = deck(loop, thresholds, period)
    chosen = steered(ngspice.run(loop, "quad", text, strict=True))
    found = figures(loop, thresholds, period, edges, chosen)
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"quad: {error}", file=sys.stderr)
        ngspice.stop_all()
        sys.exit(1)
