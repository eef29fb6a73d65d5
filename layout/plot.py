"""Write a small PNG of each drawn core."""

import argparse
import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYERS SHOWN, BOTTOM UP
STYLE = [
    ((64, 20), "#c8e6c9"), ((65, 20), "#66bb6a"), ((65, 44), "#2e7d32"), ((66, 20), "#e53935"),
    ((66, 13), "#ff8a80"), ((67, 20), "#8e24aa"), ((68, 20), "#1e88e5"), ((69, 20), "#fb8c00"),
    ((70, 20), "#6d4c41"), ((89, 44), "#9e9e9e"), ((71, 20), "#26c6da"),
]


def plot(gds, png):
    cell = gdstk.read_gds(gds).top_level()[0]
    figure, axes = plt.subplots(figsize=(5, 5), dpi=110)
    by_layer = {}
    for polygon in cell.polygons:
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    for key, colour in STYLE:
        if key in by_layer:
            axes.add_collection(PolyCollection(by_layer[key], facecolors=colour, edgecolors="none", alpha=0.55))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    for gds in args.gds:
        plot(gds, pathlib.Path(args.out) / f"layout_{pathlib.Path(gds).stem}.png")


if __name__ == "__main__":
    main()
