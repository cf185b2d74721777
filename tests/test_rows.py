"""Tests of the datasheet table of rows."""

import re

import pytest

from squall import rows

CONFIG = '''kind = "models"
[[spec]]
name = "gain"
figure = "follower.gain"
min = 0.95
about = "Follower gain"

[[spec]]
name = "dnl"
figure = "statics.dnl_lsb"
max = 0.65
unit = "LSB"
samples = 3
about = "DNL"

[[spec]]
name = "window"
figure = "clkgen.hold_ns"
min = 3.2
max = 4.2
unit = "ns"
about = "Hold window"
'''


def write(tmp_path, values):
    config = tmp_path / "squall.toml"
    config.write_text(CONFIG)
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},,schematic\n" for row, where, value in values))
    return config, path


def test_each_corner_takes_its_worst_sample_in_either_order(tmp_path):
    config, path = write(tmp_path, [
        ("gain", "typical", 0.99), ("gain", "slow", 0.97), ("gain", "fast", 1.01),
        ("dnl", "typical sample 1", 0.2), ("dnl", "typical sample 2", 0.5), ("dnl", "typical sample 3", 0.3),
        ("window", "typical", 3.6), ("window", "slow", 4.1), ("window", "fast", 3.3),
    ])
    text = rows.table(rows.read_specs(config), rows.read_values(path), "a test run")
    print(text)
    cells = {line.split()[0]: re.split(r"\s{2,}", line) for line in text.splitlines() if line and line[0].isalpha()}
    assert cells["gain"][2:6] == ["at least 0.95", "0.99", "0.97", "1.01"]
    assert cells["dnl"][1:4] == ["DNL, 3 samples, worst", "at most 0.65 LSB", "0.5"]
    assert cells["window"][2:6] == ["3.2 to 4.2 ns", "3.6", "4.1", "3.3"]
    assert "a test run" in text


def test_a_two_sided_row_takes_the_value_farthest_from_its_middle():
    spec = {"min": 3.2, "max": 4.2}
    assert rows.worst(spec, [3.6, 4.15, 3.3]) == 4.15
    assert rows.worst(spec, [3.6, 3.25, 4.1]) == 3.25


def test_a_row_without_a_value_fails(tmp_path):
    config, path = write(tmp_path, [("gain", "typical", 0.99)])
    with pytest.raises(rows.RowsError, match="dnl"):
        rows.table(rows.read_specs(config), rows.read_values(path), "run")


def test_a_garbled_value_fails(tmp_path):
    _, path = write(tmp_path, [("gain", "typical", "high")])
    with pytest.raises(rows.RowsError, match="gain"):
        rows.read_values(path)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(rows.RowsError):
        rows.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("value, text", [
    (0.01234, "0.0123"), (0.1234, "0.123"), (1.234, "1.23"), (23.47, "23.5"), (-23.47, "-23.5"), (99.94, "99.9"),
    (100.4, "100"), (234.7, "235"), (999.7, "1000"), (2347.4, "2347"), (-2347.4, "-2347"), (float("inf"), "inf"),
])
def test_values_keep_three_figures_below_100_and_whole_numbers_above(value, text):
    print(f"printing {value!r}")
    assert rows.number(value) == text
