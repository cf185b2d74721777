"""Sweep of the trk fall time and the dummy switch width"""

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .waves import MeasurementError, need, read_figures

CORNER = "slow"
DRIVER_WIDTHS = (5, 10, 20)
DUMMY_WIDTHS = (16, 20, 24)
NOMINAL = (10, 20)
COPIED = ("cells", "benches", "signoff", "squall", "Makefile")
RUNS = Path("build/sweep-trk")
OUTPUT = Path("doc/sweep_trk.rst")
DIFFUSION_UM = 0.29


class SweepError(RuntimeError):
    """A sweep case that could not be built or run."""


def resize(text, name, width, fingers):
    """Give one device a new width, with drain and source areas and perimeters to match.

    With several fingers the drains are the inner strips between pairs of fingers and the sources the rest.
    """
    finger = width / fingers
    strip_area = DIFFUSION_UM * finger
    strip_perimeter = 2 * (finger + DIFFUSION_UM)
    drains = fingers // 2 if fingers > 1 else 1
    sources = fingers - drains + 1 if fingers > 1 else 1
    sizes = {"w": width, "ad": drains * strip_area, "pd": drains * strip_perimeter,
             "as": sources * strip_area, "ps": sources * strip_perimeter}
    pattern = re.compile(rf"^({re.escape(name)}\s.*)$", re.MULTILINE)
    match = pattern.search(text)
    if not match:
        raise SweepError(f"no device {name}")
    line = match.group(1)
    for key, value in sizes.items():
        line, count = re.subn(rf"\b{key}=[0-9.]+", f"{key}={value:.4g}", line)
        if count != 1:
            raise SweepError(f"{name} has {count} '{key}=' entries")
    return text[:match.start(1)] + line + text[match.end(1):]


def copy_project(root, folder, items=COPIED):
    """Copy the project's sources into a fresh run folder."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in items:
        source = root / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / name)


def build_case(root, driver, dummy):
    folder = RUNS / f"driver{driver}_dummy{dummy}"
    copy_project(root, folder)
    clkgen = folder / "cells/clkgen.sp"
    clkgen.write_text(resize(clkgen.read_text(), "xtrk_drv_n", driver, 1))
    tha = folder / "cells/tha.sp"
    text = tha.read_text()
    for name in ("Xdmp", "Xdmn"):
        fingers = re.search(rf"^{name}\s.*\bnf=([0-9]+)", text, flags=re.MULTILINE)
        if not fingers:
            raise SweepError(f"{name} gives no finger count")
        text = resize(text, name, dummy, int(fingers.group(1)))
    tha.write_text(text)
    return folder


def run_case(root, driver, dummy):
    folder = build_case(root, driver, dummy)
    print(f"running trk driver {driver} um, dummy {dummy} um", flush=True)
    # The dummy width is changed in the schematic, so the drawn track-and-hold is left out
    result = subprocess.run(["signoff", "sim", "signoff/squall.toml", "tha", "clkgen", "--corner", CORNER,
                             "--out", "build/out", "-j", "2", "--schematic"], cwd=folder, capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"driver {driver}, dummy {dummy}: signoff sim exited with {result.returncode}; see {folder}/sim.log")
    runs = folder / "build/out/spec"
    tha = {**read_figures(runs / "tha" / CORNER / "run.log"), **read_figures(runs / "tha" / CORNER / "post.log")}
    clkgen = read_figures(runs / "clkgen" / CORNER / "run.log")
    return {"driver": driver, "dummy": dummy, "trk_fall_ps": need(clkgen, "trk_fall_ps"),
            "dummy_skew_ps": need(clkgen, "dummy_skew_ps"), "pedestal_mv": need(tha, "pedestal_mv"),
            "pedestal_diff_mv": need(tha, "pedestal_diff_mv"), "sfdr_db": need(tha, "sfdr_db")}


def render(results):
    lines = ["trk fall time and dummy width", "=============================", "",
             "The sampling switch of the track-and-hold is 40 um wide and its dummy is driven by trk_b. This sweep "
             "changes the width of the NMOS that pulls trk down in the clock generator (which sets trk's fall time) "
             "and the width of both dummy switches, and runs the ``tha`` and ``clkgen`` benches at the slow corner "
             "(ss, 1.71 V, -40 C) on the schematic. Every other device is as drawn in ``cells/``. The nominal case "
             f"is a {NOMINAL[0]} um driver with {NOMINAL[1]} um dummies. The track-and-hold SFDR limit is 40 dB.", "",
             "This file is written by ``make sweep-trk`` (``squall/sweep_trk.py``). Do not edit it by hand.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - trk driver (um)", "     - dummy (um)", "     - trk fall, 90 to 10 % (ps)",
             "     - dummy skew (ps)", "     - pedestal, one half (mV)", "     - pedestal, differential (mV)",
             "     - SFDR (dB)"]
    for case in results:
        mark = " (nominal)" if (case["driver"], case["dummy"]) == NOMINAL else ""
        sfdr = f"{case['sfdr_db']:.1f}" + ("" if case["sfdr_db"] >= 40 else ", below 40 dB")
        lines += [f"   * - {case['driver']}{mark}", f"     - {case['dummy']}", f"     - {case['trk_fall_ps']:.1f}",
                  f"     - {case['dummy_skew_ps']:.1f}", f"     - {case['pedestal_mv']:.2f}",
                  f"     - {case['pedestal_diff_mv']:.2f}", f"     - {sfdr}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    workers = int(argv[0]) if argv else 4
    root = Path.cwd()
    cases = [(driver, dummy) for driver in DRIVER_WIDTHS for dummy in DUMMY_WIDTHS]
    try:
        with ThreadPoolExecutor(max_workers=max(1, workers // 2)) as pool:
            results = list(pool.map(lambda case: run_case(root, *case), cases))
    except (SweepError, MeasurementError) as error:
        print(f"sweep-trk: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text(render(results))
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
