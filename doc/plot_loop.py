#!/usr/bin/env python3
"""Generates doc/loop_gain.png from the loop bench's wrdata files and figures (signoff sim, tt or more corners, range 1)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_common import (Call, PlotError, arguments, corner_label, footer, main_guard, read_corners,  # noqa: E402
                         read_figure, read_table, report, save, simulate)

RANGE = 1


def read_loop(folder):
    """Frequency, loop gain (dB) and phase (deg) of one loop run, with its unity-gain frequency and margin."""
    path = Path(folder) / "loop_gain.data"
    frequencies, gain, other_frequencies, phase = read_table(path, 4)
    if frequencies != other_frequencies:
        raise PlotError(f"{path}: the two frequency columns differ")
    if min(frequencies) <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise PlotError(f"{path}: frequencies are not positive and rising")
    log = Path(folder) / "run.log"
    unity_hz = read_figure(log, "unity_hz")
    margin_deg = read_figure(log, "phase_margin_deg")
    return frequencies, gain, phase, unity_hz, margin_deg


def plot(curves, folders, corners, runs, output):
    names = list(curves)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MultipleLocator

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    for index, corner in enumerate(names):
        frequencies, gain, phase, unity_hz, margin_deg = curves[corner]
        colour = f"C{index}"
        label = f"{corner_label(corner, corners)}: {margin_deg:.1f} deg at {unity_hz / 1e3:.0f} kHz"
        gain_axis.semilogx(frequencies, gain, color=colour, label=label)
        phase_axis.semilogx(frequencies, phase, color=colour)
        gain_axis.plot([unity_hz], [0], marker="o", markersize=4, color=colour)
        phase_axis.plot([unity_hz, unity_hz], [-180, margin_deg - 180], color=colour, linewidth=2.5, alpha=0.6)
        phase_axis.plot([unity_hz], [margin_deg - 180], marker="o", markersize=4, color=colour)

    frequencies, gain, phase, unity_hz, margin_deg = curves[names[0]]
    phase_axis.annotate(f"phase margin {margin_deg:.1f} deg", xy=(unity_hz, margin_deg / 2 - 180),
                        xytext=(unity_hz / 300, -150), fontsize=8, arrowprops={"arrowstyle": "->", "color": "0.3"})
    gain_axis.axhline(0, color="0.4", linewidth=0.8)
    phase_axis.axhline(-180, color="0.4", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.yaxis.set_major_locator(MultipleLocator(90))
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", color="0.9")
    gain_axis.legend(fontsize=7, title="corner: phase margin at unity gain", title_fontsize=7, loc="lower left")
    gain_axis.set_title(f"Core loop gain at mirror_gate, range {RANGE}", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption = footer(figure, runs, folders)
    save(figure, output)
    plt.close(figure)
    return caption


def main(argv=None):
    parser = arguments(__doc__, "loop_gain.png")
    parser.add_argument("--corners", default="tt", help="corners with commas, each at its own temperature")
    options = parser.parse_args(argv)
    corners = read_corners()
    names = options.corners.split(",")
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise PlotError(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(corners)}")
    calls = [Call(["loop"], corner, corners[corner]["temp"], [RANGE]) for corner in names]
    runs = simulate("loop", calls, options.jobs, options.reuse)

    curves, folders = {}, []
    for corner in names:
        folder = runs.find("loop", corner, range=RANGE, temp=corners[corner]["temp"])
        curves[corner] = read_loop(folder)
        folders.append(folder)
    caption = plot(curves, folders, corners, runs, options.output)
    report(options.output, runs, names, caption)
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))
