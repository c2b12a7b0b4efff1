import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_bench.closedloop import drop_subckts, load_params  # noqa: E402
from fairtap_bench.ngspice import BenchError, Setting, run  # noqa: E402


@pytest.fixture
def own_corner(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.chdir(tmp_path)
    return tmp_path


# Run folders

def test_relative_folder_becomes_absolute(own_corner):
    setting = Setting("build/loop/typical", "typical")
    assert setting.folder.is_absolute()
    assert setting.folder == own_corner / "build" / "loop" / "typical"
    assert setting.header.is_absolute() and setting.header.parent == setting.folder


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the path")
def test_deck_runs_from_relative_folder(own_corner):
    setting = Setting("build/loop/typical", "typical")
    # Skip the kit's library, which takes seconds to load and plays no part here
    setting.header.write_text("* no models\n")
    setting.netlist.write_text("* no cells\n")
    log = run(setting, "divider", "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.tran 1n 10n\n.meas tran vb avg v(b)")
    assert (own_corner / "build" / "loop" / "typical" / "divider.log").is_file()
    assert "vb" in log


# Parameter file and netlists

def test_load_params_scalars_lists_and_corner(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# slow corner\ncorner slow\nvdd 1.71\ngrid 0.9 0.95 1.0\n\ncf 7.8e-12\n")
    params = load_params(path)
    assert params == {"corner": "slow", "vdd": 1.71, "grid": [0.9, 0.95, 1.0], "cf": 7.8e-12}


@pytest.mark.parametrize(
    "text",
    ["vdd\n", "vdd 1.8\nvdd 1.71\n", "cf 7.8p\n", "grid 0.9 x 1.0\n"],
    ids=["no value", "repeated", "unit suffix", "garbled list"],
)
def test_load_params_rejects(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        load_params(path)


def test_load_params_rejects_missing_file(tmp_path):
    with pytest.raises(BenchError):
        load_params(tmp_path / "none.txt")


NETLIST = """* cells
.subckt vcdl_stage in out VDD VSS
m1 out in VSS VSS n
.ends vcdl_stage
.subckt vcdl ref_sq tap0 VDD VSS
x0 ref_sq tap0 VDD VSS vcdl_stage
.ends vcdl
.SUBCKT clkdiv ref_sq clk_half VDD VSS
r1 ref_sq clk_half 1k
.ENDS
.subckt pfd a b
.ends
"""


def test_drop_subckts_removes_only_named_cells():
    text = drop_subckts(NETLIST, ["vcdl", "clkdiv"])
    assert ".subckt vcdl_stage" in text and ".subckt pfd" in text
    assert ".subckt vcdl " not in text and "clkdiv" not in text
    assert "x0 ref_sq" not in text


def test_drop_subckts_rejects_unterminated_cell():
    with pytest.raises(BenchError):
        drop_subckts(".subckt vcdl a b\nr1 a b 1\n", ["vcdl"])
