import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_bench.decks import spine_roots  # noqa: E402
from fairtap_bench.lockpoint import loaded_line  # noqa: E402


def test_roots_follow_the_spine_netlist():
    lines = spine_roots("_a")
    assert len(lines) == 8
    for phase in range(4):
        mine = [line.split() for line in lines if line.split()[2] == f"ph{phase}_a"]
        assert [words[1] for words in mine] == [f"sp{phase}_a"] * 2
        models = sorted(words[5] for words in mine)
        assert models == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]
        rails = {words[5]: (words[3], words[4]) for words in mine}
        assert rails["sky130_fd_pr__pfet_01v8"] == ("vdd", "vdd")
        assert rails["sky130_fd_pr__nfet_01v8"] == ("0", "0")
    spine = (Path(__file__).resolve().parents[1] / "spice" / "spine.spice").read_text()
    for line in lines:
        sizes = " ".join(line.split()[6:])
        assert sizes in spine


def test_loaded_line_carries_the_roots():
    lines = loaded_line("_b", 1, "vc", "arm", "vc")
    assert sum("_load_b" in line for line in lines) == 8


def test_spine_without_its_roots_fails(tmp_path):
    spine = tmp_path / "spine.spice"
    spine.write_text(".subckt spine ph0 ph1 ph2 ph3 VDD VSS\nr1 ph0 VSS 1k\n.ends\n")
    with pytest.raises(ValueError, match="found 0 spine input devices"):
        spine_roots("", spine=spine)
