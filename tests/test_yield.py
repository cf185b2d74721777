"""Tests of the yield report."""

import re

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
    # channel k has a sigma of k/2 mV, so channel 8 gives 4 mV and its neighbours 3.5 and 4.5 mV
    offsets = np.outer([-1.0, 1.0, 0.0], 0.5 * np.arange(1, 16))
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


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_each_channel_keeps_its_own_sigma(tmp_path, order):
    # channel k has a sigma of k mV, or of 16 - k mV, so channel 8 gives 8 mV either way and its neighbours 7 and 9
    scales = np.arange(1.0, 16.0) if order == "rising" else np.arange(15.0, 0.0, -1.0)
    for number, base in enumerate([-1.0, 1.0, 0.0], 1):
        sample(tmp_path, number, 0.2, 0.1, base * scales)
    samples, failures = yield_report.read_samples(tmp_path)
    summary = yield_report.summarize(samples)
    print(f"{order}: channel 8 {summary['offset_sigma_8']:.3f} mV, least {summary['offset_sigma_least']:.3f}, "
          f"greatest {summary['offset_sigma_greatest']:.3f}, pooled {summary['offset_sigma_pooled']:.3f}")
    assert not failures
    assert summary["offset_sigma_8"] == pytest.approx(8.0)
    assert summary["offset_sigma_least"] == pytest.approx(1.0)
    assert summary["offset_sigma_greatest"] == pytest.approx(15.0)
    assert summary["offset_sigma_pooled"] == pytest.approx(np.sqrt(np.mean(np.arange(1, 16) ** 2)))
    text = yield_report.report(summary, samples, failures, "make yield", "yield.png")
    assert re.search(r"Offset sigma, channel 8 +8\.00 mV", text)
    assert "1.00 to 15.00 mV" in text


@pytest.mark.parametrize("line", ["", "offset_mv_8 = nan\n", "offset_mv_8 = high\n"])
def test_a_sample_with_a_missing_or_garbled_offset_is_a_failure(tmp_path, line):
    sample(tmp_path, 1, 0.2, 0.1, np.arange(1.0, 16.0))
    sample(tmp_path, 2, 0.3, 0.2, -np.arange(1.0, 16.0))
    sample(tmp_path, 3, 0.3, 0.2, np.zeros(15))
    path = tmp_path / "typical_sample_2" / "command.log"
    path.write_text(path.read_text().replace("offset_mv_8 = -8.0\n", line))
    print(f"reading sample 2 with its channel 8 offset line made {line!r}")
    samples, failures = yield_report.read_samples(tmp_path)
    assert sorted(samples) == [1, 3]
    assert failures == {2: "printed no offset_mv_8"}


def test_a_single_usable_sample_fails(tmp_path):
    sample(tmp_path, 1, 0.2, 0.1, np.arange(1.0, 16.0))
    samples, _ = yield_report.read_samples(tmp_path)
    with pytest.raises(MeasurementError, match="sigma"):
        yield_report.summarize(samples)
