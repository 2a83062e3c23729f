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
    print("gene decoding covers each range of Table 3")
    for den, (low, high) in ratio_search.LIMITS.items():
        width = ratio_search.BITS[den]
        codes = np.array([[int(c) for c in format(k, f"0{width}b")] for k in range(1 << width)])
        start = sum(ratio_search.BITS[d] for d in ladder.DENOMINATORS[:ladder.DENOMINATORS.index(den)])
        bits = np.zeros((len(codes), ratio_search.CHROMOSOME_BITS), dtype=int)
        bits[:, start:start + width] = codes
        values = ratio_search.decode(bits)[:, ladder.DENOMINATORS.index(den)]
        assert set(values) == set(range(low, high + 1))


def test_encode_round_trip():
    print("encode and decode the paper's set")
    decoded = ratio_search.decode(ratio_search.encode(PAPER_DENOMINATORS))[0]
    assert dict(zip(ladder.DENOMINATORS, decoded)) == PAPER_DENOMINATORS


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
