"""Tests of the model bench's block simulations."""

import math

import numpy as np
import pytest

from squall import blocks
from squall.blocks import (band_noise, cycle_edges, device_totals, integrate_spectrum, read_device_noise, read_held,
                           tha_resistors)
from squall.waves import MeasurementError

VDD = 1.8
PERIOD = 5e-9
CLOCK_FALL = 2.5e-9


def lorentzian(frequency, plateau, corner):
    return plateau / (1 + (frequency / corner) ** 2)


def lorentzian_integral(start, stop, plateau, corner):
    return plateau * corner * (math.atan(stop / corner) - math.atan(start / corner))


# noise integral

def test_integral_of_a_first_order_roll_off():
    frequency = np.logspace(3, 11, 8 * 20 + 1)
    density = lorentzian(frequency, 2.4e-18, 3.4e9)
    print("integrating a 3.4 GHz first-order roll-off at 20 points a decade")
    result = integrate_spectrum(frequency, density)
    assert result[0] == 0
    assert np.all(np.diff(result) > 0)
    assert result[-1] == pytest.approx(lorentzian_integral(1e3, 1e11, 2.4e-18, 3.4e9), rel=1e-3)


def test_integral_of_power_laws_is_exact():
    frequency = np.logspace(2, 6, 5)
    print("integrating white, 1/f and 1/f^2 densities on one point a decade")
    assert integrate_spectrum(frequency, np.full(5, 3e-16))[-1] == pytest.approx(3e-16 * (1e6 - 1e2))
    assert integrate_spectrum(frequency, 1e-12 / frequency)[-1] == pytest.approx(1e-12 * math.log(1e4))
    assert integrate_spectrum(frequency, 1e-8 / frequency ** 2)[-1] == pytest.approx(1e-8 * (1e-2 - 1e-6))


def test_integral_passes_through_zero_densities():
    frequency = np.array([1.0, 2.0, 3.0, 4.0])
    print("integrating a density that is zero in its middle")
    assert integrate_spectrum(frequency, np.array([1.0, 0.0, 0.0, 1.0]))[-1] == pytest.approx(1.0)


@pytest.mark.parametrize("frequency, density", [
    ([1e3], [1e-18]),
    ([1e3, 1e4, 1e5], [1e-18, 1e-18]),
    ([1e3, 1e3, 1e5], [1e-18, 1e-18, 1e-18]),
    ([0.0, 1e4, 1e5], [1e-18, 1e-18, 1e-18]),
    ([1e3, 1e4, 1e5], [1e-18, -1e-18, 1e-18]),
    ([1e3, 1e4, 1e5], [1e-18, float("nan"), 1e-18]),
])
def test_integral_refuses_a_bad_spectrum(frequency, density):
    print(f"integrating {density} at {frequency}")
    with pytest.raises(MeasurementError):
        integrate_spectrum(frequency, density)


# noise files

def write_spectrum(path, frequency, density):
    path.write_text("".join(f" {f:.8e}  {math.sqrt(s):.8e} \n" for f, s in zip(frequency, density)))


def write_devices(path, entries):
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in entries.items()))


def noise_folder(tmp_path, resistor=1e-6, top=1e11):
    """Spectra and device lists as ngspice writes them, for a track run and a hold run."""
    frequency = np.logspace(3, math.log10(top), 20 * round(math.log10(top) - 3) + 1)
    for label, plateau in (("track", 2.4e-18), ("hold", 4e-17)):
        density = lorentzian(frequency, plateau, 1e9)
        total = math.sqrt(integrate_spectrum(frequency, density)[-1])
        write_spectrum(tmp_path / f"noise_{label}.txt", frequency, density)
        rest = math.sqrt(total ** 2 - 2 * resistor ** 2)
        write_devices(tmp_path / f"noise_{label}_devices.txt", {
            "inoise_total": 1.0,
            "onoise_total": total,
            "onoise_total.m.xtha.x31.msky130_fd_pr__nfet_01v8": rest,
            "onoise_total.m.xtha.x31.msky130_fd_pr__nfet_01v8.id": rest,
            "onoise_total_r.xtha.x1.x0.rbody": resistor,
            "onoise_total_r.xtha.x1.x0.rbody_thermal": resistor,
            "onoise_total_r.xtha.x1.x0.rhead": resistor,
            "onoise_total_r.xtha.x1.x0.rhead_1overf": 0.0,
            "onoise_total_r.xtha.x1.x0.rhead_thermal": resistor,
            "onoise_total_r.xload.xladder.xseg1.rbody": 0.0,
        })
    return frequency


def test_device_totals_leave_out_generators():
    contributions = {"rinp": 3.0, "rinp_thermal": 3.0, "rinp_1overf": 0.0, "m.x1.mn": 4.0, "m.x1.mn.id": 4.0,
                     "m.x1.mn.1overf": 0.0, "r.x2.x0.rbody": 1.0, "r.x2.x0.rbody_thermal": 1.0}
    print("separating devices from their generators")
    assert device_totals(contributions) == {"rinp": 3.0, "m.x1.mn": 4.0, "r.x2.x0.rbody": 1.0}


def test_tha_resistors_are_only_those_inside_the_tha():
    devices = {"r.xtha.x1.x0.rbody": 1.0, "r.xtha.x1.x0.rhead": 1.0, "r.xload.xladder.xseg1.rbody": 1.0,
               "m.xtha.x31.msky130_fd_pr__nfet_01v8": 1.0, "rinp": 1.0}
    print("picking the poly resistor pieces of the tha")
    assert sorted(tha_resistors(devices)) == ["r.xtha.x1.x0.rbody", "r.xtha.x1.x0.rhead"]


def test_noise_of_a_made_up_run(tmp_path):
    noise_folder(tmp_path)
    print(f"reading made-up noise runs in {tmp_path}")
    estimate = blocks.read_noise(tmp_path, 1e3, 1e11)
    track = math.sqrt(lorentzian_integral(1e3, 1e11, 2.4e-18, 1e9))
    assert estimate.track_rms_v == pytest.approx(track, rel=1e-3)
    assert estimate.resistor_share == pytest.approx(2 * 1e-12 / estimate.hold_rms_v ** 2, rel=1e-3)
    assert 0 < estimate.track_tail_share < 0.02


def test_silent_resistors_fail(tmp_path):
    noise_folder(tmp_path, resistor=0.0)
    print("reading a hold run in which the resistors make no noise")
    with pytest.raises(MeasurementError, match="no noise"):
        blocks.read_noise(tmp_path, 1e3, 1e11)


def test_a_band_that_stops_too_low_fails(tmp_path):
    noise_folder(tmp_path, top=1e9)
    print("reading a run that stops at the corner of its roll-off")
    with pytest.raises(MeasurementError, match="band must reach higher"):
        band_noise(tmp_path, "track", 1e3, 1e9)


def test_a_band_other_than_the_one_asked_for_fails(tmp_path):
    noise_folder(tmp_path)
    print("reading a run against another band")
    with pytest.raises(MeasurementError, match="runs from"):
        band_noise(tmp_path, "track", 1e3, 1e12)


def test_devices_that_disagree_with_the_total_fail(tmp_path):
    noise_folder(tmp_path)
    path = tmp_path / "noise_track_devices.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if ".x31." not in line))
    print("reading a device list that is missing its largest device")
    with pytest.raises(MeasurementError, match="sum of its devices"):
        band_noise(tmp_path, "track", 1e3, 1e11)


def rewrite_device(path, name, scale):
    """Scale one entry of a device list, and its generator where it has one."""
    lines = []
    for line in path.read_text().splitlines():
        entry, _, value = line.partition(" = ")
        if entry in (name, name + ".id"):
            line = f"{entry} = {float(value) * scale:.10e}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("scale", [1.05, 0.95, 1.021, 0.979])
def test_a_total_outside_the_tolerance_of_the_integral_fails(tmp_path, scale):
    noise_folder(tmp_path)
    rewrite_device(tmp_path / "noise_track_devices.txt", "onoise_total", scale)
    print(f"reading a track run whose printed total is {scale:g} times its integral")
    with pytest.raises(MeasurementError, match="ngspice's total"):
        band_noise(tmp_path, "track", 1e3, 1e11)


@pytest.mark.parametrize("scale", [1.019, 0.981])
def test_a_total_inside_the_tolerance_of_the_integral_passes(tmp_path, scale):
    noise_folder(tmp_path)
    rewrite_device(tmp_path / "noise_track_devices.txt", "onoise_total", scale)
    print(f"reading a track run whose printed total is {scale:g} times its integral")
    rms, _, _ = band_noise(tmp_path, "track", 1e3, 1e11)
    assert rms == pytest.approx(math.sqrt(lorentzian_integral(1e3, 1e11, 2.4e-18, 1e9)), rel=1e-3)


@pytest.mark.parametrize("scale, refused", [(1.05, True), (0.95, True), (1.021, True), (0.979, True),
                                            (1.019, False), (0.981, False)])
def test_devices_are_held_to_the_tolerance_of_the_integral(tmp_path, scale, refused):
    noise_folder(tmp_path)
    # resize the one large device so that the devices sum to the given share of the integral
    path = tmp_path / "noise_track_devices.txt"
    _, contributions = read_device_noise(path)
    devices = device_totals(contributions)
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    device = "m.xtha.x31.msky130_fd_pr__nfet_01v8"
    others = summed ** 2 - devices[device] ** 2
    wanted = math.sqrt((scale * summed) ** 2 - others)
    rewrite_device(path, "onoise_total." + device, wanted / devices[device])
    print(f"reading a track run whose devices sum to {scale:g} times its integral")
    if refused:
        with pytest.raises(MeasurementError, match="sum of its devices"):
            band_noise(tmp_path, "track", 1e3, 1e11)
    else:
        band_noise(tmp_path, "track", 1e3, 1e11)


@pytest.mark.parametrize("text", ["", "inoise_total = 1\n", "onoise_total = 1e-4\n", "onoise_total = nan\nrinp = 1\n",
                                  "onoise_total = 1e-4\nonoise_total_rinp = 1e-4 extra\n"])
def test_garbled_device_lists_fail(tmp_path, text):
    path = tmp_path / "devices.txt"
    path.write_text(text)
    print(f"reading the device list {text!r}")
    with pytest.raises(MeasurementError):
        read_device_noise(path)


def test_missing_noise_files_fail(tmp_path):
    print("reading an empty folder")
    with pytest.raises(MeasurementError):
        blocks.read_noise(tmp_path)


# edges of the held record

def ramps(time, edges, first_level, edge=50e-12):
    """A waveform that toggles between 0 and VDD with a linear edge centred on each given instant."""
    points, levels = [time[0]], [first_level]
    level = first_level
    for instant in edges:
        points += [instant - edge / 2, instant + edge / 2]
        level = VDD - level
        levels += [VDD - level, level]
    points.append(time[-1])
    levels.append(level)
    return np.interp(time, points, levels)


def clock_waves(cycles, trk_delay=0.12e-9, lat_delay=0.1e-9, step=7e-12):
    """trk and lat of a made-up clock generator: trk falls after CLK falls, lat rises with CLK."""
    time = np.arange(0, CLOCK_FALL + cycles * PERIOD + step, step)
    starts = CLOCK_FALL + PERIOD * np.arange(cycles)
    trk = ramps(time, [t for start in starts for t in (start + trk_delay, start + 3.9e-9)], VDD)
    lat = ramps(time, [t for start in starts for t in (start, start + PERIOD / 2 + lat_delay)], VDD)
    return time, trk, lat


def test_edges_of_a_made_up_clock():
    cycles = 6
    time, trk, lat = clock_waves(cycles)
    print("finding trk and lat edges in six made-up cycles")
    samples, latches = cycle_edges(time, trk, lat, VDD / 2, CLOCK_FALL + 2 * PERIOD, PERIOD, cycles - 2)
    expected = CLOCK_FALL + PERIOD * np.arange(2, cycles)
    assert samples == pytest.approx(expected + 0.12e-9, abs=1e-15)
    assert latches == pytest.approx(expected + PERIOD / 2 + 0.1e-9, abs=1e-15)


def test_a_cycle_without_its_latch_edge_fails():
    time, trk, lat = clock_waves(5)
    lat[(time > CLOCK_FALL + 3 * PERIOD) & (time < CLOCK_FALL + 4 * PERIOD)] = VDD
    print("finding edges where one lat pulse is missing")
    with pytest.raises(MeasurementError, match="cycle 1"):
        cycle_edges(time, trk, lat, VDD / 2, CLOCK_FALL + 2 * PERIOD, PERIOD, 3)


def test_a_record_that_ends_early_fails():
    time, trk, lat = clock_waves(4)
    print("asking for more cycles than the record holds")
    with pytest.raises(MeasurementError, match="record ends"):
        cycle_edges(time, trk, lat, VDD / 2, CLOCK_FALL + 2 * PERIOD, PERIOD, 3)


def write_held_run(folder, cycles=4, lines=None, wave=None):
    time, trk, lat = clock_waves(cycles + 2)
    held = wave(time) if wave else 0.3 * np.sin(2 * np.pi * 1e8 * time)
    outp, outn = 1.0 + held / 2, 1.0 - held / 2
    rows = "".join(f" {t:.8e} {a:.8e} {b:.8e} {c:.8e} {d:.8e}\n" for t, a, b, c, d in zip(time, trk, lat, outp, outn))
    (folder / "held.txt").write_text(" time v(trk) v(lat) v(outp) v(outn)\n" + rows)
    figures = {"supply_v": VDD, "tone_hz": 809.375e6, "tone_n_hz": 809.375e6, "amplitude_v": 0.4, "phase_deg": 0,
               "phase_n_deg": 0, "tone_delay_s": 0, "common_mode_v": 0.43, "period_s": PERIOD,
               "clock_fall_s": CLOCK_FALL}
    text = "".join(f"{name} = {value}\n" for name, value in figures.items())
    for old, new in (lines or {}).items():
        text = text.replace(old, new)
    (folder / "held.log").write_text(text)
    return time, held


def test_held_record_of_a_made_up_run(tmp_path):
    time, held = write_held_run(tmp_path)
    print("reading a made-up held record of four cycles")
    record = read_held(tmp_path, tmp_path / "held.log", samples=4)
    assert record.tone_hz == 809.375e6 and record.amplitude_v == 0.4 and record.period_s == PERIOD
    assert record.held_v == pytest.approx(np.interp(record.latch_times, time, held), abs=1e-6)
    assert record.held_v.size == 4


def test_held_record_starts_after_the_settling_cycles(tmp_path):
    # The held output steps by 10 mV 1 ns after each clock fall, between the sampling and latch edges,
    # so each latch edge reads its own cycle's index and each sampling edge the one before.
    def staircase(time):
        return 0.01 * np.floor((time - CLOCK_FALL - 1e-9) / PERIOD)

    write_held_run(tmp_path, cycles=4, wave=staircase)
    print("reading a held record whose output steps once a cycle")
    record = read_held(tmp_path, tmp_path / "held.log", samples=4)
    starts = CLOCK_FALL + PERIOD * np.arange(2, 6)
    assert record.first_clock_fall_s == pytest.approx(CLOCK_FALL + 2 * PERIOD, abs=1e-15)
    assert record.sample_times == pytest.approx(starts + 0.12e-9, abs=1e-15)
    assert record.latch_times == pytest.approx(starts + PERIOD / 2 + 0.1e-9, abs=1e-15)
    assert record.held_v[0] == pytest.approx(0.02, abs=1e-9)
    assert record.held_v == pytest.approx([0.02, 0.03, 0.04, 0.05], abs=1e-9)


@pytest.mark.parametrize("old, new", [
    ("period_s = 5e-09\n", ""),
    ("amplitude_v = 0.4", "amplitude_v = nan"),
    ("phase_n_deg = 0", "phase_n_deg = 90"),
    ("tone_delay_s = 0", "tone_delay_s = 1e-9"),
])
def test_held_record_refuses_a_bad_log(tmp_path, old, new):
    write_held_run(tmp_path, lines={old: new})
    print(f"reading a held log with {old.strip()!r} made {new.strip()!r}")
    with pytest.raises(MeasurementError):
        read_held(tmp_path, tmp_path / "held.log", samples=4)


def test_held_record_refuses_a_garbled_waveform(tmp_path):
    write_held_run(tmp_path)
    path = tmp_path / "held.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    print("reading a held record with a garbled row")
    with pytest.raises(MeasurementError):
        read_held(tmp_path, tmp_path / "held.log", samples=4)


def test_held_record_without_its_waveform_fails(tmp_path):
    write_held_run(tmp_path)
    (tmp_path / "held.txt").unlink()
    print("reading a held run whose waveform file is missing")
    with pytest.raises(MeasurementError, match="no such file"):
        read_held(tmp_path, tmp_path / "held.log", samples=4)


# decks

def test_decks_place_the_upper_levels_without_their_includes():
    print("composing the decks from the cells and the converter bench")
    for text in (blocks.held_deck("h.spice", "n.spice"), blocks.noise_deck("h.spice", "n.spice"),
                 blocks.converter_deck("h.spice", "n.spice")):
        includes = [line for line in text.splitlines() if line.lower().startswith(".include")]
        assert includes == ['.include "h.spice"', '.include "n.spice"']
        assert "$ROOT" not in text
    converter = blocks.converter_deck("h.spice", "n.spice")
    assert converter.splitlines()[0] == (blocks.BENCHES / "converter.sp").read_text().splitlines()[0]
    assert f'simulation="{blocks.ROOT}/build/encoder/encoder_cosim.so"' in converter


def test_noise_deck_avoids_klu():
    text = blocks.noise_deck("h.spice", "n.spice")
    print("checking the solver of the noise deck")
    assert "klu" not in text.lower()
    assert ".options sparse" in text
