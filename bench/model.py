#!/usr/bin/env python3
"""Model bench: every block measured at the corner, the model fitted and run; with --bench loop, the transistor loop too."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_bench.characterise import CELLS, WORKERS, characterise, write_params  # noqa: E402
from fairtap_bench.ngspice import BenchError, Setting, stop_all  # noqa: E402
from fairtap_bench.staleness import COMMITTED, file_drift  # noqa: E402
from fairtap_meas import MeasurementError  # noqa: E402

COLDSTART_MHZ = (110, 125, 140)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def compile_model(folder):
    """Icarus build of the model, its testbench and the controller."""
    program = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-s", "fairtap_model_tb", "-o", str(program), "-f", "model/sources.f",
               "model/fairtap_model_tb.sv"]
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "model_build.log").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on the model; see {folder / 'model_build.log'}")
    return program


def run_model(program, params, name, expected, options=()):
    """One run of the model; its figures as {name: [values]}. A failed run or a missing figure raises."""
    command = ["vvp", "-n", str(program), f"+params={params}", f"+run={name}", *options]
    done = subprocess.run(command, cwd=params.parent, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = params.parent / f"model_{name}{''.join(option.replace('+', '_').replace('=', '') for option in options)}.log"
    log.write_text(done.stdout)
    if done.returncode != 0 or re.search(r"(?m)^\s*(FATAL|ERROR)\b", done.stdout):
        raise BenchError(f"model run {name} {' '.join(options)} failed; see {log}")
    found = {}
    for key, value in FIGURE.findall(done.stdout):
        found.setdefault(key, []).append(float(value))
    missing = [key for key in expected if key not in found]
    if missing:
        raise BenchError(f"model run {name} printed no {', '.join(missing)}; see {log}")
    return found


def model_bench(setting, on_tables=None, loop=False):
    """Characterise and, for the model bench, run the model. The loop bench takes only the bands it
    needs and leaves the model runs to the model bench."""
    values = characterise(setting, on_tables, lock_bands=loop)
    params = setting.folder / "model.params"
    write_params(values, params)
    report = values["report"]

    # Fitted parameters worth reading
    for frequency, point in report["lock_points"].items():
        print(f"{frequency} MHz: band {point['band']}, vctrl {point['vctrl']:.4f} V, "
              f"Icp {point['icp'] * 1e6:.2f} uA", file=sys.stderr)
        print(f"kd_ns_per_v = {point['kd'] * 1e9:.3f}")
        print(f"beta = {point['beta']:.4f}")
    print(f"bias_tau_ns = {values['bias_tau'] * 1e9:.3f}")
    print(f"pfd_reset_ps = {values['pfd_reset'] * 1e12:.2f}")
    print(f"pfd_offset_ps = {values['pfd_offset'] * 1e12:.2f}")
    print(f"cf_pf = {values['cf'] * 1e12:.3f}")
    print(f"vstop_v = {values['vstop']:.4f}")
    print(f"band3_passes_at_vlo = {int(report['passes_at_vlo'])}")
    shares = " and ".join(f"{share:.4f}" for share in report["lag_shares"])
    print(f"share of a vctrl step still to come a quarter and a whole period after it: {shares}", file=sys.stderr)
    for band, measured in report["measured"].items():
        print(f"band {band} at {' '.join(f'{level:.3f}' for level in measured['levels'])} V: "
              f"rise {' '.join(f'{delay * 1e9:.3f}' for delay in measured['rise'])} ns, "
              f"fall {' '.join(f'{delay * 1e9:.3f}' for delay in measured['fall'])} ns", file=sys.stderr)
    print(f"characterisation_cpu_min = {cpu_minutes():.2f}", flush=True)
    if loop:
        return params

    # Model runs
    program = compile_model(setting.folder)
    bandwidth = run_model(program, params, "bandwidth", ["bw_mhz", "beta_min", "beta_max"])
    if len(bandwidth["bw_mhz"]) != 2:
        raise BenchError(f"the bandwidth run printed {len(bandwidth['bw_mhz'])} bw_mhz figures, expected 2")
    for figure in bandwidth["bw_mhz"]:
        print(f"bw_mhz = {figure:.4f}")
    print(f"beta_min = {bandwidth['beta_min'][0]:.4f}")
    print(f"beta_max = {bandwidth['beta_max'][0]:.4f}")

    starts = [run_model(program, params, "coldstart", ["coldstart_us", "coldstart_locked"], [f"+fref_mhz={frequency}"])
              for frequency in COLDSTART_MHZ]
    for frequency, start in zip(COLDSTART_MHZ, starts):
        print(f"cold start at {frequency} MHz: {start['coldstart_us'][0]:.3f} us, "
              f"locked {start['coldstart_locked'][0]:.0f}", file=sys.stderr)
    print(f"coldstart_us = {max(start['coldstart_us'][0] for start in starts):.4f}")
    print(f"coldstart_locked = {min(start['coldstart_locked'][0] for start in starts):.0f}")

    checks = run_model(program, params, "assertions", ["assert_failures", "assert_checks", "assert_unreachable"])
    print(f"assert_failures = {checks['assert_failures'][0]:.0f}")
    print(f"assert_checks = {checks['assert_checks'][0]:.0f}")
    print(f"assert_unreachable = {checks['assert_unreachable'][0]:.0f}", flush=True)
    return params


def staleness(params):
    """How far the logic bench's committed typical parameters lie from this run's."""
    stale = file_drift(COMMITTED, params)
    edge, band, volts = stale["delay_at"]
    print(f"{COMMITTED.relative_to(ROOT)} against this run: largest delay difference in band {band}, "
          f"{edge}, at {volts:.3f} V", file=sys.stderr)
    print(f"params_window_mv = {stale['window_mv']:.2f}")
    print(f"params_guard_mv = {stale['guard_mv']:.2f}")
    print(f"params_delay_pct = {stale['delay_pct']:.3f}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=["model", "loop"], default="model")
    parser.add_argument("--corner", default="typical", help="corner outside signoff")
    parser.add_argument("--dir", help="run folder outside signoff")
    parser.add_argument("--whole", action="store_true",
                        help="the whole 72-cycle transistor loop at any corner, in place of the split")
    parser.add_argument("--netlist-only", action="store_true",
                        help="write the netlist, print which line it holds, and stop")
    options = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        setting = Setting()
    else:
        # Outside signoff the bench takes the drawn cells' extractions, as the sign-off run does
        folder = Path(options.dir or ROOT / "build" / options.bench / options.corner).resolve()
        setting = Setting(folder, options.corner)
        setting.write_netlist(CELLS, drawn=True)

    # Every figure below is labelled with the line it came from
    source = setting.line_source()
    print(f"line: the {source} netlist", file=sys.stderr)
    print(f"line_extracted = {int(source == 'extracted')}", flush=True)
    if setting.own_init and source != "extracted":
        raise BenchError(f"{setting.netlist} holds no extracted line; run 'make layout' first")
    if options.netlist_only:
        return

    on_tables, started = None, []
    if options.bench == "loop":
        from fairtap_bench import closedloop
        if options.whole or setting.corner in closedloop.WHOLE_LOOP_CORNERS:
            # The whole loop needs only the line's lock point, so it starts before the pump and
            # detector are measured, and this bench's runs take precedence over the others
            setting.niceness = 0
            setting.workers = WORKERS

            def on_tables(tables):
                started.append(closedloop.start_whole(setting, tables))

    params = model_bench(setting, on_tables, loop=options.bench == "loop")
    if options.bench == "loop":
        closedloop.run(setting, closedloop.load_params(params), params_file=params, whole=options.whole,
                       started=started[0] if started else None)
    print(f"cpu_min = {cpu_minutes():.2f}", flush=True)

    # Last, so that an unreadable committed file fails the bench without keeping make model-params
    # from the parameters of a run that went through
    if options.bench == "model" and setting.corner == "typical":
        staleness(params)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        stop_all()
        sys.exit(1)
