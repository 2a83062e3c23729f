"""Genetic search for integer capacitor ratios."""

import argparse
import json
import math
import pathlib
import sys

import numpy as np

from shimmer import ladder

# Denominator limits from Table 3 of "Using a Genetic Algorithm to Optimize
# Capacitance Ratio Approximations in SC Filters", Section 3.1
LIMITS = {"a": (4, 22), "b": (10, 38), "d": (6, 22), "e": (10, 36), "f": (2, 39), "g": (1, 32)}

# Initial guess (18) of the same paper, seeded into every first population
GUESS = {"a": 13, "b": 19, "d": 12, "e": 19, "f": 16, "g": 16}

SEEDS = tuple(range(1, 11))
POPULATION = 80
GENERATIONS = 250
CROSSOVER = 0.6
MUTATION = 0.03
CIRCUIT_GUARD_DB = 0.1

# A gene takes the fewest bits that cover its range, and its code maps
# linearly onto the range, so every denominator can be reached.
BITS = {d: max(1, math.ceil(math.log2(high - low + 1))) for d, (low, high) in LIMITS.items()}
CHROMOSOME_BITS = sum(BITS.values())


def round_half_up(value):
    return np.floor(np.asarray(value, dtype=float) + 0.5).astype(int)


def counts_from_denominators(denominators):
    """Round every numerator for the given denominators, equation (10)."""
    counts = dict(denominators)
    for den in ladder.DENOMINATORS:
        for num in ladder.NUMERATORS[den]:
            counts[num] = int(round_half_up(ladder.IDEAL_RATIOS[num] * denominators[den]))
    return counts


def unit_total(counts):
    """Units of one half, each ratio once, as the paper counts them."""
    return int(sum(counts[k] for k in ladder.DENOMINATORS) + sum(counts[k] for k in ladder.IDEAL_RATIOS))


def decode(bits):
    """Map bit rows (population, CHROMOSOME_BITS) onto denominator columns."""
    bits = np.atleast_2d(bits)
    columns = []
    start = 0
    for den in ladder.DENOMINATORS:
        low, high = LIMITS[den]
        width = BITS[den]
        weights = 1 << np.arange(width - 1, -1, -1)
        code = bits[:, start:start + width] @ weights
        columns.append(low + round_half_up(code * (high - low) / ((1 << width) - 1)))
        start += width
    return np.stack(columns, axis=1)


def encode(denominators):
    """Nearest bit string for a set of denominators."""
    out = []
    for den in ladder.DENOMINATORS:
        low, high = LIMITS[den]
        width = BITS[den]
        code = int(round_half_up((denominators[den] - low) * ((1 << width) - 1) / (high - low)))
        out.extend(int(c) for c in format(code, f"0{width}b"))
    return np.array(out, dtype=int)


class Evaluator:
    """Cost (11) of denominator sets, kept per set for the length of a search."""

    def __init__(self, guard=0.0, freqs=None):
        self.guard = guard
        self.freqs = ladder.passband_grid() if freqs is None else freqs
        self.reference_db = ladder.ideal_reference_db()
        self.ideal_db = ladder.response_db(ladder.IDEAL_RATIOS, self.freqs)
        upper = counts_from_denominators({d: LIMITS[d][1] for d in ladder.DENOMINATORS})
        self.unit_max = unit_total(upper)
        self.alpha = 1.0 / self.unit_max
        self.known = {}

    def figures(self, rows):
        """Penalty terms of each denominator row, batched over rows."""
        rows = np.atleast_2d(rows)
        sets = [counts_from_denominators(dict(zip(ladder.DENOMINATORS, map(int, row)))) for row in rows]
        ratios = {k: np.array([ladder.ratios_of(s)[k] for s in sets]) for k in ladder.IDEAL_RATIOS}
        # A transmission zero landing on a stopband frequency reads as -inf dB
        with np.errstate(divide="ignore"):
            band = ladder.response_db(ratios, self.freqs) - self.reference_db
            edges = ladder.response_db(ratios, [ladder.CENTER_HZ, *ladder.STOP_HZ])
        stop = np.stack([edges[:, 0] - edges[:, 1], edges[:, 0] - edges[:, 2]], axis=1)

        # Distance outside the window and under the stopband bar, as (14)
        low, high = ladder.WINDOW_DB[0] + self.guard, ladder.WINDOW_DB[1] - self.guard
        bar = ladder.STOP_BAR_DB + self.guard
        window_margin = np.minimum(high - band.max(axis=1), band.min(axis=1) - low)
        stop_margin = stop - bar
        excess = np.maximum(-window_margin, -stop_margin.min(axis=1))
        error = np.abs(band + self.reference_db - self.ideal_db).mean(axis=1)
        units = np.array([unit_total(s) for s in sets])
        penalty = np.where(excess > 0, 1 + excess, 0.0)
        cost = units / self.unit_max + penalty + self.alpha * error
        return {
            "sets": sets, "units": units, "cost": cost, "error_db": error,
            "window_margin_db": window_margin, "stop_db": stop, "stop_margin_db": stop_margin,
        }

    def cost(self, rows):
        """Cost of each row, evaluating only sets not seen before."""
        keys = [tuple(int(v) for v in row) for row in rows]
        fresh = sorted({k for k in keys if k not in self.known})
        if fresh:
            for key, value in zip(fresh, self.figures(np.array(fresh))["cost"]):
                self.known[key] = float(value)
        return np.array([self.known[k] for k in keys])


def search(seed, guard=0.0, population=POPULATION, generations=GENERATIONS):
    """One run of the genetic search. Returns the best denominators and cost."""
    rng = np.random.default_rng(seed)
    evaluator = Evaluator(guard)
    pool = rng.integers(0, 2, size=(population, CHROMOSOME_BITS))
    pool[0] = encode(GUESS)

    for _ in range(generations):
        cost = evaluator.cost(decode(pool))
        elite = pool[np.argmin(cost)].copy()

        # Pick parents on a roulette wheel of fitness 1/cost, (17)
        fitness = 1.0 / cost
        parents = pool[rng.choice(population, size=population, p=fitness / fitness.sum())]

        # Cross pairs at one point
        children = parents.copy()
        for i in range(0, population - 1, 2):
            if rng.random() < CROSSOVER:
                cut = rng.integers(1, CHROMOSOME_BITS)
                children[i, cut:] = parents[i + 1, cut:]
                children[i + 1, cut:] = parents[i, cut:]

        # Toggle random bits
        flips = rng.random(children.shape) < MUTATION
        children = np.where(flips, 1 - children, children)

        # Keep the elite in place of the worst child
        child_cost = evaluator.cost(decode(children))
        children[np.argmax(child_cost)] = elite
        pool = children

    cost = evaluator.cost(decode(pool))
    best = decode(pool[np.argmin(cost)])[0]
    return dict(zip(ladder.DENOMINATORS, map(int, best))), float(cost.min())


def best_of_seeds(guard=0.0, seeds=SEEDS, report=print):
    """Run every seed and keep the lowest cost (first seed on a tie)."""
    runs = []
    for seed in seeds:
        denominators, cost = search(seed, guard)
        units = unit_total(counts_from_denominators(denominators))
        report(f"  seed {seed:2d} guard {guard:.2f} dB: cost {cost:.5f}, {units} units, "
               + " ".join(f"{d.upper()}={v}" for d, v in denominators.items()))
        runs.append((cost, seed, denominators))
    cost, seed, denominators = min(runs, key=lambda run: (run[0], run[1]))
    return {"seed": seed, "cost": cost, "guard_db": guard, "denominators": denominators}


def uniform_baseline(guard=0.0, limit=200):
    """Smallest common denominator N whose rounded set passes.

    N below the first value that gives every numerator a unit is skipped,
    because a numerator of zero removes its capacitor.
    """
    evaluator = Evaluator(guard)
    for n in range(1, limit + 1):
        if min(counts_from_denominators({d: n for d in ladder.DENOMINATORS}).values()) < 1:
            continue
        row = np.array([[n] * len(ladder.DENOMINATORS)])
        figures = evaluator.figures(row)
        if figures["cost"][0] < 1:
            return {"n": n, "units": int(figures["units"][0])}
    raise RuntimeError(f"no common denominator up to {limit} passes")


def describe(denominators, guard=0.0):
    """Margins of one set with and without guard."""
    counts = counts_from_denominators(denominators)
    plain = ladder.window_figures(ladder.ratios_of(counts))
    return {
        "counts": counts,
        "units": unit_total(counts),
        "window_margin_db": plain["window_margin_db"],
        "stop_db": plain["stop_db"],
        "stop_margin_db": plain["stop_margin_db"],
        "passes": plain["passes"],
        "passes_guard": ladder.window_figures(ladder.ratios_of(counts), guard)["passes"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/ratio", help="output folder")
    parser.add_argument("--guard", type=float, default=CIRCUIT_GUARD_DB, help="guard of the circuit's set, dB")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Search without and with guard
    print("search without guard")
    plain = best_of_seeds(0.0)
    print(f"search with guard {args.guard} dB")
    guarded = best_of_seeds(args.guard)

    # Compare with uniform rounding
    baseline = uniform_baseline()
    print(f"uniform rounding: N = {baseline['n']}, {baseline['units']} units")

    for label, run in (("best without guard", plain), ("chosen (guard)", guarded)):
        info = describe(run["denominators"], run["guard_db"])
        counts = info["counts"]
        print(f"{label}: seed {run['seed']}, {info['units']} units, "
              f"window margin {info['window_margin_db']:.4f} dB, "
              f"stopband {info['stop_db'][0]:.2f} dB at 100 kHz and {info['stop_db'][1]:.2f} dB at 1 MHz "
              f"(margins {info['stop_margin_db'][0]:.2f} and {info['stop_margin_db'][1]:.2f} dB)")
        for den in ladder.DENOMINATORS:
            print(f"  {den.upper()}={counts[den]}: "
                  + " ".join(f"{n.upper()}={counts[n]}" for n in ladder.NUMERATORS[den]))

    if not describe(guarded["denominators"], guarded["guard_db"])["passes_guard"]:
        print("error: the chosen set misses its guarded window", file=sys.stderr)
        return 1

    # Write the chosen set and its netlist
    from shimmer import cap_netlist
    info = describe(guarded["denominators"], guarded["guard_db"])
    record = {
        "generator": "shimmer/ratio_search.py",
        "guard_db": guarded["guard_db"],
        "seed": guarded["seed"],
        "cost": guarded["cost"],
        "units": info["units"],
        "counts": info["counts"],
        "capacitors": cap_netlist.capacitor_counts(info["counts"]),
        "window_margin_db": info["window_margin_db"],
        "stop_db": {"100k": info["stop_db"][0], "1M": info["stop_db"][1]},
        "stop_margin_db": {"100k": info["stop_margin_db"][0], "1M": info["stop_margin_db"][1]},
        "unguarded_best": {"seed": plain["seed"], "units": describe(plain["denominators"])["units"],
                           "denominators": plain["denominators"]},
        "uniform_baseline": baseline,
    }
    (out / "chosen.json").write_text(json.dumps(record, indent=2) + "\n")
    (out / "cap_array.spice").write_text(cap_netlist.netlist(info["counts"], guarded["guard_db"], guarded["seed"]))
    print(f"wrote {out / 'chosen.json'} and {out / 'cap_array.spice'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
