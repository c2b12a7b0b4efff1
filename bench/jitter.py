#!/usr/bin/env python3
"""Random jitter at the farthest lane tap, an estimate from charge-kick sensitivities and .noise."""

import csv
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_bench import ngspice  # noqa: E402
from fairtap_bench.ngspice import BenchError, command_setting  # noqa: E402
from fairtap_meas import MeasurementError, crossings, read_wrdata  # noqa: E402
from fairtap_meas.jitter import (band_variance, baseline_shifts, cycle_edges, flicker_area,  # noqa: E402
                                 flicker_variance, impulse_sensitivity, vctrl_density, white_flicker,
                                 read_spectrum, white_variance)
from spe import COMBINER_GATE, Circuit, choose_band  # noqa: E402

BLOCKS = ["refbuf", "vcdl", "vcdl_stage", "vbias", "cpump", "vwin", "combiner", "spine"]
FREQUENCY = 125e6
OTHER_FREQUENCIES = (110e6, 140e6)
BAND = (10e3, 250e6)
STAGES = 16
GRID_POINTS = 5
EDGE = 200e-12
SOURCE_OHMS = 50

# The kicks run on a chain of line stages from the reference buffer into the real combiner and
# spine, not on the whole line, which costs about 20 CPU seconds a reference cycle at slow. Nine
# stages driven at twice the reference frequency give taps 0 to 7 at the line's own spacing, so the
# combiner's four phases and the spine run at 500 MHz as in the loop, and every tap carries the
# loads of the line. A stage then rests 2 ns between its edges instead of 4 ns.
CHAIN_PERIOD = 0.5 / FREQUENCY
CHAIN = 9
# Trap with a 20 ps step at most, 400 steps a reference cycle of the loop. At 40 ps the clean
# cycles' edges wandered by 0.4 ps rms once the kicks broke the pattern of steps, at 20 ps by 0.05
# ps against kick shifts of 1 to 2 ps (10 ps gave 0.015 ps for 1.8 times the CPU time).
MAX_STEP = "20p"
# The clean run gives bias points and kick windows, which need no such care
PROBE_STEP = "40p"
PROBE_CYCLES = 5
SETTLE_CYCLES = 5
KICK_CYCLES = 44
CLEAN_EVERY = 4
KICK_HALF_WIDTH = 5e-12
NOISE_POINTS = 8
NOISE_SWEEP = "dec 5 10k 250meg"

NOISE_POINTS_PER_DECADE = 10
# The detector's up and down pulses last about 0.3 of a stage delay at every corner, by its starved
# reset; the pump's sources are taken to conduct for that long each cycle.
PULSE_STAGES = 0.3
VBP_STEP_AMPS = 1e-6


class Node:
    """A kicked node: its kind, its name in the chain, the edge it makes there and its kick charge."""

    def __init__(self, kind, path, edge, charge):
        self.kind, self.path, self.edge, self.charge = kind, path, edge, charge

    @property
    def vector(self):
        return f"v({self.path})"


# Kick charges are fixed per node: 1 to 4 ps of shift at the ISF's peak at slow, small next to
# each edge and clear of the floor, which is about 0.1 ps on the line's slow edges and about 0.3 ps
# where the fast edges of the reference buffer, combiner and spine come in.

def combiner_nodes(phase):
    # sb and ab fall as the phase rises; q, y and ph rise
    return [Node("sb", f"xcomb.sb{phase}", "fall", 0.3e-15),
            Node("q", f"xcomb.q{phase}", "rise", 0.3e-15),
            Node("y", f"xcomb.y{phase}", "rise", 0.3e-15),
            Node("ab", f"xcomb.ab{phase}", "fall", 0.3e-15),
            Node("ph", f"ph{phase}", "rise", 0.3e-15)]


def spine_nodes(trunk):
    return [Node("in", f"xspine.in{trunk}", "fall", 0.3e-15),
            Node("root", f"xspine.t{trunk}_0", "rise", 1.5e-15),
            Node("mid", f"xspine.m{trunk}", "fall", 0.4e-15),
            Node("repeat", f"xspine.t{trunk}_4r", "rise", 2.4e-15)]


class Slot:
    """One kick a cycle: the block's nodes in turn, the output edge read, and the tap that starts the section.

    Kicks in different sections of one cycle do not mix, because each output edge is read as its
    shift less the shift of the tap where its section starts. The kicked node's edge and the
    output edge are the first after the rise of tap after, or of the reference.
    """

    def __init__(self, block, nodes, output, start=None, after=None):
        self.block, self.nodes, self.output, self.start, self.after = block, nodes, output, start, after


# The line's kicks sit on stage 4, whose mid node is the combiner partner of tap 3, so no combiner
# or spine slot starts at tap 3 or tap 4. Stage 4 stands for every line stage: each tap and mid
# node carries the same load, every stage takes the same vctrl and vbp, and its input edge comes
# from a starved stage as in the line.
SLOTS = [
    Slot("refbuf", [Node("n1", "xrefbuf.n1", "fall", 0.8e-15), Node("ref_sq", "ref_sq", "rise", 1.5e-15)], "v(t2)"),
    Slot("line", [Node("mid", "m4", "fall", 0.15e-15), Node("tap", "t4", "rise", 0.4e-15)], "v(t6)", 2, 3),
    Slot("combiner", combiner_nodes(1), "v(lane3_ph1)", 1, 1),
    Slot("combiner", combiner_nodes(1), "v(lane3_ph1)", 5, 5),
    Slot("combiner", combiner_nodes(3), "v(lane3_ph3)", 7, 7),
    Slot("spine", spine_nodes(0), "v(lane3_ph0)", 0, 0),
    Slot("spine", spine_nodes(2), "v(lane3_ph2)", 2, 2),
    Slot("spine", spine_nodes(2), "v(lane3_ph2)", 6, 6),
]
# The slots whose timing sets the noise circuits' bias points, by block
NOISE_SLOT = {"refbuf": 0, "line": 1, "combiner": 4, "spine": 6}
TAPS = [f"v(t{k})" for k in range(CHAIN)]
LANES = [f"v(lane3_ph{phase})" for phase in range(4)]
# Neither kicked nor read by a kick: its shift is the floor of the method
FLOOR = (8, 6)


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9e} {value:.6g}" for time, value in points) + ")"


def bits(band):
    return ["vdd" if band & 1 else "0", "vdd" if band & 2 else "0"]


def reference_rise(cycle):
    """The chain's source starts low and rises one period in; cycle 0 starts there."""
    return CHAIN_PERIOD * (1 + cycle) + EDGE / 2


# Chain of line stages into the combiner and spine

def chain_deck(setting, band, vctrl, extra=()):
    b0, b1 = bits(band)
    body = [f"vdd vdd 0 {setting.vdd}",
            f"vsrc src 0 pulse(0 {setting.vdd} {CHAIN_PERIOD} {EDGE} {EDGE} {CHAIN_PERIOD / 2 - EDGE} {CHAIN_PERIOD})",
            f"rsrc src ref_in {SOURCE_OHMS}",
            "xrefbuf ref_in ref_sq vdd 0 refbuf",
            "cwref ref_sq 0 6f",
            f"vctrl vc 0 {vctrl:.6f}",
            "xbias vc vbp ist vdd 0 vbias",
            "cwvbp vbp 0 30f",
            "cwist ist 0 10f",
            "xdio ist ist 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58"]
    node = "ref_sq"
    for stage in range(CHAIN):
        body.append(f"xs{stage} {node} m{stage} t{stage} tb{stage} pb{stage} vc vbp {b0} {b1} vdd 0 vcdl_stage")
        # buffer outputs as on the top level: sampler routes on taps 0, 4 and 5, detector route on tap 0
        body += [f"cwtb{stage} tb{stage} 0 {15 if stage in (0, 4, 5) else 8}f",
                 f"cwpb{stage} pb{stage} 0 {15 if stage == 0 else 8}f"]
        node = f"t{stage}"
    last = CHAIN - 1
    # Tap 8 would set phase 0 again with the next cycle's tap 0, so the combiner sees taps 0 to 7 only
    taps = " ".join(f"t{k}" if k < last else "0" for k in range(17))
    mids = " ".join(f"m{k}" if k <= last else "0" for k in range(1, 18))
    lanes = " ".join(f"lane{lane}_ph{phase}" for lane in range(4) for phase in range(4))
    body += [f"xcomb {taps}", f"+ {mids} ph0 ph1 ph2 ph3 vdd 0 combiner",
             *(f"xg{side}{last} 0 t{last} 0 0 {COMBINER_GATE}" for side in "sr"),
             *(f"cwph{phase} ph{phase} 0 10f" for phase in range(4)),
             f"xspine ph0 ph1 ph2 ph3 {lanes} vdd 0 spine",
             *extra]
    return body


def gain_chains(band):
    """Two chains of five stages on biases of their own, one with a current into its vbp, for the line's vbp gain.

    vbp settles over several cycles after the start, so the gain is read between the two chains
    in one cycle rather than across a step.
    """
    b0, b1 = bits(band)
    body = []
    for tag, amps in (("b", VBP_STEP_AMPS), ("c", 0.0)):
        body += [f"rsrc{tag} src ref_in{tag} {SOURCE_OHMS}",
                 f"xrefbuf{tag} ref_in{tag} ref_sq{tag} vdd 0 refbuf",
                 f"cwref{tag} ref_sq{tag} 0 6f",
                 f"xbias{tag} vc vbp{tag} ist{tag} vdd 0 vbias",
                 f"cwvbp{tag} vbp{tag} 0 30f",
                 f"xdio{tag} ist{tag} ist{tag} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58",
                 f"ivbp{tag} 0 vbp{tag} {amps}"]
        node = f"ref_sq{tag}"
        for stage in range(5):
            name = f"{tag}{stage}"
            body += [f"xs{name} {node} um{name} u{name} utb{name} upb{name} vc vbp{tag} {b0} {b1} vdd 0 vcdl_stage",
                     f"cwutb{name} utb{name} 0 8f", f"cwupb{name} upb{name} 0 8f",
                     *(f"xgu{side}{name} 0 u{name} 0 0 {COMBINER_GATE}" for side in "sr"),
                     *(f"xgm{side}{name} 0 um{name} 0 0 {COMBINER_GATE}" for side in "sr")]
            node = f"u{name}"
    return body


def transient(setting, name, body, cycles, vectors, step=MAX_STEP):
    # the last cycle's latest lane edge comes about 4.5 ns after its reference rise
    stop = reference_rise(cycles - 1) + 1.5 * CHAIN_PERIOD
    text = "\n".join([*body, ".option klu", ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran 5p {stop:.6e} 0 {step}", f"wrdata {name}.dat {' '.join(vectors)}", ".endc"])
    ngspice.run(setting, name, text, title=f"jitter {name}", strict=True)
    return read_wrdata(setting.folder / f"{name}.dat", vectors)


def kicked_nodes():
    seen = {}
    for slot in SLOTS:
        for node in slot.nodes:
            seen[node.path] = node
    return list(seen.values())


# Nodes held by the noise circuits, with their chain names
COMBINER_HELD = ["xcomb.sb3", "xcomb.q3", "xcomb.qb3", "xcomb.x3", "xcomb.y3", "xcomb.ab3", "xcomb.bb3", "ph3"]
SPINE_ROOT = ["ph2", "xspine.in2", "xspine.t2_0"]
SPINE_MID = ["ph2", "xspine.t2_4", "xspine.m2", "xspine.t2_4r"]
GAIN_VECTORS = ["v(ub0)", "v(ub4)", "v(vbpb)", "v(uc0)", "v(uc4)", "v(vbpc)"]
PROBE_VECTORS = sorted({"v(ref_in)", "v(xrefbuf.n1)", "v(ref_sq)", "v(vbp)", *TAPS, *LANES,
                        *(f"v(m{k})" for k in range(1, CHAIN)),
                        *(f"v({name})" for name in COMBINER_HELD + SPINE_ROOT + SPINE_MID),
                        *(node.vector for node in kicked_nodes()), *GAIN_VECTORS})


def first_edge(time, wave, level, edge, after, name):
    found = crossings(time, wave, level, edge)
    found = found[found > after]
    if found.size == 0:
        raise MeasurementError(f"{name} has no {edge} through {level:.3f} V after {after:.4g} s")
    return found[0]


class Timing:
    """Edge offsets of one clean cycle of the probe run, from that cycle's reference rise.

    The chain's later taps rise after the next reference edge, so each tap is found as the
    first rise after the tap before it.
    """

    def __init__(self, time, waves, vdd, cycle):
        self.time, self.waves, self.vdd, self.cycle = time, waves, vdd, cycle
        self.rise = reference_rise(cycle)
        self.taps = []
        after = self.rise
        for stage in range(CHAIN):
            after = first_edge(time, waves[f"v(t{stage})"], vdd / 2, "rise", after, f"tap {stage}")
            self.taps.append(after)

    def tap(self, stage):
        return self.taps[stage] - self.rise

    def after(self, slot):
        return self.rise if slot.after is None else self.taps[slot.after]

    def node(self, slot, node):
        """The node's crossing and its 10% and 90% points, from the reference rise.

        A node can leave its rail before the tap that drives its section reaches half VDD, so its
        edge is searched from a little earlier.
        """
        after = self.after(slot) - 0.3e-9
        levels = (0.5, 0.1, 0.9) if node.edge == "rise" else (0.5, 0.9, 0.1)
        return [first_edge(self.time, self.waves[node.vector], level * self.vdd, node.edge, after, node.path)
                - self.rise for level in levels]

    def output(self, slot):
        return first_edge(self.time, self.waves[slot.output], self.vdd / 2, "rise", self.after(slot),
                          slot.output) - self.rise

    def level(self, vector, offset):
        return float(np.interp(self.rise + offset, self.time, self.waves[vector]))


def vbp_gain(time, waves, vdd, cycle):
    """Delay gain of a stage on vbp (s/V), and the vbp step: four stage delays and vbp between the gain chains."""
    start = reference_rise(cycle)
    found = []
    for tag in "bc":
        launch = first_edge(time, waves[f"v(u{tag}0)"], vdd / 2, "rise", start, f"u{tag}0")
        arrive = first_edge(time, waves[f"v(u{tag}4)"], vdd / 2, "rise", launch, f"u{tag}4")
        inside = (time >= launch) & (time <= arrive)
        found.append((arrive - launch, float(np.mean(waves[f"v(vbp{tag})"][inside]))))
    (delay, volts), (plain, plain_volts) = found
    step = volts - plain_volts
    if step < 1e-3:
        raise MeasurementError(f"the current into vbp moved it by {step * 1e3:.2f} mV only")
    return (delay - plain) / 4 / step, step


# Kicks

class Kick:
    def __init__(self, slot, node, cycle, centre, charge):
        self.slot, self.node, self.cycle, self.centre, self.charge = slot, node, cycle, centre, charge


def cycle_kinds():
    """settle, clean, kick, or linear1 and linear2 for the two cycles that check linearity."""
    kinds = ["settle"] * SETTLE_CYCLES + ["clean"]
    for index in range(KICK_CYCLES + 2):
        kinds.append("kick" if index < KICK_CYCLES else f"linear{index - KICK_CYCLES + 1}")
        if (index + 1) % CLEAN_EVERY == 0:
            kinds.append("clean")
    if kinds[-1] != "clean":
        kinds.append("clean")
    return kinds


def windows(timing):
    """Kick window of every slot's nodes, from a full 10-90% width before the edge to one after."""
    found = {}
    for index, slot in enumerate(SLOTS):
        for node in slot.nodes:
            crossing, early, late = timing.node(slot, node)
            width = abs(late - early)
            found[index, node.path] = (crossing, min(early, late) - width - crossing,
                                       max(early, late) + width - crossing)
    return found


def schedule(kinds, spans):
    """Every kick: each block's slots give its nodes a kick in turn, stepping across each node's window.

    The two linearity cycles kick every slot's first node at its crossing, with its charge and
    then twice its charge.
    """
    chances = {}
    for cycle, kind in enumerate(kinds):
        if kind == "kick":
            for index, slot in enumerate(SLOTS):
                chances.setdefault(slot.block, []).append((cycle, index))
    kicks = []
    for block, turns in chances.items():
        count = len(SLOTS[turns[0][1]].nodes)
        for order, (cycle, index) in enumerate(turns):
            node = SLOTS[index].nodes[order % count]
            steps = len(range(order % count, len(turns), count))
            # Each node steps across its window in an order of its own, fixed by a seed, so that a
            # kick's trace in a later edge of another slot does not follow this sweep
            seed = sum(map(ord, block + node.kind))
            position = np.random.default_rng(seed).permutation(steps)[order // count]
            crossing, low, high = spans[index, node.path]
            tau = low + (high - low) * (position + 0.5) / steps
            kicks.append(Kick(index, node, cycle, reference_rise(cycle) + crossing + tau, node.charge))
    for check, scale in (("linear1", 1), ("linear2", 2)):
        cycle = kinds.index(check)
        for index, slot in enumerate(SLOTS):
            node = slot.nodes[0]
            crossing = spans[index, node.path][0]
            kicks.append(Kick(index, node, cycle, reference_rise(cycle) + crossing, node.charge * scale))
    return kicks


def kick_sources(kicks):
    """One current source into each kicked node, a triangle of the kick's charge at each kick."""
    by_node = {}
    for kick in kicks:
        by_node.setdefault(kick.node.path, []).append((kick.centre, kick.charge / KICK_HALF_WIDTH))
    lines = []
    for index, (path, pulses) in enumerate(sorted(by_node.items())):
        points = [(0.0, 0.0)]
        pulses.sort()
        if any(later - earlier < 4 * KICK_HALF_WIDTH for (earlier, _), (later, _) in zip(pulses, pulses[1:])):
            raise BenchError(f"two kicks on {path} overlap")
        for centre, peak in pulses:
            points += [(centre - KICK_HALF_WIDTH, 0.0), (centre, peak), (centre + KICK_HALF_WIDTH, 0.0)]
        lines.append(f"ikick{index} 0 {path} {pwl(points)}")
    return lines


def main_vectors():
    return sorted({*TAPS, *LANES, *(node.vector for node in kicked_nodes())})


def sensitivities(time, waves, vdd, kinds, kicks, timing):
    """ISF samples of every node kind, by block, the linearity checks' shifts and the method's floor.

    Each output edge and start tap is found in every cycle near its clean offset. A kicked
    node's own crossing in a kicked cycle is taken from the clean cycles around it.
    """
    rises = np.array([reference_rise(cycle) for cycle in range(len(kinds))])
    clean = np.array([kind == "clean" for kind in kinds])
    usable = np.array([kind != "settle" for kind in kinds])
    rises, clean_used = rises[usable], clean[usable]
    first = int(np.argmax(usable))
    tolerance = 0.3e-9

    def shifts(vector, offset):
        times = cycle_edges(crossings(time, waves[vector], vdd / 2, "rise"), rises, offset, tolerance) - rises
        return baseline_shifts(times, clean_used)

    def start_shift(slot):
        if slot.start is None:
            return np.zeros(rises.size)
        return shifts(f"v(t{slot.start})", timing.tap(slot.start))

    increments = [shifts(slot.output, timing.output(slot)) - start_shift(slot) for slot in SLOTS]
    crossing = {}
    for index, slot in enumerate(SLOTS):
        for node in slot.nodes:
            offset = timing.node(slot, node)[0]
            found = cycle_edges(crossings(time, waves[node.vector], vdd / 2, node.edge), rises[clean_used], offset,
                                tolerance) - rises[clean_used]
            crossing[index, node.path] = np.interp(np.arange(rises.size), np.flatnonzero(clean_used), found)

    samples = {}
    checks = {}
    for kick in kicks:
        position = kick.cycle - first
        shift = increments[kick.slot][position]
        if kinds[kick.cycle].startswith("linear"):
            checks.setdefault((kick.slot, kick.node.path), {})[kinds[kick.cycle]] = shift
            continue
        tau = kick.centre - rises[position] - crossing[kick.slot, kick.node.path][position]
        block = SLOTS[kick.slot].block
        samples.setdefault((block, kick.node.kind), []).append((tau, shift, kick.charge))
    ratios = {key: (pair["linear1"], pair["linear2"]) for key, pair in checks.items()}
    floor = shifts(f"v(t{FLOOR[0]})", timing.tap(FLOOR[0])) - shifts(f"v(t{FLOOR[1]})", timing.tap(FLOOR[1]))
    isf = {}
    for key, entries in samples.items():
        taus, values, charges = map(np.array, zip(*entries))
        if np.ptp(charges) > 0:
            raise MeasurementError(f"{key}: kicks of unequal charge")
        isf[key] = impulse_sensitivity(taus, values, charges[0])
    return isf, ratios, floor[~clean_used]


# Device noise at the cycle's bias points

class NoiseCircuit:
    """A copy of a block whose nodes are held by DC sources at one instant of the clean cycle.

    The probes are held nodes whose source current, turned into a voltage by a CCVS, is the noise
    current that the devices drive into that node. Only gate nodes are held: series nodes inside
    a stack stay free, so a starve device's noise still flows into the node it feeds.
    """

    def __init__(self, lines, held, probes):
        self.lines, self.held, self.probes = lines, held, probes


def noise_circuits(band):
    b0, b1 = bits(band)
    lanes = lambda tag: " ".join(f"{tag}l{k}" for k in range(16))  # noqa: E731
    circuits = {}
    circuits["refbuf"] = NoiseCircuit(
        ["xnr nr_in nr_sq vdd 0 refbuf"],
        {"vnr_in nr_in": "v(ref_in)", "vnr_n1 xnr.n1": "v(xrefbuf.n1)", "vnr_sq nr_sq": "v(ref_sq)"},
        {"n1": "vnr_n1", "ref_sq": "vnr_sq"})
    circuits["line"] = NoiseCircuit(
        [f"xns ns_in ns_mid ns_out ns_tb ns_pb vc ns_vbp {b0} {b1} vdd 0 vcdl_stage",
         "cns_tb ns_tb 0 15f", "cns_pb ns_pb 0 8f"],
        {"vns_in ns_in": "v(t3)", "vns_vbp ns_vbp": "v(vbp)", "vns_mid ns_mid": "v(m4)", "vns_out ns_out": "v(t4)"},
        {"mid": "vns_mid", "tap": "vns_out"})
    taps = " ".join(f"nc_t{k}" if k < CHAIN - 1 else "0" for k in range(17))
    mids = " ".join(f"nc_m{k}" if k < CHAIN else "0" for k in range(1, 18))
    held = {f"vnc_t{k} nc_t{k}": f"v(t{k})" for k in range(CHAIN - 1)}
    held.update({f"vnc_m{k} nc_m{k}": f"v(m{k})" for k in range(1, CHAIN)})
    held.update({f"vnc_{name.split('.')[-1]} {'xnc.' + name.split('.')[-1] if '.' in name else 'nc_ph3'}":
                 f"v({name})" for name in COMBINER_HELD})
    circuits["combiner"] = NoiseCircuit(
        [f"xnc {taps}", f"+ {mids} nc_ph0 nc_ph1 nc_ph2 nc_ph3 vdd 0 combiner"], held,
        {"sb": "vnc_sb3", "q": "vnc_q3", "y": "vnc_y3", "ab": "vnc_ab3", "ph": "vnc_ph3"})
    # The trunk's repeaters in two copies, so that no wire resistor sits between two held nodes,
    # where its thermal noise would flow into a probe
    circuits["spine"] = NoiseCircuit(
        [f"xnsa 0 0 nsa_ph 0 {lanes('nsa')} vdd 0 spine", f"xnsb 0 0 nsb_ph 0 {lanes('nsb')} vdd 0 spine"],
        {"vnsa_ph nsa_ph": "v(ph2)", "vnsa_in xnsa.in2": "v(xspine.in2)", "vnsa_root xnsa.t2_0": "v(xspine.t2_0)",
         "vnsb_ph nsb_ph": "v(ph2)", "vnsb_t4 xnsb.t2_4": "v(xspine.t2_4)", "vnsb_mid xnsb.m2": "v(xspine.m2)",
         "vnsb_repeat xnsb.t2_4r": "v(xspine.t2_4r)"},
        {"in": "vnsa_in", "root": "vnsa_root", "mid": "vnsb_mid", "repeat": "vnsb_repeat"})
    return circuits


def noise_instants(spans):
    """Instants of each block's node kinds across their kick windows, from the noise slot's crossing."""
    found = {}
    for block, index in NOISE_SLOT.items():
        for node in SLOTS[index].nodes:
            crossing, low, high = spans[index, node.path]
            found[block, node.kind] = (crossing, np.linspace(low, high, NOISE_POINTS))
    return found


def noise_run(setting, band, vctrl, timing, instants):
    """.noise of every probe at every instant (default solver: KLU breaks .noise). Returns PSD fits."""
    circuits = noise_circuits(band)
    body = [f"vdd vdd 0 {setting.vdd}", f"vctrl vc 0 {vctrl:.6f}"]
    for circuit in circuits.values():
        probes = set(circuit.probes.values())
        body += circuit.lines
        for source in circuit.held:
            name = source.split()[0]
            body.append(f"{source} 0 dc 0" + (" ac 1" if name in probes else ""))
        body += [f"h{name} o{name} 0 {name} 1" for name in probes]
    control = [".control", "set wr_vecnames"]
    runs = []
    for (block, kind), (crossing, taus) in instants.items():
        circuit = circuits[block]
        probe = circuit.probes[kind]
        for index, tau in enumerate(taus):
            for source, vector in circuit.held.items():
                control.append(f"alter {source.split()[0]} dc = {timing.level(vector, crossing + tau):.6f}")
            runs.append((block, kind, index))
            control += [f"noise v(o{probe}) {probe} {NOISE_SWEEP}",
                        f"wrdata noise{len(runs)}.txt noise{2 * len(runs) - 1}.onoise_spectrum"]
    ngspice.run(setting, "noise", "\n".join(body + control + [".endc"]), title="jitter noise", strict=True)
    spectra = {}
    for number, (block, kind, index) in enumerate(runs, start=1):
        frequencies, density = read_spectrum(setting.folder / f"noise{number}.txt")
        spectra.setdefault((block, kind), []).append(density)
    levels = {}
    for key, found in spectra.items():
        try:
            levels[key] = white_flicker(frequencies, found)
        except MeasurementError as error:
            raise MeasurementError(f"{' '.join(key)}: {error}") from None
    return levels


def bias_run(setting, band, vctrl):
    """vbp's noise from the bias mirror with the whole line on it, and the pump's noise, current and capacitance.

    vctrl is held by a noiseless source. The pump runs with both sources on, as during the
    detector's pulses at lock, and a second pump, switches off, gives vctrl's capacitance.
    """
    vdd = setting.vdd
    b0, b1 = bits(band)
    taps = " ".join(f"bt{k}" for k in range(18))
    mids = " ".join(f"bm{k}" for k in range(1, 18))
    buffers = " ".join(f"btb{k}" for k in range(18)) + " " + " ".join(f"bpb{k}" for k in range(18))
    body = [f"vdd vdd 0 {vdd}",
            f"vctrl vc 0 dc {vctrl:.6f} ac 1",
            "vref bref 0 0",
            f"xline bref vc vbp {b0} {b1} {taps}", f"+ {mids} {buffers} vdd 0 vcdl",
            "cwvbp vbp 0 30f",
            "xbias vc vbp ist vdd 0 vbias",
            "cwist ist 0 10f",
            f"vup up 0 {vdd}", "vupb upb 0 0", f"vdn dn 0 {vdd}", "vdnb dnb 0 0",
            f"xpump up upb dn dnb ist {b0} {b1} 0 pvc vdd 0 cpump",
            f"vpump pvc 0 dc {vctrl:.6f} ac 1",
            "hpump opump 0 vpump 1",
            "xbias2 vc vbp2 ist2 vdd 0 vbias",
            f"xpump2 0 vdd 0 vdd ist2 {b0} {b1} 0 c2 vdd 0 cpump",
            f"vhold2 h2 0 {vctrl:.6f}",
            "rhold2 h2 c2 1meg",
            "iac2 0 c2 dc 0 ac 1",
            ".control", "set wr_vecnames",
            f"noise v(vbp) vctrl dec {NOISE_POINTS_PER_DECADE} 10k 250meg",
            "wrdata bias_vbp.txt noise1.onoise_spectrum",
            f"noise v(opump) vpump dec {NOISE_POINTS_PER_DECADE} 10k 250meg",
            "wrdata bias_pump.txt noise3.onoise_spectrum",
            "alter vdn dc = 0", f"alter vdnb dc = {vdd}",
            "op", "let icp = abs(i(vpump))", "echo pump_up_amps = $&icp",
            "ac lin 1 1meg 1meg", "let ohms = mag(v(c2))", "echo vctrl_ohms = $&ohms",
            ".endc"]
    log = ngspice.run(setting, "bias", "\n".join(body), title="jitter bias noise", strict=True)
    values = ngspice.measures(log, ["pump_up_amps", "vctrl_ohms"])
    omega = 2 * math.pi * 1e6
    admittance = 1 / values["vctrl_ohms"] ** 2 - 1 / 1e6 ** 2
    if admittance <= 0:
        raise BenchError(f"vctrl reads {values['vctrl_ohms']:.4g} ohm at 1 MHz, no capacitance")
    return (read_spectrum(setting.folder / "bias_vbp.txt"), read_spectrum(setting.folder / "bias_pump.txt"),
            values["pump_up_amps"], math.sqrt(admittance) / omega)


# Sums
#
# Stages, nodes and blocks add in squares, and nothing accumulates from one reference edge to the
# next, because the line starts afresh on each. No credit is taken for the loop, which pulls tap 16
# back below its bandwidth and so removes most of the bias term and of the stages' slow noise at
# tap 15, so the estimate is high at offsets below a few megahertz.

# The latch and the deskew pairs switch both of their nodes on every edge; only q, y and ab were
# kicked, and their partners qb, x and bb are taken to add as much again
PARTNERED = {("combiner", "q"), ("combiner", "y"), ("combiner", "ab")}
LINE_STAGES = 15


def node_variances(isf, levels, instants):
    """White variance (s^2, whole band), and flicker weight (s) and exponent, of every kicked node kind."""
    found = {}
    for key, (taus, values) in sorted(isf.items()):
        if key not in levels:
            raise BenchError(f"no noise levels for {key}")
        times = instants[key][1]
        white, flicker, exponent = levels[key]
        found[key] = (white_variance(taus, values, times, white), flicker_area(taus, values, times, flicker), exponent)
    return found


def block_parts(variances):
    """Each block's share: its white variance (s^2) and its flicker terms, (area^2, exponent) of
    timing PSDs area^2/f^exponent."""
    def total(blocks, count=1):
        white, flicker = 0.0, []
        for (name, kind), (node_white, area, exponent) in variances.items():
            if name in blocks:
                weight = (count if name == "line" else 1) * (2 if (name, kind) in PARTNERED else 1)
                white += weight * node_white
                flicker.append((weight * area ** 2, exponent))
        return white, flicker

    # stage 0 goes with the reference buffer, as in the budget
    return {"line": total({"line"}, LINE_STAGES), "refbuf": total({"refbuf", "line"}),
            "combiner": total({"combiner"}), "spine": total({"spine"})}


def part_variance(white, flicker):
    return white * (1 - BAND[0] / BAND[1]) + sum(flicker_variance(math.sqrt(weight), *BAND, exponent)
                                                 for weight, exponent in flicker)


def on_grid(frequencies, spectrum):
    known, density = spectrum
    return np.exp(np.interp(np.log(frequencies), np.log(known), np.log(density)))


def densities(frequencies, parts, vbp_spectrum, vbp_gain_line, vctrl_terms):
    """Timing PSD (s^2/Hz) of every source on the frequency grid."""
    found = {}
    for block, (white, flicker) in parts.items():
        found[block] = white / BAND[1] + sum(weight / frequencies ** exponent for weight, exponent in flicker)
    found["bias"] = vbp_gain_line ** 2 * on_grid(frequencies, vbp_spectrum)
    pump_spectrum, *terms = vctrl_terms
    density = vctrl_density(frequencies, on_grid(frequencies, pump_spectrum), *terms)
    # vctrl moves once a reference cycle, so its noise ends at half the reference frequency
    found["vctrl"] = np.where(frequencies <= FREQUENCY / 2, density, 0.0)
    return found


def write_densities(path, frequencies, found):
    names = list(found)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        handle.write("# timing jitter density (s^2/Hz, one-sided) at the farthest lane tap, slow corner estimate "
                     "from charge-kick sensitivities and .noise, written by bench/jitter.py\n")
        writer.writerow(["frequency_hz", *names, "total"])
        for index, frequency in enumerate(frequencies):
            values = [found[name][index] for name in names]
            writer.writerow([f"{frequency:.6e}", *(f"{value:.6e}" for value in values), f"{sum(values):.6e}"])


def other_frequencies(bands, grid, table, guard, band, vlock):
    """Lock points at the ends of the reference range, from the same band tables, and which end would be worse."""
    for frequency in OTHER_FREQUENCIES:
        other_band, other_lock, _ = choose_band(bands, grid, table, 1 / frequency, guard)
        print(f"{frequency / 1e6:.0f} MHz: band {other_band}, vctrl {other_lock:.4f} V "
              f"({(other_lock - vlock) * 1e3:+.1f} mV from 125 MHz)", file=sys.stderr)
    # This bench run once at 110 MHz outside CI (band 1, commit 68b360c) gave 2.72 ps against 2.83 ps
    # at 125 MHz, with the line's share alike, so the estimate runs at 125 MHz alone
    print("neither end of the reference range is run here: 110 MHz locks in the next band and 140 MHz higher in "
          "this one, both at higher vctrl, and 125 MHz sits lowest in band 0, at the longest stage delay the "
          "band search keeps there", file=sys.stderr)


def main():
    setting = command_setting(__doc__, BLOCKS)
    vdd = setting.vdd
    period = 1 / FREQUENCY
    source = setting.line_source("vcdl_stage")
    print(f"line stages: the {source} netlist", file=sys.stderr)
    print("random jitter: an estimate from charge-kick sensitivities and .noise at the cycle's bias points "
          "(ngspice has no periodic noise analysis and its devices are silent in transient)", file=sys.stderr)
    print(f"line_extracted = {int(source == 'extracted')}", flush=True)

    # Operating point: the band search's choice at 125 MHz, from four-stage runs on a vctrl grid
    window = ngspice.thresholds(setting, "window")
    grid = np.linspace(window["vhi"], window["vlo"], GRID_POINTS)
    table = {}
    bands = Circuit(setting, "bands", ["v(t0)", "v(t2)"])
    try:
        band, vlock, gain = choose_band(bands, grid, table, period, window["vguard"])
        print(f"125 MHz: band {band}, vctrl {vlock:.4f} V, line gain {gain * 1e9:.2f} ns/V", file=sys.stderr)
        other_frequencies(bands, grid, table, window["vguard"], band, vlock)
    except BaseException:
        bands.close(failed=True)
        raise
    bands.close()

    # Clean run of the chain for its timing and bias points, and the line's vbp gain
    body = chain_deck(setting, band, vlock, gain_chains(band))
    time, waves = transient(setting, "probe", body, PROBE_CYCLES, PROBE_VECTORS, PROBE_STEP)
    timing = Timing(time, waves, vdd, PROBE_CYCLES - 2)
    stage_delay = (timing.tap(6) - timing.tap(2)) / 4
    print(f"chain stage delay {stage_delay * 1e12:.1f} ps against {period / STAGES * 1e12:.1f} ps "
          "for the line at lock", file=sys.stderr)
    stage_vbp_gain, vbp_step = vbp_gain(time, waves, vdd, PROBE_CYCLES - 2)
    # vbp is common to every stage, so its noise moves the sixteen stages from the reference to
    # tap 15 together
    vbp_gain_line = STAGES * stage_vbp_gain
    print(f"vbp gain {stage_vbp_gain * 1e12 / 1e3:.3f} ps/mV a stage from a {vbp_step * 1e3:.2f} mV step",
          file=sys.stderr)

    spans = windows(timing)
    kinds = cycle_kinds()
    kicks = schedule(kinds, spans)
    instants = noise_instants(spans)

    # Kicks, and the noise at the bias points, side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        kicked = pool.submit(transient, setting, "kicks", chain_deck(setting, band, vlock, kick_sources(kicks)),
                             len(kinds), main_vectors())
        levels = pool.submit(noise_run, setting, band, vlock, timing, instants)
        bias = pool.submit(bias_run, setting, band, vlock)
        time, waves = kicked.result()
        levels, bias = levels.result(), bias.result()

    isf, checks, floor = sensitivities(time, waves, vdd, kinds, kicks, timing)
    floor_rms = float(np.sqrt(np.mean(floor ** 2)))
    # Linearity is judged where the single kick's shift stands well clear of the method's floor
    errors = []
    for (index, path), (single, double) in sorted(checks.items()):
        judged = abs(single) > 10 * floor_rms
        print(f"linearity {path}: {single * 1e12:.3f} ps, twice the charge {double * 1e12:.3f} ps"
              + ("" if judged else ", too small to judge"), file=sys.stderr)
        if judged:
            errors.append(abs(double / single / 2 - 1))
    if not errors:
        raise MeasurementError("no linearity check kick moved its edge clear of the floor")
    for (block, kind), (taus, values) in sorted(isf.items()):
        peak = values[np.argmax(np.abs(values))]
        print(f"ISF {block} {kind}: {taus.size} kicks over {taus[0] * 1e12:.0f} to {taus[-1] * 1e12:.0f} ps, "
              f"peak {peak * 1e12 / 1e15:.3f} ps/fC, ends at {abs(values[0] / peak):.0%} and "
              f"{abs(values[-1] / peak):.0%} of it", file=sys.stderr)

    variances = node_variances(isf, levels, instants)
    for (block, kind), (white, area, exponent) in variances.items():
        print(f"{block} {kind}: white {math.sqrt(white) * 1e15:.1f} fs, flicker "
              f"{math.sqrt(flicker_variance(area, *BAND, exponent)) * 1e15:.1f} fs rms (1/f^{exponent:.2f})",
              file=sys.stderr)
    parts = block_parts(variances)

    (vbp_spectrum, pump_spectrum, pump_current, capacitance) = bias
    beta = gain * pump_current / capacitance
    pulse = PULSE_STAGES * period / STAGES
    print(f"pump {pump_current * 1e6:.2f} uA, vctrl {capacitance * 1e12:.2f} pF, beta {beta:.3f}, "
          f"pulse {pulse * 1e12:.0f} ps (taken as {PULSE_STAGES} of a stage)", file=sys.stderr)
    frequencies = np.geomspace(*BAND, 121)
    found = densities(frequencies, parts, vbp_spectrum, vbp_gain_line,
                      (pump_spectrum, pulse, capacitance, beta, period, gain))
    write_densities(setting.folder / "jitter_density.csv", frequencies, found)

    shares = {}
    for name in ("line", "refbuf", "combiner", "spine"):
        shares[name] = part_variance(*parts[name])
    shares["bias"] = band_variance(frequencies, found["bias"], *BAND)
    shares["vctrl"] = band_variance(frequencies[frequencies <= FREQUENCY / 2],
                                    found["vctrl"][frequencies <= FREQUENCY / 2], BAND[0],
                                    frequencies[frequencies <= FREQUENCY / 2][-1])
    white_total = sum(part_variance(parts[name][0], []) for name in parts)
    flicker_total = sum(part_variance(0.0, parts[name][1]) for name in parts)

    print(f"rj_ps = {math.sqrt(sum(shares.values())) * 1e12:.3f}")
    for name in ("line", "bias", "vctrl", "refbuf", "combiner", "spine"):
        print(f"rj_{name}_ps = {math.sqrt(shares[name]) * 1e12:.3f}")
    print("rj_white_ps and rj_flicker_ps split the kicked blocks' share (line, reference buffer, combiner and "
          "spine); the bias and pump terms come from their own spectra", file=sys.stderr)
    print(f"rj_white_ps = {math.sqrt(white_total) * 1e12:.3f}")
    print(f"rj_flicker_ps = {math.sqrt(flicker_total) * 1e12:.3f}")
    print(f"band = {band}")
    print(f"vctrl_v = {vlock:.4f}")
    print(f"kd_ns_per_v = {gain * 1e9:.3f}")
    print(f"kvbp_ns_per_v = {vbp_gain_line * 1e9:.3f}")
    print(f"stage_delay_ps = {stage_delay * 1e12:.2f}")
    print(f"kick_linearity_err_pct = {max(errors) * 100:.2f}")
    print(f"kick_floor_ps = {floor_rms * 1e12:.4f}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        ngspice.stop_all()
        sys.exit(1)
