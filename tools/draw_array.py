"""Capacitor array layout."""

import argparse
import json
import pathlib
import sys

import gdstk
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from shimmer import array_plan, cap_netlist  # noqa: E402

# Layers of SG13G2 (number, datatype)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
METAL2_TEXT = (10, 25)
METAL5_TEXT = (67, 25)
TOPMETAL1_TEXT = (126, 25)

# Unit geometry of the kit cell, from the MIM origin
MIM_SIDE = 7.0
PLATE_MARGIN = 0.6
PLATE = MIM_SIDE + 2 * PLATE_MARGIN
TOP_PLATE = (0.35, 6.65)
COLUMN_GAP = 1.0
PITCH_X = PLATE + COLUMN_GAP

# Routing: top plates on TopMetal1 stubs, thin Metal3 tracks and Metal2
# collectors outside each half; bottom plates on Metal5 stubs, Metal4 tracks
# and Metal5 collectors in the channel between the halves. The top nets run
# on the lower metals because a narrow line there couples far less to its
# neighbour than a TopMetal2 track at its minimum width and space.
TOP_STUB = 1.64
TOP_TRACK = 0.3
TOP_TRACK_PITCH = 1.6
TOP_COLLECTOR = 0.3
TOP_COLLECTOR_PITCH = 1.5
TOP_COLLECTOR_MINIMUM = 1.0
TOP_BAND_END = 1.5
TOP_PAD_M5 = 0.9
TOP_PAD_M4 = 0.5
VIAN_SIDE = 0.19
BOTTOM_STUB = 0.3
BOTTOM_TRACK = 0.3
BOTTOM_TRACK_PITCH = 1.0
BOTTOM_COLLECTOR = 0.3
BOTTOM_COLLECTOR_PITCH = 1.2
VIA4_SIDE = 0.19
TOPVIA1_SIDE = 0.42
TOPVIA1_ENCLOSURE = 0.42
CLEARANCE = 1.0

# Dummy ties
DUMMY_BAR_M5 = 2.0
DUMMY_BAR_TM1 = 1.9
DUMMY_TIE = 0.5
DUMMY_TAB = 1.5
DUMMY_VIA_INSET = 0.63
DUMMY_PAD = 1.0


def rect(cell, layer, x0, y0, x1, y1, record=None, net=None, kind=None):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))
    if record is not None:
        record.append((net, kind, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, side, record=None, net=None, kind=None):
    rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2, record, net, kind)


def record_plates(shapes, name, half, x, y):
    """Keep both plates of a unit for the crossing check."""
    shapes.append((net_of(name, "b", half), "bottom_plate", METAL5, x - PLATE / 2, y - PLATE / 2,
                   x + PLATE / 2, y + PLATE / 2))
    low, high = TOP_PLATE[0] - MIM_SIDE / 2, TOP_PLATE[1] - MIM_SIDE / 2
    shapes.append((net_of(name, "t", half), "top_plate", TOPMETAL1, x + low, y + low, x + high, y + high))


def read_units(chosen):
    record = json.loads(pathlib.Path(chosen).read_text())
    units = record["capacitors"]
    missing = [name for name in cap_netlist.CAPACITORS if name not in units]
    if missing:
        raise ValueError(f"{chosen} lacks {', '.join(missing)}")
    return {name: int(units[name]) for name in cap_netlist.CAPACITORS}


def net_of(name, plate, half):
    return "vss" if name == array_plan.DUMMY else f"{name}_{plate}_{half}"


def gap_heights(grid):
    """Height of each row gap from its track counts, made symmetric about the middle row."""
    rows = len(grid)
    heights = []
    for index in range(rows - 1):
        tops = {n for n in grid[index] if n != array_plan.DUMMY}
        bottoms = {n for n in grid[index + 1] if n != array_plan.DUMMY}
        height = CLEARANCE
        if tops:
            height += len(tops) * TOP_TRACK_PITCH - (TOP_TRACK_PITCH - TOP_TRACK) + TOP_BAND_END
        if bottoms:
            height += len(bottoms) * BOTTOM_TRACK_PITCH - (BOTTOM_TRACK_PITCH - BOTTOM_TRACK) + CLEARANCE
        heights.append(height)
    return [max(heights[i], heights[rows - 2 - i]) for i in range(rows - 1)]


def draw(units, unit_gds, columns=None):
    plan = array_plan.full_plan(units, columns)
    failures = array_plan.check_plan(plan, units)
    if failures:
        raise AssertionError("placement rules broken:\n  " + "\n  ".join(failures))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    unit_cell = gdstk.read_gds(unit_gds).top_level()[0]
    unit_cell.name = "cap_cmim"
    library.add(unit_cell)
    top = gdstk.Cell("cap_array")
    library.add(top)
    shapes = []

    grid = plan["p"]
    rows, slots = len(grid), len(grid[0])
    heights = gap_heights(grid)
    row_y = np.concatenate([[0.0], np.cumsum(np.array(heights) + PLATE)])
    top_order = [f"{name}" for name in cap_netlist.CAPACITORS]
    priority = array_plan.priority(units)
    bottom_order = list(top_order)

    # Place the columns: the channel holds one bottom collector per capacitor and half
    channel = BOTTOM_COLLECTOR_PITCH + len(bottom_order) * BOTTOM_COLLECTOR_PITCH + CLEARANCE
    outer = channel + (slots - 1) * PITCH_X + PLATE

    def side(half):
        return -1.0 if half == "p" else 1.0

    def centre_x(half, column):
        return side(half) * (channel + column * PITCH_X + PLATE / 2)

    def bottom_collector_x(half, name):
        return side(half) * (BOTTOM_COLLECTOR_PITCH + bottom_order.index(name) * BOTTOM_COLLECTOR_PITCH)

    def top_collector_x(half, name):
        return side(half) * (outer + CLEARANCE + TOP_COLLECTOR / 2 + priority.index(name) * TOP_COLLECTOR_PITCH)

    # Place every unit, dummies too
    for half in array_plan.HALVES:
        for row in range(rows):
            for column in range(slots):
                x = centre_x(half, column) - MIM_SIDE / 2
                y = row_y[row] + PLATE_MARGIN
                top.add(gdstk.Reference(unit_cell, (x, y)))

    # Route each unit's plates to tracks in the gaps above and below its row.
    # The net whose units start farthest out takes the track nearest the
    # plates, so that no stub passes under another net's track.
    top_tracks, bottom_tracks = {}, {}
    for half in array_plan.HALVES:
        for row in range(rows):
            columns = {}
            for column, name in enumerate(grid[row]):
                if name != array_plan.DUMMY:
                    columns.setdefault(name, []).append(column)
            top_rank = sorted(columns, key=lambda n: (-min(columns[n]), top_order.index(n)))
            bottom_rank = sorted(columns, key=lambda n: (max(columns[n]), top_order.index(n)))
            for column, name in enumerate(grid[row]):
                if name == array_plan.DUMMY:
                    continue
                net = name
                x = centre_x(half, column)
                plate_top = row_y[row] + PLATE_MARGIN + TOP_PLATE[1]
                plate_bottom = row_y[row]
                record_plates(shapes, net, half, x, row_y[row] + PLATE / 2)

                # Top plate up to its Metal3 track through a via stack
                track_y = row_y[row] + PLATE + CLEARANCE + TOP_TRACK / 2 + top_rank.index(net) * TOP_TRACK_PITCH
                rect(top, TOPMETAL1, x - TOP_STUB / 2, plate_top - 1.0, x + TOP_STUB / 2,
                     track_y + TOPVIA1_SIDE / 2 + TOPVIA1_ENCLOSURE, shapes, net_of(net, "t", half), "top")
                square(top, TOPVIA1, x, track_y, TOPVIA1_SIDE)
                square(top, METAL5, x, track_y, TOP_PAD_M5, shapes, net_of(net, "t", half), "top")
                square(top, VIA4, x, track_y, VIA4_SIDE)
                square(top, METAL4, x, track_y, TOP_PAD_M4, shapes, net_of(net, "t", half), "top")
                square(top, VIA3, x, track_y, VIAN_SIDE)
                top_tracks.setdefault((half, net, track_y), []).append(x)

                # Bottom plate down to its Metal4 track
                track_y = plate_bottom - CLEARANCE - BOTTOM_TRACK / 2 - bottom_rank.index(net) * BOTTOM_TRACK_PITCH
                rect(top, METAL5, x - BOTTOM_STUB / 2, plate_bottom + 0.1, x + BOTTOM_STUB / 2,
                     track_y - BOTTOM_TRACK / 2, shapes, net_of(net, "b", half), "bottom")
                square(top, VIA4, x, track_y, VIA4_SIDE)
                bottom_tracks.setdefault((half, net, track_y), []).append(x)

    # Run top tracks outward to their collectors
    top_span = {}
    for (half, name, y), xs in top_tracks.items():
        inner = min(xs, key=abs)
        end = top_collector_x(half, name)
        rect(top, METAL3, inner - side(half) * TOP_PAD_M4 / 2, y - TOP_TRACK / 2, end + side(half) * TOP_COLLECTOR / 2,
             y + TOP_TRACK / 2, shapes, net_of(name, "t", half), "top")
        square(top, VIA2, end, y, VIAN_SIDE)
        top_span.setdefault((half, name), []).append(y)

    # Run bottom tracks inward to their collectors
    bottom_span = {}
    for (half, name, y), xs in bottom_tracks.items():
        far = max(xs, key=abs)
        end = bottom_collector_x(half, name)
        rect(top, METAL4, far + side(half) * BOTTOM_STUB, y - BOTTOM_TRACK / 2, end - side(half) * BOTTOM_COLLECTOR / 2,
             y + BOTTOM_TRACK / 2, shapes, net_of(name, "b", half), "bottom")
        square(top, VIA4, end, y, VIA4_SIDE)
        bottom_span.setdefault((half, name), []).append(y)

    # Draw the collectors over their own tracks only, with the port labels at their upper ends
    for (half, name), ys in top_span.items():
        x = top_collector_x(half, name)
        low, high = min(ys) - TOP_TRACK / 2, max(max(ys) + TOP_TRACK / 2, min(ys) + TOP_COLLECTOR_MINIMUM)
        rect(top, METAL2, x - TOP_COLLECTOR / 2, low, x + TOP_COLLECTOR / 2, high, shapes, net_of(name, "t", half), "top")
        top.add(gdstk.Label(net_of(name, "t", half), (x, max(ys)), layer=METAL2_TEXT[0], texttype=METAL2_TEXT[1]))
    for (half, name), ys in bottom_span.items():
        x = bottom_collector_x(half, name)
        rect(top, METAL5, x - BOTTOM_COLLECTOR / 2, min(ys) - 0.3, x + BOTTOM_COLLECTOR / 2,
             max(ys) + 0.3, shapes, net_of(name, "b", half), "bottom")
        top.add(gdstk.Label(net_of(name, "b", half), (x, max(ys)), layer=METAL5_TEXT[0],
                            texttype=METAL5_TEXT[1]))

    # Tie the dummies together and their plates to each other. A vertical tie
    # crosses a row gap under the top tracks, so it is a narrow Metal5 bar, and
    # a TopMetal1 tab with its own TopVia1 joins the top plate on the side of
    # the gap that no track uses.
    for half in array_plan.HALVES:
        for row in range(rows):
            for column in range(slots):
                if grid[row][column] != array_plan.DUMMY:
                    continue
                x, y = centre_x(half, column), row_y[row] + PLATE / 2
                if column + 1 < slots and grid[row][column + 1] == array_plan.DUMMY:
                    x_next = centre_x(half, column + 1)
                    rect(top, METAL5, x, y - DUMMY_BAR_M5 / 2, x_next, y + DUMMY_BAR_M5 / 2, shapes, "vss", "dummy")
                    rect(top, TOPMETAL1, x, y - DUMMY_BAR_TM1 / 2, x_next, y + DUMMY_BAR_TM1 / 2, shapes, "vss", "dummy")
                    square(top, TOPVIA1, (x + x_next) / 2, y, TOPVIA1_SIDE)
                if row + 1 < rows and grid[row + 1][column] == array_plan.DUMMY:
                    y_next = row_y[row + 1] + PLATE / 2
                    rect(top, METAL5, x - DUMMY_TIE / 2, y, x + DUMMY_TIE / 2, y_next, shapes, "vss", "dummy")
                    lower_free = all(n == array_plan.DUMMY for n in grid[row][:column + 1])
                    upper_free = all(n == array_plan.DUMMY for n in grid[row + 1][column:])
                    if lower_free == upper_free:
                        rect(top, TOPMETAL1, x - DUMMY_BAR_TM1 / 2, y, x + DUMMY_BAR_TM1 / 2, y_next,
                             shapes, "vss", "dummy")
                        continue
                    if lower_free:
                        tab = row_y[row] + PLATE + DUMMY_TAB
                        rect(top, TOPMETAL1, x - DUMMY_BAR_TM1 / 2, y, x + DUMMY_BAR_TM1 / 2, tab, shapes, "vss", "dummy")
                        via_y = tab - DUMMY_VIA_INSET
                    else:
                        tab = row_y[row + 1] - DUMMY_TAB
                        rect(top, TOPMETAL1, x - DUMMY_BAR_TM1 / 2, tab, x + DUMMY_BAR_TM1 / 2, y_next, shapes, "vss", "dummy")
                        via_y = tab + DUMMY_VIA_INSET
                    square(top, METAL5, x, via_y, DUMMY_PAD)
                    square(top, TOPVIA1, x, via_y, TOPVIA1_SIDE)

    # Join the two rings across the channel on their top rows, over the bottom collectors
    y = row_y[-1] + PLATE / 2
    rect(top, TOPMETAL1, centre_x("p", 0), y - DUMMY_BAR_TM1 / 2, centre_x("n", 0), y + DUMMY_BAR_TM1 / 2,
         shapes, "vss", "dummy")
    top.add(gdstk.Label("vss", (centre_x("p", slots - 1), y), layer=TOPMETAL1_TEXT[0], texttype=TOPMETAL1_TEXT[1]))

    return library, plan, shapes


def crossings(shapes):
    """Top-plate wiring over bottom-plate nets in plan, and bottom wiring under top-plate nets.

    A net's own unit is left out: a stub leaving its plate crosses the edge
    of its own capacitor, which the capacitor's value includes.
    """
    tops = [s for s in shapes if s[1] == "top"]
    top_plates = [s for s in shapes if s[1] == "top_plate" and s[0] != "vss"]
    bottoms = [s for s in shapes if s[1] == "bottom"]
    bottom_plates = [s for s in shapes if s[1] == "bottom_plate" and s[0] != "vss"]
    found = []

    def overlaps(group_a, group_b):
        if not group_a or not group_b:
            return
        a = np.array([s[3:] for s in group_a])
        b = np.array([s[3:] for s in group_b])
        hit = ((a[:, None, 0] < b[None, :, 2] - 1e-6) & (b[None, :, 0] < a[:, None, 2] - 1e-6)
               & (a[:, None, 1] < b[None, :, 3] - 1e-6) & (b[None, :, 1] < a[:, None, 3] - 1e-6))
        for i, j in zip(*np.nonzero(hit)):
            own = group_a[i][0].replace("_t_", "_") == group_b[j][0].replace("_b_", "_")
            if not own:
                found.append(f"{group_a[i][0]} crosses {group_b[j][0]}")

    overlaps(tops, bottoms)
    overlaps(tops, bottom_plates)
    overlaps(top_plates, bottoms)
    return found


def render(library, path, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {METAL2: "tab:purple", METAL3: "tab:red", METAL4: "tab:green", METAL5: "tab:blue", TOPMETAL1: "tab:orange",
               (36, 0): "grey"}
    cell = library["cap_array"].copy("render")
    cell.flatten()
    figure, axes = plt.subplots(figsize=(5, 4.5), dpi=100)
    for layer, colour in colours.items():
        polygons = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.45))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel(f"um (tools/draw_array.py --png, from {source})")
    axes.set_title("cap_array (M2 purple, M3 red, M4 green, M5 blue, TM1 orange)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--chosen", default="build/ratio/chosen.json")
    parser.add_argument("--unit", default="build/array/cap_cmim.gds")
    parser.add_argument("--out", default="build/array/cap_array.gds")
    parser.add_argument("--png", help="picture of the layout to write")
    args = parser.parse_args(argv)

    units = read_units(args.chosen)
    print(f"drawing {2 * sum(units.values())} units from {args.chosen}")
    library, plan, shapes = draw(units, args.unit)
    grid = plan["p"]
    print(f"plan: {len(grid)} rows by {2 * len(grid[0])} columns with the dummy rings, placement rules hold")

    # Check that top and bottom plate nets never cross
    found = crossings(shapes)
    if found:
        print("error: top and bottom plate nets cross:\n  " + "\n  ".join(found[:20]), file=sys.stderr)
        return 1
    print("no top-plate wire crosses a bottom-plate net")

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = library["cap_array"].bounding_box()
    print(f"wrote {out}: {x1 - x0:.1f} um by {y1 - y0:.1f} um")
    if args.png:
        render(library, args.png, args.chosen)
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
