"""Tests of the converter model."""

import math

import numpy as np
import pytest

from squall import model
from squall.model import (Converter, Follower, ModelError, Tone, bubble_correct, code_widths, coherent_bin, encode,
                          fit_follower, ideal_thresholds, jitter_bound, quantize, record_edges, static_linearity,
                          thresholds_from_taps, worst_linearity)

TONE_HZ = 809.375e6
PERIOD_S = 5e-9


def thermometer(level):
    return np.arange(1, 16) <= level


# encoder

@pytest.mark.parametrize("level", range(16))
def test_every_thermometer_level_gives_its_code(level):
    print(f"checking level {level}")
    assert encode(thermometer(level)) == level


@pytest.mark.parametrize("level", range(3, 16))
def test_a_hole_inside_the_thermometer_is_filled(level):
    bits = thermometer(level)
    bits[level - 3] = False
    print(f"checking a hole two below level {level}")
    assert encode(bits) == level


@pytest.mark.parametrize("level", range(0, 13))
def test_a_lone_bit_above_the_thermometer_is_dropped(level):
    bits = thermometer(level)
    bits[level + 2] = True
    print(f"checking a lone bit three above level {level}")
    assert encode(bits) == level


def test_a_zero_just_below_the_top_takes_the_top_bit_away():
    # the majority sees 1 0 1 0 at the top and keeps the lower 1
    bits = thermometer(6)
    bits[4] = False
    assert encode(bits) == 5


def test_the_majority_keeps_the_ends():
    assert bubble_correct(thermometer(0)).sum() == 0
    assert bubble_correct(thermometer(15)).sum() == 15


def test_rows_are_encoded_together():
    rows = np.array([thermometer(level) for level in (0, 3, 15, 9)])
    assert list(encode(rows)) == [0, 3, 15, 9]


def test_a_double_bubble_gives_the_logic_code():
    # t1..t5 set, t6 t7 clear, t8 set: marks at 5 and 8, Gray 0111 | 1100 = 1111, binary 1010
    bits = thermometer(5)
    bits[7] = True
    bits[8] = True
    print(f"double bubble gives {encode(bits)}")
    assert encode(bits) == 10


def test_quantize_places_levels_between_thresholds():
    held = np.array([-0.5, -0.349, -0.351, 0.0, 0.001, 0.349, 0.351, 0.5])
    assert list(quantize(held, ideal_thresholds())) == [0, 1, 0, 7, 8, 14, 15, 15]


# static part

def test_an_ideal_ladder_has_no_dnl_or_inl():
    dnl, inl = static_linearity(ideal_thresholds())
    assert np.max(np.abs(dnl)) < 1e-12
    assert np.max(np.abs(inl)) < 1e-12
    assert code_widths(ideal_thresholds())[1:15] == pytest.approx(np.full(14, 0.05))


@pytest.mark.parametrize("threshold", [2, 8, 14])
def test_a_threshold_moved_up_widens_the_code_below_it(threshold):
    thresholds = ideal_thresholds()
    thresholds[threshold - 1] += 0.3 * model.LSB_V
    dnl, inl = static_linearity(thresholds)
    print(f"threshold {threshold} up: DNL {np.round(dnl, 3)}")
    # dnl[c - 1] is code c, and inl[k - 1] is transition k
    assert dnl[threshold - 2] == pytest.approx(0.3)
    assert dnl[threshold - 1] == pytest.approx(-0.3)
    assert inl[threshold - 1] == pytest.approx(0.3)
    assert worst_linearity(thresholds) == pytest.approx((0.3, 0.3))


@pytest.mark.parametrize("threshold", [2, 8, 14])
def test_a_threshold_moved_down_narrows_the_code_below_it(threshold):
    thresholds = ideal_thresholds()
    thresholds[threshold - 1] -= 0.3 * model.LSB_V
    dnl, inl = static_linearity(thresholds)
    assert dnl[threshold - 2] == pytest.approx(-0.3)
    assert dnl[threshold - 1] == pytest.approx(0.3)
    assert inl[threshold - 1] == pytest.approx(-0.3)
    assert worst_linearity(thresholds) == pytest.approx((0.3, 0.3))


def test_gain_and_offset_leave_no_dnl_or_inl():
    thresholds = 1.07 * ideal_thresholds() + 0.012
    assert worst_linearity(thresholds) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_a_threshold_on_the_wrong_tap_loses_a_code():
    # threshold 12 at 0 V: the majority moves code 11 down onto code 10, and code 12 reaches from 150 to 250 mV
    thresholds = ideal_thresholds()
    thresholds[11] = 0.0
    widths = code_widths(thresholds)
    dnl, _ = static_linearity(thresholds)
    print(f"widths {np.round(widths[1:15] / model.LSB_V, 3)}")
    assert widths[10] == 0
    assert dnl[9] == pytest.approx(-1)
    assert dnl[11] == pytest.approx(1)


def test_thresholds_come_from_taps_and_offsets():
    taps = 0.73 + 0.025 * np.arange(17)
    offsets = np.zeros(15)
    offsets[4] = 0.003
    thresholds = thresholds_from_taps(taps, offsets)
    assert thresholds == pytest.approx(ideal_thresholds() + offsets)
    assert thresholds[7] == pytest.approx(0.0)


@pytest.mark.parametrize("values", [np.zeros(14), np.full(15, np.nan), np.zeros(15)])
def test_unusable_thresholds_fail(values):
    with pytest.raises(ModelError):
        static_linearity(values)


def test_taps_must_run_from_0_to_16():
    with pytest.raises(ModelError):
        thresholds_from_taps(np.zeros(16))


# dynamic part

def test_the_ideal_model_quantizes_the_sampled_tone():
    tone = Tone(TONE_HZ, 0.4, 0.3)
    edges = record_edges(12.5e-9, PERIOD_S, 64)
    converter = Converter(ideal_thresholds())
    expected = np.clip(np.floor(tone.value(edges) / model.LSB_V) + 8, 0, 15)
    assert list(converter.codes(tone, edges)) == list(expected)
    sndr = converter.sndr_db(tone, edges, 3)
    print(f"ideal 64-sample SNDR {sndr:.2f} dB")
    assert 23 < sndr < 29


def test_the_aperture_delays_the_sampled_input():
    tone = Tone(TONE_HZ, 0.4)
    edges = record_edges(0.0, PERIOD_S, 64)
    delayed = Converter(ideal_thresholds(), Follower([0.0, 1.0], 30e-12))
    assert delayed.held(tone, edges) == pytest.approx(tone.value(edges + 30e-12))


def test_jitter_error_is_the_slope_times_the_time_error():
    tone = Tone(TONE_HZ, 0.4)
    edges = record_edges(0.0, PERIOD_S, 4096)
    converter = Converter(ideal_thresholds(), Follower([0.0, 0.5]), jitter_s=2e-12)
    error = converter.held(tone, edges, np.random.default_rng(3)) - 0.5 * tone.value(edges)
    expected = 0.5 * 2 * math.pi * TONE_HZ * 0.4 * 2e-12 / math.sqrt(2)
    print(f"jitter error {error.std() * 1e3:.4f} mV rms against {expected * 1e3:.4f}")
    assert error.std() == pytest.approx(expected, rel=0.05)


def test_noise_needs_a_seeded_generator():
    converter = Converter(ideal_thresholds(), noise_v=1e-4)
    with pytest.raises(ModelError):
        converter.held(Tone(TONE_HZ, 0.4), record_edges(0.0, PERIOD_S, 8))


def test_negative_noise_fails():
    with pytest.raises(ModelError):
        Converter(ideal_thresholds(), noise_v=-1e-4)


def test_the_ideal_jitter_bound_is_near_14_4_ps():
    bound = model.ideal_jitter_bound(TONE_HZ)
    print(f"ideal bound {bound * 1e12:.3f} ps")
    assert bound == pytest.approx(14.36e-12, abs=0.05e-12)


def test_the_model_gives_the_ideal_jitter_bound_with_ideal_quantization():
    bound = jitter_bound(Converter(ideal_thresholds()), Tone(TONE_HZ, 0.4), PERIOD_S)
    print(f"model bound with ideal quantization {bound * 1e12:.3f} ps")
    assert bound == pytest.approx(14.4e-12, abs=0.5e-12)


def test_a_worse_converter_tolerates_less_jitter():
    thresholds = ideal_thresholds() + np.where(np.arange(15) % 2, 0.01, -0.01)
    ideal = jitter_bound(Converter(ideal_thresholds()), Tone(TONE_HZ, 0.4), PERIOD_S, records=100)
    worse = jitter_bound(Converter(thresholds), Tone(TONE_HZ, 0.4), PERIOD_S, records=100)
    print(f"bounds {ideal * 1e12:.2f} and {worse * 1e12:.2f} ps")
    assert worse < ideal - 1e-12


# coherent bins

@pytest.mark.parametrize("frequency, expected", [
    (909.375e6, 29),
    (990.625e6, 3),
    (809.375e6, 3),
    (890.625e6, 29),
    (40.625e6, 13),
])
def test_a_tone_folds_into_its_bin_from_either_half_of_a_zone(frequency, expected):
    # 909.375 MHz makes 291 cycles in 64 samples at 5 ns, 35 past the fourth whole zone, so it folds to 64 - 35
    print(f"folding {frequency / 1e6:.4f} MHz into 64 samples at 5 ns")
    assert coherent_bin(frequency, PERIOD_S, 64) == expected


def test_a_tone_that_is_not_coherent_fails():
    print("folding 910 MHz, which makes 291.2 cycles in 64 samples")
    with pytest.raises(ModelError, match="cycles"):
        coherent_bin(910e6, PERIOD_S, 64)


# fit

def test_the_fit_returns_a_known_polynomial_and_aperture():
    tone = Tone(TONE_HZ, 0.4, 0.0)
    edges = record_edges(12.5e-9, PERIOD_S, 64)
    truth = Follower([0.002, 0.97, 0.15, -0.4], 45e-12)
    held = truth.held(tone.value(edges + truth.aperture_s))
    fitted = fit_follower(tone, edges, held)
    print(f"fitted {np.round(fitted.coefficients, 4)} at {fitted.aperture_s * 1e12:.2f} ps")
    assert fitted.aperture_s == pytest.approx(45e-12, abs=0.05e-12)
    assert fitted.coefficients == pytest.approx(truth.coefficients, abs=1e-4)


@pytest.mark.parametrize("held", [np.zeros(10), np.full(64, np.nan)])
def test_too_few_or_garbled_held_samples_fail(held):
    edges = record_edges(0.0, PERIOD_S, held.size)
    with pytest.raises(ModelError):
        fit_follower(Tone(TONE_HZ, 0.4), edges, held)
