"""Tests of the conversion measurement"""

import numpy
import pytest

from meas import conversion
from meas.waves import MeasureError, read_table

PERIOD = 10e-9
STEP = 1e-9
VDD = 1.8


def square(time, first_edge, period):
    phase = numpy.mod(time - first_edge, period)
    return numpy.where(phase < period / 2, VDD, 0.0)


def logic(time, spans):
    level = numpy.zeros_like(time)
    for start, end in spans:
        level[(time >= start) & (time < end)] = VDD
    return level


def row_case(signal_mv=(8.0, 5.0), reset_mv=(60.0, 140.0), lag=15e-9, ramp_sign=1.0):
    """Two rows: az opens, a signal ramp and a reset ramp, q rising lag after each crossing."""
    time = numpy.arange(0, 8e-6, STEP)
    clk = square(time, 0.5 * PERIOD, PERIOD)
    slope = ramp_sign * 1e-3 / PERIOD
    ramp = numpy.full_like(time, 0.6)
    col = numpy.full_like(time, 0.45)
    q = numpy.zeros_like(time)
    az_spans, count_spans, ready_rises = [], [], []
    for row, base in enumerate((0.0, 4e-6)):
        az_open = base + 0.3e-6
        az_spans.append((base + 0.1e-6, az_open))
        ready_rises.append(az_open + 0.1e-6)
        for window, (start, level) in enumerate(((base + 0.5e-6, signal_mv[row]),
                                                 (base + 1.5e-6, reset_mv[row]))):
            end = start + 2.56e-6 if window else start + 0.48e-6
            end = min(end, base + 4e-6 - 0.05e-6)
            inside = (time >= start) & (time < end)
            ramp[inside] = 0.6 - 8e-3 + slope * (time[inside] - start)
            col[(time >= start - 0.1e-6) & (time < end)] = 0.45 + level * 1e-3
            cross = start + (level + 8.0) * 1e-3 / abs(slope)
            q[(time >= cross + lag) & (time < end)] = VDD
            count_spans.append((start, end))
    table = {
        "time": time, "clk": clk, "count": logic(time, count_spans), "ramp": ramp, "col": col,
        "q": q, "ready": logic(time, [(t, t + 1e-6) for t in ready_rises]),
        "az": logic(time, az_spans), "clkb": numpy.full_like(time, VDD),
        "pd": logic(time, [(3.9e-6, 4.0e-6)]),
    }
    return table


def figures_of(table):
    figures = {}
    for name, value in conversion.measure_table(table):
        figures.setdefault(name, []).append(value)
    return figures


def test_known_codes_and_lags():
    figures = figures_of(row_case())
    # the column moves 52 and 135 mV between the samples, so 52 and 135 steps apart
    assert figures["column_steps"] == pytest.approx([52.0, 135.0], abs=0.01)
    assert all(abs(error) <= 1 for error in figures["cds_error_steps"])
    assert figures["lag_ns"] == pytest.approx([15.0] * 4, abs=1.0)
    # a crossing at step 16 (8 mV below plus 8 mV) and 15 ns of lag gives code 17 or 18
    assert figures["code_signal"][0] in (17, 18)
    assert figures["q_at_ready"] == [0, 0]
    assert figures["clkb_idle_falls"] == [0]


def test_negative_lag_is_reported_as_negative():
    figures = figures_of(row_case(lag=-5e-9))
    assert figures["lag_ns"] == pytest.approx([-5.0] * 4, abs=1.0)


def test_unequal_rows_in_both_orders():
    forward = figures_of(row_case(signal_mv=(8.0, 8.0), reset_mv=(60.0, 140.0)))
    backward = figures_of(row_case(signal_mv=(8.0, 8.0), reset_mv=(140.0, 60.0)))
    assert forward["column_steps"] == pytest.approx(backward["column_steps"][::-1], abs=0.01)


def test_wrong_code_shows_as_error():
    table = row_case()
    # q rises 30 ns late in the reset window of row one only: three steps of error
    window = (table["time"] >= 1.5e-6) & (table["time"] < 4.0e-6)
    rise = numpy.nonzero(window & (table["q"] > 0.9))[0][0]
    table["q"][rise:rise + 30] = 0.0
    figures = figures_of(table)
    assert figures["cds_error_steps"][0] == pytest.approx(3.0, abs=1.0)
    assert figures["cds_error_steps"][0] > 1.5


def test_clock_falling_during_zeroing_is_counted():
    table = row_case()
    spans = [(0.15e-6 + k * PERIOD, 0.15e-6 + k * PERIOD + PERIOD / 2) for k in range(3)]
    table["clkb"] = VDD - logic(table["time"], spans)
    assert figures_of(table)["clkb_idle_falls"] == [3]


def test_falling_ramp_fails():
    with pytest.raises(MeasureError):
        conversion.measure_table(row_case(ramp_sign=-1.0))


def test_q_that_never_rises_fails():
    table = row_case()
    table["q"][:] = 0.0
    with pytest.raises(MeasureError):
        conversion.measure_table(table)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "conversion.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8\n2e-9 0\n")
    with pytest.raises(MeasureError):
        read_table(path, conversion.VECTORS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "conversion.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 abc\n2e-9 0\n")
    with pytest.raises(MeasureError):
        read_table(path, ["clk"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        conversion.measure(str(tmp_path))
