"""Transistor gain of the agree testbench"""

from pathlib import Path

import numpy as np
import pytest

from shimmer import agree_run, ladder, measure
from test_measure import paper_netlist

CASES = Path(__file__).parent / "cases"
VDD = 1.2
CLOCK = 250e-9
STOP = 5.5e-6
AMPLITUDE = 0.05


def clock_wave(time):
    """p1 high in the first half of each clock from 20 ns, with 1 ns edges, falling through VDD/2 1.5 ns late."""
    phase = (time - 20e-9) % CLOCK
    rise = np.clip(phase / 1e-9, 0, 1)
    fall = np.clip((phase - CLOCK / 2 - 1e-9) / 1e-9, 0, 1)
    return VDD * np.where(time < 20e-9, 0.0, rise - fall)


def write_record(path, gain, stop=STOP, during_p2=None, kick=0.0, corrupt=None):
    """An agree record whose F output holds gain times the source through p1.

    The output steps to its next value 5 ns after p1 falls, as F does when it
    transfers in p2. during_p2, when given, is the gain that the output shows
    instead from that step until the middle of the next p1, so that sampling
    on the wrong edge of p1 reads it. kick scales the output by 1 + kick while
    p1 itself falls, as the charge of the opening switches does.
    """
    time = np.arange(0, stop + 0.25e-9, 0.5e-9)
    source = AMPLITUDE * np.sin(2 * np.pi * 400e3 * time)
    clock = clock_wave(time)
    held = (time - 20e-9 - CLOCK / 2 - 1.5e-9 - 5e-9) // CLOCK
    instant = 20e-9 + CLOCK / 2 + 1.5e-9 + held * CLOCK
    output = gain * AMPLITUDE * np.sin(2 * np.pi * 400e3 * instant + 0.8)
    if during_p2 is not None:
        phase = (time - 20e-9) % CLOCK
        unsettled = (phase >= CLOCK / 2 + 5e-9) | (phase < CLOCK / 4)
        output = np.where(unsettled, during_p2 * AMPLITUDE * np.sin(2 * np.pi * 400e3 * time), output)
    falling = ((time - 20e-9) % CLOCK >= CLOCK / 2 + 1e-9) & ((time - 20e-9) % CLOCK < CLOCK / 2 + 5e-9)
    output = np.where(falling, (1 + kick) * output, output)
    if corrupt is not None:
        output = corrupt(time, output)
    columns = [0.6 + output / 2, 0.6 - output / 2, clock, 0.6 + source / 2, 0.6 - source / 2]
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))
    return path


def test_known_gain(tmp_path):
    print("gain of a record with a known gain, against its integer-ratio reference")
    netlist = paper_netlist(tmp_path)
    reference = measure.reference_db(netlist, 400e3)
    for gain in (0.5, 1.0):
        figures = agree_run.gain_of(write_record(tmp_path / "agree.dat", gain), netlist, VDD, STOP)
        assert figures["gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.01)
        assert figures["ref_gain_db"] == pytest.approx(reference, abs=1e-9)
        assert figures["gain_err_db"] == pytest.approx(abs(20 * np.log10(gain) - reference), abs=0.01)
        assert figures["samples"] == 20


def test_samples_the_end_of_p1(tmp_path):
    print("the output is read where p1 falls, not through p2")
    netlist = paper_netlist(tmp_path)
    path = write_record(tmp_path / "agree.dat", 0.5, during_p2=2.0)
    assert agree_run.gain_of(path, netlist, VDD, STOP)["gain_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)


def test_reads_ahead_of_the_falling_edge(tmp_path):
    print("the output is read before p1 falls, not while the switches open")
    netlist = paper_netlist(tmp_path)
    path = write_record(tmp_path / "agree.dat", 0.5, kick=0.3)
    time, waves = measure.read_wrdata(path, agree_run.NAMES)
    instants, at_edge = measure.sampled_output(time, waves, VDD, before=0.0)
    window = instants >= 0.5e-6
    assert measure.tone_amplitude(instants[window], at_edge[window], 400e3) > 0.6 * AMPLITUDE
    assert agree_run.gain_of(path, netlist, VDD, STOP)["gain_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)


def free_response(counts, start, clocks):
    """x5 of the integer-ratio ladder left to itself from a start state."""
    ratios = ladder.ratios_of(counts)
    state, trace = np.array(start, float), []
    for _ in range(clocks):
        trace.append(state[4])
        state = ladder.step(ratios, state, 0.0, 0.0)
    return np.array(trace)


def test_ladder_poles_describe_the_free_response(tmp_path):
    print("the poles of the ladder reproduce its free response")
    counts = measure.array_counts(paper_netlist(tmp_path))
    poles = agree_run.ladder_poles(counts)
    assert len(poles) == 6 and np.all(np.abs(poles) < 1)
    upper = poles[poles.imag > 0]
    assert len(upper) == 3
    assert np.all((np.angle(upper) * 4e6 / (2 * np.pi) > 100e3) & (np.angle(upper) * 4e6 / (2 * np.pi) < 1e6))
    trace = free_response(counts, [3e-3, -1e-3, 2e-3, 0.5e-3, -2e-3, 1e-3], 20)
    index = np.arange(20)
    basis = np.column_stack([poles[k] ** index for k in range(6)])
    weights, *_ = np.linalg.lstsq(basis, trace.astype(complex), rcond=None)
    assert np.max(np.abs(basis @ weights - trace)) < 1e-12


def test_modes_keep_a_transient_out_of_the_tone(tmp_path):
    print("a preset transient biases the plain fit and not the fit with modes")
    counts = measure.array_counts(paper_netlist(tmp_path))
    poles = agree_run.ladder_poles(counts)
    instants = 20e-9 + CLOCK / 2 + 1.5e-9 + np.arange(2, 22) * CLOCK
    transient = free_response(counts, [9e-3, -3e-3, 6e-3, 1.5e-3, -6e-3, 3e-3], 22)[2:]
    for amplitude in (0.025, 0.05):
        samples = amplitude * np.sin(2 * np.pi * 400e3 * instants + 0.8) + 0.6e-3 + transient
        plain = measure.tone_amplitude(instants, samples, 400e3)
        assert abs(20 * np.log10(plain / amplitude)) > 0.015
        fitted = agree_run.tone_with_modes(instants, samples, 400e3, poles)
        assert fitted == pytest.approx(amplitude, rel=1e-9)


def test_modes_that_hide_the_tone_fail():
    print("a fit that cannot tell the modes from the tone must fail")
    instants = np.arange(20) * CLOCK
    samples = 0.05 * np.sin(2 * np.pi * 400e3 * instants)
    on_tone = np.exp(2j * np.pi * 400e3 * CLOCK) * np.array([0.999, 1.0])
    with pytest.raises(measure.MeasureError):
        agree_run.tone_with_modes(instants, samples, 400e3, on_tone)
    with pytest.raises(measure.MeasureError):
        agree_run.tone_with_modes(instants[:8], samples[:8], 400e3, np.array([0.9 + 0.3j, 0.9 - 0.3j, 0.5 + 0.7j, 0.5 - 0.7j]))


def test_inverted_output_reads_the_same_gain(tmp_path):
    print("an inverted output keeps its magnitude")
    netlist = paper_netlist(tmp_path)
    path = write_record(tmp_path / "agree.dat", -0.8)
    assert agree_run.gain_of(path, netlist, VDD, STOP)["gain_db"] == pytest.approx(20 * np.log10(0.8), abs=0.01)


def test_short_runs_fail(tmp_path):
    print("a run that stops early, or holds too few clocks after the lead, must fail")
    netlist = paper_netlist(tmp_path)
    path = write_record(tmp_path / "agree.dat", 1.0, stop=4e-6)
    with pytest.raises(measure.MeasureError, match="stops"):
        agree_run.gain_of(path, netlist, VDD, STOP)
    with pytest.raises(measure.MeasureError, match="needed"):
        agree_run.gain_of(path, netlist, VDD, 4e-6)


def test_missing_and_garbled_records_fail(tmp_path):
    print("a missing, garbled or empty record must fail")
    netlist = paper_netlist(tmp_path)
    with pytest.raises(measure.MeasureError):
        agree_run.gain_of(tmp_path / "none.dat", netlist, VDD, STOP)
    with pytest.raises(measure.MeasureError):
        agree_run.gain_of(CASES / "agree_truncated.dat", netlist, VDD, 4e-9)
    with pytest.raises(measure.MeasureError):
        agree_run.gain_of(CASES / "garbled_wave.dat", netlist, VDD, 2e-9)
    nan = write_record(tmp_path / "nan.dat", 1.0, corrupt=lambda time, output: output * np.nan)
    with pytest.raises(measure.MeasureError):
        agree_run.gain_of(nan, netlist, VDD, STOP)
    flat = write_record(tmp_path / "flat.dat", 0.0)
    with pytest.raises(measure.MeasureError):
        agree_run.gain_of(flat, netlist, VDD, STOP)


def test_missing_netlist_fails(tmp_path):
    print("a netlist without cap_array must fail")
    path = write_record(tmp_path / "agree.dat", 1.0)
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(measure.MeasureError):
        agree_run.gain_of(path, tmp_path / "empty.spice", VDD, STOP)


def test_render_places_the_corner_first(tmp_path):
    print("the rendered deck reads the header and netlist after its title")
    text = agree_run.DECK.read_text()
    rendered = agree_run.render(text, Path("/root/of/project"), "/run/header.spice", "/run/cells.spice",
                                tmp_path / "agree_preset.spice").splitlines()
    assert rendered[0] == text.splitlines()[0]
    assert rendered[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {tmp_path / 'agree_preset.spice'}" in rendered
    assert not any("$ROOT" in line for line in rendered)
    assert ".include /root/of/project/benches/filter_ready.inc" in rendered
    assert agree_run.stop_time(text) == pytest.approx(STOP)


def test_render_rejects_a_deck_without_title_or_preset(tmp_path):
    print("a deck without its title or its preset include must fail")
    text = agree_run.DECK.read_text()
    args = (Path("/root"), "h.spice", "n.spice", tmp_path / "p.spice")
    with pytest.raises(measure.MeasureError):
        agree_run.render(".include x\n" + text, *args)
    with pytest.raises(measure.MeasureError):
        agree_run.render(text.replace(agree_run.PRESET_INCLUDE, "* no preset"), *args)


def test_stop_time():
    print("stop time of the tran line")
    assert agree_run.stop_time("t\n.control\ntran 1n 5.5u\n.endc\n") == pytest.approx(5.5e-6)
    assert agree_run.stop_time("t\n.tran 2n 6.1e-6\n") == pytest.approx(6.1e-6)
    with pytest.raises(measure.MeasureError):
        agree_run.stop_time("t\ntran 1n 5u\ntran 1n 6u\n")
    with pytest.raises(measure.MeasureError):
        agree_run.stop_time("t\nop\n")


def test_check_log():
    print("a log with a stopped analysis or an error must fail")
    agree_run.check_log("Circuit: agree\nNo. of Data Rows : 5502\n")
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1e-21: cause unrecorded.",
                 "tran simulation(s) aborted",
                 "Error on line 12 or its substitute:"):
        with pytest.raises(measure.MeasureError):
            agree_run.check_log("Circuit: agree\n" + line + "\n")
