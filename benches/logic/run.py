#!/usr/bin/env python3
"""Compile and run a register interface testbench in Icarus"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
RTL = "rtl/jonpzdrv_regs.sv"
MODEL = "model/jonpzdrv_channel.sv"

BENCHES = {
    "bench": {"top": "jonpzdrv_tb", "source": "benches/logic/jonpzdrv_tb.sv", "figure": "failures",
              "model": True},
    "reset": {"top": "jonpzdrv_reset_tb", "source": "benches/logic/jonpzdrv_reset_tb.sv",
              "figure": "unknown_outputs", "model": False},
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class LogicError(Exception):
    pass


def read_figures(text, required):
    """Return the name = number lines of a run; the required figure must appear once as a whole number"""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise LogicError(f"figure {name} is not a number: {value}")
        if name in figures:
            raise LogicError(f"figure {name} printed twice")
        figures[name] = number
    if required not in figures:
        raise LogicError(f"no line '{required} = N' in the simulation output")
    value = figures[required]
    if value != int(value) or value < 0:
        raise LogicError(f"figure {required} is not a count: {value}")
    return figures


def run(command, log):
    print("logic: " + " ".join(command), flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
        lines.append(line)
    process.wait()
    with open(log, "w") as handle:
        handle.writelines(lines)
    return process.returncode, "".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--model", default=MODEL, help="channel model source, from the project root")
    args = parser.parse_args()
    bench = BENCHES[args.bench]

    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", args.bench)
    os.makedirs(folder, exist_ok=True)

    # Gather the sources
    sources = [RTL, bench["source"]]
    if bench["model"]:
        sources.insert(1, args.model)
    for source in sources:
        if not os.path.isfile(os.path.join(ROOT, source)):
            print(f"logic: missing source {source}", file=sys.stderr)
            return 1

    # Compile
    image = os.path.join(folder, bench["top"] + ".vvp")
    status, _ = run(["iverilog", "-g2012", "-o", image, "-s", bench["top"]] + sources,
                    os.path.join(folder, "compile.log"))
    if status != 0:
        print(f"logic: iverilog failed with status {status}", file=sys.stderr)
        return 1

    # Simulate
    status, text = run(["vvp", "-n", image], os.path.join(folder, "simulation.log"))
    if status != 0:
        print(f"logic: vvp failed with status {status}", file=sys.stderr)
        return 1
    try:
        read_figures(text, bench["figure"])
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
