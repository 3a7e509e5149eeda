"""Residual offset from an up and a down ramp"""

import os

import numpy

from meas import waves


def trip_levels(time, ramp, q):
    """Ramp levels, relative to the auto-zero level, at which q rises going up and falls going down."""
    zero = float(ramp[0])
    threshold = waves.midpoint(q)

    # Split the sweep at its bottom and its top, taking the end of a dwell at the bottom.
    top = int(numpy.argmax(ramp))
    bottom = top - int(numpy.argmin(ramp[top::-1]))
    if not bottom < top < len(ramp) - 1 or ramp[-1] >= ramp[top]:
        raise waves.MeasureError("the ramp is not a sweep up and then down")
    if q[bottom] > threshold or q[top] < threshold:
        raise waves.MeasureError("q is not low at the bottom of the sweep and high at its top")

    # Read the ramp where q changes on each side.
    rise = waves.first_crossing(time, q, threshold, 1, after=time[bottom], before=time[top])
    fall = waves.first_crossing(time, q, threshold, -1, after=time[top])
    up = waves.value_at(time, ramp, rise) - zero
    down = waves.value_at(time, ramp, fall) - zero
    return up, down


def read_trips(path):
    """Up and down trip levels of a record of ramp_source and q."""
    print(f"reading {path}")
    table = waves.read_table(path, ["ramp_source", "q"])
    up, down = trip_levels(table["time"], table["ramp_source"], table["q"])
    print(f"trip levels {up * 1e3:.4f} mV up, {down * 1e3:.4f} mV down")
    return up, down


def measure(folder):
    up, down = read_trips(os.path.join(folder, "offset.txt"))
    return {
        "vos_mv": (up + down) / 2 * 1e3,
        "vos_up_mv": up * 1e3,
        "vos_down_mv": down * 1e3,
    }


if __name__ == "__main__":
    waves.main(measure)
