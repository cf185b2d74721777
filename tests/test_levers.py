"""One-lever edits of the tha runs"""

from pathlib import Path

import pytest

from squall import levers

ROOT = Path(__file__).resolve().parents[1]


def test_every_lever_applies_to_the_cells_and_deck():
    for name, edits in levers.LEVERS.items():
        for path, edit in edits:
            text = (ROOT / path).read_text()
            assert edit(text).count("\n") == text.count("\n"), name


def test_resistor_at_the_low_corner_matches_its_resistance():
    text = "Xr a b vss sky130_fd_pr__res_high_po w=1.41 l=48.5 $ load\n"
    edited = levers.resistors_low(["Xr"])(text)
    length = levers.value(edited, "Xr", "l")
    assert levers.resistance(1.41, length, "high") == pytest.approx(levers.resistance(1.41, 48.5, "low"), rel=1e-3)
    assert length < 48.5


def test_capacitor_at_the_low_corner_keeps_the_low_corner_area():
    text = "Xc a vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=4\n"
    edited = levers.capacitors_low(["Xc"])(text)
    side = levers.value(edited, "Xc", "w")
    high = levers.MIM_FF_PER_UM2["high"] * (side + levers.MIM_OFFSET_UM["high"]) ** 2
    low = levers.MIM_FF_PER_UM2["low"] * (6 + levers.MIM_OFFSET_UM["low"]) ** 2
    assert high == pytest.approx(low, rel=2e-3)


def test_scaling_doubles_units_or_area():
    text = ("Xc a vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=4\n"
            "Xn a b sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9\n"
            "Xm d g s b sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58\n")
    edited = levers.scaled(["Xc", "Xn", "Xm"], 2)(text)
    assert levers.value(edited, "Xc", "m") == 8 and levers.value(edited, "Xc", "w") == 6
    assert levers.value(edited, "Xn", "w") ** 2 == pytest.approx(2 * 5.9 ** 2, rel=1e-3)
    assert levers.value(edited, "Xm", "w") == 16 and levers.value(edited, "Xm", "l") == 0.5
    assert levers.value(edited, "Xm", "pd") == pytest.approx(33.16)


def test_probe_needs_the_deck_it_knows():
    with pytest.raises(levers.LeverError):
        levers.probe("Track-and-hold\n.end\n")
    probed = levers.probe((ROOT / "benches/tha.sp").read_text())
    assert "vprobep outp loadp 0" in probed and "wrdata probe.txt" in probed


def test_missing_device_is_refused():
    with pytest.raises(levers.LeverError):
        levers.resistors_low(["Xnone"])("Xr a b vss sky130_fd_pr__res_high_po w=1 l=2\n")
