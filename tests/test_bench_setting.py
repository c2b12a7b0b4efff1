import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_bench.characterise import BandNotMeasured, lock_point, probe_top, pump_diode, write_params  # noqa: E402
from fairtap_meas import fitted_delay  # noqa: E402
from fairtap_bench.closedloop import drop_subckts, left_off, load_params  # noqa: E402
from fairtap_bench.ngspice import JOBS_VARIABLE, BenchError, Setting, job_slots, run  # noqa: E402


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


def test_deck_runs_from_relative_folder(own_corner):
    assert shutil.which("ngspice"), "ngspice is not on the path"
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


# Probe top levels of the characterisation

def probe_cells(folder):
    cells = {}
    for block in probe_top(folder).read_text().split(".subckt ")[1:]:
        cells[block.split()[0]] = block.split(".ends")[0]
    return cells


def test_light_probe_keeps_the_combiner_up_to_its_latches(tmp_path):
    cells = probe_cells(tmp_path)
    full, light = cells["fairtap_probe"], cells["fairtap_probe_light"]
    assert "\nxcomb " in full and "\nxcomb " not in light
    kept = [line.split() for line in light.splitlines() if line.startswith("x") and "_in " in line]
    gates = sorted(words[2] for words in kept if words[2].startswith(("tap", "mid")))
    expected = sorted([f"tap{k}" for k in range(17)] * 2 + [f"mid{k}" for k in range(1, 18)] * 2)
    assert gates == expected
    # Every latch is kept with its first inverters, and every deskew pair is gone
    names = {words[0] for words in kept}
    assert {f"xlq{phase}a_in" for phase in range(4)} <= names and {f"xyp{phase}_in" for phase in range(4)} <= names
    assert not any(name.startswith(("xc1", "xc2", "xop", "xon")) for name in names)
    # and the gates it stood for load each latch inverter's output
    loads = sorted(line.split()[1] for line in light.splitlines() if line.startswith("cdeskew_"))
    assert loads == sorted(f"comb_{side}{phase}" for side in "xy" for phase in range(4))
    # Nothing is left on the phases, which only the output stages drive
    assert not any(word in ("ph0", "ph1", "ph2", "ph3") for line in light.splitlines() for word in line.split())


def test_held_probes_leave_off_the_detector_and_keep_the_pump_diode(tmp_path):
    cells = probe_cells(tmp_path)
    assert sorted(cells) == ["fairtap_probe", "fairtap_probe_held", "fairtap_probe_light", "fairtap_probe_light_held"]
    for name in ("fairtap_probe", "fairtap_probe_light"):
        plain = [line.split() for line in cells[name].splitlines() if line.strip() and not line.startswith("*")]
        held = [line.split() for line in cells[f"{name}_held"].splitlines()
                if line.strip() and not line.startswith("*")]
        assert any(words[:1] == ["xpump"] for words in plain) and any(words[:1] == ["xpfd"] for words in plain)
        starts = {words[0] for words in held}
        assert not starts & {"xpfd", "xpump", "cwup", "cwupb", "cwdn", "cwdnb"}
        # Nothing drives or loads the detector's outputs any more
        assert not any(set(words[1:]) & {"up", "upb", "dn", "dnb"} for words in held)
        # The diode on istarve and its switch, at the pump's own sizes
        diode = [words for words in held if words[0] == "xdio_pump"]
        switch = [words for words in held if words[0] == "xsdio_pump"]
        assert diode and diode[0][1:5] == ["istarve", "istarve", "pump_sdio", "VSS"] and "w=10" in diode[0]
        assert switch and switch[0][1:5] == ["pump_sdio", "VDD", "VSS", "VSS"]
        # and every other line of the top level stays
        dropped = [words for words in plain if words[0] in ("xpfd", "xpump", "cwup", "cwupb", "cwdn", "cwdnb")]
        assert len(held) == len(plain) - len(dropped) + 2
    assert "xcomb" in cells["fairtap_probe_held"] and "xcomb" not in cells["fairtap_probe_light_held"]


def test_pump_diode_needs_the_pump_instance():
    with pytest.raises(BenchError):
        pump_diode(".subckt fairtap a b\nxline a b vcdl\n.ends\n")


def test_left_off_block_keeps_its_pins_and_ties_them():
    text = (Path(__file__).resolve().parents[1] / "spice" / "combiner.spice").read_text()
    stand_in = left_off(text, "combiner").splitlines()
    pins = stand_in[0].split()[2:]
    assert pins[:2] == ["tap0", "tap1"] and pins[-6:] == ["ph0", "ph1", "ph2", "ph3", "VDD", "VSS"]
    ties = [line.split() for line in stand_in[1:-1]]
    assert sorted(words[1] for words in ties) == sorted(pins[:-2])
    assert all(words[2] == "VSS" and words[3] == "1e9" for words in ties)
    with pytest.raises(BenchError):
        left_off(text, "spine")


# Parameter file

CASE = Path(__file__).resolve().parent / "cases" / "model_typical.params"


def case_values():
    values = load_params(CASE)
    values["corner"] = "typical"
    return values


def test_write_params_leaves_out_bands_not_run(tmp_path):
    values = case_values()
    for name in ("line_rise_b2", "line_fall_b2", "line_rise_b3", "line_fall_b3"):
        del values[name]
    path = tmp_path / "partial.params"
    write_params(values, path)
    written = load_params(path)
    assert "line_rise_b1" in written and "line_fall_b0" in written
    assert not any(name in written for name in ("line_rise_b2", "line_fall_b3"))
    assert written["cf"] == pytest.approx(values["cf"], rel=1e-6)


@pytest.mark.parametrize(
    "dropped",
    [("line_fall_b2",), ("cf",), tuple(f"line_{edge}_b{band}" for band in range(4) for edge in ("rise", "fall"))],
    ids=["one edge of a band", "a scalar", "every band"],
)
def test_write_params_rejects(tmp_path, dropped):
    values = case_values()
    for name in dropped:
        del values[name]
    with pytest.raises(BenchError):
        write_params(values, tmp_path / "broken.params")


# Band of the 125 MHz lock point

WINDOW = {"vlo": 0.92, "vguard": 0.96, "vhi": 1.15}


def band_fit(scale):
    """A line whose delay is 8 ns times scale at 1.0 V."""
    return (scale * 8e-9 * 0.6 ** 1.5, 0.4, 1.5, 0.0)


def test_lock_point_takes_the_first_band_above_the_guard():
    fits = {0: band_fit(0.8), 1: band_fit(1.1), 2: band_fit(1.5), 3: band_fit(2.0)}
    band, vctrl = lock_point(fits, WINDOW, 8e-9)
    assert band == 1
    assert WINDOW["vguard"] < vctrl < WINDOW["vhi"]
    assert fitted_delay(fits[1], vctrl) == pytest.approx(8e-9, rel=1e-9)


def test_lock_point_asks_for_a_band_not_run():
    with pytest.raises(BandNotMeasured) as raised:
        lock_point({0: band_fit(0.8), 1: band_fit(0.9)}, WINDOW, 8e-9)
    assert raised.value.band == 2
    # A band above the lock point is never needed
    assert lock_point({0: band_fit(0.8), 1: band_fit(1.1)}, WINDOW, 8e-9)[0] == 1


def test_job_slots_unset_leaves_no_cap():
    assert job_slots({}) is None
    assert job_slots({JOBS_VARIABLE: " "}) is None


def test_job_slots_caps_at_the_given_count():
    slots = job_slots({JOBS_VARIABLE: "2"})
    assert slots.acquire(blocking=False) and slots.acquire(blocking=False)
    assert not slots.acquire(blocking=False)


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5"])
def test_job_slots_bad_value_fails(text):
    with pytest.raises(BenchError):
        job_slots({JOBS_VARIABLE: text})
