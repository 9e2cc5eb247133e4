#!/usr/bin/env python3
"""Model testbench of the jonpzdrv channel"""

import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

from figures import (LSB_V, FigureError, linearity, read_table, read_values, sample,  # noqa: E402
                     settle_time, step_excursion)

MODEL = os.path.join(ROOT, "model", "jonpzdrv_channel.sv")
MODEL_BENCH = os.path.join(HERE, "model_tb.sv")

# Channel on transistors: code 00 through the wake-up, then 15 more codes 17 apart
CHANNEL_CODES = list(range(0, 256, 17))
CHANNEL_ENABLE = 0.2e-3
CHANNEL_FIRST = 7e-3
CHANNEL_STEP = 2e-3
CHANNEL_WINDOW = 0.1e-3
CHANNEL_DRIFT_V = 0.5e-3
EDGE = 10e-9

# Drivers with the gain network: two DC points, a full-scale step and a one-code step
DRIVER_STEP = 4e-3
DRIVER_SMALL = 9.5e-3
DRIVER_END = 11e-3
DRIVER_WINDOW = 0.2e-3

# Shares of a large step between which its slew is read
SLEW_FROM = 0.1
SLEW_TO = 0.7

# ngspice log lines that void a run
SPICE_FAILURE = re.compile(r"error|failed|aborted|singular matrix|timestep too small", re.IGNORECASE)


# Readers

def check_log(path):
    """Raise if an ngspice log reports an error."""
    if not os.path.exists(path):
        raise FigureError(f"{path}: missing")
    with open(path, errors="replace") as log:
        for number, line in enumerate(log, start=1):
            if SPICE_FAILURE.search(line):
                raise FigureError(f"{path}: line {number}: {line.strip()}")


def window_mean(times, values, start, stop):
    """Time average of the waveform from start to stop, interpolated at both ends."""
    if not times[0] <= start < stop <= times[-1]:
        raise FigureError(f"no data from {start:g} s to {stop:g} s")
    points = [(start, sample(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, sample(times, values, stop)))
    area = sum(0.5 * (low[1] + high[1]) * (high[0] - low[0]) for low, high in zip(points, points[1:]))
    return area / (stop - start)


def crossing(times, values, start, level):
    """First time after start at which the signal reaches level, interpolated."""
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before, after = values[index - 1], values[index]
        if (before - level) * (after - level) <= 0 and before != after:
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
        if after == level:
            return times[index]
    raise FigureError(f"the signal never reaches {level:.6g} after {start:g} s")


# Parameters from the blocks

def reference_parameters(values):
    """VBG, VCM, VCM - VREFL, VDAC - VCM at code 00 and the wake-up delay from the references run."""
    if not values["t_release"] > values["t_enable"]:
        raise FigureError("the hold released before the enable edge")
    if values["hold_max"] > 0.5 * values["vdda_level"]:
        raise FigureError("the hold asserted again after its release")
    span = values["vcm_level"] - values["vrefl_level"]
    if not 0.4 < span < 0.6:
        raise FigureError(f"VCM - VREFL is {span:.4g} V")
    return {"vbg": values["vbg_level"], "vcm": values["vcm_level"], "vcm_vrefl": span,
            "vdac_offset": values["vdac_00"] - values["vcm_level"],
            "wake_ms": (values["t_release"] - values["t_enable"]) * 1e3}


def ladder_parameters(codes, currents, rf_current, rf_drive):
    """Current of each leg into IOUT (code 2^k less code 00) and Rf from its current at rf_drive."""
    if [round(code) for code in codes] != list(range(256)):
        raise FigureError("the ladder sweep must hold codes 0 to 255 in order")
    weights = [currents[1 << bit] - currents[0] for bit in range(8)]
    for bit in range(1, 8):
        ratio = weights[bit] / weights[bit - 1] if weights[bit - 1] > 0 else 0
        if not 1.8 < ratio < 2.2:
            raise FigureError(f"bit {bit} carries {ratio:.3g} times bit {bit - 1}")
    if rf_current == 0:
        raise FigureError("Rf carries no current")
    return weights, rf_drive / abs(rf_current)


def driver_parameters(low, high, vcm, vcm_vrefl):
    """Closed-loop gain and offset of each driver from two settled points, each a dict of vdac,
    outp and outn."""
    step = high["vdac"] - low["vdac"]
    if step <= 0:
        raise FigureError("the high input point is not above the low one")
    drvp_gain = (high["outp"] - low["outp"]) / step
    drvn_gain = -(high["outn"] - low["outn"]) / step
    if not (1.5 < drvp_gain < 3.5 and 1.5 < drvn_gain < 3.5):
        raise FigureError(f"driver gains {drvp_gain:.4g} and {drvn_gain:.4g} are far from 2.5")
    drvp_offset = low["outp"] - vcm - drvp_gain * (low["vdac"] - vcm)
    drvn_offset = low["outn"] - vcm - vcm_vrefl + drvn_gain * (low["vdac"] - vcm)
    return {"drvp_gain": drvp_gain, "drvp_offset": drvp_offset,
            "drvn_gain": drvn_gain, "drvn_offset": drvn_offset}


def slew_rate(times, values, start, stop, window):
    """Average rate (V/s) of a large step from SLEW_FROM to SLEW_TO of its swing."""
    initial = window_mean(times, values, start - window, start)
    final = window_mean(times, values, stop - window, stop)
    swing = final - initial
    if abs(swing) < 10 * LSB_V:
        raise FigureError("the large step moves less than 10 LSB")
    early = crossing(times, values, start, initial + SLEW_FROM * swing)
    late = crossing(times, values, early, initial + SLEW_TO * swing)
    if late <= early:
        raise FigureError("the large step has no rising time")
    return (SLEW_TO - SLEW_FROM) * abs(swing) / (late - early)


def time_constant(times, values, start, stop, window):
    """Time from start until a small step covers 1 - 1/e of its swing."""
    initial = window_mean(times, values, start - window, start)
    final = window_mean(times, values, stop - window, stop)
    if abs(final - initial) < 0.2 * LSB_V:
        raise FigureError("the small step moves less than 0.2 LSB")
    return crossing(times, values, start, initial + (1 - math.exp(-1)) * (final - initial)) - start


# Channel against the model

def channel_schedule(codes, enable, first, step):
    """Start and end of each code's window: the first code from the enable edge to first, every
    later code for one step."""
    starts = [enable] + [first + step * index for index in range(len(codes) - 1)]
    ends = [first + step * index for index in range(len(codes))]
    return list(zip(codes, starts, ends))


def settled_levels(times, values, schedule, window, drift):
    """Settled value of each code, the mean of its window's last stretch; the stretch before it
    must agree within drift, or the code has not settled."""
    levels = {}
    for code, start, end in schedule:
        if end - 2 * window <= start:
            raise FigureError(f"code {code:02X}: its window is shorter than two stretches")
        level = window_mean(times, values, end - window, end)
        earlier = window_mean(times, values, end - 2 * window, end - window)
        if abs(level - earlier) > drift:
            raise FigureError(f"code {code:02X} has not settled: {abs(level - earlier) * 1e3:.3g} mV "
                              f"over its last {window * 1e3:g} ms")
        levels[code] = level
    return levels


def agreement_mv(model, transistors):
    """Worst |model - transistors| in mV over the codes of the transistor run, and its code."""
    if not transistors:
        raise FigureError("no transistor codes")
    missing = [code for code in transistors if code not in model]
    if missing:
        raise FigureError(f"the model has no code {missing[0]:02X}")
    worst = max(transistors, key=lambda code: abs(model[code] - transistors[code]))
    return abs(model[worst] - transistors[worst]) * 1e3, worst


def model_wakeup_ms(times, diff, enable):
    """Enable edge to within 0.5 LSB of the final differential output, in ms."""
    final, _ = step_excursion(times, diff, enable, times[-1], 0.5e-3)
    return settle_time(times, diff, enable, final, LSB_V / 2) * 1e3


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            if not math.isfinite(value):
                raise FigureError(f"parameter {name} is {value}")
            handle.write(f"{name} = {value:.9e}\n")


# Runs

def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {level}" for time, level in points) + ")"


def code_sources(schedule):
    """One PWL source a code bit from the 1.8 V side through 1 kohm with 10 ns edges."""
    lines = []
    for bit in range(7, -1, -1):
        points = [(0.0, f"{{vdd_logic*{(schedule[0][0] >> bit) & 1}}}")]
        for (previous, _, end), (code, _, _) in zip(schedule, schedule[1:]):
            before, after = (previous >> bit) & 1, (code >> bit) & 1
            points += [(end, f"{{vdd_logic*{before}}}"), (end + EDGE, f"{{vdd_logic*{after}}}")]
        lines.append(f"vcode{bit} drive{bit} 0 {pwl(points)}")
        lines.append(f"rcode{bit} drive{bit} c{bit} 1k")
    return lines


def write_deck(folder, name, lines):
    """Write a deck from its template in this folder: the title line, then the header, the cells,
    the channel, the stimulus and the given lines, then the rest of the template."""
    with open(os.path.join(HERE, f"{name}.sp")) as template:
        title, *body = template.read().splitlines()
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.path.join(ROOT, "cells", "channel.spice"), os.path.join(ROOT, "benches", "stimulus.spice")]
    text = [title] + [f".include {path}" for path in includes] + lines + body
    with open(os.path.join(folder, f"{name}.sp"), "w") as deck:
        deck.write("\n".join(text) + "\n")


def start_spice(folder, name):
    log = open(os.path.join(folder, f"{name}.out"), "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, time.monotonic(), log


def finish_spice(folder, name, started):
    process, begin, log = started
    code = process.wait()
    log.close()
    print(f"{name}: ngspice took {time.monotonic() - begin:.1f} s", flush=True)
    if code != 0:
        raise FigureError(f"ngspice {name}.sp ended with status {code}")
    check_log(os.path.join(folder, f"{name}.log"))
    return os.path.join(folder, f"{name}.log")


def run_model(folder, parameters):
    begin = time.monotonic()
    write_parameters(os.path.join(folder, "model.params"), parameters)
    compiled = os.path.join(folder, "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", compiled, MODEL, MODEL_BENCH], check=True)
    with open(os.path.join(folder, "model.log"), "w") as log:
        subprocess.run(["vvp", "-n", compiled, "+model_params=model.params",
                        f"+vdda={os.environ['SIGNOFF_VDD']}", f"+vdd_logic={os.environ['SIGNOFF_VDD_LOGIC']}"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    print(f"model: Icarus took {time.monotonic() - begin:.1f} s", flush=True)
    return os.path.join(folder, "model.log")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC"]
    absent = [name for name in needed if not os.environ.get(name)]
    if absent:
        print(f"model: {', '.join(absent)} not set", file=sys.stderr)
        return 1
    begin = time.monotonic()
    running = []
    try:
        # Start the channel on transistors, the longest run
        schedule = channel_schedule(CHANNEL_CODES, CHANNEL_ENABLE, CHANNEL_FIRST, CHANNEL_STEP)
        write_deck(folder, "channel", code_sources(schedule) + [f".param t_end={schedule[-1][2]:.9g}"])
        channel = start_spice(folder, "channel")
        running.append(channel[0])

        # Read the references with their loads
        write_deck(folder, "references", [])
        log = finish_spice(folder, "references", start_spice(folder, "references"))
        names = ["t_enable", "t_release", "vdda_level", "vbg_level", "vcm_level", "vrefl_level",
                 "vdac_ff", "vdac_00", "hold_max"]
        values = read_values(log, names)
        parameters = reference_parameters(values)
        vcm, span = parameters["vcm"], parameters["vcm_vrefl"]
        levels = [f".param vcm_level={vcm:.9g}", f".param vrefl_level={vcm - span:.9g}"]

        # Measure the ladder and the drivers side by side
        rf_drive = 0.5
        write_deck(folder, "ladder", levels)
        vdac_low, vdac_high = values["vdac_00"], values["vdac_ff"]
        write_deck(folder, "drivers", levels + [
            f".param vdac_low={vdac_low:.9g} vdac_high={vdac_high:.9g} vdac_last={vdac_high - span / 256:.9g}",
            f".param t_step={DRIVER_STEP:.9g} t_small={DRIVER_SMALL:.9g} t_end={DRIVER_END:.9g}"])
        ladder = start_spice(folder, "ladder")
        drivers = start_spice(folder, "drivers")
        running += [ladder[0], drivers[0]]

        log = finish_spice(folder, "ladder", ladder)
        codes, currents = read_table(os.path.join(folder, "ladder.dat"), 2)
        weights, rf = ladder_parameters(codes, currents, read_values(log, ["rf_current"])["rf_current"], rf_drive)
        parameters.update({f"ladder_i{bit}": weight for bit, weight in enumerate(weights)})
        parameters["ladder_rf"] = rf

        finish_spice(folder, "drivers", drivers)
        times, outp, outn = read_table(os.path.join(folder, "drivers.dat"), 3)
        points = []
        for stop, vdac in ((DRIVER_STEP, vdac_low), (DRIVER_SMALL, vdac_high)):
            points.append({"vdac": vdac, "outp": window_mean(times, outp, stop - DRIVER_WINDOW, stop),
                           "outn": window_mean(times, outn, stop - DRIVER_WINDOW, stop)})
        parameters.update(driver_parameters(points[0], points[1], vcm, span))
        diff = [p - n for p, n in zip(outp, outn)]
        parameters["slew_v_per_ms"] = slew_rate(times, diff, DRIVER_STEP, DRIVER_SMALL, DRIVER_WINDOW) * 1e-3
        parameters["tau_ms"] = time_constant(times, diff, DRIVER_SMALL, DRIVER_END, DRIVER_WINDOW) * 1e3
        for name, value in parameters.items():
            print(f"parameter {name}: {value:.6g}")

        # Run the model over every code and through a wake-up
        log = run_model(folder, parameters)
        enable = read_values(log, ["t_enable"])["t_enable"]
        times, diff = read_table(os.path.join(folder, "model_wakeup.dat"), 2)
        wakeup = model_wakeup_ms(times, diff, enable)
        codes, outputs = read_table(os.path.join(folder, "model_transfer.dat"), 2)
        inl, dnl, gain_error = linearity(codes, outputs)
        model = {round(code): level for code, level in zip(codes, outputs)}

        # Compare the model with the channel on transistors
        finish_spice(folder, "channel", channel)
        times, diff = read_table(os.path.join(folder, "channel.dat"), 2)
        transistors = settled_levels(times, diff, schedule, CHANNEL_WINDOW, CHANNEL_DRIFT_V)
        for code, level in transistors.items():
            print(f"code {code:02X}: transistors {level:.6f} V, model {model[code]:.6f} V, "
                  f"difference {(model[code] - level) * 1e3:+.3f} mV")
        agree, worst = agreement_mv(model, transistors)
    except (FigureError, subprocess.CalledProcessError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        for process in running:
            if process.poll() is None:
                process.kill()
                process.wait()

    print(f"inl_lsb = {inl:.6g}")
    print(f"dnl_lsb = {dnl:.6g}")
    print(f"gain_error_pct = {gain_error:.6g}")
    print(f"wakeup_ms = {wakeup:.6g}")
    print(f"agree_mv = {agree:.6g}")
    print(f"agree_code = {worst}")
    print(f"model: all steps took {time.monotonic() - begin:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
