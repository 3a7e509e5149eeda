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


SLOPE = 0.01e-3 / 1e-9
SLOPE_WINDOW = 10e-9


def seek_crossings(time, ramp, q, rise, fall, fast, done):
    """Ramp levels, relative to the auto-zero level, at which q flips on the slow passes.

    The ramp control seeks the trip point fast, then crosses it slowly once
    each way. Only flips while the ramp moves slowly count.
    """
    if not numpy.any(done > 0.5):
        raise waves.MeasureError("the ramp control never finished its sweep")
    zero = float(ramp[0])
    threshold = waves.midpoint(q)
    slow_rise = (rise > 0.5) & (fast < 0.5)
    slow_fall = (fall > 0.5) & (fast < 0.5)

    # Take the first flip of each direction during a slow pass.
    levels = []
    for direction, slow, name in ((1, slow_rise, "rise"), (-1, slow_fall, "fall")):
        flips = [when for when in waves.crossings(time, q, threshold, direction)
                 if slow[min(numpy.searchsorted(time, when), len(time) - 1)]]
        if not flips:
            raise waves.MeasureError(f"q does not {name} while the ramp {name}s slowly")
        when = flips[0]

        # Check the slope that the crossing saw.
        if when - SLOPE_WINDOW < time[0]:
            raise waves.MeasureError("crossing too early to read its slope")
        level = waves.value_at(time, ramp, when)
        slope = (level - waves.value_at(time, ramp, when - SLOPE_WINDOW)) / SLOPE_WINDOW
        if not 0.9 * SLOPE < slope * direction < 1.05 * SLOPE:
            raise waves.MeasureError(f"ramp slope {slope * 1e-6:.4g} mV/ns at the {name} of q, not {direction * SLOPE * 1e-6:g}")
        levels.append(level - zero)
    return tuple(levels)


def measure(folder):
    waves.check_operating_point(os.path.join(folder, "run.log"))
    path = os.path.join(folder, "offset.txt")
    print(f"reading {path}")
    names = ["ramp_source", "q", "rise", "fall", "fast", "done"]
    table = waves.read_table(path, names)
    up, down = seek_crossings(table["time"], *(table[name] for name in names))
    print(f"trip levels {up * 1e3:.4f} mV up, {down * 1e3:.4f} mV down")
    return {
        "vos_mv": (up + down) / 2 * 1e3,
        "vos_up_mv": up * 1e3,
        "vos_down_mv": down * 1e3,
    }


if __name__ == "__main__":
    waves.main(measure)
