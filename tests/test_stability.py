"""Tests of the auto-zero loop stability bench"""

import math
from pathlib import Path

import numpy
import pytest

from meas import spice, stability
from meas.spice import BenchError

CASES = Path(__file__).parent / "cases"


def netlist(case):
    return (CASES / case / "cells.spice").read_text().lower()


def lines_of(text, cell):
    lines = stability.logical_lines(text)
    start, end = stability.find_cell(lines, cell)
    return lines[start:end + 1]


def injections(gain, source, load):
    """Probe readings of an amplifier (gain, output impedance source) loaded by load.

    The amplifier inverts, so the true loop gain is gain * load / (source + load).
    """
    gate = 1 / (1 + gain + source / load)
    probe = gate - 1
    node = 1 / (1 / load + (1 + gain) / source)
    switch_current = node * (1 + gain) / source
    return probe, gate, switch_current


def two_pole(dc_gain, first, second, frequency):
    """Loop of a one-pole amplifier through a switch of R into a gate of C, and its margin.

    Returns the probe readings, the unity-gain frequency and the phase margin in degrees.
    """
    s = 2j * math.pi * frequency
    gain = dc_gain / (1 + s / (2 * math.pi * first))
    resistance = 1e3
    capacitance = 1 / (2 * math.pi * second * resistance)
    readings = injections(gain, resistance, 1 / (s * capacitance))

    # solve (1 + x / f1^2)(1 + x / f2^2) = A0^2 for x = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc_gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return readings, unity, margin


SWEEP = numpy.logspace(3, 10, 7 * 40 + 1)


def test_opens_the_gcol_switch():
    print("checking that only xazcol of the comparator is opened")
    copy, switch, ports = stability.open_loop(netlist("stability_schematic"))
    assert switch == "xazcol"
    assert ports == stability.PORTS
    lines = lines_of(copy, stability.OPENED)
    assert lines[0].split() == [".subckt", "comparator_opened"] + stability.PORTS + ["gcol", "gcol_break"]
    assert lines[-1] == ".ends comparator_opened"

    # the switch alone has moved, with its parameters kept
    original = lines_of(netlist("stability_schematic"), "comparator")[1:-1]
    opened = lines[1:-1]
    assert len(opened) == len(original)
    changed = [(old, new) for old, new in zip(original, opened) if old != new]
    assert len(changed) == 1
    assert changed[0][1].split()[:6] == ["xazcol", "gcol_break", "az", "out", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "pd=1.42" in changed[0][1] and "$" not in changed[0][1]


def test_opens_an_extracted_switch_on_its_source():
    print("checking a flat netlist with the switch written source first")
    copy, switch, _ = stability.open_loop(netlist("stability_extracted"))
    assert switch == "x0"
    opened = {line.split()[0]: line.split() for line in lines_of(copy, stability.OPENED)[1:-1]}
    assert opened["x0"][1:5] == ["out", "az", "gcol_break", "vss"]
    assert opened["x1"][1:5] == ["a_10_20#", "az", "mirror", "vss"]
    assert opened["x2"][1:5] == ["out", "gcol", "a_30_40#", "a_30_40#"]
    assert opened["x4"][1:5] == ["gcol", "az", "out", "vss"]


def test_other_cells_are_left_out():
    print("checking that the copy holds the comparator alone")
    copy, _, _ = stability.open_loop(netlist("stability_schematic"))
    assert "xdecoy" not in copy and ".subckt preamp" not in copy
    assert copy.count(".subckt") == 1


def test_no_switch_fails():
    print("checking a comparator whose gcol switch does not reach out")
    with pytest.raises(BenchError, match="no MOS switch"):
        stability.open_loop(netlist("stability_no_switch"))


def test_two_switches_fail():
    print("checking a comparator with two switches between gcol and out")
    with pytest.raises(BenchError, match="2 switches"):
        stability.open_loop(netlist("stability_two_switches"))


def test_missing_hold_node_fails():
    print("checking a comparator without vhold")
    with pytest.raises(BenchError, match="vhold"):
        stability.open_loop(netlist("stability_no_hold"))


def test_missing_cell_fails(tmp_path):
    print("checking netlists without the comparator")
    with pytest.raises(BenchError, match="no subcircuit"):
        stability.open_loop(netlist("stability_schematic").replace("comparator", "other"))
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "stability_schematic" / "cells.spice").read_text())
    with pytest.raises(BenchError, match="sky130_fd_sc_hd__nand2_1"):
        spice.check_cells(str(path), stability.BENCH_CELLS)


def test_ideal_probe_gives_the_loop_gain():
    print("checking Tian's combination on a loaded single-pole amplifier")
    gain = 40 / (1 + 0.3j)
    for source, load in [(1e3, 1e6), (1e3, -2e3j), (5e4, 1e3 - 4e3j)]:
        probe, gate, current = injections(gain, source, load)
        expected = gain * load / (source + load)
        assert stability.loop_gain(probe, gate, current) == pytest.approx(expected, rel=1e-9)

    # the voltage ratio alone reads high under a heavy load
    probe, gate, _ = injections(gain, 5e4, 1e3)
    assert abs(-probe / gate) > 1.5 * abs(gain * 1e3 / 5.1e4)


def test_two_pole_margin():
    print("checking the margin of a two-pole loop near 60 deg")
    (probe, gate, current), unity, margin = two_pole(40, 1e6, 50e6, SWEEP)
    figures = stability.margins(SWEEP, stability.loop_gain(probe, gate, current))
    print(f"expected {margin:.2f} deg at {unity / 1e6:.2f} MHz")
    assert 55 < margin < 65
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["unity_gain_hz"] == pytest.approx(unity, rel=0.005)
    assert figures["loop_gain_dc"] == pytest.approx(40, rel=1e-3)
    assert figures["phase_at_unity"] == pytest.approx(margin - 180, abs=0.1)


def test_single_pole_margin():
    print("checking a single-pole loop at 90 deg and a doubled gain")
    loop = 40 / (1 + 1j * SWEEP / 1e6)
    figures = stability.margins(SWEEP, loop)
    assert figures["unity_gain_hz"] == pytest.approx(1e6 * math.sqrt(40 ** 2 - 1), rel=0.005)
    assert figures["phase_margin_deg"] == pytest.approx(90 + math.degrees(math.atan(1 / math.sqrt(1599))), abs=0.05)
    doubled = stability.margins(SWEEP, 2 * loop)
    assert doubled["unity_gain_hz"] == pytest.approx(2 * figures["unity_gain_hz"], rel=0.01)
    assert doubled["loop_gain_dc"] == pytest.approx(80, rel=1e-3)


def test_first_unity_crossing_is_taken():
    print("checking a loop that falls through unity twice")
    # falls near 0.5 MHz, rises again near 2.5 MHz and falls for good near 4 GHz
    loop = 40 / (1 + 1j * SWEEP / 1e4) * (1 + 1j * SWEEP / 1e6) ** 2 / (1 + 1j * SWEEP / 1e8) ** 2
    magnitude = abs(loop)
    assert magnitude[SWEEP > 1e6][0] < 1 and magnitude[SWEEP > 1e8][0] > 1
    figures = stability.margins(SWEEP, loop)
    assert 3e5 < figures["unity_gain_hz"] < 1e6


def test_positive_feedback_fails():
    print("checking a loop gain of the wrong sign")
    with pytest.raises(BenchError, match="not positive"):
        stability.margins(SWEEP, -40 / (1 + 1j * SWEEP / 1e6))


def test_loop_below_unity_fails():
    print("checking a loop that never reaches unity")
    with pytest.raises(BenchError, match="unity"):
        stability.margins(SWEEP, 0.5 / (1 + 1j * SWEEP / 1e6))
    with pytest.raises(BenchError, match="unity"):
        stability.margins(SWEEP, 40 + 0 * SWEEP)


def test_records_of_a_run(tmp_path):
    print("checking the injection records written by the deck")
    (probe, gate, current), _, margin = two_pole(40, 1e6, 50e6, SWEEP)
    with open(tmp_path / "voltage.txt", "w") as handle:
        handle.write("frequency probe_re probe_im gate_re gate_im\n")
        for row in zip(SWEEP, probe.real, probe.imag, gate.real, gate.imag):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    with open(tmp_path / "current.txt", "w") as handle:
        handle.write("frequency switch_re switch_im\n")
        for row in zip(SWEEP, current.real, current.imag):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    frequency, loop = stability.read_loop(str(tmp_path))
    assert stability.margins(frequency, loop)["phase_margin_deg"] == pytest.approx(margin, abs=0.1)


def test_garbled_records_fail():
    print("checking a record cut short in a row")
    with pytest.raises(BenchError, match="unparsed"):
        stability.read_loop(str(CASES / "stability_garbled"))


def test_records_swept_apart_fail():
    print("checking injections over different frequencies")
    with pytest.raises(BenchError, match="different frequencies"):
        stability.read_loop(str(CASES / "stability_swept_apart"))


def test_missing_records_fail(tmp_path):
    print("checking a run folder without records")
    with pytest.raises(BenchError):
        stability.read_loop(str(tmp_path))


def test_garbled_log_fails():
    print("checking an operating point with a hold error of nan")
    text = (CASES / "stability_garbled" / "stability.log").read_text()
    with pytest.raises(BenchError, match="hold_error"):
        spice.parse_figures(text, ["supply_current", "hold_error"])
    assert spice.parse_figures(text, ["supply_current"]) == {"supply_current": 2.3303119193e-05}


def test_empty_log_fails():
    print("checking an empty ngspice log")
    with pytest.raises(BenchError):
        spice.parse_figures("", ["supply_current", "hold_error"])
