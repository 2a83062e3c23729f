"""Latch-up tie distance and wide-metal spacing."""

import argparse
import sys

import gdstk
import numpy as np

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
TIE_REACH = 20.0

# Wide-line spacing of SG13G2: layer, width above which a line is wide,
# spacing, and the parallel run above which it applies
WIDE_RULES = [
    ("M1.e", (8, 0), 0.3, 0.22, 1.0),
    ("M1.f", (8, 0), 10.0, 0.6, 10.0),
    ("Mn.e Metal2", (10, 0), 0.39, 0.24, 1.0),
    ("Mn.f Metal2", (10, 0), 10.0, 0.6, 10.0),
    ("Mn.e Metal3", (30, 0), 0.39, 0.24, 1.0),
    ("Mn.f Metal3", (30, 0), 10.0, 0.6, 10.0),
    ("Mn.e Metal4", (50, 0), 0.39, 0.24, 1.0),
    ("Mn.f Metal4", (50, 0), 10.0, 0.6, 10.0),
    ("Mn.e Metal5", (67, 0), 0.39, 0.24, 1.0),
    ("Mn.f Metal5", (67, 0), 10.0, 0.6, 10.0),
    ("TM2.bR", (134, 0), 5.0, 5.0, 50.0),
]
GRID = 1e-4


def layer_polygons(cell, layer):
    polygons = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
    return gdstk.boolean(polygons, [], "or") if polygons else []


def area(polygons):
    return sum(p.area() for p in polygons)


def latchup(cell):
    """N+ area outside a well farther than TIE_REACH from every substrate tie."""
    active = layer_polygons(cell, ACTIV)
    if not active:
        return [], "no active area"
    psd = layer_polygons(cell, PSD)
    nwell = layer_polygons(cell, NWELL)
    outside = gdstk.boolean(active, nwell, "not") if nwell else active
    nplus = gdstk.boolean(outside, psd, "not") if psd else outside
    ties = gdstk.boolean(outside, psd, "and") if psd else []
    if not nplus:
        return [], "no N+ area outside a well"
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=1e-3) if ties else []
    far = gdstk.boolean(nplus, reach, "not") if reach else nplus
    far = [p for p in far if p.area() > GRID * GRID]
    places = [f"N+ at ({p.bounding_box()[0][0]:.2f}, {p.bounding_box()[0][1]:.2f}) is over "
              f"{TIE_REACH:g} um from a substrate tie" for p in far]
    return places, f"{len(nplus)} N+ areas, {len(ties)} ties"


def edges(polygons):
    """Axis-parallel edges as arrays: position, start, end, outward sign, for vertical and horizontal edges."""
    vertical, horizontal = [], []
    for polygon in polygons:
        points = polygon.points
        turn = 1.0 if _signed_area(points) > 0 else -1.0
        for (x0, y0), (x1, y1) in zip(points, np.roll(points, -1, axis=0)):
            if abs(x0 - x1) < GRID:
                # Counter-clockwise outlines have their outside on the right of each edge
                vertical.append((x0, min(y0, y1), max(y0, y1), turn * np.sign(y1 - y0)))
            elif abs(y0 - y1) < GRID:
                horizontal.append((y0, min(x0, x1), max(x0, x1), turn * np.sign(x0 - x1)))
            else:
                raise ValueError(f"edge ({x0}, {y0}) to ({x1}, {y1}) is not axis-parallel")
    return np.array(vertical).reshape(-1, 4), np.array(horizontal).reshape(-1, 4)


def _signed_area(points):
    x, y = points[:, 0], points[:, 1]
    return 0.5 * float(np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y))


def wide_spacing(cell, layer, width, space, run):
    """Gaps narrower than space beside lines wider than width, over a parallel run longer than run."""
    metal = layer_polygons(cell, layer)
    if not metal:
        return []
    wide = gdstk.offset(gdstk.offset(metal, -(width + GRID) / 2, join="miter"), (width + GRID) / 2, join="miter")
    if not wide:
        return []
    found = []
    wide_edges, metal_edges = edges(wide), edges(metal)
    for orientation in (0, 1):
        near, every = wide_edges[orientation], metal_edges[orientation]
        for position, start, end, sign in near:
            gap = (every[:, 0] - position) * sign
            overlap = np.minimum(end, every[:, 2]) - np.maximum(start, every[:, 1])
            facing = (every[:, 3] == -sign) & (gap > GRID) & (gap < space - GRID) & (overlap > run + GRID)
            for other, low, high, _ in every[facing]:
                low, high = max(start, low), min(end, high)
                first, second = sorted((position, other))
                box = ((first, low), (second, high)) if orientation == 0 else ((low, first), (high, second))
                between = gdstk.rectangle(*box)
                if area(gdstk.boolean([between], metal, "and")) < GRID * (high - low):
                    found.append(f"{abs(other - position):.3f} um over {high - low:.2f} um at "
                                 f"({box[0][0]:.2f}, {box[0][1]:.2f})")
    return sorted(set(found))


def check(cell, report=print):
    """Every violation of the two rules, by rule name."""
    failures = {}
    places, summary = latchup(cell)
    report(f"LU.b: {summary}, {len(places)} violations")
    if places:
        failures["LU.b"] = places
    for name, layer, width, space, run in WIDE_RULES:
        found = wide_spacing(cell, layer, width, space, run)
        report(f"{name}: space {space} um beside lines wider than {width} um over {run} um, {len(found)} violations")
        if found:
            failures[name] = found
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        library = gdstk.read_gds(args.gds)
    except OSError as error:
        print(f"error: cannot read {args.gds}: {error}", file=sys.stderr)
        return 1
    tops = library.top_level()
    cell = next((c for c in library.cells if c.name == args.cell), None) if args.cell else (tops[0] if len(tops) == 1 else None)
    if cell is None:
        print(f"error: no single top cell in {args.gds}", file=sys.stderr)
        return 1
    flat = cell.copy(cell.name + "_flat").flatten()
    print(f"checking {cell.name} in {args.gds}")
    failures = check(flat)
    for name, places in failures.items():
        for place in places[:10]:
            print(f"  {name}: {place}")
    print("FAIL" if failures else "PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
