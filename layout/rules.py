# ==========================================================================================
# rules.py    Latch-up and wide-metal spacing on a drawn layout
# ==========================================================================================
"""Measures two of the kit's rules on a GDS: LU.b and the wide-metal spacing rules.

Usage: python3 layout/rules.py LAYOUT.gds [--top CELL]

Exit status 0 when both hold, 1 on a violation, 2 when the layout cannot be read or measured.
"""

import argparse
import math
import sys

import gdstk

# ---- layers ------------------------------------------------------------------------------
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# ---- rules (um): name, layer, line wider than, parallel run above, least space -------------
LATCHUP_DISTANCE = 20.0                      # LU.b
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
] + [
    (f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)
] + [
    (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]
EPSILON = 1e-4


class Unreadable(Exception):
    """The layout cannot be measured."""


# ==========================================================================================
# Geometry
# ==========================================================================================
def layer_polygons(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def merged(polygons):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or")


def edges(polygon):
    """Edges of a polygon, each as (x0, y0, x1, y1); every edge must be upright or level."""
    points = polygon.points
    result = []
    for i in range(len(points)):
        x0, y0 = points[i]
        x1, y1 = points[(i + 1) % len(points)]
        if abs(x0 - x1) > EPSILON and abs(y0 - y1) > EPSILON:
            raise Unreadable(f"an edge at ({x0:.3f}, {y0:.3f}) is neither upright nor level")
        if abs(x0 - x1) > EPSILON or abs(y0 - y1) > EPSILON:
            result.append((x0, y0, x1, y1))
    return result


def outward(polygon, edge):
    """Unit normal of an edge, pointing out of the polygon."""
    x0, y0, x1, y1 = edge
    sign = 1.0 if polygon.area() > 0 and _signed_area(polygon) > 0 else -1.0
    dx, dy = x1 - x0, y1 - y0
    length = math.hypot(dx, dy)
    # for a counter-clockwise polygon the outside is on the right of each edge
    return (sign * dy / length, -sign * dx / length)


def _signed_area(polygon):
    points = polygon.points
    total = 0.0
    for i in range(len(points)):
        x0, y0 = points[i]
        x1, y1 = points[(i + 1) % len(points)]
        total += x0 * y1 - x1 * y0
    return total / 2


# ==========================================================================================
# LU.b: every part of N+ active outside the N-well within 20 um of a substrate tie
# ==========================================================================================
def latchup(cell):
    activ = layer_polygons(cell, ACTIV)
    psd = layer_polygons(cell, PSD)
    nwell = layer_polygons(cell, NWELL)
    if not activ:
        raise Unreadable("the layout has no Activ")
    n_active = gdstk.boolean(gdstk.boolean(activ, psd, "not"), nwell, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    if not n_active:
        return []
    if not ties:
        return [f"LU.b: no substrate tie; N+ active at {_where(n_active[0])}"]
    reach = gdstk.offset(ties, LATCHUP_DISTANCE, join="round", tolerance=0.005)
    far = gdstk.boolean(n_active, reach, "not")
    return [f"LU.b: N+ active more than {LATCHUP_DISTANCE} um from a substrate tie at {_where(p)}"
            for p in far if abs(p.area()) > EPSILON]


def _where(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return f"({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f})"


# ==========================================================================================
# Wide-metal spacing: a line wider than W keeps S from other metal over a run above R
# ==========================================================================================
def wide_spacing(cell, rule, metal, width, run, space):
    polygons = merged(layer_polygons(cell, METALS[metal]))
    if not polygons:
        return []
    wide = gdstk.offset(gdstk.offset(polygons, -width / 2), width / 2)
    wide = [p for p in wide if abs(p.area()) > EPSILON]
    found = []
    targets = [(p, e) for p in polygons for e in edges(p)]
    for w in wide:
        for e1 in edges(w):
            n1 = outward(w, e1)
            for p, e2 in targets:
                n2 = outward(p, e2)
                if abs(n1[0] + n2[0]) > EPSILON or abs(n1[1] + n2[1]) > EPSILON:
                    continue
                gap, overlap, at = _facing(e1, e2, n1)
                if gap is not None and EPSILON < gap < space - EPSILON and overlap > run + EPSILON:
                    found.append(f"{rule}: {metal} {gap:.3f} um from a line wider than {width} um "
                                 f"over {overlap:.3f} um at {at} (needs {space} um)")
    return found


def _facing(e1, e2, normal):
    """Gap from edge e1 to e2 along e1's outward normal, their common run, and where."""
    x0, y0, x1, y1 = e1
    u0, v0, u1, v1 = e2
    if abs(normal[1]) > 0.5:                    # level edges, gap along y
        gap = (v0 - y0) * normal[1]
        low = max(min(x0, x1), min(u0, u1))
        high = min(max(x0, x1), max(u0, u1))
        at = f"({low:.3f}, {y0:.3f})"
    else:                                       # upright edges, gap along x
        gap = (u0 - x0) * normal[0]
        low = max(min(y0, y1), min(v0, v1))
        high = min(max(y0, y1), max(v0, v1))
        at = f"({x0:.3f}, {low:.3f})"
    if gap <= 0:
        return None, 0, at
    return gap, high - low, at


# ==========================================================================================
def check(path, top=None):
    """List of violations in the layout; raises Unreadable when it cannot be measured."""
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise Unreadable(f"{path}: {error}") from error
    tops = library.top_level()
    if top:
        chosen = [c for c in library.cells if c.name == top]
        if not chosen:
            raise Unreadable(f"{path} has no cell {top}")
        cell = chosen[0]
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise Unreadable(f"{path} has {len(tops)} top cells; name one with --top")
    flat = cell.copy(cell.name + "_flat").flatten()
    found = latchup(flat)
    for rule in WIDE_SPACING:
        found += wide_spacing(flat, *rule)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("layout")
    parser.add_argument("--top")
    args = parser.parse_args()
    try:
        found = check(args.layout, args.top)
    except Unreadable as error:
        print(f"rules: cannot measure: {error}")
        return 2
    for line in found:
        print(line)
    print(f"rules: LU.b and {len(WIDE_SPACING)} wide-metal spacing rules on {args.layout}: "
          f"{len(found)} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
