"""Tests of the gm/ID sweep parser and table arithmetic."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import gmid_sweep  # noqa: E402


def table_text(rows, names):
    header = "v-sweep " + " ".join(names)
    body = "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows)
    return header + "\n" + body + "\n"


def test_parse_reads_named_columns():
    print("parse: two named vectors")
    text = table_text([[0.1, 1e-6, 2e-5], [0.2, 3e-6, 5e-5]], ["a", "b"])
    table = gmid_sweep.parse_wrdata(text, ["a", "b"])
    assert table["a"] == [1e-6, 3e-6]
    assert table["b"] == [2e-5, 5e-5]
    assert table["v-sweep"] == [0.1, 0.2]


def test_parse_fails_on_missing_column():
    print("parse: missing vector must fail")
    text = table_text([[0.1, 1e-6]], ["a"])
    with pytest.raises(ValueError, match="missing"):
        gmid_sweep.parse_wrdata(text, ["a", "b"])


def test_parse_fails_on_garbled_line():
    print("parse: short and non-numeric lines must fail")
    text = table_text([[0.1, 1e-6, 2e-5]], ["a", "b"]) + "0.2 4e-6\n"
    with pytest.raises(ValueError, match="fields"):
        gmid_sweep.parse_wrdata(text, ["a", "b"])
    text = table_text([[0.1, 1e-6, 2e-5]], ["a", "b"]) + "0.2 4e-6 nope\n"
    with pytest.raises(ValueError):
        gmid_sweep.parse_wrdata(text, ["a", "b"])


def test_parse_fails_on_empty_output():
    print("parse: empty output must fail")
    with pytest.raises(ValueError):
        gmid_sweep.parse_wrdata("", ["a"])
    with pytest.raises(ValueError, match="no data"):
        gmid_sweep.parse_wrdata("v-sweep a\n", ["a"])


def test_derive_known_square_law_point():
    # square law with k = 1 mA/V2 at vov = 0.2 V: id = 20 uA, gm = 0.2 mS, so gm/ID = 10
    print("derive: square-law point, gm/ID 10, gain 50, fT 31.8 MHz")
    rows = gmid_sweep.derive([0.6], [20e-6], [0.2e-3], [4e-6], [1e-12], [0.2], 5.0)
    row = rows[0]
    assert row["gm_id"] == pytest.approx(10.0, rel=1e-9)
    assert row["id_w"] == pytest.approx(4e-6, rel=1e-9)
    assert row["gm_gds"] == pytest.approx(50.0, rel=1e-9)
    assert row["ft_hz"] == pytest.approx(0.2e-3 / (2 * math.pi * 1e-12), rel=1e-9)
    assert row["vdsat"] == pytest.approx(0.2)


def test_derive_takes_magnitudes_for_pmos():
    print("derive: PMOS signs give the same table as NMOS")
    nmos = gmid_sweep.derive([0.5], [10e-6], [0.15e-3], [2e-6], [2e-13], [0.15], 5.0)
    pmos = gmid_sweep.derive([-0.5], [-10e-6], [0.15e-3], [2e-6], [2e-13], [0.15], 5.0)
    assert nmos == pmos


def test_derive_orders_points_and_drops_dead_ones():
    print("derive: zero-current point dropped, order kept")
    rows = gmid_sweep.derive([0.1, 0.3, 0.5], [0.0, 1e-6, 5e-6], [0.0, 2.5e-5, 8e-5],
                             [1e-7, 1e-7, 2e-7], [1e-13, 1e-13, 1e-13], [0.1, 0.1, 0.12], 5.0)
    assert [r["vgs"] for r in rows] == [0.3, 0.5]
    assert rows[0]["gm_id"] == pytest.approx(25.0)
    assert rows[1]["gm_id"] == pytest.approx(16.0)


def test_deck_sweeps_every_length(monkeypatch):
    print("deck: one instance per length, PMOS swept negative")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/pdk")
    deck = gmid_sweep.deck_text("sg13_lv_pmos", "ss", -20, "/tmp/out.txt")
    for index, length in enumerate(gmid_sweep.LENGTHS_UM):
        assert f"x{index} d g 0 0 sg13_lv_pmos w={gmid_sweep.WIDTH_UM}u l={length}u" in deck
    assert "cornerMOSlv.lib mos_ss" in deck and ".temp -20" in deck
    assert f"dc vg {-gmid_sweep.VGS_START}" in deck


@pytest.mark.parametrize("returncode, stdout", [(1, "error"), (0, "")])
def test_sweep_fails_without_a_table(monkeypatch, tmp_path, returncode, stdout):
    print("sweep: a failing run, or a clean exit without a table, must raise")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/pdk")

    class Done:
        pass

    Done.returncode, Done.stdout, Done.stderr = returncode, stdout, ""
    monkeypatch.setattr(gmid_sweep.subprocess, "run", lambda *a, **k: Done())
    with pytest.raises(RuntimeError):
        gmid_sweep.sweep("sg13_lv_nmos", "tt", 27, tmp_path)
