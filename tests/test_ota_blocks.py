"""OTA block runs: decks, readers and noise arithmetic"""

from pathlib import Path

import numpy as np
import pytest

from shimmer import ota_blocks
from shimmer.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def write_gain(path, freq, out, gates):
    """A gain.dat of four complex vectors: both outputs, then both gates."""
    vectors = [out / 2, -out / 2, gates / 2, -gates / 2]
    columns = [part for vector in vectors for part in (freq, vector.real, vector.imag)]
    np.savetxt(path, np.column_stack(columns))


def write_noise(path, freq, output, referred):
    np.savetxt(path, np.column_stack([freq, output, freq, referred]))


def test_clock_levels_follow_the_phase():
    print("frozen clock levels in p2 and p1")
    levels = ota_blocks.clock_levels("p2")
    for port in ("p2", "p2e", "p2q", "p2qe", "p1_b", "p1e_b", "p2nq_b", "p1q_b"):
        assert levels[port] == "vdd", port
    for port in ("p1", "p1e", "p2nq", "p2nqe", "p1q", "p1nqe", "p2_b", "p2qe_b"):
        assert levels[port] == "0", port
    other = ota_blocks.clock_levels("p1")
    assert other["p1"] == "vdd" and other["p2"] == "0" and other["p1nq"] == "0" and other["p1q"] == "vdd"


def test_port_nets_keep_one_integrator():
    print("filter ports for a block run of A and of E")
    ports = ota_blocks.filter_ports()
    nets = dict(zip(ports, ota_blocks.port_nets("a"), strict=True))
    assert nets["oap"] == "x1p" and nets["x1n"] == "x1n" and nets["oan"] == "x1n"
    assert nets["sap"] == "sap" and nets["cmca"] == "cmca"
    assert nets["obp"] == "vcmo" and nets["x3n"] == "vcmo"
    assert nets["sbp"] == "vcmi" and nets["sgn"] == "vcmi" and nets["cmcb"] == "0"
    assert nets["vss"] == "0" and nets["p2"] == "vdd" and nets["p1"] == "0"
    nets = dict(zip(ports, ota_blocks.port_nets("e"), strict=True))
    assert nets["oep"] == "x4p" and nets["sen"] == "sen" and nets["x1p"] == "vcmo" and nets["p1"] == "vdd"


def test_probed_and_passive_integrators():
    print("probe in series with the OTA's inp gate, and the OTA-less copies")
    probed = ota_blocks.probed_integrator("a")
    assert "xota vdd vss gate sap oap oan cmc vcb ib ota_strong" in probed
    assert "vprobe gate san dc 0 ac 1" in probed
    assert ota_blocks.inn_net("a") == "sap"
    passive = ota_blocks.passive_integrator("e")
    assert "xota" not in passive and "xcm " not in passive and "xe31p" in passive


def test_integrator_without_ota_fails(tmp_path):
    print("an integrator with no OTA must fail")
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "integ_b.spice").write_text(".subckt integ_b a b\nr1 a b 1k\n.ends integ_b\n")
    with pytest.raises(MeasureError):
        ota_blocks.probed_integrator("b", tmp_path)
    with pytest.raises(MeasureError):
        ota_blocks.passive_integrator("b", tmp_path)
    with pytest.raises(MeasureError):
        ota_blocks.inn_net("b", tmp_path)


def test_deck_names_every_part():
    print("deck of F: probe, servo without noise, slicer on x5")
    text = ota_blocks.deck("/h.spice", "/n.spice", "f", 1.08, ["ac dec 10 1 1k"])
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert "vdd vdd 0 1.08\n" in text and "vsp sp 0 0.54\n" in text
    assert "rservop sfp servop 10meg noisy=0" in text
    assert "xsl vdd 0 x5p x5n 0 " in text
    assert text.count("noisy=0") == 3 + 8
    assert "xloadf" not in text and "xloada" in text
    with pytest.raises(MeasureError):
        ota_blocks.deck("/h.spice", "/n.spice", "c", 1.2, [])


def test_dc_gain_known_answer(tmp_path):
    print("a one-pole OTA of 60 dB with its pole at 50 kHz")
    freq = np.logspace(0, 3, 31)
    gates = np.full(freq.shape, 1e-3 + 0j)
    out = 1000 / (1 + 1j * freq / 50e3) * gates
    write_gain(tmp_path / "gain.dat", freq, out, gates)
    level = ota_blocks.dc_gain_db(*ota_blocks.read_gain(tmp_path / "gain.dat"))
    assert level == pytest.approx(60.0, abs=1e-3)


def test_dc_gain_swapped_inputs_fail(tmp_path):
    print("an inverted gain must fail")
    freq = np.logspace(0, 3, 31)
    gates = np.full(freq.shape, 1e-3 + 0j)
    write_gain(tmp_path / "gain.dat", freq, -1000 * gates, gates)
    with pytest.raises(MeasureError):
        ota_blocks.dc_gain_db(*ota_blocks.read_gain(tmp_path / "gain.dat"))


def test_dc_gain_must_be_flat():
    print("a pole at 3 Hz leaves no DC gain in the sweep")
    freq = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError):
        ota_blocks.dc_gain_db(freq, 1000 / (1 + 1j * freq / 3))


def test_gain_file_missing_or_garbled(tmp_path):
    print("missing and garbled gain files must fail")
    with pytest.raises(MeasureError):
        ota_blocks.read_gain(tmp_path / "gain.dat")
    with pytest.raises(MeasureError):
        ota_blocks.read_gain(CASES / "garbled_wave.dat")
    with pytest.raises(MeasureError):
        ota_blocks.read_gain(CASES / "three_columns.dat")
    freq = np.logspace(0, 3, 31)
    write_gain(tmp_path / "zero.dat", freq, np.ones(freq.shape, complex), np.zeros(freq.shape, complex))
    with pytest.raises(MeasureError):
        ota_blocks.read_gain(tmp_path / "zero.dat")


def test_integrate_white_and_one_pole():
    print("noise power of a white and a one-pole spectrum")
    freq = np.logspace(3, 10, 141)
    white = np.full(freq.shape, 10e-9)
    assert ota_blocks.integrate_power(freq, white, (1e3, 1e10)) == pytest.approx(1e-16 * (1e10 - 1e3), rel=1e-9)
    pole = 1e7
    density = 20e-9 / np.sqrt(1 + (freq / pole) ** 2)
    exact = (20e-9) ** 2 * pole * (np.arctan(1e10 / pole) - np.arctan(1e3 / pole))
    assert ota_blocks.integrate_power(freq, density, (1e3, 1e10)) == pytest.approx(exact, rel=0.01)


def test_integrate_needs_the_whole_band():
    print("a spectrum short of the band must fail")
    freq = np.logspace(3, 9, 121)
    with pytest.raises(MeasureError):
        ota_blocks.integrate_power(freq, np.ones(freq.shape), (1e3, 1e10))


def test_density_at_one_megahertz():
    print("density of a power law between grid points")
    freq = np.logspace(3, 10, 15)
    density = 1e-6 * (freq / 1e3) ** -0.5
    assert ota_blocks.density_at(freq, density, 1e6) == pytest.approx(1e-6 / np.sqrt(1e3), rel=1e-9)
    assert ota_blocks.density_at(freq, density, 2e6) == pytest.approx(1e-6 / np.sqrt(2e3), rel=1e-9)
    with pytest.raises(MeasureError):
        ota_blocks.density_at(freq, density, 1e2)


def test_noise_file_checks(tmp_path):
    print("noise files: good, short, negative, mismatched, garbled")
    freq = np.logspace(3, 10, 141)
    write_noise(tmp_path / "good.dat", freq, np.full(freq.shape, 3e-8), np.full(freq.shape, 1e-8))
    got = ota_blocks.read_noise(tmp_path / "good.dat")
    assert got[1][0] == pytest.approx(3e-8) and got[2][0] == pytest.approx(1e-8)
    write_noise(tmp_path / "negative.dat", freq, np.full(freq.shape, -3e-8), np.full(freq.shape, 1e-8))
    np.savetxt(tmp_path / "shifted.dat", np.column_stack([freq, freq, 2 * freq, freq]))
    for name in ("negative.dat", "shifted.dat", "missing.dat"):
        with pytest.raises(MeasureError):
            ota_blocks.read_noise(tmp_path / name)
    with pytest.raises(MeasureError):
        ota_blocks.read_noise(CASES / "garbled_wave.dat")


def test_check_total_against_ngspice():
    print("ngspice's total must be present and agree")
    assert ota_blocks.check_total(4.0e-8, "noise\ntotal: 2.0e-4\n") == pytest.approx(4.0e-8)
    for log in ("no total here\n", "total: nan\n", "total: 2.0e-4V\n", "total: -2e-4\n"):
        with pytest.raises(MeasureError):
            ota_blocks.check_total(4.0e-8, log)
    with pytest.raises(MeasureError):
        ota_blocks.check_total(8.0e-8, "total: 2.0e-4\n")


def test_sparse_header_drops_klu(tmp_path):
    print("the noise header keeps every option but KLU")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.option seed=1 method=gear reltol=1e-4 klu\n.temp 27\n")
    text = ota_blocks.sparse_header(header, tmp_path / "run").read_text()
    assert ".option seed=1 method=gear reltol=1e-4\n" in text
    assert "klu" not in text and ".lib models.lib mos_tt" in text and ".temp 27" in text
    with pytest.raises(MeasureError):
        ota_blocks.sparse_header(tmp_path / "none.spice", tmp_path / "run")


def test_main_prints_figures(monkeypatch, capsys, tmp_path):
    print("main prints three figures per integrator")
    for key, value in (("HEADER", "h"), ("NETLIST", "n"), ("DIR", str(tmp_path)), ("VDD", "1.2")):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    gains = {name: 70.0 + k for k, name in enumerate(ota_blocks.PHASES)}
    noises = {name: {"output_v2": 1e-8 * (k + 1), "density_v": 1e-8 * (k + 1)} for k, name in enumerate(ota_blocks.PHASES)}
    monkeypatch.setattr(ota_blocks, "dc_gain", lambda *args: gains)
    monkeypatch.setattr(ota_blocks, "noise", lambda *args: noises)
    ota_blocks.main([])
    out = capsys.readouterr().out
    assert "ota_gain_a_db = 70\n" in out and "ota_gain_g_db = 75\n" in out
    assert "ota_noise_d_v2 = 3e-08\n" in out and "ota_density_d_nv = 30\n" in out


def test_main_fails_on_a_failed_run(monkeypatch, tmp_path):
    print("a failed run or a missing variable must end non-zero")
    for key, value in (("HEADER", "h"), ("NETLIST", "n"), ("DIR", str(tmp_path)), ("VDD", "1.2")):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)

    def failing(*args):
        raise MeasureError("ngspice exited with 1")

    monkeypatch.setattr(ota_blocks, "dc_gain", failing)
    with pytest.raises(SystemExit) as stop:
        ota_blocks.main([])
    assert stop.value.code != 0
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(SystemExit) as stop:
        ota_blocks.main([])
    assert stop.value.code != 0
