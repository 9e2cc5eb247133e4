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


# Figures

def figures(folder, corners):
    """Return the violations and the worst slacks over the corners, and a progress line for each corner."""
    if not corners:
        raise FlowError("no corners")
    violations = count_drc(read_text(os.path.join(folder, "final_drc.rpt")))
    violations += count_antenna(read_text(os.path.join(folder, "checks.log")))
    setup = []
    hold = []
    lines = []
    for corner in corners:
        corner_setup, corner_hold = worst_slacks(read_text(os.path.join(folder, f"timing_{corner}.log")))
        setup.append(corner_setup)
        hold.append(corner_hold)
        lines.append(f"flow: {corner} corner, setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    found = {"violations": violations, "setup_slack_ns": min(setup), "hold_slack_ns": min(hold)}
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
