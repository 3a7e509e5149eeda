"""Auto-zero loop stability bench"""

import math
import os
import re
import sys

import numpy

from meas import waves
from meas.spice import BenchError, check_cells, simulate, write_spiceinit

CELL = "comparator"
OPENED = "comparator_opened"
PORTS = ["col", "ramp", "az", "azh", "clkb", "pd", "settle", "q", "vbp", "vdd", "vss"]
BENCH_CELLS = [CELL, "bias", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nand2_1"]

GATE = "gcol"
OUTPUT = "out"
CLOCK = "az"
BREAK = "gcol_break"
HELD = "vhold"
HOLD_TOLERANCE = 1e-3

START = 1e3
STOP = 10e9
POINTS = 40
RECORDS = ["voltage.txt", "current.txt", "gcol_injection.txt", "out_injection.txt"]

FIT_PASSES = 4
FIT_POINTS = 8
FIT_SETTLED = 0.01

MOS_MODEL = re.compile(r"[np]fet")


def logical_lines(text):
    """Netlist lines with continuations joined and spaces around = removed."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def words(line):
    """Lower-case words of a netlist line without its inline comment."""
    line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0]
    return line.lower().split()


def instance_nodes(tokens):
    """Nodes of an instance line, and its model or subcircuit name (None if it has none)."""
    plain = [token for token in tokens if "=" not in token and token != "params:"]
    kind = plain[0][0]
    if kind == "x":
        return plain[1:-1], plain[-1]
    if kind == "m":
        return plain[1:5], plain[5] if len(plain) > 5 else None
    return plain[1:3], None


def is_mos(tokens):
    nodes, model = instance_nodes(tokens)
    return len(nodes) == 4 and model is not None and bool(MOS_MODEL.search(model))


def find_cell(lines, cell):
    """Index of the .subckt line of a cell and of its .ends; exactly one definition allowed."""
    starts = [index for index, line in enumerate(lines)
              if words(line)[:2] == [".subckt", cell]]
    if not starts:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    if len(starts) > 1:
        raise BenchError(f"the netlist defines {cell} {len(starts)} times")

    # match the .ends past any nested subcircuit
    depth = 0
    for index in range(starts[0], len(lines)):
        first = (words(lines[index]) or [""])[0]
        if first == ".subckt":
            depth += 1
        elif first == ".ends":
            depth -= 1
            if depth == 0:
                return starts[0], index
    raise BenchError(f"subcircuit {cell} has no .ends")


def open_loop(text, cell=CELL, opened=OPENED):
    """Copy of a cell with its az switch moved off gcol, as subcircuit text.

    The switch is the one MOS device of the cell with gate az and its channel
    between gcol and out. Its gcol terminal goes to a new node, and the copy
    gets gcol and that node as two extra ports.
    Returns the copy, the name of the switch and the cell's own ports.
    """
    lines = logical_lines(text)
    start, end = find_cell(lines, cell)
    header = words(lines[start])
    ports = []
    for token in header[2:]:
        if "=" in token or token == "params:":
            break
        ports.append(token)

    # collect nodes and switches at the cell's own level
    nodes = set(ports)
    switches = []
    depth = 0
    for index in range(start + 1, end):
        tokens = words(lines[index])
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt":
            depth += 1
        elif tokens[0] == ".ends":
            depth -= 1
        if depth or tokens[0].startswith("."):
            continue
        terminals = instance_nodes(tokens)[0]
        nodes.update(terminals)
        if is_mos(tokens):
            drain, gate, source, _ = terminals
            if gate == CLOCK and {drain, source} == {GATE, OUTPUT}:
                switches.append(index)

    # check what the bench needs
    if not switches:
        raise BenchError(f"{cell} has no MOS switch with gate {CLOCK} between {GATE} and {OUTPUT}")
    if len(switches) > 1:
        names = ", ".join(words(lines[index])[0] for index in switches)
        raise BenchError(f"{cell} has {len(switches)} switches with gate {CLOCK} between "
                         f"{GATE} and {OUTPUT} ({names}), expected one")
    if HELD not in nodes:
        raise BenchError(f"{cell} has no node {HELD} for the held tail bias")
    if BREAK in nodes:
        raise BenchError(f"{cell} already has a node {BREAK}")
    if GATE in ports:
        raise BenchError(f"{GATE} is already a port of {cell}")

    # move the switch off gcol
    switch = switches[0]
    tokens = words(lines[switch])
    position = 1 if tokens[1] == GATE else 3
    tokens[position] = BREAK

    # write the opened copy
    body = lines[start + 1:end]
    body[switch - start - 1] = " ".join(tokens)
    rest = header[2 + len(ports):]
    copy = [f"* {cell} opened at {tokens[0]}, written by meas/stability.py",
            " ".join([".subckt", opened] + ports + [GATE, BREAK] + rest)]
    copy += body
    copy.append(f".ends {opened}")
    return "\n".join(copy) + "\n", tokens[0], ports


def loop_gain(probe, gate, switch_current):
    """Loop gain from Tian's voltage and current injections.

    probe and gate are the voltages on both sides of the probe source under
    voltage injection, switch_current the current through it (gcol to probe)
    under current injection into gcol.
    """
    voltage_ratio = -probe / gate
    current = -switch_current
    current_ratio = -current / (current + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, loop):
    """DC loop gain at the start of the sweep, unity-gain frequency and phase margin."""
    frequency = numpy.asarray(frequency, dtype=float)
    loop = numpy.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise BenchError("loop gain has too few points or a bad frequency scale")
    if not numpy.all(numpy.isfinite(loop)):
        raise BenchError("loop gain is not finite")
    if not numpy.all(numpy.diff(frequency) > 0) or frequency[0] <= 0:
        raise BenchError("frequencies must be positive and rising")

    # demand negative feedback
    if loop[0].real <= 0:
        raise BenchError(f"loop gain at {frequency[0]:g} Hz is {loop[0]:.3g}, not positive")
    magnitude = numpy.abs(loop)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))

    # interpolate the first fall through unity on log scales
    above = magnitude > 1
    falls = numpy.nonzero(above[:-1] & ~above[1:])[0]
    if not above[0] or not len(falls):
        raise BenchError("loop gain never falls through unity")
    index = falls[0]
    log_frequency = numpy.log10(frequency[index:index + 2])
    log_magnitude = numpy.log10(magnitude[index:index + 2])
    fraction = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    unity = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    phase_at_unity = phase[index] + fraction * (phase[index + 1] - phase[index])

    return {"loop_gain_dc": float(magnitude[0]),
            "unity_gain_hz": float(unity),
            "phase_at_unity": float(phase_at_unity),
            "phase_margin_deg": float(180 + phase_at_unity)}


def same_sweep(first, second):
    if len(first) != len(second) or not numpy.allclose(first, second, rtol=1e-9):
        raise BenchError("the two injections were swept over different frequencies")


def read_loop(folder):
    """Loop gain against frequency from the two injection records of a run."""
    try:
        voltage = waves.read_table(os.path.join(folder, "voltage.txt"),
                                   ["frequency", "probe_re", "probe_im", "gate_re", "gate_im"])
        current = waves.read_table(os.path.join(folder, "current.txt"),
                                   ["frequency", "switch_re", "switch_im"])
    except waves.MeasureError as error:
        raise BenchError(str(error)) from error
    frequency = voltage["frequency"]
    same_sweep(frequency, current["frequency"])

    probe = voltage["probe_re"] + 1j * voltage["probe_im"]
    gate = voltage["gate_re"] + 1j * voltage["gate_im"]
    switch_current = current["switch_re"] + 1j * current["switch_im"]
    if numpy.any(gate == 0):
        raise BenchError("gcol has no AC voltage under voltage injection")
    return frequency, loop_gain(probe, gate, switch_current)


def closed_loop_gain(gate_gate, out_gate, gate_out, out_out):
    """Loop gain from the transimpedances between gcol and out with the loop closed.

    gate_gate and out_gate are the gcol and out voltages per unit current into
    gcol, gate_out and out_out the same per unit current into out. The
    reciprocal part of the coupling between the two nodes (the az switch and
    any capacitance across it) is the return path, and the rest is the preamp's
    transconductance. The result is the return ratio of that transconductance,
    so a reciprocal network gives zero.
    """
    gate_gate, out_gate, gate_out, out_out = (numpy.asarray(value, dtype=complex) for value in
                                              (gate_gate, out_gate, gate_out, out_out))
    determinant = gate_gate * out_out - gate_out * out_gate
    reciprocal = gate_gate * out_out - gate_out ** 2
    if numpy.any(reciprocal == 0) or numpy.any(determinant == 0):
        raise BenchError("the transimpedances between gcol and out are singular")

    # demand an inverting preamp at the lowest frequency
    # Records read in the wrong order give a loop of the opposite direction,
    # which can still show a positive gain and a margin.
    transconductance = (gate_out.flat[0] - out_gate.flat[0]) / determinant.flat[0]
    if transconductance.real <= 0:
        raise BenchError(f"transconductance from gcol to out is {transconductance:.3g} S, "
                         f"not an inverting preamp; the injections may be swapped")
    return gate_out * (gate_out - out_gate) / reciprocal


def read_closed_loop(folder):
    """Loop gain against frequency from the two closed-loop injection records of a run."""
    names = ["frequency", "gcol_re", "gcol_im", "out_re", "out_im"]
    try:
        gate = waves.read_table(os.path.join(folder, "gcol_injection.txt"), names)
        out = waves.read_table(os.path.join(folder, "out_injection.txt"), names)
    except waves.MeasureError as error:
        raise BenchError(str(error)) from error
    frequency = gate["frequency"]
    same_sweep(frequency, out["frequency"])

    def response(table, node):
        return table[f"{node}_re"] + 1j * table[f"{node}_im"]

    return frequency, closed_loop_gain(response(gate, "gcol"), response(gate, "out"),
                                       response(out, "gcol"), response(out, "out"))


def closed_loop_poles(frequency, loop, start, passes=FIT_PASSES):
    """Natural frequency and damping of the closed loop's dominant pair of poles.

    For a loop of two poles, 1 + 1/T is the closed loop's characteristic
    polynomial over the loop gain's numerator, a quadratic in s. The quadratic is
    fitted over an octave on each side of the natural frequency, which is sought
    from start.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    loop = numpy.asarray(loop, dtype=complex)
    if not numpy.all(numpy.isfinite(loop)) or numpy.any(loop == 0):
        raise BenchError("loop gain is not finite or has zeros")
    natural = start
    for _ in range(passes):
        previous = natural

        # fit the quadratic within the band, weighted by its value
        keep = (frequency >= natural / 2) & (frequency <= natural * 2)
        if natural / 2 < frequency[0] or natural * 2 > frequency[-1] or keep.sum() < FIT_POINTS:
            raise BenchError(f"the sweep does not cover an octave either side of {natural:.4g} Hz")
        s = 1j * frequency[keep] / natural
        characteristic = 1 + 1 / loop[keep]
        terms = numpy.stack([numpy.ones_like(s), s, s * s], axis=1) / characteristic[:, None]
        matrix = numpy.concatenate([terms.real, terms.imag])
        target = numpy.concatenate([numpy.ones(len(s)), numpy.zeros(len(s))])
        constant, linear, square = numpy.linalg.lstsq(matrix, target, rcond=None)[0]

        # read the pair
        if constant <= 0 or square <= 0 or linear <= 0:
            raise BenchError(f"closed-loop fit near {natural:.4g} Hz has no stable pair of poles "
                             f"({constant:.3g}, {linear:.3g}, {square:.3g})")
        natural = natural * math.sqrt(constant / square)
        damping = linear / (2 * math.sqrt(constant * square))

    if abs(natural / previous - 1) > FIT_SETTLED:
        raise BenchError(f"closed-loop fit still moved from {previous:.4g} to {natural:.4g} Hz "
                         f"in its last pass")
    return float(natural), float(damping)


def two_pole_margin(damping):
    """Phase margin of an integrator and one pole whose closed loop has this damping."""
    if not damping > 0:
        raise BenchError(f"damping {damping:.3g} is not positive")
    crossing = 1 / math.sqrt(math.sqrt(1 + 4 * damping ** 4) + 2 * damping ** 2)
    return math.degrees(math.atan2(2 * damping, crossing))


def deck_tokens(header, netlist, opened):
    return {"HEADER": header, "NETLIST": netlist, "OPENED": opened, "OPENED_NAME": OPENED,
            "POINTS": POINTS, "START": f"{START:g}", "STOP": f"{STOP:g}"}


def run(folder, header, netlist):
    write_spiceinit(folder)
    text = check_cells(netlist, BENCH_CELLS)

    # open the loop in a copy
    copy, switch, ports = open_loop(text)
    if ports != PORTS:
        raise BenchError(f"{CELL} has ports {' '.join(ports)}, the bench wires {' '.join(PORTS)}")
    opened = os.path.join(folder, f"{OPENED}.spice")
    with open(opened, "w") as handle:
        handle.write(copy)
    print(f"opened {CELL} at {switch}, written to {opened}", file=sys.stderr)

    # simulate both comparators
    # The ports are the bench's, so gcol and out, which the switch joins, are
    # internal nodes of the cell and take the closed-loop injections.
    for record in RECORDS:
        if os.path.exists(os.path.join(folder, record)):
            os.remove(os.path.join(folder, record))
    operating = simulate(folder, "stability", "stability.sp", deck_tokens(header, netlist, opened),
                         ["supply_current", "hold_error", "opened_hold_error"])
    if operating["supply_current"] <= 0:
        raise BenchError(f"comparator supply current {operating['supply_current']:g} A is not positive")
    for name in ("hold_error", "opened_hold_error"):
        if abs(operating[name]) > HOLD_TOLERANCE:
            raise BenchError(f"held tail bias is {operating[name] * 1e3:.3g} mV off vbp ({name})")

    # read the margin from the closed loop
    frequency, loop = read_closed_loop(folder)
    figures = margins(frequency, loop)
    natural, damping = closed_loop_poles(frequency, loop, figures["unity_gain_hz"])
    figures["natural_frequency_hz"] = natural
    figures["damping"] = damping
    figures["two_pole_margin_deg"] = two_pole_margin(damping)

    # cross-check with Tian's probe
    tian = margins(*read_loop(folder))
    figures["tian_unity_gain_hz"] = tian["unity_gain_hz"]
    figures["tian_phase_margin_deg"] = tian["phase_margin_deg"]

    # add the bias
    figures["tail_current_ua"] = operating["supply_current"] * 1e6
    figures["hold_error_mv"] = operating["hold_error"] * 1e3
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"bench failed: {error.args[0]} is unset", file=sys.stderr)
        return 1
    try:
        waves.report(run(folder, header, netlist))
    except (BenchError, waves.MeasureError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
