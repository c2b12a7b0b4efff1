import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_bench.ngspice import BenchError, drawn_cells  # noqa: E402

# A flat line of kit devices and wiring capacitors, as the extraction writes it
EXTRACTED_LINE = """* vcdl, stand-in for the extraction
.subckt vcdl ref_sq vctrl vbp band0 band1 tap0 VDD VSS
XM0 tap0 ref_sq VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.3
C0 tap0 VSS 3.1f
.ends
"""
EXTRACTED_STAGE = """* vcdl_stage, stand-in for the extraction
.subckt vcdl_stage in mid out tapbuf pfdbuf vctrl vbp band0 band1 VDD VSS
XM0 out in VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.3
C0 out VSS 1.2f
.ends
"""


@pytest.fixture
def clone(tmp_path):
    """A fresh clone of the committed repository, with no build folder."""
    assert shutil.which("git"), "git is not on the path"
    target = tmp_path / "clone"
    done = subprocess.run(["git", "clone", "--quiet", str(ROOT), str(target)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert not (target / "build").exists()
    return target


def select(clone, folder):
    """The loop bench as 'make loop' starts it, stopped after the netlist is written."""
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    command = [sys.executable, "bench/model.py", "--bench", "loop", "--corner", "typical", "--dir", str(folder),
               "--netlist-only"]
    return subprocess.run(command, cwd=clone, env=environment, capture_output=True, text=True)


def extract(clone, line=EXTRACTED_LINE, stage=EXTRACTED_STAGE):
    folder = clone / "build" / "extracted_own"
    folder.mkdir(parents=True)
    (folder / "vcdl.spice").write_text(line)
    (folder / "vcdl_stage.spice").write_text(stage)


def test_fresh_clone_without_extraction_fails(clone, tmp_path):
    done = select(clone, tmp_path / "run")
    assert done.returncode != 0
    assert "build/extracted_own/vcdl.spice" in done.stderr and "make layout" in done.stderr
    assert "line_extracted" not in done.stdout


def test_loop_takes_the_extraction(clone, tmp_path):
    extract(clone)
    done = select(clone, tmp_path / "run")
    assert done.returncode == 0, done.stderr
    assert "line_extracted = 1" in done.stdout
    assert "line: the extracted netlist" in done.stderr
    cells = (tmp_path / "run" / "cells.spice").read_text()
    assert "stand-in for the extraction" in cells
    # Neither the schematic line nor the schematic stage is left beside it
    assert "xs0 ref_sq mid0" not in cells and "xsn1 nsrc1" not in cells
    assert ".subckt vbias" in cells and ".subckt cpump" in cells


def test_loop_refuses_an_extraction_that_is_the_schematic(clone, tmp_path):
    extract(clone, line=(clone / "spice" / "vcdl.spice").read_text())
    done = select(clone, tmp_path / "run")
    assert done.returncode != 0
    assert "line_extracted = 0" in done.stdout and "no extracted line" in done.stderr


def test_loop_refuses_an_empty_extraction(clone, tmp_path):
    extract(clone, stage="")
    done = select(clone, tmp_path / "run")
    assert done.returncode != 0
    assert "vcdl_stage.spice" in done.stderr


@pytest.mark.parametrize("target", ["loop", "loop-whole"])
def test_main_commands_draw_and_extract_the_line_first(clone, target):
    assert shutil.which("make"), "make is not on the path"
    done = subprocess.run(["make", "-n", target], cwd=clone, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    commands = done.stdout
    assert "layout/vcdl.tcl" in commands and "layout/vcdl_extract.tcl" in commands
    assert commands.index("layout/vcdl_extract.tcl") < commands.index("bench/model.py --bench loop")


# Drawn cells of the sign-off configuration


def test_drawn_cells_of_the_project_are_the_line_and_its_stage():
    cells = drawn_cells()
    assert cells == {"vcdl": ROOT / "build/extracted_own/vcdl.spice",
                     "vcdl_stage": ROOT / "build/extracted_own/vcdl_stage.spice"}


@pytest.mark.parametrize(
    "text",
    ["[[cell]]\nname = \"vcdl\"\nlayout = \"build/gds/vcdl.gds\"\n", "[library]\ncells = [\"vcdl\"]\n", "[[cell]\n"],
    ids=["no extraction", "no drawn cell", "garbled"],
)
def test_drawn_cells_refuse_a_configuration_without_extractions(tmp_path, text):
    config = tmp_path / "fairtap.toml"
    config.write_text(text)
    with pytest.raises(BenchError):
        drawn_cells(config)


def test_drawn_cells_refuse_a_missing_configuration(tmp_path):
    with pytest.raises(BenchError):
        drawn_cells(tmp_path / "none.toml")
