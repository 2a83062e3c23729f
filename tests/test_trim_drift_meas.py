"""Known-answer tests of the trim supply drift measurements"""

from pathlib import Path

import pytest

from spice_run import one, run_ngspice

BENCHES = Path(__file__).resolve().parent.parent / "benches"
VDD = 1.2
CLOCK = 250e-9

# timing of benches/trim_drift.sp
TCHAR = 1.5e-6
TSWEEP = 26e-6
TGAP = 0.25e-6
TMOVE = 2e-6
VSTART = 26e-3
VSPAN = 52e-3
VLOW = 1.08
TPHASE = 2 * TSWEEP + TGAP + TMOVE
SLOPE = VSPAN / TSWEEP
TEND = TCHAR + 3 * TPHASE

# ramp starts in the order of the bench: code 00000 up, code 11111 down, then
# 11111 and 00000 at 1.08 V, then 00000 and 11111 at 1.32 V
RAMPS = [
    ("a_nom", TCHAR, "up"),
    ("b_nom", TCHAR + TSWEEP + TGAP, "down"),
    ("b_low", TCHAR + TPHASE, "down"),
    ("a_low", TCHAR + TPHASE + TSWEEP + TGAP, "up"),
    ("a_high", TCHAR + 2 * TPHASE, "up"),
    ("b_high", TCHAR + 2 * TPHASE + TSWEEP + TGAP, "down"),
]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def drift_deck(dec, extra=""):
    lines = [
        "trim drift measurements, known answers",
        ".option num_threads=1",
        f".param vdd={VDD} tclk={CLOCK} tchar={TCHAR} tsweep={TSWEEP} tgap={TGAP} tmove={TMOVE}",
        f".param vstart={VSTART} vspan={VSPAN} vlow={VLOW}",
    ]
    if dec is not None:
        lines.append(f"vdec dec 0 {pwl(dec)}")
    lines += [extra, f".tran 10n {TEND:.6e}", f".include {BENCHES / 'trim_drift_meas.inc'}", ".end", ""]
    return "\n".join(lines)


def edge_time(start, direction, threshold):
    """Decision edge for a threshold on a ramp, half a clock after the ramp passes it."""
    if direction == "up":
        return start + (threshold - VSTART) / SLOPE + CLOCK / 2
    return start + (-VSTART - threshold) / SLOPE + CLOCK / 2


def drift_signal(thresholds, edges=None):
    """Decision for the six thresholds; edges overrides single edge times by ramp name."""
    edges = edges or {}
    points = [(0, 0)]
    level = 0
    for name, start, direction in RAMPS:
        # set the level that the ramp starts from, a little before the ramp
        want = 0 if direction == "up" else VDD
        if level != want:
            points += [(start - 0.5e-6, level), (start - 0.5e-6 + 1e-9, want)]
            level = want
        at = edges.get(name, edge_time(start, direction, thresholds[name]))
        if at is None:
            continue
        points += [(at, level), (at + 1e-9, VDD - level)]
        level = VDD - level
    points.append((TEND, level))
    return points


def expected(thresholds):
    step = {supply: (thresholds["a_" + supply] - thresholds["b_" + supply]) / 31.5 * 1e3
            for supply in ("nom", "low", "high")}
    shifts = {f"shift_{code}_{supply}_mv": (thresholds[f"{code}_{supply}"] - thresholds[f"{code}_nom"]) * 1e3
              for code in ("a", "b") for supply in ("low", "high")}
    drift = max(abs(value) for value in shifts.values())
    pct = 100 * max(abs(step["low"] / step["nom"] - 1), abs(step["high"] / step["nom"] - 1))
    return step, shifts, drift, pct


CASES = {
    # largest move at code 11111 after the drop, larger step change at 1.08 V
    "worst at the drop": {"a_nom": 47.3e-3, "b_nom": -48.1e-3, "b_low": -52.6e-3, "a_low": 50.2e-3,
                          "a_high": 45.9e-3, "b_high": -46.4e-3},
    # largest move at code 00000 after the rise, larger step change at 1.32 V
    "worst at the rise": {"a_nom": 44.0e-3, "b_nom": -50.5e-3, "b_low": -49.8e-3, "a_low": 44.9e-3,
                          "a_high": 39.1e-3, "b_high": -47.7e-3},
}


@pytest.mark.parametrize("case", list(CASES))
def test_drift_known_answer(tmp_path, case):
    thresholds = CASES[case]
    print(f"trim drift: {case}")
    figures, log = run_ngspice(tmp_path, drift_deck(drift_signal(thresholds)))
    step, shifts, drift, pct = expected(thresholds)
    for code in ("a", "b"):
        for supply in ("nom", "low", "high"):
            name = ("va_" if code == "a" else "vb_") + supply
            assert one(figures, name) == pytest.approx(thresholds[f"{code}_{supply}"], abs=2e-5), log
    for supply in ("nom", "low", "high"):
        assert one(figures, f"step_{supply}_mv") == pytest.approx(step[supply], abs=2e-3), log
    for name, value in shifts.items():
        assert one(figures, name) == pytest.approx(value, abs=0.03), log
    assert one(figures, "drift_mv") == pytest.approx(drift, abs=0.03), log
    assert one(figures, "step_drift_pct") == pytest.approx(pct, abs=0.1), log


def test_drift_picks_worst_in_both_orders(tmp_path):
    print("trim drift: the worst move and step change come from either supply")
    results = []
    for case in ("worst at the drop", "worst at the rise"):
        figures, log = run_ngspice(tmp_path, drift_deck(drift_signal(CASES[case])))
        results.append((one(figures, "drift_mv"), one(figures, "step_drift_pct")))
    assert results[0][0] == pytest.approx(4.5, abs=0.03)
    assert results[1][0] == pytest.approx(4.9, abs=0.03)
    assert results[0][1] == pytest.approx(expected(CASES["worst at the drop"])[3], abs=0.1)
    assert results[1][1] == pytest.approx(expected(CASES["worst at the rise"])[3], abs=0.1)


@pytest.mark.parametrize("case", ["no dec", "dec stuck low", "dec stuck high"])
def test_drift_bad_input_fails(tmp_path, case):
    print(f"trim drift: {case} must fail")
    dec = {"no dec": None, "dec stuck low": [(0, 0), (TEND, 0)], "dec stuck high": [(0, VDD), (TEND, VDD)]}[case]
    extra = "rdec dec 0 1k" if dec is None else ""
    figures, log = run_ngspice(tmp_path, drift_deck(dec, extra))
    assert one(figures, "drift_mv") is None, log
    assert one(figures, "step_drift_pct") is None, log


# The decision changes only after the ramp has ended, or has already changed at its start
MISPLACED = {"after the ramp": TSWEEP + 0.1e-6, "at the ramp start": 5e-9}


@pytest.mark.parametrize("where", list(MISPLACED))
@pytest.mark.parametrize("ramp", [name for name, _, _ in RAMPS])
def test_drift_threshold_off_ramp_fails(tmp_path, ramp, where):
    print(f"trim drift: decision change {where} on ramp {ramp} must fail")
    thresholds = CASES["worst at the drop"]
    start = dict((name, begin) for name, begin, _ in RAMPS)[ramp]
    figures, log = run_ngspice(tmp_path, drift_deck(drift_signal(thresholds, {ramp: start + MISPLACED[where]})))
    assert one(figures, "drift_mv") is None, log
    assert one(figures, "step_drift_pct") is None, log
