"""Tests of the auto-zero loop stability bench"""

import math
from pathlib import Path

import numpy
import pytest

from meas import spice, stability, waves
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


def closed_network(frequency, transconductance, output=1e-11, pole=None, across=0.0,
                   switch=1e-4, gate=400e-15, load=50e-15):
    """Transimpedances between gcol and out of a preamp fed back through its az switch.

    The preamp drives out with a transconductance (with an optional pole in Hz)
    against an output conductance and load, the switch is a conductance and
    across a capacitance beside it, and gcol carries its gate capacitance.
    The default output conductance puts the loop's first pole near 4 Hz, so the
    loop is an integrator over the sweep but still has a positive DC gain.
    Returns gcol and out per unit current into gcol, the same into out, and
    the admittances (gate, out node, switch, preamp) that make them.
    """
    s = 2j * math.pi * frequency
    gain = transconductance / (1 + s / (2 * math.pi * pole)) if pole else transconductance + 0 * s
    feedback = switch + s * across
    gate_node = s * gate
    out_node = output + s * load
    admittance = numpy.empty((len(frequency), 2, 2), dtype=complex)
    admittance[:, 0, 0] = gate_node + feedback
    admittance[:, 0, 1] = -feedback
    admittance[:, 1, 0] = gain - feedback
    admittance[:, 1, 1] = out_node + feedback
    impedance = numpy.linalg.inv(admittance)
    readings = (impedance[:, 0, 0], impedance[:, 1, 0], impedance[:, 0, 1], impedance[:, 1, 1])
    return readings, (gate_node, out_node, feedback, gain)


def integrator_margin(transconductance, switch=1e-4, gate=400e-15, load=50e-15):
    """Margin, natural frequency in Hz and damping of the network as an integrator loop.

    Its loop is an integrator of gain gm / (Cg + Cout) and a pole at
    G (Cg + Cout) / (Cg Cout), found by solving the network's loop by hand.
    """
    gain = transconductance / (gate + load)
    pole = switch * (gate + load) / (gate * load)
    unity = pole * math.sqrt((math.sqrt(1 + 4 * gain ** 2 / pole ** 2) - 1) / 2)
    natural = math.sqrt(transconductance * switch / (gate * load))
    return 90 - math.degrees(math.atan(unity / pole)), natural / (2 * math.pi), pole / (2 * natural)


def test_closed_loop_matches_the_hand_solution():
    print("checking the closed-loop return ratio at about 50 and 80 deg")
    for transconductance, low, high in [(1.0e-3, 48, 53), (1.6e-4, 78, 82)]:
        readings, _ = closed_network(SWEEP, transconductance)
        margin, natural, damping = integrator_margin(transconductance)
        figures = stability.margins(SWEEP, stability.closed_loop_gain(*readings))
        print(f"gm {transconductance * 1e6:.0f} uS: expected {margin:.2f} deg, read "
              f"{figures['phase_margin_deg']:.2f} deg")
        assert low < margin < high
        assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.1)

        # check the fit and the two-pole relation, both exact here
        found, fitted = stability.closed_loop_poles(SWEEP, stability.closed_loop_gain(*readings),
                                                     figures["unity_gain_hz"])
        assert found == pytest.approx(natural, rel=1e-3)
        assert fitted == pytest.approx(damping, rel=1e-3)
        assert stability.two_pole_margin(fitted) == pytest.approx(margin, abs=0.1)


def test_closed_loop_agrees_with_the_network_loop():
    print("checking the return ratio against the network's own loop, with finite gain")
    readings, (gate_node, out_node, feedback, gain) = closed_network(SWEEP, 4e-4, output=1e-5)
    expected = gain * feedback / (out_node * (feedback + gate_node) + feedback * gate_node)
    loop = stability.closed_loop_gain(*readings)
    assert loop == pytest.approx(expected, rel=1e-6)
    assert stability.margins(SWEEP, loop)["loop_gain_dc"] == pytest.approx(40, rel=1e-3)

    # check the damping, whose polynomial stays a quadratic with finite gain
    _, fitted = stability.closed_loop_poles(SWEEP, loop, 10e6)
    damping = (1e-5 * 400e-15 + 50e-15 * 1e-4 + 1e-4 * 400e-15) / \
        (2 * math.sqrt(1e-4 * (1e-5 + 4e-4) * 400e-15 * 50e-15))
    assert fitted == pytest.approx(damping, rel=1e-3)


def tian_readings(gate_node, out_node, feedback, gain):
    """Tian's probe readings of the same network, with the probe between the switch and gcol."""
    probe, gate, current = [], [], []
    for g, o, y, gm in zip(gate_node, out_node, feedback, gain):
        # unknowns gcol, out, probe node and the probe current from gcol to the probe node
        matrix = numpy.array([[g, 0, 0, 1],
                              [0, -y, y, -1],
                              [gm, o + y, -y, 0],
                              [1, 0, -1, 0]], dtype=complex)
        voltage = numpy.linalg.solve(matrix, [0, 0, 0, 1])
        injected = numpy.linalg.solve(matrix, [1, 0, 0, 0])
        probe.append(voltage[2])
        gate.append(voltage[0])
        current.append(injected[3])
    return numpy.array(probe), numpy.array(gate), numpy.array(current)


def test_closed_loop_agrees_with_tian():
    print("checking both methods on one network, where the switch is the only coupling")
    readings, admittances = closed_network(SWEEP, 4e-4, output=1e-5)
    closed = stability.closed_loop_gain(*readings)
    tian = stability.loop_gain(*tian_readings(*admittances))
    assert closed == pytest.approx(tian, rel=1e-6)


def test_closed_loop_with_an_extra_pole():
    print("checking a preamp with a pole of its own at 150 MHz")
    plain, _ = closed_network(SWEEP, 1.6e-4)
    readings, _ = closed_network(SWEEP, 1.6e-4, pole=150e6)
    margin, _, _ = integrator_margin(1.6e-4)
    pole = 1e-4 * 450e-15 / (400e-15 * 50e-15) / (2 * math.pi)

    # find the crossing of the three-pole loop by bisection on a log scale
    def magnitude(frequency):
        return 1.6e-4 / (450e-15 * 2 * math.pi * frequency) / math.hypot(1, frequency / pole) \
            / math.hypot(1, frequency / 150e6)
    low, high = 1e6, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    expected = 90 - math.degrees(math.atan(low / pole) + math.atan(low / 150e6))

    figures = stability.margins(SWEEP, stability.closed_loop_gain(*readings))
    print(f"expected {expected:.2f} deg against {margin:.2f} deg without the pole")
    assert margin - expected > 5
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.1)
    assert stability.margins(SWEEP, stability.closed_loop_gain(*plain))["phase_margin_deg"] == \
        pytest.approx(margin, abs=0.1)

    # check that the two-pole relation reads low with a third pole
    loop = stability.closed_loop_gain(*readings)
    _, damping = stability.closed_loop_poles(SWEEP, loop, figures["unity_gain_hz"])
    assert stability.two_pole_margin(damping) < figures["phase_margin_deg"] - 1


def test_capacitance_across_the_switch_is_return_path():
    print("checking a capacitance across the switch against Tian's probe")
    readings, admittances = closed_network(SWEEP, 1.6e-4, output=4e-6, across=5e-15)
    closed = stability.margins(SWEEP, stability.closed_loop_gain(*readings))
    tian = stability.margins(SWEEP, stability.loop_gain(*tian_readings(*admittances)))
    assert closed["phase_margin_deg"] == pytest.approx(tian["phase_margin_deg"], abs=0.05)


def test_swapped_injections_fail():
    print("checking the injections read in the wrong order")
    (gate_gate, out_gate, gate_out, out_out), _ = closed_network(SWEEP, 1.6e-4)
    with pytest.raises(BenchError, match="swapped"):
        stability.closed_loop_gain(gate_gate, gate_out, out_gate, out_out)
    with pytest.raises(BenchError, match="swapped"):
        stability.closed_loop_gain(out_out, gate_out, out_gate, gate_gate)

    # swap the records of the schematic run
    gate, out = (waves.read_table(str(CASES / "stability_tt" / record))
                 for record in ("gcol_injection.txt", "out_injection.txt"))
    readings = [table[f"{node}_re"] + 1j * table[f"{node}_im"]
                for table in (gate, out) for node in ("gcol", "out")]
    stability.closed_loop_gain(*readings)
    with pytest.raises(BenchError, match="swapped"):
        stability.closed_loop_gain(readings[0], readings[2], readings[1], readings[3])


def test_reciprocal_network_has_no_loop():
    print("checking a network without a preamp")
    readings, _ = closed_network(SWEEP, 0.0, output=1e-5)
    with pytest.raises(BenchError, match="not an inverting preamp"):
        stability.closed_loop_gain(*readings)


def test_singular_transimpedances_fail():
    print("checking transimpedances with no reciprocal part")
    ones = numpy.ones(3, dtype=complex)
    with pytest.raises(BenchError, match="singular"):
        stability.closed_loop_gain(ones, 2 * ones, ones, ones)


def test_two_pole_relation():
    print("checking the two-pole relation at dampings of 0.5, 1 and 3")
    assert stability.two_pole_margin(0.5) == pytest.approx(51.83, abs=0.01)
    assert stability.two_pole_margin(1.0) == pytest.approx(76.35, abs=0.01)
    assert stability.two_pole_margin(3.0) == pytest.approx(88.41, abs=0.05)
    for damping in (0.0, -0.5, float("nan")):
        with pytest.raises(BenchError, match="not positive"):
            stability.two_pole_margin(damping)


def test_fit_outside_the_sweep_fails():
    print("checking a natural frequency near the end of the sweep")
    readings, _ = closed_network(SWEEP, 1.6e-4)
    loop = stability.closed_loop_gain(*readings)
    with pytest.raises(BenchError, match="octave"):
        stability.closed_loop_poles(SWEEP, loop, 8e9)
    with pytest.raises(BenchError, match="octave"):
        stability.closed_loop_poles(SWEEP[:100], loop[:100], 3e6)


def test_fit_that_has_not_settled_fails():
    print("checking a fit stopped after one pass far from the natural frequency")
    readings, _ = closed_network(SWEEP, 1.6e-4)
    loop = stability.closed_loop_gain(*readings)
    _, natural, _ = integrator_margin(1.6e-4)
    assert stability.closed_loop_poles(SWEEP, loop, natural / 3)[0] == pytest.approx(natural, rel=1e-3)
    with pytest.raises(BenchError, match="still moved"):
        stability.closed_loop_poles(SWEEP, loop, natural / 3, passes=1)


def test_fit_of_a_broken_loop_fails():
    print("checking a loop gain with a value that is not a number")
    loop = 40 / (1 + 1j * SWEEP / 1e6) / (1 + 1j * SWEEP / 50e6)
    stability.closed_loop_poles(SWEEP, loop, 10e6)
    loop[200] = numpy.nan
    with pytest.raises(BenchError, match="not finite"):
        stability.closed_loop_poles(SWEEP, loop, 10e6)


def test_fit_without_a_pair_fails():
    print("checking a single-pole loop, whose polynomial has no square term")
    loop = 40 / (1 + 1j * SWEEP / 1e6)
    with pytest.raises(BenchError):
        stability.closed_loop_poles(SWEEP, loop, 40e6)


def write_closed_records(folder, readings, frequency=SWEEP):
    names = ["frequency", "gcol_re", "gcol_im", "out_re", "out_im"]
    for record, (gate, out) in [("gcol_injection.txt", readings[:2]), ("out_injection.txt", readings[2:])]:
        with open(folder / record, "w") as handle:
            handle.write(" ".join(names) + "\n")
            for row in zip(frequency, gate.real, gate.imag, out.real, out.imag):
                handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_closed_loop_records(tmp_path):
    print("checking the closed-loop records written by the deck")
    readings, _ = closed_network(SWEEP, 1.6e-4)
    margin, _, _ = integrator_margin(1.6e-4)
    write_closed_records(tmp_path, readings)
    frequency, loop = stability.read_closed_loop(str(tmp_path))
    assert stability.margins(frequency, loop)["phase_margin_deg"] == pytest.approx(margin, abs=0.1)


def test_closed_loop_records_missing_fail(tmp_path):
    print("checking a run folder without closed-loop records, or with one of them")
    with pytest.raises(BenchError, match="gcol_injection"):
        stability.read_closed_loop(str(tmp_path))
    readings, _ = closed_network(SWEEP, 1.6e-4)
    write_closed_records(tmp_path, readings)
    (tmp_path / "out_injection.txt").unlink()
    with pytest.raises(BenchError, match="out_injection"):
        stability.read_closed_loop(str(tmp_path))


def test_closed_loop_record_without_a_vector_fails(tmp_path):
    print("checking a record that lacks out_im")
    readings, _ = closed_network(SWEEP, 1.6e-4)
    write_closed_records(tmp_path, readings)
    lines = (tmp_path / "out_injection.txt").read_text().splitlines()
    (tmp_path / "out_injection.txt").write_text(
        "\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    with pytest.raises(BenchError, match="out_im"):
        stability.read_closed_loop(str(tmp_path))


def test_garbled_closed_loop_records_fail():
    print("checking a closed-loop record cut short in a row")
    with pytest.raises(BenchError, match="unparsed"):
        stability.read_closed_loop(str(CASES / "stability_garbled"))


def test_closed_loop_records_swept_apart_fail():
    print("checking closed-loop injections over different frequencies")
    with pytest.raises(BenchError, match="different frequencies"):
        stability.read_closed_loop(str(CASES / "stability_swept_apart"))


def test_schematic_run_agrees_with_tian():
    print("checking both methods on the records of a schematic run at tt")
    frequency, loop = stability.read_closed_loop(str(CASES / "stability_tt"))
    closed = stability.margins(frequency, loop)
    tian = stability.margins(*stability.read_loop(str(CASES / "stability_tt")))
    print(f"closed loop {closed['phase_margin_deg']:.2f} deg, Tian {tian['phase_margin_deg']:.2f} deg")
    assert closed["phase_margin_deg"] == pytest.approx(79.8, abs=0.1)
    assert tian["phase_margin_deg"] == pytest.approx(79.6, abs=0.1)
    assert closed["loop_gain_dc"] == pytest.approx(tian["loop_gain_dc"], rel=1e-4)


def test_deck_fills_and_keeps_the_comparator():
    print("checking the deck's tokens and the comparator left as supplied")
    deck = spice.fill("stability.sp", stability.deck_tokens("header.spice", "cells.spice",
                                                             "opened.spice"))
    lines = [line.split() for line in stability.logical_lines(deck)]
    closed = [tokens for tokens in lines if tokens and tokens[0] == "xclosed"]
    assert len(closed) == 1
    assert closed[0][1:] == [f"closed_{port}" for port in stability.PORTS[:-2]] + \
        ["vdd_closed", "vss", "comparator"]

    # list the bench elements that reach into the comparator
    attached = sorted(tuple(tokens[:3]) for tokens in lines if tokens and tokens[0][0] in "virc"
                      and any("xclosed." in node for node in tokens[1:3]))
    assert attached == [("igate", "vss", "xclosed.gcol"), ("iout", "vss", "xclosed.out"),
                        ("rclosedhold", "xclosed.vhold", "closed_vbp")]
