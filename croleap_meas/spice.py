import re

import numpy as np

from .errors import MeasurementError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def figures(text):
    """Every 'name = number' line of an ngspice log; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figure(found, name):
    if name not in found:
        raise MeasurementError(f"figure {name} is missing from the simulation log")
    value = found[name]
    if not np.isfinite(value):
        raise MeasurementError(f"figure {name} is not a finite number ({value})")
    return value


def read_table(path, columns):
    """A wrdata file written with wr_singlescale and wr_vecnames: one scale column, then the vectors.

    Complex vectors take two columns (real, imaginary); name them twice in columns, e.g.
    ["frequency", "out", "out"], and join them with complex_column.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasurementError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise MeasurementError(f"{path} has {data.shape[1] if data.ndim == 2 else '?'} columns, expected {len(columns)}")
    if len(header) != len(columns):
        raise MeasurementError(f"{path} header {header} does not match the expected columns {columns}")
    return data


def complex_column(data, index):
    return data[:, index] + 1j * data[:, index + 1]
