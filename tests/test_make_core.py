"""Short tests of the core generator: counts that the circuit's ratios rest on."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spice"))

import make_core  # noqa: E402


def instances(text, prefix):
    return [line for line in text.split("\n") if re.match(rf"x{prefix}_", line)]


def series_units(text, prefix):
    """Series positions of a string, counting parallel copies of one position once."""
    return {re.match(rf"x{prefix}_(\d+)", line)[1] for line in instances(text, prefix) if "dummy" not in line}


class CoreNetlist(unittest.TestCase):
    def setUp(self):
        self.text = make_core.netlist()

    def test_bipolar_grid(self):
        self.assertEqual(len(instances(self.text, "q1")), 9)
        self.assertEqual(len(instances(self.text, "q2")), 72)
        self.assertEqual(len(instances(self.text, "qd")), 40)
        for line in instances(self.text, "q1"):
            self.assertTrue(line.split()[1:4] == ["node_a", "node_a", "VSS"], line)

    def test_q1_is_the_centre_site(self):
        centre = {f"r{row}c{column}" for row in (4, 5, 6) for column in (4, 5, 6)}
        self.assertEqual({line.split()[0][4:] for line in instances(self.text, "q1")}, centre)

    def test_resistor_ratios(self):
        r2a, r2b = len(series_units(self.text, "r2a")), len(series_units(self.text, "r2b"))
        self.assertEqual(r2b, 4 * r2a)
        self.assertEqual(len(series_units(self.text, "r1")), sum(count for count, _ in make_core.R1))
        self.assertEqual(make_core.units(make_core.R1), 44.5)
        self.assertEqual(len(series_units(self.text, "r3tap")) + len(series_units(self.text, "r3top")), 72)

    def test_strings_are_connected(self):
        for prefix, top, bottom in (("r1", "node_b", "q2_base"), ("r2b", "node_b", "VSS"), ("r3tap", "string_tap", "VSS")):
            lines = [line for line in instances(self.text, prefix) if "dummy" not in line]
            self.assertEqual(lines[0].split()[1], top)
            self.assertEqual(lines[-1].split()[2], bottom)

    def test_fractional_segment(self):
        lines = []
        make_core.string("trim", "a", "b", [(2, 1), (1, 3)], lines)
        self.assertEqual(len(lines), 5)
        self.assertAlmostEqual(make_core.units([(2, 1), (1, 3)]), 2 + 1 / 3)
        self.assertEqual([line.split()[1:3] for line in lines[-3:]], [["trim_2", "b"]] * 3)

    def test_no_multiplier(self):
        self.assertNotRegex(self.text, r"(?i)\bm\s*=")


class CheckMode(unittest.TestCase):
    def test_committed_file_is_current(self):
        done = subprocess.run([sys.executable, ROOT / "spice/make_core.py", "--check"], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)

    def test_edited_or_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "core.spice")
            for content in ("* edited by hand\n", None):
                if content is None:
                    path.unlink()
                else:
                    path.write_text(content)
                done = subprocess.run([sys.executable, ROOT / "spice/make_core.py", "--check", "--output", path],
                                      capture_output=True, text=True)
                self.assertEqual(done.returncode, 1)
                self.assertIn("rerun", done.stderr)


if __name__ == "__main__":
    unittest.main()
