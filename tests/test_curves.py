"""Tests of the datasheet curves."""

import json
from pathlib import Path

import numpy as np
import pytest

from squall import curves
from squall.model import ModelError, coherent_bin, ideal_jitter_bound, ideal_thresholds, static_linearity
from squall.waves import MeasurementError

CASE = Path(__file__).parent / "cases" / "model_typical.json"
PLOTS = ("sndr_amplitude.png", "sndr_frequency.png", "sndr_jitter.png", "linearity.png")


def statics_log(folder, offsets_mv=None, skip=None, garble=None):
    """A statics sample folder with ideal taps and the given offsets, one figure left out or garbled."""
    folder.mkdir(parents=True, exist_ok=True)
    offsets_mv = offsets_mv or {}
    lines = ["searching 40 mV either side of each ideal threshold in 6 trials"]
    lines += [f"offset_mv_{k} = {offsets_mv.get(k, 0.0):.4f}" for k in range(1, 16)]
    lines += [f"tap_v_{k} = {0.73 + 0.025 * k:.6f}" for k in range(17)]
    lines = [line for line in lines if not (skip and line.startswith(skip + " "))]
    if garble:
        lines = [f"{garble} = nan" if line.startswith(garble + " ") else line for line in lines]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def case_without(tmp_path, name):
    data = json.loads(CASE.read_text())
    *parents, last = name.split(".")
    place = data
    for key in parents:
        place = place[key]
    del place[last]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    return path


def case_with(tmp_path, name, value):
    data = json.loads(CASE.read_text())
    *parents, last = name.split(".")
    place = data
    for key in parents:
        place = place[key]
    place[last] = value
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    return path


def no_plots(folder):
    return not any((folder / name).exists() for name in PLOTS)


@pytest.fixture
def fast(monkeypatch):
    """Few records, so that a whole run takes a second or two."""
    monkeypatch.setattr(curves, "LEVEL_RECORDS", 10)
    monkeypatch.setattr(curves, "LONG_RECORDS", 1)
    monkeypatch.setattr(curves, "JITTER_RECORDS", 10)
    monkeypatch.setattr(curves, "JITTERS_S", np.arange(0.0, 30.5e-12, 5e-12))


# model.json

def test_the_case_is_read():
    model = curves.read_model(CASE)
    print(f"read {CASE.name}: {model.corner}, {model.tone.frequency_hz:.7g} Hz")
    assert model.corner == "typical"
    assert model.samples == 64
    assert model.converter.thresholds_v.shape == (15,)
    assert model.converter.follower.coefficients == [0.0005, 0.99, 0.01, -0.15]
    assert model.converter.jitter_s == 0.0


@pytest.mark.parametrize("name", ["corner", "thresholds_v", "follower.coefficients", "follower.aperture_s",
                                  "noise_estimate_v", "tone.frequency_hz", "tone.amplitude_v", "tone.phase_rad",
                                  "period_s", "samples", "transistor_sndr_db", "jitter_bound_s", "follower"])
def test_a_missing_key_fails(tmp_path, capsys, name):
    print(f"leaving out {name}")
    output = tmp_path / "plots"
    code = curves.main([str(case_without(tmp_path, name)), str(statics_log(tmp_path / "typical_sample_1")),
                        str(output)])
    assert code == 1
    assert name.split(".")[-1] in capsys.readouterr().err
    assert no_plots(output)


@pytest.mark.parametrize("name, value", [
    ("thresholds_v", [0.0] * 14),
    ("thresholds_v", "none"),
    ("noise_estimate_v", "2.5e-4"),
    ("noise_estimate_v", -1e-4),
    ("tone.amplitude_v", 0.0),
    ("samples", 64.5),
    ("samples", True),
    ("tone.frequency_hz", 810e6),
    ("follower.coefficients", [0.99]),
])
def test_a_garbled_value_fails(tmp_path, name, value):
    print(f"setting {name} to {value!r}")
    with pytest.raises(ModelError):
        curves.read_model(case_with(tmp_path, name, value))


def test_a_value_that_is_no_number_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(CASE.read_text().replace('"amplitude_v": 0.4', '"amplitude_v": NaN'))
    with pytest.raises(ModelError, match="amplitude_v"):
        curves.read_model(path)


def test_a_file_that_is_no_json_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(CASE.read_text()[:-10])
    with pytest.raises(ModelError, match="not JSON"):
        curves.read_model(path)


def test_a_missing_file_fails(tmp_path):
    output = tmp_path / "plots"
    assert curves.main([str(tmp_path / "model.json"), str(statics_log(tmp_path / "typical_sample_1")),
                        str(output)]) == 1
    assert no_plots(output)


# statics sample

def test_ideal_taps_give_ideal_thresholds(tmp_path):
    name, thresholds = curves.read_sample(statics_log(tmp_path / "typical_sample_3"))
    print(f"read {name}")
    assert name == "sample 3 at typical"
    assert np.allclose(thresholds, ideal_thresholds(), atol=1e-9)


def test_an_offset_moves_its_own_threshold(tmp_path):
    # 10 mV on comparator 8 is 0.2 LSB, taken from code 8 and given to code 7
    _, thresholds = curves.read_sample(statics_log(tmp_path / "typical_sample_1", {8: 10.0}))
    assert thresholds[7] == pytest.approx(0.010)
    dnl, inl = static_linearity(thresholds)
    print(f"DNL of codes 7 and 8: {dnl[6]:.3f}, {dnl[7]:.3f} LSB")
    assert dnl[6] == pytest.approx(0.2) and dnl[7] == pytest.approx(-0.2)
    assert inl[7] == pytest.approx(0.2)
    assert np.count_nonzero(np.abs(inl) > 1e-9) == 1


@pytest.mark.parametrize("figure", ["offset_mv_1", "offset_mv_15", "tap_v_0", "tap_v_16"])
def test_a_missing_figure_fails(tmp_path, capsys, figure):
    print(f"leaving out {figure}")
    output = tmp_path / "plots"
    code = curves.main([str(CASE), str(statics_log(tmp_path / "typical_sample_1", skip=figure)), str(output)])
    assert code == 1
    assert figure in capsys.readouterr().err
    assert no_plots(output)


def test_a_garbled_figure_fails(tmp_path):
    with pytest.raises(MeasurementError, match="tap_v_8"):
        curves.read_sample(statics_log(tmp_path / "typical_sample_1", garble="tap_v_8"))


def test_a_missing_log_fails(tmp_path):
    folder = tmp_path / "typical_sample_1"
    folder.mkdir()
    with pytest.raises(MeasurementError, match="no such file"):
        curves.read_sample(folder)


# curves

def test_the_band_tones_are_coherent_and_inside_the_band():
    tones = curves.band_tones(5e-9)
    print(f"{tones.size} tones from {tones[0] / 1e6:.4f} to {tones[-1] / 1e6:.4f} MHz")
    assert tones.size >= 20
    assert curves.BAND_HZ[0] < tones.min() and tones.max() < curves.BAND_HZ[1]
    cycles = [round(tone * 5e-9 * curves.LONG_SAMPLES) for tone in tones]
    assert all(cycle % 2 == 1 for cycle in cycles)
    assert all(coherent_bin(tone, 5e-9, curves.LONG_SAMPLES) > 0 for tone in tones)


def test_crossing_interpolates():
    jitters = np.array([0.0, 1.0, 2.0, 3.0])
    assert curves.crossing(jitters, [25.0, 23.0, 19.0, 17.0]) == pytest.approx(1.5)
    assert np.isnan(curves.crossing(jitters, [25.0, 24.0, 23.0, 22.0]))


@pytest.mark.parametrize("sndr, expected", [
    ([25.0, 23.0, 22.0, 18.0], 2.25),
    ([25.0, 19.0, 23.0, 17.0], 2 / 3),
    ([25.0, 22.0, 19.0, 23.0], 4 / 3),
    ([24.0, 21.0, 20.0, 19.0], 1.0),
])
def test_crossing_takes_the_first_fall_through_the_level(sndr, expected):
    print(f"crossing 21 dB on {sndr}")
    assert curves.crossing(np.array([0.0, 1.0, 2.0, 3.0]), sndr) == pytest.approx(expected)


@pytest.mark.parametrize("sndr", [[19.0, 18.0, 17.0, 16.0], [20.0, 23.0, 22.0, 19.0], [21.0, 20.0, 19.0, 18.0]])
def test_a_curve_that_starts_at_or_below_the_level_has_no_crossing(sndr):
    # The crossing lies somewhere before the first jitter, so it is given as NaN and never wrapped to the last.
    print(f"crossing 21 dB on {sndr}")
    assert np.isnan(curves.crossing(np.array([10.0, 11.0, 12.0, 13.0]) * 1e-12, sndr))


@pytest.mark.parametrize("sndr", [[float("nan"), 23.0, 19.0, 17.0], [25.0, float("nan"), 19.0, 17.0]])
def test_a_curve_with_a_missing_point_before_its_crossing_gives_no_crossing(sndr):
    print(f"crossing 21 dB on {sndr}")
    assert np.isnan(curves.crossing(np.array([0.0, 1.0, 2.0, 3.0]), sndr))


def test_the_ideal_curve_crosses_at_the_ideal_bound(monkeypatch):
    monkeypatch.setattr(curves, "JITTERS_S", np.arange(10e-12, 20.5e-12, 1e-12))
    model = curves.read_model(CASE)
    sndr = curves.jitter_curve(curves.ideal_converter(), model)
    found = curves.crossing(curves.JITTERS_S, sndr)
    bound = ideal_jitter_bound(model.tone.frequency_hz)
    print(f"ideal quantization crosses 21 dB at {found * 1e12:.2f} ps, bound {bound * 1e12:.2f} ps")
    assert abs(found - bound) < 0.5e-12


def test_the_model_curve_crosses_at_the_case_bound(monkeypatch):
    monkeypatch.setattr(curves, "JITTERS_S", np.arange(10e-12, 20.5e-12, 1e-12))
    model = curves.read_model(CASE)
    found = curves.crossing(curves.JITTERS_S, curves.jitter_curve(model.converter, model))
    print(f"the model crosses 21 dB at {found * 1e12:.2f} ps, the case gives {model.jitter_bound_s * 1e12:.2f} ps")
    assert abs(found - model.jitter_bound_s) < 0.3e-12


def test_a_tone_below_every_threshold_is_left_out(monkeypatch):
    monkeypatch.setattr(curves, "LEVEL_RECORDS", 50)
    model = curves.read_model(CASE)
    sndr = curves.amplitude_curve(model)
    print(f"{np.count_nonzero(np.isnan(sndr))} levels left out, {sndr[-1]:.2f} dB at full scale")
    # threshold 8 of the case sits 16 mV below zero, which -28 dBFS does not reach
    assert np.all(np.isnan(sndr[curves.LEVELS_DBFS <= -28]))
    assert np.all(np.isfinite(sndr[curves.LEVELS_DBFS > -27.5]))


def test_a_run_draws_every_plot(tmp_path, fast):
    import matplotlib.image
    output = tmp_path / "plots"
    assert curves.main([str(CASE), str(statics_log(tmp_path / "typical_sample_2", {5: -7.0})), str(output)]) == 0
    for name in PLOTS:
        height, width, _ = matplotlib.image.imread(output / name).shape
        print(f"{name}: {width} x {height} pixels")
        assert (width, height) == (500, 300)
