"""Flow report parsing"""

import math
import re


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def flow_variables(text, names):
    """Return the values that the flow's print-NAME targets printed as 'NAME: value'."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise ReportError("the flow printed no value for " + ", ".join(missing))
    return found


def route_violations(log_text, drc_text):
    """Return the violations of the final detailed route.

    The last count in the route log must agree with the entries of the DRC
    report that the same route wrote.
    """
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("the route log holds no count of violations (DRT-0199)")
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise ReportError("the route log does not reach the end of detailed routing (DRT-0198)")
    logged = int(counts[-1])

    listed = len(re.findall(r"^violation type:", drc_text, re.MULTILINE))
    if listed != logged:
        raise ReportError(f"the route log counts {logged} violations, its DRC report lists {listed}")
    return logged


def corner_slacks(text, corner):
    """Return the worst setup and hold slack, in ns, of one corner's timing output."""
    if not re.search(rf"^corner {re.escape(corner)}\s*$", text, re.MULTILINE):
        raise ReportError(f"the timing output is not that of the {corner} corner")

    slacks = {}
    for side in ("max", "min"):
        values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise ReportError(f"{len(values)} lines 'worst slack {side}' at the {corner} corner")
        try:
            value = float(values[0])
        except ValueError:
            raise ReportError(f"unparsed slack '{values[0]}' ({side}) at the {corner} corner") from None
        if not math.isfinite(value):
            raise ReportError(f"no constrained path ({side}, {values[0]}) at the {corner} corner")
        slacks[side] = value
    return slacks["max"], slacks["min"]


def check_annotation(text, corner):
    """Fail where a driver with a load has no parasitics from the SPEF."""
    counts = {}
    for key, pattern in (("unloaded", r"^unloaded outputs (\d+)\s*$"),
                         ("unannotated", r"^Found (\d+) unannotated drivers\.\s*$"),
                         ("partial", r"^Found (\d+) partially unannotated drivers\.\s*$")):
        values = re.findall(pattern, text, re.MULTILINE)
        if len(values) != 1:
            raise ReportError(f"{len(values)} counts of {key} drivers at the {corner} corner")
        counts[key] = int(values[0])
    if counts["partial"] or counts["unannotated"] > counts["unloaded"]:
        raise ReportError(f"{counts['unannotated']} drivers without and {counts['partial']} partly without "
                          f"parasitics at the {corner} corner, where only {counts['unloaded']} drive no load")


def worst_slacks(outputs):
    """Return the worst setup and hold slack over {corner: timing output}."""
    if not outputs:
        raise ReportError("no corner was timed")
    pairs = [corner_slacks(text, corner) for corner, text in outputs.items()]
    return min(setup for setup, _ in pairs), min(hold for _, hold in pairs)
