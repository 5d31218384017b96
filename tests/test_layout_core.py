"""Short tests of the core layout's resistor plan (no KLayout needed)."""

import contextlib
import io
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import reuvref_core as layout  # noqa: E402

make_core = layout.make_core


@contextlib.contextmanager
def counts(**values):
    saved = {name: getattr(make_core, name) for name in values}
    try:
        for name, value in values.items():
            setattr(make_core, name, value)
        yield
    finally:
        for name, value in saved.items():
            setattr(make_core, name, value)


def drawn(rows, chains, filled):
    """Units placed for each string, and the positions that they stand for."""
    found = {}
    for string, columns in zip(chains, filled):
        entries = [entry for column in columns for entry in column if entry is not None]
        found[string.name] = (len(entries), sorted({position for position, _ in entries}))
    return found


class ResistorPlan(unittest.TestCase):
    def test_every_unit_is_placed_once(self):
        rows, chains, filled, sequence = layout.plan()
        found = drawn(rows, chains, filled)
        self.assertEqual(found["r1"][0], sum(count * parallel for count, parallel in make_core.R1))
        self.assertEqual(found["r2b"][0], make_core.R2B_UNITS)
        self.assertEqual(found["r2a"][0], make_core.R2A_UNITS)
        r3 = sum(count * parallel for count, parallel in make_core.R3_TO_TAP + make_core.R3_TO_TOP)
        self.assertEqual(found["r3"][0], r3)
        for string in chains:
            self.assertEqual(found[string.name][1], list(range(len(string.positions))))
        self.assertEqual(len(sequence), sum(len(columns) for columns in filled))

    def test_columns_are_interleaved_about_the_centre(self):
        rows, chains, filled, sequence = layout.plan()
        middle = (len(sequence) - 1) / 2
        for order, string in enumerate(chains):
            places = [place for place, (which, _) in enumerate(sequence) if which == order]
            self.assertLess(abs(sum(places) / len(places) - middle), 1.0, string.name)

    def test_count_change_is_followed(self):
        with counts(R1=make_core.R1 + [(3, 1)], R3_TO_TOP=[(26, 1), (1, 2)]):
            rows, chains, filled, _ = layout.plan()
            found = drawn(rows, chains, filled)
        self.assertEqual(found["r1"][0], sum(count * parallel for count, parallel in make_core.R1) + 3)
        self.assertEqual(chains[3].taps, {26: "string_tap"})
        self.assertEqual(found["r3"][0], 26 + 2 + sum(count for count, _ in make_core.R3_TO_TAP))

    def test_parallel_group_stays_in_one_column(self):
        with counts(R3_TO_TOP=[(11, 1), (1, 2), (15, 1)]):
            rows, chains, filled, _ = layout.plan()
        for column in filled[3]:
            groups = {}
            for entry in column:
                if entry is not None:
                    groups.setdefault(entry[0], []).append(entry[1])
            for members in groups.values():
                self.assertEqual(members, list(range(len(members))))

    def test_segment_it_cannot_draw_fails_clearly(self):
        stderr = io.StringIO()
        with counts(R3_TO_TAP=[(1, 20)]), contextlib.redirect_stderr(stderr):
            self.assertEqual(layout.main(["--plan"]), 1)
        self.assertIn("do not fit a column", stderr.getvalue())

    def test_garbled_segment_fails_clearly(self):
        for segments in ([(3, 0)], [(2.5, 1)], [3], []):
            with self.subTest(segments=segments), counts(R3_TO_TOP=segments):
                with self.assertRaises(layout.LayoutError):
                    layout.plan()


class BipolarGrid(unittest.TestCase):
    def test_tie_lines_keep_the_common_centroid(self):
        size = make_core.SITES * make_core.SITE_UNITS

        def place(index):
            return index * 6.70 + layout.tie_shift(index)

        for index in range(-1, size + 1):
            self.assertAlmostEqual(place(index) + place(size - 1 - index), place(-1) + place(size), msg=index)

    def test_tie_line_at_every_site_boundary(self):
        for site in range(1, make_core.SITES):
            index = site * make_core.SITE_UNITS
            self.assertAlmostEqual(layout.tie_shift(index) - layout.tie_shift(index - 1), layout.TIE_GAP)
            self.assertEqual(layout.tie_shift(index + 1), layout.tie_shift(index))


if __name__ == "__main__":
    unittest.main()
