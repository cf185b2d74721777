"""Coherent spectra of sampled records."""

import numpy as np

from .waves import MeasurementError


def power_spectrum(samples):
    """One-sided power of each bin of a coherent record, DC removed."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise MeasurementError(f"a record needs at least 8 samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("a sample is not finite")
    spectrum = np.fft.rfft(samples - samples.mean())
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    if samples.size % 2 == 0:
        power[-1] /= 2
    power[0] = 0.0
    return power


def _signal(power, signal_bin):
    if not 0 < signal_bin < power.size - 1:
        raise MeasurementError(f"signal bin {signal_bin} is outside 1 to {power.size - 2}")
    signal = power[signal_bin]
    if signal <= 0:
        raise MeasurementError("the record has no power in the signal bin")
    return signal


def sndr_db(samples, signal_bin):
    """Signal to noise and distortion ratio of a coherent record."""
    power = power_spectrum(samples)
    signal = _signal(power, signal_bin)
    rest = power.sum() - signal
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def tone_amplitude(samples, signal_bin):
    """Peak amplitude of the tone in its bin of a coherent record."""
    power = power_spectrum(samples)
    return float(np.sqrt(2 * _signal(power, signal_bin)) / len(samples))


def sfdr_db(samples, signal_bin):
    """Spurious-free dynamic range of a coherent record, against its largest other bin."""
    power = power_spectrum(samples)
    signal = _signal(power, signal_bin)
    spurs = np.delete(power[1:], signal_bin - 1)
    largest = spurs.max()
    if largest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / largest))


def enob(sndr):
    """Effective number of bits of an SNDR in dB."""
    return (sndr - 1.76) / 6.02
