"""Wake-up time from power-down release to the first valid decision"""

import numpy

from meas.waves import MeasureError, crossings, first_crossing, main, read_table, settle_time, value_at

VECTORS = ["pd", "az", "azh", "q", "col"]

# the column must sit within this of its final level
COLUMN_BAND = 1e-3
# the final level is a straight line fitted over this last stretch of the record
FINAL_SPAN = 300e-9


def measure_table(table, threshold):
    time = table["time"]
    release = first_crossing(time, table["pd"], threshold, -1)
    az_open = first_crossing(time, table["az"], threshold, -1, after=release)
    azh_open = first_crossing(time, table["azh"], threshold, -1, after=az_open)

    # the ramp steps above the zeroed level after azh opens, so a valid decision is q high
    decided = first_crossing(time, table["q"], threshold, 1, after=azh_open)

    # Dark current on fd makes the column drift slowly when hot, so the final
    # level is the line that the column follows at the end, not a constant.
    tail = time > time[-1] - FINAL_SPAN
    if numpy.count_nonzero(tail) < 3:
        raise MeasureError("record too short for a final column level")
    drift, offset = numpy.polyfit(time[tail], table["col"][tail], 1)
    error = table["col"] - (drift * time + offset)
    settled = settle_time(time, error, 0.0, COLUMN_BAND, after=release)
    if settled > time[-1] - FINAL_SPAN:
        raise MeasureError("column settles only in the last stretch of the record")

    return [
        ("wake_us", (max(decided, settled) - release) * 1e6),
        ("decision_us", (decided - release) * 1e6),
        ("column_settled_us", (settled - release) * 1e6),
        ("az_open_us", (az_open - release) * 1e6),
        ("column_error_at_az_mv", abs(value_at(time, error, az_open)) * 1e3),
        ("column_drift_mv_per_us", drift * 1e-3),
    ]


def measure(folder):
    table = read_table(f"{folder}/wakeup.txt", VECTORS + ["vdd"])
    threshold = 0.5 * float(numpy.median(table["vdd"]))
    return measure_table(table, threshold)


if __name__ == "__main__":
    main(measure)
