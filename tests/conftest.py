"""Fixtures shared by the bench tests."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_bench.ngspice import Setting  # noqa: E402


@pytest.fixture
def bare_setting(monkeypatch, tmp_path):
    """A typical-corner run folder outside signoff, with no kit library, which takes seconds to load."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    setting = Setting(tmp_path / "run", "typical")
    setting.header.write_text("* no models\n")
    setting.netlist.write_text("* no cells\n")
    return setting
