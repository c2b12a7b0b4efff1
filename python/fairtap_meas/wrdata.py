"""Reader for ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np

from .inputs import MeasurementError


def read_wrdata(path, names):
    """Read the named vectors from a wrdata file written with wr_singlescale and wr_vecnames, as (time, {name: array})."""
    if isinstance(names, (str, bytes)):
        raise MeasurementError(f"names must be a list of vector names, got the string {names!r}")
    names = list(names)

    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror or error})") from None
    lines = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # Header
    header = [field.lower() for field in lines[0][1].split()]
    if not header or header[0] != "time":
        raise MeasurementError(
            f"{path}: header must start with 'time' (set wr_singlescale and wr_vecnames), "
            f"got {lines[0][1].strip()[:60]!r}"
        )
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: repeated vector name in header {header}")
    columns = {}
    for name in names:
        key = str(name).lower()
        if key not in header:
            raise MeasurementError(f"{path}: no vector {name!r} (header has {header[1:]})")
        columns[name] = header.index(key)

    # Rows
    numbers = [number for number, _ in lines[1:]]
    rows = [line.split() for _, line in lines[1:]]
    for number, fields in zip(numbers, rows):
        if len(fields) != len(header):
            raise MeasurementError(f"{path}, line {number}: {len(fields)} fields, header has {len(header)}")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, need at least 2")

    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        for number, fields in zip(numbers, rows):
            try:
                values = [float(field) for field in fields]
            except ValueError:
                values = [math.nan]
            if not all(math.isfinite(value) for value in values):
                raise MeasurementError(f"{path}, line {number}: non-numeric, nan or inf field in {' '.join(fields)!r}")
        raise MeasurementError(f"{path}: data rows are not plain numbers")

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(f"{path}, line {numbers[row]}: time does not increase")

    return time, {name: data[:, column].copy() for name, column in columns.items()}
