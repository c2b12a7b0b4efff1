import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_bench.ngspice import BenchError, Setting, line_source  # noqa: E402

SCHEMATIC = """* vcdl
.subckt vcdl_stage in out VDD VSS
xn out in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends vcdl_stage
.subckt vcdl ref_sq tap0 tap1
+ VDD VSS
xs0 ref_sq tap0 VDD VSS vcdl_stage
xs1 tap0 tap1
+ VDD VSS vcdl_stage
.ends vcdl
"""

EXTRACTED = """* flat, from the layout
.subckt vcdl ref_sq tap0 tap1 VDD VSS
X0 tap0 ref_sq VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 tap1 tap0
+ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 tap1 xs1_bot1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 tap0 VSS 3.1f
C1 tap0 tap1 0.2f
.ends
"""


def test_schematic_line_is_named_schematic():
    assert line_source(SCHEMATIC) == "schematic"


def test_flat_line_with_wiring_is_extracted():
    assert line_source(EXTRACTED) == "extracted"


def test_first_definition_decides_in_both_orders():
    # ngspice keeps a subcircuit's first definition, and the sign-off tool puts extractions first
    assert line_source(EXTRACTED + SCHEMATIC) == "extracted"
    assert line_source(SCHEMATIC + EXTRACTED) == "schematic"


def test_flat_netlist_without_wiring_is_schematic():
    flat = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("C"))
    assert line_source(flat) == "schematic"


def test_stage_by_name():
    stage = EXTRACTED.replace(".subckt vcdl ", ".subckt vcdl_stage ")
    assert line_source(SCHEMATIC, "vcdl_stage") == "schematic"
    assert line_source(stage + SCHEMATIC, "vcdl_stage") == "extracted"
    with pytest.raises(BenchError, match="no complete subcircuit vcdl_stage"):
        line_source(EXTRACTED, "vcdl_stage")


@pytest.mark.parametrize("text", ["* nothing\n", EXTRACTED.replace(".ends", ""), ".subckt vcdl a b\n.ends\n",
                                  ".subckt vcdl a b\nx1\n.ends\n"])
def test_missing_or_garbled_line_fails(text):
    with pytest.raises(BenchError):
        line_source(text)


def test_setting_reads_its_netlist(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    setting = Setting(tmp_path, "typical")
    setting.netlist.write_text(EXTRACTED)
    assert setting.line_source() == "extracted"
    setting.netlist.unlink()
    with pytest.raises(BenchError, match="cannot read"):
        setting.line_source()
