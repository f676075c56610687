# ==========================================================================================
# plot_layout.py    PNG of a drawn layout's main layers
# ==========================================================================================
"""Usage: python3 scripts/plot_layout.py OUT.png LAYOUT.gds[:CELL] [LAYOUT.gds[:CELL] ...]

Each layout is drawn in its own panel, side by side and at one scale, its top cell named or the
file's only top cell."""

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


def top_cell(spec):
    """The flattened top cell of 'LAYOUT.gds[:CELL]', or None."""
    path, _, name = spec.partition(":")
    library = gdstk.read_gds(path)
    cells = [c for c in library.cells if c.name == name] if name else library.top_level()
    if len(cells) != 1:
        print(f"plot_layout: cannot choose one top cell in {path}")
        return None
    return cells[0].copy(cells[0].name + "_flat").flatten(), cells[0].name


def main():
    parser = argparse.ArgumentParser(description="PNG of drawn layouts, side by side")
    parser.add_argument("png")
    parser.add_argument("layouts", nargs="+", metavar="LAYOUT.gds[:CELL]")
    args = parser.parse_args()
    tops = [top_cell(spec) for spec in args.layouts]
    if None in tops:
        return 2
    boxes = [cell.bounding_box() for cell, _ in tops]
    widths = [x1 - x0 for (x0, _), (x1, _) in boxes]
    heights = [y1 - y0 for (_, y0), (_, y1) in boxes]
    # one scale for all panels: the tallest fills 10 inches
    scale = 10.0 / max(heights)
    figure, axes = plt.subplots(1, len(tops), figsize=(scale * sum(widths) + 1.2 * len(tops) + 1.6, 11.0),
                                dpi=100, gridspec_kw={"width_ratios": widths}, squeeze=False)
    for axis, (cell, name), ((x0, y0), (x1, y1)) in zip(axes[0], tops, boxes):
        for layer, _, colour, alpha in LAYERS:
            for shape in cell.polygons:
                if (shape.layer, shape.datatype) == layer:
                    axis.add_patch(Polygon(shape.points, closed=True, facecolor=colour, edgecolor="none",
                                           alpha=alpha))
        axis.set_xlim(x0, x1)
        axis.set_ylim(y0, y0 + max(heights))
        axis.set_aspect("equal", anchor="S")
        axis.set_xlabel("x (um)")
        axis.set_title(f"{name}: {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=10)
    axes[0][0].set_ylabel("y (um)")
    for _, name, colour, alpha in LAYERS:
        axes[0][-1].plot([], [], color=colour, linewidth=6, alpha=alpha, label=name)
    axes[0][-1].legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False)
    figure.tight_layout()
    command = "python3 scripts/plot_layout.py " + " ".join(sys.argv[1:])
    figure.savefig(args.png, metadata={"Software": command})
    return 0


if __name__ == "__main__":
    sys.exit(main())
