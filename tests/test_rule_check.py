"""Own rule script tests."""

import pathlib
import sys

import gdstk
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import rule_check  # noqa: E402


def cell_of(*boxes):
    cell = gdstk.Cell("case")
    for layer, (x0, y0), (x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return cell


def failures_of(cell):
    return rule_check.check(cell, report=print)


METAL1, METAL3, METAL5, TOPMETAL2 = (8, 0), (30, 0), (67, 0), (134, 0)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def test_clean_case():
    print("two wide Metal1 lines 0.3 um apart, a tied N+ area")
    cell = cell_of((METAL1, (0, 0), (1, 3)), (METAL1, (1.3, 0), (2.3, 3)),
                   (ACTIV, (0, 0), (1, 1)), (ACTIV, (15, 0), (16, 1)), (PSD, (14.9, -0.1), (16.1, 1.1)))
    assert failures_of(cell) == {}


@pytest.mark.parametrize("order", ["wide first", "narrow first"])
def test_metal1_wide_space(order):
    print(f"Metal1 0.5 um line beside a 0.16 um one, 0.2 um apart over 3 um ({order})")
    boxes = [(METAL1, (0, 0), (0.5, 3)), (METAL1, (0.7, 0), (0.86, 3))]
    found = failures_of(cell_of(*(boxes if order == "wide first" else boxes[::-1])))
    assert list(found) == ["M1.e"]
    assert found["M1.e"][0].startswith("0.200 um over 3.00 um")


def test_short_run_is_clean():
    print("the same gap over a 0.8 um run")
    assert failures_of(cell_of((METAL1, (0, 0), (0.5, 3)), (METAL1, (0.7, 0), (0.86, 0.8)))) == {}


def test_narrow_lines_are_clean():
    print("two 0.3 um Metal1 lines 0.2 um apart: no line is wide")
    assert failures_of(cell_of((METAL1, (0, 0), (0.3, 3)), (METAL1, (0.5, 0), (0.8, 3)))) == {}


def test_metal3_wide_space_in_a_notch():
    print("Metal3 U shape: 0.5 um arms 0.22 um apart over 2 um")
    found = failures_of(cell_of((METAL3, (0, 0), (1.22, 0.5)), (METAL3, (0, 0), (0.5, 2.5)),
                                (METAL3, (0.72, 0), (1.22, 2.5))))
    assert list(found) == ["Mn.e Metal3"]


def test_metal5_very_wide_space():
    print("two 12 um Metal5 plates 0.5 um apart over 12 um")
    found = failures_of(cell_of((METAL5, (0, 0), (12, 12)), (METAL5, (12.5, 0), (24.5, 12))))
    assert list(found) == ["Mn.f Metal5"]
    print("the same plates 0.6 um apart")
    assert failures_of(cell_of((METAL5, (0, 0), (12, 12)), (METAL5, (12.6, 0), (24.6, 12)))) == {}


@pytest.mark.parametrize("run, fails", [(60, True), (40, False)])
def test_topmetal2_space(run, fails):
    print(f"TopMetal2 6 um lines 4 um apart over {run} um")
    found = failures_of(cell_of((TOPMETAL2, (0, 0), (6, run)), (TOPMETAL2, (10, 0), (16, run))))
    assert (list(found) == ["TM2.bR"]) if fails else found == {}


def test_untied_nplus():
    print("N+ 25 um from its tie")
    found = failures_of(cell_of((ACTIV, (0, 0), (1, 1)), (ACTIV, (26, 0), (27, 1)), (PSD, (25.9, -0.1), (27.1, 1.1))))
    assert list(found) == ["LU.b"]


def test_nplus_in_a_well():
    print("the same N+ inside an n-well")
    cell = cell_of((ACTIV, (0, 0), (1, 1)), (NWELL, (-1, -1), (2, 2)), (ACTIV, (26, 0), (27, 1)),
                   (PSD, (25.9, -0.1), (27.1, 1.1)))
    assert failures_of(cell) == {}


def test_missing_gds_fails(tmp_path):
    print("GDS missing")
    assert rule_check.main([str(tmp_path / "none.gds")]) == 1


def test_slanted_edge_fails():
    print("a slanted Metal1 edge is not measured")
    cell = gdstk.Cell("case")
    cell.add(gdstk.Polygon([(0, 0), (3, 0), (4, 3), (0, 3)], layer=8))
    with pytest.raises(ValueError):
        rule_check.check(cell, report=print)
