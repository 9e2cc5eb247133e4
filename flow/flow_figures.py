#!/usr/bin/env python3
"""Figures of the register interface's flow"""

import math
import os
import re
import sys


class FlowError(Exception):
    pass


# Readers

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\s+srcs:.*"),
    re.compile(rf"\s+bbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+"),
)
ANTENNA_NETS = re.compile(r"Found (\S+) net violations\.")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
REGISTERS = re.compile(r"^registers (\S+), unclocked registers (\S+)\s*$", re.MULTILINE)
ANNOTATED = re.compile(r"^Annotated (\S+) pin activities\.\s*$", re.MULTILINE)
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+100\.0%\s*$", re.MULTILINE)
CAPACITANCE_UNIT = re.compile(r"^\s*capacitance 1(f|p)F\s*$", re.MULTILINE)
CLOCK_NET = re.compile(r"^Net clk\s*$", re.MULTILINE)
TOTAL_CAPACITANCE = re.compile(r"^\s*Total capacitance: (\S+?)(?:-(\S+))?\s*$", re.MULTILINE)
LOGIC_SUPPLY_V = 1.8
CLOCK_HZ = 4.0e6
IDLE_WINDOWS = ("reset", "transfer")
BUSY_WINDOW = "busy"


def read_text(path):
    if not os.path.exists(path):
        raise FlowError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def count_drc(text):
    """Return the number of markers in a report of the detailed router's rule checker."""
    markers = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        kind = next((index for index, pattern in enumerate(DRC_LINES) if pattern.fullmatch(line)), None)
        if kind is None:
            raise FlowError(f"DRC report line {number} is not understood: {line!r}")
        markers += kind == 0
        boxes += kind == 2
    if boxes != markers:
        raise FlowError(f"DRC report has {markers} markers but {boxes} boxes")
    return markers


def count_antenna(text):
    """Return the number of nets that break the antenna rules, from the log of one check."""
    found = ANTENNA_NETS.findall(text)
    if len(found) != 1:
        raise FlowError(f"antenna check reported {len(found)} net counts, expected one")
    if not found[0].isdigit():
        raise FlowError(f"antenna net count is not a number: {found[0]!r}")
    return int(found[0])


def worst_slacks(text):
    """Return the worst setup and hold slacks, in ns, from the log of one corner."""
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise FlowError(f"worst {side} slack printed twice")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise FlowError(f"worst {side} slack is not a number: {value!r}")
        found[side] = float(value)
    missing = [side for side in ("max", "min") if side not in found]
    if missing:
        raise FlowError(f"no worst {' or '.join(missing)} slack")
    return found["max"], found["min"]


def count_unclocked(text):
    """Return the number of registers that no clock reaches, from the log of one corner."""
    found = REGISTERS.findall(text)
    if len(found) != 1:
        raise FlowError(f"timing log holds {len(found)} register counts, expected one")
    registers, unclocked = found[0]
    if not registers.isdigit() or not unclocked.isdigit():
        raise FlowError(f"register counts are not numbers: {registers!r}, {unclocked!r}")
    if int(registers) == 0:
        raise FlowError("timing log counts no registers")
    return int(unclocked)


def window_power(text):
    """Return the total power in watts, from a power report of a simulated window."""
    annotated = ANNOTATED.findall(text)
    if len(annotated) != 1 or not annotated[0].isdigit() or int(annotated[0]) == 0:
        raise FlowError("power report holds no pin activities read from the simulation")
    totals = POWER_TOTAL.findall(text)
    if len(totals) != 1:
        raise FlowError(f"power report holds {len(totals)} total lines, expected one")
    values = totals[0].split()
    for value in values:
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)) or float(value) < 0:
            raise FlowError(f"power report total is not a power: {value!r}")
    internal, switching, leakage, total = (float(value) for value in values)
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-15:
        raise FlowError(f"power report total {total:g} W is not the sum of its parts")
    return total


def clock_input_capacitance(text):
    """Return the largest capacitance of the clock input's net in farads, from its net report."""
    units = CAPACITANCE_UNIT.findall(text)
    if len(units) != 1:
        raise FlowError("power report gives no capacitance unit")
    nets = CLOCK_NET.findall(text)
    totals = TOTAL_CAPACITANCE.findall(text)
    if len(nets) != 1 or len(totals) != 1:
        raise FlowError("power report holds no single net report of clk")
    values = [value for value in totals[0] if value]
    for value in values:
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)) or float(value) <= 0:
            raise FlowError(f"clock input capacitance is not a capacitance: {value!r}")
    scale = 1e-15 if units[0] == "f" else 1e-12
    return max(float(value) for value in values) * scale


def logic_supply_power(folder, window):
    """Return the power of a window's cells and of its clock input in watts, from its power report.

    The clock's driver also charges the clock input's net on every cycle, which the power report
    leaves out.
    """
    text = read_text(os.path.join(folder, f"power_{window}.log"))
    return window_power(text), clock_input_capacitance(text) * LOGIC_SUPPLY_V ** 2 * CLOCK_HZ


# Figures

def figures(folder, corners):
    """Return the violations, the worst slacks over the corners and the power of the windows, with progress lines."""
    if not corners:
        raise FlowError("no corners")
    violations = count_drc(read_text(os.path.join(folder, "final_drc.rpt")))
    violations += count_antenna(read_text(os.path.join(folder, "checks.log")))
    setup = []
    hold = []
    unclocked = []
    lines = []
    for corner in corners:
        text = read_text(os.path.join(folder, f"timing_{corner}.log"))
        corner_setup, corner_hold = worst_slacks(text)
        setup.append(corner_setup)
        hold.append(corner_hold)
        unclocked.append(count_unclocked(text))
        lines.append(f"flow: {corner} corner, setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns, "
                     f"{unclocked[-1]} unclocked registers")

    # Every register that no clock reaches counts as a violation
    violations += max(unclocked)

    # Idle power, worse of the windows after reset and after a transfer
    power = []
    for window in IDLE_WINDOWS:
        cells, clock_input = logic_supply_power(folder, window)
        power.append(cells + clock_input)
        lines.append(f"flow: idle window after {window}, cells {cells * 1e6:.4f} uW, "
                     f"clock input {clock_input * 1e6:.4f} uW")
    idle_uw = max(power) * 1e6

    # Power through another device's writes
    cells, clock_input = logic_supply_power(folder, BUSY_WINDOW)
    busy_uw = (cells + clock_input) * 1e6
    lines.append(f"flow: another device's writes, cells {cells * 1e6:.4f} uW, clock input {clock_input * 1e6:.4f} uW")

    found = {"violations": violations, "setup_slack_ns": min(setup), "hold_slack_ns": min(hold),
             "unclocked_registers": max(unclocked), "idle_power_uw": idle_uw,
             "idle_current_ua": idle_uw / LOGIC_SUPPLY_V, "busy_power_uw": busy_uw,
             "busy_current_ua": busy_uw / LOGIC_SUPPLY_V}
    return found, lines


def main(arguments):
    if len(arguments) < 2:
        print("usage: flow_figures.py FOLDER CORNER...", file=sys.stderr)
        return 2
    try:
        found, lines = figures(arguments[0], arguments[1:])
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
