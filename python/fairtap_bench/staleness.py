"""How far the committed typical parameter file lies from parameters measured afresh."""

import numpy as np

from .closedloop import load_params
from .ngspice import ROOT, BenchError

COMMITTED = ROOT / "tests" / "cases" / "model_typical.params"
BANDS = (0, 1, 2, 3)


def _scalar(params, name, label):
    if name not in params:
        raise BenchError(f"{label} parameters have no {name}")
    value = params[name]
    if isinstance(value, list) or not np.isfinite(value):
        raise BenchError(f"{label} {name} is not one finite number")
    return float(value)


def _table(params, name, label, size=None):
    if name not in params:
        raise BenchError(f"{label} parameters have no {name}")
    values = np.atleast_1d(np.asarray(params[name], dtype=float))
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError(f"{label} {name} is not a table of finite numbers")
    if size is not None and values.size != size:
        raise BenchError(f"{label} {name} has {values.size} values against {size} grid points")
    return values


def drift(committed, fresh):
    """Window ends and guard in mV, and line delays in %, of committed parameters against fresh ones.

    Both are dicts as load_params reads them. The committed tables are read at the fresh grid's
    points, each on its own grid, and a point beyond the committed grid takes the table's end
    value. Every band and edge of the fresh file must be in the committed one. Returns the worst
    of each figure, and where the worst delay lies as (edge, band, volts).
    """
    window = {}
    for label, params in (("committed", committed), ("fresh", fresh)):
        window[label] = {name: _scalar(params, name, label) for name in ("vlo", "vguard", "vhi")}
    ends = [abs(window["committed"][name] - window["fresh"][name]) for name in ("vlo", "vhi")]
    guards = [window[label]["vguard"] - window[label]["vlo"] for label in ("committed", "fresh")]

    grids = {label: _table(params, "grid", label) for label, params in (("committed", committed), ("fresh", fresh))}
    if np.any(np.diff(grids["committed"]) <= 0) or np.any(np.diff(grids["fresh"]) <= 0):
        raise BenchError("a parameter grid does not rise")
    worst, where = -1.0, None
    bands = [band for band in BANDS if f"line_rise_b{band}" in fresh or f"line_fall_b{band}" in fresh]
    if not bands:
        raise BenchError("fresh parameters hold no line table")
    for band in bands:
        for edge in ("rise", "fall"):
            name = f"line_{edge}_b{band}"
            measured = _table(fresh, name, "fresh", grids["fresh"].size)
            kept = _table(committed, name, "committed", grids["committed"].size)
            if np.any(measured <= 0):
                raise BenchError(f"fresh {name} holds a delay that is not positive")
            read = np.interp(grids["fresh"], grids["committed"], kept)
            share = np.abs(read - measured) / measured * 100
            point = int(np.argmax(share))
            if share[point] > worst:
                worst, where = float(share[point]), (edge, band, float(grids["fresh"][point]))
    return dict(window_mv=max(ends) * 1e3, guard_mv=abs(guards[0] - guards[1]) * 1e3, delay_pct=worst,
                delay_at=where)


def file_drift(committed_path, fresh_path):
    """drift() of two parameter files; an unreadable or incomplete file raises."""
    return drift(load_params(committed_path), load_params(fresh_path))
