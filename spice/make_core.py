#!/usr/bin/env python3
"""Types out spice/reuvref_core.spice, the regular arrays of the bandgap core."""

import argparse
import sys
from pathlib import Path

# Resistor unit: 1 um by 5 um rppd, about 1.36 kOhm at 27 C
UNIT = "w=1u l=5u"
UNIT_DUMMY = "w=1u l=5u"

# Emitter grid: 3 by 3 sites of 3 by 3 units, Q1 is the centre site
SITES = 3
SITE_UNITS = 3

# Series counts of each resistor, in units. R1 ends in half a unit (two in parallel), which
# the drift bench asked for once the mirror's cascodes removed the VDS term from the PTAT side.
R1 = [(44, 1), (1, 2)]
R2B_UNITS = 188
R2A_UNITS = 47
# The R3 string from ground: whole units to the 0.50 V tap, then to the 0.80 V top.
# A segment (count, parallel) is count groups in series of parallel units each, so
# (1, 2) is half a unit; it gives the VREF value a knob finer than a whole unit.
R3_TO_TAP = [(45, 1)]
R3_TO_TOP = [(27, 1)]
RESISTOR_DUMMIES = 2

# Input pair quad: each side is two devices placed on a diagonal
PAIR = "w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"


def grid():
    """Yield (row, column, role) for the 9 by 9 units and their ring of dummies."""
    size = SITES * SITE_UNITS
    for row in range(-1, size + 1):
        for column in range(-1, size + 1):
            if row in (-1, size) or column in (-1, size):
                yield row, column, "dummy"
            elif row // SITE_UNITS == SITES // 2 and column // SITE_UNITS == SITES // 2:
                yield row, column, "q1"
            else:
                yield row, column, "q2"


def string(name, top, bottom, segments, lines):
    """Series units from top to bottom, each its own instance so that each draws its own mismatch."""
    nodes = []
    for count, parallel in segments:
        nodes += [parallel] * count
    here = top
    for index, parallel in enumerate(nodes, 1):
        there = bottom if index == len(nodes) else f"{name}_{index}"
        for copy in range(parallel):
            suffix = f"_{copy + 1}" if parallel > 1 else ""
            lines.append(f"x{name}_{index}{suffix} {here} {there} VSS rppd {UNIT}")
        here = there


def units(segments):
    """Resistance of a segment list in units."""
    return sum(count / parallel for count, parallel in segments)


def dummies(name, lines):
    for index in range(1, 2 * RESISTOR_DUMMIES + 1):
        lines.append(f"x{name}_dummy{index} VSS VSS VSS rppd {UNIT_DUMMY}")


def netlist():
    lines = [
        "* reuvref_core: npn13G2 array, resistor strings and input pair quad",
        "* Typed out by spice/make_core.py; edit that script, not this file.",
        "",
        ".subckt reuvref_core node_a node_b string_top string_tap pair_a pair_b tail VSS",
        "",
        "* Bipolar grid, diode connected. Q1 (centre site) and Q2 (eight sites) run at a",
        "* current density ratio of 32, because branch A carries four times branch B.",
        "* The units keep the kit's self-heating, as the extracted netlist of the drawn core does,",
        "* so that the schematic and the drawn core simulate the same device.",
    ]
    placed = {"q1": [], "q2": [], "dummy": []}
    for row, column, role in grid():
        placed[role].append(f"r{row + 1}c{column + 1}")
    for where in placed["q1"]:
        lines.append(f"xq1_{where} node_a node_a VSS VSS npn13G2 Nx=1")
    for where in placed["q2"]:
        lines.append(f"xq2_{where} q2_base q2_base VSS VSS npn13G2 Nx=1")
    lines += ["", "* Dummy ring, all terminals grounded"]
    for where in placed["dummy"]:
        lines.append(f"xqd_{where} VSS VSS VSS VSS npn13G2 Nx=1")
    lines += ["", "* R1 carries the PTAT current from node_b into the Q2 sites"]
    string("r1", "node_b", "q2_base", R1, lines)
    lines += ["", "* R2b and R2a carry the CTAT current; R2a is exactly R2b/4 for the 4:1 branch ratio"]
    string("r2b", "node_b", "VSS", [(R2B_UNITS, 1)], lines)
    string("r2a", "node_a", "VSS", [(R2A_UNITS, 1)], lines)
    lines += ["", "* R3 output string, top to tap, then tap to ground"]
    string("r3top", "string_top", "string_tap", R3_TO_TOP, lines)
    string("r3tap", "string_tap", "VSS", R3_TO_TAP, lines)
    lines += ["", "* Resistor dummies at both ends of each group"]
    for name in ("r1", "r2b", "r2a", "r3"):
        dummies(name, lines)
    lines += [
        "",
        "* Input pair, cross-coupled: 2 x 4/20 um a side (160 um2) for 0.44 mV offset sigma",
        f"xpair_a1 pair_a node_a tail VSS sg13_lv_nmos {PAIR}",
        f"xpair_b1 pair_b node_b tail VSS sg13_lv_nmos {PAIR}",
        f"xpair_b2 pair_b node_b tail VSS sg13_lv_nmos {PAIR}",
        f"xpair_a2 pair_a node_a tail VSS sg13_lv_nmos {PAIR}",
        "",
        "* Lag capacitor on node_a, 2 x 40/40 um cap_cmim (4.8 pF). The pair's gates load both nodes",
        "* alike, so node_b (R2b) was four times slower than node_a (R2a = R2b/4); when the currents",
        "* fell after an overshoot, node_b stayed high, the OTA read 'too much current' and drove the",
        "* core to zero (start-up at -20 C). With this capacitor node_a is the slower node on a fall.",
        "xlag_a_1 node_a VSS cap_cmim w=40u l=40u",
        "xlag_a_2 node_a VSS cap_cmim w=40u l=40u",
        "",
        ".ends reuvref_core",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(Path(__file__).with_name("reuvref_core.spice")))
    parser.add_argument("--check", action="store_true", help="exit 1 if the committed file differs")
    arguments = parser.parse_args()
    text = netlist()
    path = Path(arguments.output)
    if arguments.check:
        if not path.exists() or path.read_text() != text:
            print(f"{path} is not what make_core.py types out; rerun it", file=sys.stderr)
            return 1
        return 0
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
