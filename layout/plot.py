"""Comparator core layout plot"""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch, Polygon  # noqa: E402

# drawing layers, from the substrate up
STYLE = [
    ("nwell", (64, 20), "#e8e0a0", 0.5),
    ("diff", (65, 20), "#3a9a3a", 0.7),
    ("tap", (65, 44), "#1f5f1f", 0.7),
    ("poly", (66, 20), "#c83030", 0.7),
    ("li1", (67, 20), "#8080e0", 0.35),
    ("met1", (68, 20), "#3050c0", 0.35),
    ("met2", (69, 20), "#c040c0", 0.35),
    ("met3", (70, 20), "#30b0b0", 0.25),
    ("capm", (89, 44), "#606060", 0.35),
    ("met4", (71, 20), "#d08030", 0.25),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()

    # read the flat cell
    library = gdstk.read_gds(args.gds)
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"{args.gds}: expected one top cell, found {len(tops)}")
    cell = tops[0]
    print(f"plotting {cell.name} from {args.gds}")

    # draw each layer in order
    figure, axes = plt.subplots(figsize=(7, 10), dpi=110)
    for _, key, colour, alpha in STYLE:
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == key:
                axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour,
                                       edgecolor=colour, alpha=alpha, linewidth=0.2))
    for label in cell.labels:
        if label.texttype == 16:
            axes.text(label.origin[0], label.origin[1], label.text, fontsize=6, weight="bold")
        else:
            axes.text(label.origin[0], label.origin[1], label.text, fontsize=5, style="italic")

    # frame, legend and size
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} by {y1 - y0:.1f} um")
    axes.legend(handles=[Patch(facecolor=c, alpha=a, label=n) for n, _, c, a in STYLE],
                loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7)
    figure.savefig(args.png, bbox_inches="tight")
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
