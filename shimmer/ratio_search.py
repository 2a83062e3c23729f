"""Genetic search for integer capacitor ratios."""

import argparse
import itertools
import json
import math
import pathlib
import sys

import numpy as np

from shimmer import ladder

# Denominator limits from Table 3 of "Using a Genetic Algorithm to Optimize
# Capacitance Ratio Approximations in SC Filters", Section 3.1
LIMITS = {"a": (4, 22), "b": (10, 38), "d": (6, 22), "e": (10, 36), "f": (2, 39), "g": (1, 32)}

# Initial guess (18) of the same paper. Seeding it pulled every run onto
# A = 13 and 151 units, so the first populations are random.
GUESS = {"a": 13, "b": 19, "d": 12, "e": 19, "f": 16, "g": 16}

SEEDS = tuple(range(1, 11))
POPULATION = 40
GENERATIONS = 25
CROSSOVER = 0.6
MUTATION = 0.05
NICHE_RADIUS = 2
LOCAL_DEPTH = 3
POLISHED = 8
CIRCUIT_GUARD_DB = 0.1
TRANSITION_HZ = (800e3, 900e3)

# A gene is the Gray code of the denominator's offset from its lower limit,
# so a single bit flip can step any value by one. Codes past the upper limit
# fold back into the range.
BITS = {d: max(1, math.ceil(math.log2(high - low + 1))) for d, (low, high) in LIMITS.items()}
CHROMOSOME_BITS = sum(BITS.values())


def round_half_up(value):
    return np.floor(np.asarray(value, dtype=float) + 0.5).astype(int)


def counts_from_denominators(denominators):
    """Round every numerator for the given denominators, equation (10)."""
    counts = {d: int(denominators[d]) for d in ladder.DENOMINATORS}
    for den in ladder.DENOMINATORS:
        for num in ladder.NUMERATORS[den]:
            counts[num] = int(round_half_up(ladder.IDEAL_RATIOS[num] * denominators[den]))
    return counts


def unit_total(counts):
    """Units of one half, each ratio once, as the paper counts them."""
    return int(sum(counts[k] for k in ladder.DENOMINATORS) + sum(counts[k] for k in ladder.IDEAL_RATIOS))


def integrator_units(den, values):
    """Units that one integrator adds to the total, for each of its denominators."""
    values = np.asarray(values)
    return values + sum(round_half_up(ladder.IDEAL_RATIOS[num] * values) for num in ladder.NUMERATORS[den])


def gray_to_binary(bits):
    out = bits.copy()
    for column in range(1, bits.shape[1]):
        out[:, column] = out[:, column - 1] ^ bits[:, column]
    return out


def decode(bits):
    """Map bit rows (population, CHROMOSOME_BITS) onto denominator columns."""
    bits = np.atleast_2d(bits)
    columns = []
    start = 0
    for den in ladder.DENOMINATORS:
        low, high = LIMITS[den]
        width = BITS[den]
        weights = 1 << np.arange(width - 1, -1, -1)
        code = gray_to_binary(bits[:, start:start + width]) @ weights
        span = high - low + 1
        columns.append(low + np.where(code < span, code, 2 * span - 1 - code) % span)
        start += width
    return np.stack(columns, axis=1)


def encode(denominators):
    """Gray code of a set of denominators."""
    out = []
    for den in ladder.DENOMINATORS:
        low = LIMITS[den][0]
        code = int(denominators[den]) - low
        out.extend(int(c) for c in format(code ^ (code >> 1), f"0{BITS[den]}b"))
    return np.array(out, dtype=int)


def output_gain(ratios, freqs):
    """Complex gain from vin to x5, as ladder.response, with B, E and G eliminated.

    Each delayed state is a multiple of its inputs, so the six equations fold
    into the A, D and F loop alone and Cramer's rule needs no matrix solve.
    """
    r = {k: np.asarray(v, dtype=float)[..., None] for k, v in ratios.items()}
    f = np.asarray(freqs, dtype=float)
    zi = np.exp(-2j * np.pi * f / ladder.CLOCK_HZ)
    u = 1 - zi
    w = zi / u
    m11 = u + r["a2"] + r["a3"] * r["b1"] * w
    m13 = r["a4"] * u + r["a3"] * r["b2"] * w
    m31 = r["d1"] * u + r["d3"] * r["e2"] * w
    m33 = u + r["d3"] * r["e1"] * w
    m35 = r["d2"] * u + r["d3"] * r["e3"] * w
    m53 = r["f3"] * u + r["f2"] * r["g2"] * w
    m55 = u + r["f1"] + r["f2"] * r["g1"] * w
    drive = -r["a1"] * (1 + zi)
    return drive * m31 * m53 / (m11 * (m33 * m55 - m35 * m53) - m13 * m31 * m55)


def row_ratios(rows):
    """Counts and ratios of every denominator row, as arrays over the rows."""
    rows = np.atleast_2d(np.asarray(rows, dtype=int))
    counts = {}
    for column, den in enumerate(ladder.DENOMINATORS):
        counts[den] = rows[:, column]
        for num in ladder.NUMERATORS[den]:
            counts[num] = round_half_up(ladder.IDEAL_RATIOS[num] * rows[:, column])
    ratios = {k: counts[k] / counts[k[0]] for k in ladder.IDEAL_RATIOS}
    units = sum(counts[k] for k in counts)
    return counts, ratios, units


class Evaluator:
    """Cost (11) of denominator sets, kept per set for the length of a search."""

    def __init__(self, guard=0.0, freqs=None):
        self.guard = guard
        self.freqs = ladder.passband_grid() if freqs is None else np.asarray(freqs, dtype=float)
        if self.freqs.size == 0:
            raise ValueError("empty passband grid")
        self.reference_db = ladder.ideal_reference_db()
        self.ideal_db = ladder.response_db(ladder.IDEAL_RATIOS, self.freqs)
        upper = counts_from_denominators({d: LIMITS[d][1] for d in ladder.DENOMINATORS})
        self.unit_max = unit_total(upper)
        self.alpha = 1.0 / self.unit_max
        self.known = {}
        self.polished = {}

    def figures(self, rows):
        """Cost terms of each denominator row, batched over rows."""
        counts, ratios, units = row_ratios(rows)

        # A transmission zero landing on a stopband frequency reads as -inf dB
        with np.errstate(divide="ignore"):
            band = 20 * np.log10(np.abs(output_gain(ratios, self.freqs))) - self.reference_db
            edges = 20 * np.log10(np.abs(output_gain(ratios, [ladder.CENTER_HZ, *ladder.STOP_HZ])))
        stop = np.stack([edges[:, 0] - edges[:, 1], edges[:, 0] - edges[:, 2]], axis=1)

        # Distance outside the window and under the stopband bar, as (14)
        low, high = ladder.WINDOW_DB[0] + self.guard, ladder.WINDOW_DB[1] - self.guard
        bar = ladder.STOP_BAR_DB + self.guard
        window_margin = np.minimum(high - band.max(axis=1), band.min(axis=1) - low)
        stop_margin = stop - bar
        excess = np.maximum(-window_margin, -stop_margin.min(axis=1))
        error = np.abs(band + self.reference_db - self.ideal_db).mean(axis=1)
        penalty = np.where(excess > 0, 1 + excess, 0.0)
        cost = units / self.unit_max + penalty + self.alpha * error
        return {
            "counts": counts, "units": units, "cost": cost, "error_db": error,
            "window_margin_db": window_margin, "stop_db": stop, "stop_margin_db": stop_margin,
        }

    def screen(self, rows):
        """False for rows that already miss the window or the bar on every eighth grid point.

        A set that misses on part of the grid misses on all of it, so the
        screen drops no passing set and saves most of the work in a sweep.
        """
        rows = np.atleast_2d(rows)
        keep = np.ones(len(rows), dtype=bool)
        low, high = ladder.WINDOW_DB[0] + self.guard, ladder.WINDOW_DB[1] - self.guard
        bar = ladder.STOP_BAR_DB + self.guard

        # Check a coarse grid first, then a finer one on what is left
        for stride in (40, 8):
            index = np.nonzero(keep)[0]
            _, ratios, _ = row_ratios(rows[index])
            with np.errstate(divide="ignore"):
                band = 20 * np.log10(np.abs(output_gain(ratios, self.freqs[::stride]))) - self.reference_db
                edges = 20 * np.log10(np.abs(output_gain(ratios, [ladder.CENTER_HZ, *ladder.STOP_HZ])))
            keep[index] = ((band.max(axis=1) <= high) & (band.min(axis=1) >= low)
                           & (edges[:, 0] - edges[:, 1] >= bar) & (edges[:, 0] - edges[:, 2] >= bar))
        return keep

    def cost(self, rows):
        """Cost of each row, evaluating only sets not seen before."""
        keys = [tuple(int(v) for v in row) for row in rows]
        fresh = sorted({k for k in keys if k not in self.known})
        if fresh:
            for key, value in zip(fresh, self.figures(np.array(fresh))["cost"]):
                self.known[key] = float(value)
        return np.array([self.known[k] for k in keys])


def sweep_genes(evaluator, row):
    """Move one denominator at a time across its whole range while the cost falls."""
    best = np.array(row)
    best_cost = evaluator.cost(best[None])[0]
    improved = True
    while improved:
        improved = False
        for column, den in enumerate(ladder.DENOMINATORS):
            low, high = LIMITS[den]
            trials = np.repeat(best[None], high - low + 1, axis=0)
            trials[:, column] = np.arange(low, high + 1)
            cost = evaluator.cost(trials)
            pick = int(np.argmin(cost))
            if cost[pick] < best_cost:
                best, best_cost, improved = trials[pick], cost[pick], True
    return best, best_cost


def fewer_unit_neighbours(row, genes):
    """Sets that differ from row only in the given denominators and use fewer units."""
    row = np.asarray(row)
    values = [np.arange(LIMITS[d][0], LIMITS[d][1] + 1) for d in ladder.DENOMINATORS]
    units = [integrator_units(d, v) for d, v in zip(ladder.DENOMINATORS, values)]
    own = [int(units[i][row[i] - values[i][0]]) for i in range(len(row))]
    budget = sum(own) - sum(own[g] for g in genes)
    grids = np.meshgrid(*[values[g] for g in genes], indexing="ij")
    spent = sum(np.meshgrid(*[units[g] for g in genes], indexing="ij"))
    keep = (budget + spent < sum(own)).ravel()
    trials = np.repeat(row[None], int(keep.sum()), axis=0)
    for gene, grid in zip(genes, grids):
        trials[:, gene] = grid.ravel()[keep]
    return trials


def local_step(evaluator, row, depth=LOCAL_DEPTH):
    """Reach the window by single-gene sweeps, then look for a passing set with fewer units.

    The second stage changes up to depth denominators at once, because the
    smallest passing sets are isolated: no single change leads into them.
    """
    start = tuple(int(v) for v in row)
    if start in evaluator.polished:
        return evaluator.polished[start]
    best, best_cost = sweep_genes(evaluator, row)
    genes = 1
    while best_cost < 1 and genes <= depth:
        trials = np.concatenate([fewer_unit_neighbours(best, list(group))
                                 for group in itertools.combinations(range(len(best)), genes)])
        trials = trials[evaluator.screen(trials)] if len(trials) else trials
        cost = evaluator.cost(trials) if len(trials) else np.array([])
        if len(cost) and cost.min() < best_cost:
            pick = int(np.argmin(cost))
            best, best_cost, genes = trials[pick], cost[pick], 1
        else:
            genes += 1
    evaluator.polished[start] = (best, best_cost)
    return best, best_cost


def shared_fitness(rows, cost):
    """Fitness 1/cost of (17), shared among sets within NICHE_RADIUS of each other.

    Sharing keeps several families of sets alive, because the smallest sets
    lie far apart (133 and 138 units differ in five denominators).
    """
    distance = np.abs(rows[:, None, :] - rows[None, :, :]).max(axis=2)
    crowd = np.clip(1 - distance / (NICHE_RADIUS + 1), 0, None).sum(axis=1)
    return 1.0 / (cost * crowd)


def search(seed, guard=0.0, population=POPULATION, generations=GENERATIONS, evaluator=None):
    """One run of the genetic search. Returns the best denominators and cost."""
    rng = np.random.default_rng(seed)
    evaluator = Evaluator(guard) if evaluator is None else evaluator
    pool = rng.integers(0, 2, size=(population, CHROMOSOME_BITS))
    best_row, best_cost = None, np.inf

    for _ in range(generations):
        rows = decode(pool)
        cost = evaluator.cost(rows)

        # Polish the best distinct sets in place, and keep the best as the elite
        order = np.argsort(cost, kind="stable")
        _, first = np.unique(rows[order], axis=0, return_index=True)
        for index in order[np.sort(first)][:POLISHED]:
            row, value = local_step(evaluator, rows[index])
            pool[index], rows[index], cost[index] = encode(dict(zip(ladder.DENOMINATORS, row))), row, value
            if value < best_cost:
                best_row, best_cost = row, value
        elite = encode(dict(zip(ladder.DENOMINATORS, best_row)))

        # Pick parents on a roulette wheel of shared fitness
        fitness = shared_fitness(rows, cost)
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

    return dict(zip(ladder.DENOMINATORS, map(int, best_row))), float(best_cost)


def best_of_seeds(guard=0.0, seeds=SEEDS, report=print):
    """Run every seed and keep the lowest cost (first seed on a tie)."""
    runs = []
    evaluator = Evaluator(guard)
    for seed in seeds:
        denominators, cost = search(seed, guard, evaluator=evaluator)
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


def transition_db(ratios):
    """Rejection below the 400 kHz gain at the transition frequencies."""
    with np.errstate(divide="ignore"):
        gain = ladder.response_db(ratios, [ladder.CENTER_HZ, *TRANSITION_HZ])
    return [float(gain[0] - g) for g in gain[1:]]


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
        "transition_db": transition_db(ladder.ratios_of(counts)),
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
        print("  transition band: " + ", ".join(
            f"{r:.2f} dB at {f / 1e3:.0f} kHz (ideal {i:.2f} dB)"
            for f, r, i in zip(TRANSITION_HZ, info["transition_db"], transition_db(ladder.IDEAL_RATIOS))))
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
        "transition_db": {"800k": info["transition_db"][0], "900k": info["transition_db"][1]},
        "ideal_transition_db": dict(zip(("800k", "900k"), transition_db(ladder.IDEAL_RATIOS))),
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
