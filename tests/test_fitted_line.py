import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_bench.closedloop import BLOCKS, FITTED, OUTSIDE, control_subckt, fitted_setting  # noqa: E402
from fairtap_bench.ngspice import BenchError  # noqa: E402


def pins(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)\n(?!\+)", text)
    assert found, f"no subckt {name}"
    return found.group(1).replace("\n+", " ").split()


def body(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?\n(?!\+)(.*?)^\.ends", text)
    return found.group(1)


# Pins of the line

@pytest.mark.parametrize("path", ["spice/behavioural/vcdl.spice", "spice/behavioural/vcdl_split.spice"])
def test_behavioural_line_has_the_transistor_pins(path):
    assert pins((ROOT / path).read_text(), "vcdl") == pins((ROOT / "spice" / "vcdl.spice").read_text(), "vcdl")


def test_split_line_drives_or_ties_every_output():
    text = (ROOT / "spice" / "behavioural" / "vcdl_split.spice").read_text()
    used = {word for line in body(text, "vcdl").splitlines() if not line.startswith("*") for word in line.split()[1:]}
    inputs = {"ref_sq", "vctrl", "vbp", "band0", "band1", "VDD", "VSS"}
    assert [pin for pin in pins(text, "vcdl") if pin not in inputs and pin not in used] == []
    # the taps that the detector and tapsamp read are driven, not tied
    tied = {line.split()[1] for line in body(text, "vcdl").splitlines() if line.startswith("r")}
    assert not tied & {"pfdbuf0", "pfdbuf8", "pfdbuf16", "tapbuf0", "tapbuf4", "tapbuf5", "tapbuf11",
                       "tapbuf15", "tapbuf17", "tap0", "tap16"}


# Which line the loop takes

PARAMS = {"grid": [0.9, 1.0, 1.1], "bias_tau": 8e-10, "clkdiv_delay": 5.2e-10,
          **{f"line_{edge}_b{band}": [9e-9, 8e-9, 7e-9] for edge in ("rise", "fall") for band in range(4)}}


@pytest.fixture
def setting(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {block} a b VDD VSS\nr1 a b 1k\n.ends {block}\n" for block in BLOCKS))

    def require_cells(names):
        if set(names) - set(BLOCKS):
            raise BenchError("missing")
    return SimpleNamespace(folder=tmp_path, netlist=netlist, includes=[], require_cells=require_cells)


def test_split_run_takes_the_reduced_line(setting):
    text = fitted_setting(setting, PARAMS, FITTED, OUTSIDE).netlist.read_text()
    assert "vcdl_split_stage" in text and "vcdl_fit_stage" not in text
    assert len(re.findall(r"(?im)^\.subckt\s+vcdl\s", text)) == 1


def test_whole_behavioural_loop_keeps_the_full_line(setting):
    text = fitted_setting(setting, PARAMS, BLOCKS).netlist.read_text()
    assert "vcdl_fit_stage" in text and "vcdl_split_stage" not in text


def test_control_takes_only_the_bands_that_were_run():
    params = {name: value for name, value in PARAMS.items() if not name.endswith(("b2", "b3"))}
    text = control_subckt(params)
    assert text.count("pwl(v(held)") == 4
    assert "9.00000" in text and "7.00000" in text


@pytest.mark.parametrize("dropped", [("line_",), ("line_fall_b1",)], ids=["no tables", "rise without fall"])
def test_control_without_its_tables_fails(dropped):
    params = {name: value for name, value in PARAMS.items() if not name.startswith(dropped)}
    with pytest.raises(BenchError):
        control_subckt(params)


def test_unknown_block_fails(setting):
    with pytest.raises(BenchError):
        fitted_setting(setting, PARAMS, ["vcdl", "nosuch"])
