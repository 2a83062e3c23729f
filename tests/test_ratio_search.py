"""Ratio search tests."""

import json
import pathlib

import numpy as np
import pytest

from shimmer import ladder, ratio_search

ROOT = pathlib.Path(__file__).resolve().parents[1]
PAPER_DENOMINATORS = {d: ladder.PAPER_SET[d] for d in ladder.DENOMINATORS}


@pytest.fixture(scope="module")
def search_output(tmp_path_factory):
    print("running the search, ten seeds with and without guard")
    out = tmp_path_factory.mktemp("ratio")
    assert ratio_search.main(["--out", str(out)]) == 0
    return out


def test_decode_reaches_every_denominator():
    print("Gray-coded genes cover each range of Table 3")
    for den, (low, high) in ratio_search.LIMITS.items():
        width = ratio_search.BITS[den]
        codes = np.array([[int(c) for c in format(k, f"0{width}b")] for k in range(1 << width)])
        start = sum(ratio_search.BITS[d] for d in ladder.DENOMINATORS[:ladder.DENOMINATORS.index(den)])
        bits = np.zeros((len(codes), ratio_search.CHROMOSOME_BITS), dtype=int)
        bits[:, start:start + width] = codes
        values = ratio_search.decode(bits)[:, ladder.DENOMINATORS.index(den)]
        assert set(values) == set(range(low, high + 1))


def test_encode_round_trip():
    print("encode and decode the paper's set and both range ends")
    low = {d: ratio_search.LIMITS[d][0] for d in ladder.DENOMINATORS}
    high = {d: ratio_search.LIMITS[d][1] for d in ladder.DENOMINATORS}
    for denominators in (PAPER_DENOMINATORS, low, high):
        decoded = ratio_search.decode(ratio_search.encode(denominators))[0]
        assert dict(zip(ladder.DENOMINATORS, decoded)) == denominators


def test_gray_code_steps_by_one_bit():
    print("neighbouring denominators differ in one bit")
    for den in ladder.DENOMINATORS:
        low, high = ratio_search.LIMITS[den]
        for value in range(low, high):
            codes = [ratio_search.encode(dict(PAPER_DENOMINATORS, **{den: v})) for v in (value, value + 1)]
            assert int(np.abs(codes[0] - codes[1]).sum()) == 1


def test_reduced_gain_matches_full_solve():
    print("folded A, D, F solve against the six-state solve, for two sets")
    freqs = np.concatenate([ladder.passband_grid(), [1e5, 8e5, 1e6]])
    for counts in (ladder.PAPER_SET, ratio_search.counts_from_denominators(ratio_search.GUESS)):
        ratios = ladder.ratios_of(counts)
        full = ladder.response(ratios, freqs)
        assert np.allclose(ratio_search.output_gain(ratios, freqs), full, rtol=1e-9, atol=1e-12)


def test_screen_keeps_every_passing_set():
    print("the coarse screen drops failing sets only")
    evaluator = ratio_search.Evaluator()
    rng = np.random.default_rng(5)
    rows = np.stack([rng.integers(low, high + 1, 3000) for low, high in
                     (ratio_search.LIMITS[d] for d in ladder.DENOMINATORS)], axis=1)
    rows = np.vstack([rows, [PAPER_DENOMINATORS[d] for d in ladder.DENOMINATORS]])
    passing = evaluator.figures(rows)["cost"] < 1
    kept = evaluator.screen(rows)
    assert passing.sum() >= 2
    assert np.all(kept[passing])
    assert kept.sum() < len(rows) / 2


def test_fewer_unit_neighbours():
    print("neighbours of the 137-unit set in G alone")
    row = np.array([7, 20, 12, 16, 7, 4])
    trials = ratio_search.fewer_unit_neighbours(row, [5])
    assert sorted(trials[:, 5].tolist()) == [1, 2, 3]
    assert np.all(trials[:, :5] == row[:5])
    evaluator = ratio_search.Evaluator()
    best, cost = ratio_search.local_step(evaluator, row)
    assert ratio_search.unit_total(ratio_search.counts_from_denominators(
        dict(zip(ladder.DENOMINATORS, best)))) == 133


def test_rounding_gives_table_1():
    print("numerators of Table 1 by equation (10)")
    counts = ratio_search.counts_from_denominators(PAPER_DENOMINATORS)
    assert counts == ladder.PAPER_SET
    assert ratio_search.unit_total(counts) == 133


def test_cost_orders_passing_sets_by_units():
    print("cost below 1 for passing sets, fewer units cost less in either order")
    evaluator = ratio_search.Evaluator()
    paper = [PAPER_DENOMINATORS[d] for d in ladder.DENOMINATORS]
    guess = [ratio_search.GUESS[d] for d in ladder.DENOMINATORS]
    for rows in ([paper, guess], [guess, paper]):
        figures = evaluator.figures(np.array(rows))
        assert np.all(figures["cost"] < 1)
        fewer = int(np.argmin(figures["units"]))
        assert int(np.argmin(figures["cost"])) == fewer


def test_cost_penalises_a_failing_set():
    print("a set with every denominator at 4 fails")
    figures = ratio_search.Evaluator().figures(np.array([[4, 10, 6, 10, 4, 4]]))
    assert figures["cost"][0] > 1


def test_guard_narrows_the_window():
    print("the paper's 0.03 dB margin fails a 0.1 dB guard")
    paper = np.array([[PAPER_DENOMINATORS[d] for d in ladder.DENOMINATORS]])
    assert ratio_search.Evaluator(0.0).figures(paper)["cost"][0] < 1
    assert ratio_search.Evaluator(0.1).figures(paper)["cost"][0] > 1


def test_uniform_baseline():
    print("uniform rounding baseline")
    assert ratio_search.uniform_baseline() == {"n": 21, "units": 292}


def enumerated_minimum(guard):
    text = (ROOT / "doc" / "ratio_enumeration.md").read_text()
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) == 10 and cells[0] == f"{guard:.2f}":
            return int(cells[1])
    raise AssertionError(f"no enumerated minimum for a {guard} dB guard")


def test_search_reaches_the_paper_set(search_output):
    print("best of ten seeds without guard: the 133 units of Table 1")
    record = json.loads((search_output / "chosen.json").read_text())
    assert record["unguarded_best"]["units"] == 133 == enumerated_minimum(0.0)
    assert record["unguarded_best"]["denominators"] == PAPER_DENOMINATORS


def test_search_reaches_the_enumerated_minimum(search_output):
    print("best of ten seeds with the circuit's guard against the enumeration")
    record = json.loads((search_output / "chosen.json").read_text())
    assert record["units"] == enumerated_minimum(record["guard_db"])


def test_best_of_ten_seeds(search_output):
    print("best of ten seeds passes and beats uniform rounding")
    record = json.loads((search_output / "chosen.json").read_text())
    best = ratio_search.describe(record["unguarded_best"]["denominators"])
    assert best["passes"]
    assert best["units"] <= record["uniform_baseline"]["units"]
    chosen = ratio_search.describe(record["counts"], record["guard_db"])
    assert chosen["passes_guard"]
    assert record["units"] <= record["uniform_baseline"]["units"]
    assert record["capacitors"]["a1d"] == record["capacitors"]["a1x"] == record["capacitors"]["a1y"]


def test_committed_array_matches_search(search_output):
    print("committed array netlist is the search's output")
    built = (search_output / "cap_array.spice").read_text()
    assert (ROOT / "cells" / "cap_array.spice").read_text() == built
