"""Short test of what the repository tracks."""

import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class Tracked(unittest.TestCase):
    def test_no_build_output(self):
        """build/ is made by make and signoff; a tracked file there would go stale and land again."""
        done = subprocess.run(["git", "ls-files", "--", "build"], cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, f"git ls-files failed: {done.stderr}")
        self.assertEqual(done.stdout.split(), [])


if __name__ == "__main__":
    unittest.main()
