"""Codes, edges and checks of the whole-circuit conversion"""

import numpy

from meas.waves import MeasureError, crossings, first_crossing, main, read_table, value_at

VECTORS = ["clk", "count", "ramp", "col", "q", "ready", "az", "azh", "clkb", "pd", "out", "ref"]

# The zero is read over the clock period that ends this long before azh opens.
ZERO_GUARD = 1e-9
# the latch's input is read this long before each fall of clkb
EVALUATION_LEAD = 0.2e-9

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


def mean_over(time, value, start, end):
    """Time average of a sampled value over [start, end], on the solver's uneven points."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"averaging span {start:g} to {end:g} s is outside the record")
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    levels = numpy.interp(points, time, value)
    return float(numpy.sum((levels[1:] + levels[:-1]) / 2 * numpy.diff(points)) / (end - start))


def running_mean(time, value, period):
    """Mean of a sampled value over the period centred on each of its points."""
    integral = numpy.concatenate(([0.0], numpy.cumsum((value[1:] + value[:-1]) / 2 * numpy.diff(time))))
    return (numpy.interp(time + period / 2, time, integral)
            - numpy.interp(time - period / 2, time, integral)) / period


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


def edge_of(table, start, end, clock_edges, threshold, period, column, difference):
    """Code, q edge, ramp crossing, column there, ramp step and start level of one window."""
    time = table["time"]
    code, rise = convert(table, start, end, clock_edges, threshold)
    inside = (time > start) & (time < end)
    cross = first_crossing(time[inside], difference[inside], 0.0, 1)
    ramp_span = (time > start + 2 * period) & (time < cross)
    if numpy.count_nonzero(ramp_span) < 3:
        raise MeasureError(f"ramp window at {start:g} s crosses before it has a slope")
    slope, intercept = numpy.polyfit(time[ramp_span] - start, table["ramp"][ramp_span], 1)
    if slope <= 0:
        raise MeasureError(f"ramp window at {start:g} s does not rise")
    return {"code": code, "start": start, "end": end, "rise": rise, "cross": cross,
            "column": value_at(time, column, cross), "step": slope * period, "start_level": intercept}


def trip(time, decision, evaluations, start, end):
    """Time in a window at which the latch's input, out less ref, changes sign.

    The latch sees out against ref as each evaluation starts, so the input is
    read just before each fall of clkb and interpolated between two of them.
    The crossing is that of the preamp alone, with no wait for the next clock
    edge, and a period's mean of out less ref would carry the latch's
    kickback, which reads up to three quarters of a step apart at ff.
    """
    instants = evaluations[(evaluations > start) & (evaluations < end)] - EVALUATION_LEAD
    if len(instants) < 2:
        raise MeasureError(f"fewer than two evaluations in the window at {start:g} s")
    samples = numpy.interp(instants, time, decision)
    sign = numpy.sign(samples[0])
    if sign == 0:
        raise MeasureError(f"out and ref are equal as the window at {start:g} s starts")
    flipped = numpy.nonzero(-sign * samples > 0)[0]
    if not len(flipped):
        raise MeasureError(f"out never crosses ref in the window at {start:g} s")
    last, first = flipped[0] - 1, flipped[0]
    share = samples[last] / (samples[last] - samples[first])
    return float(instants[last] + share * (instants[first] - instants[last])), sign


def clock(table):
    """Logic threshold, rising clock edges and clock period of a record."""
    threshold = 0.5 * float(numpy.max(table["clk"]))
    clock_edges = crossings(table["time"], table["clk"], threshold, 1)
    if len(clock_edges) < 3:
        raise MeasureError("fewer than three clock edges")
    return threshold, clock_edges, float(numpy.median(numpy.diff(clock_edges)))


def systematic_steps(time, decision, evaluations, signal, reset, period):
    """Reset conversion's lag less the signal conversion's, in clock periods, with the quantization removed.

    Each lag runs from the ramp's crossing to the latch's input changing sign.
    A reset ramp that starts lower than the signal ramp counts more.
    """
    delays, signs = [], []
    for edge in (signal, reset):
        crossed, sign = trip(time, decision, evaluations, edge["start"], edge["end"])
        delays.append((crossed - edge["cross"]) / period)
        signs.append(sign)
    if signs[0] != signs[1]:
        raise MeasureError(f"out starts on opposite sides of ref in the windows at {signal['start']:g}"
                           f" and {reset['start']:g} s")
    start_steps = (signal["start_level"] - reset["start_level"]) / signal["step"]
    return delays, delays[1] - delays[0] + start_steps


def code_figures(signal, reset, error_name):
    """Codes, the column's own difference, the code error and the lags of a signal and a reset conversion."""
    column_steps = (reset["column"] - signal["column"]) / signal["step"]
    figures = [("code_signal", signal["code"]), ("code_reset", reset["code"]), ("column_steps", column_steps),
               (error_name, reset["code"] - signal["code"] - column_steps)]
    return figures + [("lag_ns", (edge["rise"] - edge["cross"]) * 1e9) for edge in (signal, reset)]


def measure_table(table):
    time = table["time"]
    threshold, clock_edges, period = clock(table)

    az_opens = crossings(time, table["az"], threshold, -1)
    frozen = crossings(time, table["azh"], threshold, -1)
    if len(frozen) == 0:
        raise MeasureError("azh never opens")
    if len(az_opens) != len(frozen):
        raise MeasureError(f"az opens {len(az_opens)} times and azh {len(frozen)} times")
    if numpy.any(az_opens > frozen) or numpy.any(az_opens[1:] < frozen[:-1]):
        raise MeasureError("azh opens before az in a row")

    ramps = windows(time, table["count"], threshold)
    for start, end in ramps:
        if start < frozen[0] or value_at(time, table["azh"], start) > threshold:
            raise MeasureError(f"ramp window at {start:g} s starts before the zero is frozen")
    bounds = list(frozen[1:]) + [numpy.inf]

    # The latch kicks the column at every clock edge, so the column is read as
    # its mean over one period, at the zero and at each crossing alike.
    column = running_mean(time, table["col"], period)

    # The latch decides on out against ref as each evaluation starts.
    decision = table["out"] - table["ref"]
    evaluations = crossings(time, table["clkb"], threshold, -1)

    figures = []
    for row, opened in enumerate(frozen):
        # zeroed levels over the clock period before azh opens
        zero_end = opened - ZERO_GUARD
        ramp_zero = mean_over(time, table["ramp"], zero_end - period, zero_end)
        column_zero = mean_over(time, table["col"], zero_end - period, zero_end)
        difference = (table["ramp"] - ramp_zero) - (column - column_zero)

        spans = [(start, end) for start, end in ramps if opened < start < bounds[row]]
        if len(spans) != 2:
            raise MeasureError(f"{len(spans)} ramp windows in row {row + 1}, a signal and a reset expected")
        signal, reset = (edge_of(table, start, end, clock_edges, threshold, period, column, difference)
                         for start, end in spans)
        figures += code_figures(signal, reset, "cds_error_steps")

        # quantization removed, from the latch's input at each evaluation
        delays, systematic = systematic_steps(time, decision, evaluations, signal, reset, period)
        figures += [("trip_lag_ns", delay * period * 1e9) for delay in delays]
        figures.append(("cds_systematic_steps", systematic))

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
