"""Post-processing of the converter, tha, startup and ladder benches."""

import os
import sys
from pathlib import Path

import numpy as np

from .model import worst_linearity
from .settling import settle_time
from .spectrum import sfdr_db, sndr_db, tone_amplitude
from .waves import MeasurementError, need, read_figures, read_wrdata, sample_at

LATENCY_CYCLES = 2
LAGS = range(0, 5)
LSB_V = 0.05
THRESHOLDS_V = LSB_V * (np.arange(1, 16) - 8)
COHERENCE_CYCLES = 1e-3
BITS = ("d3", "d2", "d1", "d0")
THERMOMETER = tuple(f"t{k}" for k in range(1, 16))
CONVERTER_SIGNALS = list(BITS) + ["outp", "outn", "lat", "trk"] + list(THERMOMETER)
# vectors as the converter deck writes them, in the same order
CONVERTER_VECTORS = ([f"v({bit})" for bit in BITS] + [f"v(xdut.{name})" for name in ("outp", "outn", "lat", "trk")]
                     + [f"v(xdut.{bit})" for bit in THERMOMETER])
THA_VECTORS = ["v(outp)", "v(outn)"]
STARTUP_VECTORS = ["v(outp)", "v(outn)", "v(xdut.wellp)", "v(xdut.welln)"]


def crossings(time, values, level, rising=True):
    """Times at which a waveform crosses a level in one direction, interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def record_length(figures):
    """Samples in the record, which must be a whole number of at least 8."""
    count = need(figures, "samples")
    if count != int(count) or count < 8:
        raise MeasurementError(f"a record of {count:g} samples cannot be analysed")
    return int(count)


def record_instants(figures, delay_ns):
    """Read instants of every sample of the record, delay_ns after its sampling edge."""
    first = need(figures, "first_sample_ns")
    period = need(figures, "period_ns")
    count = record_length(figures)
    if period <= 0:
        raise MeasurementError(f"a sample period of {period} ns cannot be analysed")
    return (first + delay_ns + period * np.arange(count)) * 1e-9


def signal_bin(figures):
    """Bin of the sampled tone, folded into the first Nyquist zone. The tone must be coherent."""
    tone = need(figures, "tone_hz")
    period = need(figures, "period_ns") * 1e-9
    count = record_length(figures)
    cycles = tone * period * count
    whole = round(cycles)
    if tone <= 0 or period <= 0 or abs(cycles - whole) > COHERENCE_CYCLES:
        raise MeasurementError(f"a {tone:.7g} Hz tone makes {cycles:.4f} cycles in the record, not a whole number")
    folded = whole % count
    folded = min(folded, count - folded)
    if folded == 0 or 2 * folded == count:
        place = "DC" if folded == 0 else "Nyquist"
        raise MeasurementError(f"a {tone:.7g} Hz tone sampled every {period * 1e9:g} ns lands on {place}")
    return folded


def quantize(held):
    """Codes of an ideal quantizer with its thresholds at (k - 8) LSB, k = 1 to 15."""
    held = np.asarray(held, dtype=float)
    return np.sum(held[:, None] > THRESHOLDS_V[None, :], axis=1)


def match_latency(ideal, output, lags=LAGS):
    """Lag in cycles at which the output codes agree best with the ideal ones.

    output[j] is the code read in cycle j. A lag must be clearly the best, and
    must match at least half of the samples that it compares.
    """
    ideal = np.asarray(ideal)
    output = np.asarray(output)
    agreement = {}
    for lag in lags:
        count = min(ideal.size, output.size - lag)
        if count < ideal.size // 2:
            raise MeasurementError(f"the record holds too few cycles to compare at a lag of {lag}")
        agreement[lag] = float(np.mean(ideal[:count] == output[lag:lag + count]))
    ranked = sorted(agreement, key=agreement.get, reverse=True)
    best, second = ranked[0], ranked[1]
    summary = ", ".join(f"{lag}: {agreement[lag]:.2f}" for lag in lags)
    print(f"codes matching the held samples at each lag: {summary}")
    if agreement[best] < 0.5 or agreement[best] == agreement[second]:
        raise MeasurementError(f"the output codes follow the held samples at no single lag ({summary})")
    return best


def code_error_mv(held, output, lag):
    """Largest distance of a held sample from a threshold that its code places it on the wrong side of.

    output[j] is the code read in cycle j, and held[i] is read out lag cycles later.
    """
    held = np.asarray(held, dtype=float)
    output = np.asarray(output)
    count = min(held.size, output.size - lag)
    ideal = quantize(held[:count])
    worst = 0.0
    for sample, right, read in zip(held[:count], ideal, output[lag:lag + count]):
        if read < 0:
            raise MeasurementError(f"a code with a bit at no logic level follows the held sample {1e3 * sample:.1f} mV")
        # thresholds k = low + 1 .. high lie between the two codes; THRESHOLDS_V[k - 1] is threshold k
        low, high = sorted((int(right), int(read)))
        for threshold in THRESHOLDS_V[low:high]:
            worst = max(worst, abs(sample - threshold))
    return 1e3 * worst


def codes_from_bits(levels, vdd):
    """Binary codes from the analog levels of the output bits, which must be full swing."""
    codes = np.zeros(len(levels[0]), dtype=int)
    for level in levels:
        level = np.asarray(level)
        middle = (level > 0.2 * vdd) & (level < 0.8 * vdd)
        if middle.any():
            raise MeasurementError(f"an output bit reads {level[middle][0]:.3f} V, between the logic levels")
        codes = 2 * codes + (level > 0.5 * vdd)
    return codes


def read_converter(folder, figures):
    """Waveforms of a converter run and its codes, read mid-cycle two cycles after each sample."""
    time, vectors = read_wrdata(folder / "converter.txt", CONVERTER_VECTORS, header=True)
    waves = dict(zip(CONVERTER_SIGNALS, (vectors[name] for name in CONVERTER_VECTORS)))
    instants = record_instants(figures, (LATENCY_CYCLES + 0.5) * need(figures, "period_ns"))
    levels = [sample_at(time, waves[bit], instants) for bit in BITS]
    return time, waves, codes_from_bits(levels, need(figures, "vdd"))


def cycle_codes(time, waves, figures):
    """Output code read mid-cycle in every cycle from the first sample on, -1 where a bit is no logic level."""
    period = need(figures, "period_ns")
    first = need(figures, "first_sample_ns")
    cycles = int(np.floor((time[-1] * 1e9 - first) / period - 0.5)) + 1
    instants = (first + period * (np.arange(cycles) + 0.5)) * 1e-9
    vdd = need(figures, "vdd")
    codes = np.zeros(cycles, dtype=int)
    valid = np.ones(cycles, dtype=bool)
    for bit in BITS:
        level = sample_at(time, waves[bit], instants)
        valid &= (level < 0.2 * vdd) | (level > 0.8 * vdd)
        codes = 2 * codes + (level > 0.5 * vdd)
    return np.where(valid, codes, -1)


def converter(folder, figures):
    time, waves, codes = read_converter(folder, figures)
    vdd = need(figures, "vdd")
    period = need(figures, "period_ns")
    tone_bin = signal_bin(figures)
    print(f"codes: {' '.join(str(code) for code in codes)}")
    sndr = sndr_db(codes - 7.5, tone_bin)

    # find each cycle's latch edge and tracking edge
    lat_rise = crossings(time, waves["lat"], vdd / 2, rising=True)
    trk_rise = crossings(time, waves["trk"], vdd / 2, rising=True)
    samples = record_instants(figures, 0.0)
    held = waves["outp"] - waves["outn"]
    edges = [crossings(time, waves[bit], vdd / 2, rising) for bit in THERMOMETER for rising in (True, False)]
    decisions = np.sort(np.concatenate(edges))
    at_latch = []
    errors = []
    margins = []
    for start in samples:
        lat = lat_rise[(lat_rise > start) & (lat_rise < start + period * 1e-9)]
        trk = trk_rise[(trk_rise > start) & (trk_rise < start + period * 1e-9)]
        if lat.size != 1 or trk.size != 1 or trk[0] <= lat[0]:
            raise MeasurementError(f"no single latch edge before tracking in the cycle at {start * 1e9:.2f} ns")

        # The end of the hold is the reference, so the latches' own kickback counts as error.
        latched, ending = sample_at(time, held, [lat[0], trk[0] - 50e-12])
        at_latch.append(latched)
        errors.append(abs(latched - ending))

        # A decision counts until the next latch edge, so one that lands after the cycle's end is not lost.
        following = lat_rise[lat_rise > lat[0]]
        end = following[0] if following.size else time[-1]
        late = decisions[(decisions > lat[0]) & (decisions < end)]
        margins.append(trk[0] - (late.max() if late.size else lat[0]))

    # compare the codes with an ideal quantization of the held samples
    codes_read = cycle_codes(time, waves, figures)
    latency = match_latency(quantize(at_latch), codes_read)
    results = {
        "sndr_db": sndr,
        "code_min": int(codes.min()),
        "code_max": int(codes.max()),
        "latency_cycles": latency,
        "code_error_mv": code_error_mv(at_latch, codes_read, latency),
        "settling_error_mv": 1e3 * max(errors),
        "decision_margin_ns": 1e9 * min(margins),
    }

    # A record in which no bit changes has no latch delay, so the figures stay unprinted and their rows fail.
    delays = latch_delays(lat_rise, decisions, samples[0])
    if delays:
        results["latch_delay_min_ns"] = 1e9 * delays[0]
        results["latch_delay_max_ns"] = 1e9 * delays[1]
    return results


def latch_delays(latch_edges, decisions, start):
    """Shortest and longest time from a latch edge to the thermometer bits that change after it.

    Only decisions from start on count, because the latches' first cycle
    begins from the power-up state.
    """
    latch_edges = np.sort(np.asarray(latch_edges, dtype=float))
    decisions = np.asarray(decisions, dtype=float)
    decisions = decisions[decisions >= start]
    if decisions.size == 0:
        return None
    index = np.searchsorted(latch_edges, decisions) - 1
    if np.any(index < 0):
        raise MeasurementError(f"a thermometer bit changes at {1e9 * decisions[index < 0][0]:.2f} ns, before any latch edge")
    delays = decisions - latch_edges[index]
    return float(delays.min()), float(delays.max())


def ladder(folder, figures):
    """DNL and INL of the model fed with the 15 trip points of the comparator array."""
    trips = np.array([need(figures, f"trip_mv_{k}") for k in range(1, 16)])
    dnl, inl = worst_linearity(trips / 1e3)
    return {"dnl_lsb": dnl, "inl_lsb": inl}


def tha(folder, figures):
    time, waves = read_wrdata(folder / "held.txt", THA_VECTORS, header=True)
    instants = record_instants(figures, need(figures, "read_delay_ns"))
    held = sample_at(time, waves["v(outp)"] - waves["v(outn)"], instants)
    tone_bin = signal_bin(figures)
    source = need(figures, "tone_amplitude_v")
    if source <= 0:
        raise MeasurementError(f"a source tone of {source:g} V gives no held gain")
    return {"sfdr_db": sfdr_db(held, tone_bin), "held_gain": tone_amplitude(held, tone_bin) / source}


def startup(folder, figures):
    names = ["outp", "outn", "wellp", "welln"]
    time, vectors = read_wrdata(folder / "startup.txt", STARTUP_VECTORS, header=True)
    reference_time, reference_vectors = read_wrdata(folder / "reference.txt", STARTUP_VECTORS, header=True)
    waves = dict(zip(names, (vectors[vector] for vector in STARTUP_VECTORS)))
    reference = dict(zip(names, (reference_vectors[vector] for vector in STARTUP_VECTORS)))
    period = need(figures, "period_ns") * 1e-9
    first = need(figures, "first_read_ns") * 1e-9
    band = need(figures, "band_mv") * 1e-3
    pattern = need(figures, "pattern_ns") * 1e-9
    dwell = need(figures, "dwell_ns") * 1e-9
    input_common = need(figures, "input_cm")
    reads = int(round(pattern / period))
    if reads < 2 or abs(reads * period - pattern) > 1e-6 * pattern:
        raise MeasurementError(f"a pattern of {pattern * 1e9:g} ns is no whole number of cycles")

    # read both runs once a cycle in hold
    instants = np.arange(first, time[-1] - 1e-6 * period, period)
    reference_instants = np.arange(first, reference_time[-1] - 1e-6 * period, period)
    if instants.size < 2 * reads or reference_instants.size < 2 * reads:
        raise MeasurementError("each run must hold two patterns of reads")
    values = [sample_at(time, waves[name], instants) for name in names]
    repeats = [sample_at(reference_time, reference[name], reference_instants) for name in names]

    # Take the reference's last pattern as its steady state, once it repeats the pattern before it.
    last = reference_instants.size - reads
    for name, repeat in zip(names, repeats):
        drift = np.max(np.abs(repeat[last:] - repeat[last - reads:last]))
        if drift > band / 4:
            raise MeasurementError(f"the reference {name} moves {1e3 * drift:.2f} mV from one pattern to the next")
    phase = last + (np.arange(instants.size) - last) % reads
    targets = [repeat[phase] for repeat in repeats]

    # A state that has only just entered the band may still be moving, so it must stay there for dwell_ns.
    settled = settle_time(instants, values, targets, band)
    if instants[-1] - settled < dwell:
        raise MeasurementError(
            f"inside the band only from {1e9 * settled:.1f} ns to the last read at {1e9 * instants[-1]:.1f} ns")

    # judge the last pattern of the start-up run against absolute levels
    outp, outn, wellp, welln = (value[-reads:] for value in values)
    well_error = np.max(np.maximum(np.abs(wellp - outp), np.abs(welln - outn)))
    follower_vsg = np.mean(outp + outn) / 2 - input_common
    return {
        "settle_ns": 1e9 * settled,
        "end_well_error_mv": 1e3 * well_error,
        "end_follower_vsg_mv": 1e3 * follower_vsg,
    }


BENCHES = {"converter": converter, "tha": tha, "tha_mismatch": tha, "startup": startup, "ladder": ladder}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m squall.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"post {argv[0]}: reading {folder}")
    try:
        results = BENCHES[argv[0]](folder, read_figures(folder / "run.log"))
    except MeasurementError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
