"""Codes, checks and power of the pair's conversion in switched mode"""

import numpy

from meas.conversion import ZERO_GUARD, clock, code_figures, edge_of, mean_over, running_mean, systematic_steps, windows
from meas.waves import MeasureError, crossings, main, read_table, value_at

VECTORS = ["clk", "count", "ramp", "col_a", "col_b", "q_a", "q_b", "ready", "az", "azh", "clkb", "pd",
           "colhigh", "rst", "sample", "supply_power", "out_a", "ref_a", "out_b", "ref_b"]
COLUMNS = ("a", "b")


def reset_in_colhigh(time, colhigh, rst, threshold):
    """Number of colhigh windows during which the pixel reset is high."""
    rises = crossings(time, colhigh, threshold, 1)
    falls = crossings(time, colhigh, threshold, -1)
    overlaps = 0
    for rise in rises:
        later = falls[falls > rise]
        end = float(later[0]) if len(later) else time[-1]
        inside = (time >= rise) & (time <= end)
        if numpy.any(rst[inside] > threshold):
            overlaps += 1
    return len(rises), overlaps


def measure_table(table):
    time = table["time"]
    threshold, clock_edges, period = clock(table)

    ramps = windows(time, table["count"], threshold)
    if len(ramps) != 2:
        raise MeasureError(f"{len(ramps)} ramp windows, two expected")
    (signal_start, signal_end), (reset_start, reset_end) = ramps

    # the row's zero is frozen at the last azh opening before the first ramp
    opens = crossings(time, table["azh"], threshold, -1)
    opens = opens[opens < signal_start]
    if not len(opens):
        raise MeasureError("azh never opens before the first ramp")
    azh_open = float(opens[-1])

    # each ramp follows its own ready edge
    readies = crossings(time, table["ready"], threshold, 1)
    first_ready = readies[(readies > azh_open) & (readies < signal_start)]
    second_ready = readies[(readies > signal_end) & (readies < reset_start)]
    if len(first_ready) != 1 or len(second_ready) != 1:
        raise MeasureError("each ramp must follow exactly one ready edge")
    samples = crossings(time, table["sample"], threshold, 1)
    if not len(samples[(samples > signal_end) & (samples < second_ready[0])]):
        raise MeasureError("no sample request between the ramps")

    # zeroed levels over the clock period before azh opens, and each column
    # read as its mean over one period, since the latch kicks it at every edge
    zero_end = azh_open - ZERO_GUARD
    ramp_zero = mean_over(time, table["ramp"], zero_end - period, zero_end)
    evaluations = crossings(time, table["clkb"], threshold, -1)
    figures = []
    for column in COLUMNS:
        level = running_mean(time, table[f"col_{column}"], period)
        column_zero = mean_over(time, table[f"col_{column}"], zero_end - period, zero_end)
        difference = (table["ramp"] - ramp_zero) - (level - column_zero)
        view = {"time": time, "q": table[f"q_{column}"], "ramp": table["ramp"]}
        signal, reset = (edge_of(view, start, end, clock_edges, threshold, period, level, difference)
                         for start, end in ramps)
        figures += code_figures(signal, reset, "pair_cds_error_steps")
        figures.append(("q_at_ready", int(value_at(time, table[f"q_{column}"], first_ready[0]) > threshold)))

        # quantization removed, as in the single column's conversion bench
        decision = table[f"out_{column}"] - table[f"ref_{column}"]
        _, systematic = systematic_steps(time, decision, evaluations, signal, reset, period)
        figures.append(("pair_systematic_steps", systematic))

    # pixel reset ended before every off phase
    windows_high, overlaps = reset_in_colhigh(time, table["colhigh"], table["rst"], threshold)
    if windows_high < 2:
        raise MeasureError(f"{windows_high} colhigh windows, the switched row has two")
    figures += [("colhigh_windows", windows_high), ("rst_high_in_colhigh", overlaps)]

    # power over the switched row, pd release to the end of the second ramp
    releases = crossings(time, table["pd"], threshold, -1)
    releases = releases[releases < azh_open]
    if not len(releases):
        raise MeasureError("pd is never released before the row")
    span = (time >= releases[-1]) & (time <= reset_end)
    energy = numpy.trapezoid(table["supply_power"][span], time[span])
    figures.append(("pair_power_uw", energy / (time[span][-1] - time[span][0]) * 1e6))
    return figures


def measure(folder):
    return measure_table(read_table(f"{folder}/pair_conversion.txt", VECTORS))


if __name__ == "__main__":
    main(measure)
