"""Offset, DNL and INL yield of the statics mismatch samples"""

import re
import sys
from pathlib import Path

import numpy as np

from .waves import MeasurementError, read_figures

DNL_LIMIT = 0.65
INL_LIMIT = 0.5
OFFSET_LIMIT_MV = 8.0
CHANNELS = range(1, 16)
STATICS_FIGURES = ["dnl_lsb", "inl_lsb"] + [f"offset_mv_{k}" for k in CHANNELS]


def read_samples(folder, names=STATICS_FIGURES, logs=("command.log",)):
    """Figures of each sample folder, read from its logs in turn, and the samples that printed no usable figures."""
    folder = Path(folder)
    runs = sorted(folder.glob("*_sample_*"), key=lambda path: int(re.search(r"_sample_(\d+)$", path.name)[1]))
    if not runs:
        raise MeasurementError(f"{folder}: no sample folders")
    samples, failures = {}, {}
    for run in runs:
        number = int(run.name.rsplit("_", 1)[1])
        try:
            figures = {}
            for log in logs:
                figures.update(read_figures(run / log))
        except MeasurementError as error:
            failures[number] = str(error)
            continue
        missing = [name for name in names if not isinstance(figures.get(name), float)]
        if missing:
            failures[number] = f"printed no {missing[0]}"
            continue
        samples[number] = figures
    return samples, failures


def summarize(samples):
    if len(samples) < 2:
        raise MeasurementError(f"{len(samples)} usable samples cannot give a sigma")
    dnl = np.array([figures["dnl_lsb"] for figures in samples.values()])
    inl = np.array([figures["inl_lsb"] for figures in samples.values()])
    offsets = np.array([[figures[f"offset_mv_{k}"] for k in CHANNELS] for figures in samples.values()])
    sigmas = offsets.std(axis=0, ddof=1)
    return {
        "count": len(samples),
        "offset_sigma_8": float(sigmas[7]),
        "offset_sigma_least": float(sigmas.min()),
        "offset_sigma_greatest": float(sigmas.max()),
        "offset_sigma_pooled": float(np.sqrt(np.mean(sigmas ** 2))),
        "dnl": dnl,
        "inl": inl,
        "dnl_inside": float(np.mean(dnl <= DNL_LIMIT)),
        "inl_inside": float(np.mean(inl <= INL_LIMIT)),
        "both_inside": float(np.mean((dnl <= DNL_LIMIT) & (inl <= INL_LIMIT))),
    }


def table(rows, header=("Figure", "Value")):
    """A simple reStructuredText table, each column as wide as its widest entry."""
    widths = [max(len(entry) for entry in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(entries):
        return "  ".join(entry.ljust(width) for entry, width in zip(entries, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def report(summary, samples, failures, command, picture):
    dnl, inl = summary["dnl"], summary["inl"]
    numbers = list(samples)
    outside = [f"{number} (DNL {samples[number]['dnl_lsb']:.3f}, INL {samples[number]['inl_lsb']:.3f} LSB)"
               for number, d, i in zip(numbers, dnl, inl) if d > DNL_LIMIT or i > INL_LIMIT]
    total = summary["count"] + len(failures)
    lines = [
        "Offset and linearity yield",
        "==========================",
        "",
        f"The figures below come from ``{command}``: {total} fixed-seed mismatch samples of the statics bench at "
        "typical, on the extracted track-and-hold and the schematics of the comparator array. Each sample searches "
        "the trip points of the 15 comparators, refers each to its own ladder taps, and feeds taps and offsets to "
        "the model's static part, which gives DNL and INL against the end-point line. The file is written by "
        "``python3 -m squall.yield_report``.",
        "",
        *table([
            ("Usable samples", f"{summary['count']} of {total}"),
            ("Offset sigma, channel 8", f"{summary['offset_sigma_8']:.2f} mV"),
            ("Offset sigma, least and greatest channel",
             f"{summary['offset_sigma_least']:.2f} to {summary['offset_sigma_greatest']:.2f} mV"),
            ("Offset sigma, pooled over the 15 channels", f"{summary['offset_sigma_pooled']:.2f} mV"),
            ("DNL, median and worst", f"{np.median(dnl):.3f} and {dnl.max():.3f} LSB"),
            ("INL, median and worst", f"{np.median(inl):.3f} and {inl.max():.3f} LSB"),
            (f"Samples with DNL within {DNL_LIMIT} LSB", f"{100 * summary['dnl_inside']:.1f} %"),
            (f"Samples with INL within {INL_LIMIT} LSB", f"{100 * summary['inl_inside']:.1f} %"),
            ("Samples within both", f"{100 * summary['both_inside']:.1f} %"),
        ]),
        "",
        f".. image:: {picture}",
        "",
        "Samples outside a limit: " + (", ".join(outside) if outside else "none") + ".",
        "",
        "Samples that gave no figures: " + (", ".join(f"{number} ({why})" for number, why in failures.items())
                                           if failures else "none") + ".",
        "",
    ]
    return "\n".join(lines)


def plot(summary, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(6, 2.6), dpi=100, sharey=True)
    for axis, values, limit, name in ((axes[0], summary["dnl"], DNL_LIMIT, "DNL"), (axes[1], summary["inl"], INL_LIMIT, "INL")):
        axis.hist(values, bins=np.linspace(0, max(0.8, values.max() * 1.05), 33), color="0.45")
        axis.axvline(limit, color="red", linewidth=1)
        axis.set_xlabel(f"worst {name} of a sample (LSB)")
    axes[0].set_ylabel("samples")
    figure.suptitle(f"{summary['count']} mismatch samples at typical, from the model", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m squall.yield_report SAMPLE_FOLDER REPORT.rst PICTURE.png COMMAND", file=sys.stderr)
        return 2
    folder, text_path, picture_path, command = Path(argv[0]), Path(argv[1]), Path(argv[2]), argv[3]
    print(f"reading the samples in {folder}")
    try:
        samples, failures = read_samples(folder)
        summary = summarize(samples)
    except MeasurementError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    print(f"{summary['count']} usable samples, {len(failures)} without figures")
    plot(summary, picture_path)
    text_path.write_text(report(summary, samples, failures, command, picture_path.name))
    print(f"wrote {text_path} and {picture_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
