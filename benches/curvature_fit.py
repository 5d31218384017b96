#!/usr/bin/env python3
"""Fits the drift bench's VREF(T) to a line plus a T ln T term, for each corner and range."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

T0_KELVIN = 300.15
CELSIUS_TO_KELVIN = 273.15
MIN_POINTS = 7
MIN_SPAN_C = 100.0
DATA_NAME = re.compile(r"^drift_vref_(-?\d+(?:\.\d+)?)\.data$")
RUN_NAME = re.compile(r"^(?P<corner>.+?)(?P<params>(?:_[a-z]+_-?\d+(?:\.\d+)?)*)$")
RUN_PARAM = re.compile(r"_([a-z]+)_(-?\d+(?:\.\d+)?)")


class FitError(Exception):
    pass


# Reading

def run_label(folder):
    """'tt range=1' from a signoff run folder named tt_range_1.0; any other name as it is."""
    match = RUN_NAME.match(folder.name)
    params = RUN_PARAM.findall(match["params"]) if match else []
    if not params:
        return folder.name
    words = [f"{key}={float(value):g}" for key, value in params]
    return " ".join([match["corner"], *words])


def read_point(path, temperature_from_name):
    """Temperature and VREF of one wrdata file of the drift bench: one row, VREF in the last column."""
    # wrdata writes a scale column before each vector, so the row is: scale, temperature, scale, VREF
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) != 1:
        raise FitError(f"{path}: {len(rows)} rows where one was expected")
    if len(rows[0]) != 4:
        raise FitError(f"{path}: {len(rows[0])} columns where 4 were expected")
    try:
        values = [float(text) for text in rows[0]]
    except ValueError:
        raise FitError(f"{path}: not a number in '{' '.join(rows[0])}'") from None
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"{path}: not a finite number in '{' '.join(rows[0])}'")
    temperature, vref = values[1], values[3]
    if not math.isclose(temperature, temperature_from_name, abs_tol=1e-6):
        raise FitError(f"{path}: temperature {temperature:g} C in the file, {temperature_from_name:g} C in its name")
    if not 0.1 < vref < 1.5:
        raise FitError(f"{path}: VREF of {vref:g} V is not a running reference")
    return temperature, vref


def read_sweep(folder, min_points=MIN_POINTS):
    """Temperatures (C) and VREF (V) of one drift run folder, sorted by temperature."""
    points = []
    for path in sorted(folder.iterdir()):
        match = DATA_NAME.match(path.name)
        if match:
            points.append(read_point(path, float(match[1])))
    points.sort()
    temperatures = np.array([point[0] for point in points])
    if len(points) < min_points:
        raise FitError(f"{folder}: {len(points)} temperature points, at least {min_points} are needed")
    if len(np.unique(temperatures)) != len(points):
        raise FitError(f"{folder}: a temperature appears twice")
    if temperatures[-1] - temperatures[0] < MIN_SPAN_C:
        raise FitError(f"{folder}: the sweep spans {temperatures[-1] - temperatures[0]:g} C, "
                       f"at least {MIN_SPAN_C:g} C is needed")
    return temperatures, np.array([point[1] for point in points])


def run_folders(path):
    """The drift run folders under a path: the path itself, or spec/drift/* of a signoff sim --out folder."""
    if not path.is_dir():
        raise FitError(f"{path} is missing or not a folder")
    if any(DATA_NAME.match(child.name) for child in path.iterdir()):
        return [path]
    runs = sorted(child for child in (path / "spec" / "drift").glob("*") if child.is_dir())
    if not runs:
        raise FitError(f"{path} holds no drift_vref_*.data files and no spec/drift run folders")
    return runs


# Fit

def curvature_basis(kelvin):
    """T ln(T/T0) - (T - T0): zero with zero slope at T0, second derivative 1/T."""
    return kelvin * np.log(kelvin / T0_KELVIN) - (kelvin - T0_KELVIN)


def box_ppm_per_c(temperatures, vrefs):
    return 1e6 * (vrefs.max() - vrefs.min()) / (vrefs.mean() * (temperatures[-1] - temperatures[0]))


def fit(temperatures, vrefs):
    """Figures of VREF = a + b (T - T0) + c [T ln(T/T0) - (T - T0)] and of the best straight line."""
    kelvin = temperatures + CELSIUS_TO_KELVIN
    ones = np.ones_like(kelvin)
    line_basis = np.column_stack([ones, kelvin - T0_KELVIN])
    full_basis = np.column_stack([ones, kelvin - T0_KELVIN, curvature_basis(kelvin)])

    line, *_ = np.linalg.lstsq(line_basis, vrefs, rcond=None)
    (a, b, c), *_ = np.linalg.lstsq(full_basis, vrefs, rcond=None)
    bow = vrefs - line_basis @ line
    residual = vrefs - full_basis @ np.array([a, b, c])
    without_curvature = vrefs - c * curvature_basis(kelvin)
    return {
        "points": len(vrefs),
        "vref_t0_v": a,
        "tilt_ppm_per_c": 1e6 * b / a,
        "curvature_uv_per_k": 1e6 * c,
        "curvature_ppm_per_k": 1e6 * c / a,
        "bow_mv": 1e3 * np.ptp(bow),
        "fit_residual_mv": 1e3 * np.ptp(residual),
        "box_ppm_per_c": box_ppm_per_c(temperatures, vrefs),
        "box_no_curvature_ppm_per_c": box_ppm_per_c(temperatures, without_curvature),
    }


# Worst over the runs: the largest magnitude, whatever the order of the runs
WORST = ["tilt_ppm_per_c", "curvature_uv_per_k", "curvature_ppm_per_k", "bow_mv", "fit_residual_mv", "box_ppm_per_c",
         "box_no_curvature_ppm_per_c"]


def worst(results, name):
    label, figures = max(results, key=lambda item: abs(item[1][name]))
    return figures[name], label


def format_figures(figures):
    words = [f"points={figures['points']}", f"vref_t0_v={figures['vref_t0_v']:.6f}"]
    words += [f"{name}={figures[name]:.4g}" for name in WORST]
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("paths", nargs="+", type=Path,
                        help="drift run folders, or signoff sim --out folders holding spec/drift/*")
    parser.add_argument("--expect", type=int, default=None,
                        help="fail unless exactly this many runs are found")
    parser.add_argument("--min-points", type=int, default=MIN_POINTS,
                        help=f"fail on a run with fewer temperatures than this (at least {MIN_POINTS})")
    options = parser.parse_args(argv)
    if options.min_points < MIN_POINTS:
        parser.error(f"--min-points must be at least {MIN_POINTS}")

    try:
        folders = [folder for path in options.paths for folder in run_folders(path)]
        if options.expect is not None and len(folders) != options.expect:
            raise FitError(f"{len(folders)} drift runs found where {options.expect} were expected")
        labels = [run_label(folder) for folder in folders]
        if len(set(labels)) < len(labels):
            labels = [f"{folder.parent.name}/{label}" for folder, label in zip(folders, labels)]
        results = [(label, fit(*read_sweep(folder, options.min_points))) for label, folder in zip(labels, folders)]
    except (FitError, OSError) as error:
        print(f"curvature_fit: error: {error}", file=sys.stderr)
        return 1

    print(f"curvature fit: VREF = a + b (T - T0) + c [T ln(T/T0) - (T - T0)], T0 = {T0_KELVIN} K; "
          "tilt is b/a, curvature_ppm_per_k c/a, bow the peak-to-peak residual of the best line, fit_residual that of the full fit")
    for label, figures in results:
        print(f"curvature {label}: {format_figures(figures)}")
    for name in WORST:
        value, label = worst(results, name)
        print(f"worst {name}={value:.4g} at {label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
