#!/usr/bin/env python3
"""Spur bench: the half-reference pattern on tap 0 and tap 16 with the divider running and the line at lock."""
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_bench.lockpoint import EDGE, SOURCE_OHMS, loaded_line, lock_point  # noqa: E402
from fairtap_bench.ngspice import BenchError, command_setting, run  # noqa: E402
from fairtap_meas import MeasurementError, crossings, edge_delays, read_wrdata  # noqa: E402
from fairtap_meas.settling import even_odd_difference  # noqa: E402

BLOCKS = ["refbuf", "clkdiv", "vcdl", "vcdl_stage", "vbias", "pfd", "cpump", "tapsamp", "combiner", "vwin"]
FREQUENCY = 125e6
# vbp takes a few cycles to settle from the operating point, and a drift that is still
# running would leak into the even and odd means
SETTLE = 5
CYCLES = 12
MAX_STEP = 10e-12


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def deck(setting, band, vctrl, period):
    vdd = setting.vdd
    rise = 1e-9 + period / 2
    arm_time = rise + period
    body = [".option klu",
            f"vdd vdd 0 {vdd}",
            f"vsrc src 0 pulse({vdd} 0 1n {EDGE} {EDGE} {period / 2 - EDGE} {period})",
            f"rsrc src ref_in {SOURCE_OHMS}",
            f"vctrl vc 0 {vctrl:.6f}",
            f"varm arm 0 pwl(0 0 {arm_time:.6e} 0 {arm_time + EDGE:.6e} {vdd})",
            *loaded_line("", band, "vc", "arm", "vc"),
            "* divider and the logic's clock input",
            "xclkdiv ref_sq clk_half vdd 0 clkdiv",
            "cwhalf clk_half 0 20f",
            "xlp clk_load clk_half vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94",
            "xln clk_load clk_half 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26"]
    names = ["v(t0)", "v(t16)", "v(clk_half)"]
    stop = rise + (CYCLES + 1.5) * period
    body += [".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 5p {stop:.6e} 0 {MAX_STEP:.3e}", f"wrdata spur.dat {' '.join(names)}", ".endc"]
    return "\n".join(body), names


def main():
    setting = command_setting(__doc__, BLOCKS)
    period = 1 / FREQUENCY
    half = setting.vdd / 2

    band, vctrl, _ = lock_point(setting, period, "spur")
    text, names = deck(setting, band, vctrl, period)
    run(setting, "spur", text)
    time, waves = read_wrdata(setting.folder / "spur.dat", names)

    tap0 = crossings(time, waves["v(t0)"], half, "rise")
    tap16 = crossings(time, waves["v(t16)"], half, "rise")
    launches = tap0[SETTLE:CYCLES + 1]
    if launches.size != CYCLES + 1 - SETTLE:
        raise MeasurementError(f"tap 0 rose {tap0.size} times, expected at least {CYCLES + 1}")
    delays = edge_delays(launches, tap16, period)

    # A divider that stops would leave no pattern at all, so it must toggle on every reference edge
    divided = crossings(time, waves["v(clk_half)"], half, "rise")
    divided = divided[(divided > launches[0]) & (divided < launches[-1])]
    expected = (launches.size - 1) / 2
    if abs(divided.size - expected) > 0.5:
        raise MeasurementError(f"clk_half rose {divided.size} times over {launches.size - 1} reference cycles")

    tap0_pattern = even_odd_difference(launches, period)
    tap16_pattern = even_odd_difference(launches + delays, period)
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.5f}")
    print(f"delay_ns = {delays.mean() * 1e9:.4f}")
    print(f"tap0_even_odd_fs = {abs(tap0_pattern) * 1e15:.2f}")
    print(f"tap16_even_odd_fs = {abs(tap16_pattern) * 1e15:.2f}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
