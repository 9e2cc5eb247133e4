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
                     step_excursion)

MODEL = os.path.join(ROOT, "model", "jonpzdrv_channel.sv")
MODEL_BENCH = os.path.join(HERE, "model_tb.sv")

# Channel on transistors: code FF from the enable edge into 10 nF, then 15 more codes 17 apart down
# to 00
CHANNEL_CODES = list(range(255, -1, -17))
CHANNEL_ENABLE = 0.2e-3
CHANNEL_FIRST = 7e-3
CHANNEL_STEP = 2e-3
CHANNEL_WINDOW = 0.1e-3
CHANNEL_DRIFT_V = 0.5e-3
CHANNEL_NF = 10
EDGE = 10e-9

# References: code FF from the enable edge and code 00 from the code step, each read over the window
# before its end, with the hold released from REFERENCE_HOLD_FROM on
REFERENCE_ENABLE = 0.2e-3
REFERENCE_CODE_STEP = 7e-3
REFERENCE_END = 8e-3
REFERENCE_WINDOW = 0.4e-3
REFERENCE_HOLD_FROM = 3e-3

# Drivers with the gain network into 10 nF: the references run replayed to its end, then held
DRIVER_END = 10.5e-3
DRIVER_WINDOW = 0.2e-3

# Largest step of a replayed reference from its straight segments, 0.1 mV on the differential output
REPLAY_TOLERANCE_V = 20e-6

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
    """VBG, VCM, VCM - VREFL and VDAC - VCM at code 00 from the references run."""
    if values["hold_max"] > 0.5 * values["vdda_level"]:
        raise FigureError("the hold asserted again after its release")
    span = values["vcm_level"] - values["vrefl_level"]
    if not 0.4 < span < 0.6:
        raise FigureError(f"VCM - VREFL is {span:.4g} V")
    return {"vbg": values["vbg_level"], "vcm": values["vcm_level"], "vcm_vrefl": span,
            "vdac_offset": values["vdac_00"] - values["vcm_level"]}


def hold_timing(values):
    """Enable edge to the drivers' release and the release to the clamp's opening, which lets the
    piezo move, in ms, from a references run."""
    if not values["t_release"] > values["t_enable"]:
        raise FigureError("the hold released before the enable edge")
    if not values["t_clamp"] >= values["t_release"]:
        raise FigureError("the clamp released before the drivers")
    return (values["t_release"] - values["t_enable"]) * 1e3, (values["t_clamp"] - values["t_release"]) * 1e3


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


def slew_rate(times, values, start, initial, final):
    """Average rate (V/s) of a large step from initial to final, read from SLEW_FROM to SLEW_TO of its
    swing after start."""
    swing = final - initial
    if abs(swing) < 10 * LSB_V:
        raise FigureError("the large step moves less than 10 LSB")
    early = crossing(times, values, start, initial + SLEW_FROM * swing)
    late = crossing(times, values, early, initial + SLEW_TO * swing)
    if late <= early:
        raise FigureError("the large step has no rising time")
    return (SLEW_TO - SLEW_FROM) * abs(swing) / (late - early)


def settling_time(times, values, start, final, tolerance):
    """Time from start until the signal enters final +/- tolerance for the last time, interpolated
    between the last sample outside and the next one."""
    if len(times) < 2 or len(times) != len(values):
        raise FigureError(f"{len(times)} times and {len(values)} values")
    if not times[0] <= start < times[-1]:
        raise FigureError(f"no data after {start:g} s")
    last = None
    for index, (instant, value) in enumerate(zip(times, values)):
        if instant >= start and abs(value - final) > tolerance:
            last = index
    if last is None:
        return 0.0
    if last == len(times) - 1:
        raise FigureError(f"never within {tolerance:.3g} of {final:.6g}")
    before, after = values[last], values[last + 1]
    edge = final + math.copysign(tolerance, before - final)
    share = (edge - before) / (after - before)
    return times[last] + share * (times[last + 1] - times[last]) - start


def settled_step(times, values, start, stop, window):
    """The waveform up to stop, its settled value (the mean of the last window) and the time from
    start to within 0.5 LSB of it, which must end before that window."""
    inside = [(time, value) for time, value in zip(times, values) if time <= stop]
    times, values = [time for time, _ in inside], [value for _, value in inside]
    final, _ = step_excursion(times, values, start, stop, window)
    settle = settling_time(times, values, start, final, LSB_V / 2)
    if start + settle > stop - window:
        raise FigureError(f"the wake-up from {start:g} s settles inside its last {window * 1e3:g} ms")
    return times, values, final, settle


def wakeup_time(times, values, enable, stop, window):
    """Enable edge to within 0.5 LSB of the settled value, the mean of the last window before stop."""
    return settled_step(times, values, enable, stop, window)[3]


def error_pct(model, transistors):
    """|model - transistors| in percent of the transistors' figure."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (model, transistors)) \
            or transistors <= 0:
        raise FigureError(f"cannot compare {model!r} with {transistors!r}")
    return abs(model - transistors) / transistors * 100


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


def switch_sources(steps):
    """Complementary gate levels of the ladder's switches from VDDA-level sources through 1 kohm with
    10 ns edges; steps holds (time, code) pairs, the first at time 0."""
    lines = []
    for bit in range(7, -1, -1):
        for name, invert in ((f"b{bit}", 0), (f"bn{bit}", 1)):
            levels = [((code >> bit) & 1) ^ invert for _, code in steps]
            points = [(0.0, f"{{vdd*{levels[0]}}}")]
            for (instant, _), before, after in zip(steps[1:], levels, levels[1:]):
                points += [(instant, f"{{vdd*{before}}}"), (instant + EDGE, f"{{vdd*{after}}}")]
            lines.append(f"v{name} drive_{name} 0 {pwl(points)}")
            lines.append(f"r{name} drive_{name} {name} 1k")
    return lines


def switch_ties(code):
    """Gate levels of the ladder's switches for one code, each tied to VDDA or VSSA through 1 kohm, so
    the gates follow VDDA through a supply event as the level shifters' outputs do."""
    lines = []
    for bit in range(7, -1, -1):
        level = (code >> bit) & 1
        lines.append(f"rb{bit} {'vdda' if level else '0'} b{bit} 1k")
        lines.append(f"rbn{bit} {'0' if level else 'vdda'} bn{bit} 1k")
    return lines


def thinned(times, values, tolerance):
    """Indices of the points that keep a waveform within tolerance of its straight segments; a time
    that does not rise is dropped."""
    rising = [0]
    for index in range(1, len(times)):
        if times[index] > times[rising[-1]]:
            rising.append(index)
    kept = [0]
    for position in range(1, len(rising)):
        first, index = rising[kept[-1]], rising[position]
        slope = (values[index] - values[first]) / (times[index] - times[first])
        if any(abs(values[first] + slope * (times[middle] - times[first]) - values[middle]) > tolerance
               for middle in rising[kept[-1] + 1:position]):
            kept.append(position - 1)
    if len(rising) > 1:
        kept.append(len(rising) - 1)
    return [rising[position] for position in kept]


def replay_sources(times, columns):
    """One PWL source a node, named v followed by the node, that replays a run's waveform within
    REPLAY_TOLERANCE_V."""
    lines = []
    for node, values in columns.items():
        kept = thinned(times, values, REPLAY_TOLERANCE_V)
        points = [f"{times[index]:.9g} {values[index]:.9g}" for index in kept]
        if len(points) < 2:
            raise FigureError(f"{node}: fewer than two points to replay")
        lines.append(f"v{node} {node} 0 pwl(")
        lines += ["+ " + " ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
        lines.append("+ )")
    return lines


def write_deck(folder, template, lines, name=None):
    """Write a deck from a template in this folder: the title line, then the header, the cells,
    the channel, the stimulus and the given lines, then the rest of the template. A deck under its own
    name writes its data under that name too."""
    name = name or template
    with open(os.path.join(HERE, f"{template}.sp")) as source:
        title, *body = source.read().splitlines()
    body = [line.replace(f"wrdata {template}.dat", f"wrdata {name}.dat") for line in body]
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


def run_model(folder):
    """Run the compiled model testbench with the parameter file into the channel run's piezo; its log
    is model.log and its settled codes model_transfer.dat."""
    begin = time.monotonic()
    with open(os.path.join(folder, "model.log"), "w") as log:
        subprocess.run(["vvp", "-n", "model.vvp", "+model_params=model.params", f"+piezo_nf={CHANNEL_NF}",
                        f"+vdda={os.environ['SIGNOFF_VDD']}", f"+vdd_logic={os.environ['SIGNOFF_VDD_LOGIC']}"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    print(f"model: Icarus took {time.monotonic() - begin:.1f} s", flush=True)
    values = read_values(os.path.join(folder, "model.log"), ["piezo_nf"])
    if abs(values["piezo_nf"] - CHANNEL_NF) > 1e-6 * CHANNEL_NF:
        raise FigureError(f"the model ran at {values['piezo_nf']:g} nF, not {CHANNEL_NF:g} nF")


def references_run(folder, name, supply, switches, enable, end, level_from, level_to):
    """Run the references deck under its own name and return its measures and its waveforms (time,
    VCM, VREFL, VDAC, IOUT, hold, clamp's hold and VDDA)."""
    write_deck(folder, "references", [supply] + switches + [
        f".param t_enable={enable:.9g} t_end={end:.9g} t_level={level_from:.9g} t_level_end={level_to:.9g}"],
        name)
    log = finish_spice(folder, name, start_spice(folder, name))
    names = ["t_enable", "t_release", "t_clamp", "vdda_level", "vbg_level", "vcm_level", "vrefl_level", "vdac_level"]
    return read_values(log, names), read_table(os.path.join(folder, f"{name}.dat"), 8)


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
        # Start the channel on transistors, the longest run, beside the rest
        schedule = channel_schedule(CHANNEL_CODES, CHANNEL_ENABLE, CHANNEL_FIRST, CHANNEL_STEP)
        write_deck(folder, "channel", code_sources(schedule) + [
            f".param t_end={schedule[-1][2]:.9g} t_enable={CHANNEL_ENABLE:.9g} cload={CHANNEL_NF}n"])
        channel = start_spice(folder, "channel")
        running.append(channel[0])

        # Read the references with their loads and the real hold, code FF and then code 00
        values, table = references_run(
            folder, "references", "vdda vdda 0 {vdd}",
            switch_sources([(0.0, 0xFF), (REFERENCE_CODE_STEP, 0x00)]), REFERENCE_ENABLE, REFERENCE_END,
            REFERENCE_CODE_STEP - REFERENCE_WINDOW, REFERENCE_CODE_STEP)
        replay_times, replay_vcm, replay_vrefl, replay_vdac, replay_iout, hold, _, _ = table
        values["vdac_00"] = window_mean(replay_times, replay_vdac, REFERENCE_END - REFERENCE_WINDOW, REFERENCE_END)
        values["hold_max"] = max(level for instant, level in zip(replay_times, hold) if instant >= REFERENCE_HOLD_FROM)
        parameters = reference_parameters(values)
        vcm, span = parameters["vcm"], parameters["vcm_vrefl"]
        levels = [f".param vcm_level={vcm:.9g}", f".param vrefl_level={vcm - span:.9g}"]

        # Measure the ladder
        rf_drive = 0.5
        write_deck(folder, "ladder", levels)
        log = finish_spice(folder, "ladder", start_spice(folder, "ladder"))
        codes, currents = read_table(os.path.join(folder, "ladder.dat"), 2)
        weights, rf = ladder_parameters(codes, currents, read_values(log, ["rf_current"])["rf_current"], rf_drive)
        parameters.update({f"ladder_i{bit}": weight for bit, weight in enumerate(weights)})
        parameters["ladder_rf"] = rf

        # Settle the drivers at code FF and then code 00 from the references run's own waveforms
        replay = replay_sources(replay_times, {"vcm": replay_vcm, "vrefl": replay_vrefl, "vdac": replay_vdac,
                                               "iout": replay_iout})
        write_deck(folder, "drivers", ["vdda vdda 0 {vdd}"] + replay + [
            f".param t_enable={values['t_enable']:.9g}",
            f".param cload={CHANNEL_NF}n t_end={DRIVER_END:.9g}"])
        finish_spice(folder, "drivers", start_spice(folder, "drivers"))
        times, outp, outn, _, _, _ = read_table(os.path.join(folder, "drivers.dat"), 6)
        high_start = REFERENCE_CODE_STEP - DRIVER_WINDOW
        points = [{"vdac": replay_vdac[-1], "outp": window_mean(times, outp, DRIVER_END - DRIVER_WINDOW, DRIVER_END),
                   "outn": window_mean(times, outn, DRIVER_END - DRIVER_WINDOW, DRIVER_END)},
                  {"vdac": window_mean(replay_times, replay_vdac, high_start, REFERENCE_CODE_STEP),
                   "outp": window_mean(times, outp, high_start, REFERENCE_CODE_STEP),
                   "outn": window_mean(times, outn, high_start, REFERENCE_CODE_STEP)}]
        parameters.update(driver_parameters(points[0], points[1], vcm, span))
        for name, value in parameters.items():
            print(f"parameter {name}: {value:.6g}")

        # Run the model over every code; its settling keeps the typical values, because every code
        # settles well inside its 2 ms
        write_parameters(os.path.join(folder, "model.params"), parameters)
        compiled = os.path.join(folder, "model.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", compiled, MODEL, MODEL_BENCH], check=True)
        run_model(folder)
        codes, outputs = read_table(os.path.join(folder, "model_transfer.dat"), 2)
        inl, dnl, gain_error = linearity(codes, outputs)
        model = {round(code): level for code, level in zip(codes, outputs)}

        # Compare the model with the channel on transistors
        finish_spice(folder, "channel", channel)
        times, diff = read_table(os.path.join(folder, "channel.dat"), 2)
        transistors = settled_levels(times, diff, schedule, CHANNEL_WINDOW, CHANNEL_DRIFT_V)
        for code, level in sorted(transistors.items()):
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
    print(f"agree_mv = {agree:.6g}")
    print(f"agree_code = {worst}")
    print(f"model: all steps took {time.monotonic() - begin:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
