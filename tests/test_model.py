"""Tests of the model testbench and the channel model"""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import figures  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_run", os.path.join(ROOT, "benches", "model", "run.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

MODEL = os.path.join(ROOT, "model", "jonpzdrv_channel.sv")
CHECK_BENCH = os.path.join(HERE, "cases", "model_check_tb.sv")


def exponential(tau, start, initial, final, stop, step=1e-6):
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    values = [initial if time < start else final + (initial - final) * math.exp(-(time - start) / tau)
              for time in times]
    return times, values


class Readers(unittest.TestCase):
    def test_window_mean_of_a_ramp(self):
        times = [index * 1e-6 for index in range(1001)]
        values = [2.0 * time for time in times]
        self.assertAlmostEqual(bench.window_mean(times, values, 0.2e-3, 0.4e-3), 0.6e-3, places=12)

    def test_window_mean_between_sparse_points(self):
        self.assertAlmostEqual(bench.window_mean([0.0, 1.0], [0.0, 1.0], 0.25, 0.75), 0.5, places=12)
        self.assertAlmostEqual(bench.window_mean([0.0, 1.0, 2.0], [0.0, 2.0, 2.0], 0.5, 1.5), 1.75, places=12)

    def test_window_outside_the_run_fails(self):
        with self.assertRaises(figures.FigureError):
            bench.window_mean([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)

    def test_crossing_of_a_ramp(self):
        times = [0.0, 1.0, 2.0]
        self.assertAlmostEqual(bench.crossing(times, [0.0, 1.0, 2.0], 0.0, 1.5), 1.5)
        self.assertAlmostEqual(bench.crossing(times, [2.0, 1.0, 0.0], 0.0, 0.5), 1.5)

    def test_level_never_reached_fails(self):
        with self.assertRaises(figures.FigureError):
            bench.crossing([0.0, 1.0], [0.0, 1.0], 0.0, 3.0)

    def test_clean_log_passes(self):
        folder = tempfile.mkdtemp(prefix="model_")
        try:
            path = os.path.join(folder, "run.log")
            with open(path, "w") as log:
                log.write("Note: No compatibility mode selected!\nvbg_level = 1.2\n")
            bench.check_log(path)
        finally:
            shutil.rmtree(folder)

    def test_log_with_an_error_fails(self):
        folder = tempfile.mkdtemp(prefix="model_")
        try:
            path = os.path.join(folder, "run.log")
            with open(path, "w") as log:
                log.write("vbg_level = 1.2\nError: measure  t_release  (WHEN) : out of interval\n")
            with self.assertRaises(figures.FigureError):
                bench.check_log(path)
        finally:
            shutil.rmtree(folder)

    def test_missing_log_fails(self):
        with self.assertRaises(figures.FigureError):
            bench.check_log("/nonexistent/model/run.log")


class References(unittest.TestCase):
    VALUES = {"t_enable": 0.2e-3, "t_release": 0.65e-3, "t_clamp": 1.15e-3, "vdda_level": 3.6, "vbg_level": 1.2,
              "vcm_level": 1.25, "vrefl_level": 0.748, "vdac_ff": 1.75, "vdac_00": 1.2501, "hold_max": 0.01}

    def test_known_answer(self):
        result = bench.reference_parameters(dict(self.VALUES))
        self.assertAlmostEqual(result["vcm_vrefl"], 0.502, places=9)
        self.assertAlmostEqual(result["vdac_offset"], 0.1e-3, places=9)
        self.assertAlmostEqual(result["wake_ms"], 0.95, places=9)
        self.assertEqual(result["vbg"], 1.2)

    def test_release_before_enable_fails(self):
        values = dict(self.VALUES, t_release=0.1e-3)
        with self.assertRaises(figures.FigureError):
            bench.reference_parameters(values)

    def test_clamp_before_drivers_fails(self):
        values = dict(self.VALUES, t_clamp=0.6e-3)
        with self.assertRaises(figures.FigureError):
            bench.reference_parameters(values)

    def test_missing_clamp_fails(self):
        values = dict(self.VALUES)
        del values["t_clamp"]
        with self.assertRaises(KeyError):
            bench.reference_parameters(values)

    def test_hold_again_fails(self):
        values = dict(self.VALUES, hold_max=3.0)
        with self.assertRaises(figures.FigureError):
            bench.reference_parameters(values)

    def test_swapped_references_fail(self):
        values = dict(self.VALUES, vcm_level=0.748, vrefl_level=1.25)
        with self.assertRaises(figures.FigureError):
            bench.reference_parameters(values)


class Ladder(unittest.TestCase):
    LSB = 7.8e-9

    def sweep(self):
        codes = [float(code) for code in range(256)]
        currents = [1e-12 + self.LSB * code for code in range(256)]
        return codes, currents

    def test_binary_weights_and_rf(self):
        codes, currents = self.sweep()
        weights, rf = bench.ladder_parameters(codes, currents, -2e-6, 0.5)
        for bit, weight in enumerate(weights):
            self.assertAlmostEqual(weight, self.LSB * 2 ** bit, delta=1e-15)
        self.assertAlmostEqual(rf, 250e3, places=3)

    def test_swapped_bits_fail(self):
        codes, currents = self.sweep()
        currents[1], currents[2] = currents[2], currents[1]
        with self.assertRaises(figures.FigureError):
            bench.ladder_parameters(codes, currents, 2e-6, 0.5)

    def test_short_sweep_fails(self):
        codes, currents = self.sweep()
        with self.assertRaises(figures.FigureError):
            bench.ladder_parameters(codes[:200], currents[:200], 2e-6, 0.5)

    def test_no_rf_current_fails(self):
        codes, currents = self.sweep()
        with self.assertRaises(figures.FigureError):
            bench.ladder_parameters(codes, currents, 0.0, 0.5)


class Drivers(unittest.TestCase):
    VCM = 1.25
    SPAN = 0.502

    def point(self, vdac, gain_p, gain_n, offset_p=0.0, offset_n=0.0):
        return {"vdac": vdac,
                "outp": self.VCM + gain_p * (vdac - self.VCM) + offset_p,
                "outn": self.VCM + self.SPAN - gain_n * (vdac - self.VCM) + offset_n}

    def test_gains_and_offsets_come_back(self):
        low = self.point(1.2501, 2.25, 2.499, 0.004, -0.003)
        high = self.point(1.75, 2.25, 2.499, 0.004, -0.003)
        result = bench.driver_parameters(low, high, self.VCM, self.SPAN)
        self.assertAlmostEqual(result["drvp_gain"], 2.25, places=9)
        self.assertAlmostEqual(result["drvn_gain"], 2.499, places=9)
        self.assertAlmostEqual(result["drvp_offset"], 0.004, places=9)
        self.assertAlmostEqual(result["drvn_offset"], -0.003, places=9)

    def test_swapped_points_fail(self):
        low = self.point(1.2501, 2.5, 2.5)
        high = self.point(1.75, 2.5, 2.5)
        with self.assertRaises(figures.FigureError):
            bench.driver_parameters(high, low, self.VCM, self.SPAN)

    def test_unity_gain_fails(self):
        low = self.point(1.25, 1.0, 2.5)
        high = self.point(1.75, 1.0, 2.5)
        with self.assertRaises(figures.FigureError):
            bench.driver_parameters(low, high, self.VCM, self.SPAN)


class Settling(unittest.TestCase):
    def test_slew_of_a_ramp(self):
        times = [index * 1e-6 for index in range(6001)]
        values = [min(max(0.0, 2e3 * (time - 1e-3)), 2.5) for time in times]
        self.assertAlmostEqual(bench.slew_rate(times, values, 1e-3, 0.0, 2.5), 2e3, delta=1.0)

    def test_slew_of_a_falling_ramp(self):
        times = [index * 1e-6 for index in range(6001)]
        values = [2.5 - min(max(0.0, 4e3 * (time - 1e-3)), 2.5) for time in times]
        self.assertAlmostEqual(bench.slew_rate(times, values, 1e-3, 2.5, 0.0), 4e3, delta=2.0)

    def test_small_step_has_no_slew(self):
        times, values = exponential(0.28e-3, 1e-3, 1.0, 1.01, 3e-3)
        with self.assertRaises(figures.FigureError):
            bench.slew_rate(times, values, 1e-3, 1.0, 1.01)

    def test_settling_of_an_exponential(self):
        # 0.5 LSB of a 2.0 V step is reached after tau ln(2.0 / 4.9 mV), between coarse samples
        times, values = exponential(0.3e-3, 1e-3, 0.0, 2.0, 10e-3, step=50e-6)
        expected = 0.3e-3 * math.log(2.0 / (figures.LSB_V / 2))
        settle = bench.settling_time(times, values, 1e-3, 2.0, figures.LSB_V / 2)
        self.assertAlmostEqual(settle, expected, delta=8e-6)

    def test_settling_from_above(self):
        times, values = exponential(0.2e-3, 1e-3, 3.0, 1.0, 10e-3, step=20e-6)
        expected = 0.2e-3 * math.log(2.0 / 0.01)
        self.assertAlmostEqual(bench.settling_time(times, values, 1e-3, 1.0, 0.01), expected, delta=3e-6)

    def test_settling_counts_the_last_exit(self):
        # The signal passes through the band at 1 ms, leaves it from 2 ms to 3 ms and is back at 3.5 ms
        times = [0.0, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3]
        values = [0.0, 1.0, 1.2, 1.2, 1.0, 1.0]
        self.assertAlmostEqual(bench.settling_time(times, values, 0.0, 1.0, 0.1), 3.5e-3, places=12)

    def test_settled_from_the_start(self):
        self.assertEqual(bench.settling_time([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.5, 1.0, 0.1), 0.0)

    def test_never_settled_fails(self):
        times, values = exponential(0.3e-3, 1e-3, 0.0, 2.0, 2e-3, step=10e-6)
        with self.assertRaises(figures.FigureError):
            bench.settling_time(times, values, 1e-3, 2.0, figures.LSB_V / 2)

    def test_missing_or_unequal_samples_fail(self):
        for times, values in (([], []), ([0.0], [1.0]), ([0.0, 1.0, 2.0], [1.0, 1.0])):
            with self.assertRaises(figures.FigureError):
                bench.settling_time(times, values, 0.0, 1.0, 0.1)

    def test_start_after_the_run_fails(self):
        with self.assertRaises(figures.FigureError):
            bench.settling_time([0.0, 1.0], [0.0, 1.0], 1.0, 1.0, 0.1)

    def test_wakeup_of_an_exponential(self):
        times, values = exponential(0.3e-3, 1e-3, 0.0, 2.0, 10e-3, step=1e-5)
        expected = 0.3e-3 * math.log(2.0 / (figures.LSB_V / 2))
        self.assertAlmostEqual(bench.wakeup_time(times, values, 1e-3, 10e-3, 0.5e-3), expected, delta=2e-6)

    def test_wakeup_ends_at_its_stop(self):
        # A step to another level after stop must not move the wake-up
        times, values = exponential(0.3e-3, 1e-3, 0.0, 2.0, 10e-3, step=1e-5)
        values = [value if time <= 7e-3 else 1.0 for time, value in zip(times, values)]
        expected = 0.3e-3 * math.log(2.0 / (figures.LSB_V / 2))
        self.assertAlmostEqual(bench.wakeup_time(times, values, 1e-3, 7e-3, 0.5e-3), expected, delta=2e-6)

    def test_wakeup_settling_inside_its_window_fails(self):
        # A bump of 0.8 LSB inside the last window leaves the window flat within 1 LSB
        times, values = exponential(0.1e-3, 1e-3, 0.0, 2.0, 10e-3, step=1e-5)
        bump = [0.8 * figures.LSB_V * max(0.0, 1 - abs(time - 3.1e-3) / 0.05e-3) for time in times]
        values = [value + extra for value, extra in zip(values, bump)]
        self.assertGreater(bench.wakeup_time(times, values, 1e-3, 10e-3, 0.5e-3), 2e-3)
        with self.assertRaises(figures.FigureError):
            bench.wakeup_time(times, values, 1e-3, 3.2e-3, 0.5e-3)

    def test_wakeup_without_a_settled_end_fails(self):
        times = [index * 1e-5 for index in range(1001)]
        values = [0.5 * time / 1e-3 for time in times]
        with self.assertRaises(figures.FigureError):
            bench.wakeup_time(times, values, 1e-3, 10e-3, 0.5e-3)


class BridgeFit(unittest.TestCase):
    TOLERANCE = figures.LSB_V / 2

    def test_slewing_then_settling(self):
        # 2.0 V at 2 V/ms: 0.75 ms of slew down to 0.5 V, then 0.25 ms ln(0.5 V / 4.9 mV)
        expected = 0.75e-3 + 0.25e-3 * math.log(0.5 / self.TOLERANCE)
        self.assertAlmostEqual(bench.bridge_settling(2.0, 2e3, 0.25e-3, self.TOLERANCE), expected, places=12)

    def test_settling_without_slew(self):
        expected = 0.25e-3 * math.log(0.1 / self.TOLERANCE)
        self.assertAlmostEqual(bench.bridge_settling(0.1, 2e3, 0.25e-3, self.TOLERANCE), expected, places=12)

    def test_fit_returns_the_time_constant(self):
        for swing, slew, tau in ((1.99, 2e3, 0.24e-3), (1.99, 4.2e3, 0.17e-3), (0.3, 1e3, 0.5e-3)):
            settle = bench.bridge_settling(swing, slew, tau, self.TOLERANCE)
            self.assertAlmostEqual(bench.fitted_time_constant(swing, slew, settle, self.TOLERANCE), tau, delta=1e-9)

    def test_later_settling_needs_a_longer_time_constant(self):
        short = bench.fitted_time_constant(1.99, 2e3, 1.6e-3, self.TOLERANCE)
        long = bench.fitted_time_constant(1.99, 2e3, 1.8e-3, self.TOLERANCE)
        self.assertLess(short, long)

    def test_settling_faster_than_the_slew_fails(self):
        with self.assertRaises(figures.FigureError):
            bench.fitted_time_constant(2.0, 2e3, 0.9e-3, self.TOLERANCE)

    def test_no_step_fails(self):
        with self.assertRaises(figures.FigureError):
            bench.fitted_time_constant(0.001, 2e3, 1e-3, self.TOLERANCE)
        with self.assertRaises(figures.FigureError):
            bench.fitted_time_constant(2.0, 0.0, 1e-3, self.TOLERANCE)

    def wakeup(self, release, slew, tau, swing=1.99, step=2e-6, stop=6e-3):
        """Bridge of the model: clamped until release, then slewing and settling towards swing."""
        times = [index * step for index in range(int(round(stop / step)) + 1)]
        values, level = [], 0.0
        share = 1 - math.exp(-step / tau)
        for time in times:
            if time > release:
                level += max(-slew * step, min(slew * step, (swing - level) * share))
            values.append(level)
        return times, values

    def test_drivers_settling_of_a_model_bridge(self):
        times, diff = self.wakeup(1e-3, 2e3, 0.24e-3)
        found = bench.drivers_settling(times, diff, 1e-3, 5e-3, 0.5e-3)
        self.assertAlmostEqual(found["swing"], 1.99, delta=1e-5)
        self.assertAlmostEqual(found["slew"], 2e3, delta=5.0)
        expected = bench.bridge_settling(1.99, 2e3, 0.24e-3, self.TOLERANCE)
        self.assertAlmostEqual(found["settle"], expected, delta=4e-6)
        tau = bench.fitted_time_constant(found["swing"], found["slew"], found["settle"], self.TOLERANCE)
        self.assertAlmostEqual(tau, 0.24e-3, delta=3e-6)

    def test_drivers_settling_reads_up_to_its_stop(self):
        times, diff = self.wakeup(1e-3, 2e3, 0.24e-3)
        diff = [value if time <= 5e-3 else -0.5 for time, value in zip(times, diff)]
        found = bench.drivers_settling(times, diff, 1e-3, 5e-3, 0.5e-3)
        self.assertAlmostEqual(found["swing"], 1.99, delta=1e-5)

    def test_drivers_settling_inside_the_window_fail(self):
        times, diff = self.wakeup(1e-3, 2e3, 0.24e-3)
        with self.assertRaises(figures.FigureError):
            bench.drivers_settling(times, diff, 1e-3, 2.6e-3, 0.5e-3)

    def test_drivers_that_never_move_fail(self):
        times = [index * 1e-5 for index in range(601)]
        with self.assertRaises(figures.FigureError):
            bench.drivers_settling(times, [0.0] * len(times), 1e-3, 5e-3, 0.5e-3)


class Percent(unittest.TestCase):
    def test_known_answer_in_both_directions(self):
        self.assertAlmostEqual(bench.error_pct(2.2, 2.0), 10.0, places=9)
        self.assertAlmostEqual(bench.error_pct(1.8, 2.0), 10.0, places=9)
        self.assertAlmostEqual(bench.error_pct(2.0, 1.6), 25.0, places=9)

    def test_transistors_are_the_reference(self):
        self.assertNotAlmostEqual(bench.error_pct(1.0, 2.0), bench.error_pct(2.0, 1.0))

    def test_zero_or_missing_reference_fails(self):
        for model, transistors in ((1.0, 0.0), (1.0, -1.0), (float("nan"), 1.0), (1.0, float("inf")),
                                   (None, 1.0), (1.0, "2.0")):
            with self.assertRaises(figures.FigureError):
                bench.error_pct(model, transistors)


class Channel(unittest.TestCase):
    def test_schedule(self):
        schedule = bench.channel_schedule([0, 17, 34], 0.2e-3, 7e-3, 2e-3)
        expected = [(0, 0.2e-3, 7e-3), (17, 7e-3, 9e-3), (34, 9e-3, 11e-3)]
        self.assertEqual([code for code, _, _ in schedule], [0, 17, 34])
        for (_, start, end), (_, start_expected, end_expected) in zip(schedule, expected):
            self.assertAlmostEqual(start, start_expected, places=12)
            self.assertAlmostEqual(end, end_expected, places=12)

    def test_code_sources_step_each_bit(self):
        schedule = bench.channel_schedule([0x00, 0x11], 0.2e-3, 7e-3, 2e-3)
        lines = bench.code_sources(schedule)
        bit0 = next(line for line in lines if line.startswith("vcode0 "))
        bit1 = next(line for line in lines if line.startswith("vcode1 "))
        self.assertIn("0 {vdd_logic*0} 0.007 {vdd_logic*0} 0.00700001 {vdd_logic*1}", bit0)
        self.assertIn("0.00700001 {vdd_logic*0}", bit1)
        self.assertIn("rcode4 drive4 c4 1k", lines)

    def test_schedule_counting_down(self):
        schedule = bench.channel_schedule(bench.CHANNEL_CODES, 0.2e-3, 7e-3, 2e-3)
        self.assertEqual([code for code, _, _ in schedule][:3], [0xFF, 0xEE, 0xDD])
        self.assertEqual(schedule[-1][0], 0x00)
        self.assertEqual(len(schedule), 16)

    def test_replay_sources(self):
        lines = bench.replay_sources([0.0, 1e-3, 1e-3, 2e-3], {"vcm": [0.0, 1.0, 1.1, 1.25], "vdac": [0.5] * 4})
        self.assertEqual(lines[0], "vvcm vcm 0 pwl(")
        self.assertEqual(lines[1], "+ 0 0 0.001 1 0.002 1.25")
        self.assertEqual(lines[2], "+ )")
        self.assertEqual(lines[3], "vvdac vdac 0 pwl(")

    def test_replay_splits_long_sources(self):
        times = [index * 1e-6 for index in range(20)]
        lines = bench.replay_sources(times, {"vdac": [0.01 * index ** 2 for index in range(20)]})
        self.assertEqual(len(lines), 5)
        self.assertEqual(len(lines[1].split()), 17)
        self.assertEqual(lines[3], "+ 1.6e-05 2.56 1.7e-05 2.89 1.8e-05 3.24 1.9e-05 3.61")

    def test_thinning_keeps_the_corners(self):
        times = [index * 1e-6 for index in range(11)]
        self.assertEqual(bench.thinned(times, [2.0 * index for index in range(11)], 1e-6), [0, 10])
        self.assertEqual(bench.thinned(times, [float(min(index, 4)) for index in range(11)], 1e-6), [0, 4, 10])
        self.assertEqual(bench.thinned(times, [float(max(index, 6)) for index in range(11)], 1e-6), [0, 6, 10])

    def test_thinning_within_the_tolerance(self):
        times = [index * 1e-6 for index in range(11)]
        ripple = [1.0 + (1e-5 if index % 2 else -1e-5) for index in range(11)]
        self.assertEqual(bench.thinned(times, ripple, 3e-5), [0, 10])
        self.assertEqual(len(bench.thinned(times, ripple, 1e-6)), 11)

    def test_thinning_drops_repeated_times(self):
        self.assertEqual(bench.thinned([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 5.0, 2.0], 1e-6), [0, 3])

    def test_replay_of_one_point_fails(self):
        with self.assertRaises(figures.FigureError):
            bench.replay_sources([0.0], {"vdac": [1.0]})

    def staircase(self, levels, step=1e-6):
        schedule = bench.channel_schedule(sorted(levels), 0.2e-3, 7e-3, 2e-3)
        times = [index * step for index in range(int(round(schedule[-1][2] / step)) + 1)]
        values = []
        for time in times:
            code = next((code for code, start, end in schedule if time <= end), schedule[-1][0])
            values.append(levels[code])
        return schedule, times, values

    def test_settled_levels(self):
        levels = {0: -0.5, 17: -0.3333, 34: -0.1667}
        schedule, times, values = self.staircase(levels)
        result = bench.settled_levels(times, values, schedule, 0.1e-3, 0.5e-3)
        for code, level in levels.items():
            self.assertAlmostEqual(result[code], level, places=9)

    def test_unsettled_code_fails(self):
        levels = {0: -0.5, 17: -0.3333}
        schedule, times, values = self.staircase(levels)
        values = [value + (20.0 * (time - 7e-3) if time > 7e-3 else 0.0) for time, value in zip(times, values)]
        with self.assertRaises(figures.FigureError):
            bench.settled_levels(times, values, schedule, 0.1e-3, 0.5e-3)

    def test_agreement_picks_the_worst_code_in_either_order(self):
        transistors = {0: -0.5, 17: -0.3333, 255: 2.0}
        model = {0: -0.5003, 17: -0.3333, 255: 2.002, 34: 9.0}
        worst, code = bench.agreement_mv(model, transistors)
        self.assertAlmostEqual(worst, 2.0, places=6)
        self.assertEqual(code, 255)
        model = {0: -0.4970, 17: -0.3333, 255: 1.9998}
        worst, code = bench.agreement_mv(model, transistors)
        self.assertAlmostEqual(worst, 3.0, places=6)
        self.assertEqual(code, 0)

    def test_agreement_keeps_millivolts(self):
        self.assertAlmostEqual(bench.agreement_mv({5: 1.0}, {5: 1.005})[0], 5.0, places=6)

    def test_code_missing_from_the_model_fails(self):
        with self.assertRaises(figures.FigureError):
            bench.agreement_mv({0: -0.5}, {0: -0.5, 255: 2.0})

    def test_no_transistor_codes_fail(self):
        with self.assertRaises(figures.FigureError):
            bench.agreement_mv({0: -0.5}, {})

    def test_parameter_file_refuses_nan(self):
        folder = tempfile.mkdtemp(prefix="model_")
        try:
            with self.assertRaises(figures.FigureError):
                bench.write_parameters(os.path.join(folder, "model.params"), {"vbg": float("nan")})
        finally:
            shutil.rmtree(folder)


# Model in Icarus

IDEAL = {"vbg": 1.2, "vcm": 1.25, "vcm_vrefl": 0.502, "ladder_rf": 250e3, "vdac_offset": 0.0,
         "drvp_gain": 2.5, "drvp_offset": 0.0, "drvn_gain": 2.5, "drvn_offset": 0.0,
         "slew_1n_v_per_ms": 2.0, "slew_10n_v_per_ms": 2.0, "tau_1n_ms": 0.28, "tau_10n_ms": 0.28,
         "wake_ms": 1.0}
for _bit in range(8):
    IDEAL[f"ladder_i{_bit}"] = 0.502 / 256 / 250e3 * 2 ** _bit


def ideal_diff(code, parameters):
    dac = parameters["ladder_rf"] * sum(parameters[f"ladder_i{bit}"] for bit in range(8) if code >> bit & 1)
    outp = parameters["drvp_gain"] * dac + parameters["drvp_offset"]
    outn = parameters["vcm_vrefl"] - parameters["drvn_gain"] * dac + parameters["drvn_offset"]
    return outp - outn


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="model_")
        cls.compiled = os.path.join(cls.folder, "check.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.compiled, MODEL, CHECK_BENCH], check=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def run_model(self, text, options=()):
        path = os.path.join(self.folder, "model.params")
        with open(path, "w") as handle:
            handle.write(text)
        return subprocess.run(["vvp", "-n", self.compiled, f"+model_params={path}", *options],
                              capture_output=True, text=True)

    def values(self, parameters, options=()):
        text = "# ideal channel\n\n" + "".join(f"{name} = {value!r}\n" for name, value in parameters.items())
        result = self.run_model(text, options)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
        return {name: float(value) for name, value in found.items()}

    def test_settled_transfer_follows_the_equations(self):
        values = self.values(IDEAL)
        for code, name in ((0x00, "diff_00"), (0x80, "diff_80"), (0xFF, "diff_ff")):
            self.assertAlmostEqual(values[name], ideal_diff(code, IDEAL), delta=1e-6)
        self.assertAlmostEqual(values["diff_ff"] - values["diff_00"], 5 * 0.502 * 255 / 256, delta=1e-6)

    def test_driver_gain_and_offset_reach_the_output(self):
        parameters = dict(IDEAL, drvp_gain=2.25, drvn_offset=0.01)
        values = self.values(parameters)
        self.assertAlmostEqual(values["diff_ff"], ideal_diff(0xFF, parameters), delta=1e-6)
        self.assertAlmostEqual(values["diff_00"], -0.502 - 0.01, delta=1e-6)

    def test_slew_limits_a_full_scale_step(self):
        values = self.values(IDEAL)
        self.assertAlmostEqual(values["diff_ff"] - values["slew_drop"], 1.0, delta=0.01)

    def test_slew_follows_the_piezo(self):
        # 1/slew runs linearly in the load from 1/4 ms/V at 1 nF to 1/2 ms/V at 10 nF
        parameters = dict(IDEAL, slew_1n_v_per_ms=4.0, slew_10n_v_per_ms=2.0, tau_1n_ms=0.02, tau_10n_ms=0.02)
        for options, load, slew in (((), None, 2.0), (("+piezo_nf=1",), None, 4.0),
                                    (("+piezo_nf=5.5",), None, 1 / 0.375), ((), 1.0, 4.0),
                                    (("+piezo_nf=10",), 1.0, 2.0)):
            with self.subTest(options=options, load=load):
                chosen = dict(parameters, piezo_nf=load) if load else parameters
                values = self.values(chosen, options)
                self.assertAlmostEqual(values["diff_ff"] - values["slew_drop"], 0.5 * slew, delta=0.01)

    def test_time_constant_follows_the_piezo(self):
        # A full-scale step that no slew limits falls by 1 - exp(-0.5 ms / tau)
        parameters = dict(IDEAL, slew_1n_v_per_ms=1e3, slew_10n_v_per_ms=1e3, tau_1n_ms=0.1, tau_10n_ms=1.0)
        for options, tau in (((), 1.0), (("+piezo_nf=1",), 0.1), (("+piezo_nf=4",), 0.4)):
            with self.subTest(options=options):
                values = self.values(parameters, options)
                span = values["diff_ff"] - values["diff_00"]
                expected = span * (1 - math.exp(-0.5 / tau))
                self.assertAlmostEqual(values["diff_ff"] - values["slew_drop"], expected, delta=0.01 * span)

    def test_load_without_slew_is_fatal(self):
        # 1/slew reaches zero at 0 nF on this line, so a smaller load has no slew
        parameters = dict(IDEAL, slew_1n_v_per_ms=2.0, slew_10n_v_per_ms=1.0)
        text = "".join(f"{name} = {value!r}\n" for name, value in parameters.items())
        self.assertEqual(self.run_model(text, ("+piezo_nf=2",)).returncode, 0)
        self.assertNotEqual(self.run_model(text, ("+piezo_nf=-1",)).returncode, 0)
        self.assertNotEqual(self.run_model(text + "piezo_nf = 0\n").returncode, 0)
        self.assertNotEqual(self.run_model(text + "piezo_nf = 1n\n").returncode, 0)
        self.assertNotEqual(self.run_model(text, ("+piezo_nf=small",)).returncode, 0)

    def test_hold_and_power_down(self):
        values = self.values(IDEAL)
        self.assertEqual(values["pd_outp"], 0.0)
        self.assertEqual(values["held_diff"], 0.0)
        self.assertEqual(values["held_outp"], 0.0)
        self.assertAlmostEqual(values["common_00"], 1.25 + 0.502 / 2, delta=1e-6)
        self.assertAlmostEqual(values["pd_diff"], 0.0, delta=1e-6)
        self.assertAlmostEqual(values["pd_common"], 0.0, delta=1e-3)

    def test_supplies(self):
        values = self.values(IDEAL)
        self.assertAlmostEqual(values["nologic_outp"], 0.0, delta=1e-6)
        self.assertAlmostEqual(values["nologic_outn"], 0.0, delta=1e-6)
        self.assertGreater(values["enabled_outp"], 2.0)
        self.assertAlmostEqual(values["lowvdda_outp"], 0.0, delta=1e-3)
        self.assertAlmostEqual(values["lowvdda_outn"], 0.0, delta=1e-3)

    def test_atest_selects_and_holds(self):
        values = self.values(IDEAL)
        self.assertAlmostEqual(values["atest_vbg"], 1.2, delta=1e-6)
        self.assertAlmostEqual(values["atest_vrefl"], 1.25 - 0.502, delta=1e-6)
        self.assertAlmostEqual(values["atest_held"], 1.25 - 0.502, delta=1e-6)

    def test_defaults_are_the_typical_corner(self):
        # The model testbench read code FF at 1.9933 V and code 00 at -0.5059 V at the typical corner
        result = subprocess.run(["vvp", "-n", self.compiled], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
        self.assertAlmostEqual(found["diff_ff"], 1.9933, delta=0.5e-3)
        self.assertAlmostEqual(found["diff_00"], -0.5059, delta=0.5e-3)

    def test_unknown_name_is_fatal(self):
        self.assertNotEqual(self.run_model("vbg = 1.2\nvbandgap = 1.2\n").returncode, 0)

    def test_garbled_value_is_fatal(self):
        self.assertNotEqual(self.run_model("vbg = 1.2x\n").returncode, 0)

    def test_line_without_equals_is_fatal(self):
        self.assertNotEqual(self.run_model("vbg 1.2\n").returncode, 0)

    def test_missing_value_is_fatal(self):
        self.assertNotEqual(self.run_model("vbg =\n").returncode, 0)

    def test_missing_file_is_fatal(self):
        result = subprocess.run(["vvp", "-n", self.compiled, "+model_params=/nonexistent/model.params"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
