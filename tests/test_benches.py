"""Tests of the bench decks."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = sorted((ROOT / "benches").glob("*.sp"))

# each finger copy and the cell device it stands for
COPIES = {
    "tha.sp": {"xshadow_csp": "Xcsrcp", "xshadow_csn": "Xcsrcn", "xshadow_extp": "Xextp", "xshadow_extn": "Xextn"},
    "follower.sp": {"xshadow_csp": "Xcsrcp", "xshadow_csn": "Xcsrcn", "xshadow_sfp": "Xsfp", "xshadow_sfn": "Xsfn",
                    "xshadow_swp": "Xswp"},
}


def instances(path):
    """Kit device instances of a netlist as name: (nodes, model, parameters)."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        at = words.index(model)
        parameters = dict(word.split("=", 1) for word in words[at + 1:] if "=" in word)
        found[words[0]] = (words[1:at], model, {key: float(value) for key, value in parameters.items()})
    return found


def test_benches_read_no_device_inside_the_track_and_hold():
    # An extracted tha has other device names, and one unknown probe voids the whole run.
    for path in BENCHES:
        print(f"checking {path.name}")
        probes = re.findall(r"@[a-z]\.(?:\w+\.)*?x(?:dut|tha)\.[\w.]+", path.read_text(), re.I)
        assert not probes, f"{path.name} probes {probes[0]}"


@pytest.mark.parametrize("bench", sorted(COPIES))
def test_each_copy_is_one_finger_of_its_cell_device(bench):
    cell = instances(ROOT / "cells/tha.sp")
    copies = instances(ROOT / "benches" / bench)
    for copy, device in COPIES[bench].items():
        print(f"checking {copy} against {device}")
        _, model, parameters = copies[copy]
        _, cell_model, cell_parameters = cell[device]
        assert model == cell_model
        assert parameters["l"] == pytest.approx(cell_parameters["l"])
        assert parameters["w"] == pytest.approx(cell_parameters["w"] / cell_parameters.get("nf", 1))
        assert parameters.get("nf", 1) == 1
        assert {"as", "ad", "ps", "pd"} <= set(parameters)


@pytest.mark.parametrize("bench", sorted(COPIES))
def test_copies_take_their_terminals_from_unity_sources(bench):
    text = (ROOT / "benches" / bench).read_text()
    sources = {}
    for found in re.finditer(r"^(e\w+) (\S+) 0 (\S+) 0 1\s*$", text, re.M | re.I):
        assert found[2] not in sources, f"{found[2]} is driven twice"
        sources[found[2]] = found[3]
    copies = instances(ROOT / "benches" / bench)
    for copy in COPIES[bench]:
        print(f"checking the terminals of {copy}")
        nodes, _, _ = copies[copy]
        assert len(nodes) == 4 and all(node in sources for node in nodes), f"{copy} has a terminal on the circuit"


@pytest.mark.parametrize("deck", ["tha.sp", "tha_mismatch.sp", "converter.sp"])
def test_decks_take_the_tone_and_period_from_their_sources(deck):
    text = (ROOT / "benches" / deck).read_text()
    print(f"checking {deck}")
    assert re.search(r"^let tone_hz = @v\w+\[sin\]\[2\]$", text, re.M)
    assert re.search(r"^let period_ns = 1e9\*", text, re.M)
    assert not re.search(r'^echo "(tone_hz|period_ns) = [0-9]', text, re.M)
    assert not re.search(r"^alter @v\w+\[sin\] = \[", text, re.M), "an alter restates the tone"
