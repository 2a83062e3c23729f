"""OTA and latch offsets from block mismatch runs"""

import numpy as np
import pytest

from shimmer import offsets
from shimmer.measure import MeasureError

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.option seed=1 method=gear reltol=1e-4 klu
.param vdd=1.2
"""
VDD = 1.2


def test_mismatch_header_takes_the_twin_of_each_mos_section(tmp_path):
    print("mismatch twins of the MOS sections, passives kept")
    (tmp_path / "header.spice").write_text(HEADER.replace("mos_tt", "mos_ss"))
    text = offsets.mismatch_header(tmp_path / "header.spice", tmp_path / "run").read_text()
    assert "cornerMOSlv.lib mos_ss_mismatch" in text and "cornerMOShv.lib mos_ss_mismatch" in text
    assert "res_typ\n" in text and "res_typ_mismatch" not in text
    assert text.rstrip().endswith(f".option seed={offsets.SEED}")


def test_mismatch_header_refuses_a_header_without_mos_or_already_drawn(tmp_path):
    print("a header with no MOS section, one with mismatch, and a missing one fail")
    (tmp_path / "none.spice").write_text("* tt\n.lib /kit/models/cornerRES.lib res_typ\n")
    (tmp_path / "drawn.spice").write_text(HEADER.replace("mos_tt", "mos_tt_mismatch"))
    for name in ("none.spice", "drawn.spice", "missing.spice"):
        with pytest.raises(MeasureError):
            offsets.mismatch_header(tmp_path / name, tmp_path / "run")


def test_ota_deck_feeds_each_integrators_kind_from_each_bias_cell():
    print("copies and bias cells of the OTA deck: A and D strong, F medium, B, E and G light")
    text, names = offsets.ota_deck("/h.spice", "/n.spice", groups=2)
    assert len(names) == 12 and [sum(name[0] == kind for name in names) for kind in "sml"] == [4, 2, 6]
    assert text.count(" bias\n") == 2
    assert [text.count(f" ota_{kind}\n") for kind in ("strong", "medium", "light")] == [4, 2, 6]
    for group in range(2):
        assert f"ia{group} ota_strong\n" in text and f"id{group} ota_strong\n" in text and f"if{group} ota_medium\n" in text
    assert ".param mc_mm_switch=1" in text


def test_offsets_are_read_for_every_copy():
    print("offsets printed by ngspice, and missing or garbled ones")
    log = "off_s0 = 1.500000e-03\noff_l0 = -2.250000e-03\noff_m0 = 4.0e-04\n"
    assert offsets.read_offsets(log, ["s0", "l0", "m0"]) == pytest.approx([1.5e-3, -2.25e-3, 0.4e-3])
    with pytest.raises(MeasureError):
        offsets.read_offsets(log, ["s0", "l0", "l1"])
    with pytest.raises(MeasureError):
        offsets.read_offsets("off_s0 = nan\n", ["s0"])
    with pytest.raises(MeasureError):
        offsets.read_offsets("off_s0 = 0.6\n", ["s0"])


def ramp_decisions(thresholds):
    time = np.arange(0, offsets.START_S + (offsets.RAMP_CLOCKS + 2) * offsets.CLOCK_S, 1e-9)
    clock = np.where(((time - 20e-9) % offsets.CLOCK_S) < offsets.CLOCK_S / 2, VDD, 0.0)
    rate = offsets.RAMP_V / (offsets.RAMP_CLOCKS * offsets.CLOCK_S)
    ramp = np.clip(-offsets.RAMP_V / 2 + rate * (time - offsets.START_S), -offsets.RAMP_V / 2, offsets.RAMP_V / 2)
    rises = time[1:][(clock[:-1] < VDD / 2) & (clock[1:] >= VDD / 2)]
    decisions = []
    for threshold in thresholds:
        # each decision is taken at a rising edge and held to the next
        taken = np.interp(rises, time, ramp) > threshold
        held = np.zeros_like(time)
        for edge, high in zip(rises, taken):
            held[time >= edge] = VDD if high else 0.0
        decisions.append(held)
    return time, clock, decisions


def test_latch_thresholds_of_a_known_ramp():
    print("latch thresholds read from the first high decision")
    step = offsets.RAMP_V / offsets.RAMP_CLOCKS
    thresholds = [-7.3e-3, 2.1e-3, 11.0e-3]
    found = offsets.latch_thresholds(*ramp_decisions(thresholds), VDD)
    assert found == pytest.approx(thresholds, abs=step / 2 + 1e-6)
    assert found[0] < found[1] < found[2]


def test_latch_thresholds_outside_the_ramp_fail():
    print("a latch that starts high or never goes high fails")
    for threshold in (-0.04, 0.04):
        with pytest.raises(MeasureError):
            offsets.latch_thresholds(*ramp_decisions([threshold]), VDD)
