"""The loop's band and lock voltage from a quick scan, and a line loaded as in the loop."""

from .decks import line_instance, spine_roots
from .ngspice import measures, run, window
from fairtap_meas import choose_band

SCAN_PERIOD = 40e-9
EDGE = 200e-12
SOURCE_OHMS = 50


def lock_point(setting, period, name):
    """Band and vctrl at which the line delay is one period, as the band search would choose.

    Every band is timed at Vlo and Vhi with plain stack-gate loads, and the lock voltage is
    interpolated on the inverse delay, so it can sit a few tens of millivolts from the loaded
    line's own lock point.
    """
    vdd = setting.vdd
    levels = window(setting, f"{name}_window")
    change = 1e-9 + SCAN_PERIOD * 1.5 - 2e-9
    stop = 1e-9 + SCAN_PERIOD * 2.5
    body = [f"vdd vdd 0 {vdd}",
            f"vsrc src 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {SCAN_PERIOD / 2} {SCAN_PERIOD})",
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
    body += [".option klu", f".tran 10p {stop * 1e9:.3f}n 0 50p"]
    values = measures(run(setting, f"{name}_scan", "\n".join(body)),
                      [f"d{band}_{index}" for band in range(4) for index in range(2)])
    table = {band: (values[f"d{band}_0"], values[f"d{band}_1"]) for band in range(4)}
    band, vctrl = choose_band(levels, table, period)
    return band, vctrl, levels


def loaded_line(tag, band, vctrl, arm, pump_out, vdd_node="vdd"):
    """Reference buffer, line and bias with every tap loaded as in the loop.

    The combiner, detector, pump and sampler are the real cells, with the wire estimates of
    the top level. The pump drives pump_out, which the bench holds.
    """
    def nodes(prefix, first, last):
        return " ".join(f"{prefix}{index}{tag}" for index in range(first, last + 1))

    bits = [vdd_node if band & 1 else "0", vdd_node if band & 2 else "0"]
    lines = [f"xrefbuf{tag} ref_in{tag} ref_sq{tag} {vdd_node} 0 refbuf",
             f"xline{tag} ref_sq{tag} {vctrl} vbp{tag} {bits[0]} {bits[1]} {nodes('t', 0, 17)}",
             f"+ {nodes('m', 1, 17)} {nodes('tb', 0, 17)} {nodes('pb', 0, 17)} {vdd_node} 0 vcdl",
             f"xbias{tag} {vctrl} vbp{tag} is{tag} {vdd_node} 0 vbias",
             f"xcomb{tag} {nodes('t', 0, 16)}",
             f"+ {nodes('m', 1, 17)} {nodes('ph', 0, 3)} {vdd_node} 0 combiner",
             f"xpfd{tag} pb0{tag} pb16{tag} pb8{tag} {arm} {vctrl} up{tag} upb{tag} dn{tag} dnb{tag} "
             f"{vdd_node} 0 pfd",
             f"xpump{tag} up{tag} upb{tag} dn{tag} dnb{tag} is{tag} {bits[0]} {bits[1]} 0 {pump_out} "
             f"{vdd_node} 0 cpump",
             f"xsamp{tag} {' '.join(f'tb{k}{tag}' for k in (0, 4, 6, 10, 15, 17))} "
             f"{' '.join(f's{k}{tag}' for k in (4, 6, 10, 15, 17))} {vdd_node} 0 tapsamp"]
    # wire estimates, as on the top level
    wires = {"ref_sq": 6, "vbp": 30, "is": 10, "pb0": 15, "pb16": 15, "pb8": 3,
             "up": 4, "upb": 4, "dn": 4, "dnb": 4}
    wires.update({f"tb{k}": 15 for k in (0, 4, 6, 10, 15, 17)})
    wires.update({f"ph{p}": 10 for p in range(4)})
    lines += [f"cw{node}{tag} {node}{tag} 0 {farads}f" for node, farads in wires.items()]
    return lines + spine_roots(tag, vdd_node)
