"""One-lever runs of the tha bench"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .post import THA_VECTORS, crossings, record_instants, signal_bin
from .spectrum import sfdr_db
from .sweep_trk import SweepError, copy_project, resize
from .waves import MeasurementError, need, read_figures, read_wrdata, sample_at

RUNS = Path("build/levers")
CONFIG = "benches/crossed.toml"
PROBES = ["i(vprobep)", "v(xdut.holdp)", "v(xdut.holdn)", "v(trk)", "v(inp)", "v(inn)", "v(sigp)", "v(sign)"]
# read instants around the sample for the input pins and hold nodes, in ns after trk's fall through vdd/2
PIN_DELAYS_NS = (-0.1, -0.05, -0.02, 0.0, 0.05)

# res_high_po sheet and head factors, and MIM area capacitance and width offset, at the two passive corners
SHEET_OHM = {"high": 370.0, "low": 277.0}
HEAD_FACTOR = {"high": 1.125, "low": 0.875}
HEAD_OHM = 345.8312
MIM_FF_PER_UM2 = {"high": 2.23, "low": 1.78}
MIM_OFFSET_UM = {"high": 0.245, "low": 0.055}
LADDER = [f"Xseg{k}" for k in range(1, 17)]


class LeverError(RuntimeError):
    """A lever that could not be applied or run."""


def device_line(text, name):
    match = re.search(rf"^{re.escape(name)}\s.*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise LeverError(f"no device {name}")
    return match


def set_values(text, name, values):
    match = device_line(text, name)
    line = match.group(0)
    for key, value in values.items():
        line, count = re.subn(rf"\b{key}=[0-9.]+", f"{key}={value:.4g}", line)
        if count != 1:
            raise LeverError(f"{name} has {count} '{key}=' entries")
    return text[:match.start()] + line + text[match.end():]


def value(text, name, key):
    found = re.search(rf"\b{key}=([0-9.]+)", device_line(text, name).group(0))
    if not found:
        raise LeverError(f"{name} has no '{key}='")
    return float(found.group(1))


def resistance(width, length, corner):
    effective = width - 0.001
    return (HEAD_OHM * HEAD_FACTOR[corner] / (effective + 0.1558)
            + SHEET_OHM[corner] * (length + 0.247) / effective)


def resistors_low(names):
    """Give res_high_po devices at the high corner the resistance they have at the low corner."""
    def edit(text):
        for name in names:
            width, length = value(text, name, "w"), value(text, name, "l")
            effective = width - 0.001
            head = HEAD_OHM * HEAD_FACTOR["high"] / (effective + 0.1558)
            target = resistance(width, length, "low")
            text = set_values(text, name, {"l": (target - head) * effective / SHEET_OHM["high"] - 0.247})
        return text
    return edit


def capacitors_low(names):
    """Give cap_mim_m3_1 devices at the high corner the capacitance they have at the low corner."""
    scale = math.sqrt(MIM_FF_PER_UM2["low"] / MIM_FF_PER_UM2["high"])
    def edit(text):
        for name in names:
            sides = {key: scale * (value(text, name, key) + MIM_OFFSET_UM["low"]) - MIM_OFFSET_UM["high"]
                     for key in ("w", "l")}
            text = set_values(text, name, sides)
        return text
    return edit


def scaled(names, factor):
    """Scale the width and junctions of MOS devices, or the side of MIM units to scale their area."""
    def edit(text):
        for name in names:
            line = device_line(text, name).group(0)
            units = re.search(r"\bm=([0-9]+)", line)
            if "cap_mim" in line and units and float(units.group(1)) * factor == int(float(units.group(1)) * factor):
                text = set_values(text, name, {"m": int(units.group(1)) * factor})
            elif "cap_mim" in line:
                side = math.sqrt(factor)
                text = set_values(text, name, {key: value(text, name, key) * side for key in ("w", "l")})
            else:
                keys = [key for key in ("w", "as", "ad", "ps", "pd") if re.search(rf"\b{key}=", line)]
                text = set_values(text, name, {key: value(text, name, key) * factor for key in keys})
        return text
    return edit


def removed(names):
    """Turn devices into comments, so that the deck keeps its line count."""
    def edit(text):
        for name in names:
            match = device_line(text, name)
            text = text[:match.start()] + "* " + match.group(0) + text[match.end():]
        return text
    return edit


def element_value(names, value):
    """Give two-terminal elements (R, C, V) a new value, keeping any comment after it."""
    def edit(text):
        for name in names:
            match = device_line(text, name)
            fields = match.group(0).split(None, 4)
            if len(fields) < 4 or not re.match(r"^[0-9.]+[a-z]*$", fields[3], flags=re.IGNORECASE):
                raise LeverError(f"{name} has no plain value after its two nodes")
            fields[3] = value
            text = text[:match.start()] + " ".join(fields) + text[match.end():]
        return text
    return edit


def trk_boost(volts):
    """Lift trk's high level above vdd by a source in series with the trk driver's PMOS."""
    def edit(text):
        text = group_label(text, "track gate and driver", f"vtrk_boost vdd_trk vdd {volts:g}")
        return rewired(text, "xtrk_drv_p", ["trk", "trk_nand", "vdd", "vdd"], ["trk", "trk_nand", "vdd_trk", "vdd_trk"])
    return edit


def group_label(text, label, line):
    """Put a line in place of a group label, so that the deck keeps its line count."""
    label = f"* {label}\n"
    if text.count(label) != 1:
        raise LeverError(f"the deck has {text.count(label)} copies of {label.strip()!r}")
    return text.replace(label, line + "\n")


def rewired(text, name, nodes, new_nodes):
    """Connect a device's terminals to other nodes, refusing it when it is not wired as expected."""
    match = device_line(text, name)
    fields = match.group(0).split()
    if fields[1:1 + len(nodes)] != nodes:
        raise LeverError(f"{name} is wired {' '.join(fields[1:1 + len(nodes)])}, not {' '.join(nodes)}")
    line = " ".join([fields[0], *new_nodes]) + match.group(0)[len(" ".join(fields[:1 + len(nodes)])):]
    return text[:match.start()] + line + text[match.end():]


def switch_gate_on_input(text):
    """Drive each sampling switch's gate from an ideal source at trk plus its half of the input.

    In track the gate then stays vdd - vcm_in above its input, so Ron no longer follows the level
    except through the body effect.
    """
    for side, other, label in (("p", "n", "sample onto the hold nodes"), ("n", "p", "cancel the switch charge")):
        text = group_label(text, label, f"Bbootgate{side} bootgate{side} vss V = v(trk) + "
                                        f"0.5*(v(in{side}) - v(in{other}))*v(trk)/v(vdd)")
        text = rewired(text, f"Xsw{side}", [f"hold{side}", "trk", f"in{side}", "vss"],
                       [f"hold{side}", f"bootgate{side}", f"in{side}", "vss"])
    return text


def trk_driver(width):
    """Resize the NMOS that pulls trk down, which sets trk's fall time."""
    def edit(text):
        try:
            return resize(text, "xtrk_drv_n", width, 1)
        except SweepError as error:
            raise LeverError(str(error)) from None
    return edit


def delay_length(length):
    return lambda text: set_values(text, "xdelay_res", {"l": length})


def tone(frequency_mhz):
    def edit(text):
        text, count = re.subn(r"\b809\.375meg\b", f"{frequency_mhz}meg", text)
        if count != 2:
            raise LeverError(f"the tha deck names its tone {count} times, not twice")
        return text
    return edit


def both(name):
    return [f"{name}p", f"{name}n"]


SOURCE_5_OHM = ("benches/tha.sp", element_value(["rsrcp", "rsrcn"], "5"))


LEVERS = {
    "none": [],
    "preamp_loads_res_low": [("cells/preamp.sp", resistors_low(["Xloadp", "Xloadn"]))],
    "preamp_degeneration_res_low": [("cells/preamp.sp", resistors_low(["Xrsa", "Xrsb"]))],
    "ladder_res_low": [("cells/ladder.sp", resistors_low(LADDER))],
    "extra_bias_res_low": [("cells/tha.sp", resistors_low(both("Xrb")))],
    "tha_mim_cap_low": [("cells/tha.sp", capacitors_low(both("Xcs") + both("Xcc") + both("Xn")))],
    "clkgen_rc_low": [("cells/clkgen.sp", lambda text: capacitors_low(["xdelay_cap"])(
        resistors_low(["xdelay_res"])(text)))],
    "delay_res_6.5um": [("cells/clkgen.sp", delay_length(6.5))],
    "delay_res_7.5um": [("cells/clkgen.sp", delay_length(7.5))],
    "delay_res_12um": [("cells/clkgen.sp", delay_length(12))],
    "follower_current_x1.5": [("cells/tha.sp", scaled(both("Xcsrc") + both("Xext") + both("Xcrep"), 1.5))],
    "follower_x2": [("cells/tha.sp", scaled(both("Xsf") + both("Xcsrc") + both("Xext") + both("Xrep") + both("Xcrep")
                                            + both("Xcs") + both("Xcc") + both("Xn") + both("Xsw") + both("Xdm"), 2))],
    "follower_width_x1.5": [("cells/tha.sp", scaled(both("Xsf") + both("Xrep"), 1.5))],
    "extra_device_x0.75": [("cells/tha.sp", scaled(both("Xext"), 0.75))],
    "neutralization_x0.78": [("cells/tha.sp", scaled(both("Xn"), 0.78))],
    "neutralization_x1.22": [("cells/tha.sp", scaled(both("Xn"), 1.22))],
    "neutralization_x1.5": [("cells/tha.sp", scaled(both("Xn"), 1.5))],
    "extra_device_x0.75_neutralization_x1.22": [("cells/tha.sp", lambda text: scaled(both("Xn"), 1.22)(
        scaled(both("Xext"), 0.75)(text)))],
    "neutralization_x0.4": [("cells/tha.sp", scaled(both("Xn"), 0.4))],
    "neutralization_removed": [("cells/tha.sp", removed(both("Xn")))],
    "source_5ohm": [SOURCE_5_OHM],
    "source_5ohm_neutralization_x0.4": [SOURCE_5_OHM, ("cells/tha.sp", scaled(both("Xn"), 0.4))],
    "source_5ohm_neutralization_removed": [SOURCE_5_OHM, ("cells/tha.sp", removed(both("Xn")))],
    "switch_x2": [("cells/tha.sp", scaled(both("Xsw") + both("Xdm"), 2))],
    "trk_boost_0.3": [("cells/clkgen.sp", trk_boost(0.3))],
    "switch_gate_on_input": [("cells/tha.sp", switch_gate_on_input)],
    "switch_gate_on_input_neutralization_x0.4": [("cells/tha.sp", switch_gate_on_input),
                                                 ("cells/tha.sp", scaled(both("Xn"), 0.4))],
    "trk_driver_5um": [("cells/clkgen.sp", trk_driver(5))],
    "trk_driver_20um": [("cells/clkgen.sp", trk_driver(20))],
    "output_wire_440f": [("cells/tha_load.sp", element_value(["cwire_outp", "cwire_outn"], "440f"))],
    "tone_803.125": [("benches/tha.sp", tone(803.125))],
    "tone_821.875": [("benches/tha.sp", tone(821.875))],
}


def probe(text):
    """Put zero-volt sources between the outputs and the comparator array, and write the inner nodes."""
    edits = [
        ("xload outp outn vrefn", "xload loadp loadn vrefn"),
        ("xbias ibias vbp vdd vss bias", "xbias ibias vbp vdd vss bias\nvprobep outp loadp 0\nvproben outn loadn 0"),
        (".save v(outp) v(outn) v(trk)", ".save " + " ".join(PROBES) + " v(outp) v(outn)"),
        ("wrdata held.txt v(outp) v(outn)", "wrdata held.txt v(outp) v(outn)\nwrdata probe.txt " + " ".join(PROBES)),
    ]
    for old, new in edits:
        if text.count(old) != 1:
            raise LeverError(f"the tha deck has {text.count(old)} copies of {old!r}")
        text = text.replace(old, new)
    return text


def build(root, name, corner, cells_from, extracted):
    folder = RUNS / f"{name}_{corner}{'_extracted' if extracted else ''}"
    copy_project(root, folder)
    if extracted:
        if cells_from or any(path.startswith("cells/") for path, _ in LEVERS[name]):
            raise LeverError(f"{name}: the drawn cell is extracted as it is, so only a bench lever runs extracted")
        gds = root / "build/gds/tha.gds"
        if not gds.is_file():
            raise LeverError(f"no {gds}; run make gds first")
        (folder / "build/gds").mkdir(parents=True)
        shutil.copy2(gds, folder / "build/gds/tha.gds")
    if cells_from:
        for cell in (folder / "cells").glob("*.sp"):
            shown = subprocess.run(["git", "show", f"{cells_from}:cells/{cell.name}"], cwd=root,
                                   capture_output=True, text=True)
            if shown.returncode != 0:
                raise LeverError(f"git show {cells_from}:cells/{cell.name}: {shown.stderr.strip()}")
            cell.write_text(shown.stdout)
    deck = folder / "benches/tha.sp"
    deck.write_text(probe(deck.read_text()))
    for path, edit in LEVERS[name]:
        file = folder / path
        file.write_text(edit(file.read_text()))
    return folder


def record_spectrum(time, wave, figures, delay_ns):
    """Spectrum of the record read delay_ns after each sampling edge, with the tone's bin and a harmonic's bin."""
    held = sample_at(time, wave, record_instants(figures, delay_ns))
    count, signal = held.size, signal_bin(figures)
    def folded(order):
        place = (order * signal) % count
        return min(place, count - place)
    return held, np.fft.rfft(held - held.mean()), signal, folded


def harmonics(time, wave, figures, delay_ns):
    held, spectrum, signal, folded = record_spectrum(time, wave, figures, delay_ns)
    amplitude = abs(spectrum[signal])
    levels = [20 * np.log10(abs(spectrum[folded(order)]) / amplitude) for order in (2, 3)]
    return 2e3 * amplitude / held.size, levels[0], levels[1], sfdr_db(held, signal)


def third_terms(time, waves, figures, delay_ns):
    """Third harmonics of several waves, each against the fundamental of the first, as complex ratios.

    The DFT is linear, so when the first wave is the sum of the others their ratios add up to its own.
    """
    _, reference, signal, folded = record_spectrum(time, waves[0], figures, delay_ns)
    if abs(reference[signal]) == 0:
        raise MeasurementError("the reference wave has no tone")
    terms = []
    for wave in waves:
        spectrum = record_spectrum(time, wave, figures, delay_ns)[1]
        terms.append(spectrum[folded(3)] / reference[signal])
    return terms


def hold_change_terms(time, wave, figures, early_ns, late_ns):
    """Third harmonic of a wave read early_ns after the sample, and that of its change until late_ns.

    Both are complex ratios against the tone read at early_ns, so their phases compare.
    """
    _, early, signal, folded = record_spectrum(time, wave, figures, early_ns)
    late = record_spectrum(time, wave, figures, late_ns)[1]
    if abs(early[signal]) == 0:
        raise MeasurementError("the wave has no tone")
    third = folded(3)
    return early[third] / early[signal], (late[third] - early[third]) / early[signal]


def describe_term(term, reference):
    """A third-harmonic ratio in dBc, with its phase against a reference ratio."""
    if term == 0:
        return "none"
    angle = round(float(np.degrees(np.angle(term / reference)))) % 360 if reference != 0 else 0
    angle = angle - 360 if angle > 180 else angle
    return f"{20 * np.log10(abs(term)):6.1f} dBc at {angle:4d} deg"


def load_capacitance(time, probes, held_time, outp, figures):
    """Charge into the comparator array over the output's swing, while the follower tracks."""
    first = figures["first_sample_ns"] * 1e-9
    grid = np.arange(first, first + record_instants(figures, 0).size * 5e-9, 2e-12)
    output = np.interp(grid, held_time, outp)
    current = np.interp(grid, time, probes["i(vprobep)"])
    slope = np.gradient(output, grid)
    track = np.interp(grid, time, probes["v(trk)"])
    tracking = track > track.max() / 2
    moving = tracking & (np.abs(slope) > 0.1e9)
    farads = current[moving] / slope[moving]
    return (1e15 * np.percentile(farads, 10), 1e15 * np.median(farads), 1e15 * np.percentile(farads, 90),
            slope[tracking].max() / 1e9, slope[tracking].min() / 1e9)


def fall_time_ps(time, trk, figures):
    """trk's fall from 90 to 10 % of its high level at the first sample of the record."""
    first = need(figures, "first_sample_ns") * 1e-9
    window = (time > first - 0.5e-9) & (time < first + 0.5e-9)
    high = trk.max()
    if window.sum() < 2:
        raise MeasurementError("trk has no points around the first sample")
    upper = crossings(time[window], trk[window], 0.9 * high, rising=False)
    lower = crossings(time[window], trk[window], 0.1 * high, rising=False)
    if upper.size != 1 or lower.size != 1 or lower[0] <= upper[0]:
        raise MeasurementError(f"trk falls {upper.size} and {lower.size} times through 90 and 10 % at the first sample")
    return 1e12 * (lower[0] - upper[0])


def source_resistance(deck):
    """The input source resistance of the tha deck, which must be the same on both sides."""
    values = []
    for name in ("rsrcp", "rsrcn"):
        fields = device_line(deck, name).group(0).split()
        try:
            values.append(float(fields[3]))
        except (IndexError, ValueError):
            raise LeverError(f"{name} has no plain resistance in ohms") from None
    if values[0] != values[1] or values[0] <= 0:
        raise LeverError(f"the source resistors are {values[0]:g} and {values[1]:g} ohm, not one positive value")
    return values[0]


def tracking_mask(time, trk, settle_ns=0.3, margin_ns=0.05):
    """Points at which the switch has tracked for settle_ns and will track for margin_ns more."""
    high = np.percentile(trk, 90)
    rises = crossings(time, trk, high / 2, rising=True)
    falls = crossings(time, trk, high / 2, rising=False)
    if rises.size < 2 or falls.size < 2:
        raise MeasurementError("trk rises or falls fewer than twice")
    last_rise = np.concatenate(([-np.inf], rises))[np.searchsorted(rises, time)]
    next_rise = np.concatenate((rises, [np.inf]))[np.searchsorted(rises, time)]
    next_fall = np.concatenate((falls, [np.inf]))[np.searchsorted(falls, time)]
    tracking = (next_fall < next_rise) & np.isfinite(next_fall)
    return tracking & (time - last_rise > settle_ns * 1e-9) & (next_fall - time > margin_ns * 1e-9)


def switch_fit(time, probes, ohms):
    """Fit Ron = r0 + r1 x + r2 x^2 of both switches to their drop over the source resistor's current.

    x is each pin's departure from its mean while tracking. Returns (r0, r1, r2), the mean pin level,
    and the rms error of the fit against the rms drop.
    """
    tracking = tracking_mask(time, probes["v(trk)"])
    rows, drops = [], []
    middle = np.mean([probes[f"v(in{side})"][tracking] for side in "pn"])
    for side in "pn":
        current = (probes[f"v(sig{side})"] - probes[f"v(in{side})"])[tracking] / ohms
        level = probes[f"v(in{side})"][tracking] - middle
        rows.append(np.column_stack([current, level * current, level ** 2 * current]))
        drops.append((probes[f"v(in{side})"] - probes[f"v(xdut.hold{side})"])[tracking])
    rows, drops = np.vstack(rows), np.concatenate(drops)
    if drops.size < 10:
        raise MeasurementError("too few tracking points to fit the switch")
    coefficients = np.linalg.lstsq(rows, drops, rcond=None)[0]
    error = np.sqrt(np.mean((drops - rows @ coefficients) ** 2) / np.mean(drops ** 2))
    return coefficients, middle, error


def report(name, folder, corner):
    run = folder / "out/spec/tha" / corner
    figures = {**read_figures(run / "run.log")}
    held_time, held = read_wrdata(run / "held.txt", THA_VECTORS, header=True)
    time, probes = read_wrdata(run / "probe.txt", PROBES, header=True)
    lines = [f"{name} at {corner}"]
    for delay in (1.6, 2.3, 3.3):
        for label, wave in (("outp - outn", held["v(outp)"] - held["v(outn)"]), ("outp", held["v(outp)"])):
            amplitude, hd2, hd3, sfdr = harmonics(held_time, wave, figures, delay)
            lines.append(f"  output read {delay} ns, {label:11s} {amplitude:6.1f} mV, HD2 {hd2:6.1f} dBc, "
                         f"HD3 {hd3:6.1f} dBc, SFDR {sfdr:5.2f} dB")
    lines.append(f"  trk falls from 90 to 10 % in {fall_time_ps(time, probes['v(trk)'], figures):.0f} ps, "
                 f"high at {probes['v(trk)'].max():.3f} V")
    hold = probes["v(xdut.holdp)"] - probes["v(xdut.holdn)"]
    pins = probes["v(inp)"] - probes["v(inn)"]
    source = probes["v(sigp)"] - probes["v(sign)"]
    for delay in PIN_DELAYS_NS:
        pin_amplitude, _, pin_hd3, _ = harmonics(time, pins, figures, delay)
        amplitude, _, hd3, _ = harmonics(time, hold, figures, delay)
        lines.append(f"  read {delay:+.2f} ns from the sample: input pins {pin_amplitude:6.1f} mV, HD3 {pin_hd3:6.1f} dBc; "
                     f"hold nodes {amplitude:6.1f} mV, HD3 {hd3:6.1f} dBc")
    for delay in PIN_DELAYS_NS:
        own, source_term, drop_source, drop_switch = third_terms(
            time, [hold, source, source - pins, pins - hold], figures, delay)
        lines.append(f"  hold nodes' HD3 at {delay:+.2f} ns, {describe_term(own, own)}, is source "
                     f"{describe_term(source_term, own)}, less source - pins {describe_term(drop_source, own)}, "
                     f"less pins - hold {describe_term(drop_switch, own)}")
    ohms = source_resistance((folder / "benches/tha.sp").read_text())
    (r0, r1, r2), middle, error = switch_fit(time, probes, ohms)
    ron = [r0 + r1 * level + r2 * level ** 2 for level in (-0.2, 0.0, 0.2)]
    lines.append(f"  switch while tracking, from the current in {ohms:g} ohm: Ron {ron[0]:.1f}, {ron[1]:.1f} and "
                 f"{ron[2]:.1f} ohm at {middle - 0.2:.2f}, {middle:.2f} and {middle + 0.2:.2f} V, "
                 f"fit error {100 * error:.1f} % rms of the drop")
    currents = {side: (probes[f"v(sig{side})"] - probes[f"v(in{side})"]) / ohms for side in "pn"}
    levels = {side: probes[f"v(in{side})"] - middle for side in "pn"}
    fixed = r0 * (currents["p"] - currents["n"])
    varying = sum(sign * (r1 * levels[side] + r2 * levels[side] ** 2) * currents[side]
                  for sign, side in ((1, "p"), (-1, "n")))
    for delay in (-0.15, -0.1):
        current_hd3 = harmonics(time, currents["p"] - currents["n"], figures, delay)[2]
        own, fixed_term, varying_term, rest = third_terms(
            time, [hold, fixed, varying, pins - hold - fixed - varying], figures, delay)
        lines.append(f"  pins - hold at {delay:+.2f} ns: the current's own HD3 {current_hd3:.1f} dBc; against the hold "
                     f"nodes' HD3 ({describe_term(own, own)}), r0 times the current {describe_term(fixed_term, own)}, "
                     f"Ron's change with the level {describe_term(varying_term, own)}, rest {describe_term(rest, own)}")
    for late in (1.0, 2.3):
        early, change = hold_change_terms(time, hold, figures, 0.05, late)
        lines.append(f"  hold nodes from +0.05 to {late} ns: HD3 {describe_term(early, early)} at +0.05 ns, "
                     f"and the change adds {describe_term(change, early)}")
    for delay in (0.05, 1.0, 2.3):
        amplitude, hd2, hd3, sfdr = harmonics(time, hold, figures, delay)
        lines.append(f"  hold nodes {delay} ns after the sample, {amplitude:6.1f} mV, HD3 {hd3:6.1f} dBc")
    low, middle, high, rise, fall = load_capacitance(time, probes, held_time, held["v(outp)"], figures)
    lines.append(f"  comparator array seen from outp while tracking: {middle:.0f} fF (10 to 90 %: {low:.0f} to "
                 f"{high:.0f} fF), outp slope {rise:.2f} to {fall:.2f} V/ns")
    return "\n".join(lines)


def run_lever(root, name, corner, cells_from, extracted):
    folder = build(root, name, corner, cells_from, extracted)
    print(f"running {name} at {corner}{', extracted' if extracted else ''}", flush=True)
    netlist = [] if extracted else ["--schematic"]
    result = subprocess.run(["signoff", "sim", CONFIG, "tha", "--corner", corner, *netlist,
                             "--out", "out", "-j", "1"], cwd=folder, capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    # signoff sim exits 1 when a row is missed, which a lever may well do
    if result.returncode not in (0, 1):
        raise LeverError(f"{name}: signoff sim exited with {result.returncode}; see {folder}/sim.log")
    return report(name, folder, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the tha bench with one lever moved, on the schematic unless told.")
    parser.add_argument("levers", nargs="+", choices=sorted(LEVERS))
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--cells-from", help="take cells/ from this commit")
    parser.add_argument("--extracted", action="store_true", help="run the drawn cell of build/gds (bench levers only)")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda name: run_lever(root, name, args.corner, args.cells_from, args.extracted),
                                    args.levers))
    except (LeverError, MeasurementError, OSError) as error:
        print(f"levers: {error}", file=sys.stderr)
        return 1
    for text in results:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
