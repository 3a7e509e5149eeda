"""ngspice runs for command benches"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


class BenchError(Exception):
    pass


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)


def check_cells(path, cells):
    """Netlist text in lower case, provided that it defines every cell that a bench needs."""
    with open(path) as handle:
        text = handle.read().lower()
    missing = [cell for cell in cells if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M)]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}; the bench needs cell = {list(cells)}")
    return text


def parse_figures(text, names):
    """Named values from an ngspice log, as printed by print or meas; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))

    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice output lacks {', '.join(missing)}")

    values = {name: found[name] for name in names}
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return values


def fill(template, tokens):
    """Deck text from a template in benches/, with every @TOKEN@ replaced."""
    with open(os.path.join(ROOT, "benches", template)) as handle:
        text = handle.read()
    for token, value in tokens.items():
        text = text.replace(f"@{token}@", str(value))

    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: tokens left unfilled: {', '.join(sorted(set(left)))}")
    return text


def simulate(folder, name, template, tokens, names):
    """Write a deck from a template into the run folder, run ngspice on it and read its figures."""
    return run_deck(folder, name, fill(template, tokens), names)


def run_deck(folder, name, text, names):
    """Write a deck's text into the run folder, run ngspice on it and read its figures."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)

    # run ngspice and keep its log
    print(f"running {name}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)

    # check the run
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"{name}: {errors[0]}")
    return parse_figures(result.stdout, names)
