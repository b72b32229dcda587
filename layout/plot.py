# ----------------------------------------------------------------------------
# plot.py -- picture of the matched array from its GDS
# ----------------------------------------------------------------------------

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# ============================================================================
# Layers drawn
# ============================================================================
# Cuts are left out: thousands of small squares add nothing at this scale.

LAYERS = [
    ((5, 0),   "GatPoly (rppd)",       "#c8a2c8", 1.0),
    ((8, 0),   "Metal1",               "#3a6fd8", 0.8),
    ((10, 0),  "Metal2",               "#d84a3a", 0.6),
    ((30, 0),  "Metal3",               "#2f9e44", 0.45),
    ((50, 0),  "Metal4",               "#1098ad", 0.45),
    ((67, 0),  "Metal5 (MIM bottom)",  "#8c8c8c", 0.5),
    ((126, 0), "TopMetal1 (MIM top)",  "#f2b134", 0.5),
    ((1, 0),   "Activ (substrate tie)", "#5c3b1e", 1.0),
]


def main():
    parser = argparse.ArgumentParser(description="Draw the matched array as a PNG.")
    parser.add_argument("gds")
    parser.add_argument("--out", default="doc/array_layout.png")
    parser.add_argument("--cell", default="array")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cell = next(cell for cell in library.cells if cell.name == args.cell)
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(6.0, 7.2), dpi=110)
    handles = []
    for layer, name, colour, alpha in LAYERS:
        if layer not in shapes:
            continue
        axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 5, x1 + 5)
    axes.set_ylim(y0 - 5, y1 + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=3, fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
