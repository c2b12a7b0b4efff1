#!/usr/bin/env python3
"""Closed-loop bench: the whole loop in manual mode from a preset error, with a reference step."""
import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_bench.decks import line_instance  # noqa: E402
from fairtap_bench.ngspice import BenchError, Setting, measures, run, window  # noqa: E402
from fairtap_meas import (MeasurementError, NotBracketed, average_power, choose_band, crossings,  # noqa: E402
                          cycle_errors, duty_cycles, edge_delays, lane_window, largest_magnitude, lock_error,
                          lock_voltage, loop_beta, read_wrdata, spacing_errors)

BLOCKS = ["refbuf", "clkdiv", "vcdl", "vbias", "pfd", "cpump", "vwin", "tapsamp", "combiner", "spine"]
LANES = [f"lane{lane}_ph{phase}" for lane in range(4) for phase in range(4)]
TAPS = " ".join(f"t{k}" for k in range(18))
MIDS = " ".join(f"m{k}" for k in range(1, 18))
TAPBUFS = " ".join(f"tb{k}" for k in range(18))
PFDBUFS = " ".join(f"pb{k}" for k in range(18))

FREQUENCY = 125e6
CYCLES = 72
JUDGED = (40, 47)
STEP_CYCLE = 48
DECAY = (1, 12)
STEP = 100e-12
PRESET = 100e-12
EDGE = 200e-12
SOURCE_OHMS = 50

# Line characterisation
SCAN_PERIOD = 40e-9
REFINE_MILLIVOLTS = (-15, 0, 15)
REFINE_ROUNDS = 3
REFINE_EDGES = slice(2, 4)


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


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


def scan_line(setting, levels):
    """Delay of every band at Vlo and Vhi."""
    vdd, period = setting.vdd, SCAN_PERIOD
    # vctrl changes 2 ns before the reference edge that it times
    change = 1e-9 + period / 2 + period - 2e-9
    stop = 1e-9 + period / 2 + 2 * period
    body = [f"vdd vdd 0 {vdd}",
            f"vsrc src 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {period / 2} {period})",
            f"rsrc src ref_in {SOURCE_OHMS}",
            "xrefbuf ref_in ref_sq vdd 0 refbuf",
            f"vctrl vc 0 pwl(0 {levels[0]:.5f} {change * 1e9:.3f}n {levels[0]:.5f} "
            f"{(change + 0.2e-9) * 1e9:.3f}n {levels[1]:.5f})"]
    for band in range(4):
        body += line_instance(f"_{band}", band, "vc")
    # The first pulse settles the switched-off band capacitors, so edges 2 and 3 are timed
    for band in range(4):
        for index, edge in enumerate((2, 3)):
            body.append(f".meas tran d{band}_{index} trig v(t0_{band}) val={vdd / 2} rise={edge} "
                        f"targ v(t16_{band}) val={vdd / 2} rise={edge}")
    body.append(f".tran 10p {stop * 1e9:.3f}n 0 50p")
    log = run(setting, "loop_scan", "\n".join(body))
    values = measures(log, [f"d{band}_{index}" for band in range(4) for index in range(2)])
    return {band: (values[f"d{band}_0"], values[f"d{band}_1"]) for band in range(4)}


def refine(setting, band, guess, period):
    """Lock voltage and delay gain of one band from three close points, each on its own line, and whether they bracket it."""
    vdd = setting.vdd
    # The reference starts high, so the line has passed a whole pulse before the timed edges,
    # and rising and falling edges share the line as in the loop, since they disturb each other through the bias.
    body = [f"vdd vdd 0 {vdd}",
            f"vsrc src 0 pulse({vdd} 0 1n {EDGE} {EDGE} {period / 2} {period})",
            f"rsrc src ref_in {SOURCE_OHMS}",
            "xrefbuf ref_in ref_sq vdd 0 refbuf"]
    for index, offset in enumerate(REFINE_MILLIVOLTS):
        body.append(f"vctrl{index} vc{index} 0 {guess + offset * 1e-3:.6f}")
        body += line_instance(f"_{index}", band, f"vc{index}", real_loads=True)
    taps = " ".join(f"v(t0_{index}) v(t16_{index})" for index in range(len(REFINE_MILLIVOLTS)))
    body += [".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 5p {(1e-9 + 6 * period) * 1e9:.3f}n 0 20p",
             f"wrdata loop_refine.dat {taps}", ".endc"]
    run(setting, "loop_refine", "\n".join(body))

    # Edges are paired by time, so a pulse lost after the DC start cannot shift the pairing
    names = [f"v(t{tap}_{index})" for index in range(len(REFINE_MILLIVOLTS)) for tap in (0, 16)]
    time, waves = read_wrdata(setting.folder / "loop_refine.dat", names)
    delays = []
    for index in range(len(REFINE_MILLIVOLTS)):
        tap0 = crossings(time, waves[f"v(t0_{index})"], vdd / 2, "rise")
        tap16 = crossings(time, waves[f"v(t16_{index})"], vdd / 2, "rise")
        delays.append(float(edge_delays(tap0[REFINE_EDGES], tap16, period)[-1]))
    volts = [guess + offset * 1e-3 for offset in REFINE_MILLIVOLTS]
    gain = (delays[0] - delays[-1]) / (volts[-1] - volts[0])
    if gain <= 0:
        raise BenchError(f"line delay does not fall with vctrl near {guess:.3f} V: {delays}")
    try:
        locked = lock_voltage(volts, delays, period)
    except NotBracketed:
        return volts[1] + (delays[1] - period) / gain, gain, False
    return locked, gain, True


def loop_deck(setting, band, preset, period, library):
    vdd = setting.vdd
    edges = [1e-9 + period / 2 + k * period + (STEP if k >= STEP_CYCLE else 0) for k in range(CYCLES + 2)]
    stop = edges[CYCLES] + period / 2
    pins = ["ref_in", "band0", "band1", "park", "arm", "clk_half", "vlow", "vhigh", "s4", "s6", "s10", "s15", "s17"]
    saved = ["v(ref_in)", "v(xtop.tap0)", "v(xtop.tap16)", "v(xtop.vctrl)", "i(vdd)"] + [f"v({lane})" for lane in LANES]
    body = [f"vdd vdd 0 {vdd}",
            f"vddl vddl 0 {vdd}",
            f"vsrc src 0 pwl({reference_pwl(vdd, edges, period / 2)})",
            f"rsrc src ref_in {SOURCE_OHMS}",
            f"xtop {' '.join(pins)}",
            f"+ {' '.join(LANES)} vdd 0 fairtap",
            "* controller, co-simulated",
            "ain [clk_half vlow vhigh s4 s6 s10 s15 s17] [dclk dlow dhigh d4 d6 d10 d15 d17] loop_adc",
            "alow dzero loop_low",
            "ahigh done loop_high",
            "* d_cosim takes each vector MSB first: s17 down to clk_half, rdata[7] down to band[0]",
            "acosim [d17 d15 d10 d6 d4 dhigh dlow dzero dzero dzero dzero dzero dzero dzero dzero dzero",
            "+ dzero dzero done dclk]",
            "+ [dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dcalfail dlock darm dpark dband1 dband0] loop_logic",
            "aout [dband0 dband1 dpark darm] [lband0 lband1 lpark larm] loop_dac",
            f".model loop_adc adc_bridge(in_low={vdd / 2 - 0.05} in_high={vdd / 2 + 0.05} rise_delay=1p fall_delay=1p)",
            f".model loop_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
            ".model loop_low d_pulldown(load=0)",
            ".model loop_high d_pullup(load=0)",
            f".model loop_logic d_cosim simulation=\"{library}\" delay=10p",
            "* logic output cells, on their own supply"]
    for name in ("band0", "band1", "park", "arm"):
        body += [f"xp1{name} n{name} l{name} vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15",
                 f"xn1{name} n{name} l{name} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15",
                 f"xp2{name} {name} n{name} vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15",
                 f"xn2{name} {name} n{name} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"]
    body += [f".ic v(xtop.vctrl)={preset:.6f}",
             ".save " + " ".join(saved),
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran 5p {stop * 1e9:.3f}n 0 10p",
             "wrdata loop.dat " + " ".join(saved),
             ".endc"]
    return "\n".join(body)


def figures(setting, period):
    names = ["v(ref_in)", "v(xtop.tap0)", "v(xtop.tap16)", "v(xtop.vctrl)", "i(vdd)"] + [f"v({lane})" for lane in LANES]
    time, waves = read_wrdata(setting.folder / "loop.dat", names)
    half = setting.vdd / 2
    tap0 = crossings(time, waves["v(xtop.tap0)"], half, "rise")
    tap16 = crossings(time, waves["v(xtop.tap16)"], half, "rise")
    # The error of reference cycle k is taken at its edge: tap 16 of cycle k-1 against tap 0 of cycle k.
    per_cycle = list(cycle_errors(tap0, tap16))
    errors = [float("nan")] + per_cycle
    first, last = JUDGED
    start, end = tap0[first], tap0[last + 1]
    found = {
        "lock_err_ps": [lock_error(errors[1:], first - 1, last - 1) * 1e12],
        "preset_err_ps": [errors[1] * 1e12],
        "beta": [loop_beta(per_cycle, DECAY[0] - 1, DECAY[1] - 1, sum(errors[first:last + 1]) / (last + 1 - first))],
        "power_mw": [average_power(time, -waves["i(vdd)"], setting.vdd, start, end) * 1e3],
    }
    # Output cycles are judged in lane time, up to the last one that ends before the step reaches the lane.
    duties = []
    for lane in LANES:
        wave = waves[f"v({lane})"]
        rises, falls = crossings(time, wave, half, "rise"), crossings(time, wave, half, "fall")
        begin, finish = lane_window(rises, start, end, period)
        duties += list(duty_cycles(rises, falls, begin, finish))
    found["duty_pct"] = [min(duties), max(duties)]
    farthest = [crossings(time, waves[f"v(lane3_ph{phase})"], half, "rise") for phase in range(4)]
    begin, finish = lane_window(farthest[0], start, end, period)
    found["spacing_err_ps"] = [largest_magnitude(spacing_errors(farthest, period / 16, begin, finish)) * 1e12]
    return found, errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", help="run folder outside the sign-off tool")
    parser.add_argument("--behavioural", default="", help="blocks to run as behavioural models, or 'all'")
    parser.add_argument("--cosim", default=str(ROOT / "build" / "cosim"), help="folder of the built controller")
    options = parser.parse_args()

    setting = Setting(options.dir, options.corner)
    if setting.own_init:
        behavioural = BLOCKS if options.behavioural == "all" else [b for b in options.behavioural.split(",") if b]
        unknown = set(behavioural) - set(BLOCKS)
        if unknown:
            raise BenchError(f"no such block: {sorted(unknown)}")
        setting.write_netlist(BLOCKS, behavioural)
    setting.includes.append(ROOT / "spice" / "fairtap.spice")

    period = 1 / FREQUENCY
    levels = window(setting, "loop_window")
    table = scan_line(setting, levels)
    band, guess = choose_band(levels, table, period)
    # Re-centre until the lock point falls between the refine points
    for attempt in range(REFINE_ROUNDS):
        locked, gain, bracketed = refine(setting, band, guess, period)
        if bracketed:
            break
        guess = locked
    else:
        raise BenchError(f"lock voltage of band {band} not bracketed after {REFINE_ROUNDS} rounds, last {locked:.4f} V")
    preset = locked - PRESET / gain
    print(f"vlo_v = {levels[0]:.4f}")
    print(f"vhi_v = {levels[1]:.4f}")
    print(f"band = {band}")
    print(f"vlock_v = {locked:.5f}")
    print(f"kd_ns_per_v = {gain * 1e9:.3f}")

    library = Path(options.cosim) / f"fairtap_loop_b{band}.so"
    if not library.exists():
        raise BenchError(f"missing co-simulated controller {library}; run 'make cosim' first")
    deck = loop_deck(setting, band, preset, period, library)
    run(setting, "loop", deck)
    found, errors = figures(setting, period)

    with open(setting.folder / "loop_errors.csv", "w") as table_file:
        table_file.write("cycle,error_ps\n")
        for cycle, error in enumerate(errors):
            if cycle:
                table_file.write(f"{cycle},{error * 1e12:.3f}\n")
    for name, values in found.items():
        for value in values:
            print(f"{name} = {value:.4f}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
