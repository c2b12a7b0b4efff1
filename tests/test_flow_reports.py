import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_flow.reports import (FlowReportError, corner_slacks, derate_pct, design_size,  # noqa: E402
                                  flow_figures, power_by_corner, route_violations, worst_slacks)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def metrics(name):
    return json.loads(case(name))


# Slack

def test_corner_slacks_known_answer():
    slacks = corner_slacks(case("flow_corners.rpt"))
    assert slacks["slow", "setup"] == pytest.approx(0.3388)
    assert slacks["fast", "hold"] == pytest.approx(0.1267)


def test_worst_slack_from_either_corner():
    # setup is worst at slow and hold at fast in one file, the other way round in the second
    assert worst_slacks(corner_slacks(case("flow_corners.rpt"))) == pytest.approx((0.3388, 0.1267))
    assert worst_slacks(corner_slacks(case("flow_corners_swapped.rpt"))) == pytest.approx((-0.25, -0.042))


def test_worst_slack_agrees_with_the_final_metric():
    slacks = corner_slacks(case("flow_corners.rpt"))
    assert worst_slacks(slacks, metrics("flow_final_report.json")) == pytest.approx((0.3388, 0.1267))
    shifted = dict(metrics("flow_final_report.json"), **{"finish__timing__hold__ws": 0.35})
    with pytest.raises(FlowReportError, match="hold"):
        worst_slacks(slacks, shifted)


@pytest.mark.parametrize("text, message", [
    ("", "no slow setup"),
    ("slow setup worst slack 0.3388\nslow hold worst slack 0.35\nfast setup worst slack 1.4\n", "fast hold"),
    ("slow setup worst slack 0.33x8\n", "not a number"),
    ("slow setup worst slack 0.3388 ns\n", "unexpected line"),
    ("slow setup worst slack 1000000000000000019884624838656.0000\n", "no path is constrained"),
    ("slow setup worst slack nan\n", "not finite"),
    ("slow setup worst slack 0.1\nslow setup worst slack 0.2\n", "twice"),
])
def test_corner_slacks_refuse_a_bad_report(text, message):
    with pytest.raises(FlowReportError, match=message):
        corner_slacks(text)


# Derate

def test_derate_read_back():
    assert derate_pct(case("flow_final.sdc")) == pytest.approx(5.0)


def test_derate_takes_the_smaller_side():
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0200\n"
    assert derate_pct(sdc) == pytest.approx(2.0)
    sdc = "set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n"
    assert derate_pct(sdc) == pytest.approx(2.0)


def test_derate_by_delay_kind():
    sdc = ("set_timing_derate -cell_delay -early 0.95\nset_timing_derate -cell_delay -late 1.05\n"
           "set_timing_derate -net_delay -early -data 0.97\nset_timing_derate -net_delay -late 1.06\n")
    assert derate_pct(sdc) == pytest.approx(3.0)


@pytest.mark.parametrize("sdc, message", [
    ("", "no derate"),
    ("set_timing_derate -early 0.95\n", "late"),
    ("set_timing_derate -cell_delay -early 0.95\nset_timing_derate -late 1.05\n", "early net_delay"),
    ("set_timing_derate -early 0.95\nset_timing_derate -clock -late 1.05\n", "late"),
    ("set_timing_derate -early 0.95\nset_timing_derate -late 1.05 [get_cells u1]\n", "late"),
    ("set_timing_derate -early 0.95\nset_timing_derate -late 1,05\n", "not a number"),
    ("set_timing_derate -early 0.95\nset_timing_derate 1.05\n", "-early and -late"),
    ("set_timing_derate -early 0.95\nset_timing_derate -slow 1.05\n", "unknown option"),
])
def test_derate_refuses_incomplete_constraints(sdc, message):
    with pytest.raises(FlowReportError, match=message):
        derate_pct(sdc)


# Routing

def test_route_violations_known_answer():
    assert route_violations(metrics("flow_route.json"), case("flow_route_drc.rpt")) == 2
    clean = dict(metrics("flow_route.json"), **{"detailedroute__route__drc_errors": 0})
    assert route_violations(clean, "") == 0


def test_route_violations_refuse_a_mismatch_or_gap():
    with pytest.raises(FlowReportError, match="lists 0"):
        route_violations(metrics("flow_route.json"), "")
    garbled = {"detailedroute__route__drc_errors__iter:0": 146}
    with pytest.raises(FlowReportError, match="no detailedroute__route__drc_errors"):
        route_violations(garbled, "")
    with pytest.raises(FlowReportError, match="not a number"):
        route_violations({"detailedroute__route__drc_errors": "2"}, case("flow_route_drc.rpt"))


# Size and power

def test_design_size():
    assert design_size(metrics("flow_final_report.json")) == (pytest.approx(8292.83), 475, 62)
    with pytest.raises(FlowReportError, match="die__area"):
        design_size({"finish__design__instance__count__stdcell": 475})


def test_power_by_corner():
    powers = power_by_corner(case("flow_finish_power.rpt"))
    assert powers["slow"] == pytest.approx(4.26e-4)
    assert powers["fast"] == pytest.approx(6.17e-4)


def test_power_refuses_a_lost_corner_or_a_bad_total():
    text = case("flow_finish_power.rpt")
    with pytest.raises(FlowReportError, match="fast"):
        power_by_corner(text.split("Corner: fast")[0])
    with pytest.raises(FlowReportError, match="do not add up"):
        power_by_corner(text.replace("4.26e-04 100.0%", "8.52e-04 100.0%"))
    with pytest.raises(FlowReportError, match="no report_power"):
        power_by_corner(text.replace("finish report_power", "finish report_area"))


# A whole run folder

def run_folder(root):
    stage = Path("sky130hd", "fairtap_ctrl", "base")
    files = {
        Path("reports") / stage / "6_finish_corners.rpt": case("flow_corners.rpt"),
        Path("reports") / stage / "6_finish.rpt": case("flow_finish_power.rpt"),
        Path("reports") / stage / "5_route_drc.rpt": case("flow_route_drc.rpt"),
        Path("results") / stage / "6_1_fill.sdc": case("flow_final.sdc"),
        Path("logs") / stage / "6_report.json": case("flow_final_report.json"),
        Path("logs") / stage / "5_2_route.json": case("flow_route.json"),
    }
    for path, text in files.items():
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(text)
    return root / Path("reports") / stage / "6_finish_corners.rpt"


def test_flow_figures(tmp_path):
    run_folder(tmp_path)
    figures = flow_figures(tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(0.3388)
    assert figures["hold_slack_ns"] == pytest.approx(0.1267)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["route_violations"] == 2
    assert figures["power_fast_mw"] == pytest.approx(0.617)


def test_flow_figures_fail_without_a_report(tmp_path):
    run_folder(tmp_path).unlink()
    with pytest.raises(FlowReportError, match="cannot read"):
        flow_figures(tmp_path)


def test_flow_figures_fail_on_garbled_metrics(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "logs/sky130hd/fairtap_ctrl/base/6_report.json").write_text('{"finish__timing__setup__ws": ')
    with pytest.raises(FlowReportError, match="not JSON"):
        flow_figures(tmp_path)
