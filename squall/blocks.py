"""Block simulations of the model bench"""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import post
from .statics import find_errors, program
from .waves import MeasurementError, need, read_figures, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"

TONE_HZ = 809.375e6
PEAK_V = 0.2
INPUT_COMMON_MODE = 0.43
REFERENCE_LOW = 0.73
REFERENCE_HIGH = 1.13
SOURCE_OHMS = 50
REFERENCE_OHMS = 10
BIAS_AMPS = 20e-6
PERIOD_NS = 5.0
CLOCK_FALL_NS = 2.5
CLOCK_EDGE_PS = 50
SETTLING_CYCLES = 2
# 32 samples give the fit the same gain and HD3 within 1 dB as 64 in half the CPU time. They are
# not a coherent record (129.5 tone cycles), but their sampling phases cover the whole tone cycle.
SAMPLES = 32

# The follower's noise in hold is read from 1 kHz, because the off switch puts its own kT/C below that.
# Above 100 GHz only the parasitic resistor networks inside the device models add noise, and the
# sampling edge and the latches cannot follow it.
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 100e9
NOISE_POINTS_PER_DECADE = 20
# share of the noise power that a first-order roll-off from the top of the band would still add
TAIL_LIMIT = 0.1
# agreement of the integral of the spectrum with the integral that ngspice prints
INTEGRAL_TOLERANCE = 0.02
HELD_VECTORS = ["v(trk)", "v(lat)", "v(outp)", "v(outn)"]


class SimulationError(RuntimeError):
    """A block simulation that failed or printed something that cannot be used."""


@dataclass
class HeldRecord:
    tone_hz: float
    amplitude_v: float
    phase_deg: float
    common_mode_v: float
    period_s: float
    first_clock_fall_s: float
    sample_times: np.ndarray
    latch_times: np.ndarray
    held_v: np.ndarray


@dataclass
class NoiseEstimate:
    track_rms_v: float
    hold_rms_v: float
    resistor_share: float
    track_tail_share: float
    hold_tail_share: float
    start_hz: float
    stop_hz: float


@dataclass
class ConverterRun:
    sndr_db: float
    figures: dict
    results: dict


def without_includes(lines):
    """Netlist lines without their .include lines, for decks that already include the leaf cells."""
    return [line for line in lines if not re.match(r"\s*\.include\b", line, re.I)]


def run_ngspice(deck_text, folder, name):
    """Write a deck, run it in batch and return its log, refusing any run that reports an error."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck_text)
    print(f"running {deck_path}", flush=True)
    done = subprocess.run(program("-b", deck_path), cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    log_path = folder / f"{name}.log"
    log_path.write_text(done.stdout)
    errors = find_errors(done.stdout)
    if errors:
        raise SimulationError(f"{name}: ngspice: " + "; ".join(errors[:3]))
    if done.returncode:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}, see {log_path}")
    return log_path


def deck_start(header, netlist, title):
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', ""]
    lines += without_includes((CELLS / "tha_load.sp").read_text().splitlines())
    lines += ["", "* supplies and bias", "vdd vdd 0 {vdd}", "vss vss 0 0", f"iref vdd ibias {BIAS_AMPS:g}",
              "xbias ibias vbp vdd vss bias", ""]
    lines += ["* ladder ends", f"vrefp refp_source 0 {REFERENCE_HIGH}", f"rrefp refp_source vrefp {REFERENCE_OHMS}",
              f"vrefn refn_source 0 {REFERENCE_LOW}", f"rrefn refn_source vrefn {REFERENCE_OHMS}", ""]
    return lines


def held_deck(header, netlist, samples=SAMPLES):
    stop_ns = CLOCK_FALL_NS + (SETTLING_CYCLES + samples) * PERIOD_NS
    high_ns = PERIOD_NS / 2 - CLOCK_EDGE_PS / 1000
    lines = deck_start(header, netlist, "Track-and-hold held record for the model")
    lines += ["* clock through 50 ohm, falling at 2.5 ns + k x 5 ns",
              f"vclk clk_source 0 pulse({{vdd}} 0 {CLOCK_FALL_NS:g}n {CLOCK_EDGE_PS}p {CLOCK_EDGE_PS}p "
              f"{high_ns:g}n {PERIOD_NS:g}n)",
              f"rclk clk_source clk {SOURCE_OHMS}", ""]
    lines += ["* tone through 50 ohm a side",
              f"vcmp inp_source tonep dc {INPUT_COMMON_MODE}", f"vcmn inn_source tonen dc {INPUT_COMMON_MODE}",
              f"vtonep tonep 0 sin(0 {PEAK_V} {TONE_HZ:.7g} 0 0 0)",
              f"vtonen tonen 0 sin(0 {-PEAK_V} {TONE_HZ:.7g} 0 0 0)",
              f"rsrcp inp_source inp {SOURCE_OHMS}", f"rsrcn inn_source inn {SOURCE_OHMS}", ""]
    lines += ["* clocks, track-and-hold and its comparator array",
              "xclkgen clk trk trk_b lat enc_clk prst_b vdd vss clkgen",
              "xtha inp inn outp outn trk trk_b vbp vdd vss tha",
              "xload outp outn vrefn vrefp ibias lat prst_b vdd vss tha_load", ""]
    lines += [".options klu trtol=1", ".save " + " ".join(HELD_VECTORS), ""]
    lines += [".control", f"tran 10p {stop_ns:g}n 0 50p", ""]
    lines += ["* describe the stimulus from the sources",
              "let supply_v = @vdd[dc]",
              "let tone_hz = @vtonep[sin][2]",
              "let tone_n_hz = @vtonen[sin][2]",
              "let amplitude_v = @vtonep[sin][1] - @vtonen[sin][1]",
              "let phase_deg = @vtonep[sin][5]",
              "let phase_n_deg = @vtonen[sin][5]",
              "let tone_delay_s = max(abs(@vtonep[sin][3]), abs(@vtonen[sin][3]))",
              "let common_mode_v = (@vcmp[dc] + @vcmn[dc])/2",
              "let period_s = @vclk[pulse][6]",
              "let clock_fall_s = @vclk[pulse][2]"]
    lines += [f'echo "{name} = ${"&"}{name}"' for name in
              ("supply_v", "tone_hz", "tone_n_hz", "amplitude_v", "phase_deg", "phase_n_deg", "tone_delay_s",
               "common_mode_v", "period_s", "clock_fall_s")]
    # 16 digits, so that the tiny steps at a clock edge still print as increasing times
    lines += ["", "set numdgt=15", "set wr_singlescale", "set wr_vecnames", "wrdata held.txt " + " ".join(HELD_VECTORS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(time, values, level, rising):
    """Times at which a waveform crosses a level in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 2:
        raise MeasurementError("a waveform needs at least two points and one value a time point")
    return post.crossings(time, values, level, rising)


def cycle_edges(time, trk, lat, level, first_window_s, period_s, cycles):
    """The sampling edge (trk falling) and latch edge (lat rising) of each cycle.

    Cycle k runs from first_window_s + k periods for one period, and must hold
    exactly one edge of each kind, with the latch edge after the sampling edge.
    """
    if period_s <= 0 or cycles < 1:
        raise MeasurementError(f"no cycles to read with a period of {period_s:g} s")
    if first_window_s + cycles * period_s > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"the record ends at {time[-1]:.4g} s, before cycle {cycles} ends")
    falls = crossings(time, trk, level, rising=False)
    rises = crossings(time, lat, level, rising=True)
    samples, latches = [], []
    for cycle in range(cycles):
        start = first_window_s + cycle * period_s
        end = start + period_s
        fall = falls[(falls >= start) & (falls < end)]
        rise = rises[(rises >= start) & (rises < end)]
        if fall.size != 1 or rise.size != 1 or rise[0] <= fall[0]:
            raise MeasurementError(f"cycle {cycle} from {start * 1e9:.3f} ns holds {fall.size} trk falls and "
                                   f"{rise.size} lat rises, not one of each in that order")
        samples.append(fall[0])
        latches.append(rise[0])
    return np.array(samples), np.array(latches)


def read_held(folder, log_path, samples=SAMPLES):
    figures = read_figures(log_path)
    values = {name: need(figures, name) for name in
              ("supply_v", "tone_hz", "tone_n_hz", "amplitude_v", "phase_deg", "phase_n_deg", "tone_delay_s",
               "common_mode_v", "period_s", "clock_fall_s")}
    if values["tone_hz"] != values["tone_n_hz"] or values["phase_deg"] != values["phase_n_deg"]:
        raise MeasurementError("the two halves of the tone differ in frequency or phase")
    if values["tone_delay_s"] != 0:
        raise MeasurementError(f"the tone starts {values['tone_delay_s']:g} s late")
    if values["supply_v"] <= 0 or values["period_s"] <= 0:
        raise MeasurementError("the supply and the clock period must be positive")

    # find each cycle's edges at half the supply
    time, waves = read_wrdata(folder / "held.txt", HELD_VECTORS, header=True)
    level = values["supply_v"] / 2
    period = values["period_s"]
    sample_times, latch_times = cycle_edges(time, waves["v(trk)"], waves["v(lat)"], level,
                                            values["clock_fall_s"] + SETTLING_CYCLES * period, period, samples)

    # read the held output at each latch edge
    held = np.interp(latch_times, time, waves["v(outp)"] - waves["v(outn)"])
    return HeldRecord(values["tone_hz"], values["amplitude_v"], values["phase_deg"], values["common_mode_v"], period,
                      values["clock_fall_s"] + SETTLING_CYCLES * period, sample_times, latch_times, held)


def held_record(header, netlist, folder, samples=SAMPLES):
    """The track-and-hold held output at 809.375 MHz, read at each latch edge after two settling cycles."""
    folder = Path(folder)
    log_path = run_ngspice(held_deck(header, netlist, samples), folder, "held")
    return read_held(folder, log_path, samples)


def noise_deck(header, netlist, start_hz=NOISE_START_HZ, stop_hz=NOISE_STOP_HZ,
               points_per_decade=NOISE_POINTS_PER_DECADE):
    lines = deck_start(header, netlist, "Track-and-hold noise for the model")
    lines += ["* switches in track", f"vtrk trk_source 0 {{vdd}}", f"rtrk trk_source trk {SOURCE_OHMS}",
              "vtrk_b trk_b_source 0 0", f"rtrk_b trk_b_source trk_b {SOURCE_OHMS}", ""]
    lines += ["* latches in reset, preamp outputs shorted as in track", "vlat lat 0 0", "vprst prst_b 0 0", ""]
    lines += ["* inputs at the common mode", f"vinp inp_source 0 dc {INPUT_COMMON_MODE} ac 1",
              f"rinp inp_source inp {SOURCE_OHMS}", f"vinn inn_source 0 dc {INPUT_COMMON_MODE}",
              f"rinn inn_source inn {SOURCE_OHMS}", ""]
    lines += ["* track-and-hold and its comparator array", "xtha inp inn outp outn trk trk_b vbp vdd vss tha",
              "xload outp outn vrefn vrefp ibias lat prst_b vdd vss tha_load", ""]
    # KLU gives wrong noise, so the sparse solver is named. Plain Newton steps never reach the preamps' operating point.
    lines += [".options sparse noopiter", ""]
    sweep = f"vinp dec {points_per_decade} {start_hz:g} {stop_hz:g} 1"
    lines += [".control", "* sample noise on the hold nodes in track", f"noise v(xtha.holdp, xtha.holdn) {sweep}",
              "print all > noise_track_devices.txt", "setplot noise1", "set wr_singlescale",
              "wrdata noise_track.txt onoise_spectrum", ""]
    # A second noise analysis with another output crashes ngspice unless the circuit is reset first.
    lines += ["* follower noise at the outputs in hold", "reset", "let supply = @vdd[dc]", "alter vtrk dc = 0",
              "alter vtrk_b dc = $&supply", "alter vprst dc = $&supply", f"noise v(outp, outn) {sweep}", "print all > noise_hold_devices.txt",
              "setplot noise3", "wrdata noise_hold.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def integrate_spectrum(frequency, density):
    """Cumulative integral of a noise power density (V^2/Hz) from the first frequency, in V^2.

    Each interval is taken as a power law between its ends, which is exact for
    white and flicker noise and for the 1/f^2 tail of an RC roll-off.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("a spectrum needs at least two points and one density a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("a spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies of a spectrum must be positive and increasing")
    if np.any(density < 0):
        raise MeasurementError("a noise power density is negative")

    # integrate S0 (f/f0)^slope over each interval, or take a trapezoid where a density is zero
    f0, f1 = frequency[:-1], frequency[1:]
    s0, s1 = density[:-1], density[1:]
    pieces = 0.5 * (s0 + s1) * (f1 - f0)
    positive = (s0 > 0) & (s1 > 0)
    ratio = f1[positive] / f0[positive]
    exponent = np.log(s1[positive] / s0[positive]) / np.log(ratio) + 1
    logarithmic = np.abs(exponent) < 1e-9
    growth = np.where(logarithmic, np.log(ratio), (ratio ** exponent - 1) / np.where(logarithmic, 1, exponent))
    pieces[positive] = s0[positive] * f0[positive] * growth
    return np.concatenate([[0.0], np.cumsum(pieces)])


def tail_share(frequency, density, integral):
    """Share of the noise power that a first-order roll-off would still add above the band."""
    tail = density[-1] * frequency[-1]
    return float(tail / (integral + tail))


def read_spectrum(path):
    """Frequency and noise power density (V^2/Hz) from a wrdata file of onoise_spectrum."""
    frequency, vectors = read_wrdata(path, ["onoise_spectrum"])
    return frequency, vectors["onoise_spectrum"] ** 2


def read_device_noise(path):
    """Total integrated output noise and that of each device and generator, in V rms, from 'print all'.

    ngspice names a resistor's generators rname_thermal and a MOSFET's m.name.id,
    so the whole-device entries are found by their names.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("onoise_total"):
            continue
        if len(words) != 3 or words[1] != "=":
            raise MeasurementError(f"{path}: garbled line {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasurementError(f"{path}: garbled line {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"{path}: {words[0]} is {words[2]}")
        found[words[0]] = value
    if "onoise_total" not in found:
        raise MeasurementError(f"{path}: no onoise_total")
    total = found.pop("onoise_total")
    contributions = {name[len("onoise_total") + 1:]: value for name, value in found.items()}
    if not contributions:
        raise MeasurementError(f"{path}: no device contributions (run .noise with pts_per_summary)")
    return total, contributions


def device_totals(contributions):
    """The whole-device entries of a noise breakdown, without the generators inside each."""
    names = set(contributions)

    def generator(name):
        return any(separator in name and name.rsplit(separator, 1)[0] in names for separator in "._")

    return {name: value for name, value in contributions.items() if not generator(name)}


def tha_resistors(devices):
    """Poly resistor pieces inside the track-and-hold, named as in r.xtha.x12.x0.rbody."""
    return {name: value for name, value in devices.items() if re.fullmatch(r"r\.xtha\.(\w+\.)*(rbody|rhead)", name)}


def band_noise(folder, label, start_hz, stop_hz):
    """Integrated noise of one run (V rms), its tail share and its devices, checked against ngspice's own sums."""
    frequency, power = read_spectrum(Path(folder) / f"noise_{label}.txt")
    if not (math.isclose(frequency[0], start_hz, rel_tol=1e-6) and math.isclose(frequency[-1], stop_hz, rel_tol=1e-6)):
        raise MeasurementError(f"the {label} spectrum runs from {frequency[0]:g} to {frequency[-1]:g} Hz")
    integral = integrate_spectrum(frequency, power)[-1]
    if integral <= 0:
        raise MeasurementError(f"the {label} noise integrates to {integral:g} V^2")
    rms = math.sqrt(integral)

    # compare with the totals that ngspice integrated itself
    total, contributions = read_device_noise(Path(folder) / f"noise_{label}_devices.txt")
    devices = device_totals(contributions)
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    for name, value in (("ngspice's total", total), ("the sum of its devices", summed)):
        if abs(rms - value) > INTEGRAL_TOLERANCE * rms:
            raise MeasurementError(f"the {label} spectrum integrates to {1e6 * rms:.2f} uV rms, "
                                   f"{name} to {1e6 * value:.2f} uV rms")

    # the band must hold nearly all of the noise
    tail = tail_share(frequency, power, integral)
    if tail > TAIL_LIMIT:
        raise MeasurementError(f"the {label} noise would grow by {100 * tail:.1f} % above {stop_hz:g} Hz, "
                               f"so the band must reach higher")
    return rms, tail, devices


def read_noise(folder, start_hz=NOISE_START_HZ, stop_hz=NOISE_STOP_HZ):
    results = {}
    for label in ("track", "hold"):
        rms, tail, devices = band_noise(folder, label, start_hz, stop_hz)
        resistors = tha_resistors(devices)
        share = sum(value ** 2 for value in resistors.values()) / rms ** 2
        results[label] = (rms, tail, share, len(resistors))
        print(f"{label}: {1e6 * rms:.2f} uV rms from {start_hz:g} to {stop_hz:g} Hz, tail {100 * tail:.2f} %, "
              f"{len(resistors)} poly resistor pieces of the tha give {100 * share:.3g} %", flush=True)

    # A silent resistor model would drop the bias resistors of the extra devices from the follower noise.
    _, _, share, count = results["hold"]
    if count == 0:
        raise MeasurementError("no poly resistor of the track-and-hold appears in the hold noise")
    if not share > 0:
        raise MeasurementError("the poly resistors of the track-and-hold make no noise in hold")
    return NoiseEstimate(results["track"][0], results["hold"][0], share, results["track"][1], results["hold"][1],
                         start_hz, stop_hz)


def noise_estimate(header, netlist, folder, start_hz=NOISE_START_HZ, stop_hz=NOISE_STOP_HZ):
    """kT/C noise on the hold nodes in track and the follower's own output noise in hold, from .noise."""
    run_ngspice(noise_deck(header, netlist, start_hz, stop_hz), folder, "noise")
    return read_noise(folder, start_hz, stop_hz)


def converter_deck(header, netlist):
    """benches/converter.sp on the given netlist, with the flash level placed inline."""
    bench = (BENCHES / "converter.sp").read_text().splitlines()
    flash = without_includes((CELLS / "flash.sp").read_text().splitlines())
    flash = [line.replace("$ROOT", str(ROOT)) for line in flash]
    body = without_includes(bench[1:])
    lines = [bench[0], f'.include "{header}"', f'.include "{netlist}"', "", *flash, "", *body]
    return "\n".join(lines) + "\n"


def converter_run(header, netlist, folder):
    """One transistor-level converter run, judged by squall.post's converter analysis."""
    folder = Path(folder)
    if not (ROOT / "build/encoder/encoder_cosim.so").is_file():
        raise SimulationError("build/encoder/encoder_cosim.so is missing: run make encoder")
    log_path = run_ngspice(converter_deck(header, netlist), folder, "converter")
    figures = read_figures(log_path)
    results = post.converter(folder, figures)
    printed = {name: need(figures, name) for name in ("tone_hz", "period_ns", "first_sample_ns", "samples", "vdd")}
    return ConverterRun(results["sndr_db"], printed, results)
