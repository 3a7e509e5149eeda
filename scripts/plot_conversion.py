"""Datasheet plot of a whole-circuit conversion"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

from meas.waves import read_table

RUN = "build/signoff/dryreset/spec/conversion/tt/conversion.txt"


def main(source=RUN, target="doc/conversion_tt.png", run="the last sign-off run"):
    print(f"reading {source}")
    table = read_table(source, ["ramp", "col", "q", "az", "pd"])
    time = table["time"] * 1e6

    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=100,
                                            gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, table["col"], label="column line")
    top.plot(time, table["ramp"], label="ramp source")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    top.set_title(f"Two rows at tt, 1.8 V, 27 C, comparator from its extracted layout ({run})", fontsize=9)

    # logic levels, stacked
    bottom.plot(time, table["pd"] / table["pd"].max() * 0.8 + 2, label="pd")
    bottom.plot(time, table["az"] / max(table["az"].max(), 1e-9) * 0.8 + 1, label="az")
    bottom.plot(time, table["q"] / max(table["q"].max(), 1e-9) * 0.8, label="q")
    bottom.set_yticks([0.4, 1.4, 2.4], ["q", "az", "pd"])
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])
