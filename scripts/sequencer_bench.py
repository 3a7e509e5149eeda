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

BENCHES = [
    ("sequencer_tb", os.path.join("tb", "sequencer_tb.sv"), "failures"),
    ("sequencer_reset_tb", os.path.join("tb", "sequencer_reset_tb.sv"), "unknown_outputs"),
]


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


def run_bench(name, source, figure):
    """Compile and run one bench, and return its figure."""
    image = os.path.join(BUILD, name + ".vvp")
    run(["iverilog", "-g2012", "-Wall", "-o", image, DESIGN, source])
    output = run(["vvp", "-n", image])
    return parse_figure(output, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="exit non-zero when a figure is not zero")
    options = parser.parse_args(argv)

    os.makedirs(os.path.join(ROOT, BUILD), exist_ok=True)
    figures = {}
    try:
        for name, source, figure in BENCHES:
            figures[figure] = run_bench(name, source, figure)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print the figures last, once each
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    if options.check and any(figures.values()):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
