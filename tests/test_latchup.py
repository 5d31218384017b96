"""Short tests of the latch-up script on small drawn cases."""

import json
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "latchup.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

# Writes boxes (layer, datatype, x1, y1, x2, y2 in um) into the top cell "case"
WRITER = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case")
for layer, datatype, *box in json.loads(sys.argv[2]):
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
layout.write(sys.argv[1])
"""

ACTIV, CONT, PSD, METAL1, NWELL = (1, 0), (6, 0), (14, 0), (8, 0), (31, 0)


def tie(contacted=True):
    """A ptap 1 um wide and 10 um tall at x = 0, its right edge at x = 1."""
    boxes = [(*ACTIV, 0, 0, 1, 10), (*PSD, -0.1, -0.1, 1.1, 10.1), (*METAL1, 0.2, 0.2, 0.8, 9.8)]
    if contacted:
        boxes += [(*CONT, 0.42, y - 0.08, 0.58, y + 0.08) for y in (1, 3, 5, 7, 9)]
    return boxes


def nplus(far):
    """An N+ area 2 um long whose far end lies far um from the tie."""
    return [(*ACTIV, far - 1, 4.85, far + 1, 5.15)]


class Latchup(unittest.TestCase):
    def setUp(self):
        (ROOT / "build").mkdir(exist_ok=True)
        self.folder = tempfile.TemporaryDirectory(dir=ROOT / "build", prefix="test_latchup_")
        self.addCleanup(self.folder.cleanup)

    def write(self, boxes, name="case.gds"):
        path = Path(self.folder.name) / name
        done = subprocess.run([PYTHON, "-c", WRITER, str(path), json.dumps(boxes)], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, f"the test GDS was not written: {done.stderr}")
        return path

    def run_script(self, path, cell="case"):
        environment = dict(os.environ, PYTHONPYCACHEPREFIX=str(ROOT / "build" / "pycache"))
        return subprocess.run([PYTHON, SCRIPT, str(path), cell], capture_output=True, text=True, env=environment)

    def test_tie_within_reach_passes(self):
        done = self.run_script(self.write(tie() + nplus(15)))
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertIn("worst 15.00 um", done.stdout)
        self.assertIn("PASS", done.stdout)

    def test_tie_out_of_reach_fails(self):
        done = self.run_script(self.write(tie() + nplus(25)))
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertIn("worst 25.00 um", done.stdout)
        self.assertIn("1 of 1 N+ areas", done.stdout)

    def test_tie_without_contacts_fails(self):
        done = self.run_script(self.write(tie(contacted=False) + nplus(5)))
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertIn("no contacted substrate tie", done.stdout)

    def test_area_in_a_well_is_not_counted(self):
        boxes = tie() + nplus(15) + nplus(45) + [(*NWELL, 40, 3, 52, 7)]
        done = self.run_script(self.write(boxes))
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertIn("1 N+ areas in PWell", done.stdout)

    def test_missing_gds_fails(self):
        done = self.run_script(Path(self.folder.name) / "missing.gds")
        self.assertEqual(done.returncode, 2)
        self.assertIn("no GDS at", done.stderr)

    def test_unreadable_gds_fails(self):
        path = Path(self.folder.name) / "broken.gds"
        path.write_bytes(b"not a stream file\n" * 8)
        done = self.run_script(path)
        self.assertEqual(done.returncode, 2)
        self.assertIn("can't be read", done.stderr)

    def test_missing_cell_fails(self):
        done = self.run_script(self.write(tie() + nplus(15)), cell="absent")
        self.assertEqual(done.returncode, 2)
        self.assertIn("has no cell absent", done.stderr)

    def test_no_nplus_fails(self):
        done = self.run_script(self.write(tie()))
        self.assertEqual(done.returncode, 2)
        self.assertIn("no N+ area", done.stderr)


if __name__ == "__main__":
    unittest.main()
