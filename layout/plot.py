#!/usr/bin/env python3
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

USAGE = "usage: python3 layout/plot.py build/gds/core.gds doc/core_layout.png"

# LAYER, COLOUR, OPACITY, NAME
SHOWN = [
    ((1, 0), "#2e8b57", 0.35, "Activ"),
    ((5, 0), "#b22222", 0.5, "poly (rppd)"),
    ((8, 0), "#1f77b4", 0.45, "Metal1"),
    ((10, 0), "#ff7f0e", 0.45, "Metal2"),
    ((30, 0), "#9467bd", 0.45, "Metal3"),
    ((50, 0), "#17becf", 0.55, "Metal4"),
    ((67, 0), "#8c564b", 0.25, "Metal5"),
    ((36, 0), "#7f7f7f", 0.35, "MIM"),
    ((33, 0), "#000000", 1.0, "emitter"),
]


def main():
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    library = gdstk.read_gds(sys.argv[1])
    top = next(cell for cell in library.top_level() if cell.name == "core").copy("plotted")
    top.flatten()
    figure, axes = plt.subplots(figsize=(5.6, 6.4))
    for (layer, datatype), colour, opacity, name in SHOWN:
        shapes = [polygon.points for polygon in top.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=opacity, label=name))
    for label in top.labels:
        if label.texttype == 2:
            axes.annotate(label.text, label.origin, fontsize=7, ha="center", va="center", weight="bold")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.09), ncol=5, fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=120)


if __name__ == "__main__":
    main()
