"""Wake-up time from power-down release to the first valid decision"""

import os

import numpy

from meas.waves import MeasureError, check_operating_point, crossings, first_crossing, main, read_table, settle_time, value_at

VECTORS = ["pd", "settle", "az", "azh", "q", "col", "tail_hold", "tail_bias"]

# the column must sit within this of its final level
COLUMN_BAND = 1e-3
# the final level is a straight line fitted over this last stretch of the record
FINAL_SPAN = 300e-9
# points of the even time grid that the last stretch is read on
FINAL_POINTS = 3001
# az stores the column as its edge starts, read this long before the edge's midpoint
SAMPLE_LEAD = 1e-9


def measure_table(table, threshold):
    time = table["time"]
    release = first_crossing(time, table["pd"], threshold, -1)
    az_open = first_crossing(time, table["az"], threshold, -1, after=release)
    azh_open = first_crossing(time, table["azh"], threshold, -1, after=az_open)

    # After azh opens the ramp goes below the zeroed level and then steps above
    # it, so the valid decision is the rise of q that q keeps to the end. An
    # earlier rise, while the latch still sees the residual offset, does not count.
    first_crossing(time, table["q"], threshold, 1, after=azh_open)
    if table["q"][-1] < threshold:
        raise MeasureError("q is low at the end of the record")
    decided = float(crossings(time, table["q"], threshold, 1)[-1])
    if decided <= azh_open:
        raise MeasureError("q rose only before azh opened")

    # Dark current on fd makes the column drift slowly when hot, so the final
    # level is the line that the column follows at the end, not a constant.
    # Fit it on an even time grid, because the solver crowds its steps around
    # the clock edges where the latch kicks the column.
    end = time > time[-1] - FINAL_SPAN
    if numpy.count_nonzero(end) < 3:
        raise MeasureError("record too short for a final column level")
    grid = numpy.linspace(time[-1] - FINAL_SPAN, time[-1], FINAL_POINTS)
    drift, offset = numpy.polyfit(grid, numpy.interp(grid, time, table["col"]), 1)
    error = table["col"] - (drift * time + offset)
    settled = settle_time(time, error, 0.0, COLUMN_BAND, after=release)
    if settled > time[-1] - FINAL_SPAN:
        raise MeasureError("column settles only in the last stretch of the record")

    # Read the held tail when az opens, where the zero is stored and the discharge
    # pulse has long passed, against the bias line's replica at the end of the record.
    # The az edge couples a spike of about 1 mV into the column for a few ns, which
    # is the switch's own feedthrough and not settling, so both are read just before it.
    settle_open = first_crossing(time, table["settle"], threshold, -1, after=release)
    if settle_open > az_open:
        raise MeasureError("settle opens after az opens")
    sample = az_open - SAMPLE_LEAD
    held = value_at(time, table["tail_hold"], sample)
    settled_tail = float(numpy.mean(numpy.interp(grid, time, table["tail_bias"])))
    if settled_tail <= 0:
        raise MeasureError("no current in the bias line's replica")
    droop = value_at(time, table["tail_hold"], time[-1]) / held - 1

    return [
        ("wake_us", (max(decided, settled) - release) * 1e6),
        ("decision_us", (decided - release) * 1e6),
        ("column_settled_us", (settled - release) * 1e6),
        ("az_open_us", (az_open - release) * 1e6),
        ("column_error_at_az_mv", abs(value_at(time, error, sample)) * 1e3),
        ("column_drift_mv_per_us", drift * 1e-3),
        ("settle_open_us", (settle_open - release) * 1e6),
        ("tail_hold_error_pct", 100 * (held / settled_tail - 1)),
        ("tail_droop_pct", 100 * droop),
    ]


def measure(folder):
    check_operating_point(os.path.join(folder, "run.log"))
    table = read_table(os.path.join(folder, "wakeup.txt"), VECTORS + ["vdd"])
    threshold = 0.5 * float(numpy.median(table["vdd"]))
    return measure_table(table, threshold)


if __name__ == "__main__":
    main(measure)
