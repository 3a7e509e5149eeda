"""Waveform reading and edge finding"""

import math
import os
import sys

import numpy


class MeasureError(Exception):
    pass


def read_table(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    header = lines[0]
    if any(_is_number(word) for word in header):
        raise MeasureError(f"{path}: no header of vector names (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated vector names (set wr_singlescale)")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header) or not all(_is_number(word) for word in words):
            raise MeasureError(f"{path}:{number}: unparsed line")
        rows.append([float(word) for word in words])
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")

    table = {_plain(name): data[:, index] for index, name in enumerate(header)}
    table["time"] = data[:, 0]
    for name in names or []:
        if _plain(name) not in table:
            raise MeasureError(f"{path}: vector {name} is missing")
    return table


def _plain(name):
    """Vector name without its v( ) wrapper, in lower case."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), interpolated."""
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction}")
    above = (numpy.asarray(value) - level) * direction > 0
    found = numpy.nonzero(~above[:-1] & above[1:])[0]
    times = []
    for index in found:
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1)
    return numpy.array(times)


def first_crossing(time, value, level, direction, after=-math.inf, before=math.inf):
    """The first crossing in (after, before]; a missing one is an error."""
    times = crossings(time, value, level, direction)
    times = times[(times > after) & (times <= before)]
    if not len(times):
        raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:g}"
                           f" between {after:g} and {before:g} s")
    return float(times[0])


def value_at(time, value, when):
    """Value interpolated at a time inside the record."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:g} s is outside the record")
    return float(numpy.interp(when, time, value))


def midpoint(value, least_swing=0.5):
    """Half-way level of a logic signal; one that barely moves is an error."""
    swing = float(numpy.max(value) - numpy.min(value))
    if swing < least_swing:
        raise MeasureError(f"signal swings only {swing:.3g} V")
    return float(numpy.min(value)) + swing / 2


def settle_time(time, value, final, tolerance, after=-math.inf):
    """Last entry into final +- tolerance after a time; never settled is an error."""
    keep = time >= after
    time, value = time[keep], value[keep]
    outside = numpy.abs(numpy.asarray(value) - final) > tolerance
    if not len(time) or outside[-1]:
        raise MeasureError(f"never settles within {tolerance:g} of {final:g}")
    if not outside.any():
        return float(time[0])
    last = numpy.nonzero(outside)[0][-1]
    return float(time[last + 1])


# ngspice falls back to a transient from a guessed state when the operating
# point fails, and says so only in these lines of its log.
FAILED_OPERATING_POINT = ["Transient op started", "The operating point could not be simulated successfully"]


def check_operating_point(path):
    """Fail a run that did not start from a solved operating point."""
    try:
        with open(path, errors="replace") as handle:
            log = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if "Initial Transient Solution" not in log:
        raise MeasureError(f"{path}: no initial transient solution")
    for line in FAILED_OPERATING_POINT:
        if line in log:
            raise MeasureError(f"{path}: the operating point was not solved ({line})")


def report(figures):
    """Print figures as name = number, the form the sign-off reads.

    figures is a dict, or a list of (name, number) pairs where a name repeats
    once for each edge or row that it judges.
    """
    pairs = figures.items() if isinstance(figures, dict) else figures
    for name, number in pairs:
        if not math.isfinite(number):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {number:.6g}")


def main(measure):
    """Run a measurement on a run folder (argument, or SIGNOFF_DIR), failing with a message."""
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no run folder given and SIGNOFF_DIR is unset")
        report(measure(folder))
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
