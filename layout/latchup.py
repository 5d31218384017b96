#!/usr/bin/env python3
"""Latch-up rule LU.b as the specification states it: every part of every N+ area in PWell lies
within 20 um of a contacted substrate tie.

The kit's own LU.b counts any p+ Activ as a tie, contacted or not, and flags an N+ area only
when no part of it is near one. Here a tie is p+ Activ in PWell with Cont and Metal1 over it,
and the distance is taken from the farthest point of each N+ area."""

import argparse
import math
import sys
from pathlib import Path

LIMIT = 20.0

# Layer and datatype from the kit's layer map (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0), "nSD": (7, 0), "nSD_block": (7, 21), "pSD": (14, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "NWell": (31, 0), "PWell_block": (46, 21),
}

# The disk is an inscribed polygon, so a distance comes out at most 1 nm long at 20 um
DISK_POINTS = 360
RESOLUTION = 0.005


class LatchupError(Exception):
    pass


def load(db, path, name):
    if not path.is_file():
        raise LatchupError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"{path} can't be read: {str(error).splitlines()[0]}")
    cell = layout.cell(name)
    if cell is None:
        raise LatchupError(f"{path} has no cell {name}")
    return layout, cell


def regions(db, layout, cell):
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        found[name] = region.merged()
    return found


def derive(db, layers, extent):
    """N+ areas in PWell and the contacted ties, as merged regions."""
    pwell = db.Region(extent.enlarged(1000)) - layers["NWell"] - layers["PWell_block"]
    activ = layers["Activ"]
    nplus = ((activ - layers["pSD"] - layers["nSD_block"]) + (activ & layers["nSD"])).merged() & pwell
    pplus = (activ & layers["pSD"] & pwell) - nplus
    contacts = layers["Cont"] & layers["Metal1"] & pplus
    return nplus.merged(), pplus.merged().interacting(contacts)


class Cover:
    """Points within a distance of the ties, from the ties' convex pieces."""

    def __init__(self, db, ties, dbu):
        self.db, self.dbu, self.ties = db, dbu, ties
        self.pieces = [shape.polygon for shape in ties.decompose_convex().each()]

    def within(self, distance):
        radius = distance / self.dbu
        if radius < 1:
            return self.ties
        disk = self.db.Polygon([
            self.db.Point(round(radius * math.cos(2 * math.pi * step / DISK_POINTS)),
                          round(radius * math.sin(2 * math.pi * step / DISK_POINTS)))
            for step in range(DISK_POINTS)])
        grown = self.db.Region()
        for piece in self.pieces:
            grown.insert(piece.minkowski_sum(disk, False))
        return grown.merged()


def worst(cover, nplus, high):
    """Largest distance from a point of nplus to the ties, found by bisection, and what lies beyond it."""
    low = 0.0
    beyond = nplus - cover.within(low)
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        rest = nplus - cover.within(middle)
        if rest.is_empty():
            high = middle
        else:
            low, beyond = middle, rest
    return high, beyond


def measure(db, layout, cell, limit):
    layers = regions(db, layout, cell)
    extent = cell.bbox()
    nplus, ties = derive(db, layers, extent)
    if nplus.is_empty():
        raise LatchupError(f"{cell.name} has no N+ area in PWell, so there is nothing to measure")

    dbu = layout.dbu
    areas = nplus.count()
    report = [f"{cell.name}: {areas} N+ areas in PWell, {ties.count()} contacted substrate ties"]
    if ties.is_empty():
        report.append(f"no contacted substrate tie, so all {areas} N+ areas are beyond {limit:g} um")
        return False, report

    cover = Cover(db, ties, dbu)
    span = (nplus + ties).bbox().to_dtype(dbu)
    distance, beyond = worst(cover, nplus, math.hypot(span.width(), span.height()) + 1.0)
    # One of the farthest spots, lowest and leftmost first, and the area that holds it
    piece = min(beyond.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    spot = piece.bbox().to_dtype(dbu).center()
    area = nplus.interacting(db.Region(piece)).bbox().to_dtype(dbu)
    report.append(f"worst {distance:.2f} um at ({spot.x:.2f}, {spot.y:.2f}), "
                  f"in the N+ area ({area.left:.2f}, {area.bottom:.2f}; {area.right:.2f}, {area.top:.2f})")

    far = nplus - cover.within(limit)
    over = nplus.interacting(far).count()
    if over:
        report.append(f"{over} of {areas} N+ areas have parts beyond {limit:g} um")
    return not over, report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--limit", type=float, default=LIMIT, help="um, default %(default)s")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.limit > 0:
            raise LatchupError(f"the limit must be a positive distance, not {arguments.limit}")
        try:
            import klayout.db as db
        except ImportError:
            raise LatchupError(f"{sys.executable} has no klayout module; run this script with $PYTHON_EXE")
        layout, cell = load(db, arguments.gds, arguments.cell)
        passed, report = measure(db, layout, cell, arguments.limit)
    except LatchupError as error:
        print(f"latchup.py: error: {error}", file=sys.stderr)
        return 2
    for line in report:
        print(f"latchup: {line}")
    print(f"latchup: {'PASS' if passed else 'FAIL'}, limit {arguments.limit:g} um")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
