"""Tests of the yield report."""

import numpy as np
import pytest

from squall import yield_report
from squall.waves import MeasurementError


def sample(folder, number, dnl, inl, offsets):
    run = folder / f"typical_sample_{number}"
    run.mkdir()
    lines = [f"dnl_lsb = {dnl}", f"inl_lsb = {inl}"] + [f"offset_mv_{k} = {offset}" for k, offset in enumerate(offsets, 1)]
    (run / "command.log").write_text("\n".join(lines) + "\n")


def test_the_report_counts_samples_inside_each_limit(tmp_path):
    offsets = np.array([[-4.0] * 15, [4.0] * 15, [0.0] * 15])
    for number, (dnl, inl) in enumerate([(0.2, 0.1), (0.7, 0.3), (0.3, 0.55)], 1):
        sample(tmp_path, number, dnl, inl, offsets[number - 1])
    samples, failures = yield_report.read_samples(tmp_path)
    summary = yield_report.summarize(samples)
    print(f"inside: DNL {summary['dnl_inside']}, INL {summary['inl_inside']}, both {summary['both_inside']}")
    assert not failures
    assert summary["dnl_inside"] == pytest.approx(2 / 3)
    assert summary["inl_inside"] == pytest.approx(2 / 3)
    assert summary["both_inside"] == pytest.approx(1 / 3)
    assert summary["offset_sigma_8"] == pytest.approx(4.0)
    text = yield_report.report(summary, samples, failures, "make yield", "yield.png")
    assert "2 (DNL 0.700" in text and "3 (DNL 0.300, INL 0.550" in text


def test_a_sample_without_figures_is_listed_as_a_failure(tmp_path):
    sample(tmp_path, 1, 0.2, 0.1, [1.0] * 15)
    sample(tmp_path, 2, 0.3, 0.2, [-1.0] * 15)
    broken = tmp_path / "typical_sample_3"
    broken.mkdir()
    (broken / "command.log").write_text("statics: ngspice exited with 1\n")
    samples, failures = yield_report.read_samples(tmp_path)
    assert sorted(samples) == [1, 2]
    assert list(failures) == [3]
    assert "3 (printed no dnl_lsb)" in yield_report.report(yield_report.summarize(samples), samples, failures, "x", "y")


def test_a_folder_without_samples_fails(tmp_path):
    with pytest.raises(MeasurementError):
        yield_report.read_samples(tmp_path)
