"""Encoder bench and reset test in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ("rtl/encoder.sv",)
# bench, top module, figure that it prints
BENCHES = (
    ("benches/encoder_tb.sv", "encoder_tb", "failures"),
    ("benches/encoder_reset_tb.sv", "encoder_reset_tb", "unknown_outputs"),
)
FIGURE_LINE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")


class BenchError(RuntimeError):
    """A bench that did not run to its figure."""


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/encoder_bench")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def read_figure(text, name):
    """The integer printed once as 'name = N' in a bench's output."""
    values = [match["value"] for match in map(FIGURE_LINE.match, text.splitlines()) if match and match["name"] == name]
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name}' is not a count: {values[0]}")
    return int(values[0])


def run(command, log):
    """Run a tool, keep its output in log, and stop on a non-zero exit."""
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}; see {log}")
    return result.stdout


def run_bench(folder, bench, top, figure):
    """Compile and simulate one bench, and return its figure."""
    image = folder / f"{top}.vvp"
    print(f"compiling {bench}", flush=True)
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), bench, *SOURCES], folder / f"{top}.compile.log")
    print(f"simulating {top}", flush=True)
    output = run(["vvp", "-n", str(image)], folder / f"{top}.log")

    # pass on the bench's own report, less its figure
    for line in output.splitlines():
        if not FIGURE_LINE.match(line):
            print(f"  {line}", flush=True)
    return read_figure(output, figure)


def main():
    folder = run_folder()
    figures = {}
    try:
        for bench, top, figure in BENCHES:
            figures[figure] = run_bench(folder, bench, top, figure)
    except (BenchError, OSError) as problem:
        print(f"encoder bench: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
