"""CDS histograms from the model"""

import argparse
import csv
import math
import os
import sys

import numpy

from meas.spice import BenchError, parse_figures
from model.reset_noise import cds_codes

CORNERS = ("tt", "ss", "ff")
SEEDS = {"tt": 1, "ss": 2, "ff": 3}
COUNT = 1_000_000

SIGNAL = 0.1
RAMP_SLOPE = 1e5
CLOCK = 100e6
STEP = RAMP_SLOPE / CLOCK

NOISE_TEMPERATURE = 105
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_COMMAND = "signoff sim signoff/dryreset.toml model --corner tt,ss,ff"

# row, unit and scale to volts or seconds of each comparator figure
COMPARATOR_ROWS = {"noise": ("uV", 1e-6), "offset": ("mV", 1e-3), "delay": ("ns", 1e-9)}

# the place of a row with samples, as in "ff, 3sigma of 30 samples"
STATISTIC = "3sigma"


class HistogramError(Exception):
    pass


def read_values(path):
    """Rows of a sign-off values.csv, keyed by row and where, each a list of entries."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise HistogramError(f"cannot read the sign-off values: {error}") from error
    if not lines or [name.strip() for name in lines[0]] != VALUES_COLUMNS:
        raise HistogramError(f"{path}: header is not {','.join(VALUES_COLUMNS)}")

    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_COLUMNS):
            raise HistogramError(f"{path}, line {number}: {len(fields)} fields, not {len(VALUES_COLUMNS)}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        rows.setdefault((row, where), []).append({"value": value, "unit": unit, "netlist": netlist})
    return rows


def number(path, row, where, entry, unit):
    """One entry of values.csv as a finite number in its expected unit."""
    if entry["unit"] != unit:
        raise HistogramError(f"{path}: {row} at {where} is in {entry['unit']!r}, not {unit}")
    try:
        value = float(entry["value"])
    except ValueError:
        raise HistogramError(f"{path}: {row} at {where} reads {entry['value']!r}, not a number") from None
    if not math.isfinite(value):
        raise HistogramError(f"{path}: {row} at {where} is not finite")
    return value


def figure(rows, path, row, where, unit):
    """The value of a row at one place, or the bound of larger size of a 3 sigma row."""
    places = [key[1] for key in rows if key[0] == row and (key[1] == where or key[1].startswith(f"{where},"))]
    if len(places) != 1:
        raise HistogramError(f"{path} has {'no' if not places else 'more than one'} {row} row at {where}")
    # A row with samples gives two lines at one place, the mean less and plus three
    # sigma, and every other row one.
    entries = rows[(row, places[0])]
    expected = 2 if STATISTIC in places[0] else 1
    if len(entries) != expected:
        raise HistogramError(f"{path}: {row} at {places[0]} appears {len(entries)} times, not {expected}")
    values = [number(path, row, places[0], entry, unit) for entry in entries]
    return max(values, key=abs), places[0], entries[0]["netlist"]


def comparator_figures(rows, path, corner):
    """Noise, offset and delay of the comparator at one corner, in volts and seconds."""
    places = {"noise": f"{corner} temp={NOISE_TEMPERATURE}", "offset": corner, "delay": corner}
    figures = {}
    sources = {}
    for row, (unit, scale) in COMPARATOR_ROWS.items():
        value, where, netlist = figure(rows, path, row, places[row], unit)
        figures[row] = value * scale
        sources[row] = (where, netlist)
    if figures["noise"] <= 0:
        raise HistogramError(f"{path}: noise at {places['noise']} is not positive")
    if figures["delay"] < 0:
        raise HistogramError(f"{path}: delay at {corner} is negative")
    return figures, sources


def pixel_figures(model_run, corner):
    """Reset noise on the column, and the netlist it came from, from the model run's log."""
    log = os.path.join(model_run, "spec", "model", corner, "command.log")
    try:
        with open(log) as handle:
            text = handle.read()
    except OSError as error:
        raise HistogramError(f"cannot read the model run at {corner}: {error}") from error
    try:
        values = parse_figures(text, ["model_uv", "av"])
    except BenchError as error:
        raise HistogramError(f"{log}: {error}") from None
    if values["model_uv"] <= 0:
        raise HistogramError(f"{log}: model_uv {values['model_uv']:g} is not positive")
    if not 0 < values["av"] < 1:
        raise HistogramError(f"{log}: follower gain {values['av']:g} is outside 0 to 1")

    # netlist of the model run
    path = os.path.join(model_run, "spec", "values.csv")
    netlist = figure(read_values(path), path, "model_reset_noise", corner, "%")[2]
    return {"reset": values["model_uv"] * 1e-6 * values["av"], "model_uv": values["model_uv"],
            "av": values["av"], "netlist": netlist}


def expected_sigma(reset_sigma, comparator_sigma):
    """CDS sigma in steps: two independent levels, each with its own noise and quantization."""
    return math.sqrt(2 * (reset_sigma ** 2 + comparator_sigma ** 2) / STEP ** 2 + 2 / 12)


def convert_corner(pixel, comparator, count=COUNT, seed=1):
    codes = cds_codes(pixel["reset"], comparator["noise"], comparator["offset"], comparator["delay"],
                      signal=SIGNAL, ramp_slope=RAMP_SLOPE, clock=CLOCK, count=count, seed=seed)
    return {"codes": codes,
            "count": count,
            "mean": float(numpy.mean(codes)),
            "sigma": float(numpy.std(codes)),
            "expected": expected_sigma(pixel["reset"], comparator["noise"])}


def collect(model_run, values_path, count=COUNT):
    """Inputs and results at every corner; any missing or garbled figure stops it."""
    rows = read_values(values_path)
    corners = {}
    for corner in CORNERS:
        comparator, sources = comparator_figures(rows, values_path, corner)
        pixel = pixel_figures(model_run, corner)
        print(f"{corner}: {count} double-sampled conversions", file=sys.stderr)
        result = convert_corner(pixel, comparator, count=count, seed=SEEDS[corner])
        print(f"{corner}: mean {result['mean']:.3f} steps, sigma {result['sigma']:.3f} steps "
              f"against {result['expected']:.3f}", file=sys.stderr)
        corners[corner] = {"pixel": pixel, "comparator": comparator, "sources": sources, **result}
    return corners


def describe_netlists(corners):
    kinds = sorted({corner["pixel"]["netlist"] for corner in corners.values()}
                   | {netlist for corner in corners.values() for _, netlist in corner["sources"].values()})
    return " and ".join(kinds)


def table(corners, model_run, values_path, plot_name):
    """The generated page, as Markdown."""
    lines = ["# CDS histograms",
             "",
             "This page and its plot are generated by `make histograms` (model/histograms.py). "
             f"Every figure on it comes from the model, fed by {describe_netlists(corners)} runs: "
             f"the pixel from the model run `{MODEL_COMMAND}` in `{model_run}`, and the comparator "
             f"from the sign-off values in `{values_path}`.",
             "",
             f"Each corner converts {SIGNAL * 1e3:g} mV of signal {COUNT} times with a fixed seed, at "
             f"{RAMP_SLOPE * 1e-6:g} mV/ns and {CLOCK * 1e-6:g} MHz, so one step is {STEP * 1e3:g} mV. "
             "The expected sigma is that of two independent levels, each with the reset noise, "
             "the comparator noise and the quantization of one code.",
             "",
             "| Corner | Double-sampled conversions | Signal (steps) | Mean (steps) | Sigma (steps) "
             "| Expected sigma (steps) |",
             "|---|---|---|---|---|---|"]
    for name, corner in corners.items():
        lines.append(f"| {name} | {corner['count']} | {SIGNAL / STEP:g} | {corner['mean']:.3f} | "
                     f"{corner['sigma']:.3f} | {corner['expected']:.3f} |")

    # inputs and where they came from
    lines += ["",
              "## Inputs",
              "",
              "| Corner | Reset noise on fd (uV) | Av | Reset noise at the column (uV) "
              "| Comparator noise (uV) | Offset (mV) | Delay (ns) |",
              "|---|---|---|---|---|---|---|"]
    for name, corner in corners.items():
        pixel = corner["pixel"]
        comparator = corner["comparator"]
        lines.append(f"| {name} | {pixel['model_uv']:.1f} | {pixel['av']:.3f} | {pixel['reset'] * 1e6:.1f} | "
                     f"{comparator['noise'] * 1e6:.1f} | {comparator['offset'] * 1e3:.3f} | "
                     f"{comparator['delay'] * 1e9:.2f} |")

    # runs behind each input
    lines += ["",
              "The runs behind each input are given by the where and netlist columns of their values. "
              "The sign-off's netlist column reads schematic for a run in which any cell has no layout; "
              "in the noise, offset and delay runs of a configuration whose comparator has a layout, "
              "the comparator is simulated from its extraction and the other blocks from their schematics.",
              "",
              "| Corner | Model run | `noise` | `offset` | `delay` |",
              "|---|---|---|---|---|"]
    for name, corner in corners.items():
        cells = [f"{where}, {netlist}" for where, netlist in corner["sources"].values()]
        lines.append(f"| {name} | {name}, {corner['pixel']['netlist']} | " + " | ".join(cells) + " |")

    lines += ["",
              "## What the model takes from each figure",
              "",
              "| Figure | In the model |",
              "|---|---|",
              "| Pixel reset noise (`model_uv` times `av`) | One sigma at the column, drawn independently "
              "for the signal and the reset level, because each follows its own reset |",
              f"| Comparator noise (`noise`, {NOISE_TEMPERATURE} C) | One sigma at the column, drawn "
              "independently for each conversion |",
              "| Offset (`offset`, \\|mean\\| + 3 sigma) | A fixed offset of one column, the same in both "
              "conversions, which CDS cancels |",
              "| Delay (`delay`) | A fixed lag from crossing to decision, the same in both conversions, "
              "which CDS cancels |",
              "",
              "## Not modelled",
              "",
              "| Effect | Note |",
              "|---|---|",
              "| Part of the comparator noise common to both conversions | The auto-zero sample is taken "
              "once a row and cancels in CDS, but the noise row does not separate it, so the sigma here "
              "is an upper bound |",
              f"| Temperature of the comparator noise | The noise row is taken at {NOISE_TEMPERATURE} C at "
              "every corner, while the pixel figures are at the corner's own temperature |",
              "| Offset and delay spread within a row | Both are held fixed, so a delay that depends on "
              "overdrive or level is not seen |",
              "| Photon shot noise, dark current, ramp nonlinearity, clock jitter and kickback | Not in "
              "the model |",
              "",
              f"![CDS codes at tt, ss and ff]({plot_name})",
              ""]
    return "\n".join(lines)


def plot(corners, path, model_run, values_path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for name, corner in corners.items():
        codes = corner["codes"].astype(int)
        low, high = int(codes.min()), int(codes.max())
        counts = numpy.bincount(codes - low)
        axes.step(numpy.arange(low, high + 1), counts / corner["count"], where="mid",
                  label=f"{name}: sigma {corner['sigma']:.2f} steps")
    axes.set_xlabel("CDS code (steps)")
    axes.set_ylabel("share of conversions")
    title = f"Model fed by {describe_netlists(corners)} runs, {COUNT} double-sampled conversions a corner"
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure_.text(0.01, 0.01, f"Generated by make histograms from {model_run} and {values_path}",
                 fontsize=6)
    figure_.tight_layout(rect=(0, 0.04, 1, 1))
    figure_.savefig(path)
    pyplot.close(figure_)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="CDS histograms from the model")
    parser.add_argument("--model-run", required=True, help="out folder of the model bench's signoff sim")
    parser.add_argument("--values", required=True, help="values.csv of the last sign-off run")
    parser.add_argument("--table", required=True)
    parser.add_argument("--plot", required=True)
    options = parser.parse_args(arguments)

    try:
        corners = collect(options.model_run, options.values)
    except (HistogramError, ValueError) as error:
        print(f"histograms failed: {error}", file=sys.stderr)
        return 1

    # write the page and its plot
    plot(corners, options.plot, options.model_run, options.values)
    with open(options.table, "w") as handle:
        handle.write(table(corners, options.model_run, options.values, os.path.basename(options.plot)))
    print(f"wrote {options.table} and {options.plot}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
