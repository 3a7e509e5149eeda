"""Tests of the capacitive symmetry bench"""

import os
import re
import subprocess
import sys

import pytest

from meas import symmetry
from meas.spice import BenchError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = (2.0e-15, 0.19e-15)


def netlist(case):
    with open(os.path.join(CASES, case, "cells.spice")) as handle:
        return handle.read()


def measure(text):
    return symmetry.figures(*symmetry.capacitances(text, KIT))


def mim(width, length):
    return 2.0 * width * length + 0.19 * 2 * (width + length)


def swapped(text):
    """The same netlist with the column and ramp sides, and out and ref, exchanged."""
    pairs = {"gcol": "gramp", "gramp": "gcol", "col": "ramp", "ramp": "col", "out": "ref", "ref": "out"}
    return re.sub(r"\b(gcol|gramp|col|ramp|out|ref)\b", lambda match: pairs[match.group(1).lower()], text,
                  flags=re.I)


def test_schematic():
    print("reading the schematic with its wire loads and two 14 um MIMs")
    figures = measure(netlist("symmetry_schematic"))
    assert figures["gcol_wiring_ff"] == pytest.approx(3.0)
    assert figures["gramp_wiring_ff"] == pytest.approx(3.0)
    assert figures["out_wiring_ff"] == pytest.approx(3.0)
    assert figures["ref_wiring_ff"] == pytest.approx(2.0)
    assert figures["gcol_gramp_mismatch_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["out_ref_mismatch_pct"] == pytest.approx(40.0)
    assert figures["ccol_ff"] == pytest.approx(402.64)
    assert figures["cramp_ff"] == pytest.approx(402.64)
    assert figures["ccol_cramp_ratio"] == pytest.approx(1.0)


def test_extracted():
    print("reading a flat netlist with coupling, a shorted capacitor and four MIM units on gcol")
    figures = measure(netlist("symmetry_extracted"))
    gcol, gramp = 2.5 + 0.5 + 0.25, 0.5 + 1.5 + 0.25
    out, ref = 0.25 + 3.1 + 0.4, 4.2 + 0.4
    assert figures["gcol_wiring_ff"] == pytest.approx(gcol)
    assert figures["gramp_wiring_ff"] == pytest.approx(gramp)
    assert figures["out_wiring_ff"] == pytest.approx(out)
    assert figures["ref_wiring_ff"] == pytest.approx(ref)
    assert figures["gcol_gramp_mismatch_pct"] == pytest.approx(36.364, abs=1e-3)
    assert figures["out_ref_mismatch_pct"] == pytest.approx(-20.359, abs=1e-3)
    assert figures["ccol_ff"] == pytest.approx(4 * mim(7, 7))
    assert figures["cramp_ff"] == pytest.approx(mim(14, 14))
    assert figures["ccol_cramp_ratio"] == pytest.approx(413.28 / 402.64)


def test_swapped_sides_change_sign():
    print("exchanging the column and ramp sides")
    figures = measure(swapped(netlist("symmetry_extracted")))
    assert figures["gcol_wiring_ff"] == pytest.approx(2.25)
    assert figures["gramp_wiring_ff"] == pytest.approx(3.25)
    assert figures["gcol_gramp_mismatch_pct"] == pytest.approx(-36.364, abs=1e-3)
    assert figures["out_ref_mismatch_pct"] == pytest.approx(20.359, abs=1e-3)
    assert figures["ccol_cramp_ratio"] == pytest.approx(402.64 / 413.28)


def test_hierarchy_maps_ports():
    print("a capacitor inside a subcircuit lands on the net its port joins")
    text = """.subckt load node vss
cload node vss 7f
.ends load
.subckt comparator col ramp vss
xccol gcol col sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcramp gramp ramp sky130_fd_pr__cap_mim_m3_1 w=10 l=5
xone gcol vss load
xtwo out vss load
cinner gramp ref 1f
.ends comparator
"""
    figures = measure(text)
    assert figures["gcol_wiring_ff"] == pytest.approx(7.0)
    assert figures["out_wiring_ff"] == pytest.approx(7.0)
    assert figures["gramp_wiring_ff"] == pytest.approx(1.0)
    assert figures["ref_wiring_ff"] == pytest.approx(1.0)
    assert figures["ccol_cramp_ratio"] == pytest.approx(mim(10, 10) / mim(10, 5))


@pytest.mark.parametrize("case, message", [
    ("symmetry_no_mim", "no MIM for cramp"),
    ("symmetry_no_gcol", "no net gcol"),
    ("symmetry_garbled", "is not a number"),
    ("symmetry_reversed", "top plate on gramp"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(BenchError, match=message):
        measure(netlist(case))


def test_truncated_netlist_fails():
    text = netlist("symmetry_extracted")
    with pytest.raises(BenchError, match="no .ends"):
        measure(text[:text.index(".ends")])


def test_netlist_without_the_cell_fails():
    with pytest.raises(BenchError, match="no subcircuit comparator"):
        measure(netlist("symmetry_extracted").replace("comparator", "other"))


def test_bare_nets_fail():
    print("two nets with no capacitor have no mismatch")
    text = re.sub(r"^Cw\d+ .*\n", "", netlist("symmetry_extracted"), flags=re.M)
    with pytest.raises(BenchError, match="undefined"):
        measure(text)


def test_kit_coefficients():
    print("reading the kit's typical MIM coefficients")
    path = os.path.join(os.environ["PDK_ROOT"], symmetry.COEFFICIENTS)
    area, perimeter = symmetry.mim_coefficients(path)
    assert area == pytest.approx(2.0e-15)
    assert perimeter == pytest.approx(0.19e-15)


def test_missing_coefficient_fails(tmp_path):
    with pytest.raises(BenchError, match="cpmimc"):
        symmetry.mim_coefficients(os.path.join(CASES, "symmetry_coefficients_missing",
                                               "res_typical__cap_typical__lin.spice"))
    with pytest.raises(BenchError):
        symmetry.mim_coefficients(str(tmp_path / "none.spice"))


def run(netlist_path, pdk_root):
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_NETLIST", "PDK_ROOT")}
    if netlist_path:
        environment["SIGNOFF_NETLIST"] = netlist_path
    if pdk_root:
        environment["PDK_ROOT"] = pdk_root
    return subprocess.run([sys.executable, "-m", "meas.symmetry"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command():
    print("running the bench on the schematic case")
    result = run(os.path.join(CASES, "symmetry_schematic", "cells.spice"), os.environ["PDK_ROOT"])
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["ccol_ff"]) == pytest.approx(402.64)
    assert float(printed["out_ref_mismatch_pct"]) == pytest.approx(40.0)


@pytest.mark.parametrize("case, kit", [
    ("symmetry_no_gcol", True),
    ("symmetry_schematic", False),
    (None, True),
])
def test_command_fails(case, kit):
    path = os.path.join(CASES, case, "cells.spice") if case else None
    result = run(path, os.environ["PDK_ROOT"] if kit else None)
    assert result.returncode != 0
    assert "_ff =" not in result.stdout
