"""Spectrum plot of a converter run."""

import sys
from pathlib import Path

import numpy as np

from . import post
from .spectrum import power_spectrum, sndr_db
from .waves import MeasurementError, need, read_figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m squall.plot RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder, output = Path(argv[0]), Path(argv[1])
    try:
        figures = read_figures(folder / "run.log")
        _, _, codes = post.read_converter(folder, figures)
        tone_bin = post.signal_bin(figures)
        tone_mhz = need(figures, "tone_hz") / 1e6
        rate_mhz = 1e3 / need(figures, "period_ns")
    except (MeasurementError, KeyError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    power = power_spectrum(codes - 7.5)
    signal = power[tone_bin]
    level = 10 * np.log10(np.maximum(power[1:], 1e-12) / signal)
    sndr = sndr_db(codes - 7.5, tone_bin)

    # plot against the aliased frequency
    frequency = np.arange(1, power.size) * rate_mhz / codes.size
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.vlines(frequency, -60, level, linewidth=1.5)
    axes.plot(frequency, level, "o", markersize=3)
    axes.set_xlabel("aliased frequency (MHz)")
    axes.set_ylabel("dB below the tone")
    axes.set_ylim(-60, 5)
    axes.set_title(f"{tone_mhz:.7g} MHz tone, {codes.size} samples, SNDR {sndr:.1f} dB", fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
