"""Encoder through the sky130hd flow"""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

CONFIG = Path("flow/encoder/config.mk")
SDC = Path("flow/encoder/constraint.sdc")
SLACK_SCRIPT = Path("flow/encoder/slack.tcl")
DRC_SCRIPT = Path("flow/encoder/drc.tcl")
DESIGN = "encoder"
DESIGN_PATH = "sky130hd/encoder/base"
RESULTS = f"results/{DESIGN_PATH}"
FINAL_GDS = f"{RESULTS}/6_final.gds"
FINAL_LOG = f"logs/{DESIGN_PATH}/6_report.log"
ROUTE_METRICS = f"logs/{DESIGN_PATH}/5_2_route.json"
ROUTE_LOG = f"logs/{DESIGN_PATH}/5_2_route.log"
CORNERS = ("slow", "fast")
# OpenSTA's names of the checks against the late and the early edge
LATE_CHECKS = ("setup", "recovery", "output_setup")
EARLY_CHECKS = ("hold", "removal", "output_hold")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
# OpenSTA reports a slack of 1e30 where no path is constrained
UNBOUNDED_NS = 1e29
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"


class FlowError(RuntimeError):
    """A flow run or report that gives no figure."""


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/encoder_flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def read_metric(text, key, source):
    """One number from a flow's metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as problem:
        raise FlowError(f"{source} is not JSON: {problem}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {source} is not a number: {value!r}")
    return value


def read_count(text, source):
    """A whole number of at least 0."""
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{source} is not a count: {text!r}")
    return int(text)


def read_violations(text, source="the router's metrics"):
    """Violations left by the detailed router after its last iteration."""
    count = read_metric(text, "detailedroute__route__drc_errors", source)
    if count != int(count) or count < 0:
        raise FlowError(f"the violation count in {source} is not a count: {count}")
    return int(count)


def read_antenna(text, source="the router's log"):
    """Nets and pins with antenna violations, from the flow's last antenna check after routing."""
    counts = {}
    for kind, code in (("net", "ANT-0002"), ("pin", "ANT-0001")):
        found = re.findall(rf"^\[INFO {code}\] Found (\S+) {kind} violations\.$", text, re.MULTILINE)
        if not found:
            raise FlowError(f"{source} has no antenna check ({code})")
        counts[kind] = read_count(found[-1], f"the {kind} violations in {source}")
    if (counts["net"] == 0) != (counts["pin"] == 0):
        raise FlowError(f"{source} gives {counts['net']} nets but {counts['pin']} pins with antenna violations")
    return counts["net"], counts["pin"]


def config_libraries(config=CONFIG):
    """The slow and fast Liberty files that the flow configuration names, as make expands them."""
    rule = "print-libraries:\n" + "".join(f"\t@echo {corner} $({corner.upper()}_LIB_FILES)\n" for corner in CORNERS)
    result = subprocess.run(["make", "--no-print-directory", "-s", "-f", str(config), "-f", "-", "print-libraries"],
                            input=rule, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make could not read {config}: {result.stderr.strip()}")
    libraries = {}
    for line in result.stdout.splitlines():
        corner, *files = line.split()
        libraries[corner] = tuple(os.path.normpath(name) for name in files)
    for corner in CORNERS:
        if not libraries.get(corner):
            raise FlowError(f"{config} names no Liberty file for the {corner} corner")
        for name in libraries[corner]:
            if not Path(name).is_file():
                raise FlowError(f"{config} names {name} for the {corner} corner, which is not a file")
    return libraries


def read_libraries(text, command, source):
    """The Liberty files that a timing session read for each corner.

    Every line that starts with the command's first word must be the command,
    a corner and one file, so a view read with no corner is an error.
    """
    word = command.split()[0]
    pattern = re.compile(rf"^{re.escape(command)} (?P<corner>\S+) (?P<file>\S+)$")
    libraries = {}
    for line in text.splitlines():
        if line.split(maxsplit=1)[:1] != [word]:
            continue
        match = pattern.match(line)
        if not match:
            raise FlowError(f"{source} reads a Liberty file with no corner: {line!r}")
        libraries.setdefault(match["corner"], []).append(os.path.normpath(match["file"]))
    return {corner: tuple(files) for corner, files in libraries.items()}


def check_libraries(used, expected, source):
    """Stop unless each corner was timed with exactly the Liberty files that the configuration names."""
    for corner in sorted(set(used) | set(expected)):
        if sorted(used.get(corner, ())) != sorted(expected.get(corner, ())):
            raise FlowError(f"{source} timed the {corner} corner with {list(used.get(corner, ()))}, "
                            f"where the configuration names {list(expected.get(corner, ()))}")


def read_slacks(text, source="the slack session"):
    """Worst slack in ns and its endpoint for each corner and check, from the lines of slack.tcl."""
    if not re.search(r"^slack done$", text, re.MULTILINE):
        raise FlowError(f"{source} did not run to its end")
    worst = {}
    for line in text.splitlines():
        if line.split(maxsplit=1)[:1] != ["end"]:
            continue
        fields = line.split()
        if len(fields) != 5:
            raise FlowError(f"unread line in {source}: {line!r}")
        _, corner, check, pin, value = fields
        if corner not in CORNERS or check not in LATE_CHECKS + EARLY_CHECKS:
            raise FlowError(f"unknown corner or check in {source}: {line!r}")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"the slack in {source} is not a number: {line!r}") from None
        if not math.isfinite(slack) or abs(slack) >= UNBOUNDED_NS:
            raise FlowError(f"no constrained path in {source}: {line!r}")
        if (corner, check) not in worst or slack < worst[corner, check][0]:
            worst[corner, check] = (slack, pin)
    for corner in CORNERS:
        for check in LATE_CHECKS + EARLY_CHECKS:
            if (corner, check) not in worst:
                raise FlowError(f"{source} has no {check} check at the {corner} corner")
    return worst


def worst_slacks(worst):
    """Worst slack against the late edge (setup, recovery, outputs) and the early edge (hold, removal, outputs)."""
    late = min(worst[corner, check][0] for corner in CORNERS for check in LATE_CHECKS)
    early = min(worst[corner, check][0] for corner in CORNERS for check in EARLY_CHECKS)
    return late, early


def read_drc(text, source="Magic's DRC"):
    """Errors found by Magic's DRC in the whole routed layout, from the lines of drc.tcl."""
    stopped = re.search(r"^drc stopped: .*$", text, re.MULTILINE)
    if stopped:
        raise FlowError(f"{source} {stopped[0]}")
    cell = re.findall(r"^drc cell \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.MULTILINE)
    if len(cell) != 1:
        raise FlowError(f"{source} did not load one routed cell")
    left, bottom, right, top = map(int, cell[0])
    if right <= left or top <= bottom:
        raise FlowError(f"{source} loaded an empty cell")
    totals = re.findall(r"^drc_errors (.*)$", text, re.MULTILINE)
    if len(totals) != 1:
        raise FlowError(f"expected one 'drc_errors N' line in {source}, found {len(totals)}")
    total = read_count(totals[0], f"the error count of {source}")
    rules = re.findall(r"^drc rule (\S+) (.+)$", text, re.MULTILINE)
    listed = sum(read_count(count, f"a rule's count in {source}") for count, _ in rules)
    if listed != total:
        raise FlowError(f"{source} lists {listed} errors by rule but counts {total}")
    for count, rule in rules:
        print(f"  DRC {rule}: {count}", flush=True)
    return total


def read_file(folder, name):
    path = folder / name
    if not path.is_file():
        raise FlowError(f"no {name} in {folder}")
    return path.read_text()


def tool_environment(folder, **values):
    """The caller's environment with a short TMPDIR and the run folder as home."""
    (folder / "home").mkdir(exist_ok=True)
    return dict(os.environ, TMPDIR="/tmp", HOME=str(folder / "home"), **values)


def run_tool(command, log, environment=None, cwd=None):
    """Run a tool, keep its output in log, and stop on a non-zero exit."""
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=cwd,
                            stdin=subprocess.DEVNULL)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}; see {log}")
    return result.stdout


def run_flow(folder):
    """Run the stock flow to its final report, and print its progress and time."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # Keep TMPDIR short, because abc in Yosys hangs under a long one without a terminal
    environment = tool_environment(folder)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG.resolve()}", f"WORK_HOME={folder}",
               "finish"]

    print(f"running the sky130hd flow in {folder}", flush=True)
    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                print(f"  {line.strip()}", flush=True)
        returncode = process.wait()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {usage.ru_utime + usage.ru_stime:.0f} s, wall time {time.monotonic() - start:.0f} s",
          flush=True)
    if returncode != 0:
        raise FlowError(f"the flow exited with {returncode}; see {folder / 'flow.log'}")


def run_slack(folder, libraries):
    """Time the routed block at both corners with every check, and return the session's output."""
    print("timing setup, hold, recovery and removal at the slow and fast corners", flush=True)
    environment = tool_environment(folder, ENCODER_RESULTS=str(folder / RESULTS), ENCODER_SDC=str(SDC.resolve()),
                                   **{f"{corner.upper()}_LIB_FILES": " ".join(libraries[corner])
                                      for corner in CORNERS})
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(SLACK_SCRIPT.resolve())]
    return run_tool(command, folder / "slack.log", environment, folder)


def run_drc(folder):
    """Run Magic's DRC on the routed GDS, and return its output."""
    print("running Magic's DRC on the routed GDS", flush=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    gds = folder / FINAL_GDS
    if not gds.is_file():
        raise FlowError(f"no {FINAL_GDS} in {folder}")
    environment = tool_environment(folder, ENCODER_GDS=str(gds), ENCODER_TOP=DESIGN)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", f"{pdk_root}/{MAGICRC}", str(DRC_SCRIPT.resolve())]
    return run_tool(command, folder / "drc.log", environment, folder)


def main():
    folder = run_folder()
    try:
        libraries = config_libraries()
        run_flow(folder)
        check_libraries(read_libraries(read_file(folder, FINAL_LOG), "read_liberty -corner", "the final report"),
                        libraries, "the final report")

        # slack of every check at both corners
        session = run_slack(folder, libraries)
        check_libraries(read_libraries(session, "liberty", "the slack session"), libraries, "the slack session")
        worst = read_slacks(session)
        for (corner, check), (slack, pin) in sorted(worst.items()):
            print(f"  {corner} {check.replace('_', ' ')}: {slack:.4f} ns at {pin}", flush=True)
        setup, hold = worst_slacks(worst)

        # routing and antenna violations
        router = read_violations(read_file(folder, ROUTE_METRICS))
        nets, pins = read_antenna(read_file(folder, ROUTE_LOG))
        print(f"  router violations {router}, antenna violations on {nets} nets ({pins} pins)", flush=True)

        drc = read_drc(run_drc(folder))
    except (FlowError, OSError) as problem:
        print(f"encoder flow: {problem}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {router + nets}")
    print(f"drc_errors = {drc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
