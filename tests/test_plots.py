"""Short tests of the data readers of the datasheet plot scripts."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plot_common  # noqa: E402
import plot_loop  # noqa: E402
import plot_psrr  # noqa: E402
import plot_spread  # noqa: E402
import plot_transients  # noqa: E402
import plot_vref_temperature  # noqa: E402
from plot_common import PlotError  # noqa: E402


class Folder(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = Path(self.temporary.name)

    def tearDown(self):
        self.temporary.cleanup()

    def write(self, name, text):
        path = self.folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path


class Table(Folder):
    def test_good_file(self):
        path = self.write("a.data", " 1.0e-01  7.1e+01 \n 1.0e+00  7.0e+01 \n\n")
        self.assertEqual(plot_common.read_table(path, 2), [[0.1, 1.0], [71.0, 70.0]])

    def test_missing_file(self):
        with self.assertRaisesRegex(PlotError, "missing"):
            plot_common.read_table(self.folder / "none.data", 2)

    def test_no_rows(self):
        with self.assertRaisesRegex(PlotError, "0 rows"):
            plot_common.read_table(self.write("a.data", "\n"), 2)

    def test_not_a_number(self):
        with self.assertRaisesRegex(PlotError, "a.data:2: not a number"):
            plot_common.read_table(self.write("a.data", "1 2\n1 x2\n"), 2)

    def test_nan(self):
        with self.assertRaisesRegex(PlotError, "finite"):
            plot_common.read_table(self.write("a.data", "1 2\n1 nan\n"), 2)

    def test_missing_column(self):
        with self.assertRaisesRegex(PlotError, "a.data:2: 1 columns where 2"):
            plot_common.read_table(self.write("a.data", "1 2\n1\n"), 2)


class Figures(Folder):
    LOG = "Index   value\nunity_hz = 3.7832e+05\nphase_margin_deg = 7.6e+01\nvref_op = 0.79\nvref_op = 0.80\n"

    def test_good_log(self):
        path = self.write("run.log", self.LOG)
        self.assertEqual(plot_common.read_figure(path, "unity_hz"), 3.7832e5)
        self.assertEqual(plot_common.read_figure(path, "vref_op"), 0.80)

    def test_missing_log(self):
        with self.assertRaisesRegex(PlotError, "missing"):
            plot_common.read_figure(self.folder / "run.log", "unity_hz")

    def test_figure_not_printed(self):
        with self.assertRaisesRegex(PlotError, "no number for vref_pct"):
            plot_common.read_figure(self.write("run.log", self.LOG), "vref_pct")

    def test_garbled_figure(self):
        with self.assertRaisesRegex(PlotError, "no number for unity_hz"):
            plot_common.read_figure(self.write("run.log", "unity_hz = 3.7e+0x5\n"), "unity_hz")


class RunFolders(Folder):
    def test_names(self):
        self.assertEqual(plot_common.parse_run_name("slow_range_1.0_temp_-20.0_vdd_1.08"),
                         ("slow", {"range": 1.0, "temp": -20.0, "vdd": 1.08}))
        self.assertEqual(plot_common.parse_run_name("tt_range_0.0_temp_27.0_sample_12"),
                         ("tt", {"range": 0.0, "temp": 27.0, "sample": 12.0}))

    def test_find_needs_the_same_parameters(self):
        for name in ["tt_range_1.0_temp_27.0", "tt_range_1.0_temp_27.0_vdd_1.08", "slow_range_1.0_temp_-20.0"]:
            (self.folder / "out" / "spec" / "psrr" / name).mkdir(parents=True)
        runs = plot_common.Runs("abc1234", [str(self.folder / "out")], [])
        self.assertEqual(runs.find("psrr", "tt", range=1, temp=27).name, "tt_range_1.0_temp_27.0")
        self.assertEqual(runs.find("psrr", "slow", range=1, temp=-20).name, "slow_range_1.0_temp_-20.0")
        with self.assertRaisesRegex(PlotError, "no run of psrr at fast"):
            runs.find("psrr", "fast", range=1, temp=110)


class SimulationOutput(unittest.TestCase):
    LINES = ["startup tt range=1.0 temp=27.0: settle_us=15.85, final_pct=99.809",
             "enable tt range=1.0 temp=27.0: settle_us=9.1, final_pct=99.809",
             "row powerdown_vref, not measured: down_vref_mv is 0.12561 against at most 5 mV"]

    def test_unmet_row_is_no_failure(self):
        plot_common.check_runs("signoff sim", 1, ["startup", "enable"], self.LINES)

    def test_failed_run(self):
        lines = self.LINES + ["enable slow range=1.0 temp=-20.0: ngspice: timestep too small; see run.log"]
        with self.assertRaisesRegex(PlotError, "enable slow range=1.0 temp=-20.0: ngspice"):
            plot_common.check_runs("signoff sim", 1, ["startup", "enable"], lines)

    def test_configuration_error(self):
        with self.assertRaisesRegex(PlotError, "exit status 2"):
            plot_common.check_runs("signoff sim", 2, ["startup"], [])


class Saving(Folder):
    def test_failed_write_leaves_the_old_png(self):
        class Broken:
            def savefig(self, path, **options):
                Path(path).write_bytes(b"\x89PNG half")
                raise OSError("disk full")

        target = self.write("plot.png", "old")
        with self.assertRaises(OSError):
            plot_common.save(Broken(), target)
        self.assertEqual(target.read_text(), "old")
        self.assertEqual(sorted(path.name for path in self.folder.iterdir()), ["plot.png"])


class Drift(Folder):
    def point(self, temperature, vref):
        self.write(f"run/drift_vref_{temperature}.data", f" {vref:e} {temperature:e} {vref:e} {vref:e} \n")

    def test_good_sweep(self):
        for temperature, vref in [(110, 0.7979), (-20, 0.7980), (30, 0.7985)]:
            self.point(temperature, vref)
        temperatures, vrefs = plot_vref_temperature.read_sweep(self.folder / "run")
        self.assertEqual(temperatures, [-20, 30, 110])
        self.assertEqual(vrefs, [0.7980, 0.7985, 0.7979])
        self.assertAlmostEqual(plot_vref_temperature.box_ppm_per_c(temperatures, vrefs),
                               1e6 * 0.0006 / (0.7981333333 * 130), places=3)

    def test_missing_files(self):
        (self.folder / "run").mkdir()
        with self.assertRaisesRegex(PlotError, "0 drift_vref"):
            plot_vref_temperature.read_sweep(self.folder / "run")

    def test_garbled_file(self):
        self.point(-20, 0.7980)
        self.write("run/drift_vref_30.data", " 7.98e-01 3.0e+01 7.98e-01 \n")
        with self.assertRaisesRegex(PlotError, "drift_vref_30.data:1: 3 columns"):
            plot_vref_temperature.read_sweep(self.folder / "run")

    def test_two_rows(self):
        self.point(-20, 0.7980)
        self.write("run/drift_vref_30.data", "1 30 1 0.798\n1 30 1 0.798\n")
        with self.assertRaisesRegex(PlotError, "2 rows where one"):
            plot_vref_temperature.read_sweep(self.folder / "run")


class Psrr(Folder):
    def test_good_file(self):
        path = self.write("psrr_rejection.data", " 1.0e-01  7.14e+01 \n 1.0e+04  5.58e+01 \n")
        self.assertEqual(plot_psrr.read_rejection(path), ([0.1, 1e4], [71.4, 55.8]))

    def test_missing_file(self):
        with self.assertRaisesRegex(PlotError, "missing"):
            plot_psrr.read_rejection(self.folder / "psrr_rejection.data")

    def test_garbled_file(self):
        path = self.write("psrr_rejection.data", " 1.0e-01  7.14e+01 \n 1.0e+04  -nan \n")
        with self.assertRaisesRegex(PlotError, "psrr_rejection.data:2"):
            plot_psrr.read_rejection(path)

    def test_falling_frequency(self):
        path = self.write("psrr_rejection.data", " 1.0e+01  7.14e+01 \n 1.0e+00  5.58e+01 \n")
        with self.assertRaisesRegex(PlotError, "rising"):
            plot_psrr.read_rejection(path)


class Transients(Folder):
    def test_good_file(self):
        path = self.write("startup_vref.data", "0 0.0 0 0.0\n5e-8 0.1 5e-8 0.2\n1e-7 0.3 1e-7 0.4\n")
        self.assertEqual(plot_transients.read_transient(path), ([0, 5e-8, 1e-7], [0, 0.1, 0.3], [0, 0.2, 0.4]))

    def test_missing_file(self):
        with self.assertRaisesRegex(PlotError, "missing"):
            plot_transients.read_transient(self.folder / "enable_vref.data")

    def test_missing_column(self):
        path = self.write("enable_vref.data", "0 0.0 0 0.0\n5e-8 0.1 5e-8\n")
        with self.assertRaisesRegex(PlotError, "3 columns"):
            plot_transients.read_transient(path)


class Loop(Folder):
    def write_run(self, data, log="unity_hz = 3.7832e+05\nphase_margin_deg = 7.6341e+01\n"):
        self.write("run/loop_gain.data", data)
        self.write("run/run.log", log)

    def test_good_run(self):
        self.write_run("1 92.5 1 -7.2\n1e6 -10 1e6 -110\n")
        self.assertEqual(plot_loop.read_loop(self.folder / "run"),
                         ([1, 1e6], [92.5, -10], [-7.2, -110], 3.7832e5, 76.341))

    def test_missing_file(self):
        self.write("run/run.log", "unity_hz = 1\nphase_margin_deg = 1\n")
        with self.assertRaisesRegex(PlotError, "loop_gain.data is missing"):
            plot_loop.read_loop(self.folder / "run")

    def test_garbled_file(self):
        self.write_run("1 92.5 1 -7.2\n1e6 -1O 1e6 -110\n")
        with self.assertRaisesRegex(PlotError, "not a number"):
            plot_loop.read_loop(self.folder / "run")

    def test_margin_not_printed(self):
        self.write_run("1 92.5 1 -7.2\n1e6 -10 1e6 -110\n", log="unity_hz = 3.7832e+05\n")
        with self.assertRaisesRegex(PlotError, "phase_margin_deg"):
            plot_loop.read_loop(self.folder / "run")


class Spread(Folder):
    def test_good_samples(self):
        folders = []
        for sample, value in enumerate(["2.49e-01", "-6.14e-01"], 1):
            self.write(f"s{sample}/run.log", f"vref_v = 0.80\nvref_pct = {value}\n")
            folders.append(self.folder / f"s{sample}")
        self.assertEqual(plot_spread.read_samples(folders), [0.249, -0.614])

    def test_missing_log(self):
        with self.assertRaisesRegex(PlotError, "missing"):
            plot_spread.read_samples([self.folder / "s1"])

    def test_garbled_log(self):
        self.write("s1/run.log", "vref_pct = 2.4x9e-01\n")
        with self.assertRaisesRegex(PlotError, "vref_pct"):
            plot_spread.read_samples([self.folder / "s1"])

    def test_no_samples(self):
        with self.assertRaisesRegex(PlotError, "no sample"):
            plot_spread.read_samples([])


if __name__ == "__main__":
    unittest.main()
