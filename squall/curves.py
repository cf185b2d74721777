"""Datasheet curves of the converter model"""

import json
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .model import (LEVELS, Converter, Follower, ModelError, Tone, coherent_bin, ideal_jitter_bound,
                    ideal_thresholds, pooled_sndr_db, static_linearity, thresholds_from_taps)
from .waves import MeasurementError, need, read_figures
from .yield_report import DNL_LIMIT, INL_LIMIT

TARGET_DB = 21.0
SEED = 1
LEVELS_DBFS = np.arange(-30.0, 0.5, 1.0)
LEVEL_RECORDS = 300
BAND_HZ = (800e6, 822e6)
LONG_SAMPLES = 1024
LONG_RECORDS = 20
BIN_STEP = 4
JITTERS_S = np.arange(0.0, 30.5e-12, 1e-12)
JITTER_RECORDS = 400
TRANSISTOR_LABEL = "transistors, extracted track-and-hold"
NOISE_NOTE = "kT/C noise: estimate from .noise"


@dataclass
class ModelFile:
    corner: str
    converter: Converter
    tone: Tone
    period_s: float
    samples: int
    transistor_sndr_db: float
    jitter_bound_s: float


# model.json

def entry(data, name):
    value = data
    for key in name.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ModelError(f"no key {name}")
        value = value[key]
    return value


def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} = {value!r} is no finite number")
    return float(value)


def number(data, name, positive=False):
    value = finite(entry(data, name), name)
    if positive and not value > 0:
        raise ModelError(f"{name} = {value!r} must be above zero")
    return value


def numbers(data, name, count=None):
    values = entry(data, name)
    if not isinstance(values, list) or not values:
        raise ModelError(f"{name} is no list of numbers")
    if count is not None and len(values) != count:
        raise ModelError(f"{name} holds {len(values)} numbers, not {count}")
    return [finite(value, f"{name}[{index}]") for index, value in enumerate(values)]


def read_model(path):
    """Model parameters of a model.json, refusing a missing key or a value that is no number."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    try:
        corner = entry(data, "corner")
        if not isinstance(corner, str) or not corner:
            raise ModelError(f"corner = {corner!r} is no name")
        samples = entry(data, "samples")
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 8:
            raise ModelError(f"samples = {samples!r} is no whole number of at least 8")
        follower = Follower(numbers(data, "follower.coefficients"), number(data, "follower.aperture_s"))
        if len(follower.coefficients) < 2:
            raise ModelError("follower.coefficients needs at least an offset and a gain")
        converter = Converter(numbers(data, "thresholds_v", LEVELS), follower, number(data, "noise_estimate_v"))
        tone = Tone(number(data, "tone.frequency_hz", positive=True), number(data, "tone.amplitude_v", positive=True),
                    number(data, "tone.phase_rad"))
        model = ModelFile(corner, converter, tone, number(data, "period_s", positive=True), samples,
                          number(data, "transistor_sndr_db"), number(data, "jitter_bound_s", positive=True))
        coherent_bin(tone.frequency_hz, model.period_s, samples)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
    return model


# statics sample

def read_sample(folder):
    """Name and thresholds of one statics sample, from its offsets and taps."""
    folder = Path(folder)
    figures = read_figures(folder / "command.log")
    try:
        offsets = [need(figures, f"offset_mv_{k}") / 1e3 for k in range(1, LEVELS + 1)]
        taps = [need(figures, f"tap_v_{k}") for k in range(LEVELS + 2)]
    except MeasurementError as error:
        raise MeasurementError(f"{folder / 'command.log'}: {error}") from None
    match = re.fullmatch(r"(.+)_sample_(\d+)", folder.name)
    name = f"sample {match[2]} at {match[1]}" if match else folder.name
    return name, thresholds_from_taps(taps, offsets)


# curves

def pooled_or_nan(converter, tone, period_s, count, records):
    """Pooled SNDR, or NaN where the tone never moves the code, so that there is no signal to measure."""
    try:
        sndr = pooled_sndr_db(converter, tone, period_s, count, records, SEED)
    except ModelError:
        return math.nan
    return sndr if math.isfinite(sndr) else math.nan


def with_jitter(converter, jitter_s):
    return Converter(converter.thresholds_v, converter.follower, converter.noise_v, jitter_s)


def amplitude_curve(model):
    sndr = []
    for level in LEVELS_DBFS:
        tone = Tone(model.tone.frequency_hz, model.tone.amplitude_v * 10 ** (level / 20))
        sndr.append(pooled_or_nan(model.converter, tone, model.period_s, model.samples, LEVEL_RECORDS))
    return np.array(sndr)


def band_tones(period_s):
    """Coherent tones across the band in a long record, on odd bins so that no tone repeats inside it."""
    spacing = 1 / (LONG_SAMPLES * period_s)
    first = math.floor(BAND_HZ[0] / spacing) + 1
    first += 1 - first % 2
    last = math.ceil(BAND_HZ[1] / spacing) - 1
    return np.arange(first, last + 1, BIN_STEP) * spacing


def frequency_curve(model):
    frequencies = band_tones(model.period_s)
    sndr = []
    for frequency in frequencies:
        tone = Tone(frequency, model.tone.amplitude_v)
        coherent_bin(frequency, model.period_s, LONG_SAMPLES)
        sndr.append(pooled_or_nan(model.converter, tone, model.period_s, LONG_SAMPLES, LONG_RECORDS))
    return frequencies, np.array(sndr)


def jitter_curve(converter, model):
    """SNDR at each jitter, every point drawn from the same seed so that the curve falls smoothly."""
    tone = Tone(model.tone.frequency_hz, model.tone.amplitude_v)
    return np.array([pooled_or_nan(with_jitter(converter, jitter), tone, model.period_s, model.samples,
                                   JITTER_RECORDS) for jitter in JITTERS_S])


def ideal_converter():
    return Converter(ideal_thresholds(), Follower([0.0, 1.0]), 0.0, 0.0)


def crossing(jitters, sndr, target_db=TARGET_DB):
    """First jitter at which the curve falls to target_db, interpolated, or NaN if it never does."""
    below = np.flatnonzero(~(np.asarray(sndr) > target_db))
    if below.size == 0 or below[0] == 0:
        return math.nan
    index = below[0]
    x0, x1 = jitters[index - 1], jitters[index]
    y0, y1 = sndr[index - 1], sndr[index]
    return float(x0 + (target_db - y0) * (x1 - x0) / (y1 - y0))


# drawing

def save(figure, folder, name):
    path = Path(folder) / name
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}", flush=True)


def draw_amplitude(plt, model, sndr, folder):
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(LEVELS_DBFS, sndr, "-o", markersize=2.5, label="model")
    axes.plot([0.0], [model.transistor_sndr_db], "D", color="C3", markersize=6, label=TRANSISTOR_LABEL)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_xlim(LEVELS_DBFS[0] - 1, 1)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    silent = LEVELS_DBFS[np.isnan(sndr)]
    if silent.size:
        axes.text(0.98, 0.05, f"no code change up to {silent.max():g} dBFS", transform=axes.transAxes, ha="right")
    axes.set_title(f"{model.tone.frequency_hz / 1e6:.7g} MHz, {model.corner}, full scale "
                   f"{1e3 * model.tone.amplitude_v:.0f} mV\n{NOISE_NOTE}, jitter off")
    save(figure, folder, "sndr_amplitude.png")


def draw_frequency(plt, model, frequencies, sndr, folder):
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(frequencies / 1e6, sndr, "-o", markersize=2.5, label="model")
    axes.plot([model.tone.frequency_hz / 1e6], [model.transistor_sndr_db], "D", color="C3", markersize=6,
              label=TRANSISTOR_LABEL)
    axes.axhline(TARGET_DB, color="0.4", linestyle=":", linewidth=1, label=f"{TARGET_DB:g} dB limit")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_xlim(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6)
    axes.set_ylim(TARGET_DB - 5, max(np.nanmax(sndr), model.transistor_sndr_db) + 3)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left")
    axes.text(0.98, 0.04, f"follower polynomial and aperture\nfitted at {model.tone.frequency_hz / 1e6:.7g} MHz "
              "and taken\nas the same across the band", transform=axes.transAxes, ha="right", va="bottom")
    axes.set_title(f"full scale, {model.corner}\n{NOISE_NOTE}, jitter off")
    save(figure, folder, "sndr_frequency.png")


def draw_jitter(plt, model, sndr, ideal, folder):
    picoseconds = JITTERS_S * 1e12
    ideal_bound = ideal_jitter_bound(model.tone.frequency_hz, target_db=TARGET_DB)
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(picoseconds, sndr, color="C0", label="model")
    axes.plot(picoseconds, ideal, color="C1", linestyle="--", label="ideal quantization")
    axes.axhline(TARGET_DB, color="0.4", linestyle=":", linewidth=1)
    axes.plot([1e12 * model.jitter_bound_s], [TARGET_DB], "o", color="C0", markersize=4,
              label=f"model bound {1e12 * model.jitter_bound_s:.1f} ps")
    axes.plot([1e12 * ideal_bound], [TARGET_DB], "s", color="C1", markersize=8, markerfacecolor="none",
              label=f"ideal bound {1e12 * ideal_bound:.1f} ps")
    axes.set_xlabel("rms clock jitter (ps)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_xlim(0, picoseconds[-1])
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right")
    axes.set_title(f"{model.tone.frequency_hz / 1e6:.7g} MHz full scale, {model.corner}\n"
                   f"model with {NOISE_NOTE}, {TARGET_DB:g} dB line dotted")
    save(figure, folder, "sndr_jitter.png")


def draw_linearity(plt, name, thresholds, folder):
    dnl, inl = static_linearity(thresholds)
    figure, (left, right) = plt.subplots(1, 2, figsize=(5, 3), dpi=100)
    panels = (
        (left, np.arange(1, LEVELS), dnl, DNL_LIMIT, "code", "DNL (LSB)"),
        (right, np.arange(1, LEVELS + 1), inl, INL_LIMIT, "transition", "INL (LSB)"),
    )
    for axes, positions, values, limit, label, title in panels:
        axes.axhline(0, color="0.6", linewidth=0.8)
        axes.vlines(positions, 0, values, linewidth=1.5)
        axes.plot(positions, values, "o", markersize=3)
        for sign in (-1, 1):
            axes.axhline(sign * limit, color="C3", linestyle="--", linewidth=1)
        span = max(1.0, 1.2 * np.max(np.abs(values)))
        axes.set_ylim(-span, span)
        axes.set_xticks(positions[::2])
        axes.set_xlabel(label)
        axes.set_ylabel(title)
        axes.grid(alpha=0.3)
        axes.set_title(f"worst {np.max(np.abs(values)):.2f}, limit {limit:g} LSB", fontsize=8)
    figure.suptitle(f"statics {name}: model fed with its offsets and taps", fontsize=9)
    save(figure, folder, "linearity.png")
    return dnl, inl


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m squall.curves MODEL_JSON STATICS_SAMPLE_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    start = time.process_time()

    # read both inputs before drawing anything
    try:
        model = read_model(argv[0])
        name, thresholds = read_sample(argv[1])
    except MeasurementError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    folder = Path(argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    print(f"model of {model.corner}: {model.tone.frequency_hz / 1e6:.7g} MHz, {model.samples} samples, "
          f"noise {1e6 * model.converter.noise_v:.0f} uV rms", flush=True)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})

    # amplitude sweep
    print(f"amplitude: {LEVELS_DBFS.size} levels, {LEVEL_RECORDS} records each", flush=True)
    sndr = amplitude_curve(model)
    silent = LEVELS_DBFS[np.isnan(sndr)]
    if silent.size:
        print(f"amplitude: no code change up to {silent.max():g} dBFS, left out", flush=True)
    print(f"amplitude: {sndr[-1]:.2f} dB at 0 dBFS, transistors {model.transistor_sndr_db:.2f} dB", flush=True)
    draw_amplitude(plt, model, sndr, folder)

    # frequency sweep
    frequencies, sndr = frequency_curve(model)
    print(f"frequency: {frequencies.size} tones of {LONG_SAMPLES} samples from {frequencies[0] / 1e6:.4f} to "
          f"{frequencies[-1] / 1e6:.4f} MHz, SNDR {np.nanmin(sndr):.2f} to {np.nanmax(sndr):.2f} dB", flush=True)
    draw_frequency(plt, model, frequencies, sndr, folder)

    # jitter sweep
    print(f"jitter: {JITTERS_S.size} points to {1e12 * JITTERS_S[-1]:g} ps, {JITTER_RECORDS} records each",
          flush=True)
    sndr = jitter_curve(model.converter, model)
    ideal = jitter_curve(ideal_converter(), model)
    print(f"jitter: model crosses {TARGET_DB:g} dB at {1e12 * crossing(JITTERS_S, sndr):.2f} ps "
          f"(bound {1e12 * model.jitter_bound_s:.2f} ps), ideal at {1e12 * crossing(JITTERS_S, ideal):.2f} ps "
          f"(bound {1e12 * ideal_jitter_bound(model.tone.frequency_hz):.2f} ps)", flush=True)
    draw_jitter(plt, model, sndr, ideal, folder)

    # static linearity
    dnl, inl = draw_linearity(plt, name, thresholds, folder)
    print(f"linearity of {name}: DNL {np.max(np.abs(dnl)):.4f}, INL {np.max(np.abs(inl)):.4f} LSB", flush=True)

    print(f"cpu_s = {time.process_time() - start:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
