"""Column line swing"""

import sys

import numpy

from meas.waves import MeasureError, crossings, main, read_table, value_at

TOLERANCE = 0.01

# The deck starts its sweep from fd this long after the reset release.
READ_DELAY = 0.5e-6

# The sweep must start within this of the released level.
START_MATCH = 1e-3


def released_level(reset):
    """Level on fd after the reset release, from the transient record."""
    time, rst, fd = reset["time"], reset["rst"], reset["fd"]
    level = 0.5 * float(numpy.max(rst))
    falls = crossings(time, rst, level, -1) if level > 0 else []
    if not len(falls):
        raise MeasureError("rst is never released")
    return value_at(time, fd, float(falls[0]) + READ_DELAY)


def swing(sweep):
    """Column level at the first sweep point, down to the edge of the 1% window."""
    fd, col, sink = sweep["fdswept"], sweep["colswept"], sweep["sink"]
    if numpy.any(numpy.diff(fd) >= 0):
        raise MeasureError("fd does not sweep downwards")
    reference = float(sink[0])
    if reference <= 0:
        raise MeasureError(f"load current {reference:g} A at the reset level is not a sink")

    # first point outside the window, interpolated on the column level
    outside = numpy.abs(sink - reference) > TOLERANCE * reference
    if not outside.any():
        raise MeasureError("load current stays within 1% over the whole sweep,"
                           " so the sweep never reaches the compliance edge")
    index = int(numpy.nonzero(outside)[0][0])
    low, high = float(sink[index]), float(sink[index - 1])
    bound = reference * (1 - TOLERANCE if low < reference else 1 + TOLERANCE)
    share = (bound - high) / (low - high)
    edge = float(col[index - 1] + share * (col[index] - col[index - 1]))
    return float(col[0]), edge, reference


def measure_tables(reset, sweep):
    fd_release = released_level(reset)
    if abs(sweep["fdswept"][0] - fd_release) > START_MATCH:
        raise MeasureError(f"sweep starts at {sweep['fdswept'][0]:.4f} V,"
                           f" not at the released level {fd_release:.4f} V")
    col_reset, col_edge, reference = swing(sweep)
    print(f"fd released to {fd_release:.4f} V, column {col_reset:.4f} V, load {reference * 1e6:.4f} uA,"
          f" 1% edge at column {col_edge:.4f} V", file=sys.stderr)
    return {"swing_mv": (col_reset - col_edge) * 1e3,
            "fd_release_v": fd_release,
            "col_reset_v": col_reset,
            "col_edge_v": col_edge,
            "sink_ua": reference * 1e6}


def measure(folder):
    reset = read_table(f"{folder}/column_reset.txt", ["rst", "fd", "col"])
    sweep = read_table(f"{folder}/column_sweep.txt", ["fdswept", "colswept", "sink"])
    return measure_tables(reset, sweep)


if __name__ == "__main__":
    main(measure)
