"""Bias start-up time"""

import math
import sys

import numpy

from meas.waves import MeasureError, crossings, main, read_table, settle_time

RUNS = (1, 2, 3)
CURRENTS = ("core", "tail", "sink")
TOLERANCE = 0.01

# A started bias carries microamps in each branch; below these it is taken as dead.
FLOOR = {"core": 1e-6, "tail": 1e-6, "sink": 0.1e-6}

# Average over the last stretch of the record for the final values.
FINAL_SPAN = 50e-9


def release_time(time, pd, run):
    """Start of the measured interval: t=0 for the cold start, else the last pd fall."""
    if run == 2:
        return float(time[0])
    level = 0.5 * float(numpy.max(pd))
    if level <= 0:
        raise MeasureError(f"run {run}: pd never rises")
    falls = crossings(time, pd, level, -1)
    if not len(falls):
        raise MeasureError(f"run {run}: pd is never released")
    return float(falls[-1])


def final_value(time, value):
    keep = time >= time[-1] - FINAL_SPAN
    return float(numpy.mean(value[keep]))


def run_time(time, table, run, reference):
    """Time from release to the last entry of every current within 1% of final."""
    release = release_time(time, table[f"pd{run}"], run)
    window = float(time[-1]) - release
    worst = 0.0
    for name in CURRENTS:
        value = table[f"{name}_{run}"]
        final = final_value(time, value)
        if final < FLOOR[name] or abs(final - reference[name]) > TOLERANCE * reference[name]:
            print(f"run {run}: {name} current ends at {final:.4g} A against {reference[name]:.4g} A,"
                  f" never settles in its {window * 1e9:.0f} ns window", file=sys.stderr)
            return window
        try:
            settled = settle_time(time, value, final, TOLERANCE * abs(final), after=release)
        except MeasureError:
            print(f"run {run}: {name} current never settles in its {window * 1e9:.0f} ns window",
                  file=sys.stderr)
            return window
        worst = max(worst, settled - release)
    return worst


def measure_table(table):
    time = table["time"]
    finals = {run: {name: final_value(time, table[f"{name}_{run}"]) for name in CURRENTS}
              for run in RUNS}

    # Take the largest final of the three runs as the started state.
    reference = {name: max(finals[run][name] for run in RUNS) for name in CURRENTS}

    figures = {}
    for run in RUNS:
        figures[f"run{run}_ns"] = run_time(time, table, run, reference) * 1e9
        print(f"run {run}: {figures[f'run{run}_ns']:.1f} ns", file=sys.stderr)
    figures["start_ns"] = max(figures[f"run{run}_ns"] for run in RUNS)
    figures["tail_ua"] = finals[1]["tail"] * 1e6
    figures["sink_ua"] = finals[1]["sink"] * 1e6
    figures["core_ua"] = finals[1]["core"] * 1e6
    return figures


def measure(folder):
    names = [f"pd{run}" for run in RUNS] + [f"{name}_{run}" for name in CURRENTS for run in RUNS]
    table = read_table(f"{folder}/startup.txt", names)
    if not math.isfinite(table["time"][-1]) or table["time"][-1] <= 0:
        raise MeasureError("empty time axis")
    return measure_table(table)


if __name__ == "__main__":
    main(measure)
