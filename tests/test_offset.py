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
    print("reading a short record of the plain sweep with 0.4 mV of offset")
    up, down = offset.read_trips(os.path.join(CASES, "offset_positive", "offset.txt"))
    assert (up + down) / 2 * 1e3 == pytest.approx(0.4, abs=0.03)
    assert up * 1e3 == pytest.approx(1.2, abs=0.03)
    assert down * 1e3 == pytest.approx(-0.4, abs=0.03)


# seek sweep, as the ramp control drives it

STEP = 0.05e-9
CLOCK = 10e-9


def seek(up, down, start_below, slope=offset.SLOPE, hold=6, passes=6):
    """Ramp and control lines of a seek, a hold and two slow passes, q flipping at the given levels.

    A comparator with lag flips late on each slow pass, at up going up and down
    going down. The ramp starts at the zeroed level.
    """
    level, t = 0.0, 0.0
    rows = []

    def run(cycles, rate, rise, fall, fast, flip=None):
        nonlocal level, t
        count = 0
        while cycles is None or count < cycles:
            for _ in range(int(round(CLOCK / STEP))):
                rows.append((t, level, rise, fall, fast))
                t += STEP
                level += rate * STEP
            count += 1
            if flip is not None and flip(level):
                return

    trip = (up + down) / 2
    direction = 1 if start_below(trip) else -1
    run(2, 0.0, 0, 0, 0)
    run(None, 3 * slope * direction, int(direction > 0), int(direction < 0), 1,
        lambda v: (v - trip) * direction > 0)
    run(hold, 0.0, 0, 0, 0)
    first = up if direction < 0 else down
    run(None, -slope * direction, int(direction < 0), int(direction > 0), 0,
        lambda v: (v - first) * direction < 0)
    run(passes, -slope * direction, int(direction < 0), int(direction > 0), 0)
    second = up if direction > 0 else down
    run(None, slope * direction, int(direction > 0), int(direction < 0), 0,
        lambda v: (v - second) * direction > 0)
    run(2, 0.0, 0, 0, 0)

    table = numpy.array(rows)
    time, level, rise, fall, fast = table.T
    ramp = ZERO + level

    # q follows the sweep's own history, flipping at up rising and at down falling
    q = numpy.zeros_like(time)
    state = level[0] > trip
    for index, value in enumerate(level):
        if not state and rise[index] and value > (up if not fast[index] else trip):
            state = True
        elif state and fall[index] and value < (down if not fast[index] else trip):
            state = False
        q[index] = 1.8 * state
    done = numpy.zeros_like(time)
    done[-int(2 * CLOCK / STEP):] = 1.0
    return time, ramp, q, rise, fall, fast, done


def test_seek_from_below():
    print("checking a seek upward to 0.9 mV of offset with 0.3 mV of lag each way")
    up, down = offset.seek_crossings(*seek(up=1.2e-3, down=0.6e-3, start_below=lambda trip: trip > 0))
    assert up == pytest.approx(1.2e-3, abs=0.02e-3)
    assert down == pytest.approx(0.6e-3, abs=0.02e-3)


def test_seek_from_above():
    print("checking a seek downward to -2.0 mV, so the first slow pass rises")
    up, down = offset.seek_crossings(*seek(up=-1.67e-3, down=-2.33e-3, start_below=lambda trip: trip > 0))
    assert up == pytest.approx(-1.67e-3, abs=0.02e-3)
    assert down == pytest.approx(-2.33e-3, abs=0.02e-3)
    assert (up + down) / 2 == pytest.approx(-2.0e-3, abs=0.02e-3)


def test_seek_flips_are_not_crossings():
    print("checking that the flip during the fast seek is not read")
    time, ramp, q, rise, fall, fast, done = seek(up=1.2e-3, down=0.6e-3, start_below=lambda trip: trip > 0)
    seek_flip = numpy.nonzero(numpy.diff(q) > 0)[0][0] + 1
    assert fast[seek_flip] == 1
    up, down = offset.seek_crossings(time, ramp, q, rise, fall, fast, done)
    assert up != pytest.approx(ramp[seek_flip] - ZERO, abs=0.02e-3)


def test_fast_slope_fails():
    print("checking that a slow pass at twice the slope is refused")
    with pytest.raises(MeasureError):
        offset.seek_crossings(*seek(up=1.2e-3, down=0.6e-3, start_below=lambda trip: trip > 0,
                                    slope=2 * offset.SLOPE))


def test_unfinished_sweep_fails():
    time, ramp, q, rise, fall, fast, done = seek(up=1.2e-3, down=0.6e-3, start_below=lambda trip: trip > 0)
    with pytest.raises(MeasureError):
        offset.seek_crossings(time, ramp, q, rise, fall, fast, numpy.zeros_like(done))


def test_stuck_output_fails():
    time, ramp, q, rise, fall, fast, done = seek(up=1.2e-3, down=0.6e-3, start_below=lambda trip: trip > 0)
    with pytest.raises(MeasureError):
        offset.seek_crossings(time, ramp, numpy.zeros_like(q), rise, fall, fast, done)


def write_run(folder, columns, log="Initial Transient Solution\n"):
    names = ["ramp_source", "q", "rise", "fall", "fast", "done"]
    with open(os.path.join(folder, "offset.txt"), "w") as handle:
        handle.write("time " + " ".join(f"v({name})" for name in names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)


def test_run_folder(tmp_path):
    print("reading a run folder with -0.5 mV of offset")
    write_run(str(tmp_path), seek(up=-0.3e-3, down=-0.7e-3, start_below=lambda trip: trip > 0))
    figures = offset.measure(str(tmp_path))
    assert figures["vos_mv"] == pytest.approx(-0.5, abs=0.02)
    assert figures["vos_up_mv"] == pytest.approx(-0.3, abs=0.02)
    assert figures["vos_down_mv"] == pytest.approx(-0.7, abs=0.02)


def test_unsolved_operating_point_fails(tmp_path):
    print("checking that a run whose operating point failed is refused")
    write_run(str(tmp_path), seek(up=-0.3e-3, down=-0.7e-3, start_below=lambda trip: trip > 0),
              log="Note: Transient op started\n")
    with pytest.raises(MeasureError):
        offset.measure(str(tmp_path))


def test_missing_log_fails(tmp_path):
    write_run(str(tmp_path), seek(up=-0.3e-3, down=-0.7e-3, start_below=lambda trip: trip > 0))
    os.remove(os.path.join(str(tmp_path), "run.log"))
    with pytest.raises(MeasureError):
        offset.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    with open(os.path.join(CASES, "offset_garbled", "offset.txt")) as source:
        (tmp_path / "offset.txt").write_text(source.read())
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    with pytest.raises(MeasureError):
        offset.measure(str(tmp_path))


def test_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    with pytest.raises(MeasureError):
        offset.measure(str(tmp_path))
