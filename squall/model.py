"""Converter model of errors and noise"""

import math
from dataclasses import dataclass, field

import numpy as np

from .spectrum import power_spectrum, sndr_db
from .waves import MeasurementError

LSB_V = 0.05
LEVELS = 15
MIDSCALE = 7.5


class ModelError(MeasurementError):
    """Parameters or records that the model cannot use."""


def ideal_thresholds(lsb=LSB_V):
    """Threshold k at (k - 8) LSB, k = 1 to 15, differential at the held output."""
    return lsb * (np.arange(1, LEVELS + 1) - 8)


def checked_thresholds(thresholds):
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (LEVELS,):
        raise ModelError(f"the model takes {LEVELS} thresholds, got {thresholds.size}")
    if not np.all(np.isfinite(thresholds)):
        raise ModelError("a threshold is not finite")
    return thresholds


def thresholds_from_taps(taps, offsets=None):
    """Threshold k from ladder taps k and 16 - k plus the comparator's input-referred offset.

    taps[k] is tap k for k = 0 to 16, in V, and offsets[k - 1] the offset of
    comparator k, in V.
    """
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (LEVELS + 2,):
        raise ModelError(f"the ladder has taps 0 to 16, got {taps.size} taps")
    k = np.arange(1, LEVELS + 1)
    thresholds = taps[k] - taps[16 - k]
    if offsets is not None:
        thresholds = thresholds + checked_thresholds(offsets)
    return checked_thresholds(thresholds)


# encoder

def bubble_correct(thermometer):
    """Three-input majority of each bit with its neighbours, with a 1 below bit 1 and a 0 above bit 15."""
    thermometer = np.asarray(thermometer, dtype=bool)
    below = np.ones(thermometer.shape[:-1] + (1,), dtype=bool)
    above = np.zeros_like(below)
    edges = np.concatenate([below, thermometer, above], axis=-1)
    low, middle, high = edges[..., :-2], edges[..., 1:-1], edges[..., 2:]
    return (low & middle) | (middle & high) | (low & high)


def encode(thermometer):
    """Binary code of thermometer rows, as the encoder makes it: majority, top-bit marks, Gray, binary.

    Every marked top bit adds its Gray code by OR, so an uncorrected double
    bubble gives the code that the logic gives, not the nearest one.
    """
    corrected = bubble_correct(thermometer)
    upper = np.concatenate([corrected[..., 1:], np.zeros(corrected.shape[:-1] + (1,), dtype=bool)], axis=-1)
    top = corrected & ~upper
    level = np.arange(1, LEVELS + 1)
    gray = np.bitwise_or.reduce(np.where(top, level ^ (level >> 1), 0), axis=-1)
    binary = gray.copy()
    shift = gray >> 1
    while np.any(shift):
        binary ^= shift
        shift >>= 1
    return binary


def quantize(held, thresholds):
    """Codes of held levels compared against the thresholds and encoded."""
    held = np.asarray(held, dtype=float)
    return encode(held[..., None] > checked_thresholds(thresholds))


# static part

def code_widths(thresholds):
    """Width in V of each code 0 to 15 of the whole transfer, with the end codes left unbounded.

    The transfer is evaluated between every pair of neighbouring thresholds,
    so a threshold out of order gives the widths that the encoder really
    makes, a missing code included.
    """
    thresholds = checked_thresholds(thresholds)
    points = np.sort(thresholds)
    middles = (points[:-1] + points[1:]) / 2
    codes = quantize(middles, thresholds)
    widths = np.zeros(LEVELS + 1)
    np.add.at(widths, codes, np.diff(points))
    widths[0] = widths[-1] = math.inf
    return widths


def static_linearity(thresholds):
    """DNL of codes 1 to 14 and INL at transitions 1 to 15, in LSB of the end-point line.

    The LSB is the mean width of codes 1 to 14, so gain and offset leave both
    at zero, and INL at transition k is the sum of the DNL of the codes below it.
    """
    widths = code_widths(thresholds)[1:LEVELS]
    lsb = widths.mean()
    if not lsb > 0:
        raise ModelError("the thresholds span no range")
    dnl = widths / lsb - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    return dnl, inl


def worst_linearity(thresholds):
    """Worst absolute DNL and INL over the codes, in LSB."""
    dnl, inl = static_linearity(thresholds)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


# dynamic part

@dataclass
class Tone:
    """Differential input u(t) = amplitude sin(2 pi frequency t + phase), in V."""

    frequency_hz: float
    amplitude_v: float
    phase_rad: float = 0.0

    def value(self, time):
        return self.amplitude_v * np.sin(2 * np.pi * self.frequency_hz * np.asarray(time) + self.phase_rad)

    def slope(self, time):
        omega = 2 * np.pi * self.frequency_hz
        return omega * self.amplitude_v * np.cos(omega * np.asarray(time) + self.phase_rad)


@dataclass
class Follower:
    """Held output as a polynomial of the input at the aperture instant.

    held = c0 + c1 u + c2 u^2 + ..., with u the differential input at the
    clock's sampling edge plus aperture_s.
    """

    coefficients: list
    aperture_s: float = 0.0

    def held(self, u):
        return np.polynomial.polynomial.polyval(u, self.coefficients)

    def gain(self, u):
        return np.polynomial.polynomial.polyval(u, np.polynomial.polynomial.polyder(self.coefficients))


@dataclass
class Converter:
    """Sampled input through the follower, plus kT/C noise and jitter, quantized and encoded."""

    thresholds_v: np.ndarray
    follower: Follower = field(default_factory=lambda: Follower([0.0, 1.0]))
    noise_v: float = 0.0
    jitter_s: float = 0.0

    def __post_init__(self):
        self.thresholds_v = checked_thresholds(self.thresholds_v)
        if self.noise_v < 0 or self.jitter_s < 0:
            raise ModelError("noise and jitter are rms figures, never negative")

    def held(self, tone, edges, rng=None):
        """Held samples for sampling edges at the given times.

        held = f(u(t)) + f'(u(t)) u'(t) dt + n, with dt of jitter_s rms and n
        of noise_v rms, so the jitter error is 2 pi fin sigma_t times the
        slope at the sample.
        """
        instants = np.asarray(edges, dtype=float) + self.follower.aperture_s
        u = tone.value(instants)
        held = self.follower.held(u)
        if rng is None:
            if self.jitter_s or self.noise_v:
                raise ModelError("noise or jitter needs a seeded generator")
            return held

        # Draw both even when they are off, so a seed gives the same draws at any jitter.
        timing = rng.standard_normal(u.shape)
        noise = rng.standard_normal(u.shape)
        slope = self.follower.gain(u) * tone.slope(instants)
        return held + slope * self.jitter_s * timing + self.noise_v * noise

    def codes(self, tone, edges, rng=None):
        return quantize(self.held(tone, edges, rng), self.thresholds_v)

    def sndr_db(self, tone, edges, signal_bin, rng=None):
        return sndr_db(self.codes(tone, edges, rng) - MIDSCALE, signal_bin)


def record_edges(first_s, period_s, count):
    return first_s + period_s * np.arange(count)


def coherent_bin(frequency_hz, period_s, count):
    """Bin of a coherent tone, folded into the first Nyquist zone."""
    cycles = frequency_hz * period_s * count
    whole = round(cycles)
    if abs(cycles - whole) > 1e-6:
        raise ModelError(f"{frequency_hz:.7g} Hz makes {cycles:.4f} cycles in {count} samples")
    folded = whole % count
    return min(folded, count - folded)


def pooled_sndr_db(model, tone, period_s, count, records, seed):
    """SNDR of many records of one tone, each starting at a random phase, with their errors pooled."""
    rng = np.random.default_rng(seed)
    signal_bin = coherent_bin(tone.frequency_hz, period_s, count)
    signal = rest = 0.0
    for _ in range(records):
        start = Tone(tone.frequency_hz, tone.amplitude_v, rng.uniform(0, 2 * np.pi))
        codes = model.codes(start, record_edges(0.0, period_s, count), rng) - MIDSCALE
        power = power_spectrum(codes)
        signal += power[signal_bin]
        rest += power.sum() - power[signal_bin]
    if signal <= 0:
        raise ModelError(f"a {tone.amplitude_v:g} V tone never moves the code")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def jitter_bound(model, tone, period_s, count=64, target_db=21.0, records=1600, seed=1, highest_s=100e-12):
    """Clock jitter (rms) at which the pooled SNDR of the model falls to target_db.

    Every trial reuses the same seed, so the draws scale with the jitter and
    the SNDR falls smoothly with it.
    """
    def sndr(jitter):
        trial = Converter(model.thresholds_v, model.follower, model.noise_v, jitter)
        return pooled_sndr_db(trial, tone, period_s, count, records, seed)

    if sndr(0.0) <= target_db:
        raise ModelError(f"the model is below {target_db:g} dB with no jitter")
    if sndr(highest_s) > target_db:
        raise ModelError(f"the model stays above {target_db:g} dB up to {highest_s * 1e12:g} ps")
    low, high = 0.0, highest_s
    while high - low > 0.01e-12:
        middle = (low + high) / 2
        if sndr(middle) > target_db:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ideal_jitter_bound(frequency_hz, bits=4, target_db=21.0):
    """Jitter at which a full-scale sine with quantization noise of LSB^2/12 alone falls to target_db."""
    quantization_db = 6.02 * bits + 1.76
    share = 10 ** (-target_db / 10) - 10 ** (-quantization_db / 10)
    return math.sqrt(share) / (2 * math.pi * frequency_hz)


# fits from block simulations

def fit_follower(tone, edges, held, order=3, search_s=None):
    """Polynomial and aperture of the follower from held samples of a transient.

    The aperture is the delay from each sampling edge to the instant whose
    input the held sample matches best, searched within a quarter of an input
    period of the fundamental's phase; the coefficients are a least-squares fit at
    that delay.
    """
    edges = np.asarray(edges, dtype=float)
    held = np.asarray(held, dtype=float)
    if edges.shape != held.shape or held.size < 4 * (order + 1):
        raise ModelError(f"{held.size} held samples cannot fit a polynomial of order {order}")
    if not np.all(np.isfinite(held)):
        raise ModelError("a held sample is not finite")

    def residual(delay):
        u = tone.value(edges + delay)
        matrix = np.vander(u, order + 1, increasing=True)
        coefficients, *_ = np.linalg.lstsq(matrix, held, rcond=None)
        return float(np.sum((matrix @ coefficients - held) ** 2)), coefficients

    # start from the phase of the fundamental
    input_period = 1 / tone.frequency_hz
    reference = tone.value(edges)
    quadrature = tone.value(edges + input_period / 4)
    in_phase = np.dot(held - held.mean(), reference)
    across = np.dot(held - held.mean(), quadrature)
    start = math.atan2(across, in_phase) / (2 * math.pi) * input_period
    span = input_period / 4 if search_s is None else search_s
    delays = start + np.linspace(-span, span, 401)
    best = min(delays, key=lambda delay: residual(delay)[0])
    step = delays[1] - delays[0]
    fine = best + np.linspace(-step, step, 201)
    best = min(fine, key=lambda delay: residual(delay)[0])
    _, coefficients = residual(best)
    return Follower(list(coefficients), float(best))
