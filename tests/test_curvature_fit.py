"""Short tests of the curvature fit of the drift bench's VREF(T)."""

import contextlib
import io
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import curvature_fit  # noqa: E402

TEMPERATURES = list(range(-20, 111, 10))


def synthetic(vref_t0, slope, curvature, temperatures=TEMPERATURES):
    """VREF(T) with a known line and a known T ln T term."""
    kelvin = np.array(temperatures, dtype=float) + curvature_fit.CELSIUS_TO_KELVIN
    return vref_t0 + slope * (kelvin - curvature_fit.T0_KELVIN) + curvature * curvature_fit.curvature_basis(kelvin)


class Folder(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = Path(self.temporary.name)

    def tearDown(self):
        self.temporary.cleanup()

    def write_run(self, name, vrefs, temperatures=TEMPERATURES):
        """A run folder as the drift bench leaves it: one wrdata file a temperature."""
        run = self.folder / "spec" / "drift" / name
        run.mkdir(parents=True)
        for temperature, vref in zip(temperatures, vrefs):
            (run / f"drift_vref_{temperature}.data").write_text(
                f" {vref:.10e}  {temperature:.10e}  {vref:.10e}  {vref:.10e} \n")
        return run

    def run_script(self, *words):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = curvature_fit.main([str(word) for word in words])
        return status, output.getvalue(), errors.getvalue()


class Fit(Folder):
    def test_known_line_and_curvature(self):
        # 0.8 V, +4 ppm/C, -80 uV/K: about 0.6 mV of bow, as at tt
        vrefs = synthetic(0.8, 3.2e-6, -80e-6)
        figures = curvature_fit.fit(*curvature_fit.read_sweep(self.write_run("tt_range_1.0", vrefs)))
        self.assertAlmostEqual(figures["vref_t0_v"], 0.8, delta=1e-9)
        self.assertAlmostEqual(figures["tilt_ppm_per_c"], 4.0, delta=0.01)
        self.assertAlmostEqual(figures["curvature_uv_per_k"], -80.0, delta=0.01)
        self.assertLess(figures["fit_residual_mv"], 1e-6)
        self.assertGreater(figures["bow_mv"], 0.4)
        self.assertLess(figures["bow_mv"], 0.8)
        self.assertAlmostEqual(figures["box_no_curvature_ppm_per_c"], 4.0, delta=0.01)

    def test_bow_scales_with_curvature(self):
        one = curvature_fit.fit(np.array(TEMPERATURES, dtype=float), synthetic(0.8, 0.0, -40e-6))
        two = curvature_fit.fit(np.array(TEMPERATURES, dtype=float), synthetic(0.8, 0.0, -80e-6))
        self.assertAlmostEqual(two["bow_mv"] / one["bow_mv"], 2.0, delta=1e-6)

    def test_sign_of_curvature_and_tilt(self):
        figures = curvature_fit.fit(np.array(TEMPERATURES, dtype=float), synthetic(0.5, -2e-6, 30e-6))
        self.assertAlmostEqual(figures["curvature_uv_per_k"], 30.0, delta=0.01)
        self.assertAlmostEqual(figures["tilt_ppm_per_c"], -4.0, delta=0.01)

    def test_signoff_out_folder(self):
        self.write_run("tt_range_0.0", synthetic(0.5, 0.0, -50e-6))
        self.write_run("tt_range_1.0", synthetic(0.8, 0.0, -80e-6))
        status, output, _ = self.run_script(self.folder)
        self.assertEqual(status, 0)
        self.assertIn("curvature tt range=0: points=14", output)
        self.assertIn("curvature tt range=1: points=14", output)


class Worst(Folder):
    def check_worst(self, names):
        for name in names:
            self.write_run(name, synthetic(0.8, 1e-6 if name.startswith("slow") else 0.0,
                                           -120e-6 if name.startswith("slow") else -60e-6))
        status, output, _ = self.run_script(*(self.folder / "spec" / "drift" / name for name in names))
        self.assertEqual(status, 0)
        self.assertRegex(output, r"worst bow_mv=\S+ at slow range=1\n")
        self.assertRegex(output, r"worst curvature_uv_per_k=-120 at slow range=1\n")
        self.assertRegex(output, r"worst tilt_ppm_per_c=1\.25 at slow range=1\n")

    def test_worst_last(self):
        self.check_worst(["tt_range_1.0", "slow_range_1.0"])

    def test_worst_first(self):
        self.check_worst(["slow_range_1.0", "tt_range_1.0"])


class BadInput(Folder):
    def assert_fails(self, path, message):
        status, output, errors = self.run_script(path)
        self.assertEqual(status, 1)
        self.assertEqual(output, "")
        self.assertRegex(errors, "curvature_fit: error: .*" + message)

    def test_missing_folder(self):
        self.assert_fails(self.folder / "none", "missing")

    def test_no_runs(self):
        self.assert_fails(self.folder, "no drift_vref")

    def test_garbled_number(self):
        run = self.write_run("tt_range_1.0", synthetic(0.8, 0.0, -80e-6))
        (run / "drift_vref_50.data").write_text(" 7.98e-01  5.0e+01  7.98e-01  7.9x8e-01 \n")
        self.assert_fails(run, "drift_vref_50.data: not a number")

    def test_missing_column(self):
        run = self.write_run("tt_range_1.0", synthetic(0.8, 0.0, -80e-6))
        (run / "drift_vref_50.data").write_text(" 7.98e-01  5.0e+01  7.98e-01 \n")
        self.assert_fails(run, "3 columns where 4")

    def test_nan(self):
        run = self.write_run("tt_range_1.0", synthetic(0.8, 0.0, -80e-6))
        (run / "drift_vref_50.data").write_text(" nan  5.0e+01  nan  nan \n")
        self.assert_fails(run, "not a finite number")

    def test_empty_file(self):
        run = self.write_run("tt_range_1.0", synthetic(0.8, 0.0, -80e-6))
        (run / "drift_vref_50.data").write_text("")
        self.assert_fails(run, "0 rows")

    def test_temperature_against_name(self):
        run = self.write_run("tt_range_1.0", synthetic(0.8, 0.0, -80e-6))
        (run / "drift_vref_50.data").write_text(" 7.98e-01  6.0e+01  7.98e-01  7.98e-01 \n")
        self.assert_fails(run, "temperature 60 C in the file, 50 C in its name")

    def test_zero_state(self):
        run = self.write_run("tt_range_1.0", synthetic(0.8, 0.0, -80e-6))
        (run / "drift_vref_50.data").write_text(" 2.0e-04  5.0e+01  2.0e-04  2.0e-04 \n")
        self.assert_fails(run, "not a running reference")

    def test_too_few_points(self):
        temperatures = [-20, 0, 20, 40, 60, 110]
        run = self.write_run("tt_range_1.0", synthetic(0.8, 0.0, -80e-6, temperatures), temperatures)
        self.assert_fails(run, "6 temperature points, at least 7")

    def test_sweep_that_stopped(self):
        temperatures = TEMPERATURES[:-1]
        run = self.write_run("tt_range_1.0", synthetic(0.8, 0.0, -80e-6, temperatures), temperatures)
        self.assertEqual(self.run_script(run)[0], 0)
        status, _, errors = self.run_script(run, "--min-points", "14")
        self.assertEqual(status, 1)
        self.assertIn("13 temperature points, at least 14", errors)

    def test_narrow_sweep(self):
        temperatures = [20, 25, 30, 35, 40, 45, 50]
        run = self.write_run("tt_range_1.0", synthetic(0.8, 0.0, -80e-6, temperatures), temperatures)
        self.assert_fails(run, "spans 30 C")

    def test_runs_missing_from_the_set(self):
        self.write_run("tt_range_1.0", synthetic(0.8, 0.0, -80e-6))
        self.assertEqual(self.run_script(self.folder, "--expect", "1")[0], 0)
        status, _, errors = self.run_script(self.folder, "--expect", "6")
        self.assertEqual(status, 1)
        self.assertIn("1 drift runs found where 6 were expected", errors)

    def test_command_line(self):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "curvature_fit.py"), str(self.folder / "none")],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("curvature_fit: error:", done.stderr)


if __name__ == "__main__":
    unittest.main()
