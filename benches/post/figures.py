#!/usr/bin/env python3
"""Figures of the jonpzdrv testbenches"""

import cmath
import math
import os
import re
import sys

LSB_V = 2.5 / 255
CODE_SPAN_V = 2.5
CODE_ZERO_V = -0.5


class FigureError(Exception):
    pass


# Readers

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s+(?:from|at|to|targ|trig)=.*)?\s*$")


def read_values(path, names):
    """Return the named `name = value` lines of an ngspice log; every name must be there once."""
    if not os.path.exists(path):
        raise FigureError(f"{path}: missing")
    found = {}
    with open(path) as log:
        for line in log:
            match = ASSIGNMENT.match(line)
            if not match or match.group(1) not in names:
                continue
            name, text = match.groups()
            if not re.fullmatch(NUMBER, text):
                raise FigureError(f"{path}: {name} is not a number: {text!r}")
            if name in found:
                raise FigureError(f"{path}: {name} printed twice")
            found[name] = float(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{path}: no value for {', '.join(missing)}")
    return found


def read_table(path, columns):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into a list per column."""
    if not os.path.exists(path):
        raise FigureError(f"{path}: missing")
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    if len(lines) < 3:
        raise FigureError(f"{path}: fewer than two rows")
    header, rows = lines[0], lines[1:]
    if len(header) != columns:
        raise FigureError(f"{path}: {len(header)} columns, expected {columns}")
    data = [[] for _ in range(columns)]
    for number, row in enumerate(rows, start=2):
        if len(row) != columns:
            raise FigureError(f"{path}: line {number} has {len(row)} fields")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise FigureError(f"{path}: line {number} is not numeric")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise FigureError(f"{path}: line {number} holds nan or inf")
        for column, value in zip(data, values):
            column.append(value)
    return data


# Transfer

def ideal_output(code):
    return CODE_ZERO_V + CODE_SPAN_V * code / 255


def function_error_mv(outputs):
    """Worst deviation in mV of the settled outputs {code: volts} from the ideal line."""
    if not outputs:
        raise FigureError("no settled outputs")
    return max(abs(volts - ideal_output(code)) for code, volts in outputs.items()) * 1e3


def endpoint_fit(codes, outputs):
    """Outputs in code order and the LSB of their endpoint fit; the sweep holds each code 0 to 255 once."""
    pairs = sorted(zip(codes, outputs))
    rounded = [round(code) for code, _ in pairs]
    if rounded != list(range(256)) or any(abs(code - whole) > 1e-6 for (code, _), whole in zip(pairs, rounded)):
        raise FigureError("the sweep must hold each code 0 to 255 exactly once")
    volts = [value for _, value in pairs]
    span = volts[255] - volts[0]
    if span <= 0:
        raise FigureError("output does not rise from code 00 to code FF")
    return volts, span / 255


def fit_errors(volts, lsb):
    """Signed deviation of each code's output from the endpoint line, in LSB of the fit."""
    return [(volts[code] - (volts[0] + lsb * code)) / lsb for code in range(256)]


def inl_profile(codes, outputs):
    """Signed endpoint-fit INL of each code 0 to 255, in LSB of the endpoint fit."""
    return fit_errors(*endpoint_fit(codes, outputs))


def linearity(codes, outputs):
    """Endpoint-fit INL, DNL (in LSB of the endpoint fit) and gain error (%) over all 256 codes."""
    volts, lsb = endpoint_fit(codes, outputs)
    inl = max(abs(error) for error in fit_errors(volts, lsb))
    dnl = max(abs((volts[code] - volts[code - 1]) / lsb - 1) for code in range(1, 256))
    gain_error = ((volts[255] - volts[0]) / CODE_SPAN_V - 1) * 100
    return inl, dnl, gain_error


# Loop stability

def return_ratio(voltage_a, voltage_b, current_b):
    """Tian's return ratio from a voltage-injection run (voltages either side of the break, a on the
    driving side) and a current-injection run of 1 A (current from a into b through the probe)."""
    if voltage_b == 0:
        raise FigureError("probe reads zero")
    voltage_ratio = -voltage_a / voltage_b
    # Tian's (Tv*Ti - 1)/(Tv + Ti + 2) with Ti = (1 - ib)/ib, multiplied through by ib, which a gate
    # on the load side makes exactly zero.
    return (voltage_ratio * (1 - current_b) - current_b) / (1 + current_b * (1 + voltage_ratio))


def phase_margin(frequencies, ratios):
    """Worst phase margin (deg) over every downward unity crossing, and the low-frequency gain (dB)."""
    if len(frequencies) < 2 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise FigureError("frequencies must rise")
    magnitudes = [abs(ratio) for ratio in ratios]
    if magnitudes[0] <= 1:
        raise FigureError("loop gain is below one at the lowest frequency")
    phases = [math.degrees(cmath.phase(ratios[0]))]
    for ratio in ratios[1:]:
        step = math.degrees(cmath.phase(ratio)) - phases[-1]
        step -= 360 * round(step / 360)
        phases.append(phases[-1] + step)
    if abs(phases[0]) > 90:
        raise FigureError("positive feedback at the lowest frequency")
    margins = []
    for index in range(1, len(ratios)):
        if magnitudes[index - 1] > 1 >= magnitudes[index]:
            low, high = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
            share = low / (low - high)
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            margins.append(180 + phase)
    if not margins:
        raise FigureError("loop gain never falls through one")
    return min(margins), 20 * math.log10(magnitudes[0])


def loop_case(voltage_path, current_path):
    """Phase margin and gain of one probe case: frequency, va and vb from the voltage-injection run,
    frequency and ib from the current-injection run."""
    frequencies, *voltages = read_table(voltage_path, 5)
    current_frequencies, *currents = read_table(current_path, 3)
    if len(frequencies) != len(current_frequencies) or any(
            abs(a - b) > 1e-9 * a for a, b in zip(frequencies, current_frequencies)):
        raise FigureError(f"{voltage_path} and {current_path} have different frequencies")
    ratios = []
    for index in range(len(frequencies)):
        voltage_a = complex(voltages[0][index], voltages[1][index])
        voltage_b = complex(voltages[2][index], voltages[3][index])
        current_b = complex(currents[0][index], currents[1][index])
        ratios.append(return_ratio(voltage_a, voltage_b, current_b))
    return phase_margin(frequencies, ratios)


# Time-domain settling

def settle_time(times, values, start, final, tolerance):
    """Time from start until the signal last leaves final +/- tolerance."""
    if start >= times[-1]:
        raise FigureError("event after the end of the run")
    last_out = None
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > tolerance:
            last_out = time
    if last_out is None:
        return 0.0
    if last_out >= times[-1]:
        raise FigureError("never settled")
    return last_out - start


def lowest(times, values, start, stop):
    """Lowest value from start to stop."""
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if len(inside) < 2:
        raise FigureError(f"too few points from {start:g} s to {stop:g} s")
    return min(inside)


def settled_value(times, values, stop, window):
    """Mean of the last window before stop, which must be flat within 1 LSB."""
    tail = [value for time, value in zip(times, values) if stop - window <= time <= stop]
    if len(tail) < 2:
        raise FigureError(f"too few points before {stop:g} s")
    if max(tail) - min(tail) > LSB_V:
        raise FigureError(f"the output has not settled by {stop:g} s")
    return sum(tail) / len(tail)


def step_excursion(times, values, start, stop, window):
    """Settled value of a step that runs from start to stop (the mean of its last window), and how
    far the signal went past it in the step's own direction."""
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if len(inside) < 2 or stop - start <= window:
        raise FigureError(f"too few points in the step from {start:g} s to {stop:g} s")
    settled = settled_value(times, values, stop, window)
    direction = 1 if settled >= inside[0] else -1
    return settled, max(direction * (value - settled) for value in inside)


# Benches

def bench_function(folder):
    codes = [0x00, 0x33, 0x80, 0xCC, 0xFF]
    names = [f"out_{code:02x}" for code in codes]
    values = read_values(os.path.join(folder, "run.log"), names + ["refdiff"])
    outputs = {code: values[name] for code, name in zip(codes, names)}
    return {"error_mv": function_error_mv(outputs), "refdiff_mv": values["refdiff"] * 1e3}


def sample(times, values, instant):
    """Linear interpolation of a waveform at one instant inside it."""
    if not times[0] <= instant <= times[-1]:
        raise FigureError(f"no data at {instant:g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    share = (instant - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def staircase(times, values, first_step, second_step, codes=256, point=0.95):
    """Settled value of each code of a counting staircase whose codes 1 and 2 start at the given
    times, read at the same share of every step."""
    step = second_step - first_step
    if step <= 0:
        raise FigureError("code 2 does not start after code 1")
    start = first_step - step
    return [sample(times, values, start + (code + point) * step) for code in range(codes)]


def transfer_outputs(folder):
    """Settled differential output of each code 0 to 255 from a transfer run."""
    edges = read_values(os.path.join(folder, "run.log"), ["t_code1", "t_code2"])
    times, diff = read_table(os.path.join(folder, "transfer.dat"), 2)
    return staircase(times, diff, edges["t_code1"], edges["t_code2"])


def bench_transfer(folder):
    outputs = transfer_outputs(folder)
    inl, dnl, gain_error = linearity(list(range(256)), outputs)
    return {"inl_lsb": inl, "dnl_lsb": dnl, "gain_error_pct": gain_error,
            "out_00_v": outputs[0], "out_ff_v": outputs[255]}


POINT_NODES = ["vbg", "vcm", "vdac"]
POINT_SHARE = 0.01
POINT_DIFF_V = LSB_V / 2


def check_point(values, prefix, nodes=POINT_NODES, output=True):
    """Raise unless the loop's operating point (prefix_op_*) lies within 1% of the settled transient
    (tran_*) on every reference node in nodes, and, with output, its differential output within
    0.5 LSB."""
    for node in nodes:
        settled, point = values[f"tran_{node}"], values[f"{prefix}_{node}"]
        if settled <= 0 or abs(point - settled) > POINT_SHARE * settled:
            raise FigureError(f"{prefix}: {node.upper()} is {point:.4g} V at the operating point "
                              f"against {settled:.4g} V settled")
    if not output:
        return
    diff = values[f"{prefix}_outp"] - values[f"{prefix}_outn"]
    if abs(diff - values["tran_diff"]) > POINT_DIFF_V:
        raise FigureError(f"{prefix}: OUTP - OUTN is {diff:.4g} V at the operating point "
                          f"against {values['tran_diff']:.4g} V settled")


def bench_ladder(folder):
    """Endpoint-fit INL and DNL of the current into IOUT over a DC sweep of the 256 codes, and the
    full-scale current."""
    codes, currents = read_table(os.path.join(folder, "ladder.dat"), 2)
    inl, dnl, _ = linearity(codes, currents)
    full_scale = currents[codes.index(max(codes))]
    return {"inl_lsb": inl, "dnl_lsb": dnl, "ifs_ua": full_scale * 1e6}


def resonance_q(frequencies, magnitudes):
    """Q of the highest peak of an impedance, its frequency over its half-power bandwidth. The peak must
    lie inside the sweep and fall to half power on both sides."""
    if len(frequencies) < 3 or len(frequencies) != len(magnitudes):
        raise FigureError("too few points for a resonance")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise FigureError("frequencies must rise")
    peak = max(range(len(magnitudes)), key=lambda index: magnitudes[index])
    half = magnitudes[peak] / math.sqrt(2)

    # Interpolate each half-power crossing in log frequency and log magnitude
    def crossing(index, other):
        low, high = math.log(magnitudes[index] / half), math.log(magnitudes[other] / half)
        share = low / (low - high)
        return math.exp(math.log(frequencies[index]) + share * math.log(frequencies[other] / frequencies[index]))

    below = [index for index in range(peak) if magnitudes[index] < half]
    above = [index for index in range(peak + 1, len(magnitudes)) if magnitudes[index] < half]
    if not below or not above:
        raise FigureError("the impedance peak does not fall to half power on both sides inside the sweep")
    lower = crossing(below[-1] + 1, below[-1])
    upper = crossing(above[0] - 1, above[0])
    return frequencies[peak] / (upper - lower), frequencies[peak]


def bench_loop(folder):
    suffix = ".v.dat"
    cases = sorted(name[5:-len(suffix)] for name in os.listdir(folder)
                   if name.startswith("loop_") and name.endswith(suffix))
    if not cases:
        raise FigureError(f"{folder}: no loop_*{suffix}")
    prefixes = ["op"] + (["atest_op"] if "atest" in cases else [])
    names = [f"tran_{node}" for node in POINT_NODES + ["diff"]]
    names += [f"{prefix}_{node}" for prefix in prefixes for node in POINT_NODES + ["outp", "outn"]]
    values = read_values(os.path.join(folder, "run.log"), names)
    for prefix in prefixes:
        check_point(values, prefix)
    figures = {}
    for case in cases:
        margin, gain = loop_case(os.path.join(folder, f"loop_{case}.v.dat"), os.path.join(folder, f"loop_{case}.i.dat"))
        figures[f"pm_{case}_deg"] = margin
        figures[f"gain_{case}_db"] = gain
    figures["pm_deg"] = min(figures[f"pm_{case}_deg"] for case in cases)
    output = os.path.join(folder, "output_unloaded.dat")
    if os.path.exists(output):
        frequencies, magnitudes = read_table(output, 2)
        figures["output_q"], figures["output_peak_hz"] = resonance_q(frequencies, magnitudes)
    return figures


def bench_wakeup(folder):
    values = read_values(os.path.join(folder, "run.log"), ["t_enable"])
    times, diff = read_table(os.path.join(folder, "wakeup.dat"), 2)
    final, overshoot = step_excursion(times, diff, values["t_enable"], times[-1], 0.5e-3)
    settle = settle_time(times, diff, values["t_enable"], final, LSB_V / 2)
    after = [value for time, value in zip(times, diff) if time >= values["t_enable"]]
    low, high = span_excess(after, final)
    return {"t_settle_ms": settle * 1e3, "final_v": final,
            "diff_min_v": lowest(times, diff, values["t_enable"], times[-1]), "overshoot_v": overshoot,
            "span_low_v": low, "span_high_v": high, "span_v": max(low, high)}


def bench_startup(folder):
    """Worst time for VBG to come within 1% of its final value after the ramp, the enable edge and
    the supply dip, each judged up to the start of the next disturbance."""
    windows = {"ramp": ("t_ramp", "t_disable"), "enable": ("t_enable", "t_dip_start"), "dip": ("t_dip", None)}
    names = sorted({name for pair in windows.values() for name in pair if name}) + ["vbg_final"]
    values = read_values(os.path.join(folder, "run.log"), names)
    times, vbg = read_table(os.path.join(folder, "startup.dat"), 2)
    figures = {}
    for event, (start, stop) in windows.items():
        end = values[stop] if stop else times[-1] + 1
        inside = [(time, value) for time, value in zip(times, vbg) if time < end]
        settle = settle_time([time for time, _ in inside], [value for _, value in inside], values[start],
                             values["vbg_final"], 0.01 * values["vbg_final"])
        figures[f"{event}_ms"] = settle * 1e3
    figures["t_start_ms"] = max(figures.values())
    times, diff = read_table(os.path.join(folder, "startup_diff.dat"), 2)
    figures["diff_min_v"] = lowest(times, diff, values["t_dip_start"], times[-1])
    return figures


def edges(times, values, level, rising):
    """Times at which the waveform crosses level in one direction, interpolated between points."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before >= level > after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


RESTART_WINDOW = 0.5e-3


def restart_wakeups(times, pd, diff):
    """Wake-up of each short power-down after the first enable: from PD's falling edge to the last exit
    of 0.5 LSB about the output settled before the next power-down, keyed by the power-down's width
    in whole microseconds."""
    level = 0.5 * max(pd)
    if level <= 0:
        raise FigureError("PD never rises")
    falls, rises = edges(times, pd, level, False), edges(times, pd, level, True)
    if len(falls) < 2 or len(rises) != len(falls) - 1:
        raise FigureError(f"PD falls {len(falls)} times and rises {len(rises)} times after the first enable")
    wakeups = {}
    for index, (rise, fall) in enumerate(zip(rises, falls[1:])):
        if not falls[index] < rise < fall:
            raise FigureError(f"PD's edges at {rise:g} s and {fall:g} s are out of order")
        end = rises[index + 1] if index + 1 < len(rises) else times[-1]
        before = settled_value(times, diff, rise, RESTART_WINDOW)
        final = settled_value(times, diff, end, RESTART_WINDOW)
        if abs(final - before) > LSB_V / 2:
            raise FigureError(f"the output sits at {final:.4f} V at {end:g} s, not back at its {before:.4f} V "
                              f"from before the power-down at {rise:g} s")
        inside = [(time, value) for time, value in zip(times, diff) if time < end]
        settle = settle_time([time for time, _ in inside], [value for _, value in inside], fall, final, LSB_V / 2)
        wakeups[round((fall - rise) * 1e6)] = settle
    return wakeups


def bench_restart(folder):
    """Case 1: the wake-up after each short power-down and VBG's start after each enable edge.
    Case 2: VBG's start from VDDA at 90% of its level on a ramp with PD low."""
    pulses = read_values(os.path.join(folder, "run.log"), ["pulses"])["pulses"]
    times, vdda, pd, vbg, diff = read_table(os.path.join(folder, "restart.dat"), 5)
    final = settled_value(times, vbg, times[-1], RESTART_WINDOW)
    if pulses == 0:
        ramp = edges(times, vdda, 0.9 * vdda[-1], True)
        if len(ramp) != 1:
            raise FigureError(f"VDDA crosses 90% of its level {len(ramp)} times, expected 1")
        return {"vbg_ms": settle_time(times, vbg, ramp[0], final, 0.01 * final) * 1e3}
    wakeups = restart_wakeups(times, pd, diff)
    if len(wakeups) != pulses:
        raise FigureError(f"{len(wakeups)} power-downs of different widths, expected {pulses:g}")
    figures = {f"wakeup_{width}us_ms": settle * 1e3 for width, settle in sorted(wakeups.items())}
    figures["wakeup_ms"] = max(wakeups.values()) * 1e3
    level = 0.5 * max(pd)
    falls, rises = edges(times, pd, level, False), edges(times, pd, level, True)
    starts = []
    for index, fall in enumerate(falls):
        end = rises[index] if index < len(rises) else times[-1] + 1
        inside = [(time, value) for time, value in zip(times, vbg) if time < end]
        starts.append(settle_time([time for time, _ in inside], [value for _, value in inside], fall, final,
                                  0.01 * final))
    figures["vbg_ms"] = max(starts) * 1e3
    return figures


def bench_supply(folder):
    return {"idd_ua": -read_values(os.path.join(folder, "run.log"), ["i_vdda"])["i_vdda"] * 1e6}


def bench_powerdown(folder):
    values = read_values(os.path.join(folder, "run.log"), ["i_vdda", "i_startup", "out_min"])
    return {"idd_na": -values["i_vdda"] * 1e9, "startup_na": abs(values["i_startup"]) * 1e9,
            "out_min_v": values["out_min"]}


def bench_atest(folder):
    nodes = ["vbg", "vrefl", "vdac"]
    names = [f"{node}_{kind}" for node in nodes for kind in ("before", "atest")] + ["core_min", "core_run"]
    values = read_values(os.path.join(folder, "run.log"), names)
    figures = {f"{node}_error_mv": abs(values[f"{node}_atest"] - values[f"{node}_before"]) * 1e3 for node in nodes}
    figures["error_mv"] = max(figures.values())
    figures["core_ratio"] = values["core_min"] / values["core_run"]
    return figures


def bridge_levels(vcm, vrefl, vdac):
    """Ideal OUTP and OUTN of the bridge for its three input levels."""
    outp = vcm + 2.5 * (vdac - vcm)
    outn = vcm + (vcm - vrefl) - 2.5 * (vdac - vcm)
    return outp, outn


def bench_swing(folder):
    """Worst margin of the settled outputs to either rail, and each output's worst error against
    its ideal level, over code 00 and code FF with VBG 4% low and 4% high."""
    cases = ["low_00", "low_ff", "high_00", "high_ff"]
    names = [f"{node}_{case}" for case in cases for node in ("outp", "outn", "vcm", "vrefl", "vdac")]
    values = read_values(os.path.join(folder, "run.log"), names + ["vdda_level"])
    rail = values["vdda_level"]
    figures = {"outp_error_mv": 0.0, "outn_error_mv": 0.0}
    margins = []
    for case in cases:
        ideal = bridge_levels(values[f"vcm_{case}"], values[f"vrefl_{case}"], values[f"vdac_{case}"])
        for node, level in zip(("outp", "outn"), ideal):
            if not 0 < level < rail:
                raise FigureError(f"ideal {node} level {level:.3f} V at {case} is outside the supply")
            output = values[f"{node}_{case}"]
            figures[f"{node}_error_mv"] = max(figures[f"{node}_error_mv"], abs(output - level) * 1e3)
            margins.append(min(output, rail - output))
    figures["error_mv"] = max(figures["outp_error_mv"], figures["outn_error_mv"])
    figures["margin_v"] = min(margins)
    return figures


def bench_bandgap_tc(folder):
    settled = read_values(os.path.join(folder, "run.log"), ["tran_vbg_cold", "tran_vbg_hot"])
    temperatures, vbg = read_table(os.path.join(folder, "bandgap_tc.dat"), 2)
    span = max(temperatures) - min(temperatures)
    if span < 100:
        raise FigureError("temperature sweep spans less than 100 C")
    ends = {"cold": vbg[temperatures.index(min(temperatures))], "hot": vbg[temperatures.index(max(temperatures))]}
    for end, swept in ends.items():
        reference = settled[f"tran_vbg_{end}"]
        if reference <= 0 or abs(swept - reference) > POINT_SHARE * reference:
            raise FigureError(f"VBG is {swept:.4g} V in the sweep's {end} end against {reference:.4g} V settled")
    mean = sum(vbg) / len(vbg)
    if mean <= 0:
        raise FigureError("VBG is not positive")
    return {"drift_ppm": (max(vbg) - min(vbg)) / (mean * span) * 1e6, "vbg_mean_v": mean}


def bench_sequencing(folder):
    names = ["i_absent", "i_late", "piezo_max", "common_max", "atest_max"]
    values = read_values(os.path.join(folder, "run.log"), names)
    return {"idd_na": max(-values["i_absent"], -values["i_late"]) * 1e9,
            "piezo_max_v": values["piezo_max"], "common_max_v": values["common_max"],
            "atest_mv": values["atest_max"] * 1e3}


def bench_codestep(folder):
    """Lowest and highest bridge output, lowest differential output and the worse overshoot of a
    step from code FF to 00 and the step back to FF."""
    names = ["outp_min", "outn_min", "outp_max", "outn_max", "vdda_level", "t_down", "t_up"]
    values = read_values(os.path.join(folder, "run.log"), names)
    times, diff = read_table(os.path.join(folder, "codestep.dat"), 2)
    figures = {"low_v": min(values["outp_min"], values["outn_min"]),
               "over_v": max(values["outp_max"], values["outn_max"]) - values["vdda_level"]}
    steps = {"down": (values["t_down"], values["t_up"]), "up": (values["t_up"], times[-1])}
    settled = {}
    for name, (start, stop) in steps.items():
        settled[name], figures[f"{name}_overshoot_v"] = step_excursion(times, diff, start, stop, 0.5e-3)
    if not settled["down"] < settled["up"]:
        raise FigureError("the step to code 00 does not settle below the step back to FF")
    figures["overshoot_v"] = max(figures["down_overshoot_v"], figures["up_overshoot_v"])
    figures["diff_min_v"] = lowest(times, diff, values["t_down"], times[-1])
    return figures


# Supply events

SUPPLY_SHARE = 0.99
SETTLED_WINDOW = 0.5e-3


def span_excess(diff, settled):
    """How far the differential output goes below min(0, settled) and above max(0, settled)."""
    if not diff:
        raise FigureError("no differential output")
    return min(0.0, settled) - min(diff), max(diff) - max(0.0, settled)


def supply_windows(times, vdda):
    """End of the first ramp, start of the event and the supply's return, each where VDDA crosses
    99% of its final level."""
    level = vdda[-1]
    if level <= 0:
        raise FigureError("VDDA ends at or below 0 V")
    edge = SUPPLY_SHARE * level
    # Take a rising crossing at the point after it and a falling one at the point before it.
    crossings = [times[index] if vdda[index] >= edge else times[index - 1] for index in range(1, len(times))
                 if (vdda[index - 1] < edge) != (vdda[index] < edge)]
    if len(crossings) != 3:
        raise FigureError(f"VDDA crosses 99% of its level {len(crossings)} times, expected 3 (ramp, event, return)")
    return crossings


def above_supply(times, output, vdda):
    """Highest level of an output above VDDA."""
    if not len(times) == len(output) == len(vdda):
        raise FigureError("output and VDDA differ in length")
    return max(out - supply for out, supply in zip(output, vdda))


def supply_events(times, vdda, outp, outn):
    """Span excess, output levels and recovery times of a supply ramp followed by a supply event."""
    ramp_end, event, back = supply_windows(times, vdda)
    diff = [p - n for p, n in zip(outp, outn)]
    final = settled_value(times, diff, times[-1], SETTLED_WINDOW)
    before = settled_value(times, diff, event, SETTLED_WINDOW)
    if abs(before - final) > LSB_V / 2:
        raise FigureError(f"the output settles at {before:.4f} V before the event and {final:.4f} V after it")
    low, high = span_excess(diff, final)
    inside = [(time, value) for time, value in zip(times, diff) if time < event]
    ramp = settle_time([time for time, _ in inside], [value for _, value in inside], ramp_end, before, LSB_V / 2)
    recovery = settle_time(times, diff, back, final, LSB_V / 2)
    figures = {"settled_v": final, "diff_min_v": min(diff), "diff_max_v": max(diff),
               "span_low_v": low, "span_high_v": high, "span_v": max(low, high),
               "outp_min_v": min(outp), "outn_min_v": min(outn),
               "outp_over_v": above_supply(times, outp, vdda), "outn_over_v": above_supply(times, outn, vdda),
               "ramp_ms": ramp * 1e3, "event_ms": recovery * 1e3}
    figures["out_min_v"] = min(figures["outp_min_v"], figures["outn_min_v"])
    figures["over_v"] = max(figures["outp_over_v"], figures["outn_over_v"])
    figures["recovery_ms"] = max(figures["ramp_ms"], figures["event_ms"])
    return figures


def crossings_up(times, values, reference, start):
    """How many times the waveform rises through half the reference waveform from start on."""
    above = [value > 0.5 * level for time, value, level in zip(times, values, reference) if time >= start]
    return sum(1 for before, after in zip(above, above[1:]) if after and not before)


def supply_steps(times, vdda, diff, hold, start, wide):
    """Worst departure of the differential output from its settled value through the 0.5 V steps
    (start to wide) and through the step across the range (wide on), and how often the bridge was
    held again from start on."""
    if not times[0] < start < wide < times[-1]:
        raise FigureError(f"the steps at {start:g} s and {wide:g} s lie outside the run")
    settled = settled_value(times, diff, start, SETTLED_WINDOW)
    final = settled_value(times, diff, times[-1], SETTLED_WINDOW)
    if abs(final - settled) > LSB_V / 2:
        raise FigureError(f"the output settles at {settled:.4f} V before the steps and {final:.4f} V after them")
    if sample(times, hold, start) > 0.5 * sample(times, vdda, start):
        raise FigureError("the bridge is still held when the steps start")
    windows = {"step": (start, wide), "wide": (wide, times[-1] + 1)}
    figures = {"settled_v": settled}
    for name, (begin, end) in windows.items():
        inside = [abs(value - settled) for time, value in zip(times, diff) if begin <= time < end]
        if len(inside) < 2:
            raise FigureError(f"too few points from {begin:g} s")
        figures[f"{name}_error_mv"] = max(inside) * 1e3
    figures["holds"] = float(crossings_up(times, hold, vdda, start))
    return figures


def bench_supply_events(folder):
    """The ramp and event figures of cases 1 to 4, or the step figures of case 5."""
    values = read_values(os.path.join(folder, "run.log"), ["event_kind", "t_steps", "t_wide"])
    times, vdda, outp, outn, hold = read_table(os.path.join(folder, "supply_events.dat"), 5)
    if values["event_kind"] == 2:
        diff = [p - n for p, n in zip(outp, outn)]
        return supply_steps(times, vdda, diff, hold, values["t_steps"], values["t_wide"])
    if values["event_kind"] not in (0, 1):
        raise FigureError(f"unknown supply event {values['event_kind']:g}")
    return supply_events(times, vdda, outp, outn)


# Supply rejection

REJECTION_BAND_HZ = (10.0, 100e3)
REJECTION_POINTS_HZ = {"10": 10.0, "1k": 1e3, "10k": 10e3, "100k": 100e3}
RIPPLE_PEAK_V = 0.05
RIPPLE_AGREEMENT_DB = 2.0


def rejection_db(transfer):
    """Rejection in dB of a transfer from the supply to a node."""
    if transfer == 0:
        raise FigureError("the transfer from the supply is exactly zero")
    return -20 * math.log10(abs(transfer))


def same_frequency(a, b):
    """Equal within the six digits that ngspice prints."""
    return abs(a - b) <= 1e-5 * max(abs(a), abs(b))


def fundamental(times, values, frequency, start, stop):
    """Complex peak amplitude at frequency over the whole periods from start to stop, with the mean
    taken out first and the waveform integrated piecewise by the trapezoidal rule."""
    periods = (stop - start) * frequency
    if frequency <= 0 or round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise FigureError(f"{start:g} s to {stop:g} s is not a whole number of periods at {frequency:g} Hz")
    if not times[0] <= start < stop <= times[-1]:
        raise FigureError(f"no data from {start:g} s to {stop:g} s")
    inside = [(time, value) for time, value in zip(times, values) if start < time < stop]
    if len(inside) < 20 * round(periods):
        raise FigureError(f"fewer than 20 points a period from {start:g} s to {stop:g} s")
    points = [(start, sample(times, values, start))] + inside + [(stop, sample(times, values, stop))]
    steps = list(zip(points, points[1:]))
    mean = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in steps) / (stop - start)
    omega = 2 * math.pi * frequency
    total = 0
    for (t0, v0), (t1, v1) in steps:
        total += (t1 - t0) * ((v0 - mean) * cmath.exp(-1j * omega * t0)
                              + (v1 - mean) * cmath.exp(-1j * omega * t1)) / 2
    return 2 * total / (stop - start)


def rejection_sweep(frequencies, transfers):
    """Worst rejection (dB) inside the band and its frequency, and the rejection at each named point."""
    if len(frequencies) < 2 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise FigureError("frequencies must rise")
    low, high = REJECTION_BAND_HZ
    if frequencies[0] > low * (1 + 1e-6) or frequencies[-1] < high * (1 - 1e-6):
        raise FigureError(f"the sweep does not cover {low:g} Hz to {high:g} Hz")
    band = [(rejection_db(transfer), frequency) for frequency, transfer in zip(frequencies, transfers)
            if low * (1 - 1e-6) <= frequency <= high * (1 + 1e-6)]
    worst, at = min(band)
    points = {}
    for name, target in REJECTION_POINTS_HZ.items():
        matches = [transfer for frequency, transfer in zip(frequencies, transfers)
                   if same_frequency(frequency, target)]
        if not matches:
            raise FigureError(f"the sweep has no point at {target:g} Hz")
        points[name] = rejection_db(matches[0])
    return worst, at, points


PSRR_CODES = (0, 255)
POINT_IDEAL_V = 0.125  # the function row's bound on a settled output against the ideal line


def bench_psrr(folder):
    """Rejection of VDDA at the differential output, VBG, VCM and VDAC - VCM from the AC sweeps at codes
    00 and FF, the worst frequency and code, a transient there that must confirm it, and the output
    noise. The transient's code has its sweep's point checked against the transient's settled point;
    the other code's point its references against the same, and its output against the ideal line."""
    names = [f"tran_{node}" for node in POINT_NODES + ["diff"]]
    names += [f"op{code}_{node}" for code in PSRR_CODES for node in POINT_NODES + ["outp", "outn"]]
    names += ["f_ripple", "code_ripple", "ripple_start", "ripple_stop", "hold_max", "clamp_max", "vdda_min",
              "noise_rms"]
    values = read_values(os.path.join(folder, "run.log"), names)
    if values["code_ripple"] not in PSRR_CODES:
        raise FigureError(f"the transient ran at code {values['code_ripple']:g}, not at a swept code")
    figures = {}
    worst = None
    for code in PSRR_CODES:
        prefix = f"op{code}"
        if code == values["code_ripple"]:
            check_point(values, prefix)
        else:
            check_point(values, prefix, nodes=("vbg", "vcm"), output=False)
            diff = values[f"{prefix}_outp"] - values[f"{prefix}_outn"]
            if abs(diff - ideal_output(code)) > POINT_IDEAL_V:
                raise FigureError(f"{prefix}: OUTP - OUTN is {diff:.4g} V at the operating point against "
                                  f"{ideal_output(code):.4g} V ideal")
        frequencies, *parts = read_table(os.path.join(folder, f"psrr_{code}.dat"), 9)
        diff, vbg, vcm, vdac = ([complex(re, im) for re, im in zip(parts[k], parts[k + 1])] for k in range(0, 8, 2))
        nodes = {"diff": diff, "vbg": vbg, "vcm": vcm, "dac": [a - b for a, b in zip(vdac, vcm)]}
        for node, transfers in nodes.items():
            low, at, points = rejection_sweep(frequencies, transfers)
            figures[f"{node}_psrr_{code}_db"] = low
            figures.update({f"{node}_{name}_{code}_db": value for name, value in points.items()})
            if node == "diff" and (worst is None or low < worst[0]):
                worst = (low, at, code, rejection_db(vbg[frequencies.index(at)]))
    ac_worst, f_worst, code_worst, vbg_at_worst = worst
    if values["code_ripple"] != code_worst or not same_frequency(values["f_ripple"], f_worst):
        raise FigureError(f"the transient ran at code {values['code_ripple']:g}, {values['f_ripple']:g} Hz; the "
                          f"worst sweep is code {code_worst}, {f_worst:g} Hz")
    times, vdda, ripple_diff, ripple_vbg = read_table(os.path.join(folder, "ripple.dat"), 4)
    start, stop = values["ripple_start"], values["ripple_stop"]
    supply = fundamental(times, vdda, f_worst, start, stop)
    if abs(abs(supply) - RIPPLE_PEAK_V) > 0.05 * RIPPLE_PEAK_V:
        raise FigureError(f"the supply ripple is {2 * abs(supply) * 1e3:.4g} mVpp, not 100 mVpp")
    output = fundamental(times, ripple_diff, f_worst, start, stop)
    tran = rejection_db(output / supply)
    held = 1 if max(values["hold_max"], values["clamp_max"]) > values["vdda_min"] / 2 else 0
    if not held and abs(tran - ac_worst) > RIPPLE_AGREEMENT_DB:
        raise FigureError(f"the transient reads {tran:.3g} dB at {f_worst:g} Hz against {ac_worst:.3g} dB "
                          f"from the AC sweep")
    if not 0 < values["noise_rms"] < 1:
        raise FigureError(f"the output noise reads {values['noise_rms']:g} V rms")
    figures.update({"psrr_db": min(ac_worst, tran), "psrr_ac_db": ac_worst, "psrr_tran_db": tran,
                    "f_worst_hz": f_worst, "code_worst": code_worst, "vbg_at_worst_db": vbg_at_worst,
                    "vbg_tran_db": rejection_db(fundamental(times, ripple_vbg, f_worst, start, stop) / supply),
                    "ripple_mvpp": 2 * abs(output) * 1e3, "held": held, "noise_uv_rms": values["noise_rms"] * 1e6})
    return figures


BENCHES = {
    "function": bench_function,
    "transfer": bench_transfer,
    "loop": bench_loop,
    "wakeup": bench_wakeup,
    "startup": bench_startup,
    "restart": bench_restart,
    "supply": bench_supply,
    "powerdown": bench_powerdown,
    "atest": bench_atest,
    "bandgap_tc": bench_bandgap_tc,
    "sequencing": bench_sequencing,
    "codestep": bench_codestep,
    "ladder": bench_ladder,
    "swing": bench_swing,
    "supply_events": bench_supply_events,
    "psrr": bench_psrr,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: figures.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[arguments[0]](folder)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
