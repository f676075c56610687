# ==========================================================================================
# plot_layout.py    PNG of a drawn layout's main layers
# ==========================================================================================
"""Usage: python3 scripts/plot_layout.py LAYOUT.gds OUT.png [--top CELL]"""

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

# ---- layers drawn, bottom first: (layer, datatype), name, colour, opacity ----------------
LAYERS = [
    ((31, 0), "NWell", "#c8c8ff", 0.35),
    ((14, 0), "pSD", "#ffe0a0", 0.35),
    ((1, 0), "Activ", "#2e9e3e", 0.75),
    ((5, 0), "GatPoly", "#d02020", 0.80),
    ((8, 0), "Metal1", "#3060ff", 0.35),
    ((10, 0), "Metal2", "#b040c0", 0.35),
    ((30, 0), "Metal3", "#e08000", 0.45),
    ((50, 0), "Metal4", "#008080", 0.55),
]


def main():
    parser = argparse.ArgumentParser(description="PNG of a drawn layout")
    parser.add_argument("layout")
    parser.add_argument("png")
    parser.add_argument("--top")
    args = parser.parse_args()
    library = gdstk.read_gds(args.layout)
    cells = [c for c in library.cells if c.name == args.top] if args.top else library.top_level()
    if len(cells) != 1:
        print(f"plot_layout: cannot choose one top cell in {args.layout}")
        return 2
    cell = cells[0].copy(cells[0].name + "_flat").flatten()
    (x0, y0), (x1, y1) = cell.bounding_box()
    if x1 - x0 >= y1 - y0:
        figure, axes = plt.subplots(figsize=(14, 14 * (y1 - y0) / (x1 - x0) + 1.0), dpi=110)
    else:
        figure, axes = plt.subplots(figsize=(10 * (x1 - x0) / (y1 - y0) + 2.5, 10), dpi=110)
    for layer, name, colour, alpha in LAYERS:
        shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
        for shape in shapes:
            axes.add_patch(Polygon(shape.points, closed=True, facecolor=colour, edgecolor="none",
                                   alpha=alpha))
        axes.plot([], [], color=colour, linewidth=6, alpha=alpha, label=name)
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cells[0].name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    # a wide layout takes its legend below, a tall one beside
    if x1 - x0 >= y1 - y0:
        axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.35), ncol=len(LAYERS), frameon=False)
    else:
        axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False)
    figure.tight_layout()
    command = "python3 scripts/plot_layout.py " + " ".join(sys.argv[1:])
    figure.savefig(args.png, metadata={"Software": command})
    return 0


if __name__ == "__main__":
    sys.exit(main())
