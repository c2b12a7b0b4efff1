"""Slack, derate, routing violations, size and power of the controller's flow run."""

import argparse
import json
import math
import re
import shlex
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Rounding of the corner report's four decimals against the metric's full value
METRIC_TOLERANCE_NS = 0.001

# worst_slack gives 1e30 where nothing is constrained
LARGEST_SLACK_NS = 1e3


class FlowReportError(Exception):
    """A flow report is missing, incomplete or not in the expected form."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: {text} is not finite")
    return value


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def _metrics(path):
    try:
        metrics = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no metrics by name")
    return metrics


def _metric(metrics, key, source):
    if key not in metrics:
        raise FlowReportError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{source}: {key} is {value!r}, not a number")
    return _number(str(value), f"{source}: {key}")


# Slack

CORNER_LINE = re.compile(r"(\S+) (setup|hold) worst slack (\S+)")


def corner_slacks(text):
    """Each corner's worst setup and hold slack in ns, keyed (corner, check)."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise FlowReportError(f"corner slack report: unexpected line '{line.strip()}'")
        corner, check, value = match.groups()
        if (corner, check) in slacks:
            raise FlowReportError(f"corner slack report: {corner} {check} given twice")
        slack = _number(value, f"corner slack report: {corner} {check}")
        if abs(slack) >= LARGEST_SLACK_NS:
            raise FlowReportError(f"corner slack report: {corner} {check} slack {value} ns, so no path is constrained")
        slacks[corner, check] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowReportError(f"corner slack report has no {', '.join(missing)} slack")
    return slacks


def worst_slacks(slacks, metrics=None):
    """Worst setup and hold slack over the slow and fast corners.

    With the final report's metrics given, each must agree with the flow's own worst slack."""
    worst = {check: min(slacks[corner, check] for corner in CORNERS) for check in CHECKS}
    if metrics is not None:
        for check in CHECKS:
            flow_value = _metric(metrics, f"finish__timing__{check}__ws", "final report metrics")
            if abs(flow_value - worst[check]) > METRIC_TOLERANCE_NS:
                raise FlowReportError(f"worst {check} slack {worst[check]:.4f} ns over the corners, "
                                      f"but the final report's metric reads {flow_value:.4f} ns")
    return worst["setup"], worst["hold"]


# Derate

DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-data", "-clock", "-rise", "-fall"}


def derate_pct(sdc_text):
    """Least timing derate in percent of the design-wide set_timing_derate lines.

    Cell and net delays must each be derated early and late."""
    margins = {}
    for number, line in enumerate(sdc_text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] != "set_timing_derate":
            continue
        try:
            words = shlex.split(line.split("#", 1)[0])
        except ValueError:
            raise FlowReportError(f"constraints line {number}: cannot split '{line.strip()}'") from None
        flags = {word for word in words[1:] if word.startswith("-")}
        unknown = flags - DERATE_FLAGS
        if unknown:
            raise FlowReportError(f"constraints line {number}: unknown option {sorted(unknown)[0]}")
        values = [word for word in words[1:] if not word.startswith("-")]
        if not values:
            raise FlowReportError(f"constraints line {number}: set_timing_derate without a factor")
        if len(values) > 1:
            # a derate on named cells or instances is not design-wide
            continue
        factor = _number(values[0], f"constraints line {number}")
        if "-clock" in flags and "-data" not in flags:
            continue
        if ("-early" in flags) == ("-late" in flags):
            raise FlowReportError(f"constraints line {number}: set_timing_derate needs one of -early and -late")
        if "-early" in flags:
            edge, margin = "early", (1.0 - factor) * 100.0
        else:
            edge, margin = "late", (factor - 1.0) * 100.0
        kinds = flags & {"-cell_delay", "-net_delay"}
        if not flags & {"-cell_delay", "-net_delay", "-cell_check"}:
            kinds = {"-cell_delay", "-net_delay"}
        for kind in kinds:
            key = (edge, kind[1:])
            margins[key] = min(margins.get(key, margin), margin)
    needed = [(edge, kind) for edge in ("early", "late") for kind in ("cell_delay", "net_delay")]
    missing = [f"{edge} {kind}" for edge, kind in needed if (edge, kind) not in margins]
    if missing:
        raise FlowReportError(f"constraints set no derate on {', '.join(missing)}")
    return min(margins[key] for key in needed)


# Routing

VIOLATION_LINE = re.compile(r"\s*violation type:")


def route_violations(metrics, drc_text):
    """Violations left by detailed routing: its metric, which must match its own report."""
    count = _metric(metrics, "detailedroute__route__drc_errors", "detailed routing metrics")
    if count != int(count) or count < 0:
        raise FlowReportError(f"detailed routing metrics: {count} violations is not a count")
    listed = sum(1 for line in drc_text.splitlines() if VIOLATION_LINE.match(line))
    if listed != count:
        raise FlowReportError(f"detailed routing counts {int(count)} violations but its report lists {listed}")
    return int(count)


# Size and power

def design_size(metrics):
    """Die area in um2, standard cells placed (taps included, fill left out) and registers."""
    source = "final report metrics"
    die = _metric(metrics, "finish__design__die__area", source)
    cells = _metric(metrics, "finish__design__instance__count__stdcell", source)
    registers = _metric(metrics, "finish__design__instance__count__class:sequential_cell", source)
    if die <= 0 or cells <= 0 or registers <= 0:
        raise FlowReportError(f"{source}: die area {die}, {cells} cells and {registers} registers")
    return die, int(cells), int(registers)


POWER_TOTAL = re.compile(r"Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%")


def power_by_corner(report_text):
    """Total power in W of each corner's table in the final report's report_power section."""
    start = report_text.find("finish report_power")
    if start < 0:
        raise FlowReportError("final report has no report_power section")
    powers = {}
    corner = None
    for line in report_text[start:].splitlines()[1:]:
        if line.startswith("====="):
            break
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
            continue
        match = POWER_TOTAL.match(line)
        if match:
            if corner is None or corner in powers:
                raise FlowReportError("final report: a power total without its own corner")
            internal, switching, leakage, total = (_number(value, f"final report: {corner} power")
                                                   for value in match.groups())
            if abs(internal + switching + leakage - total) > 0.02 * total:
                raise FlowReportError(f"final report: {corner} power parts do not add up to {total}")
            powers[corner] = total
    missing = [corner for corner in CORNERS if corner not in powers]
    if missing:
        raise FlowReportError(f"final report has no power total for {', '.join(missing)}")
    return powers


# The run

def flow_figures(work):
    """Every figure of a flow run under the work folder, or FlowReportError."""
    work = Path(work)
    stage = Path("sky130hd", "fairtap_ctrl", "base")
    reports, logs, results = (work / kind / stage for kind in ("reports", "logs", "results"))

    final_metrics = _metrics(logs / "6_report.json")
    setup, hold = worst_slacks(corner_slacks(_read(reports / "6_finish_corners.rpt")), final_metrics)
    # The final report's own session read these constraints
    derate = derate_pct(_read(results / "6_1_fill.sdc"))
    violations = route_violations(_metrics(logs / "5_2_route.json"), _read(reports / "5_route_drc.rpt"))
    die, cells, registers = design_size(final_metrics)
    power = power_by_corner(_read(reports / "6_finish.rpt"))

    return {
        "setup_slack_ns": round(setup, 4),
        "hold_slack_ns": round(hold, 4),
        "derate_pct": round(derate, 3),
        "route_violations": violations,
        "die_area_um2": round(die, 1),
        "cells": cells,
        "registers": registers,
        "power_slow_mw": round(power["slow"] * 1e3, 4),
        "power_fast_mw": round(power["fast"] * 1e3, 4),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args()
    try:
        figures = flow_figures(args.work)
    except FlowReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0

