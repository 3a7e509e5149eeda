"""Ramp crossing to latched edge, over ten clock phases"""

import os

import numpy

from meas import waves

CROSSINGS = 10

# The preamp still shows the level before the ramp's return for a few tens of
# nanoseconds, so a q edge that soon after the return is not this crossing's.
RETURN_LAG = 40e-9


def delays(time, ramp, q, count=CROSSINGS):
    """Delays from each rising ramp crossing of its auto-zero level to the next q rising edge."""
    zero = float(ramp[0])
    threshold = waves.midpoint(q)

    # Find the crossings, each segment ending at the ramp's fast return.
    rises = waves.crossings(time, ramp, zero, 1)
    falls = waves.crossings(time, ramp, zero, -1)
    if len(rises) != count:
        raise waves.MeasureError(f"{len(rises)} ramp crossings, expected {count}")

    # Pair each crossing with the first q edge of its own segment.
    edges = waves.crossings(time, q, threshold, 1)
    found = []
    for crossing in rises:
        start = falls[falls < crossing]
        if not len(start):
            raise waves.MeasureError(f"no ramp return before the crossing at {crossing:g} s")
        end = falls[falls > crossing]
        end = end[0] if len(end) else time[-1]
        inside = edges[(edges > start[-1] + RETURN_LAG) & (edges < end)]
        if not len(inside):
            raise waves.MeasureError(f"no q edge after the crossing at {crossing:g} s")
        found.append(inside[0] - crossing)
    return numpy.array(found)


def measure(folder):
    waves.check_operating_point(os.path.join(folder, "run.log"))
    print(f"reading {folder}/delay.txt")
    table = waves.read_table(os.path.join(folder, "delay.txt"), ["ramp_source", "q"])
    values = delays(table["time"], table["ramp_source"], table["q"]) * 1e9
    print("delays in ns: " + " ".join(f"{value:.2f}" for value in values))
    return {
        "delay_ns": float(values.max()),
        "delay_best_ns": float(values.min()),
        "delay_spread_ns": float(values.max() - values.min()),
    }


if __name__ == "__main__":
    waves.main(measure)
