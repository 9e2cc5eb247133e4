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
SPEC = importlib.util.spec_from_file_location("model_dynamics", os.path.join(ROOT, "benches", "model", "dynamics.py"))
dynamics = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dynamics)

MODEL = os.path.join(ROOT, "model", "jonpzdrv_channel.sv")
CHECK_BENCH = os.path.join(HERE, "cases", "model_check_tb.sv")
DYNAMICS_BENCH = os.path.join(ROOT, "benches", "model", "dynamics_tb.sv")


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
              "vcm_level": 1.25, "vrefl_level": 0.748, "vdac_00": 1.2501, "hold_max": 0.01}

    def test_known_answer(self):
        result = bench.reference_parameters(dict(self.VALUES))
        self.assertAlmostEqual(result["vcm_vrefl"], 0.502, places=9)
        self.assertAlmostEqual(result["vdac_offset"], 0.1e-3, places=9)
        self.assertEqual(result["vbg"], 1.2)

    def test_hold_timing(self):
        release, delay = bench.hold_timing(dict(self.VALUES))
        self.assertAlmostEqual(release, 0.45, places=9)
        self.assertAlmostEqual(delay, 0.5, places=9)

    def test_release_before_enable_fails(self):
        values = dict(self.VALUES, t_release=0.1e-3)
        with self.assertRaises(figures.FigureError):
            bench.hold_timing(values)

    def test_clamp_before_drivers_fails(self):
        values = dict(self.VALUES, t_clamp=0.6e-3)
        with self.assertRaises(figures.FigureError):
            bench.hold_timing(values)

    def test_missing_clamp_fails(self):
        values = dict(self.VALUES)
        del values["t_clamp"]
        with self.assertRaises(KeyError):
            bench.hold_timing(values)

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


class Sources(unittest.TestCase):
    def test_switches_step_with_the_code(self):
        lines = bench.switch_sources([(0.0, 0xFF), (7e-3, 0x00)])
        b7 = next(line for line in lines if line.startswith("vb7 "))
        bn7 = next(line for line in lines if line.startswith("vbn7 "))
        self.assertIn("pwl(0 {vdd*1} 0.007 {vdd*1} 0.00700001 {vdd*0})", b7)
        self.assertIn("pwl(0 {vdd*0} 0.007 {vdd*0} 0.00700001 {vdd*1})", bn7)
        self.assertIn("rb0 drive_b0 b0 1k", lines)
        self.assertEqual(len(lines), 32)

    def test_ties_follow_the_bits(self):
        lines = bench.switch_ties(0x81)
        for line in ("rb7 vdda b7 1k", "rbn7 0 bn7 1k", "rb6 0 b6 1k", "rbn6 vdda bn6 1k", "rb0 vdda b0 1k"):
            self.assertIn(line, lines)
        self.assertEqual(len(lines), 16)

    def test_supply_with_and_without_the_dip(self):
        self.assertEqual(dynamics.vdda_source(False), "vdda vdda 0 {vdd}")
        dip = dynamics.vdda_source(True)
        self.assertIn("0.006 {vdd} 0.00601 1.5 0.00606 1.5 0.00607 {vdd}", dip)

    def test_runner_refuses_a_run_that_never_comes(self):
        runner = dynamics.Runner(tempfile.gettempdir())
        runner.add("drivers_ff_10n", ["references_ff"], lambda: None, lambda log: None)
        with self.assertRaises(figures.FigureError):
            runner.run()


def dip_supply(step=1e-6, stop=3e-3, start=1e-3, level=3.6, low=1.5):
    """VDDA with a dip to low at start, 10 us edges and 50 us at the bottom."""
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    points = [(0.0, level), (start, level), (start + 10e-6, low), (start + 60e-6, low), (start + 70e-6, level),
              (stop, level)]
    return times, [bench.sample([time for time, _ in points], [value for _, value in points], time)
                   for time in times]


class SupplyEvents(unittest.TestCase):
    def test_dip_known_answer(self):
        times, vdda = dip_supply()
        bottom, back, rise = dynamics.supply_event(times, vdda, 0.5e-3, 3.6, 0.99)
        self.assertAlmostEqual(bottom, 1.010e-3, delta=1e-9)
        self.assertAlmostEqual(back, 1.060e-3 + 10e-6 * (0.99 * 3.6 - 1.5) / 2.1, delta=2e-9)
        self.assertAlmostEqual(rise, 1.060e-3 + 10e-6 * (2.8 - 1.5) / 2.1, delta=2e-9)

    def test_supply_that_stays_up_fails(self):
        times, vdda = dip_supply(low=3.0)
        with self.assertRaises(figures.FigureError):
            dynamics.supply_event(times, vdda, 0.5e-3, 3.6, 0.99)

    def test_start_after_the_run_fails(self):
        times, vdda = dip_supply()
        with self.assertRaises(figures.FigureError):
            dynamics.supply_event(times, vdda, 5e-3, 3.6, 0.99)

    def test_hold_edges(self):
        times = [index * 1e-6 for index in range(3001)]
        hold = [3.6 if time < 1.2e-3 else 0.0 for time in times]
        clamp = [3.6 if time < 2.5e-3 else 0.0 for time in times]
        release, opening = dynamics.hold_edges(times, hold, clamp, 1.1e-3, 3.6)
        self.assertAlmostEqual(release, 1.2e-3, delta=1.1e-6)
        self.assertAlmostEqual(opening, 2.5e-3, delta=1.1e-6)

    def test_hold_not_asserted_fails(self):
        times = [index * 1e-6 for index in range(3001)]
        hold = [0.0 for _ in times]
        with self.assertRaises(figures.FigureError):
            dynamics.hold_edges(times, hold, [3.6 for _ in times], 1.1e-3, 3.6)

    def test_clamp_opening_before_the_release_fails(self):
        times = [index * 1e-6 for index in range(3001)]
        hold = [3.6 if time < 2.5e-3 else 0.0 for time in times]
        clamp = [3.6 if time < 1.2e-3 else 0.0 for time in times]
        with self.assertRaises(figures.FigureError):
            dynamics.hold_edges(times, hold, clamp, 1.1e-3, 3.6)

    def test_clamp_time_constant(self):
        for settled, tau in ((2.0, 1e-6), (-0.5, 3e-6)):
            times, values = exponential(tau, 1e-3, settled, 0.0, 1.1e-3, step=0.02e-6)
            with self.subTest(settled=settled):
                self.assertAlmostEqual(dynamics.clamp_time_constant(times, values, 0.9e-3, settled), tau,
                                       delta=0.01 * tau)

    def test_clamp_on_a_small_output_fails(self):
        times, values = exponential(1e-6, 1e-3, 0.01, 0.0, 1.1e-3, step=0.02e-6)
        with self.assertRaises(figures.FigureError):
            dynamics.clamp_time_constant(times, values, 0.9e-3, 0.01)

    def test_recovery_known_answer(self):
        times, vdda = dip_supply(stop=8e-3)
        back = 1.060e-3 + 10e-6 * (0.99 * 3.6 - 1.5) / 2.1
        diff = [1.0 if time < 1.0e-3 else (0.0 if time < back + 1e-3 else
                                           1.0 - math.exp(-(time - back - 1e-3) / 0.3e-3)) for time in times]
        expected = 1e-3 + 0.3e-3 * math.log(1.0 / (figures.LSB_V / 2))
        self.assertAlmostEqual(dynamics.recovery_time(times, diff, vdda, 0.5e-3, 8e-3, 0.5e-3), expected, delta=2e-6)

    def test_recovery_inside_its_window_fails(self):
        times, vdda = dip_supply(stop=5e-3)
        diff = [1.0 if time < 1.0e-3 or time > 4.7e-3 else 0.0 for time in times]
        with self.assertRaises(figures.FigureError):
            dynamics.recovery_time(times, diff, vdda, 0.5e-3, 5e-3, 0.5e-3)


class Responses(unittest.TestCase):
    TOLERANCE = figures.LSB_V / 2

    def test_opening_response(self):
        # Clamped at 10 mV, then an exponential of 0.1 ms to 0.51 V
        times, values = exponential(0.1e-3, 1e-3, 0.01, 0.51, 3e-3)
        response, final = dynamics.opening_response(times, values, 1e-3, 3e-3, 0.5e-3, 1e-6)
        self.assertAlmostEqual(final, 0.51, delta=1e-6)
        self.assertAlmostEqual(response[0], 0.01, delta=1e-9)
        self.assertAlmostEqual(response[100], 0.01 + 0.5 * (1 - math.exp(-1)), delta=1e-6)
        self.assertEqual(len(response), 2001)

    def test_opening_outside_the_run_fails(self):
        times, values = exponential(0.1e-3, 1e-3, 0.01, 0.51, 3e-3)
        for opening in (0.0, 2.6e-3):
            with self.subTest(opening=opening):
                with self.assertRaises(figures.FigureError):
                    dynamics.opening_response(times, values, opening, 3e-3, 0.5e-3, 1e-6)

    def test_opening_settling_inside_its_window_fails(self):
        times, values = exponential(0.4e-3, 1e-3, 0.0, 0.5, 3e-3)
        with self.assertRaises(figures.FigureError):
            dynamics.opening_response(times, values, 1e-3, 3e-3, 0.5e-3, 1e-6)

    def test_features_of_an_exponential(self):
        _, values = exponential(0.2e-3, 0.0, 0.0, -0.5, 3e-3)
        settle, overshoot = dynamics.response_features(values, -0.5, 1e-6)
        self.assertAlmostEqual(settle, 0.2e-3 * math.log(0.5 / self.TOLERANCE), delta=2e-6)
        self.assertEqual(overshoot, 0.0)

    def test_overshoot_in_either_direction(self):
        step = 1e-6
        for swing in (0.3, -0.3):
            direction = 1 if swing > 0 else -1
            # A ramp to swing at 0.1 ms, then a bump of 20 mV peaking 0.1 ms later
            shares = [max(0.0, index * step - 0.1e-3) / 0.1e-3 for index in range(2001)]
            values = [swing * min(1.0, index * step / 0.1e-3) + direction * 0.02 * share * math.exp(1 - share)
                      for index, share in enumerate(shares)]
            with self.subTest(swing=swing):
                settle, overshoot = dynamics.response_features(values, swing, step)
                self.assertAlmostEqual(overshoot, 0.02, delta=1e-4)
                self.assertGreater(settle, 0.2e-3)

    def test_response_that_never_settles_fails(self):
        with self.assertRaises(figures.FigureError):
            dynamics.response_features([index * 1e-3 for index in range(100)], 1.0, 1e-6)
        with self.assertRaises(figures.FigureError):
            dynamics.response_features([0.0], 1.0, 1e-6)

    def test_wakeup_figures(self):
        # Enable at 1 ms, a ramp to 2.05 V at 1.5 ms, then a decay of 0.2 ms to 2.0 V
        times = [index * 2e-6 for index in range(3001)]
        values = [0.0 if time < 1e-3 else (2.05 * (time - 1e-3) / 0.5e-3 if time < 1.5e-3 else
                                           2.0 + 0.05 * math.exp(-(time - 1.5e-3) / 0.2e-3)) for time in times]
        settle, overshoot = dynamics.wakeup_figures(times, values, 1e-3, 6e-3, 0.5e-3)
        self.assertAlmostEqual(settle, 0.5e-3 + 0.2e-3 * math.log(0.05 / self.TOLERANCE), delta=3e-6)
        self.assertAlmostEqual(overshoot, 0.05, delta=1e-4)

    def test_worst_case_in_either_order(self):
        self.assertEqual(dynamics.worst_case({(0, 1): 2.0, (64, 10): 5.0, (255, 1): 1.0}), (5.0, (64, 10)))
        self.assertEqual(dynamics.worst_case({(64, 10): 1.0, (0, 1): 3.0}), (3.0, (0, 1)))
        with self.assertRaises(figures.FigureError):
            dynamics.worst_case({})


class BridgeModel(unittest.TestCase):
    def test_first_order_without_slew_or_lag(self):
        values = dynamics.bridge_response(0.5, 0.0, 1e-12, 0.1e-3, 1e6, 1e-3)
        self.assertAlmostEqual(values[100], 0.5 * (1 - math.exp(-1)), delta=0.002)
        self.assertAlmostEqual(values[-1], 0.5 * (1 - math.exp(-10)), delta=0.002)

    def test_slew_limits_a_large_step(self):
        values = dynamics.bridge_response(2.0, 0.0, 1e-12, 1e-6, 2e3, 1e-3)
        self.assertAlmostEqual(values[500], 1.0, delta=0.005)

    def test_dump_moves_toward_the_target(self):
        for swing in (0.5, -0.5):
            values = dynamics.bridge_response(swing, 1e4, 1.0, 1.0, 1e6, 0.1e-3)
            with self.subTest(swing=swing):
                self.assertAlmostEqual(values[20], math.copysign(0.2, swing), delta=1e-3)

    def test_rate_lags_the_demand(self):
        # From rest, the rate reaches the slew with the lag: slew (t - lag (1 - exp(-t / lag)))
        values = dynamics.bridge_response(2.0, 0.0, 50e-6, 1e-6, 2e3, 0.3e-3)
        expected = 2e3 * (100e-6 - 50e-6 * (1 - math.exp(-2)))
        self.assertAlmostEqual(values[100], expected, delta=0.01 * expected)

    def test_nelder_mead_finds_a_known_minimum(self):
        found = dynamics.nelder_mead(lambda point: (point[0] - 1) ** 2 + 10 * (point[1] + 2) ** 2, [0.0, 0.0],
                                     [0.5, 0.5], 200)
        self.assertAlmostEqual(found[0], 1.0, delta=1e-4)
        self.assertAlmostEqual(found[1], -2.0, delta=1e-4)

    def test_solve_in_either_direction(self):
        self.assertAlmostEqual(dynamics.solve(lambda value: value ** 2, 4.0, 0.1, 10.0), 2.0, delta=1e-6)
        self.assertAlmostEqual(dynamics.solve(lambda value: 1 / value, 0.5, 0.1, 10.0), 2.0, delta=1e-6)
        self.assertIsNone(dynamics.solve(lambda value: value, 20.0, 0.1, 10.0))

    def test_fit_returns_known_bridges(self):
        # Code 40 into 1 nF without overshoot, code 00 into 10 nF with one after its slew, and code FF
        # into 10 nF with one at the end of a full-scale slew
        for swing, rate, lag, tau, slew, duration in ((0.12, 6.5e3, 12e-6, 0.27e-3, 3.0e3, 1.5e-3),
                                                      (-0.5, 1.9e3, 143e-6, 0.29e-3, 1.9e3, 2.5e-3),
                                                      (2.0, 2.1e3, 96e-6, 0.22e-3, 2.05e3, 3.0e-3)):
            values = dynamics.bridge_response(swing, rate, lag, tau, slew, duration)
            settle, overshoot = dynamics.response_features(values, swing, dynamics.FIT_STEP)
            with self.subTest(swing=swing):
                fit = dynamics.fitted_bridge(values, swing, slew)
                self.assertAlmostEqual(fit["settle"], settle, delta=1e-9)
                self.assertAlmostEqual(fit["overshoot"], overshoot, delta=1e-9)
                self.assertAlmostEqual(fit["tau"], tau, delta=0.2 * tau)
                self.assertAlmostEqual(fit["rate"], rate, delta=0.3 * rate)
                self.assertLess(fit["rms"], 2e-3)
                if lag > 50e-6:
                    self.assertGreater(overshoot, 0.015)

    def test_fit_without_a_step_fails(self):
        with self.assertRaises(figures.FigureError):
            dynamics.fitted_bridge([0.0, 0.001, 0.002, 0.002, 0.002], 0.002, 2e3)

    def test_fit_of_a_response_that_never_settles_fails(self):
        with self.assertRaises(figures.FigureError):
            dynamics.fitted_bridge([index * 1e-4 for index in range(1000)], 1.0, 2e3)


# Model in Icarus

ANCHORS = ("00", "40", "ff")


def anchored(**values):
    """The same value at every anchor code for each name given as name=value, with the code put in
    after the name's first word: tau_1n_ms=0.2 gives tau_00_1n_ms, tau_40_1n_ms and tau_ff_1n_ms."""
    found = {}
    for name, value in values.items():
        first, rest = name.split("_", 1)
        found.update({f"{first}_{code}_{rest}": value for code in ANCHORS})
    return found


# The ideal channel settles with no dump and a lag of 0.01 us, so a step slews and then settles
# with tau alone
IDEAL = {"vbg": 1.2, "vcm": 1.25, "vcm_vrefl": 0.502, "ladder_rf": 250e3, "vdac_offset": 0.0,
         "drvp_gain": 2.5, "drvp_offset": 0.0, "drvn_gain": 2.5, "drvn_offset": 0.0,
         "slew_1n_v_per_ms": 2.0, "slew_10n_v_per_ms": 2.0, "clamp_delay_ms": 0.5, "supply_release_ms": 0.1,
         "clamp_ohm": 100.0,
         **anchored(release_ms=0.3, tau_1n_ms=0.28, tau_10n_ms=0.28, lag_1n_us=0.01, lag_10n_us=0.01,
                    dump_1n_ua=0.0, dump_10n_ua=0.0)}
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
        parameters = dict(IDEAL, slew_1n_v_per_ms=4.0, slew_10n_v_per_ms=2.0,
                          **anchored(tau_1n_ms=0.02, tau_10n_ms=0.02))
        for options, load, slew in (((), None, 2.0), (("+piezo_nf=1",), None, 4.0),
                                    (("+piezo_nf=5.5",), None, 1 / 0.375), ((), 1.0, 4.0),
                                    (("+piezo_nf=10",), 1.0, 2.0)):
            with self.subTest(options=options, load=load):
                chosen = dict(parameters, piezo_nf=load) if load else parameters
                values = self.values(chosen, options)
                self.assertAlmostEqual(values["diff_ff"] - values["slew_drop"], 0.5 * slew, delta=0.01)

    def test_time_constant_follows_the_piezo(self):
        # A full-scale step that no slew limits falls by 1 - exp(-0.5 ms / tau)
        parameters = dict(IDEAL, slew_1n_v_per_ms=1e3, slew_10n_v_per_ms=1e3,
                          **anchored(tau_1n_ms=0.1, tau_10n_ms=1.0))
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
        # Released 0.3 ms after the enable edge and still clamped 0.2 ms later, the shorted pair moves
        # from VCM toward the higher driver's level, OUTN's at code 00, with tau
        self.assertEqual(values["pd_outp"], 0.0)
        self.assertEqual(values["held_diff"], 0.0)
        self.assertEqual(values["held_outp"], values["held_outn"])
        self.assertAlmostEqual(values["held_outp"], 1.25 + 0.502 * (1 - math.exp(-0.2 / 0.28)), delta=0.02)
        self.assertAlmostEqual(values["common_00"], 1.25 + 0.502 / 2, delta=1e-6)
        self.assertAlmostEqual(values["pd_diff"], 0.0, delta=1e-6)
        self.assertAlmostEqual(values["pd_common"], 0.0, delta=1e-3)

    def test_supplies(self):
        values = self.values(IDEAL)
        self.assertAlmostEqual(values["nologic_outp"], 0.0, delta=1e-6)
        self.assertAlmostEqual(values["nologic_outn"], 0.0, delta=1e-6)
        self.assertGreater(values["enabled_outp"], 2.0)
        self.assertAlmostEqual(values["lowvdda_outp"], 1.25, delta=1e-3)
        self.assertAlmostEqual(values["lowvdda_outn"], 1.25, delta=1e-3)
        self.assertAlmostEqual(values["nosupply_outp"], 0.0, delta=1e-3)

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



class ModelDynamics(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="model_")
        cls.compiled = os.path.join(cls.folder, "dynamics.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.compiled, MODEL, DYNAMICS_BENCH], check=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def run_case(self, parameters, code, load, end_ms, vdda=3.6, dip=None):
        """Run the dynamics testbench with the parameters; returns its output and its waveform."""
        path = os.path.join(self.folder, "model.params")
        with open(path, "w") as handle:
            handle.write("".join(f"{name} = {value!r}\n" for name, value in parameters.items()))
        out = os.path.join(self.folder, "case.dat")
        options = [f"+model_params={path}", f"+piezo_nf={load}", f"+vdda={vdda}", "+vdd_logic=1.8", f"+code={code}",
                   "+enable_ms=0.2", f"+end_ms={end_ms}", f"+out={out}"]
        if dip:
            options += [f"+dip_ms={dip[0]}", f"+dip_low={dip[1]}", "+dip_edge_us=10", "+dip_width_us=50"]
        result = subprocess.run(["vvp", "-n", self.compiled, *options], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        times, diff, supply = figures.read_table(out, 3)
        return result.stdout + result.stderr, times, diff, supply

    def opening(self, times, diff):
        return next(time for time, value in zip(times, diff) if abs(value) > 1e-3)

    def test_release_follows_the_code(self):
        # 0.3, 0.5 and 0.9 ms at the anchors; code 80 lies 0.335 of the way from 40 to FF
        parameters = dict(IDEAL, release_00_ms=0.3, release_40_ms=0.5, release_ff_ms=0.9, clamp_delay_ms=1.0)
        for code, expected in ((0x00, 1.5e-3), (0x40, 1.7e-3), (0x80, 1.834e-3), (0xFF, 2.1e-3)):
            with self.subTest(code=code):
                _, times, diff, _ = self.run_case(parameters, code, 10, 3.0)
                self.assertAlmostEqual(self.opening(times, diff), expected, delta=6e-6)

    def test_dump_follows_the_piezo_and_the_target(self):
        # 10 uA that no loop takes back moves 1 nF by 0.2 V in 20 us and 10 nF by 20 mV
        parameters = dict(IDEAL, **anchored(dump_1n_ua=10.0, dump_10n_ua=10.0, lag_1n_us=1e6, lag_10n_us=1e6,
                                            tau_1n_ms=1e3, tau_10n_ms=1e3))
        for code, load, expected in ((0x40, 1, 0.2), (0x40, 10, 0.02), (0x00, 1, -0.2)):
            with self.subTest(code=code, load=load):
                _, times, diff, _ = self.run_case(parameters, code, load, 2.0)
                start = self.opening(times, diff) + 10e-6
                moved = figures.sample(times, diff, start + 20e-6) - figures.sample(times, diff, start)
                self.assertAlmostEqual(moved, expected, delta=0.02 * abs(expected))

    def test_dip_holds_and_releases_after_the_supply_returns(self):
        # VDDA passes 2.8 V on its way back at 6.0662 ms; the drivers follow 0.1 ms later and the clamp
        # 1.0 ms after that
        parameters = dict(IDEAL, **anchored(release_ms=0.5), clamp_delay_ms=1.0, supply_release_ms=0.1)
        _, times, diff, supply = self.run_case(parameters, 0xFF, 10, 9.0, dip=(6.0, 1.5))
        self.assertAlmostEqual(figures.sample(times, diff, 5.9e-3), ideal_diff(0xFF, IDEAL), delta=1e-3)
        self.assertLess(abs(figures.sample(times, diff, 6.03e-3)), 1e-3)
        self.assertLess(abs(figures.sample(times, diff, 7.15e-3)), 1e-3)
        self.assertAlmostEqual(self.opening([time for time in times if time > 6.1e-3],
                                            [value for time, value in zip(times, diff) if time > 6.1e-3]),
                               7.1662e-3, delta=6e-6)

    def test_supply_check_has_hysteresis(self):
        # A dip to 2.75 V passes, and one to 2.65 V holds the bridge until 0.6 ms after VDDA is back,
        # while a supply that stays at 2.75 V never releases it (below)
        for level, low, held, until in ((3.6, 2.75, False, 5.5e-3), (3.6, 2.65, True, 5.5e-3),
                                        (3.6, 2.65, False, 6.5e-3)):
            with self.subTest(level=level, low=low, until=until):
                parameters = dict(IDEAL, release_ff_ms=0.3, clamp_delay_ms=0.5, supply_release_ms=0.1)
                _, times, diff, _ = self.run_case(parameters, 0xFF, 10, 6.5, vdda=level, dip=(5.0, low))
                self.assertAlmostEqual(figures.sample(times, diff, 4.9e-3), ideal_diff(0xFF, IDEAL), delta=1e-3)
                self.assertEqual(abs(figures.sample(times, diff, until)) < 1e-3, held)

    def test_supply_that_never_reaches_its_minimum_holds(self):
        _, times, diff, _ = self.run_case(IDEAL, 0xFF, 10, 4.0, vdda=2.75)
        self.assertLess(max(abs(value) for value in diff), 1e-6)

    def test_warning_outside_the_checked_range(self):
        for load, warned in ((0.5, True), (1, False), (5, False), (10, False), (11, True), (22, True)):
            with self.subTest(load=load):
                output, _, _, _ = self.run_case(IDEAL, 0x40, load, 0.5)
                self.assertEqual(output.count("outside"), 1 if warned else 0, output)

if __name__ == "__main__":
    unittest.main()
