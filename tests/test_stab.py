"""Loop-gain arithmetic of the stability testbench"""

import numpy as np
import pytest

from shimmer import stab
from shimmer.measure import MeasureError

FREQ = np.logspace(2, 10, 801)


def two_pole(gain, first, second):
    s = 1j * FREQ
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_two_poles():
    print("margin of a two-pole loop")
    for second, expected in ((2e8, None), (5e7, None)):
        loop = two_pole(3000, 1e4, second)
        margin, cross = stab.phase_margin(FREQ, loop)
        exact = 180 - np.degrees(np.arctan(cross / 1e4) + np.arctan(cross / second))
        assert margin == pytest.approx(exact, abs=0.3)
    wide, _ = stab.phase_margin(FREQ, two_pole(3000, 1e4, 2e8))
    narrow, _ = stab.phase_margin(FREQ, two_pole(3000, 1e4, 5e7))
    assert wide > narrow + 10


def test_phase_margin_needs_a_crossing():
    print("a loop below unity must fail")
    with pytest.raises(MeasureError):
        stab.phase_margin(FREQ, two_pole(0.5, 1e4, 1e8))


def synthetic_runs(loop, mode):
    """Voltage and current runs of an ideal break: the load draws no current, so the current run reads zero."""
    one = np.ones_like(loop)
    sign = -1 if mode == "dm" else 1
    load_p, load_n = 0.5 * one, 0.5 * sign * one
    out_p, out_n = -loop * load_p, -loop * load_n
    voltage = [out_p, out_n, load_p, load_n, 0 * one, 0 * one, 0 * one, 0 * one]
    current = [0 * one, 0 * one, 0 * one, 0 * one, 1e-15 * one, 1e-15 * sign * one, 0 * one, 0 * one]
    return voltage, current


def test_tian_ideal_break_gives_voltage_ratio():
    print("an ideal break gives the voltage ratio, in each mode")
    loop = two_pole(3000, 1e4, 2e8)
    for mode in ("dm", "cm"):
        voltage, current = synthetic_runs(loop, mode)
        assert np.allclose(stab.tian(voltage, current, mode), loop, rtol=1e-6)
    voltage, current = synthetic_runs(loop, "dm")
    with np.errstate(divide="ignore", invalid="ignore"):
        assert not np.allclose(stab.tian(voltage, current, "cm"), loop, rtol=1e-2)


def test_read_ac_rejects_bad_files(tmp_path):
    print("missing and short ac records must fail")
    with pytest.raises(MeasureError):
        stab.read_ac(tmp_path / "none.dat")
    (tmp_path / "short.dat").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(MeasureError):
        stab.read_ac(tmp_path / "short.dat")
