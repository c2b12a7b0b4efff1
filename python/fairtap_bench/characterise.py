"""Every parameter of the model's file, measured on the blocks at one corner."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from fairtap_meas import (MeasurementError, crossings, cycle_charges, cycle_offsets, exponential_time_constant,
                          fit_delay, fitted_delay, fitted_gain, fitted_voltage, lag_time_constant, net_charge,
                          paired_delays, read_wrdata, static_phase_error, stop_level)

from . import ngspice
from .decks import combiner_loads
from .ngspice import ROOT, BenchError

CELLS = ["refbuf", "clkdiv", "vcdl", "vcdl_stage", "vbias", "pfd", "cpump", "vwin", "tapsamp", "combiner", "spine"]
BANDS = (0, 1, 2, 3)
# The line and lag runs are most of the time, so a bench that others wait for runs them all at
# once, with the stop probes
WORKERS = 6
# The one line run that carries the whole combiner, for its delays; the others keep it up to its latches
COMBINER_BAND = 1

# Timing of the transients
PERIOD = 8e-9
MAX_STEP = PERIOD / 50
# At PERIOD / 50 the line's delays came out up to 100 ps long at slow against a run at 40 ps,
# and at this step they differ from that by 20 to 50 ps for two thirds of its CPU time at slow
LINE_MAX_STEP = 80e-12
EDGE = 200e-12
SOURCE_OHMS = 50
# The line's delay is still moving 20 ns after a vctrl step, so this wait is part of what the
# tables mean. In band 0's run at typical on the extracted line, the fall at Vlo came out 1.7%
# shorter with 12 ns and 1.6% longer with 40 ns, the rise 0.6% shorter and 0.4% longer.
SETTLE = 20e-9
# Each paced level's vctrl switch follows the last pulse's fall at tap 16 by this much
AFTER_PULSE = 2e-9

# Line levels and the written grid
LINE_LEVELS = 5
LEVEL_MARGIN_V = 0.05
STOP_PROBES_V = (0.0, 0.05, 0.1)
STOP_WAIT = 90e-9
GRID_POINTS = 20
LAG_STEP_V = 0.02
LAG_DELAYS = (PERIOD / 4, PERIOD)

# Pump and detector
PUMP_LEVELS = 14
PUMP_WIDTHS = (0.2e-9, 0.4e-9)
EDGE_PUMP = 50e-12
PUMP_SETTLE = 15e-9
OFFSETS_PS = (-30, -15, 0, 15, 30)
PARK_TIME = 400e-9

FREQUENCIES_MHZ = (110, 125, 140)


# Deck pieces

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def bits(band, vdd):
    return [vdd if band & 1 else 0.0, vdd if band & 2 else 0.0]


def _drop_instances(text, names):
    kept, dropping = [], False
    for line in text.splitlines():
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        words = line.split()
        dropping = bool(words) and words[0].lower() in names
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def instance_nets(cell_text, cell, top, instance):
    """Each port of cell mapped to the net of its instance in top."""
    header = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)\n(?!\+)", cell_text)
    found = re.search(rf"(?ims)^{instance}\s+(.*?)\n(?!\+)", top)
    if not header or not found:
        raise BenchError(f"cannot find {cell}'s port list or its instance {instance} in the top level")
    ports = header.group(1).replace("\n+", " ").split()
    nets = found.group(1).replace("\n+", " ").split()[:-1]
    if len(ports) != len(nets):
        raise BenchError(f"{cell} has {len(ports)} ports and its instance {len(nets)} nets")
    return dict(zip(ports, nets))


def combiner_inputs(top):
    """The combiner up to its latches' first inverters, on the nets of its instance in top.

    The deskew pairs and output stages behind those inverters are left off, so every tap and mid
    sees its whole load, stacks, pulse nodes and latches included.
    """
    combiner = (ROOT / "spice" / "combiner.spice").read_text()
    outside = instance_nets(combiner, "combiner", top, "xcomb")

    devices = [line.split("$")[0].split() for line in combiner.splitlines()]
    devices = [words for words in devices if len(words) > 5 and words[0].lower().startswith("x")]
    kept = [words for words in devices if not re.fullmatch(r"(x|y|ab|bb)\d", words[2])]
    used = {name for words in kept for name in words[1:5]}
    if used & {"ph0", "ph1", "ph2", "ph3"} or len(kept) == len(devices):
        raise BenchError("the combiner's output stages are not where the probe expects them")

    def net(name):
        return outside.get(name, f"comb_{name}")
    lines = [" ".join([f"{words[0]}_in", *(net(name) for name in words[1:5]), *words[5:]]) for words in kept]

    # The deskew pair and the next inverters' gates, about 6 fF, on each latch inverter's output.
    # Left unloaded, those nodes took Newton about 30% more iterations at -40 C.
    ends = sorted({words[1] for words in kept if re.fullmatch(r"[xy]\d", words[1])})
    if len(ends) != 8:
        raise BenchError(f"found {len(ends)} latch inverter outputs in the combiner, expected eight")
    return lines + [f"cdeskew_{name} {net(name)} VSS 6f" for name in ends]


def probe_top(folder):
    """The top level with vctrl as its first pin, and the spine, tapsamp and vwin left off.

    Those three only load outputs that the line's timing never sees. Each phase keeps the
    spine's root inverter as its load, copied from the spine's own netlist, and every other
    wire estimate of the top stays. A second copy, fairtap_probe_light, keeps the combiner
    only up to its latches' first inverters, which load the taps exactly as before, and leaves
    off the deskew pairs and output stages, whose fighting inverters cost Newton iterations.
    Each has a copy ending in _held, without the detector and pump, for the stop probes.
    """
    top = (ROOT / "spice" / "fairtap.spice").read_text()
    spine = (ROOT / "spice" / "spine.spice").read_text()
    if not re.search(r"(?im)^\.subckt fairtap\s", top):
        raise BenchError("spice/fairtap.spice has no fairtap subcircuit")
    top = re.sub(r"(?im)^\.subckt fairtap\s", ".subckt fairtap_probe vctrl ", top, count=1)
    top = _drop_instances(top, {"xspine", "xsamp", "xwin"})

    roots = []
    for line in spine.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and re.fullmatch(r"ph[0-3]", words[2]):
            roots.append(" ".join([f"{words[0]}_load", f"spine_{words[2]}", *words[2:]]))
    if len(roots) < 8:
        raise BenchError(f"found {len(roots)} spine input devices on ph0 to ph3, expected two a phase")
    light = re.sub(r"(?im)^\.subckt fairtap_probe\s", ".subckt fairtap_probe_light ", top, count=1)
    # The phases' wire loads would be left floating
    light = re.sub(r"(?im)^\.ends\b", "\n".join(["* combiner inputs", *combiner_inputs(top), ".ends"]),
                   _drop_instances(light, {"xcomb", "cwph0", "cwph1", "cwph2", "cwph3"}), count=1)
    top = re.sub(r"(?im)^\.ends\b", "\n".join(["* spine inputs", *roots, ".ends"]), top, count=1)

    diode = pump_diode(top)
    held = [re.sub(r"(?im)^\.ends\b", "\n".join(["* pump input", *diode, ".ends"]),
                   _drop_instances(text, {"xpfd", "xpump", "cwup", "cwupb", "cwdn", "cwdnb"}), count=1)
            for text in (top, light)]
    held = [re.sub(r"(?im)^\.subckt fairtap_probe(_light)?\s", r".subckt fairtap_probe\1_held ", text, count=1)
            for text in held]

    path = folder / "fairtap_probe.spice"
    path.write_text("\n".join([top, light, *held]))
    return path


def pump_diode(top):
    """The pump's input diode and its series switch, on the nets of the pump's instance in top.

    The stop probes hold vctrl from a source and leave off the detector and pump, which load
    only the line's detector buffers and vctrl. The diode stays, so that the bias's pump copy
    keeps its operating point and its coupling back into vbp.
    """
    pump = (ROOT / "spice" / "cpump.spice").read_text()
    outside = instance_nets(pump, "cpump", top, "xpump")
    if "istarve" not in outside:
        raise BenchError("the pump has no istarve port")

    devices = [words for words in ngspice.subckt_lines(pump, "cpump") if words[0].lower().startswith("x")]
    diodes = [words for words in devices if words[1] == words[2] == "istarve"]
    if len(diodes) != 1:
        raise BenchError(f"found {len(diodes)} diodes on the pump's istarve, expected one")
    switches = [words for words in devices if words[1] == diodes[0][3]]
    if len(switches) != 1:
        raise BenchError(f"found {len(switches)} devices under the pump's input diode, expected one")
    return [" ".join([f"{words[0]}_pump", *(outside.get(name, f"pump_{name}") for name in words[1:5]), *words[5:]])
            for words in diodes + switches]


def top_instance(name, vctrl, ref_in, band_nodes, park, arm, combiner=False, held=False):
    """An instance of the probe top level; held leaves off the detector and pump, for vctrl held by a source."""
    # The outputs of the blocks left off would float, so they are grounded
    unused = " ".join(["0"] * 24)
    top = ("fairtap_probe" if combiner else "fairtap_probe_light") + ("_held" if held else "")
    return f"x{name} {vctrl} {ref_in} {band_nodes[0]} {band_nodes[1]} {park} {arm} {name}_half {unused} vdd 0 {top}"


def transient(setting, name, body, probes, stop, max_step=MAX_STEP):
    """Run a transient deck and return its time and waves."""
    text = "\n".join([f"vdd vdd 0 {setting.vdd}", *body, ".option klu method=trap",
                      ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}",
                      f"tran {max_step / 10:.4e} {stop:.6e} 0 {max_step:.4e}",
                      f"wrdata {name}.txt {' '.join(probes)}", ".endc"])
    ngspice.run(setting, name, text, title=f"characterise {name}")
    return read_wrdata(setting.folder / f"{name}.txt", probes)


# Window comparator

def window(setting):
    """Vlo, Vguard and Vhi of vwin."""
    return ngspice.thresholds(setting, "window")


# Line

def expected_delay(band, vctrl, window_volts):
    """A generous guess of the delay, only to size each level's wait.

    Every edge is checked against its window afterwards, so a guess that is short fails loudly.
    """
    divergence = window_volts["vlo"] - 0.22
    reach = (window_volts["vhi"] - divergence) / (vctrl - divergence)
    return 6.5e-9 * (1 + 0.35 * band) * reach ** 1.8 * 1.25


def line_run(setting, band, levels, window_volts, lag=None, probes=(), tag=None, max_step=LINE_MAX_STEP,
             paced=False):
    """Rising and falling delays of one band at each level, with every block that loads the line.

    One pulse a level, a whole 125 MHz period wide, once the level has settled. The pulse
    shrinks along a slow line, and at the fast corner band 3 swallows a half-period pulse at
    Vlo, so the timed pulses are wider than the reference's. With lag given as (vctrl before,
    vctrl after), the run goes on with a small step of vctrl and a pulse a quarter period after
    it, then the step back and a pulse a period after that. Probe levels come last, with pulses
    half a period wide as the reference gives, and only record whether one reaches tap 16.

    The run ends once tap 16 has passed the last pulse, and every time point up to there is
    that of the whole run. A paced run also starts each level once tap 16 has passed the pulse
    before (_pacing), so the waits below only bound it, and leaves off the detector and pump.
    Both move the timed delays by more than the tables allow. Paced and without those blocks,
    band 1's fall at Vlo came out 0.5% longer, and without them alone band 0's rise at 0.993 V
    came out 0.35% shorter (model bench, signoff sim at fast, commit 2838f06 with each change).
    So only the stop probes, which read only whether an edge passes, are paced.
    """
    vdd = setting.vdd
    tag = tag or f"line{band}"
    schedule = [(level, SETTLE, "level") for level in levels]
    if lag:
        before, after = lag
        schedule += [(before, SETTLE, "lag"), (after, LAG_DELAYS[0], "lag"), (after, SETTLE, "lag"),
                     (before, LAG_DELAYS[1], "lag")]
    schedule += [(level, SETTLE, "probe") for level in probes]

    # The reference starts high, so switched-off band capacitors settle before the first timed edge
    reference = [(0.0, vdd), (2e-9, vdd), (2e-9 + EDGE, 0.0)]
    control = [(0.0, schedule[0][0])]
    time = 2e-9 + EDGE
    starts, spans = [], []
    for index, (level, wait, kind) in enumerate(schedule):
        if index:
            control += [(time, schedule[index - 1][0]), (time + 1e-9, level)]
        rise = time + wait
        high = PERIOD / 2 if kind == "probe" else PERIOD
        reference += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
        span = high + (STOP_WAIT if kind == "probe" else expected_delay(band, level, window_volts)) + 2e-9
        starts.append(rise)
        spans.append(span)
        time = rise + span

    body = [f"vref{tag} src{tag} 0 {pwl(reference)}",
            f"rref{tag} src{tag} in{tag} {SOURCE_OHMS}",
            f"vvc{tag} vc{tag} 0 {pwl(control)}",
            *(f"vb{bit}{tag} b{bit}{tag} 0 {value}" for bit, value in enumerate(bits(band, vdd))),
            top_instance(tag, f"vc{tag}", f"in{tag}", (f"b0{tag}", f"b1{tag}"), "0", "0", band == COMBINER_BAND,
                         held=paced)]
    nodes = {"in": f"v(in{tag})", "ref_sq": f"v(x{tag}.ref_sq)", "half": f"v({tag}_half)",
             **{f"tap{k}": f"v(x{tag}.tap{k})" for k in range(0, 17, 2)}}
    if band == COMBINER_BAND:
        nodes["ph0"] = f"v(x{tag}.ph0)"
    if paced:
        # The bound of each level's wait moves the run's end by at most a step and AFTER_PULSE
        longest = time + len(schedule) * (max_step + AFTER_PULSE)
        lines = _pacing(tag, vdd, schedule, reference[:7], control[:1], spans, longest, max_step)
        names = [f"{name}{index}" for index in range(len(schedule)) for name in ("start", "done")]
        t, waves, times = controlled_transient(setting, tag, body, lines, list(nodes.values()), names)
        starts = [times[f"start{index}"] for index in range(len(schedule))]
        ends = [times[f"done{index}"] + AFTER_PULSE for index in range(len(schedule) - 1)] + [t[-1]]
        spans = [end - start for start, end in zip(starts, ends)]
    else:
        # A stop at a given time would place a time point there, so the run counts tap 16's pulses
        go = f"tran {max_step / 10:.4e} {time:.6e} 0 {max_step:.4e}"
        lines = _waits(f"v(x{tag}.tap16)", vdd / 2, "<" + "><" * len(schedule), go=go)
        t, waves, _ = controlled_transient(setting, tag, body, lines, list(nodes.values()), [])
        spans[-1] = t[-1] - starts[-1]

    half = vdd / 2
    edges = {name: (crossings(t, waves[probe], half, "rise"), crossings(t, waves[probe], half, "fall"))
             for name, probe in nodes.items()}
    try:
        measured = _line_edges(edges, schedule, starts, spans)
    except MeasurementError as error:
        raise MeasurementError(f"band {band}: {error}") from None
    timed = [index for index, (_, _, kind) in enumerate(schedule) if kind != "probe"]
    measured["levels"] = np.array([schedule[index][0] for index in timed])
    measured["elapsed"] = np.array([schedule[index][1] for index in timed]) + EDGE / 2 - 0.5e-9
    return measured


def _pacing(tag, vdd, schedule, reference, control, spans, longest, max_step):
    """Control lines that start each level AFTER_PULSE after tap 16 has passed the last pulse.

    reference and control hold the first level only. Level k's pulse starts at start<k>. The
    run pauses once tap 16 is low, once it has risen and once it has fallen again, or at
    spans[k] after start<k> where it does not, at done<k>. The next level's vctrl switch comes
    AFTER_PULSE after that, and its pulse the level's wait after the switch.
    """
    half = vdd / 2
    tap16 = f"v(x{tag}.tap16)"
    points = {"ref": [f"{time:.6e} {value:.6g}" for time, value in reference],
              "vc": [f"{time:.6e} {value:.6g}" for time, value in control]}
    lines = [f"let start0 = {reference[3][0]:.6e}"]
    for index, (level, wait, kind) in enumerate(schedule):
        if index:
            width = PERIOD / 2 if kind == "probe" else PERIOD
            lines += [f"let switch{index} = done{index - 1} + {AFTER_PULSE:.6e}",
                      f"let switched{index} = switch{index} + 1e-9",
                      f"let start{index} = switch{index} + {wait:.6e}",
                      f"let high{index} = start{index} + {EDGE:.6e}",
                      f"let fall{index} = start{index} + {width:.6e}",
                      f"let low{index} = fall{index} + {EDGE:.6e}"]
            points["vc"] += [f"$&switch{index} {schedule[index - 1][0]:.6g}", f"$&switched{index} {level:.6g}"]
            points["ref"] += [f"$&start{index} 0", f"$&high{index} {vdd:.6g}", f"$&fall{index} {vdd:.6g}",
                              f"$&low{index} 0"]
            lines += [f"alter @vvc{tag}[pwl] = [ {' '.join(points['vc'])} ]",
                      f"alter @vref{tag}[pwl] = [ {' '.join(points['ref'])} ]"]
        lines.append(f"let limit{index} = start{index} + {spans[index]:.6e}")
        go = "resume" if index else f"tran {max_step / 10:.4e} {longest:.6e} 0 {max_step:.4e}"
        # Tap 16 starts high, and a pulse that its bound cut off may still be on its way, so each
        # level first waits for tap 16 to be low
        lines += [*_waits(tap16, half, "<><", f"$&limit{index}", go), f"let done{index} = time[length(time) - 1]"]
    for index in range(len(schedule)):
        lines += [f"print start{index}", f"print done{index}"]
    return lines


def _waits(tap16, half, conditions, limit=None, go="resume"):
    """Control lines that run on until tap 16 is below half, above it and so on as conditions
    ("<" or ">") give, or until limit. go starts the first wait.

    A stop on a node's value leaves the time points as they were, and one at a time does not.
    """
    lines = []
    for condition in conditions:
        lines += ["delete all", f"stop when {tap16} {condition} {half:.6g}"]
        lines += [f"stop when time = {limit}"] if limit else []
        lines.append(go)
        go = "resume"
    return lines


def controlled_transient(setting, name, body, lines, probes, names):
    """Run a transient deck whose control lines run it; its time, waves and the named values it prints.

    Only the probes are saved, so the control lines' stop conditions must read probes.
    """
    text = "\n".join([f"vdd vdd 0 {setting.vdd}", *body, ".option klu method=trap",
                      ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}", *lines,
                      f"wrdata {name}.txt {' '.join(probes)}", ".endc"])
    log = ngspice.run(setting, name, text, title=f"characterise {name}")
    t, waves = read_wrdata(setting.folder / f"{name}.txt", probes)
    return t, waves, ngspice.measures(log, names)


def _line_edges(edges, schedule, starts, spans):
    results = {"rise": [], "fall": [], "refbuf_rise": [], "refbuf_fall": [], "clkdiv": [], "set": [], "reset": []}
    passes = []
    toggles = np.sort(np.concatenate(edges["half"]))
    for (level, _, kind), start, span in zip(schedule, starts, spans):
        pulse = ([start], span)
        if kind == "probe":
            arrived = edges["tap16"][0]
            passes.append((level, bool(np.any((arrived > start) & (arrived < start + span)))))
            continue
        results["rise"].append(paired_delays(edges["tap0"][0], edges["tap16"][0], *pulse)[0])
        results["fall"].append(paired_delays(edges["tap0"][1], edges["tap16"][1], *pulse)[0])
        results["refbuf_rise"].append(paired_delays(edges["in"][0], edges["ref_sq"][0], *pulse)[0])
        results["refbuf_fall"].append(paired_delays(edges["in"][1], edges["ref_sq"][1], *pulse)[0])
        results["clkdiv"].append(paired_delays(edges["ref_sq"][0], toggles, *pulse)[0])

        # Phase 0 is set by the rise of taps 4, 8 and 12 and reset by that of taps 2, 6, 10 and 14.
        # Tap 0 is left out, because after a long pause phase 0 may already be set when it rises.
        if "ph0" not in edges:
            continue
        for name, taps, phase in (("set", (4, 8, 12), edges["ph0"][0]), ("reset", (2, 6, 10, 14), edges["ph0"][1])):
            for tap in taps:
                launch = edges[f"tap{tap}"][0]
                launch = launch[(launch >= start) & (launch < start + span)]
                if launch.size != 1:
                    raise MeasurementError(f"tap {tap} rises {launch.size} times after {start:.6g} s")
                follow = edges[f"tap{tap + 2}"][0]
                follow = follow[follow > launch[0]]
                if follow.size == 0:
                    raise MeasurementError(f"tap {tap + 2} never follows tap {tap} after {start:.6g} s")
                results[name].append(paired_delays(launch, phase, launch, follow[0] - launch[0])[0])

    measured = {name: np.array(values) for name, values in results.items()}
    measured["passes"] = passes
    return measured


def lag(measured):
    """bias_tau from the two small steps at the end of a line run."""
    before, first, after, second = measured["rise"][-4:]
    if abs(after - before) < 10e-12:
        raise MeasurementError(f"the lag step moved the delay by only {(after - before) * 1e12:.2f} ps")
    shares = [(first - after) / (before - after), (second - before) / (after - before)]
    elapsed = measured["elapsed"][[-3, -1]]
    return lag_time_constant(elapsed, shares), shares


# Pump

def pump_levels(window_volts):
    # The grid never starts below the lowest stop probe, 100 mV under Vlo
    return np.linspace(window_volts["vlo"] - 0.1, window_volts["vhi"] + 0.1, PUMP_LEVELS)


def pump_run(setting, levels):
    """Up and down current of every band at each level, with vctrl held and the switches driven by bench sources.

    Each current is the extra charge of a long pulse over a short one, divided by the extra
    width, so the charge of switching drops out. The two widths bracket the detector's own
    pulse (0.23 to 0.33 ns at zero error), because the current still moves during a pulse while
    the replica loop answers through its Miller capacitor. Pulses of 0.3 and 1 ns read up to a
    fifth higher.
    """
    vdd = setting.vdd
    short, long = PUMP_WIDTHS
    pitch = long + 4e-9
    order = [("up", short), ("up", long), ("dn", short), ("dn", long)]
    drive = {"up": [(0.0, 0.0)], "dn": [(0.0, 0.0)]}
    control = [(0.0, levels[0])]
    windows = []
    time = 1e-9
    for index, level in enumerate(levels):
        if index:
            control += [(time, levels[index - 1]), (time + 1e-9, level)]
        start = time + PUMP_SETTLE
        for slot, (side, width) in enumerate(order):
            on = start + slot * pitch
            drive[side] += [(on, 0.0), (on + EDGE_PUMP, vdd), (on + width, vdd), (on + width + EDGE_PUMP, 0.0)]
            windows.append((index, side, width, on - 0.5e-9, on + pitch - 0.5e-9))
        time = start + len(order) * pitch
    inverse = {side: [(moment, vdd - value) for moment, value in points] for side, points in drive.items()}

    body = [f"vup up 0 {pwl(drive['up'])}", f"vupb upb 0 {pwl(inverse['up'])}",
            f"vdn dn 0 {pwl(drive['dn'])}", f"vdnb dnb 0 {pwl(inverse['dn'])}"]
    for band in BANDS:
        band_bits = bits(band, vdd)
        body += [f"vvc{band} vc{band} 0 {pwl(control)}",
                 f"vb0_{band} b0_{band} 0 {band_bits[0]}",
                 f"vb1_{band} b1_{band} 0 {band_bits[1]}",
                 f"xbias{band} vc{band} vbp{band} ist{band} vdd 0 vbias",
                 f"xpump{band} up upb dn dnb ist{band} b0_{band} b1_{band} 0 vc{band} vdd 0 cpump"]
    probes = [f"i(vvc{band})" for band in BANDS]
    t, waves = transient(setting, "pump", body, probes, time)

    # Up charges vctrl, which a holding source reads as positive current
    charges = {}
    for index, side, width, begin, end in windows:
        for band in BANDS:
            charges[index, side, width, band] = net_charge(t, waves[f"i(vvc{band})"], begin, end)
    currents = {(side, band): np.zeros(len(levels)) for side in ("up", "dn") for band in BANDS}
    for index in range(len(levels)):
        for band in BANDS:
            for side, sign in (("up", 1), ("dn", -1)):
                extra = charges[index, side, long, band] - charges[index, side, short, band]
                current = sign * extra / (long - short)
                if current <= 0:
                    raise MeasurementError(f"band {band} {side} current at {levels[index]:.3f} V is {current:.3g} A")
                currents[side, band][index] = current
    return currents


# Detector

# Tap buffer outputs that the top level routes to the sampler; the others end in stubs
SAMPLED_TAPS = (0, 4, 5, 11, 15, 17)
# Detector run, in periods: the first reference rise, the stops that place the next rise, and
# the stop after the last rise
DETECTOR_LAUNCH = 0.6
DETECTOR_LOOKOUT = 0.3
DETECTOR_STOP = 0.65
# Creep of the line delay from the first compared cycle to the next, and the share of the last
# change carried into each later prediction, as the line's vbp settles under its own kicks
CREEP = 0.0015
CREEP_SHARE = 0.5
# At the default charge tolerance the whole line's cycles at one offset differed by up to 1 fC
# (about 25 ps of offset, typical), so the pump pulse is resolved as in the spe bench.
DETECTOR_CHARGE_TOLERANCE = "3e-17"


def _steering(reference, vdd, last_rise, targets):
    """Control lines that place each reference rise from the line delays measured so far.

    The run stops once tap 16 has answered the rise before last, and the next rise is set one
    predicted line delay after the last one, less its cycle's target offset. The prediction is
    the last measured delay plus a share of its last change (CREEP_SHARE), or a fixed creep
    for the first. The last stop ends the run.
    """
    half = vdd / 2
    fixed = " ".join(f"{time:.6e} {value:.6g}" for time, value in reference)
    lines, added = [], []
    for index, target in enumerate(targets):
        lines += [f"meas tran tap0_{index} when v(t0)={half} rise={index + 1}",
                  f"meas tran tap16_{index} when v(t16)={half} rise={index + 1}",
                  f"let delay{index} = tap16_{index} - tap0_{index}"]
        creep = f"{CREEP * PERIOD:.6e}" if index == 0 else f"{CREEP_SHARE} * (delay{index} - delay{index - 1})"
        rise = f"rise{index}"
        lines += [f"let {rise} = {last_rise} + delay{index} + {creep} - ({target:.6e})",
                  f"let {rise}_high = {rise} + {EDGE:.6e}",
                  f"let {rise}_fall = {rise} + {PERIOD / 2:.6e}",
                  f"let {rise}_low = {rise} + {PERIOD / 2 + EDGE:.6e}"]
        added += [f"$&{rise} 0", f"$&{rise}_high {vdd:.6g}", f"$&{rise}_fall {vdd:.6g}", f"$&{rise}_low 0"]
        lines.append(f"alter @vref[pwl] = [ {fixed} {' '.join(added)} ]")
        after = DETECTOR_STOP if index == len(targets) - 1 else DETECTOR_LOOKOUT
        lines += [f"let pause{index} = {rise} + {after * PERIOD:.6e}", f"stop when time = $&pause{index}", "resume"]
        last_rise = rise
    return lines


def detector_run(setting, band, vctrl):
    """Net pump charge and pulse widths per cycle against tap 16's offset, at vctrl held.

    The whole line runs from a reference buffer, and the detector compares its tap 16 with the
    next tap 0, so each cycle's offset is the line delay less that cycle's reference period. The
    line and its bias run from their own copy of vctrl, so that the pump's source reads the pump
    and detector alone. The first compared cycle only warms the pump, and its period takes the
    line as exactly one period long. Each later period is placed during the run (_steering), so
    that the offsets land near OFFSETS_PS, one cycle each; the offsets used are those measured
    afterwards. One cycle an offset is enough at this tolerance, because the replica node carries
    well under 0.1 fC from one cycle into the next. Picoseconds count here, so the step is 200 a
    cycle.
    """
    vdd = setting.vdd
    targets = [0.0] + [offset * 1e-12 for offset in OFFSETS_PS]

    # The reference starts high, so that the band capacitors' floating plates start at the low
    # end of their swing. The detector is armed on the launch rise's tap 8, and first compares
    # that rise's tap 16 with the warm cycle's tap 0.
    launch = DETECTOR_LAUNCH * PERIOD
    warm = launch + PERIOD - targets[0]
    reference = [(0.0, vdd), (launch - PERIOD / 2, vdd), (launch - PERIOD / 2 + EDGE, 0.0)]
    for moment in (launch, warm):
        reference += [(moment, 0.0), (moment + EDGE, vdd), (moment + PERIOD / 2, vdd),
                      (moment + PERIOD / 2 + EDGE, 0.0)]
    band_bits = bits(band, vdd)
    body = [f"vref sref 0 {pwl(reference)}",
            f"rref sref iref {SOURCE_OHMS}",
            f"vvl vl 0 {vctrl:.6f}", f"vvc vc 0 {vctrl:.6f}",
            f"vb0 b0 0 {band_bits[0]}", f"vb1 b1 0 {band_bits[1]}",
            f"varm arm 0 {pwl([(0.0, 0.0), (0.05 * PERIOD, 0.0), (0.05 * PERIOD + EDGE, vdd)])}",
            "xrefbuf iref ref_sq vdd 0 refbuf",
            f"xline ref_sq vl vbp b0 b1 {' '.join(f't{k}' for k in range(18))}",
            f"+ {' '.join(f'm{k}' for k in range(1, 18))}",
            f"+ {' '.join(f'tb{k}' for k in range(18))}",
            f"+ {' '.join(f'pb{k}' for k in range(18))} vdd 0 vcdl",
            "xbias vl vbp ist vdd 0 vbias",
            *combiner_loads(""),
            "xpfd pb0 pb16 pb8 arm vc up upb dn dnb vdd 0 pfd",
            "xpump up upb dn dnb ist b0 b1 0 vc vdd 0 cpump"]

    # wire estimates, as on the top level
    body += ["cwref ref_sq 0 6f", "cwvbp vbp 0 30f", "cwist ist 0 10f",
             "cwpfd0 pb0 0 15f", "cwpfd16 pb16 0 15f", "cwpfd8 pb8 0 3f",
             "cwup up 0 4f", "cwupb upb 0 4f", "cwdn dn 0 4f", "cwdnb dnb 0 4f",
             *(f"cwtb{k} tb{k} 0 {15 if k in SAMPLED_TAPS else 8}f" for k in range(18)),
             *(f"cwpb{k} pb{k} 0 8f" for k in range(18) if k not in (0, 8, 16))]
    probes = ["v(t0)", "v(t16)", "v(up)", "v(dn)", "i(vvc)"]
    stop = warm + (len(targets) - 1 + DETECTOR_STOP + 0.5) * PERIOD
    max_step = PERIOD / 200
    text = "\n".join([f"vdd vdd 0 {vdd}", *body, f".option klu method=trap chgtol={DETECTOR_CHARGE_TOLERANCE}",
                      ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}",
                      f"stop when time = {warm + DETECTOR_LOOKOUT * PERIOD:.6e}",
                      f"tran {max_step / 10:.4e} {stop:.6e} 0 {max_step:.4e}",
                      *_steering(reference, vdd, f"{warm:.6e}", targets[1:]),
                      f"wrdata detector.txt {' '.join(probes)}", ".endc"])
    ngspice.run(setting, "detector", text, title="characterise detector")
    t, waves = read_wrdata(setting.folder / "detector.txt", probes)

    half = vdd / 2
    tap0 = crossings(t, waves["v(t0)"], half, "rise")
    tap16 = crossings(t, waves["v(t16)"], half, "rise")
    if tap0.size != len(targets) + 1:
        raise MeasurementError(f"detector: {tap0.size} tap 0 rises for {len(targets) + 1} reference rises")

    # A cycle runs from midway between tap 0 rises to midway after, and the last has no
    # simulated neighbour, so its is a period on. Edge k + 1 is the tap 0 of compared cycle k.
    edges = np.concatenate([[tap0[0] - PERIOD], tap0, [tap0[-1] + PERIOD]])
    cycles = list(range(3, 3 + len(OFFSETS_PS)))
    offsets = cycle_offsets(edges, tap16, cycles)
    charges = cycle_charges(t, waves["i(vvc)"], edges, cycles)
    offset, current = static_phase_error(offsets, charges)

    widths = {}
    for side in ("up", "dn"):
        rises_side = crossings(t, waves[f"v({side})"], half, "rise")
        falls_side = crossings(t, waves[f"v({side})"], half, "fall")
        found = []
        for cycle in cycles:
            begin, end = (edges[cycle - 1] + edges[cycle]) / 2, (edges[cycle] + edges[cycle + 1]) / 2
            on = rises_side[(rises_side > begin) & (rises_side < end)]
            if on.size != 1:
                raise MeasurementError(f"detector: {on.size} {side} pulses in cycle {cycle - 1}")
            off = falls_side[falls_side > on[0]]
            if off.size == 0 or off[0] > end:
                raise MeasurementError(f"detector: the {side} pulse of cycle {cycle - 1} does not end in its cycle")
            found.append(off[0] - on[0])
        widths[side] = np.polyval(np.polyfit(offsets, found, 1), 0.0)
        slope = np.polyfit(offsets, found, 1)[0]
        if (side == "up") != (slope > 0):
            raise MeasurementError(f"detector: the {side} pulse width moves the wrong way with tap 16's offset")
    return {"offset": offset, "current": current, "reset": (widths["up"] + widths["dn"]) / 2,
            "offsets": offsets, "charges": charges}


# vctrl node

def cluster(name, vctrl, vdd, park):
    """Everything on vctrl: the top level without the spine and sampler, and vwin."""
    return [f"vref{name} ref{name} 0 {vdd}",
            f"rref{name} ref{name} in{name} {SOURCE_OHMS}",
            top_instance(name, vctrl, f"in{name}", ("0", "0"), park, "0"),
            f"xwin{name} {vctrl} {name}_wlow {name}_whigh {name}_wguard vdd 0 vwin"]


def vctrl_node(setting, vctrl):
    """Net leakage into vctrl (operating point) and its capacitance (1 MHz AC), pump idle and park off."""
    body = [f"vdd vdd 0 {setting.vdd}", f"vhold vh 0 dc {vctrl:.6f} ac 1", *cluster("held", "vh", setting.vdd, "0"),
            ".control", "op", "let leak = i(vhold)", "print leak",
            "ac lin 1 1meg 1meg", "let cf = abs(imag(i(vhold))) / (2 * pi * 1e6)", "print cf", ".endc"]
    log = ngspice.run(setting, "vctrl", "\n".join(body), title="characterise vctrl")
    values = ngspice.measures(log, ["leak", "cf"])
    if not 1e-12 < values["cf"] < 1e-10:
        raise MeasurementError(f"capacitance on vctrl of {values['cf']:.4g} F is not plausible")
    return values


def park_run(setting):
    """Time constant of vctrl's rise from 0 V with park asserted, fitted from 10% to 90% of the supply.

    Nothing switches but the park device and vwin, so a 2 ns step is used here. The run ends
    once vctrl is past 95% of the supply.
    """
    vdd = setting.vdd
    body = [*cluster("park", "vp", vdd, "vdd"), ".ic v(vp)=0"]
    lines = [f"stop when v(vp) > {0.95 * vdd:.6g}", f"tran {0.2e-9:.4e} {PARK_TIME:.6e} 0 {2e-9:.4e}"]
    t, waves, _ = controlled_transient(setting, "park", body, lines, ["v(vp)"], [])
    if waves["v(vp)"][-1] < 0.95 * vdd:
        raise MeasurementError(f"park left vctrl at {waves['v(vp)'][-1]:.3f} V after {t[-1] * 1e9:.0f} ns")
    return exponential_time_constant(t, waves["v(vp)"], vdd, 0.1 * vdd, 0.9 * vdd)


# Whole characterisation

class BandNotMeasured(MeasurementError):
    """The band search reached a band whose line was not run."""

    def __init__(self, band):
        super().__init__(f"band {band}'s line was not run")
        self.band = band


def lock_point(fits, window_volts, period):
    """Band and vctrl of lock, as the band search finds them: the first band that reaches the period above Vguard.

    The detector is measured at this point only. Where no band locks between Vguard and Vhi
    we fall back to the first band that locks inside Vlo to Vhi, because a wrong guard is for
    the model's band search to show, not a reason to stop measuring the blocks.
    """
    for floor in ("vguard", "vlo"):
        for band in BANDS:
            if band not in fits:
                raise BandNotMeasured(band)
            if fitted_delay(fits[band], window_volts[floor]) >= period:
                vctrl = fitted_voltage(fits[band], period)
                if vctrl <= window_volts["vhi"]:
                    if floor != "vguard":
                        print(f"no band locks {period * 1e9:.3f} ns between Vguard and Vhi; the detector is "
                              f"measured in band {band} at {vctrl:.4f} V", file=sys.stderr)
                    return band, vctrl
                break
    raise MeasurementError(f"no band locks {period * 1e9:.3f} ns inside the window")


def characterise(setting, on_tables=None, lock_bands=False):
    """Every parameter of the model's file at the setting's corner, as a dict of name to value or list.

    on_tables, where given, is called with the window, grid and line tables as soon as the line
    and stop runs are done, before the pump and detector are, so that a run which needs only the
    line's lock point can start. With lock_bands, the line runs only in band 0, the combiner's
    band and any band up to the one that locks at 125 MHz, and the other bands' tables are left
    out of the result.
    """
    setting.require_cells(CELLS)
    setting.includes.append(probe_top(setting.folder))
    window_volts = window(setting)
    vdd = setting.vdd
    middle = (window_volts["vlo"] + window_volts["vhi"]) / 2
    levels = np.linspace(window_volts["vhi"] + LEVEL_MARGIN_V, window_volts["vlo"], LINE_LEVELS)
    probes = [window_volts["vlo"] - drop for drop in STOP_PROBES_V]
    steps = (middle + LAG_STEP_V / 2, middle - LAG_STEP_V / 2)
    levels_pump = pump_levels(window_volts)

    # The lag steps run in band 0, whose edges are the cheapest to simulate, after one level that
    # lets the floating band capacitor plates settle
    # On a machine that is mostly idle, as when a planted fault reruns one bench, every bench
    # may run them all at once
    workers = setting.workers
    if os.getloadavg()[0] < (os.cpu_count() or 1) / 2:
        workers = max(workers, WORKERS)
    pool = ThreadPoolExecutor(workers)
    try:
        first = sorted({0, COMBINER_BAND}) if lock_bands else (0, 3, 1, 2)
        lines = {band: pool.submit(line_run, setting, band, levels, window_volts) for band in first}
        steps_run = pool.submit(line_run, setting, 0, [middle], window_volts, steps, tag="lag")
        # Whether an edge gets through needs no fine step and no exact timing, so the probes are paced
        stops = pool.submit(line_run, setting, 3, [], window_volts, probes=probes, tag="stop", max_step=MAX_STEP,
                            paced=True)
        pump = pool.submit(pump_run, setting, levels_pump)
        node = pool.submit(vctrl_node, setting, middle)
        park = pool.submit(park_run, setting)
        lines = {band: future.result() for band, future in lines.items()}

        # Further bands as the search reaches them
        while True:
            rise_fits = {band: fit_delay(lines[band]["levels"][:LINE_LEVELS], lines[band]["rise"][:LINE_LEVELS])
                         for band in sorted(lines)}
            fall_fits = {band: fit_delay(lines[band]["levels"][:LINE_LEVELS], lines[band]["fall"][:LINE_LEVELS])
                         for band in sorted(lines)}
            try:
                band_125, vlock_125 = lock_point(rise_fits, window_volts, PERIOD)
                break
            except BandNotMeasured as missing:
                lines[missing.band] = line_run(setting, missing.band, levels, window_volts)
        measured = sorted(lines)
        detector = pool.submit(detector_run, setting, band_125, vlock_125)

        # The slowest band stops first, so from vstop down no band is taken to pass edges
        passes = stops.result()["passes"]
        vstop = stop_level(passes, levels[-1])
        grid = np.linspace(vstop, window_volts["vhi"] + LEVEL_MARGIN_V, GRID_POINTS)
        tables = {**window_volts, "grid": grid,
                  **{f"line_rise_b{band}": fitted_delay(rise_fits[band], grid) for band in measured},
                  **{f"line_fall_b{band}": fitted_delay(fall_fits[band], grid) for band in measured}}
        if on_tables:
            on_tables(tables)
        currents = pump.result()
        node_values = node.result()
        park_tau = park.result()
        detector_values = detector.result()
        lag_run = steps_run.result()
    finally:
        # A failed run leaves the others queued, and they are dropped
        pool.shutdown(wait=True, cancel_futures=True)

    if grid[0] < levels_pump[0]:
        raise MeasurementError(f"vstop {vstop:.3f} V lies below the lowest pump level {levels_pump[0]:.3f} V")

    bias_tau, shares = lag(lag_run)
    # Combiner delays at the combiner band's level whose delay is nearest the 125 MHz period
    nearest = int(np.argmin(np.abs(lines[COMBINER_BAND]["rise"][:LINE_LEVELS] - PERIOD)))
    values = {
        "corner": setting.corner or "unnamed",
        "vdd": vdd,
        "vlo": window_volts["vlo"],
        "vguard": window_volts["vguard"],
        "vhi": window_volts["vhi"],
        "grid": grid,
        **{name: tables[name] for name in tables if name.startswith("line_")},
        "vstop": vstop,
        "refbuf_rise": float(np.median(np.concatenate([lines[band]["refbuf_rise"] for band in measured]))),
        "refbuf_fall": float(np.median(np.concatenate([lines[band]["refbuf_fall"] for band in measured]))),
        **{f"icp_up_b{band}": np.interp(grid, levels_pump, currents["up", band]) for band in BANDS},
        **{f"icp_dn_b{band}": np.interp(grid, levels_pump, currents["dn", band]) for band in BANDS},
        "cf": node_values["cf"],
        "leak": node_values["leak"],
        "park_tau": park_tau,
        "bias_tau": bias_tau,
        "pfd_reset": detector_values["reset"],
        "pfd_offset": detector_values["offset"],
        "comb_set": float(np.mean(lines[COMBINER_BAND]["set"][3 * nearest:3 * nearest + 3])),
        "comb_reset": float(np.mean(lines[COMBINER_BAND]["reset"][4 * nearest:4 * nearest + 4])),
        "clkdiv_delay": float(np.median(np.concatenate([lines[band]["clkdiv"] for band in measured]))),
    }

    # Figures for the log, not for the file
    report = {"lag_shares": shares, "detector_icp": detector_values["current"], "lock_points": {},
              "passes_at_vlo": dict(passes)[probes[0]]}
    for frequency in FREQUENCIES_MHZ:
        period = 1e-6 / frequency
        try:
            band, vlock = lock_point(rise_fits, window_volts, period)
        except BandNotMeasured:
            continue
        gain = float(fitted_gain(rise_fits[band], vlock))
        icp = float((np.interp(vlock, levels_pump, currents["up", band]) +
                     np.interp(vlock, levels_pump, currents["dn", band])) / 2)
        report["lock_points"][frequency] = dict(band=band, vctrl=vlock, kd=gain, icp=icp,
                                                beta=gain * icp / node_values["cf"])
    report["measured"] = {band: {"levels": lines[band]["levels"], "rise": lines[band]["rise"],
                                 "fall": lines[band]["fall"]} for band in measured}
    values["report"] = report
    return values


# Parameter file

NAMES = (["corner", "vdd", "vlo", "vguard", "vhi", "grid"] + [f"line_rise_b{band}" for band in BANDS] +
         [f"line_fall_b{band}" for band in BANDS] + ["vstop", "refbuf_rise", "refbuf_fall"] +
         [f"icp_up_b{band}" for band in BANDS] + [f"icp_dn_b{band}" for band in BANDS] +
         ["cf", "leak", "park_tau", "bias_tau", "pfd_reset", "pfd_offset", "comb_set", "comb_reset", "clkdiv_delay"])


def write_params(values, path):
    """Write the model's parameter file: one name a line with its values in SI units.

    A band's two line tables may be left out together, where its line was not run.
    """
    left_out = {f"line_{edge}_b{band}" for band in BANDS for edge in ("rise", "fall")
                if f"line_rise_b{band}" not in values and f"line_fall_b{band}" not in values}
    if len(left_out) == 2 * len(BANDS):
        raise BenchError("parameters hold no band's line tables")
    missing = [name for name in NAMES if name not in values and name not in left_out]
    if missing:
        raise BenchError(f"parameters missing: {', '.join(missing)}")
    count = len(values["grid"])
    lines = [f"# fairtap model parameters, corner {values['corner']}, measured by python/fairtap_bench/characterise.py"]
    for name in [name for name in NAMES if name not in left_out]:
        value = values[name]
        if name == "corner":
            if not re.fullmatch(r"\S+", str(value)):
                raise BenchError(f"corner name {value!r} is not one word")
            lines.append(f"corner {value}")
            continue
        numbers = np.atleast_1d(np.asarray(value, dtype=float))
        if not np.all(np.isfinite(numbers)):
            raise BenchError(f"{name} holds a value that is not finite")
        expected = count if name == "grid" or name.startswith(("line_", "icp_")) else 1
        if numbers.size != expected:
            raise BenchError(f"{name} has {numbers.size} values, expected {expected}")
        lines.append(f"{name} " + " ".join(f"{number:.6e}" for number in numbers))
    path.write_text("\n".join(lines) + "\n")
