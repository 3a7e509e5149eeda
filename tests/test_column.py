"""Tests of the column swing measurement"""

import subprocess
import sys

import numpy
import pytest

from meas import column
from meas.waves import MeasureError
from records import write

RELEASE = 1e-6
FD_RELEASE = 0.975
SINK = 1.5e-6


def reset_record():
    """Synthetic reset: rst falls at 1 us, and fd drops from 1.0 V to 0.975 V."""
    time = numpy.linspace(0, 2e-6, 2001)
    rst = numpy.where(time < RELEASE, 1.8, 0.0)
    fd = numpy.where(time < RELEASE, 1.0, FD_RELEASE)
    return {"time": time, "rst": rst, "fd": fd, "col": fd - 0.5}


def sweep_record(knee=0.15, slope=0.5, sign=-1, start=FD_RELEASE):
    """Synthetic sweep: the column follows fd 0.5 V down, and the load current is flat
    above the knee and moves by slope (per volt, relative) below it."""
    fd = numpy.arange(start, 0.2, -0.002)
    col = fd - 0.5
    sink = SINK * (1 + sign * slope * numpy.clip(knee - col, 0, None))
    return {"time": fd, "fdswept": fd, "colswept": col, "sink": sink}



def test_known_swing():
    print("checking a known 1% edge")
    figures = column.measure_tables(reset_record(), sweep_record())
    # 1% at 0.02 V below the 0.15 V knee, from a column of 0.475 V
    assert figures["col_edge_v"] == pytest.approx(0.13, abs=1e-3)
    assert figures["swing_mv"] == pytest.approx(345, abs=1)
    assert figures["fd_release_v"] == pytest.approx(FD_RELEASE, abs=1e-6)
    assert figures["col_reset_v"] == pytest.approx(0.475, abs=1e-6)
    assert figures["sink_ua"] == pytest.approx(1.5, rel=1e-6)


def test_tolerance_is_one_percent():
    print("checking that a steeper load edge shortens the swing")
    figures = column.measure_tables(reset_record(), sweep_record(slope=1.0))
    assert figures["col_edge_v"] == pytest.approx(0.14, abs=1e-3)


def test_rising_current_also_leaves_the_window():
    print("checking a load current that rises")
    figures = column.measure_tables(reset_record(), sweep_record(sign=+1))
    assert figures["col_edge_v"] == pytest.approx(0.13, abs=1e-3)


def test_sweep_from_the_wrong_level_fails():
    print("checking a sweep that starts at vrst")
    with pytest.raises(MeasureError):
        column.measure_tables(reset_record(), sweep_record(start=1.0))


def test_flat_sweep_fails():
    print("checking a sweep that never reaches the edge")
    with pytest.raises(MeasureError):
        column.measure_tables(reset_record(), sweep_record(knee=-1.0))


def test_file_round_trip(tmp_path):
    print("checking the script on written records")
    write(tmp_path / "column_reset.txt", reset_record())
    write(tmp_path / "column_sweep.txt", sweep_record())
    result = subprocess.run([sys.executable, "-m", "meas.column", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "swing_mv = 345" in result.stdout


def test_missing_sweep_fails(tmp_path):
    print("checking a missing sweep record")
    write(tmp_path / "column_reset.txt", reset_record())
    result = subprocess.run([sys.executable, "-m", "meas.column", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_garbled_sweep_fails(tmp_path):
    print("checking a garbled sweep record")
    write(tmp_path / "column_reset.txt", reset_record())
    (tmp_path / "column_sweep.txt").write_text("v-sweep fdswept colswept sink\n0.9 0.9 0.4 nan\n0.8 0.8 0.3\n")
    result = subprocess.run([sys.executable, "-m", "meas.column", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
