"""Settling of a waveform against a reference."""

import numpy as np

from .waves import MeasurementError


def settle_time(instants, values, reference, band):
    """Last instant at which any waveform lies outside band of its reference.

    values and reference are lists of arrays read at the same instants. The
    result is 0 when every read is inside the band.
    A record whose last read is outside the band never settled, and fails.
    """
    instants = np.asarray(instants, dtype=float)
    if band <= 0:
        raise MeasurementError("the band must be positive")
    if len(values) != len(reference) or not values:
        raise MeasurementError("the waveforms and references do not pair up")
    outside = np.zeros(instants.size, dtype=bool)
    for wave, ref in zip(values, reference):
        wave = np.asarray(wave, dtype=float)
        ref = np.asarray(ref, dtype=float)
        if wave.shape != instants.shape or ref.shape != instants.shape:
            raise MeasurementError("a waveform was not read at every instant")
        outside |= np.abs(wave - ref) > band
    if outside[-1]:
        raise MeasurementError(
            f"still outside the band at the last read ({instants[-1] * 1e9:.1f} ns): the end values differ")
    if not outside.any():
        return 0.0
    return float(instants[np.nonzero(outside)[0][-1]])
