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


class FlowFigures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="flow_")
        shutil.copy(os.path.join(CASES, "flow_drc_three.rpt"), os.path.join(self.folder, "final_drc.rpt"))
        shutil.copy(os.path.join(CASES, "flow_checks.log"), os.path.join(self.folder, "checks.log"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def corners(self, slow, fast):
        shutil.copy(os.path.join(CASES, slow), os.path.join(self.folder, "timing_slow.log"))
        shutil.copy(os.path.join(CASES, fast), os.path.join(self.folder, "timing_fast.log"))

    def test_adds_drc_and_antenna_violations(self):
        self.corners("flow_timing_a.log", "flow_timing_b.log")
        figures, lines = flow.figures(self.folder, ["slow", "fast"])
        self.assertEqual(figures["violations"], 5)
        self.assertEqual(len(lines), 2)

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
