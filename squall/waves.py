"""Reading ngspice output."""

import math
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class MeasurementError(RuntimeError):
    """Raised when a result cannot be read or computed."""


def read_wrdata(path, names):
    """Return (time, {name: values}) from a wrdata file of the given vectors.

    ngspice writes either one time column per vector or, with wr_singlescale,
    one time column in all; a header line appears with wr_vecnames.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows or number > 1:
                raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:60]!r}")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasurementError(f"{path}: rows of unequal length {sorted(widths)}")
    data = np.array(rows)
    count = len(names)
    if data.shape[1] == 2 * count:
        time = data[:, 0]
        if not all(np.array_equal(time, data[:, 2 * k]) for k in range(count)):
            raise MeasurementError(f"{path}: time columns differ")
        values = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    elif data.shape[1] == count + 1:
        time = data[:, 0]
        values = {name: data[:, k + 1] for k, name in enumerate(names)}
    else:
        raise MeasurementError(f"{path}: {data.shape[1]} columns for {count} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, values


def read_figures(path):
    """Return the 'name = number' lines of a log as a dictionary (the last of each name)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                figures[match.group(1)] = value
    return figures


def need(figures, name):
    """Return a figure that must be present."""
    if name not in figures:
        raise MeasurementError(f"the deck printed no {name}")
    return figures[name]


def sample_at(time, values, instants):
    """Interpolate a waveform at the given instants, all of which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasurementError("no instants to sample at")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError(
            f"instants {instants.min():.4g} to {instants.max():.4g} s lie outside the record "
            f"{time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, values)
