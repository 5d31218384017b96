"""Short tests of the model bench's measurements, on signals with known answers."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_fit  # noqa: E402
from model_fit import MeasureError  # noqa: E402


class Roots(unittest.TestCase):
    def test_root_of_an_exponential(self):
        x = np.arange(0.60, 0.70001, 0.0075)
        y = np.exp((x - 0.6437) / 0.0257) - 1
        self.assertAlmostEqual(model_fit.root(x, y), 0.6437, delta=5e-6)

    def test_root_of_a_falling_line(self):
        x = np.linspace(0, 1, 9)
        self.assertAlmostEqual(model_fit.root(x, 0.3 - x), 0.3, places=9)

    def test_no_or_two_sign_changes_fail(self):
        x = np.linspace(0, 1, 9)
        with self.assertRaises(MeasureError):
            model_fit.root(x, x + 1)
        with self.assertRaises(MeasureError):
            model_fit.root(x, (x - 0.2) * (x - 0.8))

    def test_value_at_a_point(self):
        x = np.linspace(0, 1, 9)
        self.assertAlmostEqual(model_fit.at(x, x ** 3 - 2 * x, 0.43), 0.43 ** 3 - 0.86, places=9)
        with self.assertRaises(MeasureError):
            model_fit.at(x, x, 1.5)


class Fits(unittest.TestCase):
    def test_cubic_fit_gives_the_coefficients_back(self):
        temps = [-40 + 27.5 * k for k in range(7)]
        coefficients = [0.655, -1.35e-3, -4.3e-7, 1.6e-10]
        values = [model_fit.cubic(coefficients, t - 27) for t in temps]
        for found, given in zip(model_fit.cubic_fit(temps, values, 27), coefficients):
            self.assertAlmostEqual(found, given, delta=abs(given) * 1e-6)

    def test_too_few_temperatures_fail(self):
        with self.assertRaises(MeasureError):
            model_fit.cubic_fit([0, 1, 2, 3], [0, 1, 2, 3], 0)

    def test_box_drift(self):
        # 0.8 V to 0.8008 V over 130 C: 1 mV over 0.8004 V and 130 C
        self.assertAlmostEqual(model_fit.box_drift_ppm_per_c([-20, 110], [0.8008, 0.8]),
                               1e6 * 0.0008 / (0.8004 * 130), places=6)
        self.assertAlmostEqual(model_fit.box_drift_ppm_per_c([-20, 110], [0.8, 0.8008]),
                               1e6 * 0.0008 / (0.8004 * 130), places=6)


class StartUp(unittest.TestCase):
    def test_delay_and_time_constant_of_a_first_order_rise(self):
        time = np.arange(0, 40e-6, 20e-9)
        edge, delay, tau, final = 10e-6, 2e-6, 1.5e-6, 0.8
        after = np.clip(time - edge - delay, 0, None)
        value = final * (1 - np.exp(-after / tau))
        found_delay, found_tau = model_fit.first_order_start(time, value, edge, final)
        self.assertAlmostEqual(found_delay, delay, delta=0.02e-6)
        self.assertAlmostEqual(found_tau, tau, delta=0.02e-6)

    def test_a_slow_tail_sets_the_settling(self):
        # a fast rise to 97 % and a slow last 3 %: the fit must not settle before the waveform
        time = np.arange(0, 60e-6, 20e-9)
        edge, final = 10e-6, 0.8
        after = np.clip(time - edge - 1e-6, 0, None)
        value = final * (1 - 0.97 * np.exp(-after / 1e-6) - 0.03 * np.exp(-after / 5e-6))
        settle = model_fit.settling_time(time, value, edge, final)
        found_delay, found_tau = model_fit.first_order_start(time, value, edge, final)
        self.assertAlmostEqual(found_delay + found_tau * np.log(100.0), settle, delta=0.02e-6)
        self.assertGreater(settle, 1e-6 + 1e-6 * np.log(97.0))

    def test_settling_time_of_an_overshoot(self):
        time = np.arange(0, 30e-6, 10e-9)
        value = np.where(time < 5e-6, 0.0, np.where(time < 8e-6, 0.85, 0.8))
        self.assertAlmostEqual(model_fit.settling_time(time, value, 2e-6, 0.8), 6e-6, delta=0.02e-6)

    def test_a_waveform_that_never_settles_fails(self):
        time = np.linspace(0, 1e-5, 100)
        with self.assertRaises(MeasureError):
            model_fit.settling_time(time, 0.5 * np.ones(100), 1e-6, 0.8)

    def test_a_waveform_that_never_rises_fails(self):
        time = np.linspace(0, 1e-5, 100)
        with self.assertRaises(MeasureError):
            model_fit.first_order_start(time, np.zeros(100), 1e-6, 0.8)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_wrdata_table(self):
        path = self.folder / "table.txt"
        path.write_text(" v-sweep v(a)\n 1.0 2.0\n 3.0 4.0\n")
        self.assertEqual(model_fit.read_table(path, 2).tolist(), [[1.0, 2.0], [3.0, 4.0]])

    def test_missing_or_garbled_tables_fail(self):
        with self.assertRaises(MeasureError):
            model_fit.read_table(self.folder / "absent.txt", 2)
        for text in [" v-sweep v(a)\n", " v-sweep v(a)\n 1.0 nan\n", " v-sweep v(a)\n 1.0 x\n", " v-sweep v(a)\n 1.0\n"]:
            path = self.folder / "bad.txt"
            path.write_text(text)
            with self.assertRaises(MeasureError):
                model_fit.read_table(path, 2)

    def coefficients(self):
        values = {name: 0.0 for name in model_fit.NAMES}
        values.update({"temp_ref_c": 27.0, "vdd_fit_v": 1.2, "veb_v": 0.655, "veb_v_per_c": -1.35e-3,
                       "dvbe_v": 0.0918, "dvbe_v_per_c": 3.2e-4, "r2b_over_r1": 4.22,
                       "r3_tap_over_r2b": 0.2396, "r3_top_over_r2b": 0.3833, "mirror_ratio": 2.0,
                       "supply_rel_per_v": 4e-4, "start_tau_s": 1e-6})
        return values

    def test_coefficients_round_trip_and_equation(self):
        path = self.folder / "reuvref.coef"
        model_fit.write_coefficients(path, self.coefficients(), ["test"])
        values = model_fit.read_coefficients(path)
        top = 2.0 * 0.3833 * (0.655 + 4.22 * 0.0918)
        self.assertAlmostEqual(model_fit.model_vref(values, 27, 1.2, 1), top, places=9)
        self.assertAlmostEqual(model_fit.model_vref(values, 27, 1.2, 0), top * 0.2396 / 0.3833, places=9)
        # 10 C hotter: VEB falls 13.5 mV and dVBE rises 3.2 mV
        hot = 2.0 * 0.3833 * (0.655 - 0.0135 + 4.22 * (0.0918 + 0.0032))
        self.assertAlmostEqual(model_fit.model_vref(values, 37, 1.2, 1), hot, places=9)
        self.assertAlmostEqual(model_fit.model_vref(values, 27, 1.3, 1), top * (1 + 4e-5), places=9)

    def test_incomplete_or_garbled_coefficients_fail(self):
        values = self.coefficients()
        del values["start_tau_s"]
        with self.assertRaises(MeasureError):
            model_fit.write_coefficients(self.folder / "reuvref.coef", values, [])
        self.assertFalse((self.folder / "reuvref.coef").exists())
        path = self.folder / "reuvref.coef"
        model_fit.write_coefficients(path, self.coefficients(), [])
        good = path.read_text()
        for bad in [good.replace("start_tau_s ", "start_tau "), good.replace("1.000000000e-06", "fast"),
                    good + "veb_v 0.6\n", "\n".join(good.splitlines()[:-1])]:
            path.write_text(bad)
            with self.assertRaises(MeasureError):
                model_fit.read_coefficients(path)


if __name__ == "__main__":
    unittest.main()
