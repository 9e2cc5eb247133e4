#!/usr/bin/env python3
"""Dynamics testbench of the jonpzdrv channel model"""

import math
import os
import resource
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, HERE)

from figures import LSB_V, FigureError, read_table, read_values, sample, settled_value, step_excursion  # noqa: E402
from run import (MODEL, crossing, driver_parameters, error_pct, finish_spice, hold_timing,  # noqa: E402
                 ladder_parameters, pwl, reference_parameters, replay_sources, settled_step, settling_time, slew_rate,
                 start_spice, switch_ties, window_mean, write_deck, write_parameters)

DYNAMICS_BENCH = os.path.join(HERE, "dynamics_tb.sv")

# The model's anchor codes and the piezo loads (nF) at which its settling is measured
CODES = (0x00, 0x40, 0xFF)
LOADS = (1, 10)

# Each case is enabled from power-down at ENABLE and read up to its end, the last WINDOW of which
# gives its settled value
ENABLE = 0.2e-3
WAKE_END = {0x00: 4.5e-3, 0x40: 4.5e-3, 0xFF: 6e-3}
WINDOW = 0.5e-3

# VDDA dips at code FF into 10 nF once the wake-up has settled
DIP_CODE = 0xFF
DIP_NF = 10
DIP_START = 6e-3
DIP_LOW = 1.5
DIP_EDGE = 10e-6
DIP_WIDTH = 50e-6
DIP_END = 11e-3

# VDDA is back at this share of its level; the model's release after a supply event counts from its
# rising supply check (vdda_rise)
SUPPLY_SHARE = 0.99
SUPPLY_RISE_V = 2.8

# Bridge fit: the model's own step and every how many points the waveform is compared, the
# Nelder-Mead runs on the waveform and for the final polish, the grid of lags (the waveform fit's
# lag times and over LAG_SPAN) and the bisection on it where the settling crosses its own, the range
# of tau (the settling over TAU_SPAN to the settling), the overshoot below which tau matches the
# settling, the scales of the score and the match that the fit must reach
FIT_STEP = 1e-6
FIT_EVERY = 5
FIT_TAIL_SHARE = 1.25
FIT_TAIL = 0.3e-3
WAVEFORM_ITERATIONS = 200
POLISH_ITERATIONS = 60
LAG_POINTS = 41
LAG_SPAN = 10
LAG_CROSSINGS = 3
LAG_STEPS = 16
TAU_SPAN = 100
BISECTION_STEPS = 30
OVERSHOOT_FLOOR = 1e-3
WAVEFORM_SCALE = 10e-3
SETTLE_SCALE = 10e-6
OVERSHOOT_SCALE = 5e-3
SETTLE_MATCH = 10e-6
OVERSHOOT_MATCH = 5e-3


def case_name(code, load):
    return f"{code:02x}_{load}n"


def has_dip(code, load):
    return code == DIP_CODE and load == DIP_NF


def case_end(code, load):
    return DIP_END if has_dip(code, load) else WAKE_END[code]


# Readers

def supply_event(times, vdda, start, level, share):
    """Lowest point of a VDDA dip after start, VDDA's return to share of its level and its rise
    through the model's supply check."""
    inside = [(value, instant) for instant, value in zip(times, vdda) if instant >= start]
    if len(inside) < 2:
        raise FigureError(f"no VDDA after {start:g} s")
    lowest, bottom = min(inside)
    if lowest > SUPPLY_RISE_V:
        raise FigureError(f"VDDA stays at or above {lowest:.3g} V after {start:g} s")
    return bottom, crossing(times, vdda, bottom, share * level), crossing(times, vdda, bottom, SUPPLY_RISE_V)


def hold_edges(times, hold, clamp, back, level):
    """The drivers' release and the clamp's opening after VDDA is back: the first falls of the hold
    and of the clamp's hold through half of VDDA's level, both of which must be high when it is."""
    if sample(times, hold, back) < 0.5 * level or sample(times, clamp, back) < 0.5 * level:
        raise FigureError("the hold was not asserted when VDDA came back")
    release = crossing(times, hold, back, 0.5 * level)
    return release, crossing(times, clamp, release, 0.5 * level)


def clamp_time_constant(times, diff, start, settled):
    """Time constant of the short's discharge of the piezo after start, from its fall through half
    and a tenth of the settled output."""
    if abs(settled) < 10 * LSB_V:
        raise FigureError(f"the output of {settled:.4g} V is too small to read the clamp")
    half = crossing(times, diff, start, 0.5 * settled)
    tenth = crossing(times, diff, half, 0.1 * settled)
    if not tenth > half:
        raise FigureError("the short's discharge has no fall time")
    return (tenth - half) / math.log(5)


def opening_response(times, diff, opening, stop, window, step):
    """The differential output on a grid of step from the clamp's opening to stop, and its settled
    value, the mean of its last window. The model's bridge starts from 0 V at the opening, and the
    transistors' clamped level of a few millivolts is left in the waveform."""
    if not times[0] < opening < stop - window <= times[-1]:
        raise FigureError(f"no opening of the clamp at {opening:g} s before the end at {stop:g} s")
    final = settled_value(times, diff, stop, window)
    count = int((stop - opening) / step) + 1
    values = [sample(times, diff, opening + index * step) for index in range(count)]
    settle, _ = response_features(values, final, step)
    if opening + settle > stop - window:
        raise FigureError(f"the response from the opening at {opening:g} s settles inside its last window")
    return values, final


def response_features(values, swing, step):
    """Time to within 0.5 LSB of swing for the last time, interpolated, and the overshoot past swing
    in its own direction, of a waveform on a grid of step that starts at 0."""
    if len(values) < 2:
        raise FigureError("a response needs two points")
    times = [index * step for index in range(len(values))]
    settle = settling_time(times, values, 0.0, swing, LSB_V / 2)
    direction = 1 if swing >= 0 else -1
    return settle, max(0.0, max(direction * (value - swing) for value in values))


# Model's bridge

def bridge_response(swing, rate, lag, tau, slew, duration, step=FIT_STEP):
    """The model's differential output after the clamp opens, from 0 toward swing: it starts at rate
    toward swing, and its rate then follows the loop's demand (swing - output) / tau, limited to
    slew, with the time constant lag. The model updates its bridge in the same order."""
    output, speed = 0.0, math.copysign(rate, swing)
    lag_share = 1 - math.exp(-step / lag)
    values = [0.0] * (int(round(duration / step)) + 1)
    for index in range(len(values)):
        values[index] = output
        demand = (swing - output) / tau
        if demand > slew:
            demand = slew
        elif demand < -slew:
            demand = -slew
        speed += (demand - speed) * lag_share
        output += speed * step
    return values


def nelder_mead(cost, start, scale, iterations):
    """Minimum of cost near start by the Nelder-Mead simplex, with steps of scale."""
    size = len(start)
    points = [list(start)] + [[value + (scale[axis] if axis == index else 0.0) for axis, value in enumerate(start)]
                              for index in range(size)]
    costs = [cost(point) for point in points]
    for _ in range(iterations):
        order = sorted(range(size + 1), key=lambda index: costs[index])
        points, costs = [points[index] for index in order], [costs[index] for index in order]
        centre = [sum(point[axis] for point in points[:-1]) / size for axis in range(size)]

        # Reflect the worst point, then expand, contract or shrink
        reflected = [2 * centre[axis] - points[-1][axis] for axis in range(size)]
        reflected_cost = cost(reflected)
        if reflected_cost < costs[0]:
            expanded = [3 * centre[axis] - 2 * points[-1][axis] for axis in range(size)]
            expanded_cost = cost(expanded)
            if expanded_cost < reflected_cost:
                points[-1], costs[-1] = expanded, expanded_cost
            else:
                points[-1], costs[-1] = reflected, reflected_cost
        elif reflected_cost < costs[-2]:
            points[-1], costs[-1] = reflected, reflected_cost
        else:
            contracted = [0.5 * (centre[axis] + points[-1][axis]) for axis in range(size)]
            contracted_cost = cost(contracted)
            if contracted_cost < costs[-1]:
                points[-1], costs[-1] = contracted, contracted_cost
            else:
                for index in range(1, size + 1):
                    points[index] = [0.5 * (points[0][axis] + points[index][axis]) for axis in range(size)]
                    costs[index] = cost(points[index])
    best = min(range(size + 1), key=lambda index: costs[index])
    return points[best]


def solve(function, target, low, high):
    """Value between low and high, by bisection on a log scale, at which a monotonic function meets
    target, or None where the two ends do not straddle it."""
    at_low, at_high = function(low), function(high)
    if not min(at_low, at_high) <= target <= max(at_low, at_high):
        return None
    rising = at_high > at_low
    for _ in range(BISECTION_STEPS):
        middle = math.sqrt(low * high)
        if (function(middle) > target) == rising:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def fitted_bridge(values, swing, slew, step=FIT_STEP):
    """Dump rate, lag and tau with which the model's bridge follows a response that starts at the
    clamp's opening: the rate from a fit to the waveform, then at each lag of a grid the tau that
    matches the overshoot (or the settling, where there is none), and the lag whose settling and
    waveform come closest."""
    settle, overshoot = response_features(values, swing, step)
    if not (slew > 0 and settle > 0 and abs(swing) > LSB_V):
        raise FigureError(f"no response to fit: swing {swing:.4g} V, slew {slew:.4g} V/s, settle {settle:.4g} s")

    # Keep the waveform up to FIT_TAIL past its settling, which is flat enough
    values = values[:int((settle * FIT_TAIL_SHARE + FIT_TAIL) / step) + 1]
    duration = (len(values) - 1) * step
    compared = range(0, len(values), FIT_EVERY)

    def waveform(trial):
        response = bridge_response(swing, *trial, slew, duration, step)
        return sum((response[index] - values[index]) ** 2 for index in compared) / len(compared)

    def features(trial):
        response = bridge_response(swing, *trial, slew, duration, step)
        try:
            return response_features(response, swing, step)
        except FigureError:
            return math.inf, max(0.0, max(math.copysign(1, swing) * (value - swing) for value in response))

    def score(trial):
        found = features(trial)
        if math.isinf(found[0]):
            return math.inf
        return (((found[0] - settle) / SETTLE_SCALE) ** 2 + ((found[1] - overshoot) / OVERSHOOT_SCALE) ** 2 +
                waveform(trial) / WAVEFORM_SCALE ** 2)

    # Fit the waveform, each parameter on a log scale
    early = max(1, int(round(20e-6 / step)))
    start = [math.log(max(abs(values[early]) / (early * step), slew)), math.log(settle / 50), math.log(settle / 5)]
    rate, lag, tau = [math.exp(value) for value in nelder_mead(
        lambda logs: waveform([math.exp(value) for value in logs]), start, [0.5, 0.5, 0.5], WAVEFORM_ITERATIONS)]

    # Match tau at each lag of a grid, because the overshoot falls and the settling grows with tau
    feature = 1 if overshoot > OVERSHOOT_FLOOR else 0
    target = overshoot if feature else settle

    def matched(trial_lag):
        return solve(lambda trial: features((rate, trial_lag, trial))[feature], target, settle / TAU_SPAN, settle)

    points = []
    for index in range(LAG_POINTS):
        trial_lag = lag * LAG_SPAN ** (2 * index / (LAG_POINTS - 1) - 1)
        trial_tau = matched(trial_lag)
        if trial_tau is not None:
            points.append((trial_lag, trial_tau, features((rate, trial_lag, trial_tau))[0]))
    candidates = [(rate, lag, tau)] + [(rate, trial_lag, trial_tau) for trial_lag, trial_tau, _ in points]

    # With an overshoot matched, find the lags at which the settling crosses its own along the grid
    if feature:
        crossings = [(low, high) for low, high in zip(points, points[1:])
                     if (low[2] - settle) * (high[2] - settle) <= 0]
        for low, high in crossings[:LAG_CROSSINGS]:
            for _ in range(LAG_STEPS):
                middle = math.sqrt(low[0] * high[0])
                trial_tau = matched(middle)
                if trial_tau is None:
                    break
                point = (middle, trial_tau, features((rate, middle, trial_tau))[0])
                if (low[2] - settle) * (point[2] - settle) <= 0:
                    high = point
                else:
                    low = point
            candidates += [(rate, low[0], low[1]), (rate, high[0], high[1])]
    best = min(candidates, key=score)

    # Polish the best on the same score
    rate, lag, tau = [math.exp(value) for value in nelder_mead(
        lambda logs: score([math.exp(value) for value in logs]), [math.log(value) for value in best],
        [0.05, 0.05, 0.05], POLISH_ITERATIONS)]
    found = features((rate, lag, tau))
    if abs(found[0] - settle) > SETTLE_MATCH or abs(found[1] - overshoot) > OVERSHOOT_MATCH:
        raise FigureError(f"the bridge fit reaches {found[0] * 1e3:.4g} ms and {found[1] * 1e3:.3g} mV against "
                          f"{settle * 1e3:.4g} ms and {overshoot * 1e3:.3g} mV")
    return {"rate": rate, "lag": lag, "tau": tau, "settle": settle, "overshoot": overshoot,
            "rms": math.sqrt(waveform((rate, lag, tau)))}


# Channel against the model

def wakeup_figures(times, diff, enable, stop, window):
    """Enable edge to within 0.5 LSB of the settled value (the mean of the last window before stop),
    and how far the output goes past it in its own direction."""
    times, values, final, settle = settled_step(times, diff, enable, stop, window)
    _, excursion = step_excursion(times, values, enable, stop, window)
    return settle, max(0.0, excursion)


def recovery_time(times, diff, vdda, start, stop, window):
    """VDDA's return from a dip after start to within 0.5 LSB of the settled value, the mean of the
    last window before stop."""
    _, back, _ = supply_event(times, vdda, start, vdda[0], SUPPLY_SHARE)
    inside = [(instant, value) for instant, value in zip(times, diff) if instant <= stop]
    times, diff = [instant for instant, _ in inside], [value for _, value in inside]
    final = settled_value(times, diff, stop, window)
    recovery = settling_time(times, diff, back, final, LSB_V / 2)
    if back + recovery > stop - window:
        raise FigureError(f"the recovery from {back:g} s ends inside its last window")
    return recovery


def worst_case(errors):
    """Largest error and its case."""
    if not errors:
        raise FigureError("no cases to compare")
    worst = max(errors, key=lambda case: errors[case])
    return errors[worst], worst


# Runs

def vdda_source(dip):
    if not dip:
        return "vdda vdda 0 {vdd}"
    low_start = DIP_START + DIP_EDGE
    low_end = low_start + DIP_WIDTH
    return "vdda vdda 0 " + pwl([(0.0, "{vdd}"), (DIP_START, "{vdd}"), (low_start, DIP_LOW), (low_end, DIP_LOW),
                                (low_end + DIP_EDGE, "{vdd}")])


class Runner:
    """Runs ngspice decks two at a time, each once the runs that it needs have finished."""

    def __init__(self, folder):
        self.folder = folder
        self.jobs = []
        self.done = set()
        self.running = {}

    def add(self, name, needs, prepare, finish):
        self.jobs.append((name, needs, prepare, finish))

    def run(self):
        try:
            while self.jobs or self.running:
                ready = [job for job in self.jobs if all(need in self.done for need in job[1])]
                while ready and len(self.running) < 2:
                    job = ready.pop(0)
                    self.jobs.remove(job)
                    job[2]()
                    self.running[job[0]] = (start_spice(self.folder, job[0]), job[3])
                if not self.running:
                    raise FigureError(f"runs {', '.join(job[0] for job in self.jobs)} wait for runs that never come")
                finished = [name for name, (started, _) in self.running.items() if started[0].poll() is not None]
                if not finished:
                    time.sleep(0.2)
                    continue
                for name in finished:
                    started, finish = self.running.pop(name)
                    finish(finish_spice(self.folder, name, started))
                    self.done.add(name)
        finally:
            for started, _ in self.running.values():
                if started[0].poll() is None:
                    started[0].kill()
                    started[0].wait()


def run_model(folder, code, load):
    """Run the compiled model through one case with the parameter file; returns its waveform."""
    name = f"model_{case_name(code, load)}"
    options = [f"+code={code}", f"+enable_ms={ENABLE * 1e3:.9g}", f"+end_ms={case_end(code, load) * 1e3:.9g}",
               f"+out={name}.dat"]
    if has_dip(code, load):
        options += [f"+dip_ms={DIP_START * 1e3:.9g}", f"+dip_low={DIP_LOW:.9g}",
                    f"+dip_edge_us={DIP_EDGE * 1e6:.9g}", f"+dip_width_us={DIP_WIDTH * 1e6:.9g}"]
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        subprocess.run(["vvp", "-n", "dynamics.vvp", "+model_params=model.params", f"+piezo_nf={load}",
                        f"+vdda={os.environ['SIGNOFF_VDD']}", f"+vdd_logic={os.environ['SIGNOFF_VDD_LOGIC']}",
                        *options], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    found = read_values(os.path.join(folder, f"{name}.log"), ["piezo_nf"])["piezo_nf"]
    if abs(found - load) > 1e-6 * load:
        raise FigureError(f"{name}: the model ran at {found:g} nF, not {load:g} nF")
    return read_table(os.path.join(folder, f"{name}.dat"), 3)


def references_name(code):
    return f"references_{code:02x}"


def read_references(folder, code):
    """Measures and waveforms (time, VCM, VREFL, VDAC, IOUT, hold, clamp's hold, VDDA) of a references
    run."""
    names = ["t_enable", "t_release", "t_clamp", "vdda_level", "vbg_level", "vcm_level", "vrefl_level", "vdac_level"]
    name = references_name(code)
    return (read_values(os.path.join(folder, f"{name}.log"), names),
            read_table(os.path.join(folder, f"{name}.dat"), 8))


def read_drivers(folder, code, load):
    """The clamp's opening and the waveforms (time, OUTP, OUTN, hold, clamp's hold, VDDA) of a drivers
    run."""
    name = f"drivers_{case_name(code, load)}"
    return (read_values(os.path.join(folder, f"{name}.log"), ["t_clamp"])["t_clamp"],
            read_table(os.path.join(folder, f"{name}.dat"), 6))


def simulate(folder):
    """Run the blocks and the channel on transistors at every code and load, two at a time, the
    longest channel runs first."""
    runner = Runner(folder)
    cases = sorted(((code, load) for code in CODES for load in LOADS), key=lambda case: -case_end(*case))

    def references_job(code):
        dip = code == DIP_CODE
        level_to = DIP_START if dip else WAKE_END[code]

        def prepare():
            write_deck(folder, "references", [vdda_source(dip)] + switch_ties(code) + [
                f".param t_enable={ENABLE:.9g} t_end={DIP_END if dip else WAKE_END[code]:.9g}",
                f".param t_level={level_to - WINDOW:.9g} t_level_end={level_to:.9g}"], references_name(code))
        return references_name(code), [], prepare, lambda log: read_references(folder, code)

    def ladder_job():
        def prepare():
            values = read_references(folder, DIP_CODE)[0]
            write_deck(folder, "ladder", [f".param vcm_level={values['vcm_level']:.9g}",
                                          f".param vrefl_level={values['vrefl_level']:.9g}"])
        return "ladder", [references_name(DIP_CODE)], prepare, lambda log: None

    def drivers_job(code, load):
        def prepare():
            values, (times, vcm, vrefl, vdac, iout, _, _, _) = read_references(folder, code)
            replay = replay_sources(times, {"vcm": vcm, "vrefl": vrefl, "vdac": vdac, "iout": iout})
            write_deck(folder, "drivers", [vdda_source(has_dip(code, load))] + replay + [
                f".param t_enable={values['t_enable']:.9g}",
                f".param cload={load}n t_end={case_end(code, load):.9g}"], f"drivers_{case_name(code, load)}")
        return (f"drivers_{case_name(code, load)}", [references_name(code)], prepare,
                lambda log: read_drivers(folder, code, load))

    def channel_job(code, load):
        name = f"wakeup_{case_name(code, load)}"

        def prepare():
            write_deck(folder, "wakeup", [vdda_source(has_dip(code, load)), f".param code={code} cload={load}n",
                                          f".param t_enable={ENABLE:.9g} t_end={case_end(code, load):.9g}"], name)
        return name, [], prepare, lambda log: read_table(os.path.join(folder, f"{name}.dat"), 3)

    runner.add(*references_job(DIP_CODE))
    runner.add(*channel_job(*cases[0]))
    runner.add(*ladder_job())
    for code in CODES:
        if code != DIP_CODE:
            runner.add(*references_job(code))
    for index, case in enumerate(cases):
        runner.add(*drivers_job(*case))
        if index + 1 < len(cases):
            runner.add(*channel_job(*cases[index + 1]))
    runner.run()


def measured_parameters(folder):
    """The model's parameters from the block runs."""
    values, (times, _, _, _, _, hold, clamp, vdda) = read_references(folder, DIP_CODE)

    # Take the references and the hold's timing at the wake-up and after the dip
    after = [level for instant, level in zip(times, hold) if values["t_clamp"] <= instant <= DIP_START]
    values = dict(values, vdac_00=read_references(folder, 0x00)[0]["vdac_level"], hold_max=max(after))
    parameters = reference_parameters(values)
    for code in CODES:
        parameters[f"release_{code:02x}_ms"], delay = hold_timing(read_references(folder, code)[0])
        if code == DIP_CODE:
            parameters["clamp_delay_ms"] = delay
    _, back, rise = supply_event(times, vdda, DIP_START, values["vdda_level"], SUPPLY_SHARE)
    release, _ = hold_edges(times, hold, clamp, back, values["vdda_level"])
    parameters["supply_release_ms"] = (release - rise) * 1e3

    # Measure the ladder
    log = os.path.join(folder, "ladder.log")
    codes, currents = read_table(os.path.join(folder, "ladder.dat"), 2)
    weights, rf = ladder_parameters(codes, currents, read_values(log, ["rf_current"])["rf_current"], 0.5)
    parameters.update({f"ladder_i{bit}": weight for bit, weight in enumerate(weights)})
    parameters["ladder_rf"] = rf

    # Take each driver's gain and offset from its settled outputs at codes 00 and FF into 10 nF
    points = []
    for code in (0x00, 0xFF):
        _, (times, outp, outn, _, _, _) = read_drivers(folder, code, DIP_NF)
        stop = DIP_START if code == DIP_CODE else WAKE_END[code]
        points.append({"vdac": read_references(folder, code)[0]["vdac_level"],
                       "outp": window_mean(times, outp, stop - WINDOW, stop),
                       "outn": window_mean(times, outn, stop - WINDOW, stop)})
    parameters.update(driver_parameters(points[0], points[1], parameters["vcm"], parameters["vcm_vrefl"]))

    # Read the drivers' slew at code FF and fit the bridge at each code and load
    for load in LOADS:
        responses = {}
        for code in CODES:
            opening, (times, outp, outn, _, _, _) = read_drivers(folder, code, load)
            diff = [p - n for p, n in zip(outp, outn)]
            stop = DIP_START if has_dip(code, load) else WAKE_END[code]
            responses[code] = opening, opening_response(times, diff, opening, stop, WINDOW, FIT_STEP)
        _, (values, swing) = responses[0xFF]
        slew = slew_rate([index * FIT_STEP for index in range(len(values))], values, 0.0, 0.0, swing)
        parameters[f"slew_{load}n_v_per_ms"] = slew * 1e-3
        for code, (opening, (values, swing)) in responses.items():
            fit = fitted_bridge(values, swing, slew)
            parameters[f"dump_{code:02x}_{load}n_ua"] = fit["rate"] * load * 1e-9 * 1e6
            parameters[f"lag_{code:02x}_{load}n_us"] = fit["lag"] * 1e6
            parameters[f"tau_{code:02x}_{load}n_ms"] = fit["tau"] * 1e3
            print(f"drivers {code:02X} into {load} nF: clamp open at {(opening - ENABLE) * 1e3:.4f} ms, settled "
                  f"{fit['settle'] * 1e3:.4f} ms later, overshoot {fit['overshoot'] * 1e3:.2f} mV (schematic); "
                  f"fit within {fit['rms'] * 1e3:.2f} mV rms", flush=True)

    # Read the clamp's time constant through the dip at code FF into 10 nF
    _, (times, outp, outn, _, _, _) = read_drivers(folder, DIP_CODE, DIP_NF)
    diff = [p - n for p, n in zip(outp, outn)]
    settled = window_mean(times, diff, DIP_START - WINDOW, DIP_START)
    parameters["clamp_ohm"] = clamp_time_constant(times, diff, DIP_START, settled) / (DIP_NF * 1e-9)
    return parameters


def compare(folder, parameters):
    """Run the model through every case with the parameters and compare it with the channel on
    transistors."""
    write_parameters(os.path.join(folder, "model.params"), parameters)
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, "dynamics.vvp"), MODEL, DYNAMICS_BENCH],
                   check=True)
    wakeups, overshoots, results = {}, {}, {}
    for code in CODES:
        for load in LOADS:
            stop = DIP_START if has_dip(code, load) else WAKE_END[code]
            channel = read_table(os.path.join(folder, f"wakeup_{case_name(code, load)}.dat"), 3)
            found = {}
            for source, (times, diff, vdda) in (("transistors", channel), ("model", run_model(folder, code, load))):
                found[source] = wakeup_figures(times, diff, ENABLE, stop, WINDOW)
                if has_dip(code, load):
                    found[source] += (recovery_time(times, diff, vdda, DIP_START, DIP_END, WINDOW),)
            model, transistors = found["model"], found["transistors"]
            wakeups[code, load] = error_pct(model[0], transistors[0])
            overshoots[code, load] = abs(model[1] - transistors[1]) * 1e3
            print(f"code {code:02X} into {load} nF: wake-up {model[0] * 1e3:.4f} ms (model) against "
                  f"{transistors[0] * 1e3:.4f} ms (schematic), {wakeups[code, load]:.2f}%; overshoot "
                  f"{model[1] * 1e3:.2f} mV (model) against {transistors[1] * 1e3:.2f} mV (schematic)", flush=True)
            if code == 0xFF:
                results[f"wakeup_{load}n_model_ms"] = model[0] * 1e3
                results[f"wakeup_{load}n_transistors_ms"] = transistors[0] * 1e3
                results[f"wakeup_{load}n_error_pct"] = wakeups[code, load]
            if has_dip(code, load):
                results["recovery_model_ms"] = model[2] * 1e3
                results["recovery_transistors_ms"] = transistors[2] * 1e3
                results["recovery_error_pct"] = error_pct(model[2], transistors[2])
                print(f"dip at code {code:02X} into {load} nF: recovery {model[2] * 1e3:.4f} ms (model) against "
                      f"{transistors[2] * 1e3:.4f} ms (schematic)", flush=True)
    results["wakeup_codes_error_pct"], worst = worst_case(wakeups)
    results["wakeup_codes_worst_code"], results["wakeup_codes_worst_nf"] = worst
    results["overshoot_error_mv"], worst = worst_case(overshoots)
    results["overshoot_worst_code"], results["overshoot_worst_nf"] = worst
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC"]
    absent = [name for name in needed if not os.environ.get(name)]
    if absent:
        print(f"model_dynamics: {', '.join(absent)} not set", file=sys.stderr)
        return 1
    begin = time.monotonic()
    try:
        simulate(folder)
        spice = resource.getrusage(resource.RUSAGE_CHILDREN)
        parameters = measured_parameters(folder)
        for name, value in parameters.items():
            print(f"parameter {name}: {value:.6g}")
        results = compare(folder, parameters)
    except (FigureError, subprocess.CalledProcessError, OSError) as error:
        print(f"model_dynamics: {error}", file=sys.stderr)
        return 1

    for name, value in sorted(results.items()):
        print(f"{name} = {value:.6g}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"model_dynamics: ngspice took {(spice.ru_utime + spice.ru_stime) / 60:.2f} core-minutes, the fits and "
          f"the rest {(own.ru_utime + own.ru_stime) / 60:.2f}, all steps {time.monotonic() - begin:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
