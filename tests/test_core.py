"""Tests of the comparator core trip point"""

import os
import subprocess
import sys

import pytest

from meas import core
from meas.waves import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.parametrize("case, up, down", [
    ("core_positive", 0.25, -0.05),
    ("core_negative", 0.10, -0.30),
])
def test_trip_is_the_mean_of_both_crossings(case, up, down):
    print(f"reading {case}, q rising at {up} mV and falling at {down} mV")
    figures = core.measure(os.path.join(CASES, case))
    assert figures["trip_up_mv"] == pytest.approx(up, abs=0.01)
    assert figures["trip_down_mv"] == pytest.approx(down, abs=0.01)
    assert figures["trip_mv"] == pytest.approx((up + down) / 2, abs=0.01)


@pytest.mark.parametrize("case", ["core_garbled", "core_no_q"])
def test_bad_record_fails(case):
    with pytest.raises(MeasureError):
        core.measure(os.path.join(CASES, case))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        core.measure(str(tmp_path))


def test_command_prints_figures_and_fails_on_a_bad_record():
    print("running the post script on a good and a garbled record")
    good = subprocess.run([sys.executable, "-m", "meas.core", os.path.join(CASES, "core_negative")],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0
    printed = dict(line.split(" = ") for line in good.stdout.splitlines() if " = " in line)
    assert float(printed["trip_mv"]) == pytest.approx(-0.1, abs=0.01)

    bad = subprocess.run([sys.executable, "-m", "meas.core", os.path.join(CASES, "core_garbled")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0
    assert "trip_mv" not in bad.stdout
