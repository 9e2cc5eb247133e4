"""Tests of the register interface runner's output reading"""

import importlib.util
import os
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("logic_run", os.path.join(HERE, "..", "benches", "logic", "run.py"))
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def read_case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class ReadFigures(unittest.TestCase):
    def test_reads_a_passing_run(self):
        figures = run.read_figures(read_case("logic_bench_pass.log"), "failures")
        self.assertEqual(figures["failures"], 0)
        self.assertEqual(figures["sda_valid_us"], 2.206)
        self.assertEqual(figures["tpre_us"], 105.0)
        self.assertEqual(figures["output_error_mv"], 4.89)

    def test_reads_a_failing_run(self):
        figures = run.read_figures(read_case("logic_bench_fault.log"), "failures")
        self.assertEqual(figures["failures"], 34)

    def test_progress_and_failure_lines_are_not_figures(self):
        figures = run.read_figures(read_case("logic_bench_fault.log"), "failures")
        self.assertNotIn("logic_bench", figures)
        self.assertEqual(set(figures), {"sda_valid_us", "sda_valid_fast_us", "tpre_us", "output_error_mv",
                                        "powered_down_mv", "checks", "failures"})

    def test_reads_the_reset_count(self):
        text = "logic_reset: reset asserted: sda_oe 0\noutput_bits = 13\nunknown_outputs = 2\n"
        self.assertEqual(run.read_figures(text, "unknown_outputs")["unknown_outputs"], 2)

    def test_missing_figure_fails(self):
        text = read_case("logic_bench_pass.log").replace("failures = 0", "")
        with self.assertRaises(run.LogicError):
            run.read_figures(text, "failures")

    def test_empty_output_fails(self):
        with self.assertRaises(run.LogicError):
            run.read_figures("", "unknown_outputs")

    def test_garbled_value_fails(self):
        with self.assertRaises(run.LogicError):
            run.read_figures("failures = x\n", "failures")

    def test_fraction_fails(self):
        with self.assertRaises(run.LogicError):
            run.read_figures("failures = 0.5\n", "failures")

    def test_negative_count_fails(self):
        with self.assertRaises(run.LogicError):
            run.read_figures("failures = -1\n", "failures")

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(run.LogicError):
            run.read_figures("failures = 0\nfailures = 3\n", "failures")
        with self.assertRaises(run.LogicError):
            run.read_figures("failures = 3\nfailures = 0\n", "failures")


class Runs(unittest.TestCase):
    def test_timing_and_spike_suites_cover_every_clock(self):
        runs = run.BENCHES["bench"]["runs"]
        clocks = {(mhz, phase) for mhz in (3.6, 4.0, 4.4) for phase in (0.0, 0.25, 0.5, 0.75)}
        for suite, rise in (("timing", 300.0), ("spikes", 20.0)):
            found = [(mhz, phase) for name, mhz, phase, fast_rise in runs if name == suite and fast_rise == rise]
            self.assertEqual(sorted(found), sorted(clocks))
        self.assertEqual([name for name, *_ in runs].count("main"), 1)


class CombineFigures(unittest.TestCase):
    def runs(self, *names):
        return [run.read_figures(read_case(name), "failures") for name in names]

    def test_sums_counts_and_picks_worsts(self):
        names = ("logic_bench_main.log", "logic_bench_timing_pass.log", "logic_bench_timing_fail.log")
        for order in (names, names[::-1]):
            combined = run.combine_figures(self.runs(*order), "failures")
            self.assertEqual(combined["failures"], 162)
            self.assertEqual(combined["checks"], 35623 + 20817 + 17683)
            self.assertEqual(combined["stretched_bits"], 952 + 566)
            self.assertEqual(combined["sda_valid_us"], 2.468)
            self.assertEqual(combined["sda_valid_fast_us"], 1.463)
            self.assertEqual(combined["stretched_setup_fast_ns"], 886.2)
            self.assertEqual(combined["stretched_setup_ns"], 397.2)
            self.assertEqual(combined["tpre_us"], 105.0)

    def test_one_run_passes_through(self):
        combined = run.combine_figures(self.runs("logic_bench_timing_fail.log"), "failures")
        self.assertEqual(combined["failures"], 162)
        self.assertNotIn("stretched_setup_ns", combined)

    def test_figure_of_one_run_printed_by_two_fails(self):
        with self.assertRaises(run.LogicError):
            run.combine_figures(self.runs("logic_bench_main.log", "logic_bench_main.log"), "failures")

    def test_run_without_the_count_fails(self):
        runs = self.runs("logic_bench_timing_pass.log")
        runs.append({"checks": 10.0})
        with self.assertRaises(run.LogicError):
            run.combine_figures(runs, "failures")

    def test_no_runs_fail(self):
        with self.assertRaises(run.LogicError):
            run.combine_figures([], "failures")


if __name__ == "__main__":
    unittest.main()
