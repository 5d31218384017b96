#!/usr/bin/env python3
"""Generates doc/startup_enable.png from the startup and enable benches' wrdata files (signoff sim, tt and slow)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_common import (Call, PlotError, arguments, corner_label, footer, main_guard, read_corners,  # noqa: E402
                         read_table, report, save, simulate)

CORNERS = ["tt", "slow"]
RANGE = 1
BENCHES = {"startup": ("startup_vref.data", "VDD"), "enable": ("enable_vref.data", "EN")}


def read_transient(path):
    """Time, VREF and the driving signal (VDD or EN) of one transient run."""
    times, vref, other_times, other = read_table(path, 4)
    if times != other_times:
        raise PlotError(f"{path}: the two time columns differ")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise PlotError(f"{path}: time does not rise")
    return times, vref, other


def plot(curves, folders, corners, runs, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    titles = {"startup": "Start-up: 10 us supply ramp, EN tied to the supply",
              "enable": "Enable: EN rises at 30 us, falls at 90 us, rises again at 120 us"}
    figure, axes = plt.subplots(2, 1, figsize=(7, 6))
    for axis, bench in zip(axes, BENCHES):
        driver = BENCHES[bench][1]
        for index, corner in enumerate(CORNERS):
            times, vref, other = curves[bench, corner]
            microseconds = [1e6 * time for time in times]
            axis.plot(microseconds, vref, color=f"C{index}", label=f"VREF, {corner}")
            axis.plot(microseconds, other, color=f"C{index}", linestyle="--", linewidth=0.8,
                      label=f"{driver}, {corner}")
        axis.set_title(titles[bench], fontsize=10)
        axis.set_xlabel("time (us)")
        axis.set_ylabel("voltage (V)")
        axis.set_xlim(0, microseconds[-1])
        axis.grid(True, color="0.88")
        if bench == "startup":
            axis.legend(fontsize=7, loc="lower right")
        else:
            axis.legend(fontsize=7, loc="center", bbox_to_anchor=(0.34, 0.4))
    figure.suptitle(f"VREF start-up and enable, range {RANGE}, at "
                    + " and ".join(corner_label(corner, corners) for corner in CORNERS), fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption = footer(figure, runs, folders)
    save(figure, output)
    plt.close(figure)
    return caption


def main(argv=None):
    options = arguments(__doc__, "startup_enable.png").parse_args(argv)
    corners = read_corners()
    calls = [Call(list(BENCHES), corner, corners[corner]["temp"], [RANGE]) for corner in CORNERS]
    runs = simulate("transients", calls, options.jobs, options.reuse)

    curves, folders = {}, []
    for bench, (data, _) in BENCHES.items():
        for corner in CORNERS:
            folder = runs.find(bench, corner, range=RANGE, temp=corners[corner]["temp"])
            curves[bench, corner] = read_transient(folder / data)
            folders.append(folder)
    caption = plot(curves, folders, corners, runs, options.output)
    report(options.output, runs, CORNERS, caption)
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))
