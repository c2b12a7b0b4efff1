#!/usr/bin/env python3
"""Static phase error of the detector and pump, run on the line's own gain."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_meas import MeasurementError, crossings, net_charge, read_wrdata, zero_crossing  # noqa: E402

FREQUENCIES_MHZ = (110, 125, 140)
OFFSETS_PS = (-60, -20, 0, 20, 60)
REFINE_STEP_V = 0.008
EDGE_S = 200e-12
SOURCE_OHMS = 50
MAX_STEP_S = 50e-12

ERROR = re.compile(r"^\s*(error\b|fatal\b|error:)|timestep too small|simulation\(s\) aborted|"
                   r"no such command|unable to open|could not find|singular matrix|undefined parameter",
                   re.I | re.M)


class BenchError(RuntimeError):
    pass


# Measurement arithmetic

def edge_delays(tap0_rises, tap16_rises, period):
    """Delay from each tap 0 rise to the tap 16 rise it launched, taken half to one and a half periods later."""
    delays = []
    for rise in tap0_rises:
        arrivals = tap16_rises[(tap16_rises > rise + period / 2) & (tap16_rises < rise + 1.5 * period)]
        if arrivals.size != 1:
            raise MeasurementError(f"tap 0 rise at {rise:.6g} s has {arrivals.size} tap 16 rises a period later")
        delays.append(arrivals[0] - rise)
    return np.array(delays)


def cycle_offsets(tap0_rises, tap16_rises):
    """Tap 16 rise nearest each tap 0 rise, minus that tap 0 rise (positive when tap 16 is late)."""
    offsets = []
    for index, rise in enumerate(tap0_rises):
        half = np.diff(tap0_rises)[min(index, tap0_rises.size - 2)] / 2
        near = tap16_rises[np.abs(tap16_rises - rise) < half]
        if near.size != 1:
            raise MeasurementError(f"tap 0 rise at {rise:.6g} s has {near.size} tap 16 rises within half a period")
        offsets.append(near[0] - rise)
    return np.array(offsets)


def cycle_charges(t, current, tap0_rises, cycles):
    """Charge over each listed cycle, from midway before its tap 0 rise to midway after it."""
    charges = []
    for index in cycles:
        if index < 1 or index + 1 >= tap0_rises.size:
            raise MeasurementError(f"cycle {index} has no neighbouring tap 0 rises")
        start = (tap0_rises[index - 1] + tap0_rises[index]) / 2
        stop = (tap0_rises[index] + tap0_rises[index + 1]) / 2
        charges.append(net_charge(t, current, start, stop))
    return np.array(charges)


def lock_voltage(vctrl, delays, period):
    """vctrl at which the delay equals the period, and the delay gain there (s/V, positive).

    The log of the delay is fitted by a parabola through the three points nearest the period.
    The answer may lie up to one point spacing outside them.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if vctrl.size < 2 or vctrl.size != delays.size:
        raise MeasurementError("need at least two vctrl points with one delay each")
    order = np.argsort(vctrl)
    vctrl, delays = vctrl[order], delays[order]
    if np.any(np.diff(delays) >= 0) or np.any(delays <= 0):
        raise MeasurementError("delay does not fall as vctrl rises")

    error = np.log(delays) - np.log(period)
    nearest = np.sort(np.argsort(np.abs(error))[:3])
    points, values = vctrl[nearest], error[nearest]
    fit = np.polyfit(points, values, points.size - 1)
    roots = np.roots(fit)
    roots = roots[np.isreal(roots)].real
    spacing = np.max(np.diff(points))
    roots = roots[(roots > points[0] - spacing) & (roots < points[-1] + spacing)]
    if roots.size == 0:
        raise MeasurementError(f"no vctrl near {points[0]:.4f} to {points[-1]:.4f} V gives {period:.4g} s")
    lock = roots[np.argmin(np.abs(roots - points[np.argmin(np.abs(values))]))]
    gain = -np.polyval(np.polyder(fit), lock) * period
    return float(lock), float(gain)


def static_phase_error(offsets, charges):
    """Offset at which the net pump charge per cycle is zero, and the pump current (slope of charge against offset)."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    current = np.polyfit(offsets, charges, 1)[0]
    if current <= 0:
        raise MeasurementError(f"net charge does not rise with the offset (slope {current:.4g} A)")
    return zero_crossing(offsets, charges), current


# Deck pieces

class Setting:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"missing environment: {', '.join(missing)}")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"cannot read {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        cells = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", self.netlist.read_text()))
        needed = {"refbuf", "vcdl", "vbias", "pfd", "cpump", "vwin"}
        if needed - cells:
            raise BenchError(f"netlist lacks {', '.join(sorted(needed - cells))}")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def reference_points(rises, vdd):
    """A clock that starts high and rises at each listed time, with 50% duty and real edges."""
    points = [(0.0, vdd)]
    for index, rise in enumerate(rises):
        period = rises[index] - rises[index - 1] if index else rises[1] - rises[0]
        fall = rise - period / 2
        points += [(fall, vdd), (fall + EDGE_S, 0.0), (rise, 0.0), (rise + EDGE_S, vdd)]
    return points


def system(tag, band, vdd, reference, vctrl, arm):
    """Reference buffer, line, bias, detector and pump, with vctrl held by a bench source."""
    def nodes(prefix, first, last):
        return " ".join(f"{prefix}{tag}_{index}" for index in range(first, last + 1))

    bits = [vdd if band & 1 else 0.0, vdd if band & 2 else 0.0]
    lines = [
        f"vref{tag} src{tag} 0 {reference}",
        f"rref{tag} src{tag} in{tag} {SOURCE_OHMS}",
        f"xrefbuf{tag} in{tag} sq{tag} vdd 0 refbuf",
        f"vb0{tag} b0{tag} 0 {bits[0]}",
        f"vb1{tag} b1{tag} 0 {bits[1]}",
        f"xline{tag} sq{tag} vc{tag} vbp{tag} b0{tag} b1{tag} {nodes('tap', 0, 17)} {nodes('mid', 1, 17)} "
        f"{nodes('tb', 0, 17)} {nodes('pb', 0, 17)} vdd 0 vcdl",
        f"xbias{tag} vc{tag} vbp{tag} ist{tag} vdd 0 vbias",
        f"xpfd{tag} pb{tag}_0 pb{tag}_16 pb{tag}_8 arm{tag} vc{tag} vbp{tag} up{tag} upb{tag} dn{tag} dnb{tag} "
        "vdd 0 pfd",
        f"xpump{tag} up{tag} upb{tag} dn{tag} dnb{tag} ist{tag} b0{tag} b1{tag} 0 vc{tag} vdd 0 cpump",
        f"vvc{tag} vc{tag} 0 {vctrl}",
        f"varm{tag} arm{tag} 0 {arm}",
    ]

    # Combiner stand-in: two stack gates on every tap and mid node that the combiner reads.
    for node in [f"tap{tag}_{index}" for index in range(17)] + [f"mid{tag}_{index}" for index in range(1, 18)]:
        for side in "ab":
            lines.append(f"xload{side}_{node} 0 {node} 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 "
                         "as=0.2436 ad=0.2436 ps=2.42 pd=2.42")
    return lines


def run(setting, name, body, control):
    deck = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    deck.write_text(f"* spe {name}\n.include \"{setting.header}\"\n.include \"{setting.netlist}\"\n"
                    f".option klu\nvdd vdd 0 {setting.vdd}\n" + "\n".join(body) +
                    f"\n.control\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    text = "\n".join(line for line in done.stdout.splitlines() if "Reference value" not in line)
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode} on {deck}; see {log}")
    if match := ERROR.search(text):
        raise BenchError(f"ngspice reported '{match.group(0).strip()}' on {deck}; see {log}")
    if re.search(r"(?i)\bfailed\b", text):
        raise BenchError(f"a measure failed in {deck}; see {log}")
    return text


# Steps

def window_limits(setting):
    """Vlo and Vhi of vwin, from a DC sweep of its trip points."""
    body = ["vsweep vw 0 0", "xwin vw vlow vhigh vdd 0 vwin"]
    half = setting.vdd / 2
    control = (f"dc vsweep 0.3 {setting.vdd - 0.2:.3f} 0.002\n"
               f"meas dc vlo_trip when v(vlow)={half} fall=1\n"
               f"meas dc vhi_trip when v(vhigh)={half} rise=1\n"
               "print vlo_trip vhi_trip")
    text = run(setting, "window", body, control)
    found = {}
    for name in ("vlo_trip", "vhi_trip"):
        match = re.search(rf"(?im)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise BenchError(f"{name} missing from the window sweep")
        found[name] = float(match.group(1))
    if not found["vlo_trip"] < found["vhi_trip"]:
        raise BenchError(f"window is reversed: {found}")
    return found["vlo_trip"], found["vhi_trip"]


def band_table(setting, vlo, vhi):
    """Rising tap 0 to tap 16 delay of every band on a vctrl grid from Vhi down to Vlo.

    One rising edge per step, at a slow enough rate that a delay up to half the step is timed
    cleanly. Steps run from fast to slow, so a slow falling edge only follows a step whose
    rising edge was already beyond reach.
    """
    grid = np.linspace(vhi, vlo, 6)
    step = 25e-9
    settle = 6e-9
    rises = step / 2 + 2e-9 + step * np.arange(grid.size + 1)
    points = [(0.0, grid[0])]
    for index in range(1, grid.size):
        switch = rises[index] - settle / 2
        points += [(switch, grid[index - 1]), (switch + 1e-9, grid[index])]

    body = []
    for band in range(4):
        body += system(f"b{band}", band, setting.vdd, pwl(reference_points(rises, setting.vdd)),
                       pwl(points), 0)
    names = [f"v(tapb{band}_{index})" for band in range(4) for index in (0, 16)]
    control = (f"tran 5p {rises[-1]:.6e} 0 {MAX_STEP_S:.3e}\n"
               f"wrdata bands.txt {' '.join(names)}")
    run(setting, "bands", body, control)
    t, waves = read_wrdata(setting.folder / "bands.txt", names)

    table = {}
    for band in range(4):
        tap0 = crossings(t, waves[f"v(tapb{band}_0)"], setting.vdd / 2, "rise")
        tap16 = crossings(t, waves[f"v(tapb{band}_16)"], setting.vdd / 2, "rise")
        delays = []
        for index in range(grid.size):
            launch = tap0[(tap0 > rises[index] - settle / 2) & (tap0 < rises[index + 1] - settle / 2)]
            if launch.size != 1:
                raise MeasurementError(f"band {band}, step {index}: {launch.size} tap 0 rises")
            arrival = tap16[(tap16 > launch[0]) & (tap16 < launch[0] + step / 2)]
            if arrival.size and (not delays or np.isfinite(delays[-1])):
                delays.append(arrival[0] - launch[0])
            else:
                delays.append(np.inf)
        table[band] = np.array(delays)
    return grid, table


def choose_band(grid, table, period):
    """The sequencer's choice: the first band whose delay at Vlo reaches the period."""
    for band in range(4):
        if table[band][-1] >= period:
            delays = table[band]
            usable = np.isfinite(delays)
            if not np.any(usable & (delays <= period)):
                raise BenchError(f"band {band} cannot reach {period * 1e9:.3f} ns inside the window")
            vctrl, _ = lock_voltage(grid[usable], delays[usable], period)
            return band, vctrl
    raise BenchError(f"no band reaches {period * 1e9:.3f} ns at Vlo")


def refine(setting, plans):
    """Delay at three vctrl values around each estimate, on the very devices of the final run."""
    body, names, layout = [], [], {}
    for tag, (band, period, estimate) in plans.items():
        levels = estimate + REFINE_STEP_V * np.array([1, 0, -1])
        per_level = 5
        rises = period * (1 + np.arange(per_level * levels.size + 2))
        points = [(0.0, levels[0])]
        for index in range(1, levels.size):
            switch = rises[per_level * index] - period / 2
            points += [(switch, levels[index - 1]), (switch + 0.5e-9, levels[index])]
        body += system(tag, band, setting.vdd, pwl(reference_points(rises, setting.vdd)), pwl(points), 0)
        names += [f"v(tap{tag}_0)", f"v(tap{tag}_16)", f"i(vvc{tag})"]
        layout[tag] = (levels, per_level, rises)
    stop = max(rises[-1] for _, _, rises in layout.values())
    run(setting, "refine", body, f"tran 5p {stop:.6e} 0 {MAX_STEP_S:.3e}\nwrdata refine.txt {' '.join(names)}")
    t, waves = read_wrdata(setting.folder / "refine.txt", names)

    results = {}
    for tag, (band, period, _) in plans.items():
        levels, per_level, rises = layout[tag]
        tap0 = crossings(t, waves[f"v(tap{tag}_0)"], setting.vdd / 2, "rise")
        tap16 = crossings(t, waves[f"v(tap{tag}_16)"], setting.vdd / 2, "rise")
        if tap0.size != rises.size:
            raise MeasurementError(f"{tag}: {tap0.size} tap 0 rises for {rises.size} reference rises")
        delays = edge_delays(tap0[:-1], tap16, period)

        # Last two launches of each level, clear of the switch.
        level_delay = [np.mean(delays[per_level * index + per_level - 2: per_level * index + per_level])
                       for index in range(levels.size)]
        vlock, gain = lock_voltage(levels, level_delay, period)

        # Capacitance on vctrl, from the charge of the first level step, with the pump idle.
        switch_cycle = per_level
        charge = net_charge(t, waves[f"i(vvc{tag})"], (tap0[switch_cycle - 2] + tap0[switch_cycle - 1]) / 2,
                            (tap0[switch_cycle + 1] + tap0[switch_cycle + 2]) / 2)
        capacitance = -charge / (levels[1] - levels[0])
        results[tag] = (vlock, gain, capacitance, level_delay)
    return results


def phase_error(setting, plans, locks):
    """Net pump charge per cycle against tap 16's offset, with vctrl held at the lock voltage."""
    warm, settle, measured = 4, 1, 2
    body, names, layout = [], [], {}
    for tag, (band, period, _) in plans.items():
        vlock = locks[tag][0]
        periods = [period] * warm
        for offset in OFFSETS_PS:
            periods += [period - offset * 1e-12] * (settle + measured)
        periods += [period, period]
        rises = np.cumsum(periods)
        arm = pwl([(0.0, 0.0), (rises[0] + period / 4, 0.0), (rises[0] + period / 4 + EDGE_S, setting.vdd)])
        body += system(tag, band, setting.vdd, pwl(reference_points(rises, setting.vdd)), f"dc {vlock:.6f}", arm)
        names += [f"v(tap{tag}_0)", f"v(tap{tag}_16)", f"i(vvc{tag})"]
        layout[tag] = rises
    stop = max(rises[-1] for rises in layout.values())
    run(setting, "phase", body, f"tran 5p {stop:.6e} 0 {MAX_STEP_S:.3e}\nwrdata phase.txt {' '.join(names)}")
    t, waves = read_wrdata(setting.folder / "phase.txt", names)

    results = {}
    for tag in plans:
        rises = layout[tag]
        tap0 = crossings(t, waves[f"v(tap{tag}_0)"], setting.vdd / 2, "rise")
        tap16 = crossings(t, waves[f"v(tap{tag}_16)"], setting.vdd / 2, "rise")
        if tap0.size != rises.size:
            raise MeasurementError(f"{tag}: {tap0.size} tap 0 rises for {rises.size} reference rises")
        offsets, charges = [], []
        for segment in range(len(OFFSETS_PS)):
            first = warm + segment * (settle + measured) + settle
            cycles = list(range(first, first + measured))
            offsets.append(np.mean(cycle_offsets(tap0, tap16)[cycles]))
            charges.append(np.mean(cycle_charges(t, waves[f"i(vvc{tag})"], tap0, cycles)))
        error, current = static_phase_error(offsets, charges)
        results[tag] = (error, current, offsets, charges)
    return results


def main():
    setting = Setting()
    vlo, vhi = window_limits(setting)
    grid, table = band_table(setting, vlo, vhi)

    plans = {}
    for frequency in FREQUENCIES_MHZ:
        period = 1e-6 / frequency
        band, estimate = choose_band(grid, table, period)
        plans[f"f{frequency}"] = (band, period, estimate)

    locks = refine(setting, plans)
    errors = phase_error(setting, plans, locks)

    print(f"vlo_v = {vlo:.4f}", file=sys.stderr)
    print(f"vhi_v = {vhi:.4f}", file=sys.stderr)
    for band in range(4):
        row = " ".join(f"{delay * 1e9:6.2f}" for delay in table[band])
        print(f"band {band} delay (ns) at vctrl {' '.join(f'{v:.3f}' for v in grid)}: {row}", file=sys.stderr)
    for frequency in FREQUENCIES_MHZ:
        tag = f"f{frequency}"
        band, period, _ = plans[tag]
        vlock, gain, capacitance, _ = locks[tag]
        error, current, offsets, charges = errors[tag]
        beta = gain * current / capacitance
        print(f"{frequency} MHz band {band}: offsets (ps) {np.round(np.array(offsets) * 1e12, 2).tolist()}, "
              f"charge (fC) {np.round(np.array(charges) * 1e15, 3).tolist()}", file=sys.stderr)
        print(f"spe_ps = {abs(error) * 1e12:.3f}")
        print(f"spe_signed_ps = {error * 1e12:.3f}")
        print(f"vlock_v = {vlock:.4f}")
        print(f"kd_ns_per_v = {gain * 1e9:.3f}")
        print(f"icp_ua = {current * 1e6:.3f}")
        print(f"cvctrl_pf = {capacitance * 1e12:.3f}")
        print(f"beta = {beta:.4f}")
        print(f"band = {band}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"spe: {error}", file=sys.stderr)
        sys.exit(1)
