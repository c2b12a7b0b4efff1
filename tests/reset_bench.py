#!/usr/bin/env python3
"""Runs the reset bench at the typical corner and holds its figures to the controller's reset behaviour.

It stands in for the reset goals of the sign-off configuration, which 'signoff run' leaves
unmeasured because no row of the specification uses the bench; its bounds are those goals'.
"""
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_bench.ngspice import BenchError, measures  # noqa: E402

OUT = ROOT / "build" / "reset_bench"

# name: (lowest, highest) allowed
BOUNDS = {
    "park_delay_ns": (0, 1),        # park rises from reset alone, with no clk_half edge
    "edges_before_park": (0, 0),
    "clk_half_edges": (9, 11),      # 160 ns of a 62.5 MHz clk_half with vctrl at 0 V
    "tap16_edges": (0, 0),          # the line is dead before park
    "vctrl_end_v": (1.5, 2.0),      # park has pulled the loop filter up
}


def main():
    shutil.rmtree(OUT, ignore_errors=True)
    done = subprocess.run(["signoff", "sim", "signoff/fairtap.toml", "reset", "--corner", "typical", "--out", str(OUT)],
                          cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        print(done.stdout)
        raise SystemExit(f"reset bench: signoff sim exited {done.returncode}")
    logs = list(OUT.glob("spec/reset/*/run.log"))
    if len(logs) != 1:
        raise SystemExit(f"reset bench: expected one run log under {OUT}, found {len(logs)}")
    misses = 0
    try:
        found = measures(logs[0].read_text(), list(BOUNDS))
    except BenchError as error:
        raise SystemExit(f"reset bench: {error}") from None
    for name, value in found.items():
        low, high = BOUNDS[name]
        verdict = "ok" if low <= value <= high else "MISS"
        misses += verdict != "ok"
        print(f"{name} = {value:g} ({verdict}, {low} to {high})")
    print(f"reset bench: {len(BOUNDS) - misses} passed, {misses} failed")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
