"""Array window reader tests."""

import pathlib

import numpy as np
import pytest

from shimmer import array_window, ladder

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "array_paper.spice"
UNIT_F = 1.5e-3 * 49e-12 + 4e-11 * 28e-6


def margin_of(text):
    ports, elements = array_window.parse_netlist(text)
    connection = dict(zip(ports, array_window.filter_connections()))
    ratios, unswitched, unmodelled, capacitor = array_window.array_response(elements, connection)
    figures = ladder.window_figures(ratios, freqs=ladder.passband_grid(2001), unswitched=unswitched)
    return figures["window_margin_db"], unswitched, unmodelled, capacitor


def test_paper_set_known_answer():
    print("paper's set typed as MIM lines: 0.027 dB margin, 7 units in A per half")
    margin, unswitched, unmodelled, capacitor = margin_of(CASE.read_text())
    assert margin == pytest.approx(0.0267, abs=0.0005)
    assert capacitor["a"] == pytest.approx(14 * UNIT_F, rel=1e-9)
    assert not unswitched.any() and unmodelled == 0


@pytest.mark.parametrize("far_half, sign", [("p", 1.0), ("n", -1.0)])
def test_coupling_to_a_state(far_half, sign):
    print(f"10 fF from A's summing node (p) to state x5 ({far_half})")
    text = CASE.read_text().replace(".ends", f"C9 a_t_p d2_b_{far_half} 10f\n.ends")
    margin, unswitched, _, _ = margin_of(text)
    expected = np.zeros((6, 6))
    expected[0, 4] = sign * 10e-15 / (14 * UNIT_F)
    assert np.allclose(unswitched, expected)
    reference = ladder.window_figures(ladder.ratios_of(ladder.PAPER_SET), freqs=ladder.passband_grid(2001),
                                      unswitched=expected)["window_margin_db"]
    assert margin == pytest.approx(reference, abs=1e-9)
    assert abs(margin - 0.0267) > 0.005


def test_switched_top_coupling_is_listed():
    print("2 fF from A's switched top plate to B1's switched bottom plate")
    text = CASE.read_text().replace(".ends", "C9 a2_t_p b1_b_p 2f\n.ends")
    assert margin_of(text)[2] == pytest.approx(2e-15)


def test_doubled_capacitor_fails():
    print("A3 doubled from 4 to 8 units")
    text = CASE.read_text().replace("a3_b_p cap_cmim l=7u w=7u m=4", "a3_b_p cap_cmim l=7u w=7u m=8")
    text = text.replace("a3_b_n cap_cmim l=7u w=7u m=4", "a3_b_n cap_cmim l=7u w=7u m=8")
    assert margin_of(text)[0] < -0.5


def test_corner_density_from_header(tmp_path):
    print("cap_wcs section read through a header")
    library = tmp_path / "cornerCAP.lib"
    library.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n"
                       ".LIB cap_wcs\n.param cap_carea = 1.1*1.5E-15\n.ENDL cap_wcs\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* corner\n.lib {library} cap_wcs\n")
    assert array_window.mim_area_density(header) == pytest.approx(1.65e-3)
    header.write_text("* corner without capacitors\n")
    with pytest.raises(ValueError):
        array_window.mim_area_density(header)


@pytest.mark.parametrize("bad, reason", [
    ("X99 a_t_p cap_cmim l=7u w=7u", "MIM line without two nodes"),
    ("R5 a_t_p a_b_p 100", "resistor between array nets"),
    ("C9 a_t_p a_b_p lots", "capacitance that is not a number"),
    ("X99 a_t_p a_b_p cap_cmim l=7u", "MIM line without w"),
])
def test_garbled_netlist_fails(bad, reason):
    print(f"garbled: {reason}")
    with pytest.raises(ValueError):
        margin_of(CASE.read_text().replace(".ends", f"{bad}\n.ends"))


def test_missing_capacitor_fails():
    print("netlist without G2")
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("X") or " g2_t_" not in line)
    with pytest.raises(ValueError):
        margin_of(text)


def test_missing_netlist_fails(tmp_path, capsys):
    print("netlist file missing")
    assert array_window.main([str(tmp_path / "none.spice")]) == 1
    assert "error" in capsys.readouterr().err


def test_command_prints_margin(capsys, monkeypatch):
    print("command on the typed case")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert array_window.main([str(CASE)]) == 0
    assert "window_margin_db = 0.0267" in capsys.readouterr().out
