"""Power-up settling measurement"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shimmer import powerup
from shimmer.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
CLOCK = 250e-9
P1_START = 20e-9
STOP = 8e-6
# p1 falls between two points of the 1 ns grid, and is read 10 ns earlier
FIRST_READ = P1_START + CLOCK / 2 - 0.5e-9 - 10e-9


def p1_wave(time):
    return np.where(((time - P1_START) % CLOCK) < CLOCK / 2, VDD, 0.0)


def step(time, final, offset, until):
    return np.where(time < until, final + offset, final)


def settled_waves(time):
    """Every net at its resting level from the start."""
    waves = {"vcmo": np.full_like(time, VDD / 2), "vcmi": np.full_like(time, VDD / 4), "p1": p1_wave(time)}
    for state in powerup.STATES:
        waves[state + "p"] = np.full_like(time, VDD / 2 + 0.01)
        waves[state + "n"] = np.full_like(time, VDD / 2 - 0.01)
    return waves


def write_run(folder, waves, end=STOP, step_s=1e-9, deck_stop="8u"):
    time = np.arange(0, end + step_s / 2, step_s)
    columns = [waves[name](time) if callable(waves[name]) else waves[name] for name in powerup.NAMES]
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(folder / "powerup.dat", table)
    (folder / "run.sp").write_text(f"title\n.control\ntran 1n {deck_stop}\n.endc\n.end\n")


def first_read_after(instant):
    """The first read instant (10 ns before a fall of p1) at or after a time."""
    reads = FIRST_READ + CLOCK * np.arange(100)
    return float(reads[reads >= instant][0])


def grid():
    return np.arange(0, STOP + 0.5e-9, 1e-9)


def test_spice_numbers():
    print("reading SPICE numbers and stop times")
    assert powerup.spice_number("40u") == pytest.approx(40e-6)
    assert powerup.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert powerup.spice_number("2e-6") == pytest.approx(2e-6)
    assert powerup.spice_number("20ns") == pytest.approx(20e-9)
    with pytest.raises(MeasureError):
        powerup.spice_number("forty")


def test_stop_time_of_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n* tran 1n 99u\n.control\nsave v(a)\ntran 1n 40u\n.endc\n")
    assert powerup.stop_time(deck) == pytest.approx(40e-6)
    deck.write_text("title\n.tran 20n 140u\n.end\n")
    assert powerup.stop_time(deck) == pytest.approx(140e-6)
    deck.write_text("title\n.op\n.end\n")
    with pytest.raises(MeasureError):
        powerup.stop_time(deck)
    with pytest.raises(MeasureError):
        powerup.stop_time(tmp_path / "missing.sp")


def test_samples_before_the_fall_of_p1():
    print("sampling 10 ns before each fall of p1, common mode and differential apart")
    time = grid()
    waves = settled_waves(time)
    waves["vcmo"] = time.copy()
    waves["x2p"] = VDD / 2 + 0.03 + 0.0 * time
    waves["x2n"] = VDD / 2 - 0.03 + 0.02 + 0.0 * time
    instants, nets = powerup.sampled_nets(time, waves, VDD)
    expected = FIRST_READ + CLOCK * np.arange(len(instants))
    assert instants == pytest.approx(expected, abs=1e-12)
    assert nets["vcmo"] == pytest.approx(expected, abs=1e-12)
    assert nets["x2_cm"] == pytest.approx(VDD / 2 + 0.01)
    assert nets["x2_dm"] == pytest.approx(0.04)


def test_settling_times_known(tmp_path):
    print("settling times of stepped nets, read on the clock grid")
    time = grid()
    waves = settled_waves(time)
    waves["vcmo"] = step(time, VDD / 2, -0.08, 2.2e-6)
    waves["vcmi"] = step(time, VDD / 4, 0.004, 6.0e-6)
    waves["x3p"] = step(time, VDD / 2 + 0.01, -0.03, 3.1e-6)
    waves["x3n"] = step(time, VDD / 2 - 0.01, -0.03, 3.1e-6)
    waves["x5p"] = step(time, VDD / 2 + 0.01, 0.004, 4.6e-6)
    waves["x5n"] = step(time, VDD / 2 - 0.01, -0.004, 4.6e-6)
    write_run(tmp_path, waves)
    figures = powerup.powerup(tmp_path, VDD, STOP)
    assert figures["vcmo_us"] == pytest.approx((first_read_after(2.2e-6) - 1e-6) * 1e6, abs=1e-6)
    assert figures["vcmi_us"] == 0.0
    assert figures["x3_cm_us"] == pytest.approx((first_read_after(3.1e-6) - 1e-6) * 1e6, abs=1e-6)
    assert figures["x3_dm_us"] == 0.0
    assert figures["x5_cm_us"] == 0.0
    assert figures["x5_dm_us"] == pytest.approx((first_read_after(4.6e-6) - 1e-6) * 1e6, abs=1e-6)
    assert figures["powerup_us"] == figures["x5_dm_us"]


def test_largest_in_both_orders(tmp_path):
    print("powerup_us takes the latest net in either order")
    time = grid()
    for late, early in (("vcmo", "x6"), ("x6", "vcmo")):
        waves = settled_waves(time)
        times = {late: 5.1e-6, early: 2.6e-6}
        waves["vcmo"] = step(time, VDD / 2, 0.02, times["vcmo"])
        waves["x6p"] = step(time, VDD / 2 + 0.01, 0.01, times["x6"])
        waves["x6n"] = step(time, VDD / 2 - 0.01, -0.01, times["x6"])
        write_run(tmp_path, waves)
        figures = powerup.powerup(tmp_path, VDD, STOP)
        assert figures["powerup_us"] == pytest.approx((first_read_after(5.1e-6) - 1e-6) * 1e6, abs=1e-6)
        latest = "vcmo_us" if late == "vcmo" else "x6_dm_us"
        assert figures["powerup_us"] == figures[latest]


def test_drift_at_the_end_fails(tmp_path):
    print("a net still moving over the last microsecond fails")
    time = grid()
    ramp = np.clip((time - (STOP - 1e-6)) / 1e-6, 0, 1)
    # Move x4's common mode, then its differential, by the drift
    for part, shift_p, shift_n in (("cm", 1.0, 1.0), ("dm", 0.5, -0.5)):
        for drift, fails in ((2e-3, True), (0.5e-3, False)):
            waves = settled_waves(time)
            waves["x4p"] = waves["x4p"] + shift_p * drift * ramp
            waves["x4n"] = waves["x4n"] + shift_n * drift * ramp
            write_run(tmp_path, waves)
            if fails:
                with pytest.raises(MeasureError, match=f"x4_{part} still moves"):
                    powerup.powerup(tmp_path, VDD, STOP)
            else:
                assert powerup.powerup(tmp_path, VDD, STOP)["powerup_us"] == 0.0


def test_short_run_fails(tmp_path):
    print("a run that ends before its stop time fails")
    write_run(tmp_path, settled_waves(np.arange(0, 7e-6 + 0.5e-9, 1e-9)), end=7e-6)
    with pytest.raises(MeasureError, match="before its stop time"):
        powerup.powerup(tmp_path, VDD, STOP)


def test_missing_and_garbled_waves_fail(tmp_path):
    print("a missing, short or garbled waveform file fails")
    with pytest.raises(MeasureError):
        powerup.powerup(tmp_path, VDD, STOP)
    time = grid()
    waves = settled_waves(time)
    write_run(tmp_path, waves)
    table = np.loadtxt(tmp_path / "powerup.dat")
    np.savetxt(tmp_path / "powerup.dat", table[:, :-2])
    with pytest.raises(MeasureError):
        powerup.powerup(tmp_path, VDD, STOP)
    waves["x1n"] = np.where(time > 3e-6, np.nan, waves["x1n"])
    write_run(tmp_path, waves)
    with pytest.raises(MeasureError, match="not a number"):
        powerup.powerup(tmp_path, VDD, STOP)
    (tmp_path / "powerup.dat").write_bytes((CASES / "garbled_wave.dat").read_bytes())
    with pytest.raises(MeasureError):
        powerup.powerup(tmp_path, VDD, STOP)


def test_no_clock_fails(tmp_path):
    print("a run in which p1 never falls fails")
    time = grid()
    waves = settled_waves(time)
    waves["p1"] = np.zeros_like(time)
    write_run(tmp_path, waves)
    with pytest.raises(MeasureError, match="p1"):
        powerup.powerup(tmp_path, VDD, STOP)


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "shimmer.powerup"], cwd=Path(__file__).parent.parent,
                          env=environment, capture_output=True, text=True)


def test_main_prints_figures_or_nothing(tmp_path):
    print("the post script prints every figure, or fails and prints none")
    time = grid()
    waves = settled_waves(time)
    waves["vcmo"] = step(time, VDD / 2, 0.02, 2.2e-6)
    write_run(tmp_path, waves)
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(lines) == {"vcmo_us", "vcmi_us", "powerup_us"} | {f"x{k}_{part}_us" for k in range(1, 7) for part in ("cm", "dm")}
    assert float(lines["powerup_us"]) == pytest.approx((first_read_after(2.2e-6) - 1e-6) * 1e6, rel=1e-5)
    write_run(tmp_path, waves, deck_stop="9u")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout
