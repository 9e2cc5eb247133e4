"""Tests of the testbench figures"""

import cmath
import math
import os
import shutil
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))

import figures  # noqa: E402


from support import Folder, table, write  # noqa: E402,F401


class ReadValues(Folder):
    def test_reads_meas_and_echo_lines(self):
        write(self.folder, "run.log", "out_00              =  -5.010000e-01 from=  9.8e-03 to=  1.0e-02\nnoise\n"
              "out_ff = 1.99\n")
        values = figures.read_values(os.path.join(self.folder, "run.log"), ["out_00", "out_ff"])
        self.assertEqual(values, {"out_00": -0.501, "out_ff": 1.99})

    def test_missing_file_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.read_values(os.path.join(self.folder, "run.log"), ["x"])

    def test_missing_name_fails(self):
        write(self.folder, "run.log", "y = 1\n")
        with self.assertRaises(figures.FigureError):
            figures.read_values(os.path.join(self.folder, "run.log"), ["x"])

    def test_garbled_value_fails(self):
        write(self.folder, "run.log", "x = failed\n")
        with self.assertRaises(figures.FigureError):
            figures.read_values(os.path.join(self.folder, "run.log"), ["x"])

    def test_value_printed_twice_fails(self):
        write(self.folder, "run.log", "x = 1\nx = 2\n")
        with self.assertRaises(figures.FigureError):
            figures.read_values(os.path.join(self.folder, "run.log"), ["x"])


class ReadTable(Folder):
    def test_short_row_fails(self):
        write(self.folder, "t.dat", "a b\n1 2\n3\n")
        with self.assertRaises(figures.FigureError):
            figures.read_table(os.path.join(self.folder, "t.dat"), 2)

    def test_nan_fails(self):
        write(self.folder, "t.dat", "a b\n1 2\n3 nan\n")
        with self.assertRaises(figures.FigureError):
            figures.read_table(os.path.join(self.folder, "t.dat"), 2)

    def test_wrong_column_count_fails(self):
        write(self.folder, "t.dat", "a b c\n1 2 3\n3 4 5\n")
        with self.assertRaises(figures.FigureError):
            figures.read_table(os.path.join(self.folder, "t.dat"), 2)


class Function(unittest.TestCase):
    def test_ideal_outputs_give_zero(self):
        outputs = {code: figures.ideal_output(code) for code in (0, 0x33, 0x80, 0xCC, 0xFF)}
        self.assertAlmostEqual(figures.function_error_mv(outputs), 0.0, places=9)

    def test_worst_code_is_taken(self):
        outputs = {code: figures.ideal_output(code) for code in (0, 0x33, 0x80, 0xCC, 0xFF)}
        outputs[0x80] += 0.030
        outputs[0xFF] -= 0.010
        self.assertAlmostEqual(figures.function_error_mv(outputs), 30.0, places=6)

    def test_half_gain_misses_code_ff_by_half_its_value(self):
        outputs = {code: figures.ideal_output(code) / 2 for code in (0, 0xFF)}
        self.assertAlmostEqual(figures.function_error_mv(outputs), 1000.0, places=6)

    def test_endpoints_at_spec(self):
        self.assertAlmostEqual(figures.ideal_output(0), -0.5)
        self.assertAlmostEqual(figures.ideal_output(255), 2.0)

    def test_no_outputs_fail(self):
        with self.assertRaises(figures.FigureError):
            figures.function_error_mv({})


class FunctionBench(Folder):
    def write_log(self, refdiff):
        lines = [f"out_{code:02x} = {figures.ideal_output(code)}" for code in (0x00, 0x33, 0x80, 0xCC, 0xFF)]
        lines[4] = "out_ff = 2.003"
        if refdiff is not None:
            lines.append(f"refdiff              =  {refdiff} from=  2.58e-02 to=  2.6e-02")
        write(self.folder, "run.log", "\n".join(lines) + "\n")

    def test_reference_difference_in_millivolts(self):
        self.write_log(0.5115)
        result = figures.bench_function(self.folder)
        self.assertAlmostEqual(result["refdiff_mv"], 511.5, places=6)
        self.assertAlmostEqual(result["error_mv"], 3.0, places=6)

    def test_reference_difference_keeps_its_sign(self):
        self.write_log(-0.25)
        self.assertAlmostEqual(figures.bench_function(self.folder)["refdiff_mv"], -250.0, places=6)

    def test_missing_reference_difference_fails(self):
        self.write_log(None)
        with self.assertRaises(figures.FigureError):
            figures.bench_function(self.folder)


class Linearity(unittest.TestCase):
    def test_ideal_line(self):
        codes = list(range(256))
        inl, dnl, gain = figures.linearity(codes, [figures.ideal_output(c) for c in codes])
        self.assertAlmostEqual(inl, 0, places=9)
        self.assertAlmostEqual(dnl, 0, places=9)
        self.assertAlmostEqual(gain, 0, places=9)

    def test_double_gain_reads_plus_100_percent(self):
        codes = list(range(256))
        inl, dnl, gain = figures.linearity(codes, [2 * figures.ideal_output(c) for c in codes])
        self.assertAlmostEqual(gain, 100.0, places=6)
        self.assertAlmostEqual(inl, 0, places=6)

    def test_low_gain_is_negative(self):
        codes = list(range(256))
        _, _, gain = figures.linearity(codes, [0.97 * figures.ideal_output(c) for c in codes])
        self.assertAlmostEqual(gain, -3.0, places=6)

    def test_bow_of_half_an_lsb(self):
        codes = list(range(256))
        lsb = 2.5 / 255
        outputs = [figures.ideal_output(c) + 0.5 * lsb * math.sin(math.pi * c / 255) for c in codes]
        inl, _, _ = figures.linearity(codes, outputs)
        self.assertAlmostEqual(inl, 0.5, places=3)

    def test_midscale_step_gives_dnl(self):
        codes = list(range(256))
        lsb = 2.5 / 255
        outputs = [figures.ideal_output(c) + (0.6 * lsb if c >= 128 else 0) for c in codes]
        _, dnl, _ = figures.linearity(codes, outputs)
        self.assertGreater(dnl, 0.55)
        self.assertLess(dnl, 0.62)

    def test_order_of_rows_does_not_matter(self):
        codes = list(range(256))
        outputs = [figures.ideal_output(c) + 0.001 * (c % 7) for c in codes]
        forward = figures.linearity(codes, outputs)
        backward = figures.linearity(codes[::-1], outputs[::-1])
        self.assertEqual(forward, backward)

    def test_missing_code_fails(self):
        codes = list(range(255))
        with self.assertRaises(figures.FigureError):
            figures.linearity(codes, [figures.ideal_output(c) for c in codes])

    def test_falling_output_fails(self):
        codes = list(range(256))
        with self.assertRaises(figures.FigureError):
            figures.linearity(codes, [-figures.ideal_output(c) for c in codes])

    def test_inl_profile_keeps_sign_and_code_order(self):
        codes = list(range(256))
        lsb = 2.5 / 255
        outputs = [figures.ideal_output(c) + (0.4 * lsb if c == 60 else -0.2 * lsb if c == 200 else 0) for c in codes]
        profile = figures.inl_profile(codes[::-1], outputs[::-1])
        self.assertEqual(len(profile), 256)
        self.assertAlmostEqual(profile[60], 0.4, places=6)
        self.assertAlmostEqual(profile[200], -0.2, places=6)
        self.assertAlmostEqual(profile[0], 0.0, places=9)
        self.assertAlmostEqual(profile[255], 0.0, places=9)

    def test_inl_profile_with_missing_code_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.inl_profile(list(range(200)), [figures.ideal_output(c) for c in range(200)])


def two_pole_ratio(frequency, gain=1000.0, pole1=10.0, pole2=1e4):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def analytic_margin(gain=1000.0, pole1=10.0, pole2=1e4):
    low, high = pole1, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole_ratio(middle, gain, pole1, pole2)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(two_pole_ratio(low, gain, pole1, pole2)))


class Loop(Folder):
    def frequencies(self):
        return [10 ** (k / 40) for k in range(0, 40 * 8 + 1)]

    def write_case(self, name, gain, pole2):
        rows = []
        for frequency in self.frequencies():
            ratio = two_pole_ratio(frequency, gain, 10.0, pole2)
            # ideal break: gate on the load side, so ib = 0 and va = -T vb with vb - va = 1
            voltage_b = 1 / (1 + ratio)
            voltage_a = -ratio * voltage_b
            rows.append([frequency, voltage_a.real, voltage_a.imag, voltage_b.real, voltage_b.imag])
        write(self.folder, f"loop_{name}.v.dat", table(["f", "va", "va", "vb", "vb"], rows))
        write(self.folder, f"loop_{name}.i.dat", table(["f", "ib", "ib"], [[row[0], 0.0, 0.0] for row in rows]))

    def write_point(self, **changes):
        settled = {"vbg": 1.2, "vcm": 1.25, "vdac": 1.5, "diff": 0.75}
        point = {"vbg": 1.2, "vcm": 1.25, "vdac": 1.5, "outp": 1.875, "outn": 1.125}
        values = {f"tran_{node}": volts for node, volts in settled.items()}
        values.update({f"{prefix}_{node}": volts for prefix in ("op", "atest_op") for node, volts in point.items()})
        values.update(changes)
        write(self.folder, "run.log", "".join(f"{name} = {volts}\n" for name, volts in values.items()))

    def test_point_inside_its_window_passes(self):
        self.write_case("a", 1000.0, 1e4)
        self.write_point(op_vbg=1.2 * 1.009, op_outp=1.875 + 0.004)
        self.assertAlmostEqual(figures.bench_loop(self.folder)["pm_deg"], analytic_margin(), delta=0.5)

    def test_false_point_fails(self):
        # the point seen at ff, 4.5 V, -40 C from a plain DC solve
        self.write_case("a", 1000.0, 1e4)
        self.write_point(op_vbg=2.89, op_vcm=3.03)
        with self.assertRaises(figures.FigureError):
            figures.bench_loop(self.folder)

    def test_point_just_outside_fails_on_either_side(self):
        for changes in ({"op_vcm": 1.25 * 1.011}, {"op_vcm": 1.25 * 0.989}, {"op_vdac": 1.5 * 0.989},
                        {"op_outn": 1.125 + 0.006}, {"op_outp": 1.875 - 0.006}):
            self.write_case("a", 1000.0, 1e4)
            self.write_point(**changes)
            with self.assertRaises(figures.FigureError, msg=str(changes)):
                figures.bench_loop(self.folder)

    def test_loaded_point_is_checked_too(self):
        self.write_case("unloaded", 1000.0, 1e4)
        self.write_case("atest", 1000.0, 1e4)
        self.write_point()
        self.assertIn("pm_atest_deg", figures.bench_loop(self.folder))
        self.write_point(atest_op_vbg=0.024)
        with self.assertRaises(figures.FigureError):
            figures.bench_loop(self.folder)

    def test_missing_point_fails(self):
        self.write_case("a", 1000.0, 1e4)
        with self.assertRaises(figures.FigureError):
            figures.bench_loop(self.folder)
        self.write_point()
        text = open(os.path.join(self.folder, "run.log")).read().replace("tran_diff", "tran_spare")
        write(self.folder, "run.log", text)
        with self.assertRaises(figures.FigureError):
            figures.bench_loop(self.folder)

    def test_margin_of_a_known_two_pole_loop(self):
        frequencies = self.frequencies()
        margin, gain = figures.phase_margin(frequencies, [two_pole_ratio(f) for f in frequencies])
        self.assertAlmostEqual(margin, analytic_margin(), delta=0.5)
        self.assertAlmostEqual(gain, 60.0, delta=0.1)

    def test_finite_load_at_the_break(self):
        # forward gain A from b round to a's Thevenin source, source impedance Zs, load Zl at b
        gain, source, load = 50 + 20j, 1e3 + 0j, 4e3 + 1e3j
        voltage_b = 1 / (1 + gain + source / load)
        voltage_a = voltage_b - 1
        node = 1 / (1 / load + (1 + gain) / source)
        current_b = node / load
        expected = gain * load / (source + load)
        self.assertAlmostEqual(abs(figures.return_ratio(voltage_a, voltage_b, current_b) - expected), 0, places=9)

    def test_worst_case_taken_in_either_order(self):
        self.write_case("a", 1000.0, 1e4)
        self.write_case("b", 1000.0, 2e3)
        self.write_point()
        first = figures.bench_loop(self.folder)
        for name in os.listdir(self.folder):
            os.remove(os.path.join(self.folder, name))
        self.write_case("a", 1000.0, 2e3)
        self.write_case("b", 1000.0, 1e4)
        self.write_point()
        second = figures.bench_loop(self.folder)
        self.assertAlmostEqual(first["pm_deg"], analytic_margin(1000.0, 10.0, 2e3), delta=0.5)
        self.assertAlmostEqual(first["pm_deg"], second["pm_deg"], places=9)
        self.assertLess(first["pm_deg"], first["pm_a_deg"])

    def test_loop_below_one_fails(self):
        frequencies = self.frequencies()
        with self.assertRaises(figures.FigureError):
            figures.phase_margin(frequencies, [two_pole_ratio(f, gain=0.5) for f in frequencies])

    def test_positive_feedback_fails(self):
        frequencies = self.frequencies()
        with self.assertRaises(figures.FigureError):
            figures.phase_margin(frequencies, [-two_pole_ratio(f) for f in frequencies])

    def test_missing_current_run_fails(self):
        self.write_case("a", 1000.0, 1e4)
        self.write_point()
        os.remove(os.path.join(self.folder, "loop_a.i.dat"))
        with self.assertRaises(figures.FigureError):
            figures.bench_loop(self.folder)

    def test_no_case_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.bench_loop(self.folder)

    @unittest.skipUnless(shutil.which("ngspice"), "ngspice is not installed")
    def test_probe_in_ngspice(self):
        deck = os.path.join(HERE, "cases", "loop_two_pole.sp")
        subprocess.run(["ngspice", "-b", deck], cwd=self.folder, check=True, capture_output=True)
        margin, gain = figures.loop_case(os.path.join(self.folder, "loop_test.v.dat"),
                                         os.path.join(self.folder, "loop_test.i.dat"))
        # forward gain gm r1 = 100 with poles at 1 kHz (r1 c1) and 10 kHz (r2 c2), load rl = 10 kohm
        # after r2 = 1 kohm
        def ratio(frequency):
            s = 2j * math.pi * frequency
            first = 1e-3 * 1e5 / (1 + s * 1e5 * 1.59e-9)
            source = 1e3 / (1 + s * 1e3 * 15.9e-9)
            thevenin = first / (1 + s * 1e3 * 15.9e-9)
            return thevenin * 1e4 / (source + 1e4)
        frequencies = [10 ** (k / 200) for k in range(0, 200 * 7)]
        expected, _ = figures.phase_margin(frequencies, [ratio(f) for f in frequencies])
        self.assertAlmostEqual(margin, expected, delta=1.0)
        self.assertAlmostEqual(gain, 20 * math.log10(100 * 1e4 / 1.1e4), delta=0.05)


class Settling(Folder):
    def test_exponential_settles_at_known_time(self):
        tau = 1e-3
        times = [k * 1e-6 for k in range(20001)]
        values = [2.0 * (1 - math.exp(-max(t - 1e-3, 0) / tau)) for t in times]
        settle = figures.settle_time(times, values, 1e-3, 2.0, 0.0049)
        self.assertAlmostEqual(settle, tau * math.log(2.0 / 0.0049), delta=2e-6)

    def test_never_settled_fails(self):
        times = [k * 1e-6 for k in range(1000)]
        values = [t for t in times]
        with self.assertRaises(figures.FigureError):
            figures.settle_time(times, values, 0.0, 0.0, 1e-6)

    def test_wakeup_reads_its_files(self):
        times = [k * 1e-5 for k in range(2001)]
        values = [1.998 * (1 - math.exp(-max(t - 2e-3, 0) / 1e-3)) for t in times]
        write(self.folder, "wakeup.dat", table(["time", "diff"], zip(times, values)))
        write(self.folder, "run.log", "t_enable = 2e-3\n")
        result = figures.bench_wakeup(self.folder)
        self.assertAlmostEqual(result["t_settle_ms"], math.log(1.998 / (2.5 / 255 / 2)), delta=0.02)

    def test_wakeup_without_enable_time_fails(self):
        write(self.folder, "wakeup.dat", table(["time", "diff"], [[0, 0], [1, 1], [2, 1]]))
        write(self.folder, "run.log", "\n")
        with self.assertRaises(figures.FigureError):
            figures.bench_wakeup(self.folder)

    def test_startup_takes_the_slowest_event(self):
        times = [k * 1e-5 for k in range(3001)]
        def vbg(t):
            if t < 8e-3:
                return 1.2 * (1 - math.exp(-t / 0.2e-3))
            if t < 10e-3:
                return 0.0
            if t < 18e-3:
                return 1.2 * (1 - math.exp(-(t - 10e-3) / 0.4e-3))
            if t < 20e-3:
                return 0.3
            return 1.2 * (1 - math.exp(-(t - 20e-3) / 0.1e-3))
        write(self.folder, "startup.dat", table(["time", "vbg"], [[t, vbg(t)] for t in times]))
        write(self.folder, "run.log", "t_ramp = 0\nt_disable = 8e-3\nt_enable = 10e-3\nt_dip_start = 18e-3\n"
              "t_dip = 20e-3\nvbg_final = 1.2\n")
        write(self.folder, "startup_diff.dat", table(["time", "diff"], [[t, 0.75] for t in times]))
        result = figures.bench_startup(self.folder)
        self.assertAlmostEqual(result["enable_ms"], 0.4 * math.log(100), delta=0.02)
        self.assertAlmostEqual(result["t_start_ms"], result["enable_ms"])
        self.assertLess(result["dip_ms"], result["ramp_ms"])


def corners(points, step=1e-5, end=20e-3):
    """A piecewise-linear waveform through (time, value) points, sampled every step and at each corner."""
    times = sorted({round(k * step, 12) for k in range(int(end / step) + 1)} | {time for time, _ in points})
    return times, [figures.sample([time for time, _ in points], [value for _, value in points], time)
                   for time in times]


class Excursion(Folder):
    def wakeup(self, dip, peak):
        # a reverse pulse of -1 V before the enable edge at 2 ms must not count
        return corners([(0, 0), (1e-3, -1.0), (1.5e-3, 0), (2e-3, 0), (2.5e-3, dip), (3e-3, 0),
                        (4e-3, peak), (5e-3, 2.0), (20e-3, 2.0)])

    def test_wakeup_known_dip_and_overshoot(self):
        write(self.folder, "wakeup.dat", table(["time", "diff"], zip(*self.wakeup(-0.3, 2.08))))
        write(self.folder, "run.log", "t_enable = 2e-3\n")
        result = figures.bench_wakeup(self.folder)
        self.assertAlmostEqual(result["diff_min_v"], -0.3, places=9)
        self.assertAlmostEqual(result["overshoot_v"], 0.08, places=9)
        self.assertAlmostEqual(result["t_settle_ms"], 3.0 - 1.0 * 0.0049 / 0.08, delta=0.011)

    def test_wakeup_without_overshoot_reads_zero(self):
        write(self.folder, "wakeup.dat", table(["time", "diff"], zip(*self.wakeup(0.0, 2.0))))
        write(self.folder, "run.log", "t_enable = 2e-3\n")
        result = figures.bench_wakeup(self.folder)
        self.assertAlmostEqual(result["diff_min_v"], 0.0, places=9)
        self.assertAlmostEqual(result["overshoot_v"], 0.0, places=9)

    def test_unsettled_step_fails(self):
        times, values = corners([(0, 0), (20e-3, 2.0)])
        with self.assertRaises(figures.FigureError):
            figures.step_excursion(times, values, 0.0, 20e-3, 0.5e-3)

    def codestep(self, down_past, up_past):
        # FF to 00 at 12 ms, back to FF at 16 ms, each step going past its settled value
        return corners([(0, 2.0), (12e-3, 2.0), (13e-3, -0.5 - down_past), (14e-3, -0.5), (16e-3, -0.5),
                        (17e-3, 2.0 + up_past), (18e-3, 2.0), (20e-3, 2.0)])

    def write_codestep(self, down_past, up_past, t_down="12e-3", t_up="16e-3"):
        write(self.folder, "codestep.dat", table(["time", "diff"], zip(*self.codestep(down_past, up_past))))
        write(self.folder, "run.log", "outp_min = 1.2\noutn_min = -0.4\noutp_max = 3.3\noutn_max = 1.8\n"
              f"vdda_level = 3.0\nt_down = {t_down}\nt_up = {t_up}\n")

    def test_codestep_takes_the_worse_step_in_either_order(self):
        for down_past, up_past in ((0.06, 0.09), (0.09, 0.06)):
            self.write_codestep(down_past, up_past)
            result = figures.bench_codestep(self.folder)
            self.assertAlmostEqual(result["overshoot_v"], 0.09, places=9)
            self.assertAlmostEqual(result["down_overshoot_v"], down_past, places=9)
            self.assertAlmostEqual(result["up_overshoot_v"], up_past, places=9)
            self.assertAlmostEqual(result["diff_min_v"], -0.5 - down_past, places=9)

    def test_codestep_with_swapped_steps_fails(self):
        self.write_codestep(0.06, 0.09, t_down="16e-3", t_up="12e-3")
        with self.assertRaises(figures.FigureError):
            figures.bench_codestep(self.folder)

    def test_codestep_without_waveform_fails(self):
        self.write_codestep(0.06, 0.09)
        os.remove(os.path.join(self.folder, "codestep.dat"))
        with self.assertRaises(figures.FigureError):
            figures.bench_codestep(self.folder)

    def test_codestep_garbled_edge_fails(self):
        self.write_codestep(0.06, 0.09, t_up="nan")
        with self.assertRaises(figures.FigureError):
            figures.bench_codestep(self.folder)

    def write_startup(self, diff_points):
        times, diff = corners(diff_points, end=14e-3)
        write(self.folder, "startup.dat", table(["time", "vbg"], [[t, 1.2] for t in times]))
        write(self.folder, "startup_diff.dat", table(["time", "diff"], zip(times, diff)))
        write(self.folder, "run.log", "t_ramp = 0\nt_disable = 5e-3\nt_enable = 6e-3\nt_dip_start = 10e-3\n"
              "t_dip = 10.07e-3\nvbg_final = 1.2\n")

    def test_startup_reads_the_dip_only(self):
        # a reverse pulse of -1 V before the dip must not count
        self.write_startup([(0, 0.75), (7e-3, -1.0), (8e-3, 0.75), (10e-3, 0.75), (10.5e-3, -0.2),
                            (11e-3, 0.75), (14e-3, 0.75)])
        self.assertAlmostEqual(figures.bench_startup(self.folder)["diff_min_v"], -0.2, places=9)

    def test_startup_without_waveform_fails(self):
        self.write_startup([(0, 0.75), (14e-3, 0.75)])
        os.remove(os.path.join(self.folder, "startup_diff.dat"))
        with self.assertRaises(figures.FigureError):
            figures.bench_startup(self.folder)


class Currents(Folder):
    def test_supply_current_sign(self):
        write(self.folder, "run.log", "i_vdda = -1.25e-05\n")
        self.assertAlmostEqual(figures.bench_supply(self.folder)["idd_ua"], 12.5)

    def test_powerdown(self):
        write(self.folder, "run.log", "i_vdda = -3e-08\ni_startup = 1e-10\nout_min = -0.05\n")
        result = figures.bench_powerdown(self.folder)
        self.assertAlmostEqual(result["idd_na"], 30.0)
        self.assertAlmostEqual(result["out_min_v"], -0.05)

    def test_atest_worst_node(self):
        write(self.folder, "run.log", "vbg_before = 1.2\nvbg_atest = 1.2004\nvrefl_before = 0.748\n"
              "vrefl_atest = 0.7468\nvdac_before = 1.5\nvdac_atest = 1.5001\ncore_min = 0.6\ncore_run = 0.65\n")
        result = figures.bench_atest(self.folder)
        self.assertAlmostEqual(result["error_mv"], 1.2, places=6)
        self.assertAlmostEqual(result["vbg_error_mv"], 0.4, places=6)


class Drift(Folder):
    def write_sweep(self, cold=None, hot=None):
        temperatures = list(range(-40, 90, 5))
        vbg = [1.2 + 1e-4 * (t - 27) ** 2 / 100 for t in temperatures]
        write(self.folder, "bandgap_tc.dat", table(["temp", "vbg"], zip(temperatures, vbg)))
        write(self.folder, "run.log", f"tran_vbg_cold = {cold or vbg[0]}\ntran_vbg_hot = {hot or vbg[-1]}\n")
        return vbg

    def test_box_method(self):
        vbg = self.write_sweep()
        result = figures.bench_bandgap_tc(self.folder)
        expected = (max(vbg) - min(vbg)) / (sum(vbg) / len(vbg) * 125) * 1e6
        self.assertAlmostEqual(result["drift_ppm"], expected, places=6)
        self.assertGreater(result["drift_ppm"], 29.0)
        self.assertLess(result["drift_ppm"], 30.5)

    def test_sweep_end_off_its_settled_value_fails(self):
        for cold, hot in ((1.2045 * 1.011, None), (None, 1.2034 * 0.989), (2.89, None)):
            self.write_sweep(cold, hot)
            with self.assertRaises(figures.FigureError, msg=f"{cold} {hot}"):
                figures.bench_bandgap_tc(self.folder)

    def test_sweep_end_inside_one_percent_passes(self):
        self.write_sweep(cold=1.2045 * 0.992, hot=1.2034 * 1.009)
        self.assertGreater(figures.bench_bandgap_tc(self.folder)["drift_ppm"], 29.0)

    def test_missing_settled_value_fails(self):
        self.write_sweep()
        os.remove(os.path.join(self.folder, "run.log"))
        with self.assertRaises(figures.FigureError):
            figures.bench_bandgap_tc(self.folder)

    def test_narrow_sweep_fails(self):
        write(self.folder, "bandgap_tc.dat", table(["temp", "vbg"], [[20, 1.2], [30, 1.2], [40, 1.2]]))
        write(self.folder, "run.log", "tran_vbg_cold = 1.2\ntran_vbg_hot = 1.2\n")
        with self.assertRaises(figures.FigureError):
            figures.bench_bandgap_tc(self.folder)


class Limits(Folder):
    def test_sequencing_takes_the_larger_current_in_either_window(self):
        for absent, late in ((-5e-8, -2e-8), (-2e-8, -5e-8)):
            write(self.folder, "run.log", f"i_absent = {absent}\ni_late = {late}\npiezo_max = 0.02\n"
                  "common_max = 0.5\natest_max = 0.003\n")
            result = figures.bench_sequencing(self.folder)
            self.assertAlmostEqual(result["idd_na"], 50.0)
            self.assertAlmostEqual(result["piezo_max_v"], 0.02)
            self.assertAlmostEqual(result["atest_mv"], 3.0)

    def test_codestep_reads_both_rails(self):
        write(self.folder, "run.log", "outp_min = 1.2\noutn_min = -0.4\noutp_max = 3.3\noutn_max = 1.8\n"
              "vdda_level = 3.0\nt_down = 12e-3\nt_up = 16e-3\n")
        write(self.folder, "codestep.dat", table(["time", "diff"], zip(*corners(
            [(0, 2.0), (12e-3, 2.0), (13e-3, -0.5), (16e-3, -0.5), (17e-3, 2.0), (20e-3, 2.0)]))))
        result = figures.bench_codestep(self.folder)
        self.assertAlmostEqual(result["low_v"], -0.4)
        self.assertAlmostEqual(result["over_v"], 0.3)


class Staircase(Folder):
    def write_staircase(self, outputs, start=8e-3, step=0.6e-3):
        rows = []
        for code, volts in enumerate(outputs):
            begin = start + code * step
            previous = outputs[code - 1] if code else 0.0
            for share in (0.0, 0.02, 0.3, 0.6, 0.99):
                settled = previous + (volts - previous) * (1 - math.exp(-share * 12))
                rows.append([begin + share * step, settled])
        write(self.folder, "transfer.dat", table(["time", "diff"], rows))
        write(self.folder, "run.log", f"t_code1 = {start + step}\nt_code2 = {start + 2 * step}\n")

    def test_reads_each_code_once_settled(self):
        lsb = 2.5 / 255
        outputs = [figures.ideal_output(c) + 0.3 * lsb * (c == 128) for c in range(256)]
        self.write_staircase(outputs)
        result = figures.bench_transfer(self.folder)
        self.assertAlmostEqual(result["out_00_v"], -0.5, delta=1e-4)
        self.assertAlmostEqual(result["out_ff_v"], 2.0, delta=1e-4)
        self.assertAlmostEqual(result["inl_lsb"], 0.3, delta=0.01)
        self.assertAlmostEqual(result["dnl_lsb"], 0.3, delta=0.01)

    def test_steps_read_late_are_not_shifted_by_one_code(self):
        outputs = [figures.ideal_output(c) for c in range(256)]
        self.write_staircase(outputs)
        times, values = figures.read_table(os.path.join(self.folder, "transfer.dat"), 2)
        read = figures.staircase(times, values, 8.6e-3, 9.2e-3)
        self.assertAlmostEqual(read[1] - read[0], 2.5 / 255, delta=1e-4)

    def test_swapped_edges_fail(self):
        with self.assertRaises(figures.FigureError):
            figures.staircase([0, 1], [0, 1], 0.5, 0.4)

    def test_staircase_past_the_run_fails(self):
        outputs = [figures.ideal_output(c) for c in range(128)]
        self.write_staircase(outputs)
        with self.assertRaises(figures.FigureError):
            figures.bench_transfer(self.folder)


class Ladder(Folder):
    LSB_A = 1.87e-6 / 255

    def write_sweep(self, currents, codes=None):
        codes = list(range(256)) if codes is None else codes
        write(self.folder, "ladder.dat", table(["v-sweep", "iout"], zip(codes, currents)))

    def staircase(self, errors):
        return [self.LSB_A * (code + errors.get(code, 0.0)) for code in range(256)]

    def test_single_code_error_reads_as_inl_and_dnl_of_either_sign(self):
        for sign in (1, -1):
            self.write_sweep(self.staircase({60: 0.45 * sign, 200: -0.2 * sign}))
            result = figures.bench_ladder(self.folder)
            self.assertAlmostEqual(result["inl_lsb"], 0.45, places=6)
            self.assertAlmostEqual(result["dnl_lsb"], 0.45, places=6)

    def test_major_carry_step_reads_as_dnl_of_either_sign(self):
        for step in (0.6, -0.6):
            self.write_sweep(self.staircase({code: step for code in range(128, 256)}))
            result = figures.bench_ladder(self.folder)
            lsb = (255 + step) / 255
            self.assertAlmostEqual(result["dnl_lsb"], abs((1 + step) / lsb - 1), places=6)
            self.assertAlmostEqual(result["inl_lsb"], abs(127 * (1 - lsb)) / lsb, places=6)
            self.assertGreater(result["dnl_lsb"], 0.59)
            self.assertLess(result["inl_lsb"], 0.31)

    def test_full_scale_current(self):
        self.write_sweep(self.staircase({}))
        result = figures.bench_ladder(self.folder)
        self.assertAlmostEqual(result["ifs_ua"], 1.87, places=6)
        self.assertAlmostEqual(result["inl_lsb"], 0.0, places=6)

    def test_reversed_sweep_gives_the_same_figures(self):
        currents = self.staircase({60: 0.45, 128: -0.3})
        self.write_sweep(currents)
        forward = figures.bench_ladder(self.folder)
        self.write_sweep(currents[::-1], codes=list(range(255, -1, -1)))
        self.assertEqual(figures.bench_ladder(self.folder), forward)

    def test_swapped_columns_fail(self):
        write(self.folder, "ladder.dat", table(["iout", "v-sweep"], zip(self.staircase({}), range(256))))
        with self.assertRaises(figures.FigureError):
            figures.bench_ladder(self.folder)

    def test_falling_current_fails(self):
        self.write_sweep([-current for current in self.staircase({})])
        with self.assertRaises(figures.FigureError):
            figures.bench_ladder(self.folder)

    def test_missing_file_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.bench_ladder(self.folder)

    def test_garbled_line_fails(self):
        self.write_sweep(self.staircase({}))
        with open(os.path.join(self.folder, "ladder.dat")) as handle:
            lines = handle.readlines()
        lines[100] = "9.9e+01 1.2-e07\n"
        write(self.folder, "ladder.dat", "".join(lines))
        with self.assertRaises(figures.FigureError):
            figures.bench_ladder(self.folder)

    def test_sweep_without_every_code_fails(self):
        currents = self.staircase({})
        for codes in (list(range(255)), list(range(255)) + [254], list(range(1, 257))):
            self.write_sweep(currents[:len(codes)], codes=codes)
            with self.assertRaises(figures.FigureError):
                figures.bench_ladder(self.folder)

    def test_command_exits_non_zero_on_a_short_sweep(self):
        self.write_sweep(self.staircase({})[:128], codes=list(range(128)))
        script = os.path.join(HERE, "..", "benches", "post", "figures.py")
        result = subprocess.run([sys.executable, script, "ladder"], env=dict(os.environ, SIGNOFF_DIR=self.folder),
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")


class Swing(Folder):
    CASES = {"low_00": (0.96, 0), "low_ff": (0.96, 255), "high_00": (1.04, 0), "high_ff": (1.04, 255)}

    def write_log(self, errors=None, rail=3.0, drop=None):
        errors = errors or {}
        lines = [f"vdda_level = {rail}"]
        for case, (scale, code) in self.CASES.items():
            vcm = 1.25 * scale
            vrefl = vcm - 0.502 * scale
            vdac = vcm + 0.502 * scale * code / 256
            outp, outn = vcm + 2.5 * (vdac - vcm), 2 * vcm - vrefl - 2.5 * (vdac - vcm)
            levels = {"outp": outp + errors.get(("outp", case), 0.0), "outn": outn + errors.get(("outn", case), 0.0),
                      "vcm": vcm, "vrefl": vrefl, "vdac": vdac}
            lines += [f"{node}_{case}              =  {value:.9e} from=  4.8e-03 to=  5.0e-03"
                      for node, value in levels.items() if f"{node}_{case}" != drop]
        write(self.folder, "run.log", "\n".join(lines) + "\n")

    def test_ideal_bridge_at_the_plan_levels(self):
        self.assertEqual(figures.bridge_levels(1.25, 0.748, 1.25), (1.25, 1.752))
        outp, outn = figures.bridge_levels(1.25, 0.748, 1.25 + 0.502 * 255 / 256)
        self.assertAlmostEqual(outp - outn, 1.998, delta=1e-3)

    def test_margin_is_the_high_output_at_high_reference(self):
        self.write_log()
        result = figures.bench_swing(self.folder)
        self.assertAlmostEqual(result["margin_v"], 3.0 - (1.3 + 2.5 * 0.502 * 1.04 * 255 / 256), places=6)
        self.assertAlmostEqual(result["outp_error_mv"], 0.0, places=4)
        self.assertAlmostEqual(result["outn_error_mv"], 0.0, places=4)

    def test_margin_to_the_lower_rail(self):
        self.write_log(rail=4.5)
        result = figures.bench_swing(self.folder)
        lowest = 2 * 1.2 - (1.2 - 0.502 * 0.96) - 2.5 * 0.502 * 0.96 * 255 / 256
        self.assertAlmostEqual(result["margin_v"], lowest, places=6)

    def test_worst_error_of_each_output_in_either_order(self):
        for first, second in ((0.012, -0.004), (-0.004, 0.012)):
            self.write_log({("outp", "low_00"): first, ("outp", "high_ff"): second, ("outn", "low_ff"): -0.007})
            result = figures.bench_swing(self.folder)
            self.assertAlmostEqual(result["outp_error_mv"], 12.0, places=4)
            self.assertAlmostEqual(result["outn_error_mv"], 7.0, places=4)
            self.assertAlmostEqual(result["error_mv"], 12.0, places=4)

    def test_clipped_output_shows_in_error_not_in_margin(self):
        self.write_log({("outp", "high_ff"): -0.2})
        result = figures.bench_swing(self.folder)
        self.assertAlmostEqual(result["outp_error_mv"], 200.0, places=4)
        lowest = 2 * 1.2 - (1.2 - 0.502 * 0.96) - 2.5 * 0.502 * 0.96 * 255 / 256
        self.assertAlmostEqual(result["margin_v"], lowest, places=6)

    def test_missing_case_fails(self):
        self.write_log(drop="outn_high_ff")
        with self.assertRaises(figures.FigureError):
            figures.bench_swing(self.folder)

    def test_level_beyond_the_supply_fails(self):
        self.write_log(rail=2.5)
        with self.assertRaises(figures.FigureError):
            figures.bench_swing(self.folder)

    def test_missing_log_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.bench_swing(self.folder)


class SupplyEvents(Folder):
    # VDDA ramps to 3.6 V at 0.11 ms, falls to 1.8 V at 7 ms and is back at 12.02 ms
    SUPPLY = [(0, 0), (0.1e-3, 0), (0.11e-3, 3.6), (7e-3, 3.6), (7.01e-3, 1.8), (12.01e-3, 1.8),
              (12.02e-3, 3.6), (19e-3, 3.6)]
    HALF_LSB = 2.5 / 255 / 2

    def write_events(self, diff_points, common_points=((0, 0), (0.1e-3, 0), (0.11e-3, 1.5), (19e-3, 1.5)),
                     outp_points=(), outn_points=()):
        """Outputs at half the differential output either side of a common mode, and single points of
        either output set to a level."""
        waves = [self.SUPPLY, list(diff_points), list(common_points)]
        times, _ = corners([point for wave in waves for point in wave], end=19e-3)
        vdda, diff, common = ([figures.sample([t for t, _ in wave], [v for _, v in wave], time) for time in times]
                                    for wave in waves)
        outp = [c + d / 2 for c, d in zip(common, diff)]
        outn = [c - d / 2 for c, d in zip(common, diff)]
        for points, wave in ((outp_points, outp), (outn_points, outn)):
            for instant, level in points:
                wave[times.index(instant)] = level
        hold = [0.0] * len(times)
        write(self.folder, "supply_events.dat",
              table(["time", "vdda", "outp", "outn", "hold"], zip(times, vdda, outp, outn, hold)))
        write(self.folder, "run.log", "event_kind = 0\nt_steps = 0.007\nt_wide = 0.01504\n")

    def test_known_span_levels_and_recovery(self):
        # settles at 0.75 V 2 ms after the ramp, dips to -0.05 V and peaks at 0.83 V after the return
        self.write_events([(0, 0), (0.11e-3, 0), (1.11e-3, 0.6), (2.11e-3, 0.75), (7e-3, 0.75), (7.01e-3, 0),
                           (12.02e-3, 0), (12.5e-3, -0.05), (13.02e-3, 0.83), (15.02e-3, 0.75), (19e-3, 0.75)],
                          common_points=[(0, 0), (0.1e-3, 0), (0.11e-3, 1.5), (7e-3, 1.5), (7.005e-3, 2.7125), (7.01e-3, 1.0), (9e-3, -0.12),
                                         (11e-3, 1.0), (19e-3, 1.5)])
        result = figures.bench_supply_events(self.folder)
        self.assertAlmostEqual(result["settled_v"], 0.75, places=9)
        self.assertAlmostEqual(result["span_low_v"], 0.05, places=9)
        self.assertAlmostEqual(result["span_high_v"], 0.08, places=9)
        self.assertAlmostEqual(result["span_v"], 0.08, places=9)
        self.assertAlmostEqual(result["diff_min_v"], -0.05, places=9)
        self.assertAlmostEqual(result["diff_max_v"], 0.83, places=9)
        self.assertAlmostEqual(result["out_min_v"], -0.12, places=9)
        # OUTP at 2.9 V while VDDA has fallen halfway, to 2.7 V
        self.assertAlmostEqual(result["outp_over_v"], 0.2, places=6)
        self.assertAlmostEqual(result["over_v"], 0.2, places=6)
        self.assertAlmostEqual(result["ramp_ms"], 2.0 - 1.0 * self.HALF_LSB / 0.15, delta=0.011)
        self.assertAlmostEqual(result["event_ms"], 3.0 - 2.0 * self.HALF_LSB / 0.08, delta=0.011)
        self.assertAlmostEqual(result["recovery_ms"], result["event_ms"])

    def test_negative_settled_value_spans_down_to_it(self):
        # code 00: the span runs from -0.5 V to 0 V, so -0.58 V is 0.08 V beyond and +0.03 V is 0.03 V
        self.write_events([(0, 0), (1e-3, -0.58), (2e-3, -0.5), (7e-3, -0.5), (7.01e-3, 0), (12.02e-3, 0.03),
                           (13e-3, -0.5), (19e-3, -0.5)])
        result = figures.bench_supply_events(self.folder)
        self.assertAlmostEqual(result["span_low_v"], 0.08, places=9)
        self.assertAlmostEqual(result["span_high_v"], 0.03, places=9)
        self.assertAlmostEqual(result["diff_min_v"], -0.58, places=9)

    def test_worse_side_in_either_order(self):
        for low, high in ((0.04, 0.07), (0.07, 0.04)):
            self.write_events([(0, 0), (1e-3, 0.75), (7e-3, 0.75), (7.01e-3, 0), (12.02e-3, -low),
                               (13e-3, 0.75 + high), (14e-3, 0.75), (19e-3, 0.75)])
            result = figures.bench_supply_events(self.folder)
            self.assertAlmostEqual(result["span_v"], 0.07, places=9)

    def test_worse_output_in_either_order(self):
        # OUTP and OUTN each dip below VSSA once and rise above VDDA once, by unequal amounts
        for outp_low, outn_low, outp_high, outn_high in ((-0.11, -0.13, 3.7, 3.65), (-0.13, -0.11, 3.65, 3.7)):
            self.write_events([(0, 0), (0.11e-3, 0), (1e-3, 0.75), (7e-3, 0.75), (7.01e-3, 0), (12.02e-3, 0),
                               (13e-3, 0.75), (19e-3, 0.75)],
                              outp_points=[(3e-3, outp_low), (14e-3, outp_high)],
                              outn_points=[(4e-3, outn_low), (15e-3, outn_high)])
            result = figures.bench_supply_events(self.folder)
            self.assertAlmostEqual(result["out_min_v"], -0.13, places=9)
            self.assertAlmostEqual(result["outp_min_v"], outp_low, places=9)
            self.assertAlmostEqual(result["over_v"], 0.1, places=9)
            self.assertAlmostEqual(result["outn_over_v"], outn_high - 3.6, places=9)

    def test_slower_recovery_in_either_order(self):
        for ramp_end, event_end in ((3.11e-3, 13.02e-3), (1.11e-3, 15.02e-3)):
            self.write_events([(0, 0), (0.11e-3, 0), (ramp_end, 0.75), (7e-3, 0.75), (7.01e-3, 0),
                               (12.02e-3, 0), (event_end, 0.75), (19e-3, 0.75)])
            result = figures.bench_supply_events(self.folder)
            self.assertAlmostEqual(result["recovery_ms"], max(result["ramp_ms"], result["event_ms"]))
            self.assertAlmostEqual(result["recovery_ms"], 3.0 - 3.0 * self.HALF_LSB / 0.75, delta=0.011)

    def test_unsettled_before_the_event_fails(self):
        self.write_events([(0, 0), (7e-3, 0.75), (7.01e-3, 0), (13e-3, 0.75), (19e-3, 0.75)])
        with self.assertRaises(figures.FigureError):
            figures.bench_supply_events(self.folder)

    def test_different_level_after_the_event_fails(self):
        self.write_events([(0, 0), (1e-3, 0.75), (7e-3, 0.75), (7.01e-3, 0), (13e-3, 0.8), (19e-3, 0.8)])
        with self.assertRaises(figures.FigureError):
            figures.bench_supply_events(self.folder)

    def test_supply_without_event_fails(self):
        self.SUPPLY = [(0, 0), (0.11e-3, 3.6), (19e-3, 3.6)]
        self.write_events([(0, 0), (1e-3, 0.75), (19e-3, 0.75)])
        with self.assertRaises(figures.FigureError):
            figures.bench_supply_events(self.folder)

    def test_missing_and_garbled_waveforms_fail(self):
        with self.assertRaises(figures.FigureError):
            figures.bench_supply_events(self.folder)
        write(self.folder, "run.log", "event_kind = 0\nt_steps = 0.007\nt_wide = 0.01504\n")
        write(self.folder, "supply_events.dat", "time vdda outp outn hold\n0 0 0 0 0\n1e-3 3.6 nan 1.2 0\n2e-3 3.6 1 1 0\n")
        with self.assertRaises(figures.FigureError):
            figures.bench_supply_events(self.folder)
        write(self.folder, "supply_events.dat", "time vdda outp outn\n0 0 0 0\n1e-3 3.6 1 1\n2e-3 3.6 1 1\n")
        with self.assertRaises(figures.FigureError):
            figures.bench_supply_events(self.folder)

    def test_unknown_or_missing_event_kind_fails(self):
        self.write_events([(0, 0), (1e-3, 0.75), (7e-3, 0.75), (7.01e-3, 0), (13e-3, 0.75), (19e-3, 0.75)])
        write(self.folder, "run.log", "event_kind = 3\nt_steps = 0.007\nt_wide = 0.01504\n")
        with self.assertRaises(figures.FigureError):
            figures.bench_supply_events(self.folder)
        write(self.folder, "run.log", "t_steps = 0.007\nt_wide = 0.01504\n")
        with self.assertRaises(figures.FigureError):
            figures.bench_supply_events(self.folder)


class SupplySteps(Folder):
    # VDDA at 3.6 V steps to 3.1 V at 7 ms and back at 9.02 ms, to 4.1 V at 11.02 ms and back at
    # 13.04 ms, and to 4.5 V at 15.04 ms and back at 17.24 ms; the run ends at 19.5 ms
    SUPPLY = [(0, 0), (0.1e-3, 0), (0.11e-3, 3.6), (7e-3, 3.6), (7.01e-3, 3.1), (9.01e-3, 3.1), (9.02e-3, 3.6),
              (11.02e-3, 3.6), (11.03e-3, 4.1), (13.03e-3, 4.1), (13.04e-3, 3.6), (15.04e-3, 3.6),
              (15.14e-3, 4.5), (17.14e-3, 4.5), (17.24e-3, 3.6), (19.5e-3, 3.6)]
    END = 19.5e-3

    def write_steps(self, diff_points, hold_points=((0, 0), (19.5e-3, 0)), kind=2, start=7e-3, wide=15.04e-3):
        waves = [self.SUPPLY, list(diff_points), list(hold_points)]
        times, _ = corners([point for wave in waves for point in wave], end=self.END)
        vdda, diff, hold = ([figures.sample([t for t, _ in wave], [v for _, v in wave], time) for time in times]
                            for wave in waves)
        outp = [1.5 + d / 2 for d in diff]
        outn = [1.5 - d / 2 for d in diff]
        write(self.folder, "supply_events.dat",
              table(["time", "vdda", "outp", "outn", "hold"], zip(times, vdda, outp, outn, hold)))
        write(self.folder, "run.log", f"event_kind = {kind}\nt_steps = {start}\nt_wide = {wide}\n")

    def test_known_excursions(self):
        # settled at 0.75 V, 12 mV up after the first step, 7 mV down after the second, 40 mV after the wide one
        self.write_steps([(0, 0), (2e-3, 0.75), (7e-3, 0.75), (7.5e-3, 0.762), (8.5e-3, 0.75), (11.02e-3, 0.75),
                          (11.5e-3, 0.743), (12.5e-3, 0.75), (15.04e-3, 0.75), (15.5e-3, 0.79), (17e-3, 0.75),
                          (19.5e-3, 0.75)])
        result = figures.bench_supply_events(self.folder)
        self.assertAlmostEqual(result["settled_v"], 0.75, places=9)
        self.assertAlmostEqual(result["step_error_mv"], 12.0, places=6)
        self.assertAlmostEqual(result["wide_error_mv"], 40.0, places=6)
        self.assertEqual(result["holds"], 0)

    def test_worse_step_in_either_order(self):
        for first, second in ((0.009, -0.015), (-0.015, 0.009)):
            self.write_steps([(0, 0), (2e-3, 0.75), (7e-3, 0.75), (7.5e-3, 0.75 + first), (8.5e-3, 0.75),
                              (11.5e-3, 0.75 + second), (12.5e-3, 0.75), (19.5e-3, 0.75)])
            result = figures.bench_supply_events(self.folder)
            self.assertAlmostEqual(result["step_error_mv"], 15.0, places=6)
            self.assertAlmostEqual(result["wide_error_mv"], 0.0, places=6)

    def test_holds_are_counted(self):
        # the bridge is held twice after the steps start, and released between
        self.write_steps([(0, 0), (2e-3, 0.75), (19.5e-3, 0.75)],
                         hold_points=[(0, 3.6), (1e-3, 3.6), (1.01e-3, 0), (7.2e-3, 0), (7.21e-3, 3.1),
                                      (7.4e-3, 3.1), (7.41e-3, 0), (15.2e-3, 0), (15.21e-3, 4.5), (15.3e-3, 4.5),
                                      (15.31e-3, 0), (19.5e-3, 0)])
        self.assertEqual(figures.bench_supply_events(self.folder)["holds"], 2)

    def test_held_at_the_first_step_fails(self):
        self.write_steps([(0, 0), (2e-3, 0.75), (19.5e-3, 0.75)], hold_points=[(0, 3.6), (19.5e-3, 3.6)])
        with self.assertRaises(figures.FigureError):
            figures.bench_supply_events(self.folder)

    def test_unsettled_or_moved_output_fails(self):
        for points in ([(0, 0), (6.9e-3, 0.75), (19.5e-3, 0.75)], [(0, 0), (2e-3, 0.75), (7e-3, 0.75), (19e-3, 0.76),
                                                                      (19.5e-3, 0.76)]):
            self.write_steps(points)
            with self.assertRaises(figures.FigureError):
                figures.bench_supply_events(self.folder)

    def test_steps_outside_the_run_fail(self):
        self.write_steps([(0, 0), (2e-3, 0.75), (19.5e-3, 0.75)], start=16e-3, wide=15.04e-3)
        with self.assertRaises(figures.FigureError):
            figures.bench_supply_events(self.folder)


class Restart(Folder):
    STEP = 1e-6

    def sequence(self, wakes, widths=(5e-6, 50e-6), gap=4e-3):
        """PD high to 0.3 ms, then short power-downs gap apart; the output sits at 0 V from each
        falling edge of PD for that wake-up's time and at 2.0 V otherwise once first settled."""
        falls, rises = [0.3e-3], []
        for index, width in enumerate(widths):
            rise = (index + 1) * gap
            rises.append(rise)
            falls.append(rise + width)
        times = [k * self.STEP for k in range(int((len(widths) + 1) * gap / self.STEP) + 1)]
        rows = []
        for time in times:
            high = time < falls[0] or any(rise <= time < fall for rise, fall in zip(rises, falls[1:]))
            dark = time < falls[0] + 1e-3 or any(fall <= time < fall + wake for fall, wake in zip(falls[1:], wakes))
            off = high or dark
            rows.append([time, 3.6, 1.8 if high else 0.0, 0.0 if high else 1.2, 0.0 if off else 2.0])
        return rows

    def run_case(self, rows, pulses):
        write(self.folder, "restart.dat", table(["time", "vdda", "pd", "vbg", "diff"], rows))
        write(self.folder, "run.log", f"pulses = {pulses}\n")
        return figures.bench_restart(self.folder)

    def test_edges_in_each_direction(self):
        times, values = [0, 1, 2, 3, 4], [0, 2, 2, 0, 0]
        self.assertEqual(figures.edges(times, values, 1, True), [0.5])
        self.assertEqual(figures.edges(times, values, 1, False), [2.5])

    def test_known_wakeups_and_the_worse_in_either_order(self):
        for wakes in ((2.0e-3, 0.5e-3), (0.5e-3, 2.0e-3)):
            result = self.run_case(self.sequence(wakes), 2)
            self.assertAlmostEqual(result["wakeup_5us_ms"], wakes[0] * 1e3, delta=0.005)
            self.assertAlmostEqual(result["wakeup_50us_ms"], wakes[1] * 1e3, delta=0.005)
            self.assertAlmostEqual(result["wakeup_ms"], 2.0, delta=0.005)

    def test_vbg_start_after_each_enable_edge(self):
        rows = self.sequence((1e-3, 1e-3))
        for row in rows:
            if 4.005e-3 <= row[0] < 4.305e-3:
                row[3] = 0.5
        result = self.run_case(rows, 2)
        self.assertAlmostEqual(result["vbg_ms"], 0.3, delta=0.005)

    def test_output_still_moving_at_the_next_power_down_fails(self):
        with self.assertRaises(figures.FigureError):
            self.run_case(self.sequence((3.9e-3, 1e-3)), 2)

    def test_count_of_power_downs_checked(self):
        with self.assertRaises(figures.FigureError):
            self.run_case(self.sequence((1e-3, 1e-3)), 5)

    def test_ramp_start_from_ninety_percent(self):
        times = [k * 1e-5 for k in range(1001)]
        rows = [[t, 3.0 * min(t / 4e-3, 1.0), 0.0, 1.2 if t >= 5e-3 else 0.6, 0.0] for t in times]
        result = self.run_case(rows, 0)
        self.assertAlmostEqual(result["vbg_ms"], 1.4, delta=0.02)

    def test_missing_waveform_fails(self):
        write(self.folder, "run.log", "pulses = 5\n")
        with self.assertRaises(figures.FigureError):
            figures.bench_restart(self.folder)


class Resonance(unittest.TestCase):
    @staticmethod
    def bandpass(frequency, center, quality, gain=1.0):
        """|Z| of a second-order band-pass, whose half-power bandwidth is center / quality."""
        s = 1j * frequency / center
        return gain * abs((s / quality) / (1 + s / quality + s * s))

    def sweep(self, *peaks):
        frequencies = [1e4 * 10 ** (k / 200) for k in range(801)]
        return frequencies, [sum(self.bandpass(f, *peak) for peak in peaks) for f in frequencies]

    def test_known_q_sharp_and_broad(self):
        for quality in (5.0, 0.5):
            frequencies, magnitudes = self.sweep((2e6, quality))
            measured, peak = figures.resonance_q(frequencies, magnitudes)
            self.assertAlmostEqual(measured, quality, delta=0.02 * quality)
            self.assertAlmostEqual(peak, 2e6, delta=0.03 * 2e6)

    def test_higher_peak_in_either_order(self):
        for low, high in (((1e5, 20.0, 1.0), (5e6, 10.0, 3.0)), ((1e5, 20.0, 3.0), (5e6, 10.0, 1.0))):
            frequencies, magnitudes = self.sweep(low, high)
            measured, peak = figures.resonance_q(frequencies, magnitudes)
            expected = high if high[2] > low[2] else low
            self.assertAlmostEqual(peak, expected[0], delta=0.03 * expected[0])
            self.assertAlmostEqual(measured, expected[1], delta=0.05 * expected[1])

    def test_peak_at_the_sweep_edge_fails(self):
        frequencies = [1e4 * 10 ** (k / 200) for k in range(801)]
        with self.assertRaises(figures.FigureError):
            figures.resonance_q(frequencies, [f / 1e4 for f in frequencies])

    def test_falling_frequencies_fail(self):
        frequencies, magnitudes = self.sweep((2e6, 5.0))
        with self.assertRaises(figures.FigureError):
            figures.resonance_q(frequencies[::-1], magnitudes[::-1])


class WakeupSpan(Folder):
    def test_span_of_a_mid_code(self):
        # code 80 settles at 0.75 V after a reverse dip to -0.04 V and a peak at 0.86 V
        times, diff = corners([(0, 0), (2e-3, 0), (2.2e-3, -0.04), (3e-3, 0.86), (4e-3, 0.75), (20e-3, 0.75)])
        write(self.folder, "wakeup.dat", table(["time", "diff"], zip(times, diff)))
        write(self.folder, "run.log", "t_enable = 2e-3\n")
        result = figures.bench_wakeup(self.folder)
        self.assertAlmostEqual(result["span_low_v"], 0.04, places=9)
        self.assertAlmostEqual(result["span_high_v"], 0.11, places=9)
        self.assertAlmostEqual(result["span_v"], 0.11, places=9)

    def test_span_ignores_what_comes_before_the_enable_edge(self):
        times, diff = corners([(0, 0), (1e-3, -1.0), (1.5e-3, 0), (2e-3, 0), (3e-3, 0.76), (4e-3, 0.75),
                               (20e-3, 0.75)])
        write(self.folder, "wakeup.dat", table(["time", "diff"], zip(times, diff)))
        write(self.folder, "run.log", "t_enable = 2e-3\n")
        result = figures.bench_wakeup(self.folder)
        self.assertAlmostEqual(result["span_low_v"], 0.0, places=9)
        self.assertAlmostEqual(result["span_high_v"], 0.01, places=9)


def sine_samples(frequency, peak, offset, stop, phase=0.0):
    """A sine on an uneven grid of about 300 points a period, as a transient writes it."""
    times, time, k = [], 0.0, 0
    while time < stop:
        times.append(time)
        time += (0.6 + 0.8 * ((k * 7) % 5) / 4) / (300 * frequency)
        k += 1
    times.append(stop)
    return times, [offset + peak * math.sin(2 * math.pi * frequency * t + phase) for t in times]


class Fundamental(unittest.TestCase):
    def test_known_amplitude_on_a_large_offset(self):
        times, values = sine_samples(1e3, 1.6e-3, 2.5, 6e-3)
        amplitude = figures.fundamental(times, values, 1e3, 2e-3, 6e-3)
        self.assertAlmostEqual(abs(amplitude), 1.6e-3, delta=1e-7)

    def test_other_frequency_is_rejected(self):
        times, values = sine_samples(2e3, 1.0, 0.0, 6e-3)
        self.assertLess(abs(figures.fundamental(times, values, 1e3, 2e-3, 6e-3)), 1e-4)

    def test_part_of_a_period_fails(self):
        times, values = sine_samples(1e3, 1.0, 0.0, 6e-3)
        with self.assertRaises(figures.FigureError):
            figures.fundamental(times, values, 1e3, 2e-3, 5.5e-3)

    def test_window_outside_the_run_fails(self):
        times, values = sine_samples(1e3, 1.0, 0.0, 6e-3)
        with self.assertRaises(figures.FigureError):
            figures.fundamental(times, values, 1e3, 3e-3, 7e-3)


def rejection_transfer(frequency, floor_db=60.0, dips=((1e3, 20.0),)):
    """A supply transfer with a flat floor and a narrow peak at each (frequency, rejection in dB)."""
    transfer = 10 ** (-floor_db / 20)
    for centre, depth in dips:
        transfer += 10 ** (-depth / 20) / (1 + 40 * abs(math.log10(frequency / centre)))
    return transfer


class RejectionSweep(unittest.TestCase):
    FREQUENCIES = [10 ** (k / 10) for k in range(0, 61)]

    def test_worst_in_band_and_named_points(self):
        transfers = [rejection_transfer(f) for f in self.FREQUENCIES]
        worst, at, points = figures.rejection_sweep(self.FREQUENCIES, transfers)
        self.assertAlmostEqual(at, 1e3, delta=1e-6)
        self.assertAlmostEqual(worst, -20 * math.log10(rejection_transfer(1e3)), places=9)
        self.assertAlmostEqual(points["10"], -20 * math.log10(rejection_transfer(10.0)), places=9)
        self.assertEqual(sorted(points), ["10", "100k", "10k", "1k"])

    def test_worse_peak_in_either_order(self):
        for dips, expected in ((((100.0, 24.0), (1e4, 28.0)), 100.0), (((100.0, 28.0), (1e4, 24.0)), 1e4)):
            transfers = [rejection_transfer(f, dips=dips) for f in self.FREQUENCIES]
            self.assertAlmostEqual(figures.rejection_sweep(self.FREQUENCIES, transfers)[1], expected, delta=1e-3)

    def test_peaks_outside_the_band_are_ignored(self):
        transfers = [rejection_transfer(f, dips=((1e3, 30.0), (1e6, 10.0))) for f in self.FREQUENCIES]
        worst, at, _ = figures.rejection_sweep(self.FREQUENCIES, transfers)
        self.assertAlmostEqual(at, 1e3, delta=1e-6)
        self.assertGreater(worst, 29.0)

    def test_short_sweep_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.rejection_sweep(self.FREQUENCIES[:46], [1e-3] * 46)
        with self.assertRaises(figures.FigureError):
            figures.rejection_sweep([2 * f for f in self.FREQUENCIES], [1e-3] * 61)


class Psrr(Folder):
    FREQUENCIES = [10 ** (k / 10) for k in range(10, 61)]

    def write_run(self, worst=1e3, depths=(46.0, 40.0), tran_db=None, ripple_peak=0.05, held=False,
                  frequency=None, code=None, drop=None, noise="2.5e-04"):
        # Per code (00, FF): VBG passes its depth at the worst frequency, VCM follows it with 1.04,
        # VDAC - VCM is 0.417 VBG, and the output gains 1.665
        ac = {}
        for swept, depth in zip((0, 255), depths):
            rows = []
            for f in self.FREQUENCIES:
                vbg = rejection_transfer(f, floor_db=70.0, dips=((worst, depth),))
                vcm, dac = 1.04 * vbg, 0.417 * vbg
                rows.append([f, 1.665 * vbg, 0.0, vbg, 0.0, vcm, 0.0, vcm + dac, 0.0])
            write(self.folder, f"psrr_{swept}.dat", table(["frequency"] + ["v"] * 8, rows))
            ac[swept] = -20 * math.log10(1.665 * rejection_transfer(worst, floor_db=70.0, dips=((worst, depth),)))
        code_worst = min(ac, key=ac.get)
        tran_db = ac[code_worst] if tran_db is None else tran_db
        period = 1 / worst
        times, vdda = sine_samples(worst, ripple_peak, 3.6, 6 * period)
        gain = 10 ** (-tran_db / 20)
        diff = [1.99 + gain * (v - 3.6) for v in vdda]
        vbg = [1.2 + gain / 1.665 * (v - 3.6) for v in vdda]
        write(self.folder, "ripple.dat", table(["time", "vdda", "diff", "vbg"], zip(times, vdda, diff, vbg)))
        settled = {0: (1.25, 1.252, 1.757), 255: (1.75, 2.5, 0.51)}
        values = {"tran_vbg": 1.2, "tran_vcm": 1.25, "tran_vdac": settled[code_worst][0],
                  "tran_diff": settled[code_worst][1] - settled[code_worst][2]}
        for swept, (vdac, outp, outn) in settled.items():
            values.update({f"op{swept}_vbg": 1.2, f"op{swept}_vcm": 1.25, f"op{swept}_vdac": vdac,
                           f"op{swept}_outp": outp, f"op{swept}_outn": outn})
        values.update({"f_ripple": f"{frequency or worst:.6g}", "code_ripple": code_worst if code is None else code,
                       "ripple_start": f"{2 * period:.6g}", "ripple_stop": f"{6 * period:.6g}",
                       "hold_max": 3.55 if held else 1e-8, "clamp_max": 1e-8, "vdda_min": 3.55, "noise_rms": noise})
        write(self.folder, "run.log", "".join(f"{name} = {value}\n" for name, value in values.items() if name != drop))
        return ac

    def replace(self, old, new):
        with open(os.path.join(self.folder, "run.log")) as log:
            text = log.read()
        self.assertIn(old, text)
        write(self.folder, "run.log", text.replace(old, new))

    def test_known_rejection_and_worst_frequency(self):
        ac = self.write_run(worst=1e3)
        result = figures.bench_psrr(self.folder)
        self.assertAlmostEqual(result["psrr_db"], ac[255], delta=0.01)
        self.assertAlmostEqual(result["diff_psrr_0_db"], ac[0], delta=0.01)
        self.assertAlmostEqual(result["f_worst_hz"], 1e3, delta=0.01)
        self.assertEqual(result["code_worst"], 255)
        self.assertAlmostEqual(result["vbg_at_worst_db"], ac[255] + 20 * math.log10(1.665), delta=0.01)
        self.assertAlmostEqual(result["vbg_psrr_255_db"], ac[255] + 20 * math.log10(1.665), delta=0.01)
        self.assertAlmostEqual(result["dac_psrr_255_db"], result["vbg_psrr_255_db"] - 20 * math.log10(0.417), delta=0.01)
        self.assertAlmostEqual(result["vcm_psrr_255_db"], result["vbg_psrr_255_db"] - 20 * math.log10(1.04), delta=0.01)
        self.assertAlmostEqual(result["psrr_tran_db"], ac[255], delta=0.05)
        self.assertAlmostEqual(result["ripple_mvpp"], 100 * 10 ** (-ac[255] / 20), delta=0.002)
        self.assertAlmostEqual(result["noise_uv_rms"], 250.0, delta=1e-6)
        self.assertEqual(result["held"], 0)

    def test_worse_code_in_either_order(self):
        for depths, code in (((40.0, 46.0), 0), ((46.0, 40.0), 255)):
            ac = self.write_run(worst=1e3, depths=depths)
            result = figures.bench_psrr(self.folder)
            self.assertEqual(result["code_worst"], code, msg=str(depths))
            self.assertAlmostEqual(result["psrr_db"], min(ac.values()), delta=0.01)
            self.assertGreater(max(ac.values()) - result["psrr_db"], 5.0)

    def test_worse_transient_is_taken(self):
        ac = self.write_run(worst=1e4)
        self.write_run(worst=1e4, tran_db=ac[255] - 0.8)
        result = figures.bench_psrr(self.folder)
        self.assertAlmostEqual(result["psrr_db"], ac[255] - 0.8, delta=0.05)
        self.assertAlmostEqual(result["psrr_ac_db"], ac[255], delta=0.01)

    def test_transient_that_disagrees_fails_in_either_direction(self):
        for shift in (3.0, -3.0):
            ac = self.write_run(worst=100.0)
            self.write_run(worst=100.0, tran_db=ac[255] + shift)
            with self.assertRaises(figures.FigureError, msg=str(shift)):
                figures.bench_psrr(self.folder)

    def test_held_bridge_is_reported_with_the_transient(self):
        ac = self.write_run(worst=1e3)
        self.write_run(worst=1e3, tran_db=ac[255] - 20, held=True)
        result = figures.bench_psrr(self.folder)
        self.assertEqual(result["held"], 1)
        self.assertAlmostEqual(result["psrr_db"], ac[255] - 20, delta=0.05)

    def test_transient_at_another_frequency_or_code_fails(self):
        self.write_run(worst=1e3, frequency=1258.93)
        with self.assertRaises(figures.FigureError):
            figures.bench_psrr(self.folder)
        self.write_run(worst=1e3, code=0)
        with self.assertRaises(figures.FigureError):
            figures.bench_psrr(self.folder)
        self.write_run(worst=1e3, code=128)
        with self.assertRaises(figures.FigureError):
            figures.bench_psrr(self.folder)

    def test_ripple_of_twice_the_amplitude_fails(self):
        self.write_run(worst=1e3, ripple_peak=0.1)
        with self.assertRaises(figures.FigureError):
            figures.bench_psrr(self.folder)

    def test_false_operating_points_fail(self):
        for old, new in (("op255_vbg = 1.2", "op255_vbg = 2.89"), ("op0_vcm = 1.25", "op0_vcm = 3.4"),
                         ("op0_outp = 1.252", "op0_outp = 2.9")):
            self.write_run(worst=1e3)
            self.replace(old, new)
            with self.assertRaises(figures.FigureError, msg=new):
                figures.bench_psrr(self.folder)

    def test_missing_and_garbled_inputs_fail(self):
        for name in ("hold_max", "noise_rms", "op0_outn", "code_ripple"):
            self.write_run(worst=1e3, drop=name)
            with self.assertRaises(figures.FigureError, msg=name):
                figures.bench_psrr(self.folder)
        for noise in ("nan", "-nan", "0"):
            self.write_run(worst=1e3, noise=noise)
            with self.assertRaises(figures.FigureError, msg=noise):
                figures.bench_psrr(self.folder)
        self.write_run(worst=1e3)
        os.remove(os.path.join(self.folder, "ripple.dat"))
        with self.assertRaises(figures.FigureError):
            figures.bench_psrr(self.folder)
        self.write_run(worst=1e3)
        write(self.folder, "psrr_0.dat", "frequency a b\n10 1 x\n")
        with self.assertRaises(figures.FigureError):
            figures.bench_psrr(self.folder)


class Command(Folder):
    def test_garbled_input_exits_non_zero(self):
        write(self.folder, "run.log", "t_code1 = 8.6e-3\nt_code2 = 9.2e-3\n")
        write(self.folder, "transfer.dat", "time diff\n0 x\n1 2\n")
        script = os.path.join(HERE, "..", "benches", "post", "figures.py")
        result = subprocess.run([sys.executable, script, "transfer"], env=dict(os.environ, SIGNOFF_DIR=self.folder),
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
