#!/usr/bin/env python3
"""Line tuning curves: tap 0 to tap 16 delay against vctrl in every band, written as CSV."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_bench.decks import line_instance  # noqa: E402
from fairtap_bench.ngspice import BenchError, Setting, measures, run  # noqa: E402

VOLTS = [0.85 + 0.05 * step for step in range(9)]
PERIOD = 40e-9
EDGE = 200e-12


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", default=str(ROOT / "build" / "tuning"))
    parser.add_argument("--out", default=str(ROOT / "build" / "tuning" / "tuning.csv"))
    options = parser.parse_args()

    setting = Setting(options.dir, options.corner)
    setting.write_netlist(["refbuf", "vcdl", "vcdl_stage", "vbias", "combiner", "pfd", "cpump", "tapsamp"])
    vdd = setting.vdd

    # The reference starts high so the line has seen a whole pulse before the first timed edge.
    # Each vctrl step settles 2 ns before the edge that it times.
    first = 1e-9 + PERIOD / 2
    edges = [first + k * PERIOD for k in range(len(VOLTS))]
    source = [(0, vdd), (1e-9, vdd), (1e-9 + EDGE, 0)]
    for edge in edges:
        source += [(edge, 0), (edge + EDGE, vdd), (edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + EDGE, 0)]
    control = [(0, VOLTS[0])]
    for index in range(1, len(VOLTS)):
        change = edges[index] - 2e-9
        control += [(change, VOLTS[index - 1]), (change + 0.2e-9, VOLTS[index])]
    text = lambda points: " ".join(f"{time * 1e9:.3f}n {volts:.4f}" for time, volts in points)  # noqa: E731

    body = [f"vdd vdd 0 {vdd}",
            f"vsrc src 0 pwl({text(source)})",
            "rsrc src ref_in 50",
            "xrefbuf ref_in ref_sq vdd 0 refbuf",
            f"vctrl vc 0 pwl({text(control)})"]
    for band in range(4):
        body += line_instance(f"_{band}", band, "vc", real_loads=True)
        for index in range(len(VOLTS)):
            body.append(f".meas tran d{band}_{index} trig v(t0_{band}) val={vdd / 2} rise={index + 1} "
                        f"targ v(t16_{band}) val={vdd / 2} rise={index + 1}")
    body.append(f".tran 10p {(edges[-1] + PERIOD) * 1e9:.3f}n 0 50p")
    values = measures(run(setting, "tuning", "\n".join(body)),
                      [f"d{band}_{index}" for band in range(4) for index in range(len(VOLTS))])

    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w") as table:
        table.write("vctrl_v," + ",".join(f"band{band}_ns" for band in range(4)) + "\n")
        for index, volts in enumerate(VOLTS):
            table.write(f"{volts:.3f}," + ",".join(f"{values[f'd{band}_{index}'] * 1e9:.4f}" for band in range(4)) + "\n")
    print(out.read_text(), end="")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
