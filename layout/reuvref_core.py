#!/usr/bin/env python3
"""Draws reuvref_core from the counts in spice/make_core.py into build/gds/reuvref_core.gds."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if not sys.pycache_prefix:
    sys.pycache_prefix = str(ROOT / "build" / "pycache")
sys.path.insert(0, str(ROOT / "spice"))

import make_core  # noqa: E402

CELL = "reuvref_core"
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal5": (67, 25)}
VIA = 0.19
LANDING = 0.4

RING_GAP = 2.0
RING_WIDTH = 0.8
BLOCK_GAP = 3.0

# Tie lines through the bipolar grid: a contacted ptap line between the sites and one around
# the dummy ring, so that every collector lies within 20 um of a contacted tie (LU.b). Each
# line takes TIE_GAP between the pSD edges of its neighbours, which leaves Act.b to the
# cells' own p+ rings.
TIE_GAP = 0.34
TIE_WIDTH = 0.30
TIE_METAL = 0.26
CONTACT_PITCH = 0.5

# Resistor array. Every unit stands upright in a grid of columns, and each column holds
# units of one string in series, linked head to head on Metal1. A string runs through its
# columns in a serpentine (down, up, down), its columns joined on Metal2 tracks above and
# below the array, and dummies fill the rest of its last column. The columns of the four
# strings are interleaved in proportion to their counts, so that a linear gradient across
# the array moves every string by the same share, and RESISTOR_DUMMIES columns of dummies
# stand at each end. The row count is the first of ROW_CHOICES at which no parallel group
# (a fractional unit of R3) would cross a column end.
ROW_CHOICES = (12, 11, 13, 10, 14)
GROUP_OFFSET = 0.33
ESCAPE_OFFSETS = (-0.21, 0.21)
TRACK_PITCH = 0.6
BUSES = ("q2_base", "string_tap", "string_top", "node_b", "node_a")
BUS_PITCH = 2.0
BUS_WIDTH = 1.0


class LayoutError(Exception):
    pass


# Strings and their columns

@dataclass
class String:
    name: str
    start: str
    end: str
    positions: list
    taps: dict = field(default_factory=dict)


def expand(name, segments):
    positions = []
    for segment in segments:
        if not (isinstance(segment, tuple) and len(segment) == 2 and all(type(value) is int for value in segment)):
            raise LayoutError(f"{name}: segment {segment!r} is not a (count, parallel) pair of integers")
        count, parallel = segment
        if count < 0 or parallel < 1:
            raise LayoutError(f"{name}: segment {segment!r} has no units to draw")
        positions += [parallel] * count
    if not positions:
        raise LayoutError(f"{name}: the string has no units")
    return positions


def strings():
    top = expand("r3top", make_core.R3_TO_TOP)
    tap = expand("r3tap", make_core.R3_TO_TAP)
    return [
        String("r1", "node_b", "q2_base", expand("r1", make_core.R1)),
        String("r2b", "node_b", "VSS", expand("r2b", [(make_core.R2B_UNITS, 1)])),
        String("r2a", "node_a", "VSS", expand("r2a", [(make_core.R2A_UNITS, 1)])),
        String("r3", "string_top", "VSS", top + tap, {len(top) - 1: "string_tap"}),
    ]


def fill(string, rows):
    """Slots of each column in fill order, as (position, member), None for a filler dummy."""
    columns, current = [], []
    for index, parallel in enumerate(string.positions):
        if parallel > rows:
            raise LayoutError(f"{string.name}: {parallel} units in parallel do not fit a column of {rows}")
        if len(current) == rows:
            columns.append(current)
            current = []
        if len(current) + parallel > rows:
            return None
        current += [(index, member) for member in range(parallel)]
    columns.append(current + [None] * (rows - len(current)))
    return columns


def escapes(string, columns):
    """Nets that leave the array on Metal3: (net, column, slot before, slot after) in fill order."""
    where = {}
    for column, slots in enumerate(columns):
        for slot, entry in enumerate(slots):
            if entry is not None:
                where.setdefault(entry[0], []).append((column, slot))
    found = [(string.start, 0, None, 0)]
    for position, net in sorted(string.taps.items()):
        column, slot = where[position][-1]
        after = where[position + 1][0]
        found.append((net, column, slot, after[1] if after[0] == column else None))
    if string.end != "VSS":
        column, slot = where[len(string.positions) - 1][-1]
        found.append((string.end, column, slot, None))
    return found


def plan(rows_choices=ROW_CHOICES):
    """Rows of the resistor array, each string's columns and their interleaved order."""
    chains = strings()
    for rows in rows_choices:
        filled = [fill(string, rows) for string in chains]
        if all(columns is not None for columns in filled):
            break
    else:
        raise LayoutError(f"a parallel group crosses a column end at every row count in {rows_choices}")
    for string, columns in zip(chains, filled):
        used = {}
        for _, column, _, _ in escapes(string, columns):
            used[column] = used.get(column, 0) + 1
        if max(used.values()) > len(ESCAPE_OFFSETS):
            raise LayoutError(f"{string.name}: more than {len(ESCAPE_OFFSETS)} nets leave one column")

    # Each string's columns spread evenly over the array
    targets = []
    for order, columns in enumerate(filled):
        count = len(columns)
        targets += [((index + 0.5) / count, order, index) for index in range(count)]
    sequence = [(order, index) for _, order, index in sorted(targets)]
    return rows, chains, filled, sequence


# Drawing

def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, db, layout, top):
        self.db, self.layout, self.top = db, layout, top
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.text_index = {name: layout.layer(*pair) for name, pair in TEXT.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index[layer]).insert(self.db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, x, y):
        """Via from Metal<lower> to the metal above, with landings on both."""
        self.square(f"Via{lower}", x, y, VIA)
        self.square(f"Metal{lower}", x, y, LANDING)
        self.square(f"Metal{lower + 1}", x, y, LANDING)

    def stack(self, low, high, x, y):
        for level in range(low, high):
            self.via(level, x, y)

    def place(self, cell, x, y, mirror_x=False, mirror_y=False):
        if mirror_x and mirror_y:
            trans = self.db.DTrans(self.db.DTrans.R180, x, y)
        elif mirror_x:
            trans = self.db.DTrans(self.db.DTrans.M90, x, y)
        elif mirror_y:
            trans = self.db.DTrans(self.db.DTrans.M0, x, y)
        else:
            trans = self.db.DTrans(x, y)
        self.top.insert(self.db.DCellInstArray(cell.cell_index(), trans))

    def label(self, layer, net, x, y):
        self.top.shapes(self.text_index[layer]).insert(self.db.DText(net, snap(x), snap(y)))


def load_kit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LayoutError("PDK_ROOT is not set")
    python = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not python.is_dir():
        raise LayoutError(f"no KLayout library of the kit under {python}")
    sys.path += [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
    try:
        import klayout.db as db
    except ImportError:
        raise LayoutError(f"{sys.executable} has no klayout module; run this script with $PYTHON_EXE")
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    return db


def sizes(text):
    return dict(re.findall(r"(\w+)=(\S+)", text))


def bbox(db, layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return region.bbox().to_dtype(layout.dbu)


def heads(db, layout, cell):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged()
    boxes = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.bottom)
    if len(boxes) != 2:
        raise LayoutError("the rppd PCell did not give two Metal1 heads")
    return boxes


def draw(output):
    db = load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    canvas = Canvas(db, layout, top)

    unit = sizes(make_core.UNIT)
    resistor = layout.create_cell("rppd", "SG13_dev", {"w": unit["w"], "l": unit["l"], "b": "0"})
    pair = sizes(make_core.PAIR)
    nmos = layout.create_cell("nmos", "SG13_dev", {"model": "sg13_lv_nmos", "w": pair["w"], "l": pair["l"], "ng": pair["ng"]})
    npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
    caps = [sizes(line) for line in make_core.netlist().split("\n") if line.startswith("x") and " cap_cmim " in line]
    if not caps or any(cap != caps[0] for cap in caps):
        raise LayoutError("the lag capacitors are not all one size")
    mim = layout.create_cell("cmim", "SG13_dev", {"w": caps[0]["w"], "l": caps[0]["l"]})
    for cell in (resistor, nmos, npn, mim):
        if cell is None or cell.is_empty():
            raise LayoutError("a PCell of SG13_dev could not be built")

    npn_box = bbox(db, layout, npn, "pSD")
    array = draw_bipolars(canvas, npn, npn_box)
    block = draw_resistors(canvas, db, layout, resistor, array)
    capacitors = draw_capacitors(canvas, db, layout, mim, len(caps), block)
    band = draw_buses(canvas, array, block, capacitors)
    quad = draw_pair(canvas, db, layout, nmos, band, array)
    draw_ring(canvas, array, block, capacitors, band, quad)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


# Bipolar grid

def draw_bipolars(canvas, npn, box):
    pitch_x, pitch_y = box.width(), box.height()
    roles = {(row, column): role for row, column, role in make_core.grid()}
    size = make_core.SITES * make_core.SITE_UNITS
    nets = {"q1": "node_a", "q2": "q2_base"}

    def centre(row, column):
        return (column + 1) * pitch_x + tie_shift(column) - box.left, (row + 1) * pitch_y + tie_shift(row) - box.bottom

    for (row, column), role in roles.items():
        x, y = centre(row, column)
        canvas.place(npn, x, y)
        if role == "dummy":
            # collector, base and emitter shorted on Metal1, emitter on the VSS row
            canvas.box("Metal1", x - 0.975, y - 1.26, x + 0.975, y + 1.25)
        else:
            # diode: collector and base joined beside the emitter, then up to Metal3
            canvas.box("Metal1", x + 0.925, y + 1.01, x + 1.4, y + 1.25)
            canvas.box("Metal1", x + 0.975, y - 1.26, x + 1.4, y - 1.02)
            canvas.box("Metal1", x + 1.1, y - 1.26, x + 1.4, y + 1.9)
            canvas.square("Via1", x + 1.25, y + 1.65, VIA)
            canvas.box("Metal2", x + 1.05, y + 1.4, x + 1.45, y + 1.9)
            canvas.square("Via2", x + 1.25, y + 1.65, VIA)

    # Emitter rows on Metal2, to the ring on the left
    first, last = -1, size
    right_x, _ = centre(0, last)
    ring_x = -RING_GAP - RING_WIDTH / 2
    rows_y = []
    for row in range(first, last + 1):
        _, y = centre(row, 0)
        canvas.box("Metal2", ring_x - 0.3, y - 0.3, right_x + 0.925, y + 0.3)
        canvas.via(1, ring_x, y)
        rows_y.append(y)

    # Collector-base rows on Metal3, split where the net changes
    verticals = {
        "node_a": [(make_core.SITES // 2) * make_core.SITE_UNITS + make_core.SITE_UNITS // 2],
        "q2_base": [make_core.SITE_UNITS // 2, (make_core.SITES - 1) * make_core.SITE_UNITS + make_core.SITE_UNITS // 2],
    }
    taps = {net: {} for net in verticals}
    for row in range(size):
        runs = []
        for column in range(-1, size + 1):
            net = nets.get(roles[(row, column)])
            if net is None:
                continue
            if runs and runs[-1][0] == net and runs[-1][2] == column - 1:
                runs[-1][2] = column
            else:
                runs.append([net, column, column])
        for net, begin, end in runs:
            x1, y = centre(row, begin)
            x2, _ = centre(row, end)
            canvas.box("Metal3", x1 - 2.2, y + 1.5, x2 + 1.5, y + 1.8)
            hits = [column for column in verticals[net] if begin <= column <= end]
            if not hits:
                raise LayoutError(f"row {row}: the {net} run of columns {begin} to {end} meets no vertical")
            for column in hits:
                taps[net].setdefault(column, []).append(y + 1.65)

    # Verticals on Metal4, up to the buses
    tops = []
    for net, columns in taps.items():
        for column, levels in columns.items():
            x, _ = centre(0, column)
            x -= 2.0
            for level in levels:
                canvas.square("Via3", x, level, VIA)
            tops.append((net, x, min(levels)))

    # Tie lines: two between the sites each way, and a frame just outside the dummies
    inner = (make_core.SITES - 1) * TIE_GAP
    right, top = (size + 2) * pitch_x + inner, (size + 2) * pitch_y + inner
    xs = [-TIE_GAP / 2, right + TIE_GAP / 2]
    ys = [-TIE_GAP / 2, top + TIE_GAP / 2]
    for site in range(1, make_core.SITES):
        index = site * make_core.SITE_UNITS
        xs.append((index + 1) * pitch_x + tie_shift(index) - TIE_GAP / 2)
        ys.append((index + 1) * pitch_y + tie_shift(index) - TIE_GAP / 2)
    tie_grid(canvas, sorted(xs), sorted(ys))

    # The right frame line stands in the gap to the resistors
    return {"right": right, "top": top + TIE_GAP, "verticals": tops, "rows": rows_y,
            "tie_x": sorted(xs), "tie_y": sorted(ys)}


def tie_shift(index):
    """Room taken by the tie lines between the sites before unit row or column index."""
    return TIE_GAP * min(max(index // make_core.SITE_UNITS, 0), make_core.SITES - 1)


def tie_grid(canvas, xs, ys):
    """Contacted ptap lines on the centre lines xs (upright) and ys (across), joined where they cross."""
    half, metal = TIE_WIDTH / 2, TIE_METAL / 2
    left, right, bottom, top = xs[0], xs[-1], ys[0], ys[-1]
    for x in xs:
        canvas.box("Activ", x - half, bottom - half, x + half, top + half)
        canvas.box("pSD", x - half - 0.12, bottom - half - 0.12, x + half + 0.12, top + half + 0.12)
        canvas.box("Metal1", x - metal, bottom - metal, x + metal, top + metal)
        steps = max(1, round((top - bottom) / CONTACT_PITCH))
        for step in range(steps + 1):
            canvas.square("Cont", x, bottom + (top - bottom) * step / steps, 0.16)
    for y in ys:
        canvas.box("Activ", left - half, y - half, right + half, y + half)
        canvas.box("pSD", left - half - 0.12, y - half - 0.12, right + half + 0.12, y + half + 0.12)
        canvas.box("Metal1", left - metal, y - metal, right + metal, y + metal)
        # contacts between the upright lines, clear of their own
        for start, stop in zip(xs, xs[1:]):
            start, stop = start + 0.4, stop - 0.4
            steps = max(1, round((stop - start) / CONTACT_PITCH))
            for step in range(steps + 1):
                canvas.square("Cont", start + (stop - start) * step / steps, y, 0.16)


# Resistor array

def draw_resistors(canvas, db, layout, resistor, array):
    rows, chains, filled, sequence = plan()
    psd = bbox(db, layout, resistor, "pSD")
    pitch_x, pitch_y = psd.width(), psd.height()
    bottom_head, top_head = heads(db, layout, resistor)
    half = (bottom_head.right - bottom_head.left) / 2
    origin_dx = -psd.left
    centre_dx = (bottom_head.left + bottom_head.right) / 2 - psd.left

    dummies = make_core.RESISTOR_DUMMIES
    linked = [len(columns) > 1 for columns in filled]
    tracks = sum(linked)
    channel = 1.0 + (tracks + 1) * TRACK_PITCH
    x0 = array["right"] + BLOCK_GAP
    y0 = channel
    count = len(sequence) + 2 * dummies
    top_y = y0 + rows * pitch_y

    def column_x(column):
        return x0 + column * pitch_x + centre_dx

    def head_y(row, which):
        head = top_head if which == "top" else bottom_head
        return y0 + row * pitch_y - psd.bottom + (head.top + head.bottom) / 2

    def track_y(side, index):
        if side == "top":
            return top_y + 1.0 + index * TRACK_PITCH
        return y0 - 1.0 - index * TRACK_PITCH

    # Units
    for column in range(count):
        for row in range(rows):
            canvas.place(resistor, x0 + column * pitch_x + origin_dx, y0 + row * pitch_y - psd.bottom)

    def link(x, ya, yb):
        canvas.box("Metal1", x - half, min(ya, yb) - 0.15, x + half, max(ya, yb) + 0.15)

    def stub(x, y, side, index):
        ty = track_y(side, index)
        canvas.box("Metal1", x - 0.15, min(y, ty) - 0.145, x + 0.15, max(y, ty) + 0.145)
        canvas.square("Via1", x, ty, VIA)

    vss_track = tracks
    spans = {}

    def shorted(x, low_row, high_row):
        canvas.box("Metal1", x - 0.3, head_y(low_row, "bottom") - 0.15, x + 0.3, head_y(high_row, "top") + 0.15)

    # End dummies, both ends of every dummy on VSS
    ends = list(range(dummies)) + list(range(count - dummies, count))
    for column in ends:
        x = column_x(column)
        shorted(x, 0, rows - 1)
        stub(x, head_y(rows - 1, "top"), "top", vss_track)
        stub(x, head_y(0, "bottom"), "bottom", vss_track)

    escape_plan = {}
    for place, (order, index) in enumerate(sequence, dummies):
        escape_plan.setdefault((order, index), place)

    leaving = []
    for order, (string, columns) in enumerate(zip(chains, filled)):
        track = sum(linked[:order])
        places = [escape_plan[(order, index)] for index in range(len(columns))]

        def physical(index, slot):
            return rows - 1 - slot if index % 2 == 0 else slot

        def head(index, slot, role):
            """Centre y of the in or out head of a slot."""
            down = index % 2 == 0
            which = ("top" if down else "bottom") if role == "in" else ("bottom" if down else "top")
            return head_y(physical(index, slot), which)

        group_heads = {}
        for index, slots in enumerate(columns):
            x = column_x(places[index])
            real = [entry for entry in slots if entry is not None]

            # Series links inside the column
            for slot in range(1, len(slots)):
                before, after = slots[slot - 1], slots[slot]
                if before is not None and after is not None and before[0] != after[0]:
                    link(x, head(index, slot - 1, "out"), head(index, slot, "in"))

            # Parallel groups: in heads and out heads joined on Metal2
            members = {}
            for slot, entry in enumerate(slots):
                if entry is not None:
                    members.setdefault(entry[0], []).append(slot)
            for position, group in members.items():
                if len(group) < 2:
                    continue
                for role, offset in (("in", -GROUP_OFFSET), ("out", GROUP_OFFSET)):
                    levels = [head(index, slot, role) for slot in group]
                    canvas.box("Metal2", x + offset - 0.13, min(levels) - 0.145, x + offset + 0.13, max(levels) + 0.145)
                    for slot, level in zip(group, levels):
                        canvas.square("Via1", x + offset, level, VIA)
                        group_heads[(index, slot, role)] = x + offset

            # Filler dummies after the string's last unit, shorted and on VSS
            if len(real) < rows:
                first_filler = len(real)
                low = physical(index, rows - 1) if index % 2 == 0 else physical(index, first_filler)
                high = physical(index, first_filler) if index % 2 == 0 else physical(index, rows - 1)
                shorted(x, low, high)
                side = "bottom" if index % 2 == 0 else "top"
                stub(x, head_y(low if side == "bottom" else high, side), side, vss_track)
                if string.end == "VSS":
                    link(x, head(index, first_filler - 1, "out"), head(index, first_filler, "in"))
            elif index == len(columns) - 1 and string.end == "VSS":
                side = "bottom" if index % 2 == 0 else "top"
                stub(x, head(index, rows - 1, "out"), side, vss_track)

            # Links to the next column of the string, at the bottom after a downward column
            if index + 1 < len(columns):
                side = "bottom" if index % 2 == 0 else "top"
                x_next = column_x(places[index + 1])
                stub(x, head(index, rows - 1, "out"), side, track)
                stub(x_next, head(index + 1, 0, "in"), side, track)
                spans.setdefault((side, track), []).append((x, x_next))

        # Nets that leave the array: start, tap and a signal end, up on Metal3
        used = {}
        for net, index, before, after in escapes(string, columns):
            x = column_x(places[index])
            offset = ESCAPE_OFFSETS[used.get(index, 0)]
            used[index] = used.get(index, 0) + 1
            if before is None:
                key = (index, 0, "in")
            elif after is None or offset < 0:
                key = (index, before, "out")
            else:
                key = (index, after, "in")
            y = head(*key)
            group_x = group_heads.get(key)
            if group_x is None:
                canvas.square("Via1", x + offset, y, VIA)
                canvas.box("Metal2", x + offset - 0.145, y - 0.25, x + offset + 0.145, y + 0.25)
            else:
                canvas.box("Metal2", min(group_x - 0.13, x + offset - 0.145), y - 0.25, max(group_x + 0.13, x + offset + 0.145), y + 0.25)
            canvas.square("Via2", x + offset, y, VIA)
            leaving.append((net, x + offset, y))

    # Link tracks on Metal2
    for (side, track), pairs in spans.items():
        y = track_y(side, track)
        for xa, xb in pairs:
            canvas.box("Metal2", min(xa, xb) - 0.145, y - 0.15, max(xa, xb) + 0.145, y + 0.15)

    units = sum(len(string.positions) for string in chains)
    return {
        "left": x0, "right": x0 + count * pitch_x, "bottom": y0 - channel, "top": top_y + channel,
        "leaving": leaving, "rows": rows, "columns": count, "units": units,
        "vss": [(column_x(0) - 0.145, track_y(side, vss_track)) for side in ("top", "bottom")],
    }


# Lag capacitors

def draw_capacitors(canvas, db, layout, mim, count, block):
    plate = bbox(db, layout, mim, "Metal5")
    top_plate = bbox(db, layout, mim, "TopMetal1")
    gap = 1.0
    x0 = block["right"] + BLOCK_GAP
    pitch = plate.height() + gap
    origins = []
    for index in range(count):
        x, y = x0 - plate.left, index * pitch - plate.bottom
        canvas.place(mim, x, y)
        origins.append((x, y))

    # Bottom plates on VSS: Metal5 over the ring, down to Metal1
    right = x0 + plate.width()
    ring_x = right + RING_GAP + RING_WIDTH / 2
    for x, y in origins:
        canvas.box("Metal5", x + plate.right - 1.0, y + plate.bottom, ring_x + 0.3, y + plate.top)
        level = y + plate.bottom + 1.0
        while level < y + plate.top - 0.5:
            if all(abs(level - track) > 1.0 for _, track in block["vss"]):
                canvas.stack(1, 5, ring_x, level)
            level += 2.0

    # Top plates joined on TopMetal2
    centre_x = origins[0][0] + (top_plate.left + top_plate.right) / 2
    vias = [y + (top_plate.bottom + top_plate.top) / 2 for _, y in origins]
    for level in vias:
        canvas.square("TopVia2", centre_x, level, 0.9)
    return {
        "left": x0, "right": right, "top": (count - 1) * pitch + plate.height(),
        "strip_x": centre_x, "strip_bottom": min(vias) - 1.0, "ring_x": ring_x,
    }


# Buses on Metal5 above the arrays

def draw_buses(canvas, array, block, capacitors):
    y0 = max(array["top"], block["top"], capacitors["top"] + 1.2) + 1.0
    levels = {net: y0 + BUS_WIDTH / 2 + index * BUS_PITCH for index, net in enumerate(BUSES)}
    reach = {net: [] for net in BUSES}

    for net, x, low in array["verticals"]:
        canvas.box("Metal4", x - 0.15, low - 0.145, x + 0.15, levels[net] + 0.145)
        canvas.via(4, x, levels[net])
        reach[net].append(x)

    for net, x, y in block["leaving"]:
        if net not in levels:
            raise LayoutError(f"no bus for the net {net}")
        # no Metal3 landing: the other escape of the column runs past on Metal3
        canvas.box("Metal3", x - 0.1, y - 0.145, x + 0.1, levels[net] + 0.145)
        canvas.square("Via3", x, levels[net], VIA)
        canvas.square("Metal4", x, levels[net], LANDING)
        canvas.via(4, x, levels[net])
        reach[net].append(x)

    # Capacitor top plates: TopMetal2 strip, landing on TopMetal1 over node_a
    x = capacitors["strip_x"]
    level = levels["node_a"]
    canvas.box("TopMetal2", x - 1.0, capacitors["strip_bottom"], x + 1.0, level + 2.5)
    canvas.box("TopMetal1", x - 1.0, level - 0.7, x + 1.0, level + 2.5)
    canvas.square("TopVia1", x, level, 0.42)
    canvas.square("TopVia2", x, level + 1.5, 0.9)
    reach["node_a"].append(x)

    return {"levels": levels, "reach": reach, "top": y0 + len(BUSES) * BUS_PITCH + 2.5}


def finish_buses(canvas, band, extra):
    for net, xs in band["reach"].items():
        xs = xs + extra.get(net, [])
        if not xs:
            continue
        y = band["levels"][net]
        canvas.box("Metal5", min(xs) - 0.5, y - BUS_WIDTH / 2, max(xs) + 0.5, y + BUS_WIDTH / 2)
        if net != "q2_base":
            canvas.label("Metal5", net, min(xs), y)


# Input pair quad

def draw_pair(canvas, db, layout, nmos, band, array):
    active = bbox(db, layout, nmos, "Activ")
    poly = bbox(db, layout, nmos, "GatPoly")
    width, height = active.width(), active.height()
    gap_x, gap_y = 2.0, 1.6
    tie = 1.2
    x0 = 4.0
    y0 = band["top"] + 1.0 + RING_WIDTH + tie
    row_y = [y0, y0 + height + 2 * 0.7 + gap_y]

    # Devices: (row, column) -> (name, gate net, drain net); sources face the middle
    quad = {(1, 0): ("a1", "node_a", "pair_a"), (1, 1): ("b1", "node_b", "pair_b"),
            (0, 0): ("b2", "node_b", "pair_b"), (0, 1): ("a2", "node_a", "pair_a")}
    span_right = x0 + 2 * width + gap_x
    lines = {}
    gates = []
    strip = (poly.left + 0.5, poly.right - 0.5)
    for (row, column), (name, gate, drain) in quad.items():
        left = x0 + column * (width + gap_x)
        bottom = row_y[row] + 0.7 if row == 0 else row_y[row]
        mirror = column == 1
        canvas.place(nmos, left + width if mirror else left - active.left, bottom - active.bottom, mirror_x=mirror)
        drain_x = left + 0.15 if column == 0 else left + width - 0.15
        source_x = left + width - 0.15 if column == 0 else left + 0.15

        # Gate contact on poly beyond the channel
        if row == 1:
            y1, y2 = bottom + height + 0.18, bottom + height + 0.88
        else:
            y1, y2 = bottom - 0.88, bottom - 0.18
        canvas.box("GatPoly", left + poly.left, y1, left + poly.right, y2)
        contact_y = (y1 + y2) / 2
        x = left + strip[0]
        while x + 0.08 < left + strip[1]:
            canvas.square("Cont", x, contact_y, 0.16)
            x += 1.0
        canvas.box("Metal1", left + strip[0] - 0.15, contact_y - 0.15, x - 1.0 + 0.15, contact_y + 0.15)
        gate_x = left + (3.0 if gate == "node_a" else 7.0)
        gates.append((gate, gate_x, contact_y))

        # Drain and source on Metal2 rows across the quad
        for net, sd_x, level in ((drain, drain_x, 2.0 if drain == "pair_b" else 3.4), ("tail", source_x, 0.6)):
            y = bottom + level
            canvas.box("Metal1", sd_x - 0.145, y - 0.2, sd_x + 0.145, y + 0.2)
            canvas.square("Via1", sd_x, y, VIA)
            lines.setdefault((row, net), y)

    ends = {"pair_a": x0 - 1.0, "pair_b": x0 - 1.8, "tail": span_right + 1.0}
    for (row, net), y in lines.items():
        canvas.box("Metal2", x0 - 2.1, y - 0.15, span_right + 1.3, y + 0.15)
    for net, x in ends.items():
        ys = [y for (row, name), y in lines.items() if name == net]
        for y in ys:
            canvas.square("Via2", x, y, VIA)
        canvas.box("Metal3", x - 0.15, min(ys) - 0.145, x + 0.15, max(ys) + 0.145)
        canvas.label("Metal3", net, x, (min(ys) + max(ys)) / 2)

    # Gates down to the buses on Metal4
    avoid = [x for net, x, _ in array["verticals"]]
    extra = {}
    for net, x, y in gates:
        if any(abs(x - other) < 1.0 for other in avoid):
            raise LayoutError(f"the {net} gate vertical of the pair meets a vertical of the bipolar grid")
        canvas.via(1, x, y)
        canvas.stack(2, 4, x, y)
        level = band["levels"][net]
        canvas.box("Metal4", x - 0.15, level - 0.145, x + 0.15, y + 0.145)
        canvas.via(4, x, level)
        extra.setdefault(net, []).append(x)
    finish_buses(canvas, band, extra)

    return {"left": x0 - 2.1, "right": span_right + 1.3, "bottom": y0 - tie, "top": row_y[1] + height + 0.88}


# Substrate ties

def tie_ring(canvas, x1, y1, x2, y2, sides=("bottom", "top", "left", "right")):
    """Contacted ptap along the given sides of a box; the box is the ring's centre line."""
    w = RING_WIDTH / 2
    bands = {
        "bottom": (x1 - w, y1 - w, x2 + w, y1 + w), "top": (x1 - w, y2 - w, x2 + w, y2 + w),
        "left": (x1 - w, y1 - w, x1 + w, y2 + w), "right": (x2 - w, y1 - w, x2 + w, y2 + w),
    }
    for side in sides:
        bx1, by1, bx2, by2 = bands[side]
        canvas.box("Activ", bx1, by1, bx2, by2)
        canvas.box("pSD", bx1 - 0.1, by1 - 0.1, bx2 + 0.1, by2 + 0.1)
        canvas.box("Metal1", bx1 + 0.1, by1 + 0.1, bx2 - 0.1, by2 - 0.1)
        horizontal = side in ("bottom", "top")
        start, stop = (x1, x2) if horizontal else (y1 + 0.5, y2 - 0.5)
        steps = max(1, round((stop - start) / 0.5))
        for index in range(steps + 1):
            along = start + (stop - start) * index / steps
            if horizontal:
                canvas.square("Cont", along, y1 if side == "bottom" else y2, 0.16)
            else:
                canvas.square("Cont", x1 if side == "left" else x2, along, 0.16)


def draw_ring(canvas, array, block, capacitors, band, quad):
    left = -RING_GAP - RING_WIDTH / 2
    right = capacitors["ring_x"]
    bottom = min(block["bottom"], 0.0) - RING_GAP - RING_WIDTH / 2
    top = quad["top"] + RING_GAP + RING_WIDTH / 2
    tie_ring(canvas, left, bottom, right, top)
    canvas.label("Metal1", "VSS", left, (bottom + top) / 2)

    # Resistor array's VSS tracks, across to the ring on the right
    for x, y in block["vss"]:
        canvas.box("Metal2", x, y - 0.15, right + 0.3, y + 0.15)
        canvas.via(1, right, y)

    # Tie lines of the bipolar grid, joined to the ring on Metal1
    for x in array["tie_x"]:
        canvas.box("Metal1", x - TIE_METAL / 2, bottom, x + TIE_METAL / 2, array["tie_y"][0])
    for y in array["tie_y"]:
        canvas.box("Metal1", left, y - TIE_METAL / 2, array["tie_x"][0], y + TIE_METAL / 2)

    # The pair's own tie, closed by the ring's top side
    tie_ring(canvas, quad["left"] - 1.5, quad["bottom"], quad["right"] + 1.5, top, sides=("bottom", "left", "right"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / "build" / "gds" / f"{CELL}.gds"))
    parser.add_argument("--plan", action="store_true", help="print the resistor columns and exit")
    arguments = parser.parse_args(argv)
    try:
        if arguments.plan:
            rows, chains, filled, sequence = plan()
            print(f"{rows} rows, {len(sequence)} columns")
            print(" ".join(chains[order].name for order, _ in sequence))
            return 0
        draw(Path(arguments.output))
    except LayoutError as error:
        print(f"reuvref_core.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
