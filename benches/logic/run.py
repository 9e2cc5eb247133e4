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
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")

# The main suite runs at 4 MHz 5% slow; the timing and spike suites at 10% slow, nominal and 10% fast,
# each at four phases of the clock against the bus. The timing suite's Fast-mode rise is the slowest
# allowed, 300 ns, and the spike suite's the fastest, 20 ns, which brings a data bit's SDA change and
# a START's or STOP's closest to SCL's rise at the target's threshold.
MAIN_MHZ = 500.0 / 131.25
CLOCKS = [(mhz, phase) for mhz in (3.6, 4.0, 4.4) for phase in (0.0, 0.25, 0.5, 0.75)]
TIMING_RUNS = ([("timing", mhz, phase, 300.0) for mhz, phase in CLOCKS]
               + [("spikes", mhz, phase, 20.0) for mhz, phase in CLOCKS])

BENCHES = {
    "bench": {"top": "jonpzdrv_tb", "source": "benches/logic/jonpzdrv_tb.sv", "figure": "failures",
              "model": True, "runs": [("main", MAIN_MHZ, 0.0, 300.0)] + TIMING_RUNS},
    "reset": {"top": "jonpzdrv_reset_tb", "source": "benches/logic/jonpzdrv_reset_tb.sv",
              "figure": "unknown_outputs", "model": False, "runs": [None]},
}

# How the figures of several runs combine; any other figure may come from one run only
COMBINE = {
    "failures": sum,
    "checks": sum,
    "stretched_bits": sum,
    "sda_valid_us": max,
    "sda_valid_fast_us": max,
    "stretched_setup_ns": min,
    "stretched_setup_fast_ns": min,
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


def combine_figures(runs, required):
    """Return the figures of several runs as one set; every run must hold the required figure"""
    if not runs:
        raise LogicError("no runs")
    combined = {}
    for index, figures in enumerate(runs, 1):
        if required not in figures:
            raise LogicError(f"run {index} has no figure {required}")
        for name, value in figures.items():
            if name not in combined:
                combined[name] = value
            elif name in COMBINE:
                combined[name] = COMBINE[name]([combined[name], value])
            else:
                raise LogicError(f"figure {name} printed by more than one run")
    return combined


def run(command, log):
    """Run a command into its log; echo its progress, but not its figures, which are combined later"""
    print("logic: " + " ".join(command), flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        if not FIGURE.match(line):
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
    parser.add_argument("--rtl", default=RTL, help="register interface source, from the project root")
    args = parser.parse_args()
    bench = BENCHES[args.bench]

    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", args.bench)
    os.makedirs(folder, exist_ok=True)

    # Gather the sources, the kit's cell models first for the clock gate
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("logic: PDK_ROOT is not set, so the kit's cell models can't be found", file=sys.stderr)
        return 1
    cells = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    sources = [os.path.join(cells, name) for name in CELL_MODELS] + [args.rtl, bench["source"]]
    if bench["model"]:
        sources.insert(-1, args.model)
    for source in sources:
        if not os.path.isfile(os.path.join(ROOT, source)):
            print(f"logic: missing source {source}", file=sys.stderr)
            return 1

    # Compile
    image = os.path.join(folder, bench["top"] + ".vvp")
    status, _ = run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", image, "-s", bench["top"]]
                    + sources, os.path.join(folder, "compile.log"))
    if status != 0:
        print(f"logic: iverilog failed with status {status}", file=sys.stderr)
        return 1

    # Simulate each run
    found = []
    for index, settings in enumerate(bench["runs"], 1):
        command = ["vvp", "-n", image]
        label = "run"
        if settings:
            suite, mhz, phase, rise = settings
            command += [f"+suite={suite}", f"+clock_mhz={mhz:.6f}", f"+clock_phase={phase:.3f}",
                        f"+fast_rise_ns={rise:.1f}"]
            label = f"{suite} suite, {mhz:.3f} MHz, phase {phase:.2f}, Fast-mode rise {rise:.0f} ns"
        status, text = run(command, os.path.join(folder, f"simulation_{index}.log"))
        if status != 0:
            print(f"logic: vvp failed with status {status} ({label})", file=sys.stderr)
            return 1
        try:
            figures = read_figures(text, bench["figure"])
        except LogicError as error:
            print(f"logic: {error} ({label})", file=sys.stderr)
            return 1
        print(f"logic: run {index} of {len(bench['runs'])} ({label}): "
              f"{bench['figure']} {figures[bench['figure']]:.0f}", flush=True)
        found.append(figures)

    # Print the combined figures
    try:
        combined = combine_figures(found, bench["figure"])
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"logic: figures of {len(found)} run{'s' if len(found) > 1 else ''}")
    for name, value in combined.items():
        print(f"{name} = {value:.6g}")
    print(f"runs = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
