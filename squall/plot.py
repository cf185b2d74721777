"""Spectrum plot of a converter run."""

import sys
from pathlib import Path

import numpy as np

from . import post
from .spectrum import power_spectrum, sndr_db
from .waves import MeasurementError, read_figures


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
        _, _, codes = post.read_converter(folder, read_figures(folder / "run.log"))
    except (MeasurementError, KeyError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    power = power_spectrum(codes - 7.5)
    signal = power[post.SIGNAL_BIN]
    level = 10 * np.log10(np.maximum(power[1:], 1e-12) / signal)
    sndr = sndr_db(codes - 7.5, post.SIGNAL_BIN)

    # plot against the aliased frequency
    frequency = np.arange(1, power.size) * 200 / codes.size
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.vlines(frequency, -60, level, linewidth=1.5)
    axes.plot(frequency, level, "o", markersize=3)
    axes.set_xlabel("aliased frequency (MHz)")
    axes.set_ylabel("dB below the tone")
    axes.set_ylim(-60, 5)
    axes.set_title(f"809.375 MHz tone, 64 samples, SNDR {sndr:.1f} dB", fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
