"""Datasheet table of the specification rows"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["typical", "slow", "fast", "fs"]

# what each bench simulates, for the source column
SOURCES = {
    "model": "model against transistors, extracted track-and-hold",
    "encoder": "RTL in Icarus",
    "encoder_flow": "routed netlist, OpenROAD",
}
EXTRACTED = "transistors, extracted track-and-hold"
MODEL_ROWS = {"dnl", "inl", "ladder_dnl", "ladder_inl"}


class RowsError(RuntimeError):
    """A configuration or a values file that cannot be tabled."""


def read_specs(path):
    """The [[spec]] rows of a configuration and the files it includes, in order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RowsError(f"{path}: {error}") from None
    specs = []
    if "include" in data:
        specs += read_specs(Path(data["include"]))
    return specs + data.get("spec", [])


def read_values(path):
    """Values of each row at each place, as signoff wrote them."""
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"{path}: no such file")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RowsError(f"{path}: no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise RowsError(f"{path}: row {record['row']} has the value {record['value']!r}") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def worst(spec, found):
    """The value that comes nearest to failing the row, or beyond it."""
    if "max" in spec and "min" not in spec:
        return max(found)
    if "min" in spec and "max" not in spec:
        return min(found)
    middle = (spec["min"] + spec["max"]) / 2
    return max(found, key=lambda value: abs(value - middle))


def by_corner(spec, places):
    """The worst value at each corner, over its mismatch samples where there are any."""
    corners = {}
    for where, value in places:
        corner = re.split(r"[ ,]", where, maxsplit=1)[0]
        corners.setdefault(corner, []).append(value)
    return {corner: worst(spec, found) for corner, found in corners.items()}


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}{unit}" if spec["min"] != spec["max"] else f"exactly {spec['min']:g}{unit}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}{unit}"
    else:
        text = f"at most {spec['max']:g}{unit}"
    return text + (", stretch" if spec.get("stretch") else "")


def number(value):
    if not math.isfinite(value):
        return str(value)
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def source(spec):
    bench = spec["figure"].split(".", 1)[0]
    if spec["name"] in MODEL_ROWS:
        return "model fed with transistor trip points"
    return SOURCES.get(bench, EXTRACTED)


def table(specs, values, run):
    header = ["Row", "Condition", "Limit", *CORNERS, "Source"]
    rows = []
    for spec in specs:
        if spec["name"] not in values:
            raise RowsError(f"no value of row {spec['name']}")
        corners = by_corner(spec, values[spec["name"]])
        condition = spec.get("about", "")
        if "samples" in spec:
            condition += f", {spec['samples']} samples" + (f", {spec['statistic']}" if "statistic" in spec else ", worst")
        rows.append([spec["name"], condition, limit_text(spec), *(number(corners[c]) if c in corners else "" for c in CORNERS),
                     source(spec)])
    widths = [max(len(line[k]) for line in [header, *rows]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [".. Written by python3 -m squall.rows from the values of " + run + ". Do not edit.", "",
             f"The values below come from {run}.", "", rule,
             "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in rows]
    return "\n".join(lines + [rule, ""])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 4 or len(argv) % 2:
        print("usage: python3 -m squall.rows OUTPUT.rst RUN CONFIG.toml VALUES.csv [CONFIG.toml VALUES.csv ...]",
              file=sys.stderr)
        return 2
    output, run = Path(argv[0]), argv[1]
    try:
        specs, values = [], {}
        for config, path in zip(argv[2::2], argv[3::2]):
            found = read_values(path)
            for spec in read_specs(config):
                name = spec["name"] if Path(config).stem == "squall" else f"{Path(config).stem}:{spec['name']}"
                specs.append(dict(spec, name=name))
                if spec["name"] in found:
                    values[name] = found[spec["name"]]
        text = table(specs, values, run)
    except RowsError as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"wrote {len(specs)} rows to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
