"""Tests of the wake-up measurement"""

import numpy
import pytest

from meas import wakeup
from meas.waves import MeasureError

VDD = 1.8


def logic(time, start, end=numpy.inf):
    return numpy.where((time >= start) & (time < end), VDD, 0.0)


def case(settle=0.9e-6, decide=1.31e-6, release=0.2e-6):
    time = numpy.arange(0, 2.6e-6, 1e-9)
    # column enters the 1 mV band at exactly settle after the release
    column = numpy.where(time < release + settle, 0.45 + 0.005, 0.45 + 0.0002)
    return {
        "time": time,
        "pd": VDD - logic(time, release),
        "az": logic(time, release + 0.62e-6, release + 1.16e-6),
        "azh": logic(time, release + 0.62e-6, release + 1.28e-6),
        "q": logic(time, release + decide),
        "col": column,
    }


def figures(table):
    return dict(wakeup.measure_table(table, VDD / 2))


def test_decision_later_than_settling():
    result = figures(case(settle=0.9e-6, decide=1.31e-6))
    assert result["wake_us"] == pytest.approx(1.31, abs=0.005)
    assert result["column_settled_us"] == pytest.approx(0.9, abs=0.005)
    assert result["column_error_at_az_mv"] == pytest.approx(0.0, abs=0.01)


def test_settling_later_than_decision():
    result = figures(case(settle=1.7e-6, decide=1.31e-6))
    assert result["wake_us"] == pytest.approx(1.7, abs=0.005)
    # still 4.8 mV off when az opens
    assert result["column_error_at_az_mv"] == pytest.approx(4.8, abs=0.05)


def test_release_time_is_subtracted():
    early = figures(case(release=0.1e-6))
    late = figures(case(release=0.3e-6))
    assert early["wake_us"] == pytest.approx(late["wake_us"], abs=0.005)


def test_slow_drift_is_not_settling():
    table = case(settle=0.9e-6)
    # 4 mV/us of dark-current drift, the same before and after settling
    table["col"] = table["col"] - 4e3 * table["time"]
    result = figures(table)
    assert result["column_settled_us"] == pytest.approx(0.9, abs=0.005)
    assert result["column_drift_mv_per_us"] == pytest.approx(-4.0, abs=0.01)


def test_no_decision_fails():
    table = case()
    table["q"][:] = 0.0
    with pytest.raises(MeasureError):
        wakeup.measure_table(table, VDD / 2)


def test_column_still_moving_fails():
    table = case()
    table["col"] = 0.45 + 0.01 * numpy.sin(table["time"] / 30e-9)
    with pytest.raises(MeasureError):
        wakeup.measure_table(table, VDD / 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        wakeup.measure(str(tmp_path))
