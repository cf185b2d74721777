"""Tests of the measurement code."""

import numpy as np
import pytest

from squall import post
from squall.settling import settle_time
from squall.spectrum import sfdr_db, sndr_db, tone_amplitude
from squall.waves import MeasurementError, need, read_figures, read_wrdata, sample_at

N = 64
BIN = 3


def tone(amplitude, cycles, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(N) / N + phase)


# spectra

def test_sndr_of_a_tone_with_one_spur():
    record = tone(1.0, BIN) + tone(0.1, 11)
    assert sndr_db(record, BIN) == pytest.approx(20.0, abs=0.01)


def test_sndr_counts_every_spur_and_ignores_dc():
    record = 0.7 + tone(1.0, BIN) + tone(0.1, 11) + tone(0.1, 20, 0.3)
    assert sndr_db(record, BIN) == pytest.approx(20.0 - 10 * np.log10(2), abs=0.01)


def test_sndr_of_an_ideal_four_bit_quantizer():
    # full-scale sine into 16 levels of 1/8 each: about 25.8 dB in long records
    codes = np.clip(np.floor(tone(1.0, BIN) * 8 + 8), 0, 15)
    assert 24.5 < sndr_db(codes - 7.5, BIN) < 27.5


@pytest.mark.parametrize("spurs", [((9, 0.01), (15, 0.003)), ((9, 0.003), (15, 0.01))])
def test_sfdr_picks_the_largest_spur_in_either_order(spurs):
    record = tone(1.0, BIN) + sum(tone(amplitude, cycles) for cycles, amplitude in spurs)
    assert sfdr_db(record, BIN) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("amplitude, signal_bin", [(0.4, BIN), (0.25, 11), (1.3, 29)])
def test_tone_amplitude_reads_the_peak_beside_a_spur_and_an_offset(amplitude, signal_bin):
    record = 0.7 + tone(amplitude, signal_bin, 0.3) + tone(0.01, 7)
    assert tone_amplitude(record, signal_bin) == pytest.approx(amplitude, rel=1e-9)


@pytest.mark.parametrize("record, signal_bin", [(tone(1.0, BIN), 40), (tone(1.0, BIN), 0), (np.zeros(N), BIN),
                                                 (np.full(N, np.nan), BIN)])
def test_tone_amplitude_refuses_a_bin_outside_the_record_or_a_broken_record(record, signal_bin):
    with pytest.raises(MeasurementError):
        tone_amplitude(record, signal_bin)


def test_spectra_reject_short_or_broken_records():
    with pytest.raises(MeasurementError):
        sndr_db(np.ones(4), 1)
    with pytest.raises(MeasurementError):
        sfdr_db(np.full(N, np.nan), BIN)
    with pytest.raises(MeasurementError):
        sndr_db(np.zeros(N), BIN)
    with pytest.raises(MeasurementError):
        sndr_db(tone(1.0, BIN), 40)


# waveforms

def test_read_wrdata_with_a_time_column_per_vector(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n2e-9 5 2e-9 6\n")
    time, values = read_wrdata(path, ["v(x)", "v(y)"])
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(values["v(y)"]) == [2, 4, 6]


def test_read_wrdata_checks_the_names_of_a_single_scale_header(tmp_path):
    # as ngspice 45 writes it with wr_singlescale and wr_vecnames
    path = tmp_path / "a.txt"
    path.write_text(" time            v(d3)           v(xdut.outp)   \n"
                    " 0.00000000e+00  1.00000000e+00  2.00000000e+00 \n"
                    " 1.00000000e-09  3.00000000e+00  4.00000000e+00 \n")
    _, values = read_wrdata(path, ["v(d3)", "v(xdut.outp)"], header=True)
    assert list(values["v(d3)"]) == [1, 3]
    assert list(values["v(xdut.outp)"]) == [2, 4]


def test_read_wrdata_checks_the_names_of_a_header_per_vector(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("time v(x) time v(y)\n0 1 0 2\n1e-9 3 1e-9 4\n")
    _, values = read_wrdata(path, ["v(x)", "v(y)"])
    assert list(values["v(y)"]) == [2, 4]


@pytest.mark.parametrize("header", ["time v(y) v(x)", "time v(x) v(z)", "v(x) v(y) time", "time v(x)"])
def test_read_wrdata_rejects_swapped_or_wrong_names(tmp_path, header):
    path = tmp_path / "a.txt"
    columns = len(header.split())
    path.write_text(header + "\n" + " ".join(["0"] * columns) + "\n" + " ".join(["1"] * columns) + "\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(x)", "v(y)"])


def test_read_wrdata_requires_the_header_unless_told(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("0 1 2\n1e-9 3 4\n")
    with pytest.raises(MeasurementError, match="wr_vecnames"):
        read_wrdata(path, ["v(x)", "v(y)"], header=True)
    _, values = read_wrdata(path, ["v(x)", "v(y)"])
    assert list(values["v(x)"]) == [1, 3]


@pytest.mark.parametrize("text", [
    "0 1 0 2\n1e-9 3 garbage 4\n",
    "0 1 0 2\n1e-9 3 1e-9\n",
    "0 1 0 2\n",
    "0 1 0 2\n0 3 0 4\n",
    "0 1 1 1 1\n1e-9 2 2 2 2\n",
    "0 1 0 2\n1e-9 nan 1e-9 4\n",
    "0 1 0 2\n1e-9 3 2e-9 4\n",
])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "a.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["x", "y"])


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.txt", ["x"])


def test_read_figures_takes_the_last_value(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("gain = 0.5\nnoise\ngain = 0.98\npower_w = 5.9e-03 from= 1.2e-08 to= 3.4e-07\n")
    figures = read_figures(path)
    assert need(figures, "gain") == 0.98
    assert need(figures, "power_w") == 5.9e-3


@pytest.mark.parametrize("garbled", ["nan", "2.3.1", "inf", "", "2.3 1", "high"])
@pytest.mark.parametrize("order", [0, 1])
def test_read_figures_refuses_a_name_printed_garbled(tmp_path, garbled, order):
    lines = ["read_delay_ns = 2.3", f"read_delay_ns = {garbled}"]
    if order:
        lines.reverse()
    path = tmp_path / "run.log"
    path.write_text("period_ns = 5\n" + "\n".join(lines) + "\n")
    figures = read_figures(path)
    assert need(figures, "period_ns") == 5
    if garbled:
        with pytest.raises(MeasurementError, match="read_delay_ns"):
            need(figures, "read_delay_ns")
    else:
        # "name =" with nothing after it is no figure line at all
        assert need(figures, "read_delay_ns") == 2.3


def test_need_refuses_a_missing_figure():
    with pytest.raises(MeasurementError, match="printed no"):
        need({}, "samples")


def test_sample_at_refuses_instants_outside_the_record():
    with pytest.raises(MeasurementError):
        sample_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


def test_crossings_tell_rising_from_falling_edges():
    time = np.arange(0, 10.0, 0.5)
    square = np.where((time % 4) < 2, 0.0, 1.0)
    rising = post.crossings(time, square, 0.5, rising=True)
    falling = post.crossings(time, square, 0.5, rising=False)
    assert rising == pytest.approx([1.75, 5.75, 9.75][: rising.size])
    assert falling == pytest.approx([3.75, 7.75][: falling.size])


def test_codes_from_bits_put_the_msb_first():
    levels = [np.array([1.8, 0.0]), np.array([0.0, 0.0]), np.array([0.0, 1.8]), np.array([0.0, 1.8])]
    assert list(post.codes_from_bits(levels, 1.8)) == [8, 3]


def test_codes_from_bits_reject_a_level_between_rails():
    with pytest.raises(MeasurementError):
        post.codes_from_bits([np.array([0.9])] * 4, 1.8)


# settling

def decay(instants, start, tau):
    return start * np.exp(-instants / tau)


def test_settle_time_of_an_exponential():
    instants = np.arange(0, 3000e-9, 5e-9)
    wave = decay(instants, 1.0, 100e-9)
    settled = settle_time(instants, [wave], [np.zeros_like(wave)], 0.0125)
    # 1 V decays into 12.5 mV after 100 ns * ln(80) = 438 ns; the last read outside is at 435 ns
    assert settled == pytest.approx(435e-9, abs=1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_settle_time_takes_the_slowest_waveform_in_either_order(order):
    instants = np.arange(0, 3000e-9, 5e-9)
    waves = [decay(instants, 1.0, 100e-9), decay(instants, 1.0, 200e-9)]
    if order:
        waves.reverse()
    zeros = [np.zeros_like(instants)] * 2
    assert settle_time(instants, waves, zeros, 0.0125) == pytest.approx(875e-9, abs=1e-12)


def test_settle_time_against_a_nonzero_reference_with_a_negative_error():
    instants = np.arange(0, 2000e-9, 5e-9)
    reference = np.full_like(instants, 1.2)
    wave = reference - decay(instants, 1.0, 100e-9)
    assert settle_time(instants, [wave], [reference], 0.0125) == pytest.approx(435e-9, abs=1e-12)


def test_settle_time_fails_when_the_end_values_differ():
    instants = np.arange(0, 3000e-9, 5e-9)
    stuck = np.full_like(instants, 0.3)
    with pytest.raises(MeasurementError):
        settle_time(instants, [stuck], [np.zeros_like(stuck)], 0.0125)


def test_settle_time_fails_for_a_slow_tail():
    # a 10 us time constant is far from settled at 3 us
    instants = np.arange(0, 3000e-9, 5e-9)
    slow = decay(instants, 1.0, 10e-6)
    with pytest.raises(MeasurementError):
        settle_time(instants, [slow], [np.zeros_like(slow)], 0.0125)


# post scripts on synthetic runs

def write_run_log(folder, **figures):
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def tha_run(folder, signal_bin=BIN, even=0.0, **extra):
    """A held staircase of a full-scale tone and a 40 dB spur at bin 7, as the tha deck writes it.

    even adds a second harmonic of that amplitude to both halves alike.
    """
    period, first, delay = 5.0, 10.0, 2.3
    time = np.arange(0, (first + 70 * period) * 1e-9, 0.05e-9)
    index = np.clip(np.floor((time * 1e9 - first) / period), 0, N - 1).astype(int)
    held = tone(0.4, signal_bin)[index] + tone(0.004, 7)[index]
    common = tone(even, 2 * signal_bin)[index]
    data = np.column_stack([time, 1.1 + held / 2 + common, 1.1 - held / 2 + common])
    np.savetxt(folder / "held.txt", data, header="time v(outp) v(outn)", comments="")
    figures = dict(first_sample_ns=first, period_ns=period, samples=N, read_delay_ns=delay,
                   tone_hz=(4 * N + signal_bin) / (N * period * 1e-9), tone_amplitude_v=0.4)
    figures.update(extra)
    write_run_log(folder, **{name: value for name, value in figures.items() if value is not None})


@pytest.mark.parametrize("signal_bin", [BIN, 11])
def test_tha_post_finds_the_sfdr_of_held_samples(tmp_path, signal_bin):
    tha_run(tmp_path, signal_bin)
    results = post.tha(tmp_path, read_figures(tmp_path / "run.log"))
    assert results["sfdr_db"] == pytest.approx(40.0, abs=0.01)


def test_tha_post_reads_the_difference_of_the_halves(tmp_path):
    # each half alone carries its second harmonic 20 dB below the tone
    tha_run(tmp_path, even=0.02)
    results = post.tha(tmp_path, read_figures(tmp_path / "run.log"))
    assert results["sfdr_db"] == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("source, gain", [(0.4, 1.0), (0.5, 0.8), (0.2, 2.0)])
def test_tha_post_gives_the_held_gain_against_the_source(tmp_path, source, gain):
    tha_run(tmp_path, tone_amplitude_v=source)
    results = post.tha(tmp_path, read_figures(tmp_path / "run.log"))
    assert results["held_gain"] == pytest.approx(gain, rel=1e-6)


@pytest.mark.parametrize("source", [None, 0.0, -0.4])
def test_tha_post_fails_without_a_source_amplitude(tmp_path, source):
    tha_run(tmp_path, tone_amplitude_v=source)
    with pytest.raises(MeasurementError, match="tone_amplitude_v|source tone"):
        post.tha(tmp_path, read_figures(tmp_path / "run.log"))


def test_tha_post_fails_without_the_tone(tmp_path):
    tha_run(tmp_path, tone_hz=None)
    with pytest.raises(MeasurementError, match="tone_hz"):
        post.tha(tmp_path, read_figures(tmp_path / "run.log"))


def test_tha_post_fails_on_a_garbled_read_delay(tmp_path):
    tha_run(tmp_path)
    with open(tmp_path / "run.log", "a") as log:
        log.write("read_delay_ns = 2.3.1\n")
    with pytest.raises(MeasurementError, match="read_delay_ns"):
        post.tha(tmp_path, read_figures(tmp_path / "run.log"))


# signal bin and latency

@pytest.mark.parametrize("tone_hz, signal_bin", [
    (809.375e6, 3), (800e6 + 200e6 * 5 / 64, 5), (800e6 - 200e6 * 5 / 64, 5), (200e6 * 3 / 64, 3),
    (1000e6 - 200e6 * 31 / 64, 31),
])
def test_signal_bin_folds_the_alias(tone_hz, signal_bin):
    assert post.signal_bin({"tone_hz": tone_hz, "period_ns": 5.0, "samples": 64}) == signal_bin


@pytest.mark.parametrize("tone_hz", [809.5e6, 809.375e6 * 1.0001, 800e6, 900e6, 100e6, 0.0, -809.375e6])
def test_signal_bin_refuses_a_tone_that_is_not_coherent_or_lands_on_dc_or_nyquist(tone_hz):
    with pytest.raises(MeasurementError):
        post.signal_bin({"tone_hz": tone_hz, "period_ns": 5.0, "samples": 64})


@pytest.mark.parametrize("offset_cycles, coherent", [(0.0008, True), (-0.0008, True), (0.0012, False), (-0.0012, False)])
def test_signal_bin_holds_coherence_to_a_thousandth_of_a_cycle(offset_cycles, coherent):
    # 259 cycles of 809.375 MHz in 64 samples of 5 ns
    figures = {"tone_hz": (259 + offset_cycles) / 320e-9, "period_ns": 5.0, "samples": 64}
    if coherent:
        assert post.signal_bin(figures) == 3
    else:
        with pytest.raises(MeasurementError, match="not a whole number"):
            post.signal_bin(figures)


@pytest.mark.parametrize("figures", [{"period_ns": 5.0, "samples": 64}, {"tone_hz": 809.375e6, "period_ns": 5.0, "samples": 63.5}])
def test_signal_bin_refuses_a_missing_tone_or_a_broken_record(figures):
    with pytest.raises(MeasurementError):
        post.signal_bin(figures)


def test_quantize_puts_thresholds_at_whole_lsbs_from_minus_seven():
    held = [-0.4, -0.351, -0.349, -0.001, 0.001, 0.349, 0.351, 0.4]
    assert list(post.quantize(held)) == [0, 0, 1, 7, 8, 14, 15, 15]


@pytest.mark.parametrize("lag", [0, 1, 2, 3, 4])
def test_match_latency_finds_each_lag(lag):
    ideal = np.clip(np.floor(tone(0.4, BIN, 0.2) / 0.05 + 8), 0, 15).astype(int)
    output = np.concatenate([np.full(lag, -1), ideal, np.full(6 - lag, 7)])
    assert post.match_latency(ideal, output) == lag


@pytest.mark.parametrize("output", [np.full(70, 7), np.arange(70) % 16])
def test_match_latency_refuses_codes_that_follow_no_lag(output):
    ideal = np.clip(np.floor(tone(0.4, BIN, 0.2) / 0.05 + 8), 0, 15).astype(int)
    with pytest.raises(MeasurementError):
        post.match_latency(ideal, output)


def test_match_latency_refuses_a_tie_between_two_lags():
    # codes of period two match equally at lags 1 and 3, and not at all at 0, 2 and 4
    ideal = np.tile([3, 12], 32)
    output = np.concatenate([[-1], np.tile([3, 12], 35)])
    with pytest.raises(MeasurementError, match="no single lag"):
        post.match_latency(ideal, output)


def test_code_error_is_zero_when_every_code_is_right():
    held = [-0.4, -0.12, 0.0, 0.26, 0.4]
    output = np.concatenate([[9, 9], post.quantize(held)])
    assert post.code_error_mv(held, output, 2) == 0.0


@pytest.mark.parametrize("read, error_mv", [(14, 40.0), (15, 90.0), (12, 10.0), (11, 60.0)])
def test_code_error_takes_the_farthest_threshold_crossed(read, error_mv):
    # 0.26 V lies between thresholds 13 (0.25 V) and 14 (0.30 V), so its code is 13
    held = [0.0, 0.26, 0.0]
    output = [8, read, 8]
    assert post.code_error_mv(held, output, 0) == pytest.approx(error_mv)


@pytest.mark.parametrize("cycles", [[(-0.12, 6), (0.26, 15)], [(0.26, 15), (-0.12, 6)]])
def test_code_error_picks_the_worst_cycle_in_either_order(cycles):
    # -0.12 V read as 6 crosses threshold 6 (20 mV away); 0.26 V read as 15 crosses 14 and 15 (90 mV)
    held = [sample for sample, _ in cycles]
    output = [7] + [read for _, read in cycles]
    assert post.code_error_mv(held, output, 1) == pytest.approx(90.0)


def test_code_error_refuses_a_code_at_no_logic_level():
    with pytest.raises(MeasurementError):
        post.code_error_mv([0.0, 0.1], [8, -1], 0)


def held_pattern(time, period=5e-9):
    """Held follower outputs that repeat every 64 cycles, as with the 809 MHz tone."""
    level = tone(0.2, BIN)[np.floor(time / period).astype(int) % N]
    return 1.08 + level / 2, 1.08 - level / 2


def startup_run(folder, startup_ns=2000, reference_ns=650, tau=100e-9, wells=(0.0, 0.0), drift=0.0, **figures):
    """A start-up run that decays by tau onto the held pattern, and its reference run.

    wells offsets each well from its output; drift adds that much per pattern to the reference.
    """
    for name, stop, error in (("startup.txt", startup_ns, 1.0), ("reference.txt", reference_ns, 0.0)):
        time = np.arange(0, stop * 1e-9, 0.1e-9)
        outp, outn = held_pattern(time)
        outp = outp - error * decay(time, 1.0, tau) + (0 if error else drift * time / 320e-9)
        outn = outn - error * decay(time, 1.0, tau)
        columns = [time, outp, outn, outp + wells[0], outn + wells[1]]
        np.savetxt(folder / name, np.column_stack(columns), header=" ".join(["time"] + post.STARTUP_VECTORS), comments="")
    log = dict(period_ns=5, first_read_ns=2.3, band_mv=12.5, pattern_ns=320, dwell_ns=300, input_cm=0.4)
    log.update(figures)
    write_run_log(folder, **{name: value for name, value in log.items() if value is not None})
    return read_figures(folder / "run.log")


def test_startup_post_measures_against_the_reference_pattern(tmp_path):
    # 1 V decays into 12.5 mV after 438.2 ns; the last read outside is at 437.3 ns
    results = post.startup(tmp_path, startup_run(tmp_path))
    assert results["settle_ns"] == pytest.approx(437.3, abs=0.01)
    assert results["end_follower_vsg_mv"] == pytest.approx(680.0, abs=0.01)
    assert results["end_well_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_startup_post_reads_the_reference_in_phase(tmp_path):
    # a reference read one cycle out of phase would differ by tens of mV at the end
    results = post.startup(tmp_path, startup_run(tmp_path, startup_ns=1003, reference_ns=771))
    assert results["settle_ns"] == pytest.approx(437.3, abs=0.01)


@pytest.mark.parametrize("wells", [(0.007, -0.019), (-0.019, 0.007)])
def test_startup_post_takes_the_worse_well_in_either_order(tmp_path, wells):
    results = post.startup(tmp_path, startup_run(tmp_path, wells=wells))
    assert results["end_well_error_mv"] == pytest.approx(19.0, abs=1e-6)


def test_startup_post_fails_for_a_slow_tail(tmp_path):
    with pytest.raises(MeasurementError):
        post.startup(tmp_path, startup_run(tmp_path, tau=10e-6))


def test_startup_post_fails_when_the_band_is_entered_too_late(tmp_path):
    # 1 V with 200 ns enters the band at 876.4 ns, 124 ns before the end of a 1000 ns run
    with pytest.raises(MeasurementError):
        post.startup(tmp_path, startup_run(tmp_path, startup_ns=1000, tau=200e-9))
    assert post.startup(tmp_path, startup_run(tmp_path, startup_ns=1200, tau=200e-9))["settle_ns"] == pytest.approx(872.3)


def test_startup_post_fails_when_the_reference_drifts(tmp_path):
    with pytest.raises(MeasurementError):
        post.startup(tmp_path, startup_run(tmp_path, drift=0.004))


@pytest.mark.parametrize("figures", [
    dict(pattern_ns=None), dict(dwell_ns=None), dict(input_cm=None), dict(pattern_ns=322.5),
    dict(startup_ns=600), dict(reference_ns=600)])
def test_startup_post_fails_on_a_missing_figure_or_a_short_run(tmp_path, figures):
    runs = {name: figures.pop(name) for name in ("startup_ns", "reference_ns") if name in figures}
    with pytest.raises(MeasurementError):
        post.startup(tmp_path, startup_run(tmp_path, **runs, **figures))


def test_startup_post_fails_without_the_reference(tmp_path):
    startup_run(tmp_path)
    (tmp_path / "reference.txt").unlink()
    with pytest.raises(MeasurementError):
        post.startup(tmp_path, read_figures(tmp_path / "run.log"))


def test_post_main_exits_non_zero_on_a_missing_deck_figure(tmp_path, monkeypatch, capsys):
    np.savetxt(tmp_path / "held.txt", np.column_stack([np.arange(3.0)] * 3), header="time v(outp) v(outn)", comments="")
    (tmp_path / "run.log").write_text("period_ns = 5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tha"]) == 1
    assert "printed no" in capsys.readouterr().err


# converter post script on a synthetic run

def converter_run(folder, latency=2, decisions=(), kicks=None, cycles=4 * N + BIN, peak=0.4, **extra):
    """A converter run with an ideal quantizer behind an encoder of the given latency.

    The tone makes the given number of cycles in the record. decisions lists
    (bit, cycle, delay in ns, rising): a rising thermometer bit goes high delay
    after that cycle's latch edge and low 0.1 ns after the next one; a falling
    bit goes high 0.1 ns after the previous latch edge and low delay after this
    one. kicks maps a cycle to a step in mV of the held output 0.1 ns after lat.
    """
    period, first, vdd, step = 5.0, 12.5, 1.8, 0.01
    time = np.arange(0, first + (N + 3) * period, step)
    held = peak * np.sin(2 * np.pi * cycles * np.arange(N) / N + 0.2)
    codes = np.clip(np.floor(held / 0.05 + 8), 0, 15).astype(int)
    cycle = np.floor((time - first) / period).astype(int)
    phase = (time - first) - cycle * period

    # D changes at each sample edge, latency cycles after its sample
    source = np.clip(cycle - latency, 0, N - 1)
    code = np.where(cycle >= latency, codes[source], 0)
    bits = [vdd * ((code >> shift) & 1) for shift in (3, 2, 1, 0)]
    lat = np.where((phase % period) >= 2.5, vdd, 0.0)
    trk = np.where(((phase % period) < 1e-9) | ((phase % period) >= 3.7), vdd, 0.0)
    record = np.clip(cycle, 0, N - 1)
    outp = 0.9 + held[record] / 2
    outn = 0.9 - held[record] / 2
    for index, kick in (kicks or {}).items():
        outp = outp + np.where((cycle == index) & (phase >= 2.6), kick * 1e-3, 0.0)

    # thermometer bits step only where a decision is asked for
    thermometer = [np.zeros_like(time) for _ in range(15)]
    moment = cycle * period + phase
    for bit, index, delay, rising in decisions:
        latch = index * period + 2.5
        if rising:
            window = (moment >= latch + delay) & (moment < latch + period + 0.1)
        else:
            window = (moment >= latch - period + 0.1) & (moment < latch + delay)
        thermometer[bit - 1] = np.where(window, vdd, thermometer[bit - 1])

    columns = [time * 1e-9] + bits + [outp, outn, lat, trk] + thermometer
    np.savetxt(folder / "converter.txt", np.column_stack(columns), fmt="%.7g",
               header=" ".join(["time"] + post.CONVERTER_VECTORS), comments="")
    figures = dict(first_sample_ns=first, period_ns=period, samples=N, vdd=vdd, tone_hz=cycles / (N * period * 1e-9))
    figures.update(extra)
    write_run_log(folder, **{name: value for name, value in figures.items() if value is not None})
    return codes


def run_converter_post(folder):
    return post.converter(folder, read_figures(folder / "run.log"))


def test_converter_post_reads_codes_two_cycles_late(tmp_path):
    codes = converter_run(tmp_path)
    results = run_converter_post(tmp_path)
    assert results["sndr_db"] == pytest.approx(sndr_db(codes - 7.5, BIN), abs=1e-9)
    assert results["latency_cycles"] == 2
    assert results["settling_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert results["decision_margin_ns"] == pytest.approx(1.2, abs=0.02)
    assert results["code_error_mv"] == 0.0


@pytest.mark.parametrize("peak, lowest, highest", [(0.4, 0, 15), (0.34, 1, 14), (0.2, 4, 11)])
def test_converter_post_gives_the_end_codes(tmp_path, peak, lowest, highest):
    codes = converter_run(tmp_path, peak=peak)
    results = run_converter_post(tmp_path)
    assert (codes.min(), codes.max()) == (lowest, highest)
    assert (results["code_min"], results["code_max"]) == (lowest, highest)


@pytest.mark.parametrize("latency", [1, 2, 3])
def test_converter_post_reads_back_each_latency(tmp_path, latency):
    converter_run(tmp_path, latency=latency)
    assert run_converter_post(tmp_path)["latency_cycles"] == latency


@pytest.mark.parametrize("latency", [1, 3])
def test_converter_post_keeps_the_sndr_at_two_cycles(tmp_path, latency):
    codes = converter_run(tmp_path, latency=latency)
    # read two cycles after each sample: one code early, or one code late behind the reset's 0
    shifted = np.append(codes[1:], codes[-1]) if latency == 1 else np.append(0, codes[:-1])
    assert run_converter_post(tmp_path)["sndr_db"] == pytest.approx(sndr_db(shifted - 7.5, BIN), abs=1e-9)


@pytest.mark.parametrize("cycles, signal_bin", [(4 * N + 5, 5), (4 * N - 5, 5), (3 * N + 13, 13)])
def test_converter_post_takes_the_bin_from_the_tone(tmp_path, cycles, signal_bin):
    codes = converter_run(tmp_path, cycles=cycles)
    results = run_converter_post(tmp_path)
    assert results["sndr_db"] == pytest.approx(sndr_db(codes - 7.5, signal_bin), abs=1e-9)
    assert results["sndr_db"] > 20
    assert results["latency_cycles"] == 2


@pytest.mark.parametrize("tone_hz", [809.5e6, None, "nan"])
def test_converter_post_fails_without_a_coherent_tone(tmp_path, tone_hz):
    converter_run(tmp_path, tone_hz=tone_hz)
    if tone_hz is None:
        text = (tmp_path / "run.log").read_text()
        assert "tone_hz" not in text
    with pytest.raises(MeasurementError):
        run_converter_post(tmp_path)


def test_converter_post_fails_on_swapped_columns(tmp_path):
    converter_run(tmp_path)
    path = tmp_path / "converter.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xdut.t1) v(xdut.t2)", "v(xdut.t2) v(xdut.t1)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="columns"):
        run_converter_post(tmp_path)


def test_converter_post_fails_on_a_file_without_names(tmp_path):
    converter_run(tmp_path)
    path = tmp_path / "converter.txt"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(MeasurementError, match="wr_vecnames"):
        run_converter_post(tmp_path)


@pytest.mark.parametrize("decisions", [
    [(4, 5, 0.4, True), (9, 5, 0.6, True)],
    [(4, 5, 0.6, True), (9, 5, 0.4, True)],
    [(4, 5, 0.2, True), (9, 30, 0.6, True)],
    [(4, 5, 0.6, True), (9, 30, 0.2, True)],
])
def test_converter_post_takes_the_latest_decision(tmp_path, decisions):
    converter_run(tmp_path, decisions=decisions)
    assert run_converter_post(tmp_path)["decision_margin_ns"] == pytest.approx(1.2 - 0.6, abs=0.02)


@pytest.mark.parametrize("decisions", [
    [(4, 5, 0.2, True), (9, 20, 0.7, False)],
    [(4, 5, 0.7, False), (9, 20, 0.2, True)],
    [(4, 5, 0.7, False), (9, 5, 0.2, False)],
])
def test_converter_post_takes_a_late_falling_decision(tmp_path, decisions):
    converter_run(tmp_path, decisions=decisions)
    assert run_converter_post(tmp_path)["decision_margin_ns"] == pytest.approx(1.2 - 0.7, abs=0.02)


@pytest.mark.parametrize("rising", [True, False])
def test_converter_post_counts_a_decision_after_the_end_of_its_cycle(tmp_path, rising):
    # 2.7 ns after the latch edge is 0.2 ns into the next cycle, before its latch edge
    converter_run(tmp_path, decisions=[(4, 5, 0.3, True), (9, 20, 2.7, rising)])
    assert run_converter_post(tmp_path)["decision_margin_ns"] == pytest.approx(1.2 - 2.7, abs=0.02)


@pytest.mark.parametrize("kicks", [{7: 4.0, 30: -9.0}, {7: -9.0, 30: 4.0}, {7: 9.0, 30: -4.0}, {7: -4.0, 30: 9.0}])
def test_converter_post_takes_the_largest_move_after_the_latch_edge(tmp_path, kicks):
    converter_run(tmp_path, kicks=kicks)
    assert run_converter_post(tmp_path)["settling_error_mv"] == pytest.approx(9.0, abs=0.01)


@pytest.mark.parametrize("name", ["startup.txt", "reference.txt"])
def test_startup_post_fails_on_swapped_well_columns(tmp_path, name):
    startup_run(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xdut.wellp) v(xdut.welln)", "v(xdut.welln) v(xdut.wellp)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="columns"):
        post.startup(tmp_path, read_figures(tmp_path / "run.log"))


def test_tha_post_fails_without_the_vector_names(tmp_path):
    tha_run(tmp_path)
    path = tmp_path / "held.txt"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(MeasurementError, match="wr_vecnames"):
        post.tha(tmp_path, read_figures(tmp_path / "run.log"))


# latch delays

@pytest.mark.parametrize("decisions", [
    [(4, 5, 0.3, True), (9, 20, 0.9, False)],
    [(4, 5, 0.9, False), (9, 20, 0.3, True)],
    [(4, 5, 0.9, True), (9, 5, 0.3, True)],
])
def test_converter_post_gives_the_shortest_and_longest_latch_delay(tmp_path, decisions):
    # each synthetic decision also returns 0.1 ns after a neighbouring latch edge
    converter_run(tmp_path, decisions=decisions)
    results = run_converter_post(tmp_path)
    print(f"latch delays {results['latch_delay_min_ns']:.3f} to {results['latch_delay_max_ns']:.3f} ns")
    assert results["latch_delay_min_ns"] == pytest.approx(0.1, abs=0.02)
    assert results["latch_delay_max_ns"] == pytest.approx(0.9, abs=0.02)


def test_converter_post_leaves_out_latch_delays_when_no_bit_changes(tmp_path):
    converter_run(tmp_path)
    results = run_converter_post(tmp_path)
    assert "latch_delay_min_ns" not in results and "latch_delay_max_ns" not in results


@pytest.mark.parametrize("decisions", [[5.5e-9, 10.4e-9], [10.4e-9, 5.5e-9]])
def test_latch_delays_pick_the_extremes_in_either_order(decisions):
    edges = [0.15e-9, 5.15e-9, 10.15e-9]
    assert post.latch_delays(edges, decisions, 1e-9) == pytest.approx((0.25e-9, 0.35e-9))


def test_latch_delays_ignore_decisions_before_the_record():
    edges = [0.15e-9, 5.15e-9, 10.15e-9]
    assert post.latch_delays(edges, [0.23e-9, 5.5e-9, 10.4e-9], 5e-9) == pytest.approx((0.25e-9, 0.35e-9))


def test_latch_delays_refuse_a_decision_before_any_latch_edge():
    with pytest.raises(MeasurementError):
        post.latch_delays([5.15e-9], [5.0e-9, 5.5e-9], 1e-9)


# ladder post

def ladder_log(folder, trips_mv):
    write_run_log(folder, **{f"trip_mv_{k}": trip for k, trip in enumerate(trips_mv, 1)})


def test_ladder_post_gives_zero_for_ideal_trip_points(tmp_path):
    ladder_log(tmp_path, [50.0 * (k - 8) for k in range(1, 16)])
    results = post.ladder(tmp_path, read_figures(tmp_path / "run.log"))
    assert results["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert results["inl_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("shift_mv", [15.0, -15.0])
def test_ladder_post_gives_the_model_dnl_of_a_moved_trip_point(tmp_path, shift_mv):
    trips = [50.0 * (k - 8) for k in range(1, 16)]
    trips[9] += shift_mv
    ladder_log(tmp_path, trips)
    results = post.ladder(tmp_path, read_figures(tmp_path / "run.log"))
    assert results["dnl_lsb"] == pytest.approx(0.3)
    assert results["inl_lsb"] == pytest.approx(0.3)


def test_ladder_post_fails_on_a_missing_trip_point(tmp_path):
    ladder_log(tmp_path, [50.0 * (k - 8) for k in range(1, 15)])
    with pytest.raises(MeasurementError, match="trip_mv_15"):
        post.ladder(tmp_path, read_figures(tmp_path / "run.log"))
