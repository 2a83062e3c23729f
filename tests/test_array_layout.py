"""Array placement and drawing tests."""

import pathlib
import sys

import gdstk

from shimmer import array_plan, cap_netlist, ladder

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import draw_array  # noqa: E402

UNITS = cap_netlist.capacitor_counts(ladder.PAPER_SET)


def test_plan_keeps_both_rules():
    print("paper's set: mirrored halves, every capacitor centred on the middle row")
    plan = array_plan.full_plan(UNITS)
    assert array_plan.check_plan(plan, UNITS) == []
    grid = plan["p"]
    middle = grid[len(grid) // 2]
    assert all(name in middle for name, count in UNITS.items() if count % 2)
    assert all(name == array_plan.DUMMY for name in grid[0] + grid[-1])


def test_off_centre_capacitor_fails():
    print("one B unit moved up a row")
    plan = array_plan.full_plan(UNITS)
    grid = plan["n"]
    row = next(i for i, r in enumerate(grid) if "b" in r and i < len(grid) // 2)
    column = grid[row].index("b")
    above = next(i for i in range(row + 1, len(grid)) if grid[i][column] != "b" and grid[i][column] != array_plan.DUMMY)
    grid[row][column], grid[above][column] = grid[above][column], grid[row][column]
    failures = array_plan.check_plan(plan, UNITS)
    assert any("centred" in f for f in failures)
    assert any("mirror" in f for f in failures)


def test_single_unit_off_middle_row_fails():
    print("B2's single unit swapped with a dummy of the outer row")
    plan = array_plan.full_plan(UNITS)
    for grid in plan.values():
        middle = len(grid) // 2
        grid[middle][grid[middle].index("b2")] = array_plan.DUMMY
        grid[0][1] = "b2"
    failures = array_plan.check_plan(plan, UNITS)
    assert any("single unit b2" in f for f in failures)


def unit_cell(path):
    """Stand-in for the kit's unit: MIM, Metal5 and TopMetal1 squares as its PCell draws them."""
    library = gdstk.Library()
    cell = library.new_cell("cmim")
    cell.add(gdstk.rectangle((0, 0), (7, 7), layer=36))
    cell.add(gdstk.rectangle((-0.6, -0.6), (7.6, 7.6), layer=67))
    cell.add(gdstk.rectangle((0.35, 0.35), (6.65, 6.65), layer=126))
    library.write_gds(path)
    return path


def test_drawing_has_no_crossing(tmp_path):
    print("drawn paper's set: no top-plate wire over a bottom-plate net, every port labelled")
    library, plan, shapes = draw_array.draw(UNITS, unit_cell(tmp_path / "unit.gds"))
    assert draw_array.crossings(shapes) == []
    labels = {label.text for label in library["cap_array"].labels}
    ports = {f"{n}_{p}_{h}" for h in ("p", "n") for n in cap_netlist.CAPACITORS for p in ("t", "b")}
    assert labels == ports | {"vss"}


def test_crossing_is_found():
    print("a top-plate track laid over another capacitor's bottom track")
    shapes = [("a_t_p", "top", None, 0, 0, 10, 2), ("b_b_p", "bottom", None, 5, -1, 6, 3),
              ("a_b_p", "bottom", None, 0, 0, 1, 1)]
    assert draw_array.crossings(shapes) == ["a_t_p crosses b_b_p"]


def test_drawing_keeps_own_rules(tmp_path):
    print("drawn paper's set against the LU.b and wide-metal script")
    import rule_check

    library, _, _ = draw_array.draw(UNITS, unit_cell(tmp_path / "unit.gds"))
    library.write_gds(tmp_path / "array.gds")
    assert rule_check.main([str(tmp_path / "array.gds"), "--cell", "cap_array"]) == 0


def test_smallest_integrator_sits_beside_middle_row():
    print("paper's set: the smallest integrator's capacitors within one row of the middle")
    grid = array_plan.full_plan(UNITS)["p"]
    middle = len(grid) // 2
    smallest = min("abdefg", key=lambda name: UNITS[name])
    rows = {i for i, row in enumerate(grid) for name in row if name != array_plan.DUMMY and name[0] == smallest}
    assert rows and all(abs(row - middle) <= 1 for row in rows)


def test_collectors_span_only_their_tracks(tmp_path):
    print("drawn paper's set: every top collector ends at its outermost tracks")
    _, _, shapes = draw_array.draw(UNITS, unit_cell(tmp_path / "unit.gds"))
    tracks, collectors = {}, {}
    for net, kind, layer, x0, y0, x1, y1 in shapes:
        if kind == "top" and layer == draw_array.METAL3:
            tracks.setdefault(net, []).append((y0 + y1) / 2)
        if kind == "top" and layer == draw_array.METAL2:
            collectors[net] = (y0, y1)
    assert set(collectors) == set(tracks)
    for net, (low, high) in collectors.items():
        assert low >= min(tracks[net]) - draw_array.TOP_TRACK
        assert high <= max(max(tracks[net]) + draw_array.TOP_TRACK, min(tracks[net]) + draw_array.TOP_COLLECTOR_MINIMUM) + 1e-9
