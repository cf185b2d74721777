"""Crossed-corner runs and their table"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/crossed.toml"
BENCHES = ("follower", "tha", "ladder", "clkgen")
CORNERS = (
    ("ss_hot", "ss, 1.71 V, 85 C, res and cap high"),
    ("ff_low_hot", "ff, 1.71 V, 85 C, res and cap low"),
    ("ff_cold", "ff, 1.89 V, -40 C, res and cap low"),
    ("ss_rc_low", "ss, 1.71 V, -40 C, res and cap low"),
    ("ff_rc_high", "ff, 1.89 V, 85 C, res and cap high"),
    ("sf", "sf, 1.8 V, 27 C"),
    ("fs", "fs, 1.8 V, 27 C"),
)
OUTPUT = Path("doc/crossed_corners.rst")
RUNS = Path("build/crossed")
ROW_LINE = re.compile(r"^\| (?P<about>.+?) \| (?P<limit>[^|]+) \| (?P<worst>[^|]*) \| (?P<unit>[^|]*) \| "
                      r"(?P<where>[^|]*) \| [^|]* \| [^|]* \| (?P<status>[^|]+) \|$")


class CrossedError(RuntimeError):
    """A crossed-corner run that gave no table."""


def command(corner, jobs):
    return ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--out", str(RUNS / corner), "-j", str(jobs)]


def run_corner(corner, jobs):
    """Run every bench at one corner and return signoff's row table of that corner."""
    print(f"running {', '.join(BENCHES)} at {corner}", flush=True)
    result = subprocess.run(command(corner, jobs), capture_output=True, text=True)
    (RUNS / f"{corner}.log").write_text(result.stdout + result.stderr)
    # signoff sim exits with 1 when a row is missed, so every bench must also have printed its figures
    printed = [line.split(":")[0] for line in result.stdout.splitlines() if ": " in line and "=" in line]
    missing = [bench for bench in BENCHES if f"{bench} {corner}" not in printed]
    if result.returncode not in (0, 1) or missing:
        raise CrossedError(f"{corner}: signoff sim exited with {result.returncode}, with no figures from "
                           f"{', '.join(missing) or 'no bench missing'}; see {RUNS / corner}.log")
    return read_corner(corner)


def read_corner(corner):
    table = RUNS / corner / "spec" / "table.md"
    if not table.is_file():
        raise CrossedError(f"{corner}: no table at {table}")
    rows = read_table(table.read_text())
    print(f"{corner}: {sum('missed' in row['status'] for row in rows.values())} of {len(rows)} rows missed", flush=True)
    return rows


def read_table(text):
    """Rows of a signoff table.md, keyed by their description."""
    rows = {}
    for line in text.splitlines()[2:]:
        match = ROW_LINE.match(line.strip())
        if not match:
            raise CrossedError(f"unreadable row in a signoff table: {line[:80]!r}")
        rows[match["about"]] = {key: match[key].strip() for key in ("limit", "worst", "unit", "status")}
    if not rows:
        raise CrossedError("a signoff table with no rows")
    return rows


def cell(entry):
    if entry is None:
        return "not run"
    value = f"{entry['worst']} {entry['unit']}".strip()
    return value if entry["status"].startswith("met") else f"**{value}, {entry['status']}**"


def render(results, invocation):
    abouts = []
    for rows in results.values():
        abouts += [about for about in rows if about not in abouts]
    lines = ["Crossed corners", "===============", "",
             "These figures come from the track-and-hold extracted from its layout and the other blocks' "
             "schematics, at the crossings of process, supply, temperature and passive "
             "corners that the sign-off corners (typical, slow and fast) leave out. Each block's shortest bench "
             f"({', '.join(BENCHES)}) runs once at each crossing, and every project and specification row that "
             "those benches print is judged by ``signoff sim``. A missed row is shown in bold.", "",
             f"This file is written by ``{invocation}`` (``squall/crossed.py``), which runs "
             f"``{' '.join(command('CORNER', 'N'))}`` for each crossing. Do not edit it by hand.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Crossing"]
    lines += [f"     - {name}" for name in results]
    lines += ["   * - Corner"] + [f"     - {dict(CORNERS)[name]}" for name in results]
    for about in abouts:
        limit = next(rows[about]["limit"] for rows in results.values() if about in rows)
        lines.append(f"   * - {about} ({limit})")
        lines += [f"     - {cell(rows.get(about))}" for rows in results.values()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    numbers = [word for word in argv if word.isdigit()]
    cores = int(numbers[0]) if numbers else os.cpu_count() or 2
    jobs = min(len(BENCHES), max(1, cores // 2))
    RUNS.mkdir(parents=True, exist_ok=True)
    names = [name for name, _ in CORNERS]
    try:
        if "--table" in argv:
            tables = [read_corner(name) for name in names]
        else:
            with ThreadPoolExecutor(max_workers=max(1, cores // jobs)) as pool:
                tables = list(pool.map(lambda corner: run_corner(corner, jobs), names))
    except CrossedError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1
    results = dict(zip(names, tables))
    OUTPUT.write_text(render(results, "make crossed"))
    print(f"wrote {OUTPUT}")
    missed = sum("missed" in row["status"] for rows in results.values() for row in rows.values())
    print(f"{missed} rows missed at the crossed corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
