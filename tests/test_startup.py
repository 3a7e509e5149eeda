"""Tests of the bias start-up measurement"""

import subprocess
import sys

import numpy
import pytest

from meas import startup
from meas.waves import MeasureError
from records import write

FINAL = {"core": 8e-6, "tail": 12e-6, "sink": 1.5e-6}
RELEASE = 1e-6
END = 3e-6


def record(settle, dead=()):
    """Synthetic record: pd falls at 1 us (and again at 1.15 us in run 3), each current
    steps from zero to its final value at release plus the settling time given for its run."""
    time = numpy.linspace(0, END, 3001)
    table = {"time": time}
    releases = {1: RELEASE, 2: 0.0, 3: RELEASE + 0.15e-6}
    for run in (1, 2, 3):
        pd = numpy.where(time < RELEASE, 1.8, 0.0)
        if run == 2:
            pd = numpy.zeros_like(time)
        if run == 3:
            pd = numpy.where((time >= RELEASE + 0.1e-6) & (time < RELEASE + 0.15e-6), 1.8, pd)
        table[f"pd{run}"] = pd
        for name, final in FINAL.items():
            level = 0.0 if run in dead else final
            table[f"{name}_{run}"] = numpy.where(time >= releases[run] + settle[run], level, 0.0)
    return table



def test_worst_run_is_taken_in_either_order():
    print("checking the worst of three runs, both orders")
    figures = startup.measure_table(record({1: 300e-9, 2: 120e-9, 3: 200e-9}))
    assert figures["run1_ns"] == pytest.approx(300, abs=2)
    assert figures["run2_ns"] == pytest.approx(120, abs=2)
    assert figures["run3_ns"] == pytest.approx(200, abs=2)
    assert figures["start_ns"] == pytest.approx(300, abs=2)
    figures = startup.measure_table(record({1: 120e-9, 2: 300e-9, 3: 200e-9}))
    assert figures["start_ns"] == pytest.approx(300, abs=2)
    figures = startup.measure_table(record({1: 120e-9, 2: 200e-9, 3: 450e-9}))
    assert figures["start_ns"] == pytest.approx(450, abs=2)


def test_run_three_counts_from_the_second_release():
    print("checking that the pulse run counts from its last pd fall")
    figures = startup.measure_table(record({1: 100e-9, 2: 100e-9, 3: 100e-9}))
    assert figures["run3_ns"] == pytest.approx(100, abs=2)


def test_settled_currents_are_reported():
    print("checking tail and sink currents")
    figures = startup.measure_table(record({1: 100e-9, 2: 100e-9, 3: 100e-9}))
    assert figures["tail_ua"] == pytest.approx(12, rel=1e-6)
    assert figures["sink_ua"] == pytest.approx(1.5, rel=1e-6)


def test_dead_release_reports_the_window():
    print("checking a release that never starts")
    figures = startup.measure_table(record({1: 100e-9, 2: 100e-9, 3: 100e-9}, dead=(1,)))
    assert figures["run1_ns"] == pytest.approx((END - RELEASE) * 1e9, abs=2)
    assert figures["start_ns"] > 1000


def test_all_dead_is_not_a_pass():
    print("checking three runs that never start")
    figures = startup.measure_table(record({1: 100e-9, 2: 100e-9, 3: 100e-9}, dead=(1, 2, 3)))
    assert figures["start_ns"] == pytest.approx(END * 1e9, abs=2)


def test_file_round_trip(tmp_path):
    print("checking the script on a written record")
    write(tmp_path / "startup.txt", record({1: 250e-9, 2: 150e-9, 3: 200e-9}))
    result = subprocess.run([sys.executable, "-m", "meas.startup", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "start_ns = 250" in result.stdout


def test_missing_file_fails(tmp_path):
    print("checking a missing record")
    result = subprocess.run([sys.executable, "-m", "meas.startup", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    with pytest.raises(MeasureError):
        startup.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    print("checking a garbled record")
    (tmp_path / "startup.txt").write_text("time pd1 pd2\n0 1 x\n1e-9 0 0\n")
    result = subprocess.run([sys.executable, "-m", "meas.startup", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_exponential_settling_uses_one_percent():
    print("checking the 1% band on an exponential approach")
    table = record({1: 100e-9, 2: 100e-9, 3: 100e-9})
    time = table["time"]
    tau = 50e-9
    rise = numpy.clip(time - RELEASE, 0, None)
    table["tail_1"] = numpy.where(time >= RELEASE, FINAL["tail"] * (1 - numpy.exp(-rise / tau)), 0.0)
    figures = startup.measure_table(table)
    assert figures["run1_ns"] == pytest.approx(tau * numpy.log(100) * 1e9, abs=3)
