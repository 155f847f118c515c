"""A small picture of a GDS: every drawn layer of the top cell, flattened.

    python3 layout/plot.py build/gds/tia_out.gds doc/tia_out_layout.png
"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer: (name, colour, opacity), drawn in this order
LAYERS = [
    ((31, 0), "NWell", "#c8b400", 0.15), ((1, 0), "Activ", "#00a000", 0.5),
    ((128, 0), "PolyRes", "#a05000", 0.5), ((5, 0), "GatPoly", "#d00000", 0.6),
    ((8, 0), "Metal1", "#3060ff", 0.35), ((10, 0), "Metal2", "#c000c0", 0.3),
    ((30, 0), "Metal3", "#00a0a0", 0.3), ((50, 0), "Metal4", "#806000", 0.25),
    ((36, 0), "MIM", "#ff8000", 0.35), ((126, 0), "TopMetal1", "#808080", 0.2),
]


def main():
    source, target = sys.argv[1:3]
    cell = gdstk.read_gds(source).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    # the plot area about 4.8 in wide, its height to the drawing's aspect, room for the legend
    figure, axes = plt.subplots(figsize=(6.6, 1.2 + 4.8 * (y1 - y0) / (x1 - x0)), dpi=110)
    for (layer, datatype), name, colour, alpha in LAYERS:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if polygons:
            axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                               edgecolors="none", alpha=alpha, label=name))
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
