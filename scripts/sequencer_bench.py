#!/usr/bin/env python3
"""Sequencer benches in Icarus"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join("build", "rtl")
DESIGN = os.path.join("rtl", "sequencer.sv")

# Bench, source, figures of every run, figures of the pair's run
BENCHES = [
    ("sequencer_tb", os.path.join("tb", "sequencer_tb.sv"), ("failures",),
     ("preparations", "off_cycles", "discharge_cycles", "on_cycles")),
    ("sequencer_reset_tb", os.path.join("tb", "sequencer_reset_tb.sv"), ("unknown_outputs",), ()),
]

PAIR_PARAMETERS = ("DISCHARGE_CYCLES", "AZ_OPEN", "AZH_OPEN", "READY")
PAIR_TARGET = ["make", "-s", "--no-print-directory", "pair-parameters"]


class BenchError(Exception):
    pass


def parse_figure(text, name):
    """Return the count printed once as 'name = N' in a bench's output."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    values = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise BenchError(f"no line '{name} = N' in the bench output")
    if len(values) > 1:
        raise BenchError(f"{len(values)} lines '{name} = N' in the bench output")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"unparsed value '{values[0]}' for {name}")
    return int(values[0])


def parse_parameters(text):
    """Return the pair's counts from the one line 'NAME=N ...' that make printed."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 1:
        raise BenchError(f"make printed {len(lines)} lines of the pair's counts, expected 1")
    parameters = {}
    for word in lines[0].split():
        name, equals, value = word.partition("=")
        if not equals or name not in PAIR_PARAMETERS:
            raise BenchError(f"unexpected word '{word}' in the pair's counts")
        if name in parameters:
            raise BenchError(f"{name} given twice in the pair's counts")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"unparsed value '{value}' for {name}")
        parameters[name] = int(value)
    missing = [name for name in PAIR_PARAMETERS if name not in parameters]
    if missing:
        raise BenchError("the pair's counts lack " + ", ".join(missing))
    return {name: parameters[name] for name in PAIR_PARAMETERS}


def failed(figures):
    """Return the reasons for which a set of figures fails the check."""
    reasons = [f"{name} = {figures[name]}" for name in ("failures", "unknown_outputs")
               if figures.get(name)]
    if "preparations" in figures and figures["preparations"] == 0:
        reasons.append("no preparation measured")
    return reasons


def run(command):
    print("running " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error

    # Echo the tool's lines behind a bar, so that none reads as a figure
    for line in (result.stdout + result.stderr).splitlines():
        print("| " + line)
    sys.stdout.flush()
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def run_bench(name, source, figures, parameters=None, suffix=""):
    """Compile and run one bench with parameter overrides, and return its figures."""
    image = os.path.join(BUILD, name + suffix + ".vvp")
    overrides = []
    for parameter, value in (parameters or {}).items():
        overrides += ["-P", f"{name}.{parameter}={value}"]
    run(["iverilog", "-g2012", "-Wall", *overrides, "-o", image, DESIGN, source])
    output = run(["vvp", "-n", image])
    return {figure: parse_figure(output, figure) for figure in figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="exit non-zero when a figure is not zero")
    parser.add_argument("--pair", action="store_true",
                        help="run with the counts of the pair of columns from make pair-parameters")
    options = parser.parse_args(argv)

    os.makedirs(os.path.join(ROOT, BUILD), exist_ok=True)
    figures = {}
    try:
        # Take the pair's counts from the Makefile, where its image is built
        parameters = None
        if options.pair:
            parameters = parse_parameters(run(PAIR_TARGET))
            print("pair counts: " + ", ".join(f"{name} {value}" for name, value in parameters.items()),
                  flush=True)

        for name, source, names, pair_names in BENCHES:
            wanted = names + pair_names if options.pair else names
            figures.update(run_bench(name, source, wanted, parameters, "_pair" if options.pair else ""))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print the figures last, once each
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    reasons = failed(figures)
    if options.check and reasons:
        print("check failed: " + ", ".join(reasons), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
