"""Codes, edges and checks of the whole-circuit conversion"""

import numpy

from meas.waves import MeasureError, crossings, first_crossing, main, read_table, value_at

VECTORS = ["clk", "count", "ramp", "col", "q", "ready", "az", "clkb", "pd"]


def windows(time, count, threshold):
    """Counter-enable windows as (start, end) pairs."""
    starts = crossings(time, count, threshold, 1)
    ends = crossings(time, count, threshold, -1)
    pairs = []
    for start in starts:
        later = ends[ends > start]
        if not len(later):
            raise MeasureError(f"count window opened at {start:g} s never closes")
        pairs.append((float(start), float(later[0])))
    return pairs


def convert(table, start, end, clock_edges, threshold):
    """Single-slope counter: clock edges inside the window until q is seen high."""
    time, q = table["time"], table["q"]
    if value_at(time, q, start) > threshold:
        raise MeasureError(f"q is already high when the ramp starts at {start:g} s")
    code = 0
    for edge in clock_edges[(clock_edges > start) & (clock_edges < end)]:
        if value_at(time, q, edge) > threshold:
            return code, first_crossing(time, q, threshold, 1, after=start, before=edge)
        code += 1
    raise MeasureError(f"q never rose in the ramp window {start:g} to {end:g} s")


def measure_table(table):
    time = table["time"]
    threshold = 0.5 * float(numpy.max(table["clk"]))
    clock_edges = crossings(time, table["clk"], threshold, 1)
    if len(clock_edges) < 3:
        raise MeasureError("fewer than three clock edges")
    period = float(numpy.median(numpy.diff(clock_edges)))

    az_opens = crossings(time, table["az"], threshold, -1)
    ramps = windows(time, table["count"], threshold)
    if len(az_opens) == 0:
        raise MeasureError("az never opens")
    if len(ramps) != 2 * len(az_opens):
        raise MeasureError(f"{len(ramps)} ramp windows for {len(az_opens)} rows, two a row expected")

    figures = []
    for row, opened in enumerate(az_opens):
        # zeroed levels half a period before az opens, clear of switching
        ramp_zero = value_at(time, table["ramp"], opened - period / 2)
        column_zero = value_at(time, table["col"], opened - period / 2)
        difference = (table["ramp"] - ramp_zero) - (table["col"] - column_zero)
        edges = []
        for start, end in ramps[2 * row:2 * row + 2]:
            if start < opened:
                raise MeasureError(f"ramp window at {start:g} s starts before az opens")
            code, rise = convert(table, start, end, clock_edges, threshold)
            inside = (time > start) & (time < end)
            cross = first_crossing(time[inside], difference[inside], 0.0, 1)
            ramp_span = (time > start + 2 * period) & (time < cross)
            if numpy.count_nonzero(ramp_span) < 3:
                raise MeasureError(f"ramp window at {start:g} s crosses before it has a slope")
            slope = numpy.polyfit(time[ramp_span], table["ramp"][ramp_span], 1)[0]
            if slope <= 0:
                raise MeasureError(f"ramp window at {start:g} s does not rise")
            edges.append({"code": code, "rise": rise, "cross": cross,
                          "column": value_at(time, table["col"], cross), "step": slope * period})
        signal, reset = edges
        column_steps = (reset["column"] - signal["column"]) / signal["step"]
        figures += [("code_signal", signal["code"]), ("code_reset", reset["code"]),
                    ("column_steps", column_steps),
                    ("cds_error_steps", reset["code"] - signal["code"] - column_steps)]
        figures += [("lag_ns", (edge["rise"] - edge["cross"]) * 1e9) for edge in edges]

    # latch clock resting high while zeroing and in power-down
    idle = (table["az"] > threshold) | (table["pd"] > threshold)
    falls = crossings(time, table["clkb"], threshold, -1)
    idle_falls = sum(1 for fall in falls if idle[numpy.searchsorted(time, fall) - 1])
    figures.append(("clkb_idle_falls", idle_falls))

    # q at each ready edge shows ramp below
    for rise in crossings(time, table["ready"], threshold, 1):
        figures.append(("q_at_ready", int(value_at(time, table["q"], rise) > threshold)))
    return figures


def measure(folder):
    return measure_table(read_table(f"{folder}/conversion.txt", VECTORS))


if __name__ == "__main__":
    main(measure)
