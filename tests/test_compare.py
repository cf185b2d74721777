"""Schematic against extracted table"""

import pytest

from squall import compare


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},dB,schematic\n" for row, where, value in rows))
    return path


def test_known_change(tmp_path):
    schematic = compare.read_values(write(tmp_path / "s.csv", [("sndr", "typical", "24.78"), ("sndr", "typical_sample_1", "1")]))
    extracted = compare.read_values(write(tmp_path / "e.csv", [("sndr", "typical", "24.03")]))
    assert ("sndr", "typical_sample_1") not in schematic
    assert compare.cell(schematic, extracted, ("sndr", "typical"), "{:.2f}") == "24.78 to 24.03 (-0.75)"


def test_rise_has_a_plus_sign(tmp_path):
    schematic = {("tha_sfdr", "fast"): 47.17}
    extracted = {("tha_sfdr", "fast"): 48.10}
    assert compare.cell(schematic, extracted, ("tha_sfdr", "fast"), "{:.2f}") == "47.17 to 48.10 (+0.93)"


def test_row_in_one_run_only_fails():
    with pytest.raises(compare.CompareError):
        compare.cell({("sndr", "slow"): 23.5}, {}, ("sndr", "slow"), "{:.2f}")


def test_missing_row_fails():
    with pytest.raises(compare.CompareError):
        compare.table({("sndr", "slow"): 23.5}, {("sndr", "slow"): 23.6})


def test_empty_file_fails(tmp_path):
    with pytest.raises(compare.CompareError):
        compare.read_values(write(tmp_path / "empty.csv", []))
