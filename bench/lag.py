#!/usr/bin/env python3
"""Lag bench: how soon the line's delay follows a vctrl step, and what the armed detector does to it."""
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_bench.lockpoint import EDGE, SOURCE_OHMS, loaded_line, lock_point  # noqa: E402
from fairtap_bench.ngspice import BenchError, command_setting, run  # noqa: E402
from fairtap_meas import MeasurementError, crossings, edge_delays, read_wrdata  # noqa: E402
from fairtap_meas.settling import delay_before, first_edge_share  # noqa: E402

BLOCKS = ["refbuf", "vcdl", "vcdl_stage", "vbias", "pfd", "cpump", "tapsamp", "combiner", "vwin"]
FREQUENCY = 125e6
STEP_VOLTS = -4e-3
STEP_CYCLE = 5
CYCLES = 8
RAMP = 50e-12
# The step ends this long before the reference starts to rise, so the edge it times leaves
# tap 0 about half a nanosecond after vctrl has moved.
LEAD = 100e-12


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def deck(setting, band, vctrl, period):
    vdd = setting.vdd
    rise = 1e-9 + period / 2
    step_end = rise + STEP_CYCLE * period - LEAD
    step_start = step_end - RAMP
    arm_time = rise + period
    body = [".option klu",
            f"vdd vdd 0 {vdd}",
            f"vsrc src 0 pulse({vdd} 0 1n {EDGE} {EDGE} {period / 2 - EDGE} {period})",
            f"vctrl vc 0 pwl(0 {vctrl:.6f} {step_start:.6e} {vctrl:.6f} {step_end:.6e} {vctrl + STEP_VOLTS:.6f})",
            f"vpump vp 0 {vctrl:.6f}",
            f"varm arm 0 pwl(0 0 {arm_time:.6e} 0 {arm_time + EDGE:.6e} {vdd})"]

    # armed and idle lines, alike but for arm
    for tag, arm in (("_a", "arm"), ("_i", "0")):
        body += [f"rsrc{tag} src ref_in{tag} {SOURCE_OHMS}", *loaded_line(tag, band, "vc", arm, "vp")]

    names = [f"v({node}{tag})" for tag in ("_a", "_i") for node in ("t0", "t16", "up", "dn")]
    stop = rise + (CYCLES + 1) * period
    body += [".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 5p {stop:.6e} 0 10p", f"wrdata lag.dat {' '.join(names)}", ".endc"]
    return "\n".join(body), names, (step_start, step_end)


def line_delays(time, waves, tag, vdd, period):
    tap0 = crossings(time, waves[f"v(t0{tag})"], vdd / 2, "rise")
    tap16 = crossings(time, waves[f"v(t16{tag})"], vdd / 2, "rise")
    launches = tap0[tap0 + 1.5 * period < time[-1]]
    return launches, edge_delays(launches, tap16, period)


def main():
    setting = command_setting(__doc__, BLOCKS)
    period = 1 / FREQUENCY

    band, vctrl, _ = lock_point(setting, period, "lag")
    text, names, (step_start, step_end) = deck(setting, band, vctrl, period)
    run(setting, "lag", text)
    time, waves = read_wrdata(setting.folder / "lag.dat", names)

    # The armed detector must pulse on every cycle and the idle one never
    for tag, low, high in (("_a", CYCLES - 2, CYCLES + 1), ("_i", 0, 0)):
        pulses = min(crossings(time, waves[f"v({node}{tag})"], setting.vdd / 2, "rise").size for node in ("up", "dn"))
        if not low <= pulses <= high:
            raise MeasurementError(f"detector{tag} gave {pulses} pulse pairs, expected {low} to {high}")

    armed = line_delays(time, waves, "_a", setting.vdd, period)
    idle = line_delays(time, waves, "_i", setting.vdd, period)
    share = first_edge_share(*armed, step_start, step_end)
    share_idle = first_edge_share(*idle, step_start, step_end)
    delay_armed = delay_before(*armed, step_start)
    delay_idle = delay_before(*idle, step_start)
    settled = armed[1][-1]

    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.5f}")
    print(f"delay_ns = {delay_armed * 1e9:.4f}")
    print(f"step_change_ps = {(settled - delay_armed) * 1e12:.3f}")
    print(f"first_edge_share_pct = {share:.3f}")
    print(f"first_edge_share_idle_pct = {share_idle:.3f}")
    print(f"armed_idle_ps = {(delay_armed - delay_idle) * 1e12:.3f}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"lag bench failed: {error}", file=sys.stderr)
        sys.exit(1)
