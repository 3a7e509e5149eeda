"""Auto-zero loop stability bench"""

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
    if len(current["frequency"]) != len(frequency) or \
            not numpy.allclose(current["frequency"], frequency, rtol=1e-9):
        raise BenchError("the two injections were swept over different frequencies")

    probe = voltage["probe_re"] + 1j * voltage["probe_im"]
    gate = voltage["gate_re"] + 1j * voltage["gate_im"]
    switch_current = current["switch_re"] + 1j * current["switch_im"]
    if numpy.any(gate == 0):
        raise BenchError("gcol has no AC voltage under voltage injection")
    return frequency, loop_gain(probe, gate, switch_current)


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

    # simulate and combine both injections
    for record in ("voltage.txt", "current.txt"):
        if os.path.exists(os.path.join(folder, record)):
            os.remove(os.path.join(folder, record))
    tokens = {"HEADER": header, "NETLIST": netlist, "OPENED": opened, "OPENED_NAME": OPENED,
              "POINTS": POINTS, "START": f"{START:g}", "STOP": f"{STOP:g}"}
    operating = simulate(folder, "stability", "stability.sp", tokens,
                         ["supply_current", "hold_error"])
    if operating["supply_current"] <= 0:
        raise BenchError(f"comparator supply current {operating['supply_current']:g} A is not positive")
    if abs(operating["hold_error"]) > HOLD_TOLERANCE:
        raise BenchError(f"held tail bias is {operating['hold_error'] * 1e3:.3g} mV off vbp")
    frequency, loop = read_loop(folder)
    figures = margins(frequency, loop)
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
