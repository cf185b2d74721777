"""Schematic against extracted figures"""

import csv
import sys

CORNERS = ["typical", "slow", "fast", "fs"]

# Rows that the track-and-hold moves, with their unit and number format
ROWS = [
    ("sndr", "SNDR", "dB", "{:.2f}"),
    ("tha_sfdr", "Track-and-hold SFDR", "dB", "{:.2f}"),
    ("follower_gain", "Follower gain", "", "{:.3f}"),
    ("follower_loop_gain", "Loop gain of the cross-coupling", "", "{:.3f}"),
    ("well_bias_error", "n-well to output difference", "mV", "{:.2f}"),
    ("mcs_headroom", "Current source Vsd - Vdsat", "mV", "{:.1f}"),
    ("ext_headroom", "Extra device Vsd - Vdsat", "mV", "{:.1f}"),
    ("latch_edge_settling", "Held output movement after the latch edge", "mV", "{:.2f}"),
    ("code_error", "Distance of a wrongly coded sample from its threshold", "mV", "{:.2f}"),
    ("decision_margin", "Last comparator decision before trk rises", "ns", "{:.2f}"),
    ("power", "Total power", "mW", "{:.2f}"),
    ("follower_startup", "Start-up", "ns", "{:.0f}"),
    ("startup_well_error", "n-well to output difference after start-up", "mV", "{:.2f}"),
]


class CompareError(Exception):
    pass


def read_values(path):
    """Figures of a signoff values.csv, keyed by row and corner, mismatch samples left out."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if "sample" in record["where"] or record["value"] == "":
                continue
            values[(record["row"], record["where"])] = float(record["value"])
    if not values:
        raise CompareError(f"{path}: no figures")
    return values


def cell(schematic, extracted, key, form):
    if key not in schematic and key not in extracted:
        return ""
    if key not in schematic or key not in extracted:
        raise CompareError(f"row {key[0]} at {key[1]} is in one run only")
    before, after = schematic[key], extracted[key]
    sign = "+" if after >= before else "-"
    return f"{form.format(before)} to {form.format(after)} ({sign}{form.format(abs(after - before))})"


def table(schematic, extracted):
    lines = []
    for row, about, unit, form in ROWS:
        label = f"{about} ({unit})" if unit else about
        cells = [cell(schematic, extracted, (row, corner), form) for corner in CORNERS]
        if not any(cells):
            raise CompareError(f"row {row} is in neither run")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m squall.compare SCHEMATIC_VALUES_CSV EXTRACTED_VALUES_CSV", file=sys.stderr)
        return 2
    try:
        lines = table(read_values(argv[1]), read_values(argv[2]))
    except (CompareError, OSError, ValueError, KeyError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print("| Row | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
