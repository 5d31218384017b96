#!/usr/bin/env python3
"""Generates doc/vref_temperature.png from the drift bench's wrdata files (signoff sim, three corners, both ranges)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_common import (NOMINAL_V, Call, PlotError, arguments, corner_label, footer, main_guard,  # noqa: E402
                         read_corners, read_table, report, save, simulate)

CORNERS = ["tt", "slow", "fast"]
RANGES = [0, 1]


def read_sweep(folder):
    """Temperatures and VREF of one drift run, one wrdata file a temperature."""
    files = sorted(Path(folder).glob("drift_vref_*.data"))
    if len(files) < 2:
        raise PlotError(f"{folder} holds {len(files)} drift_vref_*.data files, at least 2 were expected")
    points = []
    for path in files:
        columns = read_table(path, 4, min_rows=1)
        if len(columns[0]) != 1:
            raise PlotError(f"{path} has {len(columns[0])} rows where one was expected")
        points.append((columns[1][0], columns[3][0]))
    points.sort()
    return [point[0] for point in points], [point[1] for point in points]


def box_ppm_per_c(temperatures, vrefs):
    mean = sum(vrefs) / len(vrefs)
    return 1e6 * (max(vrefs) - min(vrefs)) / (mean * (max(temperatures) - min(temperatures)))


def plot(sweeps, folders, corners, runs, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 4.6))
    for axis, range_ in zip(axes, RANGES):
        for corner in CORNERS:
            temperatures, vrefs = sweeps[corner, range_]
            label = f"{corner_label(corner, corners, temperature=False)}, {box_ppm_per_c(temperatures, vrefs):.1f} ppm/C"
            axis.plot(temperatures, [1e3 * value for value in vrefs], marker="o", markersize=3, label=label)
        axis.set_title(f"range {range_}, {NOMINAL_V[range_]:.2f} V nominal", fontsize=10)
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("VREF (mV)")
        axis.set_xlim(-25, 115)
        axis.grid(True, color="0.85")
        axis.legend(fontsize=7, title="corner, box-method drift", title_fontsize=7, loc="upper center",
                    bbox_to_anchor=(0.5, -0.2))
    figure.suptitle("VREF against temperature", fontsize=11)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption = footer(figure, runs, folders)
    save(figure, output)
    plt.close(figure)
    return caption


def main(argv=None):
    options = arguments(__doc__, "vref_temperature.png").parse_args(argv)
    corners = read_corners()
    calls = [Call(["drift"], corner, corners[corner]["temp"], RANGES) for corner in CORNERS]
    runs = simulate("vref_temperature", calls, options.jobs, options.reuse)

    sweeps, folders = {}, []
    for corner in CORNERS:
        for range_ in RANGES:
            folder = runs.find("drift", corner, range=range_, temp=corners[corner]["temp"])
            sweeps[corner, range_] = read_sweep(folder)
            folders.append(folder)
    caption = plot(sweeps, folders, corners, runs, options.output)
    report(options.output, runs, CORNERS, caption)
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))
