"""Tests of the typical curves' readers"""

import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))

import curves  # noqa: E402
import figures  # noqa: E402


from support import Folder, table, write  # noqa: E402,F401


class PlannedRuns(unittest.TestCase):
    def test_each_point_runs_once_at_tt_without_mismatch(self):
        runs = curves.planned_runs()
        names = [run.name for run in runs]
        self.assertEqual(len(names), len(set(names)))
        self.assertEqual(sum(run.bench == "supply" for run in runs), 11)
        self.assertEqual(sum(run.bench == "wakeup" for run in runs), 2)
        self.assertEqual(names[0], "transfer")
        self.assertIn("atest", names)
        self.assertIn("psrr", names)

    def test_command_of_a_supply_point(self):
        run = [run for run in curves.planned_runs() if run.name == curves.supply_name(3.0, 27)][0]
        line = curves.command(run)
        self.assertEqual(line[1:4], ["sim", "signoff/jonpzdrv.toml", "supply"])
        joined = " ".join(line)
        self.assertIn("--corner tt --samples 0 -j 1", joined)
        self.assertIn("--out build/curves/supply_3.0V_+27C", joined)
        self.assertIn("--at vdd=3.0 --at temp=27", joined)

    def test_wakeup_runs_at_the_typical_supply(self):
        for run in curves.planned_runs():
            if run.bench == "wakeup":
                self.assertIn(("vdd", "3.6"), run.at)
                self.assertIn(("code", "255"), run.at)


class Simulate(Folder):
    def setUp(self):
        super().setUp()
        self.saved = curves.RUNS_DIR, os.environ.get("SIGNOFF")
        curves.RUNS_DIR = self.folder

    def tearDown(self):
        curves.RUNS_DIR = self.saved[0]
        if self.saved[1] is None:
            os.environ.pop("SIGNOFF", None)
        else:
            os.environ["SIGNOFF"] = self.saved[1]
        super().tearDown()

    def test_failed_run_reports_an_error(self):
        os.environ["SIGNOFF"] = "false"
        error = curves.simulate(curves.Run("supply_check", "supply", ()))
        self.assertIsNotNone(error)
        self.assertIn("supply_check", error)

    def test_missing_command_reports_an_error(self):
        os.environ["SIGNOFF"] = os.path.join(self.folder, "no_such_command")
        self.assertIsNotNone(curves.simulate(curves.Run("supply_check", "supply", ())))

    def test_clean_run_reports_nothing(self):
        os.environ["SIGNOFF"] = "true"
        self.assertIsNone(curves.simulate(curves.Run("supply_check", "supply", ())))


class RunFolder(Folder):
    def test_finds_the_one_run(self):
        write(os.path.join(self.folder, "spec", "supply", "tt_vdd_3.0"), "run.log", "i_vdda = -1e-5\n")
        found = curves.run_folder(self.folder, "supply")
        self.assertEqual(found, os.path.join(self.folder, "spec", "supply", "tt_vdd_3.0"))

    def test_missing_bench_fails(self):
        with self.assertRaises(figures.FigureError):
            curves.run_folder(self.folder, "supply")

    def test_two_runs_fail(self):
        for name in ("tt_vdd_3.0", "tt_vdd_4.5"):
            write(os.path.join(self.folder, "spec", "supply", name), "run.log", "")
        with self.assertRaises(figures.FigureError):
            curves.run_folder(self.folder, "supply")

    def test_run_without_log_fails(self):
        os.makedirs(os.path.join(self.folder, "spec", "supply", "tt"))
        with self.assertRaises(figures.FigureError):
            curves.run_folder(self.folder, "supply")


class TransferCurve(Folder):
    def write_staircase(self, outputs, start=8e-3, step=1.2e-3):
        rows = []
        for code, volts in enumerate(outputs):
            for share in (0.0, 0.5, 0.99):
                rows.append([start + code * step + share * step, volts])
        write(self.folder, "transfer.dat", table(["time", "diff"], rows))
        write(self.folder, "run.log", f"t_code1 = {start + step}\nt_code2 = {start + 2 * step}\n")

    def test_known_bump(self):
        lsb = 2.5 / 255
        self.write_staircase([figures.ideal_output(c) + 0.3 * lsb * (c == 60) for c in range(256)])
        codes, outputs, inl = curves.transfer_curve(self.folder)
        self.assertEqual(codes, list(range(256)))
        self.assertAlmostEqual(outputs[0], -0.5, places=6)
        self.assertAlmostEqual(outputs[255], 2.0, places=6)
        self.assertAlmostEqual(inl[60], 0.3, places=4)
        self.assertAlmostEqual(inl[61], 0.0, places=4)

    def test_missing_table_fails(self):
        write(self.folder, "run.log", "t_code1 = 9.2e-3\nt_code2 = 10.4e-3\n")
        with self.assertRaises(figures.FigureError):
            curves.transfer_curve(self.folder)


class WakeupCurve(Folder):
    def write_run(self, end=20e-3, enable=0.5e-3):
        rows = []
        for step in range(round(end / 10e-6) + 1):
            time = step * 10e-6
            value = 0.0 if time < enable else 2.0 * (1 - math.exp(-(time - enable) / 0.3e-3))
            rows.append([time, value])
        write(self.folder, "wakeup.dat", table(["time", "diff"], rows))
        write(self.folder, "run.log", f"t_enable = {enable}\n")

    def test_times_start_at_the_enable_edge(self):
        self.write_run()
        times, values, result = curves.wakeup_curve(self.folder)
        self.assertAlmostEqual(times[0], -curves.WAKEUP_BEFORE_S, delta=10.001e-6)
        self.assertAlmostEqual(times[-1], curves.WAKEUP_AFTER_S, delta=10.001e-6)
        self.assertEqual(values[times.index(min(times, key=abs))], 0.0)
        # The output comes within 0.5 LSB of 2 V after 0.3 ms x ln(2 V / 4.9 mV), 1.80 ms.
        self.assertAlmostEqual(result["t_settle_ms"], 1.80, delta=0.02)

    def test_garbled_table_fails(self):
        write(self.folder, "wakeup.dat", "time diff\n0 0\n1e-3 nan\n2e-3 1\n")
        write(self.folder, "run.log", "t_enable = 5e-4\n")
        with self.assertRaises(figures.FigureError):
            curves.wakeup_curve(self.folder)

    def test_window_past_the_run_fails(self):
        with self.assertRaises(figures.FigureError):
            curves.window([0.0, 1e-3, 2e-3], [0.0, 1.0, 2.0], 0.5e-3, 3e-3, 0.5e-3)


class SupplyCurve(Folder):
    def test_known_currents_sorted(self):
        low, high = os.path.join(self.folder, "low"), os.path.join(self.folder, "high")
        write(low, "run.log", "i_vdda = -1.20e-05 from= 1.2e-02 to= 1.4e-02\n")
        write(high, "run.log", "i_vdda = -1.40e-05 from= 1.2e-02 to= 1.4e-02\n")
        points, currents = curves.supply_curve({4.5: high, 3.0: low})
        self.assertEqual(points, [3.0, 4.5])
        self.assertAlmostEqual(currents[0], 12.0, places=6)
        self.assertAlmostEqual(currents[1], 14.0, places=6)

    def test_single_run_fails(self):
        write(self.folder, "run.log", "i_vdda = -1.2e-05\n")
        with self.assertRaises(figures.FigureError):
            curves.supply_curve({3.6: self.folder})

    def test_failed_measure_fails(self):
        low, high = os.path.join(self.folder, "low"), os.path.join(self.folder, "high")
        write(low, "run.log", "i_vdda = -1.2e-05\n")
        write(high, "run.log", "i_vdda = failed\n")
        with self.assertRaises(figures.FigureError):
            curves.supply_curve({3.0: low, 4.5: high})


class AtestCurves(Folder):
    LEVELS = {"vbg": 1.2, "vrefl": 0.75, "vdac": 1.5}

    def write_run(self, columns=5):
        rows = []
        for step in range(290, 541):
            time = step * 10e-6
            selected = 0.0
            for node, edge in (("vbg", 3e-3), ("vrefl", 4e-3), ("vdac", 5e-3)):
                if edge <= time < edge + 0.35e-3:
                    selected = self.LEVELS[node] * (1 - math.exp(-(time - edge) / 20e-6))
            rows.append([time, selected, 1.2, 0.75, 1.5][:columns])
        write(self.folder, "atest.dat", table(["time", "v(atest)", "vbg", "vrefl", "vdac"][:columns], rows))
        log = "".join(f"{node}_before = {level}\n{node}_atest = {level - 1e-4}\n" for node, level in self.LEVELS.items())
        write(self.folder, "run.log", log + "core_run = 0.645\ncore_min = 0.644\n")

    def test_three_selections_with_their_nodes(self):
        self.write_run()
        selections = curves.atest_curves(self.folder)
        self.assertEqual([node for node, *_ in selections], ["VBG", "VREFL", "VDAC"])
        for node, times, atest, level, error_mv in selections:
            self.assertAlmostEqual(times[0], -curves.ATEST_BEFORE_S, places=9)
            self.assertAlmostEqual(times[-1], curves.ATEST_AFTER_S, places=9)
            self.assertEqual(atest[0], 0.0)
            self.assertAlmostEqual(atest[-1], self.LEVELS[node.lower()], places=4)
            self.assertEqual(set(level), {self.LEVELS[node.lower()]})
            self.assertAlmostEqual(error_mv, 0.1, places=6)

    def test_missing_table_fails(self):
        self.write_run()
        os.remove(os.path.join(self.folder, "atest.dat"))
        with self.assertRaises(figures.FigureError):
            curves.atest_curves(self.folder)

    def test_table_without_a_node_fails(self):
        self.write_run(columns=4)
        with self.assertRaises(figures.FigureError):
            curves.atest_curves(self.folder)


class PsrrCurves(Folder):
    def write_sweeps(self, rows=None):
        for code, gain in ((0, 0.01), (255, 0.02)):
            lines = rows or [[10.0, gain, 0.0, 0.0, gain / 2, 0.0, 0.0, 0.0, 0.0],
                             [100.0, 0.0, gain * 10, gain / 100, 0.0, 0.0, 0.0, 0.0, 0.0]]
            write(self.folder, f"psrr_{code}.dat", table(["frequency"] + ["v"] * 8, lines))

    def test_known_rejection_of_each_code_and_vbg(self):
        self.write_sweeps()
        result = curves.psrr_curves(self.folder)
        self.assertEqual(sorted(result), [0, 255])
        frequencies, diff, vbg = result[255]
        self.assertEqual(frequencies, [10.0, 100.0])
        self.assertAlmostEqual(diff[0], -20 * math.log10(0.02), places=9)
        self.assertAlmostEqual(diff[1], -20 * math.log10(0.2), places=9)
        self.assertAlmostEqual(vbg[0], -20 * math.log10(0.01), places=9)
        self.assertAlmostEqual(vbg[1], -20 * math.log10(0.0002), places=9)
        self.assertAlmostEqual(result[0][1][0], 40.0, places=9)

    def test_missing_code_fails(self):
        self.write_sweeps()
        os.remove(os.path.join(self.folder, "psrr_255.dat"))
        with self.assertRaises(figures.FigureError):
            curves.psrr_curves(self.folder)

    def test_garbled_sweep_fails(self):
        self.write_sweeps(rows=[[10.0, 0.01, 0.0, 0.0], [100.0, 0.01, 0.0, 0.0]])
        with self.assertRaises(figures.FigureError):
            curves.psrr_curves(self.folder)


if __name__ == "__main__":
    unittest.main()
