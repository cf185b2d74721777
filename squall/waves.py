"""Reading ngspice output."""

import math
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(.*)$")
# .meas prints its window after the value, as in "power_w = 5.9e-03 from= 1.2e-08 to= 3.4e-07"
MEASURE_TAIL = re.compile(r"^(\s+[A-Za-z_]+=\s*\S+)*\s*$")


class MeasurementError(RuntimeError):
    """Raised when a result cannot be read or computed."""


class Garbled:
    """A figure line whose value is no finite number."""

    def __init__(self, text):
        self.text = text

    def __repr__(self):
        return f"Garbled({self.text!r})"


def read_header(path, line):
    """Vector names of a wr_vecnames header line, lowercased as ngspice writes them."""
    names = line.lower().split()
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: the header does not start with time: {line[:60]!r}")
    return names


def expected_header(names, columns):
    """The header that ngspice writes for these vectors, with one time column or one per vector."""
    names = [name.lower() for name in names]
    if columns == len(names) + 1:
        return ["time", *names]
    return [word for name in names for word in ("time", name)]


def read_wrdata(path, names, header=False):
    """Return (time, {name: values}) from a wrdata file of the given vectors.

    names are the vectors as written on the wrdata line, for example
    v(xdut.outp). ngspice writes either one time column per vector or, with
    wr_singlescale, one time column in all. A wr_vecnames header, which
    header=True requires, must name exactly these vectors in this order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    found = None
    if lines and not re.match(r"^\s*[-+0-9.]", lines[0]):
        found = read_header(path, lines.pop(0))
    if header and found is None:
        raise MeasurementError(f"{path}: no vector names in the first line (set wr_vecnames)")

    if len(lines) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    try:
        data = np.loadtxt(lines, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[0] != len(lines):
        widths = set()
        for number, line in enumerate(lines, 2 if found else 1):
            try:
                widths.add(len([float(field) for field in line.split()]))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        raise MeasurementError(f"{path}: rows of unequal length {sorted(widths)}")
    count = len(names)
    if data.shape[1] not in (2 * count, count + 1) or count == 0:
        raise MeasurementError(f"{path}: {data.shape[1]} columns for {count} vectors")
    if found is not None:
        wanted = expected_header(names, data.shape[1])
        if found != wanted:
            raise MeasurementError(f"{path}: the columns are {' '.join(found)}, not {' '.join(wanted)}")

    time = data[:, 0]
    if data.shape[1] == 2 * count and count > 1:
        if not all(np.array_equal(time, data[:, 2 * k]) for k in range(count)):
            raise MeasurementError(f"{path}: time columns differ")
        values = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    else:
        values = {name: data[:, k + 1] for k, name in enumerate(names)}
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, values


def parse_figure(line):
    """(name, value) of a 'name = number' line, with Garbled for a value that is no finite number."""
    match = FIGURE.match(line)
    if not match:
        return None
    name, text, tail = match.groups()
    if not MEASURE_TAIL.match(tail):
        return name, Garbled((text + tail).strip())
    try:
        value = float(text)
    except ValueError:
        return name, Garbled(text)
    if not math.isfinite(value):
        return name, Garbled(text)
    return name, value


def read_figures(path):
    """Return the 'name = number' lines of a log as a dictionary (the last of each name).

    A name printed even once with a value that is no finite number stays
    Garbled, so that need() refuses it whatever else was printed under it.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        figure = parse_figure(line)
        if figure is None:
            continue
        name, value = figure
        if not isinstance(figures.get(name), Garbled):
            figures[name] = value
    return figures


def need(figures, name):
    """Return a figure that must be present and a number."""
    if name not in figures:
        raise MeasurementError(f"the deck printed no {name}")
    value = figures[name]
    if isinstance(value, Garbled):
        raise MeasurementError(f"the deck printed {name} = {value.text}, which is no number")
    return value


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
