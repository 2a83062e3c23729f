"""Known-answer tests of the clock generator measurements"""

from pathlib import Path

import pytest

from spice_run import one, run_ngspice

MEAS = Path(__file__).resolve().parent.parent / "benches" / "clkgen_meas.inc"
VDD = 1.2
CLOCK = 250e-9
FIRST_FALL = 30e-9
EDGE = 0.2e-9
STOP = 1.08e-6
PHASES = ("p1", "p1e", "p1q", "p1qe", "p1nq", "p1nqe", "p2", "p2e", "p2q", "p2qe", "p2nq", "p2nqe")

def wave(intervals, active_high=True):
    """PWL of a gate that conducts over each (on, off) interval, edges centred on the times."""
    idle, busy = (0.0, VDD) if active_high else (VDD, 0.0)
    points = [(0.0, idle)]
    for on, off in intervals:
        points += [(on - EDGE / 2, idle), (on + EDGE / 2, busy), (off - EDGE / 2, busy), (off + EDGE / 2, idle)]
    points.append((STOP + 10e-9, idle))
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def schedule(gaps=(5e-9, 5e-9, 5e-9, 5e-9), lead=(1.7e-9, 1.7e-9), late=None, stuck=None):
    """On-intervals of every phase for four clocks.

    gaps holds the gaps of clocks 2 and 3 (p2 off to p1 on, p1 off to p2 on), in the
    order the measurement reads them. late maps a phase to (clock, seconds) by which it
    turns off late in that clock. stuck maps a phase to 'on' or 'off'.
    """
    late = late or {}
    stuck = stuck or {}
    intervals = {name: [] for name in PHASES}
    intervals["pc"] = []
    q_edges = []
    for clock in range(5):
        start = FIRST_FALL + clock * CLOCK
        to_p1, to_p2 = (gaps[0], gaps[1]) if clock == 2 else (gaps[2], gaps[3]) if clock == 3 else (5e-9, 5e-9)
        p1_on, p1_off = start + to_p1, start + CLOCK / 2
        p2_on, p2_off = p1_off + to_p2, start + CLOCK
        selected = "q" if clock % 2 else "nq"
        for side, on, off, lead_side in (("1", p1_on, p1_off, lead[0]), ("2", p2_on, p2_off, lead[1])):
            for name, is_early in ((f"p{side}", False), (f"p{side}e", True), (f"p{side}{selected}", False),
                                   (f"p{side}{selected}e", True)):
                end = off - lead_side if is_early else off
                delay = late.get(name, (None, 0.0))
                if delay[0] == clock:
                    end += delay[1]
                intervals[name].append((on, end))
            if side == "1":
                intervals["pc"].append((on, off))
        q_edges.append(start + 1e-9)
    return intervals, q_edges, stuck


def clkgen_deck(intervals, q_edges, stuck, missing=()):
    lines = ["clkgen measurements, known answers", ".option num_threads=1",
             "vddc vddc 0 1.2", "rdd vddc 0 12k"]
    for name, spans in intervals.items():
        for suffix, active_high in (("", True), ("_b", False)):
            node = name + suffix
            if name == "pc" and suffix:
                continue
            if node in missing:
                continue
            if stuck.get(name) == "on":
                source = wave([(1e-9, STOP + 5e-9)], active_high)
            elif stuck.get(name) == "off":
                source = wave([], active_high)
            else:
                source = wave(spans, active_high)
            lines.append(f"v{node} {node} 0 {source}")
    q_points = [(0.0, 0.0)]
    level = 0.0
    for time in q_edges:
        q_points += [(time - EDGE / 2, level), (time + EDGE / 2, VDD - level)]
        level = VDD - level
    q_points.append((STOP + 10e-9, level))
    lines.append("vq q 0 pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in q_points) + ")")
    lines += [".control", "set num_threads=1", f"tran 0.1n {STOP:.6e}", f".include {MEAS}", ".endc", ".end", ""]
    return "\n".join(lines)


def test_gap_known_answer(tmp_path):
    print("clkgen: gaps of 4, 6, 7 and 8 ns, leads of 1.7 and 2.3 ns")
    figures, log = run_ngspice(tmp_path, clkgen_deck(*schedule((4e-9, 6e-9, 7e-9, 8e-9), (1.7e-9, 2.3e-9))))
    assert one(figures, "gap_ns") == pytest.approx(4.0, abs=0.02), log
    assert one(figures, "early_ns") == pytest.approx(1.7, abs=0.02), log
    assert one(figures, "q_half_ns") == pytest.approx(250.0, abs=0.05), log
    assert one(figures, "q_before_p1_ns") == pytest.approx(3.0, abs=0.02), log
    assert one(figures, "idd_ua") == pytest.approx(100.0, rel=1e-3), log


@pytest.mark.parametrize("gaps, worst", [
    ((8e-9, 7e-9, 6e-9, 3.5e-9), 3.5),
    ((6e-9, 3.5e-9, 8e-9, 7e-9), 3.5),
    ((7e-9, 8e-9, 3.2e-9, 6e-9), 3.2),
])
def test_gap_takes_least_in_any_position(tmp_path, gaps, worst):
    print(f"clkgen: gaps {[round(gap * 1e9, 1) for gap in gaps]} ns, least {worst} ns")
    figures, log = run_ngspice(tmp_path, clkgen_deck(*schedule(gaps)))
    assert one(figures, "gap_ns") == pytest.approx(worst, abs=0.02), log


@pytest.mark.parametrize("leads, worst", [((2.4e-9, 1.1e-9), 1.1), ((1.1e-9, 2.4e-9), 1.1)])
def test_early_takes_least_in_either_order(tmp_path, leads, worst):
    print(f"clkgen: leads {leads[0] * 1e9:.1f} and {leads[1] * 1e9:.1f} ns")
    figures, log = run_ngspice(tmp_path, clkgen_deck(*schedule(lead=leads)))
    assert one(figures, "early_ns") == pytest.approx(worst, abs=0.02), log


# p1qe ends 1.7 ns before p1, so 2 ns late leaves it 0.3 ns after p1
@pytest.mark.parametrize("phase, clock, expected", [("p2nq", 2, 3.0), ("p2q", 1, 3.0), ("p1qe", 3, 4.7)])
def test_gap_follows_a_late_qualified_phase(tmp_path, phase, clock, expected):
    print(f"clkgen: {phase} turns off 2 ns late in clock {clock}")
    figures, log = run_ngspice(tmp_path, clkgen_deck(*schedule(late={phase: (clock, 2e-9)})))
    assert one(figures, "gap_ns") == pytest.approx(expected, abs=0.02), log


def test_overlap_reads_negative(tmp_path):
    print("clkgen: p1 turns on 2 ns before p2 turns off")
    figures, log = run_ngspice(tmp_path, clkgen_deck(*schedule((5e-9, 5e-9, -2e-9, 5e-9))))
    assert one(figures, "gap_ns") == pytest.approx(-2.0, abs=0.02), log


@pytest.mark.parametrize("case", ["p2 missing", "p1_b missing", "p1 stuck on", "p2q stuck on", "q missing"])
def test_bad_phase_fails(tmp_path, case):
    print(f"clkgen: {case} must fail")
    intervals, q_edges, stuck = schedule()
    name, state = case.split(" ", 1)
    missing = (name,) if state == "missing" else ()
    if state == "stuck on":
        stuck = {name: "on"}
    if name == "q":
        q_edges = []
    figures, log = run_ngspice(tmp_path, clkgen_deck(intervals, q_edges, stuck, missing))
    if name == "q":
        q_half = one(figures, "q_half_ns")
        assert q_half is None or q_half < 0, log
        return
    gap = one(figures, "gap_ns")
    assert gap is None or gap < 0, log
