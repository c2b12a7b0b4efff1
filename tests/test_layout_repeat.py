import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("vcdl", "vcdl_stage")


def build_layout(folder):
    """Draw and extract the line from source into its own build folder: the extractions' text."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on the path, so the layout cannot be built")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so magic has no SKY130 technology")
    result = subprocess.run(
        ["make", "--no-print-directory", "-C", str(ROOT), f"BUILD={folder}", "layout"],
        capture_output=True, text=True, timeout=600,
    )
    if result.returncode != 0:
        pytest.fail(f"make layout into {folder} failed:\n{result.stdout}\n{result.stderr}")

    texts = {}
    for cell in CELLS:
        path = folder / "extracted_own" / f"{cell}.spice"
        if not path.is_file() or path.stat().st_size == 0:
            pytest.fail(f"make layout wrote no {path}")
        texts[cell] = path.read_bytes()
    return texts


def first_difference(first, second):
    for number, (one, other) in enumerate(zip(first.decode().splitlines(), second.decode().splitlines()), start=1):
        if one != other:
            return f"line {number}: {one!r} against {other!r}"
    return f"lengths {len(first)} and {len(second)} bytes"


def test_two_builds_give_the_same_extraction(tmp_path):
    first = build_layout(tmp_path / "first")
    second = build_layout(tmp_path / "second")

    for cell in CELLS:
        text = first[cell].decode()
        assert f".subckt {cell} " in text
        assert "\nXM0 " in text and "\nC0 " in text and text.rstrip().endswith(".ends")
        assert first[cell] == second[cell], f"{cell}.spice differs between builds, {first_difference(first[cell], second[cell])}"


def test_merged_fingers_carry_their_mismatch_area(tmp_path):
    texts = build_layout(tmp_path / "build")

    for cell in CELLS:
        merged = 0
        for line in texts[cell].decode().splitlines():
            if not line.startswith("XM"):
                continue
            values = dict(word.split("=", 1) for word in line.split()[6:])
            assert values.get("m", "1") == values.get("mult", "1"), f"{cell}: m and mult differ in {line!r}"
            merged += "m" in values
        assert merged > 0, f"{cell} has no merged transistor, so the check above saw nothing"
