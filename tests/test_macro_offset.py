"""Whole-macro filter DC and offset at the decision"""

import numpy as np
import pytest

from shimmer import macro_offset
from shimmer.measure import MeasureError

VDD = 1.2
CLOCK = 250e-9
RELEASE = 2e-6
READY = RELEASE + 25.5 * CLOCK + 5e-9
TONE = 390e3


def held_wave(time, dc_before, dc_after, amplitude):
    """x5 that moves at the start of p2 and holds through the next p1."""
    start = np.floor((time - CLOCK / 2) / CLOCK) * CLOCK + CLOCK / 2
    tone = amplitude * np.sin(2 * np.pi * TONE * start + 0.3)
    return np.where(start < READY - CLOCK / 2, dc_before, dc_after + tone)


def write_run(folder, threshold, dc_before=0.012, dc_after=0.011, amplitude=0.02, stop=READY + 8e-6,
              polarity=1, garble=None):
    time = np.arange(0, stop, 0.5e-9)
    p1 = np.where((time % CLOCK) < CLOCK / 2, VDD, 0.0)
    x5 = held_wave(time, dc_before, dc_after, amplitude)
    decided = held_wave(np.floor(time / CLOCK) * CLOCK + 1e-12, dc_before, dc_after, amplitude)
    dec = np.where(polarity * (decided - threshold) > 0, VDD, 0.0)
    ready = np.where(time > READY, VDD, 0.0)
    rst_n = np.where(time > RELEASE, VDD, 0.0)
    wake = np.where(time > READY, dec, 0.0)
    source = amplitude * np.sin(2 * np.pi * TONE * time)
    columns = [0.6 + x5 / 2, 0.6 - x5 / 2, p1, dec, wake, ready, rst_n, 0.6 + source / 2, 0.6 - source / 2]
    table = np.column_stack([part for column in columns for part in (time, column)])
    if garble is not None:
        table = garble(table)
    np.savetxt(folder / "macro_offset.dat", table)


@pytest.mark.parametrize("threshold", [0.0125, 0.0085])
def test_known_threshold_and_dc(tmp_path, threshold):
    print(f"reading a run with its threshold at {threshold * 1e3:.1f} mV")
    write_run(tmp_path, threshold)
    figures = macro_offset.macro_offset(tmp_path, VDD)
    assert figures["dc_x5_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["dc_after_mv"] == pytest.approx(11.0, abs=0.3)
    assert figures["tone_mv"] == pytest.approx(20.0, rel=0.03)
    assert figures["trim_clocks"] == pytest.approx(25.52, abs=0.01)
    assert 0 < figures["bracket_mv"] < 4
    offset = threshold * 1e3 - 11.0
    assert abs(figures["decision_offset_mv"] - offset) <= figures["bracket_mv"] / 2 + 0.3
    assert figures["threshold_mv"] - figures["bracket_mv"] / 2 <= threshold * 1e3
    assert threshold * 1e3 <= figures["threshold_mv"] + figures["bracket_mv"] / 2


def test_offset_sign_and_size(tmp_path):
    print("telling offsets of both signs and twice the size apart")
    offsets = {}
    for offset in (-0.004, 0.004, 0.008):
        folder = tmp_path / f"offset{offset}"
        folder.mkdir()
        write_run(folder, 0.011 + offset)
        offsets[offset] = macro_offset.macro_offset(folder, VDD)["decision_offset_mv"]
    assert offsets[-0.004] < -2 < 2 < offsets[0.004] < 6 < offsets[0.008]


def test_dc_before_ready_not_after(tmp_path):
    print("taking the DC from the clocks before ready")
    write_run(tmp_path, 0.0, dc_before=-0.007, dc_after=0.0)
    assert macro_offset.macro_offset(tmp_path, VDD)["dc_x5_mv"] == pytest.approx(-7.0, abs=1e-6)


def test_bracket_orders():
    print("bracketing in both orders of the inputs")
    held = np.array([0.004, -0.003, 0.001, -0.0005, 0.002])
    high = held > 0.0007
    assert macro_offset.threshold_bracket(held, high) == (-0.0005, 0.001)
    assert macro_offset.threshold_bracket(held[::-1], high[::-1]) == (-0.0005, 0.001)


def test_bracket_inverted_or_empty_fails():
    print("failing on inverted and empty brackets")
    held = np.array([0.001, 0.002, 0.003])
    with pytest.raises(MeasureError, match="inverted"):
        macro_offset.threshold_bracket(held, np.array([False, True, False]))
    with pytest.raises(MeasureError, match="empty"):
        macro_offset.threshold_bracket(held, np.zeros(3, bool))
    with pytest.raises(MeasureError, match="empty"):
        macro_offset.threshold_bracket(held, np.ones(3, bool))


def test_swapped_decision_fails(tmp_path):
    print("failing on a decision of the wrong sign")
    write_run(tmp_path, 0.011, polarity=-1)
    with pytest.raises(MeasureError, match="inverted"):
        macro_offset.macro_offset(tmp_path, VDD)


def test_decision_that_never_toggles_fails(tmp_path):
    print("failing on a decision stuck low")
    write_run(tmp_path, 0.1)
    with pytest.raises(MeasureError, match="empty"):
        macro_offset.macro_offset(tmp_path, VDD)


def test_fit_over_whole_periods():
    print("fitting a tone and offset over whole periods")
    times = np.arange(200) * CLOCK
    samples = 0.02 * np.sin(2 * np.pi * TONE * times + 1.1) - 0.003
    tone, offset, periods = macro_offset.tone_and_offset(times, samples, TONE, 1e-6)
    assert tone == pytest.approx(0.02, rel=1e-9)
    assert offset == pytest.approx(-0.003, abs=1e-12)
    assert periods == int((times[-1] - 1e-6) * TONE)


def test_short_run_fails(tmp_path):
    print("failing on a run that stops one tone period after ready")
    write_run(tmp_path, 0.011, stop=READY + 3e-6)
    with pytest.raises(MeasureError, match="whole tone periods"):
        macro_offset.macro_offset(tmp_path, VDD)


def test_run_without_ready_fails(tmp_path):
    print("failing on a run that ends before ready")
    write_run(tmp_path, 0.011, stop=READY - 1e-6)
    with pytest.raises(MeasureError, match="ready never rises"):
        macro_offset.macro_offset(tmp_path, VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    print("failing on a missing file, a short table and a garbled value")
    with pytest.raises(MeasureError, match="no such file"):
        macro_offset.macro_offset(tmp_path, VDD)
    write_run(tmp_path, 0.011, garble=lambda table: table[:, :-2])
    with pytest.raises(MeasureError, match="columns"):
        macro_offset.macro_offset(tmp_path, VDD)
    (tmp_path / "macro_offset.dat").write_text("0 0.6 0 0.6 0 0 0 0 0 0 0 0 0 0 0 0 0 0\n1e-9 x 1e-9 0.6\n")
    with pytest.raises(MeasureError):
        macro_offset.macro_offset(tmp_path, VDD)


def test_main_prints_figures_and_fails_without_data(tmp_path, monkeypatch, capsys):
    print("printing every figure and exiting non-zero without data")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        macro_offset.main([])
    assert stop.value.code not in (0, None)
    write_run(tmp_path, 0.012)
    macro_offset.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for name in ("dc_x5_mv", "trim_clocks", "decision_offset_mv", "bracket_mv"):
        assert np.isfinite(float(printed[name]))
