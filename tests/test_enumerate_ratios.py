"""Exhaustive ratio search tests."""

import itertools

import numpy as np
import pytest

from shimmer import enumerate_ratios, ladder, ratio_search

# Three values around each denominator of the paper's set
NEAR_PAPER = {"a": (6, 8), "b": (19, 21), "d": (11, 13), "e": (15, 17), "f": (6, 8), "g": (1, 3)}


def brute_force(guard, limits, bound):
    rows = np.array(list(itertools.product(*(range(low, high + 1) for low, high in limits.values()))))
    figures = ratio_search.Evaluator(guard).figures(rows)
    keep = (figures["cost"] < 1) & (figures["units"] <= bound)
    return sorted((int(u), tuple(map(int, r))) for u, r in zip(figures["units"][keep], rows[keep]))


def test_sets_up_to_bound():
    print("rows within a unit bound, fewest first")
    rows, totals = enumerate_ratios.sets_up_to(140, NEAR_PAPER)
    every = list(itertools.product(*(range(low, high + 1) for low, high in NEAR_PAPER.values())))
    units = [ratio_search.unit_total(ratio_search.counts_from_denominators(dict(zip(ladder.DENOMINATORS, r))))
             for r in every]
    assert len(rows) == sum(u <= 140 for u in units)
    assert np.all(np.diff(totals) >= 0)
    for row, total in zip(rows, totals):
        assert total == units[every.index(tuple(row))]


@pytest.mark.parametrize("guard", [0.0, 0.1])
def test_matches_brute_force(guard):
    print(f"reduced range at a {guard} dB guard against a brute-force pass")
    found = enumerate_ratios.passing_sets(guard, 160, NEAR_PAPER, report=lambda *_: None)
    expected = brute_force(guard, NEAR_PAPER, 160)
    assert sorted((f["units"], tuple(f["denominators"].values())) for f in found) == expected


def test_minimum_near_the_paper_set():
    print("fewest units near the paper's set: 133, Table 1")
    fewest, best, _ = enumerate_ratios.minimum(0.0, 160, NEAR_PAPER, report=lambda *_: None)
    assert fewest == 133
    assert [b["denominators"] for b in best] == [{d: ladder.PAPER_SET[d] for d in ladder.DENOMINATORS}]


def test_no_passing_set_fails():
    print("a bound below every passing set")
    with pytest.raises(RuntimeError):
        enumerate_ratios.minimum(0.0, 120, NEAR_PAPER, report=lambda *_: None)
