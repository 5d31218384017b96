"""Bad coefficient files fail the model's testbenches and make model-test."""

import re
import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BAD = sorted(path.relative_to(ROOT) for path in (ROOT / "tests/cases/model_bad").glob("*.coef"))
UNKNOWN_TB = "build/model/unknown/reuvref_unknown_tb.vvp"


def make(*arguments):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True, text=True)


class BadCoefficients(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # A testbench that does not build fails on every file, so it must build first
        if not BAD:
            raise AssertionError("tests/cases/model_bad holds no coefficient files")
        done = make("build/model/tb/reuvref_tb", UNKNOWN_TB)
        if done.returncode != 0:
            raise AssertionError(f"the model's testbenches do not build:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")

    def test_model_test_fails(self):
        for path in BAD:
            with self.subTest(path.name):
                done = make("model-test", f"MODEL_COEFFICIENTS={path}")
                self.assertNotEqual(done.returncode, 0)
                self.assertRegex(done.stdout + done.stderr, rf"reuvref(_tb)?: {re.escape(str(path))} ")

    def test_unknown_bench_fails(self):
        for path in BAD:
            with self.subTest(path.name):
                done = subprocess.run(["vvp", "-n", UNKNOWN_TB, f"+reuvref_coefficients={path}"],
                                      cwd=ROOT, capture_output=True, text=True)
                self.assertNotEqual(done.returncode, 0)
                self.assertRegex(done.stdout + done.stderr, rf"reuvref(_unknown_tb)?: {re.escape(str(path))} ")

    def test_missing_file(self):
        done = make("model-test", "MODEL_COEFFICIENTS=tests/cases/model_absent.coef")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("tests/cases/model_absent.coef", done.stderr)


if __name__ == "__main__":
    unittest.main()
