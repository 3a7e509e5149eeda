"""Tests of the offset measurement"""

import os

import numpy
import pytest

from meas import offset
from meas.waves import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ZERO = 0.6


def sweep(up, down, step=0.5e-9):
    """Ramp down 5 mV, up 10 mV and down 10 mV, with q flipping at the given levels."""
    time = numpy.arange(0, 2.2e-6, step)
    ramp = numpy.interp(time, [0, 0.1e-6, 0.15e-6, 1.15e-6, 2.15e-6, 2.2e-6],
                        [ZERO, ZERO, ZERO - 5e-3, ZERO + 5e-3, ZERO - 5e-3, ZERO - 5e-3])
    rising = time < 1.15e-6
    level = ramp - ZERO
    q = numpy.where(rising, level > up, level > down) * 1.8
    q[time < 0.15e-6] = 0.0
    return time, ramp, q


def test_offset_is_the_mean_of_both_levels():
    print("checking a positive offset with 0.8 mV of lag each way")
    up, down = offset.trip_levels(*sweep(up=1.3e-3, down=-0.3e-3))
    assert up == pytest.approx(1.3e-3, abs=10e-6)
    assert down == pytest.approx(-0.3e-3, abs=10e-6)
    assert (up + down) / 2 == pytest.approx(0.5e-3, abs=10e-6)


def test_negative_offset_keeps_its_sign():
    up, down = offset.trip_levels(*sweep(up=0.2e-3, down=-1.4e-3))
    assert (up + down) / 2 == pytest.approx(-0.6e-3, abs=10e-6)


def test_late_fall_during_bottom_dwell():
    print("checking a q that is still high when the ramp reaches its bottom and falls in the dwell")
    time = numpy.arange(0, 2.3e-6, 0.5e-9)
    ramp = numpy.interp(time, [0, 0.1e-6, 0.15e-6, 0.25e-6, 1.25e-6, 2.25e-6, 2.3e-6],
                        [ZERO, ZERO, ZERO - 5e-3, ZERO - 5e-3, ZERO + 5e-3, ZERO - 5e-3, ZERO - 5e-3])
    level = ramp - ZERO
    q = numpy.where(time < 1.25e-6, level > 0.7e-3, level > -2.9e-3) * 1.8
    q[time < 0.16e-6] = 1.8
    up, down = offset.trip_levels(time, ramp, q)
    assert (up + down) / 2 == pytest.approx(-1.1e-3, abs=10e-6)


def test_no_flip_fails():
    time, ramp, q = sweep(up=1e-3, down=-1e-3)
    with pytest.raises(MeasureError):
        offset.trip_levels(time, ramp, numpy.zeros_like(q))


def test_output_stuck_high_fails():
    time, ramp, q = sweep(up=-6e-3, down=-6e-3)
    with pytest.raises(MeasureError):
        offset.trip_levels(time, ramp, q)


def test_record_file():
    print("reading a short record with 0.4 mV of offset")
    figures = offset.measure(os.path.join(CASES, "offset_positive"))
    assert figures["vos_mv"] == pytest.approx(0.4, abs=0.03)
    assert figures["vos_up_mv"] == pytest.approx(1.2, abs=0.03)
    assert figures["vos_down_mv"] == pytest.approx(-0.4, abs=0.03)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        offset.measure(os.path.join(CASES, "offset_garbled"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        offset.measure(str(tmp_path))
