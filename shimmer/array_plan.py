"""Unit placement of the capacitor array."""

import math

HALVES = ("p", "n")
DUMMY = "dummy"


def empty_slots(units, columns):
    """Places left without a unit in a half of this many columns."""
    singles = sum(count % 2 for count in units.values())
    pairs = sum(count // 2 for count in units.values())
    middle_pairs = min(pairs, (columns - singles) // 2)
    rows = math.ceil((pairs - middle_pairs) / columns)
    return columns * (2 * rows + 1) - sum(units.values())


def plan_rows(units, columns):
    """Rows of a half of this many columns."""
    return (empty_slots(units, columns) + sum(units.values())) // columns


def priority(units):
    """Capacitor names, those of the smallest integrators first.

    A capacitor's integrator is the one named by its first letter. Its summing
    node sees the wiring against the smallest feedback capacitor, so these
    nets take the places with the shortest top-plate routing.
    """
    names = list(units)
    return sorted(names, key=lambda name: (units.get(name[0], units[name]), units[name], names.index(name)))


def half_plan(units, columns=None):
    """Grid of one half: rows (odd count) of capacitor names, DUMMY where no unit sits.

    Every capacitor is centred on the middle row: an odd one puts one unit
    there, and every other unit goes in a pair at the same distance above and
    below it, in one column. Pairs left over on the middle row take two of its
    places. Row 0 is the bottom and column 0 is next to the centre line.
    Capacitors in priority order fill each row from the outer column inward
    and the rows from the middle outward.
    """
    names = priority(units)
    singles = [name for name in names if units[name] % 2]
    pairs = [name for name in names for _ in range(units[name] // 2)]
    if columns is None:
        candidates = range(max(len(singles), 1), len(singles) + 5)
        columns = min(candidates, key=lambda c: (empty_slots(units, c) + 2 * abs(plan_rows(units, c) - c), c))

    # Fill the middle row with the singles, then whole pairs
    middle = list(singles)
    while pairs and len(middle) + 2 <= columns:
        middle += [pairs[0], pairs[0]]
        pairs.pop(0)
    middle = [DUMMY] * (columns - len(middle)) + middle[::-1]

    # Stack the pairs outward, one row pair at a time
    offsets = []
    while pairs:
        chunk = pairs[:columns]
        offsets.append([DUMMY] * (columns - len(chunk)) + chunk[::-1])
        pairs = pairs[columns:]
    height = len(offsets)
    grid = [list(row) for row in reversed(offsets)] + [middle] + [list(row) for row in offsets]
    if len(grid) != 2 * height + 1:
        raise AssertionError("plan rows lost")
    return grid


def with_ring(grid):
    """The same grid inside one ring of dummies."""
    columns = len(grid[0])
    ring = [DUMMY] * (columns + 2)
    return [list(ring)] + [[DUMMY] + list(row) + [DUMMY] for row in grid] + [list(ring)]


def full_plan(units, columns=None):
    """Columns of both halves, n mirrored onto p about the centre line.

    Returns {half: grid with ring}, with column 0 of each half next to the
    centre line, so that x = -(column) for p and +(column) for n.
    """
    grid = with_ring(half_plan(units, columns))
    return {half: [list(row) for row in grid] for half in HALVES}


def centroid_errors(plan):
    """Distance of every capacitor's centroid from the middle row, in rows, for each half."""
    errors = {}
    for half, grid in plan.items():
        middle = (len(grid) - 1) / 2
        rows = {}
        for index, row in enumerate(grid):
            for name in row:
                if name != DUMMY:
                    rows.setdefault(name, []).append(index)
        errors[half] = {name: sum(r) / len(r) - middle for name, r in rows.items()}
    return errors


def check_plan(plan, units):
    """Failures of the two placement rules and of the unit counts, as text lines."""
    failures = []
    halves = list(plan)

    # Count the units of every capacitor
    for half, grid in plan.items():
        found = {}
        for row in grid:
            for name in row:
                found[name] = found.get(name, 0) + 1
        for name, count in units.items():
            if found.get(name, 0) != count:
                failures.append(f"{half}: {name} has {found.get(name, 0)} units, not {count}")

    # Mirror about the vertical centre line: column k of p is column k of n
    if len(halves) == 2 and plan[halves[0]] != plan[halves[1]]:
        failures.append("the halves are not mirror images about the centre line")

    # Centre every capacitor on the middle row, single units on it
    for half, errors in centroid_errors(plan).items():
        for name, error in errors.items():
            if abs(error) > 1e-9:
                failures.append(f"{half}: {name} is centred {error:+.2f} rows off the middle row")
        grid = plan[half]
        middle = grid[(len(grid) - 1) // 2]
        for name, count in units.items():
            if count == 1 and name not in middle:
                failures.append(f"{half}: single unit {name} is off the middle row")
    return failures
