"""Chain and reject measurements"""

from pathlib import Path

import numpy as np
import pytest

from shimmer import ladder, measure

CASES = Path(__file__).parent / "cases"
VDD = 1.2
CLOCK = 250e-9


def paper_netlist(tmp_path):
    """A cap_array of the paper's 133-unit set, half p only, as the generator names its ports."""
    names = ["a", "a1d", "a1x", "a1y", "a2", "a3", "a4", "b", "b1", "b2", "d", "d1", "d2", "d3",
             "e", "e1", "e2", "e3", "f", "f1", "f2", "f3", "g", "g1", "g2"]
    counts = dict(ladder.PAPER_SET, a1d=1, a1x=1, a1y=1)
    ports = " ".join(f"{name}_t_p {name}_b_p" for name in names) + " vss"
    lines = [f".subckt cap_array {ports}"]
    for name in names:
        lines += [f"xc{name}{k} {name}_t_p {name}_b_p cap_cmim w=7u l=7u" for k in range(counts[name])]
    lines.append(".ends cap_array")
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def square(time, period, start, level=VDD):
    return np.where((time >= start) & (((time - start) % period) < period / 2), level, 0.0)


def write_chain(folder, gain, amplitude=0.05, wake_period=2.5e-6, ready_at=8e-6, current=-1e-3, mode=None):
    time = np.arange(0, 21e-6, 0.5e-9)
    clock = square(time, CLOCK, 20e-9)
    source = amplitude * np.sin(2 * np.pi * 400e3 * time)
    output = gain * amplitude * np.sin(2 * np.pi * 400e3 * time + 1.0)
    if mode is not None:
        # add a decaying mode from ready on, held from one clock to the next
        pole, size = mode
        index = np.floor((time - 20e-9 - ready_at) / CLOCK) + 1
        decay = np.where(index >= 0, size * np.real(complex(pole) ** np.clip(index, 0, None)), 0.0)
        output = output + decay
    wake = np.where(time > ready_at, square(time, wake_period, 0.3e-6), 0.0)
    wake = np.where(time < ready_at, square(time, 1e-6, 0.0), wake)
    ready = np.where(time > ready_at, VDD, 0.0)
    columns = [output / 2 + 0.6, -output / 2 + 0.6, clock, wake, ready, source / 2, -source / 2, np.full_like(time, current)]
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(folder / "chain.dat", table)


def test_crossings_tell_edges_apart():
    print("checking crossings of a sine")
    time = np.linspace(0, 1e-6, 10001)
    value = np.sin(2 * np.pi * 1e6 * time)
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([1 / 12 * 1e-6], abs=1e-10)
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([5 / 12 * 1e-6], abs=1e-10)
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5, "both")


def test_tone_amplitude_known():
    print("fitting a known tone")
    times = np.arange(40) * CLOCK
    samples = 0.3 * np.sin(2 * np.pi * 400e3 * times + 0.4) + 0.01
    assert measure.tone_amplitude(times, samples, 400e3) == pytest.approx(0.3, rel=1e-9)
    assert measure.tone_amplitude(times, 2 * samples, 400e3) == pytest.approx(0.6, rel=1e-9)


def test_two_tones_separate():
    print("fitting two tones in both orders of size")
    times = np.arange(40) * CLOCK
    for big, small in ((0.2, 0.003), (0.003, 0.2)):
        samples = big * np.sin(2 * np.pi * 400e3 * times) + small * np.cos(2 * np.pi * 1e6 * times + 0.3)
        assert measure.two_tone_amplitudes(times, samples, [400e3, 1e6]) == pytest.approx([big, small], rel=1e-9)


def test_wake_period_after_ready():
    print("measuring the wake period after ready")
    time = np.arange(0, 21e-6, 0.5e-9)
    ready = np.where(time > 8e-6, VDD, 0.0)
    wake = np.where(time > 8e-6, square(time, 2.5e-6, 0.3e-6), square(time, 1e-6, 0.0))
    period, start, _ = measure.wake_period(time, wake, ready, VDD)
    assert period == pytest.approx(2.5e-6, rel=1e-6)
    assert start == pytest.approx(8e-6, abs=1e-9)


def test_wake_period_needs_four_edges():
    print("a short wake record must fail")
    time = np.arange(0, 12e-6, 0.5e-9)
    ready = np.where(time > 8e-6, VDD, 0.0)
    wake = square(time, 2.5e-6, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.wake_period(time, wake, ready, VDD)
    with pytest.raises(measure.MeasureError):
        measure.wake_period(time, wake, np.zeros_like(time), VDD)


def test_mean_power_sign():
    print("supply power from a source current")
    time = np.linspace(0, 1e-6, 101)
    assert measure.mean_power(time, np.full(101, -1e-3), VDD, 0, 1e-6) == pytest.approx(1.2e-3)
    assert measure.mean_power(time, np.full(101, 2e-3), VDD, 0, 1e-6) == pytest.approx(-2.4e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, np.full(101, -1e-3), VDD, 0, 2e-6)


def test_whole_periods():
    print("fit windows of whole periods")
    instants = np.arange(53) * CLOCK
    assert len(measure.whole_periods(instants, 0, [400e3])) == 50
    assert len(measure.whole_periods(instants, 0, [400e3, 1e6])) == 40
    with pytest.raises(measure.MeasureError):
        measure.whole_periods(instants, 0, [300e3])


def test_array_counts(tmp_path):
    print("reading unit counts from a netlist")
    counts = measure.array_counts(paper_netlist(tmp_path))
    assert counts["a"] == 7 and counts["f2"] == 10 and counts["a1"] == 1
    broken = tmp_path / "broken.spice"
    broken.write_text(paper_netlist(tmp_path).read_text().replace("xcf2", "*xcf2"))
    with pytest.raises(measure.MeasureError):
        measure.array_counts(broken)
    with pytest.raises(measure.MeasureError):
        measure.array_counts(CASES / "garbled_wave.dat")


def test_chain_known_answer(tmp_path):
    print("chain figures of a synthetic record")
    netlist = paper_netlist(tmp_path)
    reference = measure.reference_db(netlist, 400e3)
    write_chain(tmp_path, 10 ** ((reference + 0.2) / 20))
    figures = measure.chain(tmp_path, netlist, VDD)
    assert figures["gain_err_db"] == pytest.approx(0.2, abs=0.005)
    assert figures["wake_period_us"] == pytest.approx(2.5, rel=1e-5)
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-6)
    write_chain(tmp_path, 10 ** ((reference - 0.4) / 20))
    assert measure.chain(tmp_path, netlist, VDD)["gain_err_db"] == pytest.approx(0.4, abs=0.005)


def test_chain_fits_the_filter_modes_after_ready(tmp_path):
    print("chain gain with the slowest ladder mode ringing from ready")
    netlist = paper_netlist(tmp_path)
    reference = measure.reference_db(netlist, 400e3)
    slowest = max(measure.ladder_poles(measure.array_counts(netlist)), key=lambda pole: (abs(pole), pole.imag))
    write_chain(tmp_path, 10 ** ((reference + 0.2) / 20), mode=(slowest, 0.03))
    figures = measure.chain(tmp_path, netlist, VDD)
    assert figures["gain_err_db"] == pytest.approx(0.2, abs=0.005)
    assert abs(figures["plain_gain_db"] - figures["gain_db"]) > 0.05


def test_missing_and_garbled_records(tmp_path):
    print("missing and garbled records must fail")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.dat", ["a"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "garbled_wave.dat", ["a"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "three_columns.dat", ["a"])


def test_reject_known_answer(tmp_path):
    print("rejection of a synthetic two-tone record")
    time = np.arange(0, 12.5e-6, 0.5e-9)
    clock = square(time, CLOCK, 20e-9)
    source = 0.025 * np.sin(2 * np.pi * 400e3 * time) + 0.025 * np.sin(2 * np.pi * 1e6 * time)
    for tone, other in ((0.5, 0.01), (0.01, 0.5)):
        output = 0.025 * tone * np.sin(2 * np.pi * 400e3 * time + 0.7) + 0.025 * other * np.cos(2 * np.pi * 1e6 * time)
        columns = [output / 2 + 0.6, -output / 2 + 0.6, clock, source / 2, -source / 2]
        np.savetxt(tmp_path / "reject.dat", np.column_stack([part for column in columns for part in (time, column)]))
        figures = measure.reject(tmp_path, None, VDD, 2.5e-6)
        assert figures["rejection_db"] == pytest.approx(20 * np.log10(tone / other), abs=0.01)


def test_settle_time_of_exponentials():
    print("settling of known exponentials, rising and falling")
    time = np.linspace(0, 1.2e-6, 240001)
    for step in (0.12, -0.12):
        value = np.where(time < 0.1e-6, 0.0, step * (1 - np.exp(-(time - 0.1e-6) / 10e-9)))
        seconds, measured = measure.settle_time(time, value, 0.1e-6, 1.1e-6)
        assert seconds == pytest.approx(10e-9 * np.log(1000), rel=2e-3)
        assert measured == pytest.approx(step, rel=1e-6)
    slow = np.where(time < 0.1e-6, 0.0, 0.12 * (1 - np.exp(-(time - 0.1e-6) / 20e-9)))
    assert measure.settle_time(time, slow, 0.1e-6, 1.1e-6)[0] == pytest.approx(2 * 10e-9 * np.log(1000), rel=2e-3)


def test_settle_rejects_bad_windows():
    print("a flat or cut record must fail")
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.zeros_like(time), 0.1e-6, 0.9e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 0.1e-6, 2e-6)


def held_clock_waves(transfers, hold=0.5e-6):
    """Settle-run columns of held clocks: transfers[k][integrator] = (step, tau) in clock k.

    Each phase has 1 ns linear edges and crosses vdd/2 where its steps start.
    """
    clocks = len(transfers)
    time = np.arange(0, 20e-9 + 2 * clocks * hold + 20e-9, 0.2e-9)
    edges = {"p1": [], "p2": []}
    values = {integrator: np.zeros_like(time) for integrator in "abdefg"}
    for k, transfer in enumerate(transfers):
        first = 20e-9 + 2 * k * hold
        edges["p1"].append((first, first + hold - 2e-9))
        edges["p2"].append((first + hold + 1e-9, first + 2 * hold - 2e-9))
        for integrator, (step, tau) in transfer.items():
            start = edges["p2" if integrator in "adf" else "p1"][-1][0]
            values[integrator] += step * (1 - np.exp(-np.maximum(time - start, 0.0) / tau))
    phases = []
    for name in ("p1", "p2"):
        corners = [(0.0, 0.0)]
        for rise, fall in edges[name]:
            corners += [(rise - 0.5e-9, 0.0), (rise + 0.5e-9, VDD), (fall - 0.5e-9, VDD), (fall + 0.5e-9, 0.0)]
        corners.append((time[-1], 0.0))
        phases.append(np.interp(time, *zip(*corners)))
    columns = []
    for integrator in "abdefg":
        columns += [values[integrator] / 2 + 0.6, -values[integrator] / 2 + 0.6]
    return np.column_stack([part for column in columns + phases for part in (time, column)])


def settle_transfers(taus, step=0.1):
    return {integrator: (step, tau) for integrator, tau in zip("abdefg", taus)}


def test_settle_reads_each_phase(tmp_path):
    print("A, D and F settle in p2 and B, E and G in p1, in one clock and in three")
    equal = [5e-9 * (k + 1) if name in "adf" else 4e-9 * (k + 1) for k, name in enumerate("abdefg")]
    np.savetxt(tmp_path / "settle.dat", held_clock_waves([settle_transfers(equal)]))
    quick = settle_transfers([4e-9] * 6, step=0.02)
    np.savetxt(tmp_path / "settle_tone.dat", held_clock_waves([quick] * 3))
    figures = measure.settle(tmp_path, VDD)
    for integrator, tau in zip("abdefg", equal):
        assert figures[f"settle_{integrator}_ns"] == pytest.approx(tau * 1e9 * np.log(1000), rel=5e-3)
        assert figures[f"settle_{integrator}_tone_ns"] == pytest.approx(4 * np.log(1000), rel=5e-3)
        assert figures[f"step_{integrator}_mv"] == pytest.approx(100, rel=1e-3)


def test_settle_takes_the_worst_clock_of_either_run(tmp_path):
    print("the slowest transfer wins, whichever run and clock holds it")
    fast, slow = settle_transfers([3e-9] * 6), settle_transfers([12e-9] * 6, step=-0.03)
    for equal, tone in (([slow], [fast, fast, fast]), ([fast], [fast, slow, fast]), ([fast], [fast, fast, slow])):
        np.savetxt(tmp_path / "settle.dat", held_clock_waves(equal))
        np.savetxt(tmp_path / "settle_tone.dat", held_clock_waves(tone))
        figures = measure.settle(tmp_path, VDD)
        for integrator in "abdefg":
            assert figures[f"settle_{integrator}_ns"] == pytest.approx(12 * np.log(1000), rel=5e-3)
            assert figures[f"step_{integrator}_mv"] == pytest.approx(-30, rel=1e-3)


def test_settle_skips_steps_under_the_floor(tmp_path):
    print("a 0.4 mV step is not read, and an integrator with no step above 1 mV fails")
    fast = settle_transfers([3e-9] * 6)
    small = dict(fast, b=(0.4e-3, 60e-9))
    np.savetxt(tmp_path / "settle.dat", held_clock_waves([fast]))
    np.savetxt(tmp_path / "settle_tone.dat", held_clock_waves([fast, small, fast]))
    assert measure.settle(tmp_path, VDD)["settle_b_ns"] == pytest.approx(3 * np.log(1000), rel=5e-3)
    np.savetxt(tmp_path / "settle.dat", held_clock_waves([small]))
    np.savetxt(tmp_path / "settle_tone.dat", held_clock_waves([small] * 3))
    with pytest.raises(measure.MeasureError, match="no step of b"):
        measure.settle(tmp_path, VDD)


def test_settle_needs_both_runs(tmp_path):
    print("a missing or garbled run must fail")
    np.savetxt(tmp_path / "settle.dat", held_clock_waves([settle_transfers([3e-9] * 6)]))
    with pytest.raises(measure.MeasureError):
        measure.settle(tmp_path, VDD)
    (tmp_path / "settle_tone.dat").write_text("1e-9 0.6 garbled\n")
    with pytest.raises(measure.MeasureError):
        measure.settle(tmp_path, VDD)


def test_held_clocks_pair_each_p1_with_the_next_p2():
    print("three held clocks give three windows in order, p2 after p1")
    table = held_clock_waves([settle_transfers([3e-9] * 6)] * 3)
    time = table[:, 0]
    waves = {"p1": table[:, 25], "p2": table[:, 27]}
    clocks = measure.held_clocks(time, waves, VDD)
    assert len(clocks) == 3
    for k, (one, two) in enumerate(clocks):
        assert one[0] == pytest.approx(20e-9 + k * 1e-6, abs=1e-12)
        assert one[1] < two[0] < two[1]
        assert two[1] == pytest.approx(20e-9 + (k + 1) * 1e-6 - 2e-9, abs=1e-12)


def test_wake_release_edge_is_not_a_period():
    print("a wake released high at ready does not shorten the period")
    time = np.arange(0, 21e-6, 0.5e-9)
    ready = np.where(time > 7.4e-6, VDD, 0.0)
    tone = square(time, 2.5e-6, 6.9e-6)
    wake = np.where(time > 7.4e-6 + 0.25e-6, tone, 0.0)
    period, _, _ = measure.wake_period(time, wake, ready, VDD)
    # Edges of a sampled square are placed to within half the 0.5 ns grid
    assert period == pytest.approx(2.5e-6, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.wake_period(time, np.where(time > 7.7e-6, VDD, 0.0), ready, VDD)
