"""Tests of the wake-up measurement"""

import numpy
import pytest

from meas import wakeup
from meas.waves import MeasureError

VDD = 1.8

SOLVED_LOG = "Note: Dynamic gmin stepping completed\n\nInitial Transient Solution\n"


def logic(time, start, end=numpy.inf):
    return numpy.where((time >= start) & (time < end), VDD, 0.0)


def case(settle=0.9e-6, decide=1.31e-6, release=0.2e-6, held=27.5e-6, bias=28e-6, time=None):
    if time is None:
        time = numpy.arange(0, 2.6e-6, 1e-9)
    # column enters the 1 mV band at exactly settle after the release
    column = numpy.where(time < release + settle, 0.45 + 0.005, 0.45 + 0.0002)
    # held tail frozen when settle opens at 0.6 us, bias line still creeping up
    settle_open = release + 0.6e-6
    tail_bias = bias * (1 - 0.05 * numpy.exp(-(time - release) / 0.2e-6))
    tail_hold = numpy.where(time < settle_open, tail_bias, held)
    return {
        "time": time,
        "pd": VDD - logic(time, release),
        "settle": logic(time, release, settle_open),
        "tail_hold": tail_hold,
        "tail_bias": tail_bias,
        "az": logic(time, release + 0.62e-6, release + 1.16e-6),
        "azh": logic(time, release + 0.62e-6, release + 1.28e-6),
        "q": logic(time, release + decide),
        "col": column,
    }


def figures(table):
    return dict(wakeup.measure_table(table, VDD / 2))


def test_early_rise_before_the_step_is_not_the_decision():
    table = case(settle=0.9e-6, decide=1.40e-6)
    # a rise right after azh opens, cleared again before the ramp steps
    release = 0.2e-6
    table["q"] = table["q"] + logic(table["time"], release + 1.29e-6, release + 1.33e-6)
    result = figures(table)
    assert result["wake_us"] == pytest.approx(1.40, abs=0.005)


def test_q_low_at_the_end_fails():
    table = case()
    table["q"] = logic(table["time"], 1.5e-6, 2.0e-6)
    with pytest.raises(MeasureError):
        figures(table)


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
    assert even["column_drift_mv_per_us"] == pytest.approx(-4.0, abs=0.15)
    assert crowded["column_drift_mv_per_us"] == pytest.approx(even["column_drift_mv_per_us"], abs=0.02)
    assert even["column_error_at_az_mv"] == pytest.approx(0.0, abs=0.1)
    assert crowded["column_error_at_az_mv"] == pytest.approx(even["column_error_at_az_mv"], abs=0.02)


def test_held_tail_against_settled_bias():
    print("checking a held tail 1.8% below the settled bias line")
    result = figures(case(held=27.5e-6, bias=28e-6))
    assert result["tail_hold_error_pct"] == pytest.approx(-1.786, abs=0.01)
    assert result["settle_open_us"] == pytest.approx(0.6, abs=0.002)
    assert result["tail_droop_pct"] == pytest.approx(0.0, abs=1e-9)


def test_held_tail_above_settled_bias():
    print("checking a held tail 1.8% above the settled bias line")
    result = figures(case(held=28e-6, bias=27.5e-6))
    assert result["tail_hold_error_pct"] == pytest.approx(1.818, abs=0.01)


def test_held_tail_droop():
    print("checking a held tail that droops 2% by the end of the record")
    table = case(held=28e-6, bias=28e-6)
    late = table["time"] > 1.4e-6
    table["tail_hold"][late] = 28e-6 * (1 - 0.02 * (table["time"][late] - 1.4e-6) / (table["time"][-1] - 1.4e-6))
    result = figures(table)
    assert result["tail_droop_pct"] == pytest.approx(-2.0, abs=0.01)


def test_settle_after_az_fails():
    print("checking settle opening after az opens")
    table = case()
    table["settle"] = logic(table["time"], 0.2e-6, 1.4e-6)
    with pytest.raises(MeasureError):
        wakeup.measure_table(table, VDD / 2)


def test_dead_bias_replica_fails():
    print("checking a bias replica that carries nothing")
    table = case()
    table["tail_bias"][:] = 0.0
    with pytest.raises(MeasureError):
        wakeup.measure_table(table, VDD / 2)


def test_az_edge_spike_is_not_settling():
    print("checking a 2 mV spike on the column during the az edge")
    table = case(settle=0.9e-6)
    opening = (table["time"] > 0.2e-6 + 1.16e-6 - 0.5e-9) & (table["time"] < 0.2e-6 + 1.16e-6 + 2e-9)
    table["col"][opening] -= 2e-3
    result = figures(table)
    assert result["column_error_at_az_mv"] == pytest.approx(0.0, abs=0.01)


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


def run_folder(folder, table, log=SOLVED_LOG):
    """A run folder with the table written as ngspice wrdata and the given log."""
    names = ["time"] + wakeup.VECTORS + ["v(vdd)"]
    columns = [table["time"]] + [table[name] for name in wakeup.VECTORS] + [numpy.full_like(table["time"], VDD)]
    numpy.savetxt(folder / "wakeup.txt", numpy.column_stack(columns), fmt="% .10e", header=" ".join(names), comments="")
    (folder / "run.log").write_text(log)
    return str(folder)


def test_record_file(tmp_path):
    print("reading a written record")
    result = dict(wakeup.measure(run_folder(tmp_path, case(settle=0.9e-6, decide=1.31e-6))))
    assert result["wake_us"] == pytest.approx(1.31, abs=0.005)


def test_transient_op_fails(tmp_path):
    print("checking a run that fell back to a transient operating point")
    log = "Note: Transient op started\nTransient op finished successfully\n" + SOLVED_LOG
    with pytest.raises(MeasureError, match="Transient op started"):
        wakeup.measure(run_folder(tmp_path, case(), log))


def test_unsolved_op_fails(tmp_path):
    log = SOLVED_LOG + "Error: The operating point could not be simulated successfully.\n"
    with pytest.raises(MeasureError, match="could not be simulated"):
        wakeup.measure(run_folder(tmp_path, case(), log))


def test_missing_log_fails(tmp_path):
    run_folder(tmp_path, case())
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError):
        wakeup.measure(str(tmp_path))


def test_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text(SOLVED_LOG)
    with pytest.raises(MeasureError):
        wakeup.measure(str(tmp_path))
