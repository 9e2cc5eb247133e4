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
    VALUES = {"t_enable": 0.2e-3, "t_release": 0.65e-3, "vdda_level": 3.6, "vbg_level": 1.2,
              "vcm_level": 1.25, "vrefl_level": 0.748, "vdac_ff": 1.75, "vdac_00": 1.2501, "hold_max": 0.01}

    def test_known_answer(self):
        result = bench.reference_parameters(dict(self.VALUES))
        self.assertAlmostEqual(result["vcm_vrefl"], 0.502, places=9)
        self.assertAlmostEqual(result["vdac_offset"], 0.1e-3, places=9)
        self.assertAlmostEqual(result["wake_ms"], 0.45, places=9)
        self.assertEqual(result["vbg"], 1.2)

    def test_release_before_enable_fails(self):
        values = dict(self.VALUES, t_release=0.1e-3)
        with self.assertRaises(figures.FigureError):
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
    def test_time_constant_of_an_exponential(self):
        times, values = exponential(0.28e-3, 1e-3, 1.998, 1.988, 3e-3)
        self.assertAlmostEqual(bench.time_constant(times, values, 1e-3, 3e-3, 0.2e-3), 0.28e-3, delta=3e-6)

    def test_time_constant_rising(self):
        times, values = exponential(0.14e-3, 1e-3, 0.0, 0.0098, 3e-3)
        self.assertAlmostEqual(bench.time_constant(times, values, 1e-3, 3e-3, 0.2e-3), 0.14e-3, delta=3e-6)

    def test_flat_small_step_fails(self):
        times, values = exponential(0.28e-3, 1e-3, 1.0, 1.0, 3e-3)
        with self.assertRaises(figures.FigureError):
            bench.time_constant(times, values, 1e-3, 3e-3, 0.2e-3)

    def test_slew_of_a_ramp(self):
        times = [index * 1e-6 for index in range(6001)]
        values = [min(max(0.0, 2e3 * (time - 1e-3)), 2.5) for time in times]
        self.assertAlmostEqual(bench.slew_rate(times, values, 1e-3, 6e-3, 0.2e-3), 2e3, delta=1.0)

    def test_slew_of_a_falling_ramp(self):
        times = [index * 1e-6 for index in range(6001)]
        values = [2.5 - min(max(0.0, 4e3 * (time - 1e-3)), 2.5) for time in times]
        self.assertAlmostEqual(bench.slew_rate(times, values, 1e-3, 6e-3, 0.2e-3), 4e3, delta=2.0)

    def test_wakeup_of_an_exponential(self):
        # 0.5 LSB of a 2.0 V step is reached after tau ln(2.0 / 4.9 mV)
        times, values = exponential(0.3e-3, 1e-3, 0.0, 2.0, 10e-3, step=1e-5)
        expected = 0.3 * math.log(2.0 / (figures.LSB_V / 2))
        self.assertAlmostEqual(bench.model_wakeup_ms(times, values, 1e-3), expected, delta=0.011)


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
         "slew_v_per_ms": 2.0, "tau_ms": 0.28, "wake_ms": 1.0}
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

    def run_model(self, text):
        path = os.path.join(self.folder, "model.params")
        with open(path, "w") as handle:
            handle.write(text)
        return subprocess.run(["vvp", "-n", self.compiled, f"+model_params={path}"], capture_output=True, text=True)

    def values(self, parameters):
        text = "# ideal channel\n\n" + "".join(f"{name} = {value!r}\n" for name, value in parameters.items())
        result = self.run_model(text)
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
        # The model testbench read code FF at 1.9933 V and code 00 at -0.5061 V at the typical corner
        result = subprocess.run(["vvp", "-n", self.compiled], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
        self.assertAlmostEqual(found["diff_ff"], 1.9933, delta=0.5e-3)
        self.assertAlmostEqual(found["diff_00"], -0.5061, delta=0.5e-3)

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
