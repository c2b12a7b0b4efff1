import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
SPEC = importlib.util.spec_from_file_location("spe_bench", ROOT / "bench" / "spe.py")
spe = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spe)

from fairtap_bench.ngspice import BenchError, Session  # noqa: E402
from fairtap_meas import read_wrdata  # noqa: E402


# Source values for alter

def test_value_keeps_the_netlist_readers_product():
    text = spe.netlist_value("1.014728")
    assert text == "1014728 * 1e-6"
    # The product lies one bit under the nearest value, which alter read from the plain text
    assert 1014728 * 1e-6 != 1.014728
    assert spe.netlist_value("0.989210") == "989210 * 1e-6"
    assert spe.netlist_value("1.89") == "189 * 1e-2"
    assert spe.netlist_value("2.5e-3") == "25 * 1e-4"


def test_value_of_whole_numbers_and_zero():
    assert spe.netlist_value("0.0") == "0"
    assert spe.netlist_value("0") == "0"
    assert spe.netlist_value("12") == "12"


@pytest.mark.parametrize("text", ["", "1.2.3", "1e", "pwl(0 1)", "x1", "1.0000000000000001"])
def test_value_refuses_what_it_cannot_carry(text):
    with pytest.raises(BenchError):
        spe.netlist_value(text)


def test_sources_split_from_the_netlist():
    body = ["vline vline 0 0.98", "vvc vc 0 pwl(0 1 2e-9 0.5)", "xbias vline vbp ist vdd 0 vbias", "cw a 0 4f"]
    fixed, sources = spe.split_sources(body)
    assert fixed == ["vline vline 0", "vvc vc 0", "xbias vline vbp ist vdd 0 vbias", "cw a 0 4f"]
    assert sources == {"vline": "0.98", "vvc": "pwl(0 1 2e-9 0.5)"}
    assert spe.alterations(sources) == ["alter @vline[dc] = 98 * 1e-2", "alter @vvc[pwl] = [ 0 1 2e-9 0.5 ]"]


def test_source_without_a_value_fails():
    with pytest.raises(BenchError, match="without a value"):
        spe.split_sources(["vline vline 0"])


def test_run_on_another_netlist_fails():
    circuit = spe.Circuit(None, "path", ["v(a)"])
    circuit.session = object()
    circuit.fixed = ["vline vline 0", "r1 vline 0 1k"]
    with pytest.raises(BenchError, match="differs"):
        circuit.run("f110_0", ["vline vline 0 1", "r1 vline 0 2k"], 1e-9, ["v(a)"], 1e-10)


# Session

def divider_run(session, name, volts):
    session.run(name, f"alter @v1[dc] = {volts}\ntran 1n 10n\nwrdata {name}.txt v(b)\ndestroy all")
    _, waves = read_wrdata(session.setting.folder / f"{name}.txt", ["v(b)"])
    return waves["v(b)"]


def test_session_runs_each_altered_source(bare_setting, capsys):
    session = Session(bare_setting, "divider", "v1 a 0 1\nr1 a b 1k\nr2 b 0 3k")
    try:
        first = divider_run(session, "first", 2)
        second = divider_run(session, "second", 4)
    finally:
        session.close()
    assert np.allclose(first, 1.5) and np.allclose(second, 3.0)
    assert (bare_setting.folder / "second.log").is_file()
    assert "ngspice first:" in capsys.readouterr().err


def test_session_error_raises(bare_setting):
    session = Session(bare_setting, "divider", "v1 a 0 1\nr1 a 0 1k")
    try:
        with pytest.raises(BenchError, match="no such command"):
            session.run("bad", "no_such_analysis 1n 10n")
    finally:
        session.close()


def test_session_that_stopped_raises(bare_setting):
    session = Session(bare_setting, "divider", "v1 a 0 1\nr1 a 0 1k")
    with pytest.raises(BenchError, match="stopped"):
        session.run("gone", "quit")
    session.close()


def test_session_of_a_failed_bench_closes_quietly(bare_setting):
    session = Session(bare_setting, "divider", "v1 a 0 1\nr1 a 0 1k")
    session.close(failed=True)
    assert session.process.returncode != 0
