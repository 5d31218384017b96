#!/usr/bin/env python3
"""Generates doc/psrr.png from the psrr bench's wrdata files (signoff sim, three corners, both ranges)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_common import (Call, PlotError, arguments, corner_label, footer, main_guard, read_corners,  # noqa: E402
                         read_table, report, save, simulate)

CORNERS = ["tt", "slow", "fast"]
RANGES = [0, 1]
LIMIT_DB = 40


def read_rejection(path):
    """Frequency and supply rejection (dB) of one psrr run."""
    frequencies, rejection = read_table(path, 2)
    if min(frequencies) <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise PlotError(f"{path}: frequencies are not positive and rising")
    return frequencies, rejection


def plot(curves, folders, corners, runs, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4.2))
    for index, corner in enumerate(CORNERS):
        for range_ in RANGES:
            frequencies, rejection = curves[corner, range_]
            axis.semilogx(frequencies, rejection, color=f"C{index}", linestyle="-" if range_ else "--",
                          label=f"{corner_label(corner, corners)}, range {range_}")
    axis.axhline(LIMIT_DB, color="0.4", linestyle=":", linewidth=1, label=f"limit, {LIMIT_DB} dB to 10 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_ylim(bottom=min(30, LIMIT_DB - 5))
    axis.grid(True, which="both", color="0.88")
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("Supply rejection of VREF, each corner at its own supply and temperature", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption = footer(figure, runs, folders)
    save(figure, output)
    plt.close(figure)
    return caption


def main(argv=None):
    options = arguments(__doc__, "psrr.png").parse_args(argv)
    corners = read_corners()

    # The supply is given, so that the supply-ends row adds no runs
    calls = [Call(["psrr"], corner, corners[corner]["temp"], RANGES, more={"vdd": corners[corner]["vdd"]})
             for corner in CORNERS]
    runs = simulate("psrr", calls, options.jobs, options.reuse)

    curves, folders = {}, []
    for corner in CORNERS:
        for range_ in RANGES:
            folder = runs.find("psrr", corner, range=range_, temp=corners[corner]["temp"], vdd=corners[corner]["vdd"])
            curves[corner, range_] = read_rejection(folder / "psrr_rejection.data")
            folders.append(folder)
    caption = plot(curves, folders, corners, runs, options.output)
    report(options.output, runs, CORNERS, caption)
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))
