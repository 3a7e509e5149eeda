"""Tests of the pair's wake-up measurement"""

import numpy
import pytest

from meas import pair_wakeup
from meas.waves import MeasureError, read_table

VDD = 1.8
RELEASE = 0.2e-6
SETTLE_OPEN = 0.9e-6
AZ_CLOSE = 0.8e-6
AZ_OPEN = 1.48e-6
AZH_OPEN = 1.6e-6


def logic(time, start, end=numpy.inf):
    return numpy.where((time >= start) & (time < end), VDD, 0.0)


def case(settle_a=1.0e-6, settle_b=1.0e-6, decide_a=1.68e-6, decide_b=1.68e-6, held=28.1e-6):
    """The pair's record: one set of switches, two columns, each entering its 1 mV band at its settle time."""
    time = numpy.arange(0, 2.9e-6, 1e-9)
    table = {
        "time": time,
        "pd": VDD - logic(time, RELEASE),
        "settle": logic(time, RELEASE, RELEASE + SETTLE_OPEN),
        "vdd": numpy.full_like(time, VDD),
        "az": logic(time, RELEASE + AZ_CLOSE, RELEASE + AZ_OPEN),
        "azh": logic(time, RELEASE + AZ_CLOSE, RELEASE + AZH_OPEN),
        "tail_bias": numpy.full_like(time, 28e-6),
        "tail_hold": numpy.where(time < RELEASE + SETTLE_OPEN, 28e-6, held),
    }
    for suffix, settle, decide in (("_a", settle_a, decide_a), ("_b", settle_b, decide_b)):
        table["col" + suffix] = numpy.where(time < RELEASE + settle, 0.455, 0.4502)
        table["q" + suffix] = logic(time, RELEASE + decide)
    return table


def figures(table):
    return dict(pair_wakeup.wakeup.measure_table(pair_wakeup.column_table(table), VDD / 2, pair_wakeup.COLUMNS))


@pytest.mark.parametrize("late", ["a", "b"])
def test_later_column_sets_the_wake_up(late):
    print(f"checking column {late} deciding last, 1.85 against 1.68 us")
    result = figures(case(**{f"decide_{late}": 1.85e-6}))
    assert result["wake_us"] == pytest.approx(1.85, abs=0.005)
    assert result[f"decision_{late}_us"] == pytest.approx(1.85, abs=0.005)


@pytest.mark.parametrize("late", ["a", "b"])
def test_column_still_off_at_azh_is_the_figure(late):
    print(f"checking column {late} settling only at 1.7 us, 4.8 mV off at azh opening")
    result = figures(case(**{f"settle_{late}": 1.7e-6}))
    assert result["column_error_at_azh_mv"] == pytest.approx(4.8, abs=0.05)
    assert result["wake_us"] == pytest.approx(1.7, abs=0.005)


def test_held_tail_low_keeps_its_sign():
    result = figures(case(held=28e-6 * 0.985))
    assert result["tail_hold_error_pct"] == pytest.approx(-1.5, abs=0.01)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "pair_wakeup.txt"
    path.write_text("time pd settle vdd az azh tail_hold tail_bias q_a col_a\n0 1 0 1.8 0 0 1 1 0 0.4\n1e-9 1 0 1.8 0 0 1 1 0 0.4\n")
    with pytest.raises(MeasureError, match="missing"):
        read_table(str(path), pair_wakeup.VECTORS)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    (tmp_path / "pair_wakeup.txt").write_text("time pd\n0 1\n1e-9 oops\n2e-9 0\n")
    with pytest.raises(MeasureError):
        pair_wakeup.measure(str(tmp_path))
