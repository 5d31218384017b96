"""Shared parts of the datasheet plot scripts: signoff sim runs, data readers, footer and saving."""

import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/reuvref.toml"
LIMITS = ROOT / "signoff" / "reuvref.limits.toml"
PLOTS = ROOT / "build" / "plots"
NOMINAL_V = {0: 0.50, 1: 0.80}
DPI = 120


class PlotError(Exception):
    pass


# Readers

def read_table(path, columns, min_rows=2):
    """Rows of a wrdata file as a list of columns of floats."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise PlotError(f"{path}:{number}: {len(fields)} columns where {columns} were expected")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: not a finite number in '{line.strip()}'")
        rows.append(values)
    if len(rows) < min_rows:
        raise PlotError(f"{path} has {len(rows)} rows of data, at least {min_rows} were expected")
    return [list(column) for column in zip(*rows)]


FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """Every 'name = number' line of an ngspice log; a name printed twice keeps its last value."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            continue
    return figures


def read_figure(path, name):
    value = read_figures(path).get(name)
    if value is None or not math.isfinite(value):
        raise PlotError(f"{path} prints no number for {name}")
    return value


# Corners and run folders

def read_corners(path=LIMITS):
    try:
        limits = tomllib.loads(Path(path).read_text())
        return {corner["name"]: corner for corner in limits["corner"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: no corners read ({error})") from None


def corner_label(name, corners, temperature=True):
    corner = corners[name]
    process = "" if corner["process"] == name else f"{corner['process']}, "
    text = f"{name} ({process}{corner['vdd']:.2f} V"
    return text + (f", {corner['temp']:g} C)" if temperature else ")")


RUN_NAME = re.compile(r"^(?P<corner>.+?)(?P<params>(?:_[a-z]+_-?\d+(?:\.\d+)?)*)$")
RUN_PARAM = re.compile(r"_([a-z]+)_(-?\d+(?:\.\d+)?)")


def parse_run_name(name):
    """Corner and parameters of a run folder's name, as in tt_range_1.0_temp_27.0_vdd_1.2."""
    match = RUN_NAME.match(name)
    params = {key: float(value) for key, value in RUN_PARAM.findall(match["params"])}
    return match["corner"], params


@dataclass
class Call:
    benches: list
    corner: str
    temp: float
    ranges: list
    more: dict = field(default_factory=dict)
    samples: int = None

    def command(self, out, jobs):
        words = ["signoff", "sim", CONFIG, *self.benches, "--corner", self.corner, "--at", f"temp={self.temp:g}",
                 "--at", "range=" + ",".join(str(value) for value in self.ranges)]
        for name, value in self.more.items():
            words += ["--at", f"{name}={value:g}"]
        if self.samples is not None:
            words += ["--samples", str(self.samples)]
        return words + ["--out", out, "-j", str(jobs)]


@dataclass
class Runs:
    commit: str
    folders: list
    commands: list
    reused: bool = False

    def find(self, bench, corner, **params):
        """The one run folder of a bench at a corner whose parameters are exactly these."""
        found = []
        for folder in self.folders:
            for run in sorted((ROOT / folder / "spec" / bench).glob("*/")):
                name, values = parse_run_name(run.name)
                if name != corner or set(values) != set(params):
                    continue
                if all(math.isclose(values[key], float(value), abs_tol=1e-9) for key, value in params.items()):
                    found.append(run)
        wanted = " ".join(f"{key}={value}" for key, value in params.items())
        if not found:
            raise PlotError(f"no run of {bench} at {corner} {wanted} under {', '.join(map(str, self.folders))}")
        if len(found) > 1:
            raise PlotError(f"{len(found)} runs of {bench} at {corner} {wanted}: {', '.join(map(str, found))}")
        return found[0]


def source_commit():
    """Short hash of HEAD, marked when tracked files other than the PNGs differ from it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise PlotError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc/*.png")
    return head + (" with uncommitted changes" if changed else "")


def run_signoff(words):
    """Exit status and printed lines of one signoff sim, its output passed on as it comes."""
    try:
        process = subprocess.Popen(words, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise PlotError("signoff is not on PATH") from None
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line.rstrip("\n"))
    return process.wait(), lines


def check_runs(command, status, benches, lines):
    """signoff sim also exits 1 for an unmet row, which is no reason to drop a curve; a failed run is."""
    runs = [line for line in lines if line.split(" ", 1)[0] in benches and ": " in line]
    failed = [line for line in runs if not re.match(r"\w+=", line.split(": ", 1)[1])]
    if status != 1 or not runs or failed:
        raise PlotError(f"`{command}` failed with exit status {status}" + "".join(f"\n  {line}" for line in failed))
    print(f"note: signoff sim exited with 1 for an unmet row; every run of {', '.join(benches)} completed", flush=True)


def simulate(name, calls, jobs=2, reuse=False):
    """Runs the calls one after another, each into build/plots/NAME/CORNER, or reads the last set."""
    base = PLOTS / name
    manifest = base / "runs.json"
    if reuse:
        try:
            saved = json.loads(manifest.read_text())
            return Runs(saved["commit"], saved["folders"], saved["commands"], reused=True)
        except (OSError, ValueError, KeyError) as error:
            raise PlotError(f"{manifest}: no earlier runs to reuse ({error})") from None

    commit = source_commit()
    base.mkdir(parents=True, exist_ok=True)
    manifest.unlink(missing_ok=True)
    folders, commands = [], []
    for call in calls:
        out = str((base / call.corner).relative_to(ROOT))
        words = call.command(out, jobs)
        command = shlex.join(words)
        print(command, flush=True)
        status, lines = run_signoff(words)
        if status != 0:
            check_runs(command, status, call.benches, lines)
        folders.append(out)
        commands.append(command)
    runs = Runs(commit, folders, commands)
    manifest.write_text(json.dumps({"commit": commit, "folders": folders, "commands": commands}, indent=1) + "\n")
    return runs


def netlist_label(folders):
    """What the runs simulated as the core, from the cells.spice that signoff wrote into each."""
    kinds = set()
    for folder in folders:
        cells = Path(folder) / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells} is missing, so {folder} is not a signoff run folder")
        with cells.open(errors="replace") as file:
            head = [next(file, "") for _ in range(5)]
        kinds.add("extracted core" if any("reuvref_core, extracted" in line for line in head) else "schematic core")
    return " and ".join(sorted(kinds))


# Figure

def footer(figure, runs, folders):
    text = f"{netlist_label(folders)}, signoff sim at commit {runs.commit}"
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")
    return text


def save(figure, path):
    """Writes the PNG under a temporary name and renames it, so a failure leaves the old file."""
    path = Path(path)
    temporary = path.with_name(path.name + ".part")
    try:
        figure.savefig(temporary, format="png", dpi=DPI)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def report(path, runs, corners, caption):
    path = Path(path).resolve()
    print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {caption}")
    print(f"  tree at commit {runs.commit}; corners {', '.join(corners)}")
    print("  runs of an earlier call, reused:" if runs.reused else "  runs:")
    for command in runs.commands:
        print(f"    {command}")


def main_guard(main):
    try:
        return main()
    except (PlotError, OSError) as error:
        print(f"{Path(sys.argv[0]).name}: error: {error}", file=sys.stderr)
        return 1


def arguments(description, output):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--output", default=str(ROOT / "doc" / output))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true",
                        help="plot the runs of the last simulation under build/plots in place of simulating")
    return parser
