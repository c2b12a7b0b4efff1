#!/usr/bin/env python3
"""Static phase error of the detector and pump, run on the line's own gain."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_bench import ngspice  # noqa: E402
from fairtap_bench.ngspice import BenchError  # noqa: E402
from fairtap_meas import (MeasurementError, crossings, cycle_charges, cycle_offsets, edge_delays,  # noqa: E402
                          fitted_lock_voltage, net_charge, read_wrdata, static_phase_error)

FREQUENCIES_MHZ = (110, 125, 140)
OFFSETS_PS = (-30, -15, 0, 15, 30)
REFINE_STEP_V = 0.008
EDGE_S = 200e-12
SOURCE_OHMS = 50
MAX_STEP_S = 50e-12


# Deck pieces

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def reference_points(rises, vdd, high):
    """A clock that starts high, rises at each listed time and stays high for a fixed time, with real edges.

    A fixed high time keeps the falling edge's place the same for every cycle when the period
    is stepped, rather than moving it with the duty.
    """
    points = [(0.0, vdd)]
    for index, rise in enumerate(rises):
        fall = rises[index - 1] + high if index else rise - high
        points += [(fall, vdd), (fall + EDGE_S, 0.0), (rise, 0.0), (rise + EDGE_S, vdd)]
    return points


def system(tag, band, vdd, reference, vctrl, arm):
    """Reference buffer, line, bias, detector and pump, with vctrl held by a bench source.

    The line and bias take vctrl through a separate follower, so the source's current is the
    pump's alone and carries none of the line's gate coupling.
    """
    def nodes(prefix, first, last):
        return " ".join(f"{prefix}{tag}_{index}" for index in range(first, last + 1))

    bits = [vdd if band & 1 else 0.0, vdd if band & 2 else 0.0]
    lines = [
        f"vref{tag} src{tag} 0 {reference}",
        f"rref{tag} src{tag} in{tag} {SOURCE_OHMS}",
        f"xrefbuf{tag} in{tag} sq{tag} vdd 0 refbuf",
        f"vb0{tag} b0{tag} 0 {bits[0]}",
        f"vb1{tag} b1{tag} 0 {bits[1]}",
        f"xline{tag} sq{tag} vl{tag} vbp{tag} b0{tag} b1{tag} {nodes('tap', 0, 17)} {nodes('mid', 1, 17)} "
        f"{nodes('tb', 0, 17)} {nodes('pb', 0, 17)} vdd 0 vcdl",
        f"xbias{tag} vl{tag} vbp{tag} ist{tag} vdd 0 vbias",
        f"xpfd{tag} pb{tag}_0 pb{tag}_16 pb{tag}_8 arm{tag} vc{tag} up{tag} upb{tag} dn{tag} dnb{tag} "
        "vdd 0 pfd",
        f"xpump{tag} up{tag} upb{tag} dn{tag} dnb{tag} ist{tag} b0{tag} b1{tag} 0 vc{tag} vdd 0 cpump",
        f"vvc{tag} vc{tag} 0 {vctrl}",
        f"evl{tag} vl{tag} 0 vc{tag} 0 1",
        f"varm{tag} arm{tag} 0 {arm}",
    ]

    # Combiner stand-in: two stack gates on every tap and mid node that the combiner reads.
    for node in [f"tap{tag}_{index}" for index in range(17)] + [f"mid{tag}_{index}" for index in range(1, 18)]:
        for side in "ab":
            lines.append(f"xload{side}_{node} 0 {node} 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 "
                         "as=0.2436 ad=0.2436 ps=2.42 pd=2.42")
    return lines


def run(setting, name, body, control):
    text = (f".option klu\nvdd vdd 0 {setting.vdd}\n" + "\n".join(body) +
            f"\n.control\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc")
    return ngspice.run(setting, name, text, title=f"spe {name}", strict=True)


# Steps

def band_delays(setting, band, vlo, vhi):
    """Rising tap 0 to tap 16 delay of one band on a vctrl grid from Vhi down to Vlo.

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

    body = system(f"b{band}", band, setting.vdd, pwl(reference_points(rises, setting.vdd, step / 2)), pwl(points), 0)
    names = [f"v(tapb{band}_{index})" for index in (0, 16)]
    control = (f"tran 5p {rises[-1]:.6e} 0 {MAX_STEP_S:.3e}\n"
               f"wrdata band{band}.txt {' '.join(names)}")
    run(setting, f"band{band}", body, control)
    t, waves = read_wrdata(setting.folder / f"band{band}.txt", names)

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
    return grid, np.array(delays)


def choose_band(setting, vlo, vhi, table, period):
    """The sequencer's choice: the first band whose delay at Vlo reaches the period.

    Bands are simulated only as far as the choice needs them.
    """
    for band in range(4):
        if band not in table:
            table[band] = band_delays(setting, band, vlo, vhi)
        grid, delays = table[band]
        if delays[-1] >= period:
            usable = np.isfinite(delays)
            if not np.any(usable & (delays <= period)):
                raise BenchError(f"band {band} cannot reach {period * 1e9:.3f} ns inside the window")
            vctrl, _ = fitted_lock_voltage(grid[usable], delays[usable], period)
            return band, vctrl
    raise BenchError(f"no band reaches {period * 1e9:.3f} ns at Vlo")


def refine(setting, plans):
    """Delay at three vctrl values around each estimate, on the very devices of the final run."""
    body, names, layout = [], [], {}
    for tag, (band, period, estimate) in plans.items():
        levels = estimate + REFINE_STEP_V * np.array([1, 0, -1])
        per_level = 4
        rises = period * (1 + np.arange(per_level * levels.size + 2))
        points = [(0.0, levels[0])]
        for index in range(1, levels.size):
            switch = rises[per_level * index] - period / 2
            points += [(switch, levels[index - 1]), (switch + 0.5e-9, levels[index])]
        body += system(tag, band, setting.vdd, pwl(reference_points(rises[:-1], setting.vdd, period / 2)), pwl(points),
                       0)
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
        # The last listed rise only bounds the run, so the reference stays high from the one before.
        if tap0.size != rises.size - 1:
            raise MeasurementError(f"{tag}: {tap0.size} tap 0 rises for {rises.size - 1} reference rises")
        delays = edge_delays(tap0[:per_level * levels.size], tap16, period)

        # A level's last launch is still in flight at the next switch, so its second and third are used.
        level_delay = [np.mean(delays[per_level * index + 1: per_level * index + 3]) for index in range(levels.size)]
        vlock, gain = fitted_lock_voltage(levels, level_delay, period)

        # Capacitance on vctrl, from the charge of the first level step, with the pump idle.
        switch_cycle = per_level
        charge = net_charge(t, waves[f"i(vvc{tag})"], (tap0[switch_cycle - 2] + tap0[switch_cycle - 1]) / 2,
                            (tap0[switch_cycle + 1] + tap0[switch_cycle + 2]) / 2)
        capacitance = -charge / (levels[1] - levels[0])
        results[tag] = (vlock, gain, capacitance, level_delay)
    return results


def phase_error(setting, plans, locks):
    """Net pump charge per cycle against tap 16's offset, with vctrl held at the lock voltage."""
    # The first cycle after each step is skipped. The pump's replica node carries a little of the
    # previous cycle's imbalance into it.
    warm, per_offset, skipped = 4, 3, 1
    body, names, layout = [], [], {}
    for tag, (band, period, _) in plans.items():
        vlock = locks[tag][0]
        periods = [period] * warm
        for offset in OFFSETS_PS:
            periods += [period - offset * 1e-12] * per_offset
        periods += [period, period]
        rises = np.cumsum(periods)
        arm = pwl([(0.0, 0.0), (rises[0] + period / 4, 0.0), (rises[0] + period / 4 + EDGE_S, setting.vdd)])
        body += system(tag, band, setting.vdd, pwl(reference_points(rises[:-1], setting.vdd, period / 2)),
                       f"dc {vlock:.6f}", arm)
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
        if tap0.size != rises.size - 1:
            raise MeasurementError(f"{tag}: {tap0.size} tap 0 rises for {rises.size - 1} reference rises")
        cycles = [warm + per_offset * step + index for step in range(len(OFFSETS_PS))
                  for index in range(skipped, per_offset)]
        offsets = cycle_offsets(tap0, tap16, cycles)
        charges = cycle_charges(t, waves[f"i(vvc{tag})"], tap0, cycles)
        error, current = static_phase_error(offsets, charges)
        results[tag] = (error, current, offsets, charges)
    return results


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("run by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD")
    setting = ngspice.Setting()
    setting.require_cells(["refbuf", "vcdl", "vbias", "pfd", "cpump", "vwin"])
    vlo, vhi = ngspice.window(setting, "window")
    table = {}

    plans = {}
    for frequency in FREQUENCIES_MHZ:
        period = 1e-6 / frequency
        band, estimate = choose_band(setting, vlo, vhi, table, period)
        plans[f"f{frequency}"] = (band, period, estimate)

    locks = refine(setting, plans)
    errors = phase_error(setting, plans, locks)

    print(f"vlo_v = {vlo:.4f}", file=sys.stderr)
    print(f"vhi_v = {vhi:.4f}", file=sys.stderr)
    for band, (grid, delays) in sorted(table.items()):
        row = " ".join(f"{delay * 1e9:6.2f}" for delay in delays)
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
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"spe: {error}", file=sys.stderr)
        sys.exit(1)
