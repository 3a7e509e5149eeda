"""Tests of the delay measurement"""

import os
import shutil

import numpy
import pytest

from meas import delay
from meas.waves import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ZERO = 0.6
PERIOD = 201e-9

SOLVED_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------
"""


def sweep(delays, step=0.1e-9):
    """Sawtooth ramp with one crossing a period and q rising the given delays after each."""
    time = numpy.arange(0, 0.2e-6 + PERIOD * len(delays) - step / 2, step)
    ramp = numpy.full_like(time, ZERO)
    q = numpy.zeros_like(time)
    for index, late in enumerate(delays):
        start = 0.2e-6 + PERIOD * index
        fall = (time >= start) & (time < start + 11e-9)
        rise = (time >= start + 11e-9) & (time < start + PERIOD)
        top = ZERO + 11e-3 if index else ZERO
        ramp[fall] = top - (top - ZERO + 8e-3) * (time[fall] - start) / 11e-9
        ramp[rise] = ZERO - 8e-3 + 0.1e6 * (time[rise] - start - 11e-9)
        crossing = start + 91e-9
        q[(time >= crossing + late) & (time < start + PERIOD + 30e-9)] = 1.8
    return time, ramp, q


def test_worst_of_rising_delays():
    values = [20e-9 + 1e-9 * index for index in range(10)]
    print("checking delays that grow period by period")
    found = delay.delays(*sweep(values))
    assert found == pytest.approx(values, abs=0.2e-9)
    assert found.max() == pytest.approx(29e-9, abs=0.2e-9)


def test_worst_of_falling_delays():
    values = [35e-9 - 1.5e-9 * index for index in range(10)]
    print("checking delays that shrink period by period")
    found = delay.delays(*sweep(values))
    assert found.max() == pytest.approx(35e-9, abs=0.2e-9)
    assert found.min() == pytest.approx(21.5e-9, abs=0.2e-9)


def test_edge_before_crossing_is_negative():
    values = [10e-9] * 9 + [-5e-9]
    found = delay.delays(*sweep(values))
    assert found[-1] == pytest.approx(-5e-9, abs=0.2e-9)


def test_edge_right_after_the_return_is_not_counted():
    time, ramp, q = sweep([25e-9] * 10)
    # a decision at the old level 12 ns after the first return, cleared again
    start = 0.2e-6
    q[(time >= start + 12e-9) & (time < start + 20e-9)] = 1.8
    found = delay.delays(time, ramp, q)
    assert found == pytest.approx([25e-9] * 10, abs=0.2e-9)


def test_missing_edge_fails():
    time, ramp, q = sweep([20e-9] * 10)
    q[time > 1.5e-6] = 0.0
    with pytest.raises(MeasureError):
        delay.delays(time, ramp, q)


def test_wrong_crossing_count_fails():
    with pytest.raises(MeasureError):
        delay.delays(*sweep([20e-9] * 9))


def test_flat_output_fails():
    time, ramp, q = sweep([20e-9] * 10)
    with pytest.raises(MeasureError):
        delay.delays(time, ramp, numpy.zeros_like(q))


def run_folder(folder, case, log=SOLVED_LOG):
    """A run folder holding a stored record and the given ngspice log."""
    shutil.copy(os.path.join(CASES, case, "delay.txt"), folder)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    return str(folder)


def test_record_file(tmp_path):
    print("reading a short record with the last delay the worst")
    figures = delay.measure(run_folder(tmp_path, "delay_worst_last"))
    assert figures["delay_ns"] == pytest.approx(30.0, abs=0.6)
    assert figures["delay_best_ns"] == pytest.approx(21.0, abs=0.6)
    assert figures["delay_spread_ns"] == pytest.approx(9.0, abs=1.2)


def test_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        delay.measure(run_folder(tmp_path, "delay_garbled"))


def test_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text(SOLVED_LOG)
    with pytest.raises(MeasureError):
        delay.measure(str(tmp_path))


def test_transient_op_fails(tmp_path):
    print("checking a run that fell back to a transient operating point")
    log = SOLVED_LOG.replace("Initial", "Note: Transient op started\nTransient op finished successfully\n\nInitial")
    with pytest.raises(MeasureError, match="Transient op started"):
        delay.measure(run_folder(tmp_path, "delay_worst_last", log))


def test_unsolved_op_fails(tmp_path):
    log = SOLVED_LOG + "Error: The operating point could not be simulated successfully.\n"
    with pytest.raises(MeasureError, match="could not be simulated"):
        delay.measure(run_folder(tmp_path, "delay_worst_last", log))


def test_log_without_solution_fails(tmp_path):
    with pytest.raises(MeasureError, match="no initial transient solution"):
        delay.measure(run_folder(tmp_path, "delay_worst_last", "Circuit: delay bench\n"))


def test_missing_log_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "delay_worst_last", "delay.txt"), tmp_path)
    with pytest.raises(MeasureError):
        delay.measure(str(tmp_path))
