"""Tests of the flow figures"""

import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import flow_figures as flow  # noqa: E402


# Total power and largest clock input capacitance in the gated design's report
GATED_CELLS_W = 4.955978e-07
GATED_CLOCK_F = 22.176e-15


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class CountDrc(unittest.TestCase):
    def test_counts_markers(self):
        self.assertEqual(flow.count_drc(case("flow_drc_three.rpt")), 3)

    def test_empty_report_is_clean(self):
        self.assertEqual(flow.count_drc(case("flow_drc_clean.rpt")), 0)

    def test_marker_without_box_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_drc(case("flow_drc_cut.rpt"))

    def test_garbled_box_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_drc(case("flow_drc_garbled.rpt"))


class CountAntenna(unittest.TestCase):
    def test_counts_nets(self):
        self.assertEqual(flow.count_antenna(case("flow_checks.log")), 2)

    def test_missing_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_antenna("[INFO ANT-0001] Found 3 pin violations.\n")

    def test_count_printed_twice_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_antenna(case("flow_checks.log") * 2)

    def test_garbled_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_antenna("[INFO ANT-0002] Found two net violations.\n")


class WorstSlacks(unittest.TestCase):
    def test_reads_setup_and_hold(self):
        self.assertEqual(flow.worst_slacks(case("flow_timing_a.log")), (12.5, 0.4321))
        self.assertEqual(flow.worst_slacks(case("flow_timing_b.log")), (18.25, -0.0875))

    def test_infinite_slack_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks(case("flow_timing_inf.log"))

    def test_missing_hold_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks(case("flow_timing_no_hold.log"))

    def test_slack_printed_twice_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks(case("flow_timing_a.log") + "worst slack max 3.0\n")


class CountUnclocked(unittest.TestCase):
    def test_reads_the_count(self):
        self.assertEqual(flow.count_unclocked(case("flow_timing_a.log")), 0)
        self.assertEqual(flow.count_unclocked(case("flow_timing_b.log")), 1)

    def test_missing_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_unclocked(case("flow_timing_no_hold.log"))

    def test_count_printed_twice_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_unclocked(case("flow_timing_a.log") * 2)

    def test_garbled_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_unclocked("registers 54, unclocked registers one\n")

    def test_no_registers_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_unclocked("registers 0, unclocked registers 0\n")


class WindowPower(unittest.TestCase):
    def test_reads_the_total(self):
        self.assertEqual(flow.window_power(case("flow_power_clocked.log")), 1.765059e-05)
        self.assertEqual(flow.window_power(case("flow_power_gated.log")), GATED_CELLS_W)

    def test_garbled_total_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.window_power(case("flow_power_garbled.log"))

    def test_missing_total_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.window_power(case("flow_power_no_total.log"))

    def test_report_without_activities_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.window_power(case("flow_power_no_activity.log"))

    def test_total_that_is_not_the_sum_fails(self):
        text = case("flow_power_clocked.log").replace("1.765059e-05 100.0%", "1.765059e-06 100.0%")
        with self.assertRaises(flow.FlowError):
            flow.window_power(text)

    def test_empty_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.window_power("")


class ClockInputCapacitance(unittest.TestCase):
    def test_reads_the_largest_capacitance(self):
        self.assertAlmostEqual(flow.clock_input_capacitance(case("flow_power_clocked.log")), 19.056e-15, places=20)
        self.assertAlmostEqual(flow.clock_input_capacitance(case("flow_power_gated.log")), GATED_CLOCK_F, places=20)

    def test_reads_femtofarads(self):
        text = case("flow_power_clocked.log").replace("capacitance 1pF", "capacitance 1fF")
        self.assertAlmostEqual(flow.clock_input_capacitance(text), 0.019056e-15, places=22)

    def test_single_value_is_read(self):
        text = case("flow_power_clocked.log").replace("0.018062-0.019056", "0.019056")
        self.assertAlmostEqual(flow.clock_input_capacitance(text), 19.056e-15, places=20)

    def test_missing_net_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.clock_input_capacitance(case("flow_power_no_clock_net.log"))

    def test_missing_unit_fails(self):
        text = case("flow_power_clocked.log").replace("capacitance 1pF", "")
        with self.assertRaises(flow.FlowError):
            flow.clock_input_capacitance(text)

    def test_garbled_capacitance_fails(self):
        text = case("flow_power_clocked.log").replace("0.018062-0.019056", "0.018062-0.0x9056")
        with self.assertRaises(flow.FlowError):
            flow.clock_input_capacitance(text)


class FlowFigures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="flow_")
        shutil.copy(os.path.join(CASES, "flow_drc_three.rpt"), os.path.join(self.folder, "final_drc.rpt"))
        shutil.copy(os.path.join(CASES, "flow_checks.log"), os.path.join(self.folder, "checks.log"))
        self.windows("flow_power_gated.log", "flow_power_clocked.log")
        self.busy("flow_power_gated.log")

    def windows(self, reset, transfer):
        shutil.copy(os.path.join(CASES, reset), os.path.join(self.folder, "power_reset.log"))
        shutil.copy(os.path.join(CASES, transfer), os.path.join(self.folder, "power_transfer.log"))

    def busy(self, report):
        shutil.copy(os.path.join(CASES, report), os.path.join(self.folder, "power_busy.log"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def corners(self, slow, fast):
        shutil.copy(os.path.join(CASES, slow), os.path.join(self.folder, "timing_slow.log"))
        shutil.copy(os.path.join(CASES, fast), os.path.join(self.folder, "timing_fast.log"))

    def test_adds_drc_antenna_and_unclocked_violations(self):
        self.corners("flow_timing_a.log", "flow_timing_b.log")
        figures, lines = flow.figures(self.folder, ["slow", "fast"])
        self.assertEqual(figures["violations"], 6)
        self.assertEqual(figures["unclocked_registers"], 1)
        self.assertEqual(len(lines), 5)

    def test_picks_the_worse_idle_window_in_either_order(self):
        # The free-running design: 17.65 uW in its cells and 19.06 fF on its clock input at 4 MHz
        clocked_uw = 17.65059 + 19.056e-3 * 1.8 ** 2 * 4.0
        gated_uw = GATED_CELLS_W * 1e6 + GATED_CLOCK_F * 1e15 * 1e-3 * 1.8 ** 2 * 4.0
        self.corners("flow_timing_a.log", "flow_timing_a.log")
        for reset, transfer in (("flow_power_gated.log", "flow_power_clocked.log"),
                                ("flow_power_clocked.log", "flow_power_gated.log")):
            self.windows(reset, transfer)
            figures, _ = flow.figures(self.folder, ["slow", "fast"])
            self.assertAlmostEqual(figures["idle_power_uw"], clocked_uw, places=6)
            self.assertAlmostEqual(figures["idle_current_ua"], clocked_uw / 1.8, places=6)
        self.windows("flow_power_gated.log", "flow_power_gated.log")
        figures, _ = flow.figures(self.folder, ["slow", "fast"])
        self.assertAlmostEqual(figures["idle_power_uw"], gated_uw, places=6)
        self.assertAlmostEqual(figures["idle_current_ua"], gated_uw / 1.8, places=6)

    def test_missing_idle_window_fails(self):
        self.corners("flow_timing_a.log", "flow_timing_a.log")
        os.remove(os.path.join(self.folder, "power_transfer.log"))
        with self.assertRaises(flow.FlowError):
            flow.figures(self.folder, ["slow", "fast"])

    def test_busy_window_is_read_alone(self):
        # The busy figure comes from its own window, whichever the idle windows hold
        clocked_uw = 17.65059 + 19.056e-3 * 1.8 ** 2 * 4.0
        gated_uw = GATED_CELLS_W * 1e6 + GATED_CLOCK_F * 1e15 * 1e-3 * 1.8 ** 2 * 4.0
        self.corners("flow_timing_a.log", "flow_timing_a.log")
        for idle, busy, idle_uw, busy_uw in (("flow_power_gated.log", "flow_power_clocked.log", gated_uw, clocked_uw),
                                             ("flow_power_clocked.log", "flow_power_gated.log", clocked_uw, gated_uw)):
            self.windows(idle, idle)
            self.busy(busy)
            figures, _ = flow.figures(self.folder, ["slow", "fast"])
            self.assertAlmostEqual(figures["busy_power_uw"], busy_uw, places=6)
            self.assertAlmostEqual(figures["busy_current_ua"], busy_uw / 1.8, places=6)
            self.assertAlmostEqual(figures["idle_power_uw"], idle_uw, places=6)

    def test_missing_busy_window_fails(self):
        self.corners("flow_timing_a.log", "flow_timing_a.log")
        os.remove(os.path.join(self.folder, "power_busy.log"))
        with self.assertRaises(flow.FlowError):
            flow.figures(self.folder, ["slow", "fast"])

    def test_busy_window_without_activities_fails(self):
        self.corners("flow_timing_a.log", "flow_timing_a.log")
        self.busy("flow_power_no_activity.log")
        with self.assertRaises(flow.FlowError):
            flow.figures(self.folder, ["slow", "fast"])

    def test_busy_window_without_clock_net_fails(self):
        self.corners("flow_timing_a.log", "flow_timing_a.log")
        self.busy("flow_power_no_clock_net.log")
        with self.assertRaises(flow.FlowError):
            flow.figures(self.folder, ["slow", "fast"])

    def test_picks_worst_slacks_in_either_order(self):
        for slow, fast in (("flow_timing_a.log", "flow_timing_b.log"), ("flow_timing_b.log", "flow_timing_a.log")):
            for corners in (["slow", "fast"], ["fast", "slow"]):
                self.corners(slow, fast)
                figures, _ = flow.figures(self.folder, corners)
                self.assertEqual(figures["setup_slack_ns"], 12.5)
                self.assertEqual(figures["hold_slack_ns"], -0.0875)

    def test_missing_corner_fails(self):
        self.corners("flow_timing_a.log", "flow_timing_b.log")
        os.remove(os.path.join(self.folder, "timing_fast.log"))
        with self.assertRaises(flow.FlowError):
            flow.figures(self.folder, ["slow", "fast"])

    def test_missing_drc_report_fails(self):
        self.corners("flow_timing_a.log", "flow_timing_b.log")
        os.remove(os.path.join(self.folder, "final_drc.rpt"))
        with self.assertRaises(flow.FlowError):
            flow.figures(self.folder, ["slow", "fast"])

    def test_no_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.figures(self.folder, [])


if __name__ == "__main__":
    unittest.main()
