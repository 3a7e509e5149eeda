"""Wake-up time from power-down release to the first valid decision"""

import os

import numpy

from meas.waves import MeasureError, check_operating_point, crossings, first_crossing, main, read_table, settle_time, value_at

# each pixel's vectors carry its suffix; pd and settle are the first macro's
PIXELS = {"bottom": "", "mid": "_mid"}
PIXEL_VECTORS = ["az", "azh", "q", "col", "tail_hold", "tail_bias"]
VECTORS = ["pd", "settle"] + [name + suffix for suffix in PIXELS.values() for name in PIXEL_VECTORS]

# the column must sit within this of its final level
COLUMN_BAND = 1e-3
# the final level is a straight line fitted over this last stretch of the record
FINAL_SPAN = 300e-9
# points of the even time grid that the last stretch is read on
FINAL_POINTS = 3001
# a switch stores its node as its edge starts, read this long before the edge's midpoint
SAMPLE_LEAD = 1e-9
# points of the even time grid that the held tail is averaged on while the ramps are compared
COMPARE_POINTS = 2001


def measure_pixel(time, table, suffix, threshold, release, settle_open):
    """Figures of one macro, from its own switch edges, decision and column."""
    az_open = first_crossing(time, table["az" + suffix], threshold, -1, after=release)
    azh_open = first_crossing(time, table["azh" + suffix], threshold, -1, after=az_open)
    if settle_open > az_open:
        raise MeasureError("settle opens after az opens")

    # After azh opens the ramp goes below the zeroed level and then steps above
    # it, so the valid decision is the rise of q that q keeps to the end. An
    # earlier rise, while the latch still sees the residual offset, does not count.
    q = table["q" + suffix]
    first_crossing(time, q, threshold, 1, after=azh_open)
    if q[-1] < threshold:
        raise MeasureError(f"q{suffix} is low at the end of the record")
    decided = float(crossings(time, q, threshold, 1)[-1])
    if decided <= azh_open:
        raise MeasureError(f"q{suffix} rose only before azh opened")

    # Dark current on fd makes the column drift slowly when hot, so the final
    # level is the line that the column follows at the end, not a constant.
    # Fit it on an even time grid, because the solver crowds its steps around
    # the clock edges where the latch kicks the column.
    column = table["col" + suffix]
    grid = numpy.linspace(time[-1] - FINAL_SPAN, time[-1], FINAL_POINTS)
    drift, offset = numpy.polyfit(grid, numpy.interp(grid, time, column), 1)
    error = column - (drift * time + offset)
    settled = settle_time(time, error, 0.0, COLUMN_BAND, after=release)
    if settled > time[-1] - FINAL_SPAN:
        raise MeasureError(f"column{suffix} settles only in the last stretch of the record")

    # The zero is frozen when azh opens, so the column is judged there. Each
    # switch edge couples a spike into the column for a few ns through Ccol,
    # which is feedthrough and not settling, so both readings are taken just
    # before the edge.
    at_az = az_open - SAMPLE_LEAD
    at_azh = azh_open - SAMPLE_LEAD

    # The held tail is averaged from azh opening to the end, while the latch is
    # clocked and the ramps are compared, against the bias line's replica at
    # the end of the record.
    settled_tail = float(numpy.mean(numpy.interp(grid, time, table["tail_bias" + suffix])))
    if settled_tail <= 0:
        raise MeasureError(f"no current in the bias line's replica{suffix}")
    hold = table["tail_hold" + suffix]
    compared = numpy.linspace(azh_open, time[-1], COMPARE_POINTS)
    held = float(numpy.mean(numpy.interp(compared, time, hold)))

    return {
        "wake_us": (max(decided, settled) - release) * 1e6,
        "decision_us": (decided - release) * 1e6,
        "column_settled_us": (settled - release) * 1e6,
        "az_open_us": (az_open - release) * 1e6,
        "azh_open_us": (azh_open - release) * 1e6,
        "column_error_at_az_mv": abs(value_at(time, error, at_az)) * 1e3,
        "column_error_at_azh_mv": abs(value_at(time, error, at_azh)) * 1e3,
        "column_drift_mv_per_us": drift * 1e-3,
        "tail_hold_error_pct": 100 * (held / settled_tail - 1),
        "tail_at_az_error_pct": 100 * (value_at(time, hold, at_az) / settled_tail - 1),
        "tail_droop_pct": 100 * (value_at(time, hold, time[-1]) / value_at(time, hold, azh_open) - 1),
    }


def worst(values, key=abs):
    """The value that is largest by key, so the worse of the pixels."""
    return max(values, key=key)


def measure_table(table, threshold, pixels=PIXELS):
    time = table["time"]
    if time[-1] - time[0] < 2 * FINAL_SPAN:
        raise MeasureError("record too short for a final column level")
    release = first_crossing(time, table["pd"], threshold, -1)
    settle_open = first_crossing(time, table["settle"], threshold, -1, after=release)
    pixels = {name: measure_pixel(time, table, suffix, threshold, release, settle_open)
              for name, suffix in pixels.items()}

    figures = [
        ("wake_us", worst(p["wake_us"] for p in pixels.values())),
        ("column_error_at_azh_mv", worst(p["column_error_at_azh_mv"] for p in pixels.values())),
        ("tail_hold_error_pct", worst(p["tail_hold_error_pct"] for p in pixels.values())),
        ("settle_open_us", (settle_open - release) * 1e6),
    ]
    for name, pixel in pixels.items():
        for figure, value in pixel.items():
            stem, unit = figure.rsplit("_", 1)
            if figure.endswith("_mv_per_us"):
                stem, unit = figure[:-len("_mv_per_us")], "mv_per_us"
            figures.append((f"{stem}_{name}_{unit}", value))
    return figures


def measure(folder):
    check_operating_point(os.path.join(folder, "run.log"))
    table = read_table(os.path.join(folder, "wakeup.txt"), VECTORS + ["vdd"])
    threshold = 0.5 * float(numpy.median(table["vdd"]))
    return measure_table(table, threshold)


if __name__ == "__main__":
    main(measure)
