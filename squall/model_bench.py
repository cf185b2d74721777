"""Model bench"""

import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

from . import model
from .blocks import SimulationError, converter_run, held_record, noise_estimate
from .model import Converter, ModelError, Tone, coherent_bin, fit_follower, record_edges
from .statics import CHANNELS, OutputError, SearchError, read_environment, trip_points_and_taps
from .waves import MeasurementError

TARGET_DB = 21.0
BOUND_RECORDS = 1600
SEED = 1


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}", flush=True)


def thresholds(header, netlist, folder, vdd):
    """Thresholds of the 15 comparators at the held output from their trip points and offsets, and the taps, in V."""
    trips, taps = trip_points_and_taps(header, netlist, folder, vdd)
    offsets = [trip / 1e3 - (taps[k] - taps[16 - k]) for k, trip in zip(CHANNELS, trips)]
    return model.thresholds_from_taps(taps, offsets), np.array(taps)


def follower_from(record):
    """The follower polynomial and its aperture after the clock's falling edge, from the held record."""
    tone = Tone(record.tone_hz, record.amplitude_v, math.radians(record.phase_deg))
    edges = record_edges(record.first_clock_fall_s, record.period_s, record.held_v.size)
    return tone, fit_follower(tone, edges, record.held_v)


def main(argv=None):
    try:
        settings = read_environment()
        header, netlist, folder = settings["HEADER"], settings["NETLIST"], Path(settings["DIR"])
        vdd = float(settings["VDD"])
        spent = {}

        # comparator thresholds and ladder taps
        start = child_cpu_seconds()
        levels, taps = thresholds(header, netlist, folder, vdd)
        spent["thresholds"] = child_cpu_seconds() - start
        print("thresholds in mV: " + " ".join(f"{1e3 * level:.2f}" for level in levels), flush=True)

        # follower gain, distortion and aperture from held samples
        start = child_cpu_seconds()
        record = held_record(header, netlist, folder)
        tone, follower = follower_from(record)
        spent["held"] = child_cpu_seconds() - start
        coefficients = follower.coefficients
        report({"follower_gain": coefficients[1], "follower_c2_per_v": coefficients[2],
                "follower_c3_per_v2": coefficients[3], "aperture_ps": 1e12 * follower.aperture_s})

        # kT/C noise estimate from .noise
        start = child_cpu_seconds()
        noise = noise_estimate(header, netlist, folder)
        spent["noise"] = child_cpu_seconds() - start
        noise_v = math.hypot(coefficients[1] * noise.track_rms_v, noise.hold_rms_v)
        print("the kT/C noise below is an estimate from .noise", flush=True)
        report({"noise_estimate_hold_uv": 1e6 * noise.track_rms_v, "noise_estimate_follower_uv": 1e6 * noise.hold_rms_v,
                "noise_estimate_uv": 1e6 * noise_v, "resistor_noise_share": noise.resistor_share})

        # the converter on transistors at this corner
        start = child_cpu_seconds()
        run = converter_run(header, netlist, folder)
        spent["converter"] = child_cpu_seconds() - start
        figures = run.figures
        period = figures["period_ns"] * 1e-9
        if not (math.isclose(figures["tone_hz"], tone.frequency_hz, rel_tol=1e-9)
                and math.isclose(period, record.period_s, rel_tol=1e-9)):
            raise ModelError(f"the converter runs {figures['tone_hz']:.7g} Hz every {figures['period_ns']:g} ns, "
                             f"the held record {tone.frequency_hz:.7g} Hz every {1e9 * record.period_s:g} ns")

        # the model on the converter's record, noise and jitter off
        count = int(figures["samples"])
        edges = record_edges(figures["first_sample_ns"] * 1e-9, period, count)
        quiet = Converter(levels, follower)
        model_sndr = quiet.sndr_db(tone, edges, coherent_bin(tone.frequency_hz, period, count))
        report({"model_sndr_db": model_sndr, "transistor_sndr_db": run.sndr_db,
                "sndr_difference_db": model_sndr - run.sndr_db, "sndr_error_db": abs(model_sndr - run.sndr_db)})

        # jitter that keeps SNDR at 21 dB, with the noise estimate included
        noisy = Converter(levels, follower, noise_v)
        bound = model.jitter_bound(noisy, tone, period, count, TARGET_DB, BOUND_RECORDS, SEED)
        print("jitter_bound_ps includes the kT/C noise estimate from .noise", flush=True)
        report({"model_sndr_pooled_db": model.pooled_sndr_db(noisy, tone, period, count, BOUND_RECORDS, SEED),
                "jitter_bound_ps": 1e12 * bound,
                "jitter_bound_ideal_ps": 1e12 * model.ideal_jitter_bound(tone.frequency_hz)})

        # keep the parameters beside the run for the datasheet's curves
        parameters = {
            "corner": settings["CORNER"], "thresholds_v": list(levels), "taps_v": list(taps),
            "follower": {"coefficients": list(coefficients), "aperture_s": follower.aperture_s},
            "noise_estimate_v": noise_v, "tone": {"frequency_hz": tone.frequency_hz, "amplitude_v": tone.amplitude_v,
                                                  "phase_rad": tone.phase_rad},
            "period_s": period, "first_sample_s": figures["first_sample_ns"] * 1e-9, "samples": count,
            "transistor_sndr_db": run.sndr_db, "model_sndr_db": model_sndr, "jitter_bound_s": bound,
        }
        (folder / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")
        report({f"{part}_cpu_s": seconds for part, seconds in spent.items()})
    except (SimulationError, MeasurementError, OutputError, SearchError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
