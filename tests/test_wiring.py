"""Tests of the wiring figure of an extraction."""

from pathlib import Path

import pytest

from squall import wiring

TINY = Path(__file__).resolve().parent / "cases" / "tiny_extracted.spice"
NFET = "sky130_fd_pr__nfet_01v8"


def test_every_capacitor_counts_as_wiring():
    assert wiring.summary(TINY)["wiring"] == pytest.approx(10.0 + 2.0 + 1.0 + 2.5)


def test_plates_come_out_up_to_the_wiring_between_their_nets():
    # two 6 um units on hold and vss carry 8.4 fF; the one on out and hold has only 3 fF of wiring
    result = wiring.summary(TINY)
    assert result["plates"][("hold", "vss")] == pytest.approx(8.4)
    assert result["plates"][("hold", "out")] == pytest.approx(3.0)
    assert result["wiring"] - result["plate_total"] == pytest.approx(4.1)


def test_each_pair_keeps_its_wiring_less_its_plates():
    # hold-vss: 10 fF less 8.4 fF of plates; hold-out: 2 + 1 fF, written in both orders, less 3 fF; in-vss: no plates
    pairs = wiring.summary(TINY)["pairs"]
    print(f"pairs with the plates out: {pairs}")
    assert sorted(pairs) == [("hold", "out"), ("hold", "vss"), ("in", "vss")]
    assert pairs[("hold", "vss")] == pytest.approx(1.6)
    assert pairs[("hold", "out")] == pytest.approx(0.0, abs=1e-12)
    assert pairs[("in", "vss")] == pytest.approx(2.5)


def test_the_dummy_diffusion_given_twice_is_what_the_other_terminals_share():
    # X1 holds the whole 4 um2 and 26 um of hold; X0, X1 and X2 list 3 um2 and 18 um of it again
    area, perimeter, _ = wiring.summary(TINY)["dummies"]["hold"]
    assert area == pytest.approx(3.0)
    assert perimeter == pytest.approx(18.0)


def test_a_dummy_extracted_with_its_own_share_adds_nothing(tmp_path):
    path = tmp_path / "fair.spice"
    path.write_text(TINY.read_text().replace("as=4 ps=26", "as=1 ps=8"))
    assert wiring.summary(path)["dummies"] == {}


def test_junction_of_the_kit_nfet():
    # 3 um2 and 18 um: 1.3397 fF/um2 and 0.0367 fF/um at 0 V, and the area part falls by 1.2263 at 0.43 V
    assert wiring.junction_ff(NFET, 3.0, 18.0, reverse_v=0.0) == pytest.approx(4.6805, abs=1e-4)
    assert wiring.junction_ff(NFET, 3.0, 18.0) == pytest.approx(3.938, abs=1e-3)


@pytest.mark.parametrize("text, value", [("1e-14", 10.0), ("2.5f", 2.5), ("2.5fF", 2.5), ("0.3p", 300.0), ("40a", 0.04)])
def test_capacitance_units(text, value):
    assert wiring.femtofarads(text) == pytest.approx(value)


def test_a_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n.subckt empty a\n.ends\n")
    with pytest.raises(wiring.WiringError):
        wiring.summary(path)


def test_main_prints_each_figure(capsys):
    assert wiring.main([str(TINY)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "wiring_ff = 15.50" in printed
    assert "mim_plate_ff = 11.40" in printed
    assert "wiring_without_plates_ff = 4.10" in printed
    assert "dummy_diffusion_ff_hold = 3.94" in printed
    pairs = [line for line in printed.splitlines() if line.startswith("wiring between")]
    assert pairs == ["wiring between in and vss, plates out: 2.50 fF",
                     "wiring between hold and vss, plates out: 1.60 fF",
                     "wiring between hold and out, plates out: 0.00 fF"]


def test_main_lists_the_largest_pair_first_whatever_the_order_of_the_capacitors(tmp_path, capsys):
    lines = TINY.read_text().splitlines()
    capacitors = [line for line in lines if line.startswith("Cw")]
    path = tmp_path / "reversed.spice"
    path.write_text("\n".join([line for line in lines if not line.startswith("Cw")][:-1] + capacitors[::-1]
                              + [lines[-1]]) + "\n")
    assert wiring.main([str(path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    pairs = [line for line in printed.splitlines() if line.startswith("wiring between")]
    assert pairs == ["wiring between in and vss, plates out: 2.50 fF",
                     "wiring between hold and vss, plates out: 1.60 fF",
                     "wiring between hold and out, plates out: 0.00 fF"]


@pytest.mark.parametrize("old, new", [("Cw3 in vss 2.5f", "Cw3 in vss 2.5q"), ("Cw3 in vss 2.5f", "Cw3 in vss"),
                                      ("X3 hold vss sky130_fd_pr__cap_mim_m3_1 l=6 w=6",
                                       "X3 hold vss sky130_fd_pr__cap_mim_m3_1 l=6 w=six")])
def test_main_fails_on_a_garbled_netlist(tmp_path, capsys, old, new):
    path = tmp_path / "garbled.spice"
    text = TINY.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    print(f"reading the netlist with {old!r} made {new!r}")
    assert wiring.main([str(path)]) == 1
    assert "wiring:" in capsys.readouterr().err


def test_main_fails_on_a_missing_netlist(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "missing.spice")]) == 1
    assert "wiring:" in capsys.readouterr().err
