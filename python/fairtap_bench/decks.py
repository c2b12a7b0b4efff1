"""Deck fragments shared by the command benches."""

import re
from pathlib import Path

SPINE = Path(__file__).resolve().parents[2] / "spice" / "spine.spice"


def combiner_loads(suffix):
    """Two stack gates on every tap 0..16 and mid 1..17, as the combiner puts there."""
    lines = []
    for node in [f"t{k}{suffix}" for k in range(17)] + [f"m{k}{suffix}" for k in range(1, 18)]:
        for side in ("s", "r"):
            lines.append(f"xg{side}{node} 0 {node} 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15")
    return lines


def line_instance(suffix, band, vctrl, real_loads=False):
    """A line with its bias; its taps carry stack gate loads, or the real combiner, detector and sampler."""
    taps = " ".join(f"t{k}{suffix}" for k in range(18))
    mids = " ".join(f"m{k}{suffix}" for k in range(1, 18))
    bufs = " ".join(f"tb{k}{suffix}" for k in range(18))
    pfds = " ".join(f"pb{k}{suffix}" for k in range(18))
    bits = ["vdd" if band & 1 else "0", "vdd" if band & 2 else "0"]
    lines = [f"xline{suffix} ref_sq {vctrl} vbp{suffix} {bits[0]} {bits[1]} {taps}",
             f"+ {mids} {bufs} {pfds} vdd 0 vcdl",
             f"xbias{suffix} {vctrl} vbp{suffix} is{suffix} vdd 0 vbias"]
    if not real_loads:
        return lines + [f"xdiode{suffix} is{suffix} is{suffix} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.3",
                        *combiner_loads(suffix)]
    # The detector runs armed, as in the loop, because its starved reset inverters kick vbp every
    # cycle and move the line's delay by tens of picoseconds. The pump's current goes into the source.
    phases = " ".join(f"ph{p}{suffix}" for p in range(4))
    return lines + [
        f"xcomb{suffix} {' '.join(f't{k}{suffix}' for k in range(17))}",
        f"+ {mids} {phases} vdd 0 combiner",
        *(f"cph{p}{suffix} ph{p}{suffix} 0 50f" for p in range(4)),
        f"xpfd{suffix} pb0{suffix} pb16{suffix} pb8{suffix} vdd {vctrl} up{suffix} upb{suffix} "
        f"dn{suffix} dnb{suffix} vdd 0 pfd",
        f"xpump{suffix} up{suffix} upb{suffix} dn{suffix} dnb{suffix} is{suffix} {bits[0]} {bits[1]} 0 "
        f"{vctrl} vdd 0 cpump",
        f"xsamp{suffix} tb0{suffix} tb4{suffix} tb5{suffix} tb11{suffix} tb15{suffix} tb17{suffix} "
        f"s4{suffix} s5{suffix} s11{suffix} s15{suffix} s17{suffix} vdd 0 tapsamp"]


def spine_roots(suffix, vdd="vdd", ground="0", spine=SPINE):
    """The spine's first inverter on every phase ph0..3, copied from its netlist, driving sp0..3."""
    lines = []
    for line in Path(spine).read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[0].lower().startswith("x") or not re.fullmatch(r"ph[0-3]", words[2]):
            continue
        phase = words[2][2]
        rails = {"VDD": vdd, "VSS": ground}
        lines.append(" ".join([f"{words[0]}_load{suffix}", f"sp{phase}{suffix}", f"ph{phase}{suffix}",
                               rails.get(words[3], words[3]), rails.get(words[4], words[4]), *words[5:]]))
    if len(lines) != 8:
        raise ValueError(f"found {len(lines)} spine input devices on ph0 to ph3 in {spine}, expected eight")
    return lines
