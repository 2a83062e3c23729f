"""Known-answer tests of the trim, trim step and start-up measurements"""

import re
from pathlib import Path

import pytest

from spice_run import one, run_ngspice

BENCHES = Path(__file__).resolve().parent.parent / "benches"
VDD = 1.2
CLOCK = 250e-9

# timing of the trim testbenches, read from their shared parameters
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def bench_params(path):
    params = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\.param\s+(\w+)=([-+0-9.e]+)([fpnumk]?)\s*$", line, re.IGNORECASE)
        if match:
            params[match.group(1).lower()] = float(match.group(2)) * SCALE.get(match.group(3).lower(), 1.0)
    return params


TRIM = bench_params(BENCHES / "trim_slicer.inc")
TRST = TRIM["trst"]
TPOST = TRIM["tpost"]
TLEAD = TRIM["tlead"]
TRAMP = TRIM["tramp"]
VPOST = TRIM["vpost"]
TCLK0 = TRIM["tclk0"]
TPRE = TRIM["tpre"]
VPRE = TRIM["vpre"]
VFINE = TRIM["vfine"]
NCOARSE = int(TRIM["ncoarse"])
NFINE = int(TRIM["nfine"])
DECISION_DELAY = 6e-9

# timing of benches/trim_step.sp
TCHAR = 1.5e-6
TSWEEP = 13.75e-6
VSTART = 25e-3
VSPAN = 55e-3

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def step_up(at, low=0.0, high=VDD, edge=1e-9):
    return [(0, low), (at, low), (at + edge, high)]


def pulse_at(at, width, edge=1e-9):
    return [(0, 0), (at, 0), (at + edge, VDD), (at + width, VDD), (at + width + edge, 0)]


# trim

def trim_deck(ready=None, wake=None, dec=None, extra=""):
    names = ("vdd", "tclk", "trst", "tpost", "tlead", "tramp", "vpost", "tpre", "vpre", "vfine", "ncoarse", "nfine")
    values = {"vdd": VDD, "tclk": CLOCK, **TRIM}
    lines = [
        "trim measurements, known answers",
        ".option num_threads=1",
        ".param " + " ".join(f"{name}={values[name]:.6g}" for name in names),
        f"vib ib_trim 0 {pwl([(0, 0), (1e-6, 0.55), (30e-6, 0.55)])}",
    ]
    for name, points in (("ready", ready), ("wake", wake), ("dec", dec)):
        if points is not None:
            lines.append(f"v{name} {name} 0 {pwl(points)}")
    lines += [extra, "rload ib_trim 0 1meg", f".tran 5n {TPOST + TLEAD + TRAMP + 1e-6:.6e}",
              f".include {BENCHES / 'trim_meas.inc'}", ".end", ""]
    return "\n".join(lines)


def wake_time(offset):
    """Rise of wake for a slicer whose decision flips at a differential input of offset."""
    slope = 2 * VPOST / TRAMP
    decision = TPOST + TLEAD + (offset + VPOST) / slope + CLOCK / 2
    return decision + CLOCK / 2


def pre_ramp(time):
    """Differential input of the untrimmed ramp at a time, as the bench's source draws it."""
    coarse, fine = NCOARSE * CLOCK, NFINE * CLOCK
    points = [(TPRE, -VPRE), (TPRE + coarse, -VFINE), (TPRE + coarse + fine, VFINE), (TPRE + 2 * coarse + fine, VPRE)]
    if time <= points[0][0]:
        return -VPRE
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return VPRE


def dec_time(offset):
    """Rise of dec at the first clocked decision above the offset on the untrimmed ramp."""
    clock = 0
    while TCLK0 + clock * CLOCK < TPRE:
        clock += 1
    while TCLK0 + clock * CLOCK < TRST:
        decision = TCLK0 + clock * CLOCK + DECISION_DELAY
        if pre_ramp(decision) > offset:
            return decision + 1e-9
        clock += 1
    raise ValueError(f"an offset of {offset} lies beyond the ramp")


def pre_step(offset):
    """Ramp step between the two decisions around an offset."""
    rise = dec_time(offset) - 1e-9
    return pre_ramp(rise) - pre_ramp(rise - CLOCK)


def good_trim(offset=1.6e-3, offset_pre=-7.0e-3, clocks=25.5):
    ready = step_up(TRST + clocks * CLOCK)
    wake = [(0, 0), (2e-6, 0), (2e-6 + 1e-9, VDD), (2.5e-6, VDD), (2.5e-6 + 1e-9, 0)]
    wake += pulse_at(wake_time(offset), 1e-6)[1:]
    dec = [(0, 0), (TPRE - 0.2e-6, 0), (TPRE - 0.2e-6 + 1e-9, VDD), (TPRE + 0.3e-6, VDD), (TPRE + 0.3e-6 + 1e-9, 0)]
    dec += step_up(dec_time(offset_pre))[1:]
    return ready, wake, dec


@pytest.mark.parametrize("offset, offset_pre", [(1.6e-3, -7.0e-3), (-0.7e-3, 11.0e-3)])
def test_trim_known_answer(tmp_path, offset, offset_pre):
    print(f"trim: offset {offset * 1e3:+.2f} mV, untrimmed {offset_pre * 1e3:+.2f} mV")
    figures, log = run_ngspice(tmp_path, trim_deck(*good_trim(offset, offset_pre)))
    assert one(figures, "trim_clocks") == pytest.approx(25.5, abs=0.05), log
    assert one(figures, "offset_mv") == pytest.approx(abs(offset) * 1e3, abs=0.03), log
    tolerance = pre_step(offset_pre) * 1e3 / 2 + 0.02
    assert one(figures, "offset_pre_mv") == pytest.approx(abs(offset_pre) * 1e3, abs=tolerance), log
    assert one(figures, "v_ib_rst") == pytest.approx(0.55, abs=1e-3)


@pytest.mark.parametrize("offset_pre", [0.3e-3, -0.6e-3, 0.05e-3, -2.9e-3, 3.6e-3, -5.3e-3, 17.0e-3])
def test_untrimmed_offset_on_clocked_decisions(tmp_path, offset_pre):
    """Decisions on the clock, so a reading that falls on the ramp's zero or its steps shows."""
    step = pre_step(offset_pre)
    print(f"trim: untrimmed offset {offset_pre * 1e3:+.2f} mV, ramp step there {step * 1e3:.2f} mV")
    figures, log = run_ngspice(tmp_path, trim_deck(*good_trim(offset_pre=offset_pre)))
    reading = one(figures, "offset_pre_mv")
    assert reading is not None, log
    assert reading == pytest.approx(abs(offset_pre) * 1e3, abs=step * 1e3 / 2 + 0.02), log
    if abs(offset_pre) < VFINE:
        assert reading == pytest.approx(abs(offset_pre) * 1e3, abs=0.27), log


def test_untrimmed_fine_readings_follow_the_offset(tmp_path):
    print("trim: untrimmed offsets of 0.1 and 0.9 mV read apart, in both orders")
    readings = []
    for offset_pre in (0.1e-3, 0.9e-3, -0.9e-3, -0.1e-3):
        figures, log = run_ngspice(tmp_path, trim_deck(*good_trim(offset_pre=offset_pre)))
        readings.append(one(figures, "offset_pre_mv"))
        assert readings[-1] is not None, log
    assert readings[1] - readings[0] == pytest.approx(0.8, abs=0.3)
    assert readings[2] - readings[3] == pytest.approx(0.8, abs=0.3)


def test_trim_takes_first_wake_in_either_order(tmp_path):
    for first, second in ((0.4e-3, 2.2e-3), (-1.9e-3, -0.3e-3)):
        print(f"trim: wake rises at {first * 1e3:+.2f} mV, then at {second * 1e3:+.2f} mV")
        ready, _, dec = good_trim()
        wake = pulse_at(wake_time(first), 0.3e-6) + pulse_at(wake_time(second), 0.3e-6)[1:]
        figures, log = run_ngspice(tmp_path, trim_deck(ready, wake, dec))
        assert one(figures, "offset_mv") == pytest.approx(abs(first) * 1e3, abs=0.03), log


def test_trim_clocks_scale(tmp_path):
    print("trim: ready after 12 and 36 clocks")
    for clocks in (12, 36):
        ready, wake, dec = good_trim(clocks=clocks)
        figures, log = run_ngspice(tmp_path, trim_deck(ready, wake, dec))
        assert one(figures, "trim_clocks") == pytest.approx(clocks, abs=0.05), log


@pytest.mark.parametrize("case", ["no wake", "wake stuck low", "wake stuck high", "no ready", "no dec rise"])
def test_trim_bad_input_fails(tmp_path, case):
    print(f"trim: {case} must fail")
    ready, wake, dec = good_trim()
    extra = ""
    if case == "no wake":
        wake = None
        extra = "rwake wake 0 1k"
    elif case == "wake stuck low":
        wake = [(0, 0), (16e-6, 0)]
    elif case == "wake stuck high":
        wake = [(0, VDD), (16e-6, VDD)]
    elif case == "no ready":
        ready = None
    elif case == "no dec rise":
        dec = [(0, VDD), (16e-6, VDD)]
    figures, log = run_ngspice(tmp_path, trim_deck(ready, wake, dec, extra))
    figure = {"no ready": "trim_clocks", "no dec rise": "offset_pre_mv"}.get(case, "offset_mv")
    assert one(figures, figure) is None, log


# trim step

def step_deck(dec, extra=""):
    lines = [
        "trim step measurements, known answers",
        ".option num_threads=1",
        f".param vdd={VDD} tclk={CLOCK} tchar={TCHAR} tsweep={TSWEEP} vstart={VSTART} vspan={VSPAN}",
    ]
    if dec is not None:
        lines.append(f"vdec dec 0 {pwl(dec)}")
    lines += [extra, ".tran 5n 30u", f".include {BENCHES / 'trim_step_meas.inc'}", ".end", ""]
    return "\n".join(lines)


def threshold_times(high, low):
    """Decision edges for thresholds high (code 00000) and low (code 11111 with the half step)."""
    slope = VSPAN / TSWEEP
    rise = TCHAR + (high - VSTART) / slope + CLOCK / 2
    fall = TCHAR + TSWEEP + 0.25e-6 + (-low - VSTART) / slope + CLOCK / 2
    return rise, fall


def step_signal(high, low):
    rise, fall = threshold_times(high, low)
    return [(0, 0), (0.5e-6, 0), (0.5e-6 + 1e-9, VDD), (0.8e-6, VDD), (0.8e-6 + 1e-9, 0),
            (rise, 0), (rise + 1e-9, VDD), (fall, VDD), (fall + 1e-9, 0)]


@pytest.mark.parametrize("high, low", [(50e-3, -45e-3), (38e-3, -60e-3)])
def test_step_known_answer(tmp_path, high, low):
    print(f"trim step: thresholds {high * 1e3:+.1f} and {low * 1e3:+.1f} mV")
    figures, log = run_ngspice(tmp_path, step_deck(step_signal(high, low)))
    assert one(figures, "trim_step_mv") == pytest.approx((high - low) / 31.5 * 1e3, abs=0.01), log
    assert one(figures, "trim_range_mv") == pytest.approx((high - low) / 2 * 1e3, abs=0.2), log
    assert one(figures, "v_hi") == pytest.approx(high, abs=2e-4), log
    assert one(figures, "v_lo") == pytest.approx(low, abs=2e-4), log


@pytest.mark.parametrize("case", ["no dec", "dec stuck low", "dec stuck high"])
def test_step_bad_input_fails(tmp_path, case):
    print(f"trim step: {case} must fail")
    dec = {"no dec": None, "dec stuck low": [(0, 0), (30e-6, 0)], "dec stuck high": [(0, VDD), (30e-6, VDD)]}[case]
    extra = "rdec dec 0 1k" if dec is None else ""
    figures, log = run_ngspice(tmp_path, step_deck(dec, extra))
    assert one(figures, "trim_step_mv") is None, log
    assert one(figures, "trim_range_mv") is None, log


def edge_signal(rise, fall):
    return [(0, 0), (rise, 0), (rise + 1e-9, VDD), (fall, VDD), (fall + 1e-9, 0)]


@pytest.mark.parametrize("case", ["below the up ramp", "beyond the up ramp", "above the down ramp", "beyond the down ramp"])
def test_step_threshold_outside_ramp_fails(tmp_path, case):
    print(f"trim step: threshold {case} must fail")
    rise, fall = threshold_times(50e-3, -45e-3)
    down = TCHAR + TSWEEP + 0.25e-6
    rise, fall = {
        "below the up ramp": (TCHAR + 5e-9, fall),
        "beyond the up ramp": (TCHAR + TSWEEP + 0.1e-6, fall),
        "above the down ramp": (rise, down + 5e-9),
        "beyond the down ramp": (rise, down + TSWEEP + 0.1e-6),
    }[case]
    figures, log = run_ngspice(tmp_path, step_deck(edge_signal(rise, fall)))
    assert one(figures, "trim_step_mv") is None, log
    assert one(figures, "trim_range_mv") is None, log


# start-up

def startup_deck(cases):
    """cases: (meter name, current points or None, end of ramp, print iref) for each case in turn."""
    lines = ["start-up measurements, known answers", ".option num_threads=1"]
    for name, points, _, _ in cases:
        if points is not None:
            lines += [f"i{name} 0 n{name} {pwl(points)}", f"v{name} n{name} 0 0"]
    lines += [".control", "set num_threads=1", "tran 10n 12u", "let window = 40u"]
    for name, _, end, with_iref in cases:
        lines += [f"let iout = i(v{name})", f"let tend = {end}", f"let with_iref = {int(with_iref)}",
                  f'set label = "{name}"', f".include {BENCHES / 'startup_meas.inc'}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def overshoot(peak, final=5e-6, end=0.1e-6, at_end=4e-6):
    """Rises to at_end by end, peaks at 1 us and returns to final at 3 us."""
    return [(0, 0), (end, at_end), (1e-6, peak), (3e-6, final), (12e-6, final)]


def band_exit(peak, final=5e-6):
    """Last instant outside 5% of final on the straight fall from the peak."""
    return 1e-6 + (peak - 1.05 * final) / (peak - final) * 2e-6


def test_startup_known_answer(tmp_path):
    print("start-up: overshoot to 7 uA, settled at 5 uA")
    figures, log = run_ngspice(tmp_path, startup_deck([("ma", overshoot(7e-6), "0.1e-6", True)]))
    assert one(figures, "time_us") == pytest.approx((band_exit(7e-6) - 0.1e-6) * 1e6, abs=0.02), log
    assert one(figures, "iref_ua") == pytest.approx(4.0, abs=0.05), log


def test_startup_takes_last_excursion_in_either_order(tmp_path):
    print("start-up: a large and a small excursion, both orders")
    late_small = [(0, 0), (0.5e-6, 9e-6), (1e-6, 5e-6), (4e-6, 5e-6), (4.5e-6, 5.6e-6), (5e-6, 5e-6), (12e-6, 5e-6)]
    late_large = [(0, 0), (0.5e-6, 5.6e-6), (1e-6, 5e-6), (4e-6, 5e-6), (4.5e-6, 9e-6), (5e-6, 5e-6), (12e-6, 5e-6)]
    cases = [("ma", late_small, "0", False), ("mb", late_large, "0", False)]
    figures, log = run_ngspice(tmp_path, startup_deck(cases))
    small_exit = 4.5e-6 + (5.6e-6 - 5.25e-6) / 0.6e-6 * 0.5e-6
    large_exit = 4.5e-6 + (9e-6 - 5.25e-6) / 4e-6 * 0.5e-6
    assert figures["time_us"] == [pytest.approx(small_exit * 1e6, abs=0.02), pytest.approx(large_exit * 1e6, abs=0.02)], log


def test_startup_reads_ramp_end(tmp_path):
    print("start-up: reference read at the end of a 5 us ramp")
    points = [(0, 0), (5e-6, 3e-6), (6e-6, 6e-6), (12e-6, 6e-6)]
    figures, log = run_ngspice(tmp_path, startup_deck([("ma", points, "5e-6", True)]))
    assert one(figures, "iref_ua") == pytest.approx(3.0, abs=0.05), log
    assert one(figures, "time_us") == pytest.approx((5.9e-6 - 5e-6) * 1e6, abs=0.02), log


def test_startup_dead_or_reversed_fails(tmp_path):
    print("start-up: a dead reference and a reversed meter read as the whole window")
    dead = [(0, 0), (12e-6, 0)]
    reversed_meter = [(time, -value) for time, value in overshoot(7e-6)]
    cases = [("ma", dead, "0.1e-6", True), ("mb", reversed_meter, "0.1e-6", True)]
    figures, log = run_ngspice(tmp_path, startup_deck(cases))
    assert figures["time_us"] == [pytest.approx(40.0), pytest.approx(40.0)], log


def test_startup_missing_meter_fails(tmp_path):
    print("start-up: a missing meter after a good case reads as a dead reference")
    cases = [("ma", overshoot(7e-6), "0.1e-6", True), ("mb", None, "0.1e-6", True)]
    figures, log = run_ngspice(tmp_path, startup_deck(cases))
    assert figures["time_us"] == [pytest.approx((band_exit(7e-6) - 0.1e-6) * 1e6, abs=0.02), pytest.approx(40.0)], log
    assert figures["iref_ua"] == [pytest.approx(4.0, abs=0.05), 0.0], log
    assert "error" in log.lower(), log
