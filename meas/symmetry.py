"""Capacitive symmetry of the comparator core"""

import os
import re
import sys

from meas import waves
from meas.spice import BenchError

CELL = "comparator"
PAIRS = [("gcol", "gramp"), ("out", "ref")]
PLATES = {"ccol": ("gcol", "col"), "cramp": ("gramp", "ramp")}

MIM = "sky130_fd_pr__cap_mim_m3_1"
COEFFICIENTS = os.path.join("sky130A", "libs.tech", "ngspice", "r+c", "res_typical__cap_typical__lin.spice")
SMALLEST_SIDE_UM = 1.0

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa]?)[a-z]*")
NODE_COUNTS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "q": 3}


def number(word):
    """Value of a SPICE number with its scale letter; anything else is an error."""
    match = NUMBER.fullmatch(word.lower())
    if not match:
        raise BenchError(f"'{word}' is not a number")
    return float(match.group(1)) * SCALES[match.group(2)]


def logical_lines(text):
    """Lower-case card lines with continuations joined, comments dropped and spaces around = removed."""
    lines = []
    for place, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"line {place}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((place, line))
    return [(place, re.sub(r"\s*=\s*", "=", line)) for place, line in lines]


def read_netlist(text):
    """Subcircuits of a netlist as {name: (ports, elements)}, each element (name, nodes, model, values, line)."""
    cells = {}
    open_cells = []
    for place, line in logical_lines(text):
        words = line.split()
        first = words[0]

        # open and close subcircuits
        if first == ".subckt":
            if len(words) < 2:
                raise BenchError(f"line {place}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            name = words[1]
            if name in cells or name in [cell for cell, _ in open_cells]:
                raise BenchError(f"line {place}: subcircuit {name} is defined twice")
            open_cells.append((name, (ports, [])))
            continue
        if first == ".ends":
            if not open_cells:
                raise BenchError(f"line {place}: .ends outside a subcircuit")
            name, body = open_cells.pop()
            cells[name] = body
            continue
        if first.startswith(".") or not open_cells:
            continue

        # add an element to the open subcircuit
        open_cells[-1][1][1].append(element(place, words))

    if open_cells:
        raise BenchError(f"subcircuit {open_cells[-1][0]} has no .ends")
    return cells


def element(place, words):
    """One element line as (name, nodes, model, values, line)."""
    values = {}
    plain = []
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key] = value
        elif word != "params:":
            plain.append(word)
    if not plain:
        raise BenchError(f"line {place}: unparsed line '{' '.join(words)}'")

    kind = plain[0][0]
    line = " ".join(words)
    if kind == "x":
        if len(plain) < 3:
            raise BenchError(f"line {place}: unparsed instance '{line}'")
        return plain[0], plain[1:-1], plain[-1], values, line
    if kind not in NODE_COUNTS or len(plain) < 1 + NODE_COUNTS[kind]:
        raise BenchError(f"line {place}: unparsed element '{line}'")
    count = NODE_COUNTS[kind]
    return plain[0], plain[1:1 + count], " ".join(plain[1 + count:]), values, line


def flatten(cells, top, prefix="", nets=None, multiplier=1.0):
    """Leaf elements of a cell as (name, nodes, model, values, line, multiplier), on the top cell's net names."""
    if top not in cells:
        raise BenchError(f"the netlist has no subcircuit {top}")
    ports, elements = cells[top]
    nets = nets or {port: port for port in ports}
    leaves = []
    for name, nodes, model, values, line in elements:
        mapped = [nets.get(node) or ("0" if node in ("0", "gnd") else prefix + node) for node in nodes]
        times = multiplier * number(values.get("m", "1"))
        if name[0] == "x" and model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(mapped):
                raise BenchError(f"'{line}' gives {len(mapped)} nodes to {model}, which has {len(inner_ports)} ports")
            leaves += flatten(cells, model, f"{prefix}{name}.", dict(zip(inner_ports, mapped)), times)
        else:
            leaves.append((name, mapped, model, values, line, times))
    return leaves


def mim_coefficients(path):
    """The kit's MIM capacitance per um2 of area and per um of perimeter, in farads."""
    try:
        with open(path) as handle:
            text = handle.read().lower()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from error

    found = []
    for name in ("camimc", "cpmimc"):
        values = re.findall(rf"^\+?\s*{name}\s*=\s*(\S+)", text, re.M)
        if len(values) != 1:
            raise BenchError(f"{path}: {len(values)} values of {name}, expected one")
        found.append(number(values[0]))
    if not all(0 < value < 1e-12 for value in found):
        raise BenchError(f"{path}: camimc and cpmimc of {found[0]:g} and {found[1]:g} are not in F/um2 and F/um")
    return tuple(found)


def capacitances(text, coefficients, cell=CELL):
    """Wiring totals on the paired nets and the input MIMs of a cell, in fF."""
    cells = read_netlist(text)
    leaves = flatten(cells, cell)
    area, perimeter = coefficients

    # check that every net is there
    nets = set(cells[cell][0]) | {node for _, nodes, *_ in leaves for node in nodes}
    wanted = [net for pair in PAIRS for net in pair] + [net for plates in PLATES.values() for net in plates]
    missing = [net for net in wanted if net not in nets]
    if missing:
        raise BenchError(f"{cell} has no net {', '.join(missing)}")

    # sum the capacitors on each net
    totals = {net: 0.0 for pair in PAIRS for net in pair}
    capacitors = 0
    for name, nodes, model, values, line, times in leaves:
        if name[0] != "c":
            continue
        if model and "c" not in values:
            farads = number(model)
        elif "c" in values and not model:
            farads = number(values["c"])
        else:
            raise BenchError(f"unparsed capacitor '{line}'")
        if farads < 0:
            raise BenchError(f"negative capacitor '{line}'")
        capacitors += 1
        if nodes[0] == nodes[1]:
            continue
        for node in nodes:
            if node in totals:
                totals[node] += farads * times * 1e15

    # size the MIMs on the input gates
    mims = {name: 0.0 for name in PLATES}
    count = 0
    gates = {top: name for name, (top, _) in PLATES.items()}
    for _, nodes, model, values, line, times in leaves:
        if model != MIM:
            continue
        count += 1
        touched = [node for node in nodes[:2] if node in gates]
        if not touched:
            continue
        name = gates[touched[0]]
        if nodes[:2] != list(PLATES[name]):
            raise BenchError(f"'{line}' touches {touched[0]} but is not a MIM with its top plate on "
                             f"{PLATES[name][0]} and its bottom plate on {PLATES[name][1]}")
        if "w" not in values or "l" not in values:
            raise BenchError(f"'{line}' lacks w or l")
        width, length = number(values["w"]), number(values["l"])
        if min(width, length) < SMALLEST_SIDE_UM:
            raise BenchError(f"'{line}' has a side under {SMALLEST_SIDE_UM} um; the kit reads w and l in um")
        mims[name] += times * (area * width * length + perimeter * 2 * (width + length)) * 1e15

    empty = [name for name, value in mims.items() if value == 0]
    if empty:
        raise BenchError(f"{cell} has no MIM for {', '.join(empty)} ({', '.join('-'.join(PLATES[n]) for n in empty)})")
    print(f"{capacitors} capacitors and {count} MIMs in {cell}")
    return totals, mims


def mismatch_pct(first, second):
    """Difference of two totals against their mean, in percent; two zeros have none."""
    if first + second <= 0:
        raise BenchError("both nets carry no capacitance, so their mismatch is undefined")
    return 100 * (first - second) / ((first + second) / 2)


def figures(totals, mims):
    result = {f"{net}_wiring_ff": totals[net] for pair in PAIRS for net in pair}
    for first, second in PAIRS:
        result[f"{first}_{second}_mismatch_pct"] = mismatch_pct(totals[first], totals[second])
    result["ccol_ff"] = mims["ccol"]
    result["cramp_ff"] = mims["cramp"]
    result["ccol_cramp_ratio"] = mims["ccol"] / mims["cramp"]
    return result


def measure(netlist, pdk_root):
    if not netlist:
        raise BenchError("no netlist given and SIGNOFF_NETLIST is unset")
    if not pdk_root:
        raise BenchError("PDK_ROOT is unset")
    coefficients = mim_coefficients(os.path.join(pdk_root, COEFFICIENTS))
    print(f"MIM coefficients {coefficients[0] * 1e15:g} fF/um2 and {coefficients[1] * 1e15:g} fF/um")

    print(f"reading {netlist}")
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"{netlist}: {error.strerror}") from error
    return figures(*capacitances(text, coefficients))


def main():
    netlist = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    try:
        waves.report(measure(netlist, os.environ.get("PDK_ROOT")))
    except (BenchError, waves.MeasureError) as error:
        print(f"symmetry failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
