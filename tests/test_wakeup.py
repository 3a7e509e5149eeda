"""Tests of the wake-up measurement"""

import os
import shutil

import numpy
import pytest

from meas import wakeup
from meas.waves import MeasureError
from records import write

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
RELEASE = 0.2e-6
# switch edges after the release
SETTLE_OPEN = 0.6e-6
AZ_CLOSE = 0.62e-6
AZ_OPEN = 1.16e-6
AZH_OPEN = 1.28e-6

SOLVED_LOG = "Note: Dynamic gmin stepping completed\n\nInitial Transient Solution\n"


def logic(time, start, end=numpy.inf):
    return numpy.where((time >= start) & (time < end), VDD, 0.0)


def pixel(time, settle=0.9e-6, decide=1.31e-6, release=RELEASE, held=27.5e-6, bias=28e-6):
    """One macro's vectors: the column enters the 1 mV band at exactly settle after the release."""
    column = numpy.where(time < release + settle, 0.45 + 0.005, 0.45 + 0.0002)
    # held tail frozen when settle opens, bias line still creeping up
    tail_bias = bias * (1 - 0.05 * numpy.exp(-(time - release) / 0.2e-6))
    tail_hold = numpy.where(time < release + SETTLE_OPEN, tail_bias, held)
    return {
        "az": logic(time, release + AZ_CLOSE, release + AZ_OPEN),
        "azh": logic(time, release + AZ_CLOSE, release + AZH_OPEN),
        "q": logic(time, release + decide),
        "col": column,
        "tail_hold": tail_hold,
        "tail_bias": tail_bias,
    }


def case(bottom=None, mid=None, release=RELEASE, time=None):
    """A record of both macros; bottom and mid give each pixel's keywords."""
    if time is None:
        time = numpy.arange(0, 2.6e-6, 1e-9)
    table = {
        "time": time,
        "pd": VDD - logic(time, release),
        "settle": logic(time, release, release + SETTLE_OPEN),
    }
    for suffix, options in (("", bottom), ("_mid", mid)):
        for name, value in pixel(time, release=release, **(options or {})).items():
            table[name + suffix] = value
    return table


def figures(table):
    return dict(wakeup.measure_table(table, VDD / 2))


def test_decision_later_than_settling():
    result = figures(case())
    assert result["wake_us"] == pytest.approx(1.31, abs=0.005)
    assert result["column_settled_bottom_us"] == pytest.approx(0.9, abs=0.005)
    assert result["column_error_at_azh_mv"] == pytest.approx(0.0, abs=0.01)
    assert result["azh_open_mid_us"] == pytest.approx(1.28, abs=0.002)


def test_settling_later_than_decision():
    result = figures(case(bottom={"settle": 1.7e-6}))
    assert result["wake_us"] == pytest.approx(1.7, abs=0.005)
    # still 4.8 mV off when azh opens
    assert result["column_error_at_azh_mv"] == pytest.approx(4.8, abs=0.05)


@pytest.mark.parametrize("late", ["bottom", "mid"])
def test_later_pixel_sets_the_wake_up(late):
    print(f"checking the {late} pixel's column settling last")
    options = {"bottom": {"settle": 0.9e-6}, "mid": {"settle": 0.9e-6}}
    options[late] = {"settle": 1.6e-6}
    result = figures(case(**options))
    assert result["wake_us"] == pytest.approx(1.6, abs=0.005)
    assert result[f"wake_{late}_us"] == pytest.approx(1.6, abs=0.005)


@pytest.mark.parametrize("worse", ["bottom", "mid"])
def test_worse_column_at_azh_is_the_figure(worse):
    print(f"checking 0.3 and 0.7 mV at azh opening, the {worse} pixel worse")
    table = case()
    for name, error in (("bottom", 0.3e-3), ("mid", 0.7e-3)):
        which = name if worse == "mid" else {"bottom": "mid", "mid": "bottom"}[name]
        suffix = wakeup.PIXELS[which]
        moving = table["time"] < RELEASE + AZH_OPEN + 0.1e-6
        table["col" + suffix] = table["col" + suffix] + error * moving
    result = figures(table)
    assert result["column_error_at_azh_mv"] == pytest.approx(0.7, abs=0.02)
    assert result[f"column_error_at_azh_{worse}_mv"] == pytest.approx(0.7, abs=0.02)


@pytest.mark.parametrize("worse", ["bottom", "mid"])
def test_larger_tail_error_is_the_figure_with_its_sign(worse):
    print(f"checking held tails 0.5% above and 0.8% below the bias, the {worse} pixel worse")
    other = "mid" if worse == "bottom" else "bottom"
    result = figures(case(**{worse: {"held": 28e-6 * 0.992}, other: {"held": 28e-6 * 1.005}}))
    assert result["tail_hold_error_pct"] == pytest.approx(-0.8, abs=0.01)
    assert result[f"tail_hold_error_{other}_pct"] == pytest.approx(0.5, abs=0.01)


def test_column_is_judged_at_azh_not_at_az():
    print("checking a column 1.5 mV off at az opening that comes within 0.2 mV by azh opening")
    table = case()
    time = table["time"]
    # linear approach from 1.5 mV at az opening to 0.2 mV at azh opening, then at its level
    start, end = RELEASE + AZ_OPEN, RELEASE + AZH_OPEN
    offset = numpy.interp(time, [0, start, end, end + 1e-12], [1.5e-3, 1.5e-3, 0.2e-3, 0.0])
    table["col_mid"] = 0.45 + 0.0002 + offset
    result = figures(table)
    assert result["column_error_at_az_mid_mv"] == pytest.approx(1.5, abs=0.01)
    # The edge's midpoint falls half a sample before its end, and the reading 1 ns
    # before that, so 1.5 ns of the approach's 10.8 uV/ns stand above 0.2 mV.
    assert result["column_error_at_azh_mid_mv"] == pytest.approx(0.2163, abs=0.002)
    assert result["column_error_at_azh_mv"] == pytest.approx(0.2163, abs=0.002)


def test_azh_edge_spike_is_not_settling():
    print("checking a 2 mV spike on the column during the azh edge")
    table = case()
    edge = (table["time"] > RELEASE + AZH_OPEN - 0.5e-9) & (table["time"] < RELEASE + AZH_OPEN + 2e-9)
    table["col"][edge] -= 2e-3
    result = figures(table)
    assert result["column_error_at_azh_mv"] == pytest.approx(0.0, abs=0.01)


def test_tail_step_after_az_opening_counts():
    print("checking a held tail that steps 2% up when az opens")
    table = case(bottom={"held": 28e-6}, mid={"held": 28e-6})
    stepped = table["time"] > RELEASE + AZ_OPEN
    table["tail_hold"][stepped] *= 1.02
    result = figures(table)
    # the reading at az opening misses it, the reading during comparison does not
    assert result["tail_at_az_error_bottom_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["tail_hold_error_bottom_pct"] == pytest.approx(2.0, abs=0.01)
    assert result["tail_hold_error_pct"] == pytest.approx(2.0, abs=0.01)


def test_tail_is_averaged_while_compared():
    print("checking a held tail that steps 1% up half-way through the comparison")
    table = case(bottom={"held": 28e-6}, mid={"held": 28e-6})
    time = table["time"]
    start = RELEASE + AZH_OPEN
    half = start + (time[-1] - start) / 2
    table["tail_hold_mid"] = numpy.where(time > half, 28e-6 * 1.01, table["tail_hold_mid"])
    result = figures(table)
    assert result["tail_hold_error_mid_pct"] == pytest.approx(0.5, abs=0.01)
    assert result["tail_droop_mid_pct"] == pytest.approx(1.0, abs=0.01)


def test_early_rise_before_the_step_is_not_the_decision():
    table = case(bottom={"decide": 1.40e-6}, mid={"decide": 1.40e-6})
    # a rise right after azh opens, cleared again before the ramp steps
    table["q"] = table["q"] + logic(table["time"], RELEASE + 1.29e-6, RELEASE + 1.33e-6)
    result = figures(table)
    assert result["wake_us"] == pytest.approx(1.40, abs=0.005)


def test_release_time_is_subtracted():
    early = figures(case(release=0.1e-6))
    late = figures(case(release=0.3e-6))
    assert early["wake_us"] == pytest.approx(late["wake_us"], abs=0.005)


def test_slow_drift_is_not_settling():
    table = case()
    # 4 mV/us of dark-current drift, the same before and after settling
    table["col"] = table["col"] - 4e3 * table["time"]
    result = figures(table)
    assert result["column_settled_bottom_us"] == pytest.approx(0.9, abs=0.005)
    assert result["column_drift_bottom_mv_per_us"] == pytest.approx(-4.0, abs=0.01)


def test_crowded_steps_do_not_tilt_the_final_line():
    print("checking a rippled column with steps crowded at its ripple peaks")
    uniform = numpy.arange(0, 2.6e-6, 1e-9)
    starts = numpy.arange(2.45e-6, 2.59e-6, 10e-9)
    peaks = numpy.concatenate([numpy.arange(start + 2.5e-9, start + 3.5e-9, 0.02e-9) for start in starts])
    results = []
    for time in (uniform, numpy.union1d(uniform, peaks)):
        table = case(time=time)
        # 4 mV/us of drift, and a 0.5 mV ripple at the clock rate once the latch is clocked
        ripple = 0.5e-3 * numpy.sin(2 * numpy.pi * (time - 0.5e-9) / 10e-9) * (time > 1.5e-6)
        table["col"] = table["col"] - 4e3 * time + ripple
        results.append(figures(table))
    even, crowded = results
    assert even["column_drift_bottom_mv_per_us"] == pytest.approx(-4.0, abs=0.15)
    assert crowded["column_drift_bottom_mv_per_us"] == pytest.approx(even["column_drift_bottom_mv_per_us"], abs=0.02)
    assert even["column_error_at_azh_bottom_mv"] == pytest.approx(0.0, abs=0.1)
    assert crowded["column_error_at_azh_bottom_mv"] == pytest.approx(even["column_error_at_azh_bottom_mv"], abs=0.02)


def test_held_tail_against_settled_bias():
    print("checking a held tail 1.8% below the settled bias line")
    result = figures(case(bottom={"held": 27.5e-6, "bias": 28e-6}))
    assert result["tail_hold_error_bottom_pct"] == pytest.approx(-1.786, abs=0.01)
    assert result["settle_open_us"] == pytest.approx(0.6, abs=0.002)
    assert result["tail_droop_bottom_pct"] == pytest.approx(0.0, abs=1e-9)


def test_held_tail_above_settled_bias():
    print("checking a held tail 1.8% above the settled bias line")
    result = figures(case(bottom={"held": 28e-6, "bias": 27.5e-6}, mid={"held": 27.5e-6, "bias": 27.5e-6}))
    assert result["tail_hold_error_pct"] == pytest.approx(1.818, abs=0.01)


def test_settle_after_az_fails():
    print("checking settle opening after az opens")
    table = case()
    table["settle"] = logic(table["time"], RELEASE, 1.4e-6)
    with pytest.raises(MeasureError):
        figures(table)


@pytest.mark.parametrize("suffix", ["", "_mid"])
def test_dead_bias_replica_fails(suffix):
    print(f"checking a bias replica{suffix} that carries nothing")
    table = case()
    table["tail_bias" + suffix][:] = 0.0
    with pytest.raises(MeasureError):
        figures(table)


@pytest.mark.parametrize("suffix", ["", "_mid"])
def test_no_decision_fails(suffix):
    table = case()
    table["q" + suffix][:] = 0.0
    with pytest.raises(MeasureError):
        figures(table)


def test_q_low_at_the_end_fails():
    table = case()
    table["q_mid"] = logic(table["time"], 1.5e-6, 2.0e-6)
    with pytest.raises(MeasureError):
        figures(table)


@pytest.mark.parametrize("suffix", ["", "_mid"])
def test_column_still_moving_fails(suffix):
    table = case()
    table["col" + suffix] = 0.45 + 0.01 * numpy.sin(table["time"] / 30e-9)
    with pytest.raises(MeasureError):
        figures(table)


def test_azh_that_never_opens_fails():
    table = case()
    table["azh_mid"] = numpy.where(table["time"] > RELEASE + AZ_CLOSE, VDD, 0.0)
    with pytest.raises(MeasureError):
        figures(table)


def test_short_record_fails():
    table = case(time=numpy.arange(0, 0.5e-6, 1e-9))
    with pytest.raises(MeasureError):
        figures(table)


def record_case():
    """The committed record: the mid pixel 0.6 mV off at azh opening, its held tail 0.9% low."""
    table = case(time=numpy.arange(0, 2.6e-6, 5e-9), bottom={"held": 28e-6}, mid={"held": 28e-6 * 0.991})
    moving = table["time"] < RELEASE + AZH_OPEN + 0.1e-6
    table["col_mid"] = table["col_mid"] + 0.6e-3 * moving
    table["vdd"] = numpy.full_like(table["time"], VDD)
    return table


def run_folder(folder, name, log=SOLVED_LOG):
    shutil.copy(os.path.join(CASES, name, "wakeup.txt"), folder)
    (folder / "run.log").write_text(log)
    return str(folder)


def test_record_file(tmp_path):
    print("reading a written record of two pixels")
    result = dict(wakeup.measure(run_folder(tmp_path, "wakeup_mid_worse")))
    assert result["wake_us"] == pytest.approx(1.31, abs=0.005)
    assert result["column_error_at_azh_mv"] == pytest.approx(0.6, abs=0.01)
    assert result["tail_hold_error_pct"] == pytest.approx(-0.9, abs=0.01)


def test_garbled_record_fails(tmp_path):
    print("checking a record with an unparsed line")
    with pytest.raises(MeasureError, match="unparsed line"):
        wakeup.measure(run_folder(tmp_path, "wakeup_garbled"))


def test_missing_vector_fails(tmp_path):
    print("checking a record without the mid pixel's column")
    table = record_case()
    del table["col_mid"]
    write(tmp_path / "wakeup.txt", table)
    (tmp_path / "run.log").write_text(SOLVED_LOG)
    with pytest.raises(MeasureError, match="col_mid is missing"):
        wakeup.measure(str(tmp_path))


def test_transient_op_fails(tmp_path):
    print("checking a run that fell back to a transient operating point")
    log = "Note: Transient op started\nTransient op finished successfully\n" + SOLVED_LOG
    with pytest.raises(MeasureError, match="Transient op started"):
        wakeup.measure(run_folder(tmp_path, "wakeup_mid_worse", log))


def test_unsolved_op_fails(tmp_path):
    log = SOLVED_LOG + "Error: The operating point could not be simulated successfully.\n"
    with pytest.raises(MeasureError, match="could not be simulated"):
        wakeup.measure(run_folder(tmp_path, "wakeup_mid_worse", log))


def test_missing_log_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "wakeup_mid_worse", "wakeup.txt"), tmp_path)
    with pytest.raises(MeasureError):
        wakeup.measure(str(tmp_path))


def test_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text(SOLVED_LOG)
    with pytest.raises(MeasureError):
        wakeup.measure(str(tmp_path))
