"""Tests of the conversion measurement"""

import os
import shutil

import numpy
import pytest

from meas import conversion
from meas.waves import MeasureError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 10e-9
STEP = 1e-9
VDD = 1.8
SLOPE = 1e-3 / PERIOD
COLUMN = 0.45
RAMP = 0.6


def square(time, first_edge, period):
    phase = numpy.mod(time - first_edge, period)
    return numpy.where(phase < period / 2, VDD, 0.0)


def between(time, start, end):
    """Samples from start up to end, each time rounded to its sample."""
    return (time > start - STEP / 2) & (time < end - STEP / 2)


def logic(time, spans):
    level = numpy.zeros_like(time)
    for start, end in spans:
        level[between(time, start, end)] = VDD
    return level


def record(rows=((8.0, 60.0), (5.0, 30.0)), lag=15.37e-9, reset_lag=None, ramp_sign=1.0,
           drop_mv=0.0, ripple_mv=0.0, reset_below_mv=0.0, trip_lag=12.0e-9, reset_skew=(0.0, 0.0),
           out_sign=1.0, ref_ripple_mv=0.0):
    """Rows of a signal and a reset conversion, q rising lag after each crossing.

    Each row is (signal mV, reset mV). The comparator is modelled with its zero
    frozen at azh opening: drop_mv moves the column between az and azh opening,
    and ripple_mv is a square step on the column at every clock edge from az
    opening on, which the comparator does not see. reset_below_mv starts every
    reset ramp that much lower. out crosses ref trip_lag after each ramp
    crossing, and reset_skew later than that in each row's reset window;
    out_sign sets the side that out starts on, and ref_ripple_mv is a square
    kick on ref at every clock edge.
    """
    reset_lag = lag if reset_lag is None else reset_lag
    spans = []
    base = 0.0
    for row, (signal_mv, reset_mv) in enumerate(rows):
        signal_length = (signal_mv + 8.0 + 12.0) * PERIOD
        reset_length = (reset_mv + 8.0 + 12.0) * PERIOD
        signal_start = base + 0.5e-6
        reset_start = signal_start + signal_length + 0.3e-6
        windows = [(signal_start, signal_mv, 0.0, lag, signal_length, trip_lag),
                   (reset_start, reset_mv, reset_below_mv, reset_lag, reset_length,
                    trip_lag + reset_skew[row] * 1e-9)]
        end = reset_start + reset_length + 0.2e-6
        spans.append((base, windows, reset_start, end))
        base = numpy.ceil(end / 1e-6) * 1e-6

    time = numpy.arange(round(base / STEP)) * STEP
    clk = square(time, 0.525 * PERIOD, PERIOD)
    ramp = numpy.full_like(time, RAMP)
    col = numpy.full_like(time, COLUMN)
    q = numpy.zeros_like(time)
    out = numpy.full_like(time, RAMP - out_sign * 0.3)
    az_spans, azh_spans, count_spans, ready_spans = [], [], [], []
    for base, windows, reset_start, end in spans:
        az_open = base + 0.3e-6
        azh_open = az_open + 0.12e-6
        az_spans.append((base + 0.1e-6, az_open))
        azh_spans.append((base + 0.1e-6, azh_open))
        ready_spans.append((azh_open + 0.02e-6, end))
        col[between(time, az_open + 0.06e-6, end)] -= drop_mv * 1e-3
        zero = COLUMN - drop_mv * 1e-3
        for start, level, below, delay, length, trip_delay in windows:
            bottom = RAMP - 8e-3 - below * 1e-3
            inside = between(time, start, start + length)
            ramp[inside] = bottom + ramp_sign * SLOPE * (time[inside] - start)
            held = between(time, start - 40e-9, start + length + 50e-9)
            if start < reset_start:
                held |= between(time, start, reset_start)
            col[held] = zero + level * 1e-3
            cross = start + (level + 8.0 + below) * 1e-3 / SLOPE
            edge = numpy.clip((time - cross - delay) / (2 * STEP) + 0.5, 0.0, 1.0) * VDD
            q = numpy.where(inside, numpy.maximum(q, edge), q)
            # the preamp's output, 20 mV a step, crossing ref trip_delay after the ramp
            swing = numpy.clip(0.02 * (time - cross - trip_delay) / PERIOD, -0.3, 0.3)
            out[inside] = RAMP + out_sign * swing[inside]
            count_spans.append((start, start + length))
        latching = between(time, az_open, end)
        col[latching] += ripple_mv * 1e-3 * (clk[latching] / VDD - 0.5)
    # the latch is clocked from az opening, evaluating while clkb is low
    clkb = numpy.full_like(time, VDD)
    for base, windows, reset_start, end in spans:
        latching = between(time, base + 0.3e-6 + PERIOD, end)
        clkb[latching] = VDD - square(time[latching], 0.525 * PERIOD + 0.2e-9, PERIOD)
    # kickback on ref while the latch evaluates, gone by the next evaluation
    ref = RAMP + ref_ripple_mv * 1e-3 * (clkb < VDD / 2)
    return {
        "time": time, "clk": clk, "count": logic(time, count_spans), "ramp": ramp, "col": col,
        "q": q, "ready": logic(time, ready_spans), "az": logic(time, az_spans),
        "azh": logic(time, azh_spans), "clkb": clkb,
        "pd": logic(time, [(spans[0][3], spans[0][3] + 0.1e-6)]), "out": out, "ref": ref,
    }


def figures_of(table):
    figures = {}
    for name, value in conversion.measure_table(table):
        figures.setdefault(name, []).append(value)
    return figures


def test_known_codes_and_lags():
    print("checking codes, lags and column steps of two rows")
    figures = figures_of(record())
    assert figures["column_steps"] == pytest.approx([52.0, 25.0], abs=0.01)
    assert all(abs(error) <= 1 for error in figures["cds_error_steps"])
    assert figures["lag_ns"] == pytest.approx([15.37] * 4, abs=0.1)
    # a crossing at step 16 (8 mV below plus 8 mV) and 15 ns of lag gives code 17 or 18
    assert figures["code_signal"][0] in (17, 18)
    assert figures["q_at_ready"] == [0, 0]
    assert figures["clkb_idle_falls"] == [0]


def test_negative_lag_is_reported_as_negative():
    figures = figures_of(record(lag=-5e-9))
    assert figures["lag_ns"] == pytest.approx([-5.0] * 4, abs=0.5)


def test_unequal_rows_in_both_orders():
    forward = figures_of(record(rows=((8.0, 60.0), (8.0, 140.0))))
    backward = figures_of(record(rows=((8.0, 140.0), (8.0, 60.0))))
    assert forward["column_steps"] == pytest.approx([52.0, 132.0], abs=0.01)
    assert forward["column_steps"] == pytest.approx(backward["column_steps"][::-1], abs=0.01)


def test_column_move_before_azh_opens_is_in_the_zero():
    print("checking a column that falls 1 mV between az and azh opening")
    still = figures_of(record())
    moved = figures_of(record(drop_mv=1.0))
    # a zero read at az opening would put every crossing 10 ns early and read 25 ns
    assert moved["lag_ns"] == pytest.approx([15.37] * 4, abs=0.1)
    assert moved["cds_error_steps"] == pytest.approx(still["cds_error_steps"], abs=0.01)
    assert moved["code_signal"] == still["code_signal"]


def test_column_move_shows_in_the_lag_when_the_comparator_misses_it():
    print("checking that a zero 1 mV off reads as 10 ns of lag")
    table = record()
    later = table["time"] >= 0.42e-6 + 0.06e-6
    table["col"][later & (table["time"] < 2.5e-6)] -= 1e-3
    figures = figures_of(table)
    # the column falls after azh opens, so the comparator trips 10 ns early against its zero
    assert figures["lag_ns"] == pytest.approx([25.37, 25.37, 15.37, 15.37], abs=0.1)


@pytest.mark.parametrize("ripple_mv", [0.5, -0.5])
def test_clock_step_on_the_column_is_averaged_out(ripple_mv):
    print(f"checking a {ripple_mv:+} mV step on the column at every clock edge")
    figures = figures_of(record(ripple_mv=ripple_mv))
    # a zero or a crossing read at one point would be 0.25 mV off, 2.5 ns of lag
    assert figures["lag_ns"] == pytest.approx([15.37] * 4, abs=0.1)
    assert figures["column_steps"] == pytest.approx([52.0, 25.0], abs=0.01)


@pytest.mark.parametrize("skew_ns, expected", [(3.0, 0.3), (-3.0, -0.3), (6.0, 0.6), (0.0, 0.0)])
def test_systematic_error_from_the_preamp_crossing(skew_ns, expected):
    print(f"checking out crossing ref {skew_ns:+} ns later in the reset window")
    figures = figures_of(record(reset_skew=(skew_ns, skew_ns)))
    assert figures["cds_systematic_steps"] == pytest.approx([expected] * 2, abs=0.02)
    assert figures["trip_lag_ns"][:2] == pytest.approx([12.0, 12.0 + skew_ns], abs=0.2)


def test_lower_reset_ramp_counts_as_error():
    print("checking reset ramps that start 0.3 steps below the signal ramps")
    figures = figures_of(record(reset_below_mv=0.3))
    assert figures["cds_systematic_steps"] == pytest.approx([0.3, 0.3], abs=0.02)


@pytest.mark.parametrize("skews", [(4.0, -2.0), (-2.0, 4.0)])
def test_unequal_systematic_errors_in_both_orders(skews):
    figures = figures_of(record(reset_skew=skews))
    assert figures["cds_systematic_steps"] == pytest.approx([skews[0] / 10, skews[1] / 10], abs=0.02)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_out_of_either_polarity(sign):
    figures = figures_of(record(out_sign=sign, reset_skew=(5.0, 5.0)))
    assert figures["cds_systematic_steps"] == pytest.approx([0.5, 0.5], abs=0.02)


def test_kick_on_ref_while_the_latch_evaluates_is_not_read():
    print("checking a 20 mV kick on ref while the latch evaluates, a step of the preamp's output")
    figures = figures_of(record(ref_ripple_mv=20.0, reset_skew=(3.0, 3.0)))
    assert figures["cds_systematic_steps"] == pytest.approx([0.3, 0.3], abs=0.05)


def test_first_conversion_keeps_its_quantization():
    print("checking that the counter's own figure still carries its quantization")
    figures = figures_of(record(reset_lag=18.37e-9, reset_skew=(3.0, 3.0)))
    assert figures["cds_systematic_steps"] == pytest.approx([0.3, 0.3], abs=0.02)
    assert any(abs(error - 0.3) > 0.25 for error in figures["cds_error_steps"])


def test_out_starting_on_opposite_sides_fails():
    table = record()
    reset = (table["time"] > 1.0e-6) & (table["time"] < 1.95e-6)
    table["out"][reset] = 2 * RAMP - table["out"][reset]
    with pytest.raises(MeasureError, match="opposite sides"):
        conversion.measure_table(table)


def test_out_that_never_crosses_ref_fails():
    table = record()
    table["out"][:] = RAMP - 0.3
    with pytest.raises(MeasureError):
        conversion.measure_table(table)


def test_ramp_before_the_zero_is_frozen_fails():
    table = record()
    # azh opens 70 ns after the first window starts
    table["azh"][(table["time"] >= 0.42e-6) & (table["time"] < 0.57e-6)] = VDD
    with pytest.raises(MeasureError, match="frozen"):
        conversion.measure_table(table)


def test_azh_that_never_opens_fails():
    table = record()
    table["azh"][:] = VDD
    with pytest.raises(MeasureError, match="azh"):
        conversion.measure_table(table)


def test_azh_opening_before_az_fails():
    table = record()
    table["azh"] = numpy.roll(table["az"], -200)
    with pytest.raises(MeasureError, match="before az"):
        conversion.measure_table(table)


def test_wrong_code_shows_as_error():
    table = record()
    # q rises 35 ns late in the reset window of row one only: three or four steps of error
    window = (table["time"] >= 1.0e-6) & (table["time"] < 1.9e-6)
    rise = numpy.nonzero(window & (table["q"] > 0.9))[0][0]
    table["q"][rise - 1:rise + 35] = 0.0
    figures = figures_of(table)
    assert 3.0 - 1e-6 <= figures["cds_error_steps"][0] <= 4.0 + 1e-6
    assert figures["cds_error_steps"][1] == pytest.approx(0.0, abs=1e-6)


def test_clock_falling_during_zeroing_is_counted():
    table = record()
    spans = [(0.15e-6 + k * PERIOD, 0.15e-6 + k * PERIOD + PERIOD / 2) for k in range(3)]
    table["clkb"] = numpy.minimum(table["clkb"], VDD - logic(table["time"], spans))
    assert figures_of(table)["clkb_idle_falls"] == [3]


def test_falling_ramp_fails():
    with pytest.raises(MeasureError):
        conversion.measure_table(record(ramp_sign=-1.0))


def test_q_that_never_rises_fails():
    table = record()
    table["q"][:] = 0.0
    with pytest.raises(MeasureError):
        conversion.measure_table(table)


def test_level_converted_once_less_fails():
    table = record()
    # drop the reset conversion of row two
    last = numpy.nonzero(table["count"] > 0.9)[0][-1]
    table["count"][last - 500:last + 1] = 0.0
    with pytest.raises(MeasureError, match="a signal and a reset"):
        conversion.measure_table(table)


@pytest.mark.parametrize("case", ["conversion_no_azh", "conversion_garbled"])
def test_broken_record_fails(tmp_path, case):
    print(f"checking that {case} fails")
    shutil.copy(os.path.join(CASES, case, "conversion.txt"), tmp_path)
    with pytest.raises(MeasureError):
        conversion.measure(str(tmp_path))


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "conversion.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8\n2e-9 0\n")
    with pytest.raises(MeasureError):
        read_table(path, conversion.VECTORS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        conversion.measure(str(tmp_path))
