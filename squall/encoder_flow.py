"""Encoder through the sky130hd flow"""

import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

CONFIG = Path("flow/encoder/config.mk")
DESIGN_PATH = "sky130hd/encoder/base"
FINAL_METRICS = f"logs/{DESIGN_PATH}/6_report.json"
FINAL_LOG = f"logs/{DESIGN_PATH}/6_report.log"
ROUTE_METRICS = f"logs/{DESIGN_PATH}/5_2_route.json"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
# OpenSTA reports a slack of 1e30 where no path is constrained
UNBOUNDED_NS = 1e29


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


def read_slacks(text, source="the final metrics"):
    """Worst setup and hold slack in ns, over every corner of the final report."""
    slacks = []
    for check in ("setup", "hold"):
        slack = read_metric(text, f"finish__timing__{check}__ws", source)
        if abs(slack) >= UNBOUNDED_NS:
            raise FlowError(f"no constrained {check} path in {source}")
        slacks.append(slack)
    return tuple(slacks)


def read_violations(text, source="the router's metrics"):
    """Violations left by the detailed router after its last iteration."""
    count = read_metric(text, "detailedroute__route__drc_errors", source)
    if count != int(count) or count < 0:
        raise FlowError(f"the violation count in {source} is not a count: {count}")
    return int(count)


def check_corners(text, source="the final report's log"):
    """Stop unless the final report loaded every corner's Liberty."""
    for corner in CORNERS:
        if f"read_liberty -corner {corner} " not in text:
            raise FlowError(f"{source} did not load the {corner} corner")


def read_file(folder, name):
    path = folder / name
    if not path.is_file():
        raise FlowError(f"no {name} in {folder}")
    return path.read_text()


def run_flow(folder):
    """Run the stock flow to its final report, and print its progress and time."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # Keep TMPDIR short, because abc in Yosys hangs under a long one without a terminal
    environment = dict(os.environ, TMPDIR="/tmp", HOME=str(folder / "home"))
    (folder / "home").mkdir(exist_ok=True)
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


def main():
    folder = run_folder()
    try:
        run_flow(folder)
        check_corners(read_file(folder, FINAL_LOG))
        setup, hold = read_slacks(read_file(folder, FINAL_METRICS))
        violations = read_violations(read_file(folder, ROUTE_METRICS))
    except (FlowError, OSError) as problem:
        print(f"encoder flow: {problem}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
