"""Tests of the pair's conversion measurement"""

import numpy
import pytest

from meas import pair_conversion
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


def row_case(signal_mv=(8.0, 5.0), reset_mv=(230.0, 6.3), lag=(15e-9, 25e-9), column_drop_mv=0.0,
             reset_spans=((1.55e-6, 1.9e-6),), power_uw=160.0, reset_lag=None):
    """One switched row: azh opens, a signal ramp, a sample request and a reset ramp for both columns."""
    time = numpy.arange(0, 5.4e-6, STEP)
    clk = square(time, 0.5 * PERIOD, PERIOD)
    slope = 1e-3 / PERIOD
    azh_open = 0.5e-6
    ramp = numpy.full_like(time, 0.6)
    table = {"time": time, "clk": clk, "ramp": ramp}
    windows = [(0.6e-6, 1.08e-6), (2.5e-6, 5.2e-6)]
    for start, end in windows:
        inside = (time >= start) & (time < end)
        ramp[inside] = 0.6 - 8e-3 + slope * (time[inside] - start)
    for index, column in enumerate(("a", "b")):
        # the column drops after azh opens, so a zero read at az opening would be off
        col = numpy.full_like(time, 0.45)
        col[time < azh_open - 0.1e-6] += column_drop_mv * 1e-3
        q = numpy.zeros_like(time)
        lags = (lag[index], reset_lag[index] if reset_lag else lag[index])
        for (start, end), level, delay in zip(windows, (signal_mv[index], reset_mv[index]), lags):
            col[(time >= start - 0.1e-6) & (time < end)] = 0.45 + level * 1e-3
            cross = start + (level + 8.0) * 1e-3 / slope
            q[(time >= cross + delay) & (time < end)] = VDD
        table[f"col_{column}"] = col
        table[f"q_{column}"] = q
        # the preamp's output, 20 mV a step, crossing ref 12 ns after each ramp crossing
        out = numpy.full_like(time, 0.3)
        for (start, end), level in zip(windows, (signal_mv[index], reset_mv[index])):
            cross = start + (level + 8.0) * 1e-3 / slope
            inside = (time >= start) & (time < end)
            out[inside] = 0.6 + numpy.clip(0.02 * (time[inside] - cross - 12e-9) / PERIOD, -0.3, 0.3)
        table[f"out_{column}"] = out
        table[f"ref_{column}"] = numpy.full_like(time, 0.6)
    table.update({
        "count": logic(time, windows),
        "ready": logic(time, [(0.52e-6, 1.2e-6), (2.45e-6, 5.4e-6)]),
        "az": logic(time, [(0.1e-6, 0.38e-6)]),
        "azh": logic(time, [(0.1e-6, azh_open)]),
        "clkb": VDD - square(time, 0.7 * PERIOD, PERIOD),
        "pd": logic(time, [(0, 0.05e-6)]),
        "colhigh": logic(time, [(0.05e-6, 0.09e-6), (1.95e-6, 2.2e-6)]),
        "rst": logic(time, reset_spans),
        "sample": logic(time, [(1.94e-6, 2.0e-6)]),
        "supply_power": numpy.full_like(time, power_uw * 1e-6),
    })
    return table


def figures_of(table):
    figures = {}
    for name, value in pair_conversion.measure_table(table):
        figures.setdefault(name, []).append(value)
    return figures


def test_known_codes_errors_and_power():
    figures = figures_of(row_case())
    # column a moves 222 mV and column b 1.3 mV between its samples
    assert figures["column_steps"] == pytest.approx([222.0, 1.3], abs=0.01)
    assert all(abs(error) <= 1 for error in figures["pair_cds_error_steps"])
    assert figures["lag_ns"] == pytest.approx([15.0, 15.0, 25.0, 25.0], abs=1.0)
    assert figures["code_signal"][0] in (17, 18)
    assert figures["pair_power_uw"] == [pytest.approx(160.0)]
    assert figures["rst_high_in_colhigh"] == [0]
    assert figures["colhigh_windows"] == [2]
    assert figures["q_at_ready"] == [0, 0]
    assert figures["pair_systematic_steps"] == pytest.approx([0.0, 0.0], abs=0.02)


@pytest.mark.parametrize("signal_lag, reset_lag, sign", [(10e-9, 32e-9, 1), (32e-9, 10e-9, -1)])
def test_a_slower_conversion_moves_the_error_by_its_sign(signal_lag, reset_lag, sign):
    print(f"checking lags of {signal_lag * 1e9:.0f} and {reset_lag * 1e9:.0f} ns, 2.2 steps apart")
    figures = figures_of(row_case(lag=(signal_lag, signal_lag), reset_lag=(reset_lag, reset_lag)))
    for error in figures["pair_cds_error_steps"]:
        assert 1.2 <= sign * error <= 3.2


def test_zero_is_taken_at_azh_opening():
    # a column 2 mV higher until 100 ns before azh opens does not move the crossings
    steady = figures_of(row_case())
    dropped = figures_of(row_case(column_drop_mv=2.0))
    assert dropped["lag_ns"] == pytest.approx(steady["lag_ns"], abs=0.01)


@pytest.mark.parametrize("ripple_mv", [0.5, -0.5])
def test_clock_step_on_the_columns_is_averaged_out(ripple_mv):
    print(f"checking a {ripple_mv:+} mV step on both columns at every clock edge")
    steady = figures_of(row_case())
    table = row_case()
    for column in ("a", "b"):
        table[f"col_{column}"] = table[f"col_{column}"] + ripple_mv * 1e-3 * (table["clk"] / VDD - 0.5)
    figures = figures_of(table)
    # a column read at one point would be 0.25 mV off, a quarter step
    assert figures["column_steps"] == pytest.approx(steady["column_steps"], abs=0.05)
    assert figures["lag_ns"] == pytest.approx(steady["lag_ns"], abs=0.5)


def test_reset_during_an_off_phase_is_counted():
    figures = figures_of(row_case(reset_spans=((1.55e-6, 2.0e-6),)))
    assert figures["rst_high_in_colhigh"] == [1]


def test_reset_in_both_off_phases_is_counted_twice():
    figures = figures_of(row_case(reset_spans=((0.0, 0.06e-6), (1.9e-6, 2.1e-6))))
    assert figures["rst_high_in_colhigh"] == [2]


def test_a_plain_row_fails():
    table = row_case()
    table["colhigh"] = numpy.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="colhigh"):
        pair_conversion.measure_table(table)


def test_a_ramp_before_the_second_ready_fails():
    table = row_case()
    table["ready"] = logic(table["time"], [(0.52e-6, 1.2e-6), (2.6e-6, 5.4e-6)])
    with pytest.raises(MeasureError, match="ready"):
        pair_conversion.measure_table(table)


def test_a_missing_sample_request_fails():
    table = row_case()
    table["sample"] = numpy.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="sample"):
        pair_conversion.measure_table(table)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "pair_conversion.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8\n2e-9 0\n")
    with pytest.raises(MeasureError, match="missing"):
        read_table(str(path), pair_conversion.VECTORS)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "pair_conversion.txt").write_text("time v(clk)\n0 0\n1e-9 x\n2e-9 0\n")
    with pytest.raises(MeasureError):
        pair_conversion.measure(str(tmp_path))
