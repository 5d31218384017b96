#!/usr/bin/env python3
"""Generates doc/spread.png from the vref_pct figures of the mismatch bench's 40 fixed-seed samples (signoff sim, tt)."""

import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_common import (NOMINAL_V, Call, PlotError, arguments, footer, main_guard, read_corners,  # noqa: E402
                         read_figure, report, save, simulate)

CORNER = "tt"
RANGES = [0, 1]
SAMPLES = 40


def read_samples(folders):
    """VREF error in percent of nominal printed by each sample's run."""
    if not folders:
        raise PlotError("no sample runs to read")
    return [read_figure(Path(folder) / "run.log", "vref_pct") for folder in folders]


def plot(samples, folders, temperature, runs, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = [value for range_ in RANGES for value in samples[range_]]
    low, high = min(values), max(values)
    width = max(high - low, 0.1) / 14
    edges = [low - width / 2 + index * width for index in range(16)]

    labels = []
    for range_ in RANGES:
        mean = statistics.mean(samples[range_])
        sigma = statistics.stdev(samples[range_])
        labels.append(f"range {range_} ({NOMINAL_V[range_]:.2f} V): mean {mean:+.2f} %, sigma {sigma:.2f} %, "
                      f"3 sigma {3 * sigma:.2f} %")

    figure, axis = plt.subplots(figsize=(7, 4))
    counts, _, _ = axis.hist([samples[range_] for range_ in RANGES], bins=edges, label=labels)
    axis.set_ylim(0, 1.4 * max(max(row) for row in counts) + 0.5)
    axis.set_xlabel("untrimmed VREF error (% of nominal)")
    axis.set_ylabel("samples")
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.grid(True, color="0.9")
    axis.legend(fontsize=7, loc="upper left")
    count = len(samples[RANGES[0]])
    axis.set_title(f"Spread of VREF, {count} fixed-seed mismatch samples a range, {CORNER} {temperature:g} C",
                   fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption = footer(figure, runs, folders)
    save(figure, output)
    plt.close(figure)
    return caption


def main(argv=None):
    options = arguments(__doc__, "spread.png").parse_args(argv)
    corners = read_corners()
    temperature = corners[CORNER]["temp"]
    calls = [Call(["mismatch"], CORNER, temperature, RANGES, samples=SAMPLES)]
    runs = simulate("spread", calls, options.jobs, options.reuse)

    samples, folders = {}, []
    for range_ in RANGES:
        found = [runs.find("mismatch", CORNER, range=range_, temp=temperature, sample=sample)
                 for sample in range(1, SAMPLES + 1)]
        samples[range_] = read_samples(found)
        folders += found
    caption = plot(samples, folders, temperature, runs, options.output)
    report(options.output, runs, [CORNER], caption)
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))
