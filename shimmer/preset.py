"""Steady-state presets of the filter states for the tone testbenches."""

import argparse
from pathlib import Path

import numpy as np

from . import ladder, measure

CLOCK_S = 1 / ladder.CLOCK_HZ
FIRST_RISE_S = 20e-9
# p1 falls this long after the clock pin does (clock buffer and clkgen)
SAMPLE_DELAY_S = 1.5e-9
SOURCE_OHM = 20e3
SOURCE_F = 1e-12

BENCHES = {
    # The chain's filter starts quiet: its inputs sample vcmo until ready
    "chain": {"fin": 400e3, "tones": [(400e3, 0.05)], "quiet": True},
    "agree": {"fin": 400e3, "tones": [(400e3, 0.05)]},
    "reject": {"fin": 400e3, "frej": 1e6, "tones": [(400e3, 0.025), (1e6, 0.025)]},
}


def sample_instant(k):
    """Time at which vin(k) is taken, the end of p1 of clock k."""
    return FIRST_RISE_S + k * CLOCK_S + CLOCK_S / 2 + SAMPLE_DELAY_S


def preset(counts, tones, k=-1):
    """Input and state samples at clock k for a sum of sine tones (freq, peak differential amplitude)."""
    ratios = ladder.ratios_of(counts)
    vin, states = 0.0, np.zeros(6)
    for freq, amplitude in tones:
        source = amplitude / (1 + 2j * np.pi * freq * SOURCE_OHM * SOURCE_F)
        phasor = source * np.exp(2j * np.pi * freq * sample_instant(k))
        vin += float(np.imag(phasor))
        states += np.imag(ladder.states(ratios, [freq])[0] * phasor)
    return vin, states


def settle_preset(counts, swing=0.3, input_limit=0.1):
    """States and a DC input for which one clock moves every integrator output by a comparable step.

    For each sign pattern of the six steps, a first linear program finds the
    largest step that all six can reach with every state inside +-swing
    before and after. A second one keeps that floor and makes the largest
    step as small as it can, so that no output mostly slews.
    """
    from scipy.optimize import linprog

    ratios = ladder.ratios_of(counts)
    columns = []
    for k in range(7):
        unit = np.zeros(7)
        unit[k] = 1.0
        columns.append(ladder.step(ratios, unit[:6], unit[6], unit[6]) - unit[:6])
    move = np.array(columns).T
    bounds = [(-swing, swing)] * 6 + [(-input_limit, input_limit), (0, None)]

    def solve(signs, floor=None):
        # variables: six states, the input, and t (the floor, or the ceiling once the floor is fixed)
        cost = np.zeros(8)
        cost[7] = -1 if floor is None else 1
        rows, limits = [], []
        for k in range(6):
            row = np.zeros(8)
            row[:7] = -signs[k] * move[k]
            if floor is None:
                row[7] = 1
                limits.append(0)
            else:
                limits.append(-floor)
            rows.append(row)
            if floor is not None:
                ceiling = np.zeros(8)
                ceiling[:7] = signs[k] * move[k]
                ceiling[7] = -1
                rows.append(ceiling)
                limits.append(0)
            for sign in (1, -1):
                after = np.zeros(8)
                after[:7] = sign * move[k]
                after[k] += sign
                rows.append(after)
                limits.append(swing)
        result = linprog(cost, A_ub=np.array(rows), b_ub=np.array(limits), bounds=bounds, method="highs")
        return result.x if result.status == 0 else None

    best = None
    for pattern in range(64):
        signs = np.array([1 if pattern >> k & 1 else -1 for k in range(6)])
        found = solve(signs)
        if found is not None and (best is None or found[7] > best[1][7]):
            best = (signs, found)
    if best is None:
        raise ValueError("no state moves every integrator")
    signs, found = best
    even = solve(signs, floor=found[7] * (1 - 1e-6))
    chosen = even if even is not None else found
    steps = move @ chosen[:7]
    return chosen[:6], float(chosen[6]), steps


def tone_clocks(counts, tones=BENCHES["chain"]["tones"], period=10):
    """Three successive clocks that hold, up to sign, the tone's steps where A's and D's are largest.

    Over one tone period of clocks, a clock counts when A's and D's steps are
    both at least half of their largest. The steps of clock k + period/2 are
    those of clock k with the sign changed, so the first clock is chosen for
    which three successive clocks hold every counted step vector.
    """
    ratios = ladder.ratios_of(counts)

    def steps_at(k):
        vin_before, before = preset(counts, tones, k - 1)
        vin_now, _ = preset(counts, tones, k)
        return ladder.step(ratios, before, vin_now, vin_before) - before

    steps = np.array([steps_at(k) for k in range(period)])
    a, d = np.abs(steps[:, 0]), np.abs(steps[:, 2])
    counted = {k for k in range(period) if a[k] >= a.max() / 2 and d[k] >= d.max() / 2}
    half = period // 2
    for first in range(period):
        clocks = [first, first + 1, first + 2]
        held = {k % half for k in clocks}
        if all(k % half in held for k in counted):
            return clocks
    raise ValueError("no three successive clocks hold every large step of A and D")


def settle_tone(counts, tones=BENCHES["chain"]["tones"]):
    """States and input before the first tone clock, the inputs of the tone clocks and their steps."""
    ratios = ladder.ratios_of(counts)
    clocks = tone_clocks(counts, tones)
    vin_before, states = preset(counts, tones, clocks[0] - 1)
    inputs, steps = [], []
    x, previous = states, vin_before
    for k in clocks:
        vin, _ = preset(counts, tones, k)
        following = ladder.step(ratios, x, vin, previous)
        inputs.append(vin)
        steps.append(following - x)
        x, previous = following, vin
    return clocks, states, vin_before, np.array(inputs), np.array(steps)


def write_settle(path, counts):
    """Parameters of the settle testbench's two runs, chosen by settle_run (0 or 1)."""
    states, vin, steps = settle_preset(counts)
    clocks, tone_states, tone_before, inputs, tone_steps = settle_tone(counts)
    equal_inputs = [vin] * len(inputs)

    def choose(first, second):
        return f"{{settle_run == 0 ? {first:.6e} : {second:.6e}}}"

    lines = ["* Generated by shimmer/preset.py for the settle testbench; do not edit",
             f"* Run 0: one clock of equal steps. Run 1: clocks {', '.join(map(str, clocks))} of the chain's tone.",
             f".param tr0={FIRST_RISE_S:g} settle_run=0",
             f".param vin_0={choose(vin, tone_before)}"]
    lines += [f".param x{k + 1}_0={choose(states[k], tone_states[k])}" for k in range(6)]
    lines += [f".param u{k + 1}={choose(equal_inputs[k], inputs[k])}" for k in range(len(inputs))]
    Path(path).write_text("\n".join(lines) + "\n")
    return (states, vin, steps), (clocks, inputs, tone_steps)


def write(path, bench, counts):
    setup = BENCHES[bench]
    vin, states = preset(counts, [] if setup.get("quiet") else setup["tones"])
    lines = [f"* Generated by shimmer/preset.py for the {bench} testbench; do not edit",
             f".param fin={setup['fin']:g} vamp={setup['tones'][0][1]:g} tclk={CLOCK_S:g} tr0={FIRST_RISE_S:g}"]
    if "frej" in setup:
        lines.append(f".param frej={setup['frej']:g}")
    lines.append(f".param vin_0={vin:.6e} " + " ".join(f"x{k + 1}_0={value:.6e}" for k, value in enumerate(states)))
    Path(path).write_text("\n".join(lines) + "\n")
    return vin, states


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="netlist holding cap_array")
    parser.add_argument("--out", required=True, help="folder for the presets")
    args = parser.parse_args(argv)
    counts = measure.array_counts(args.netlist)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        vin, states = write(Path(args.out) / f"{bench}_preset.spice", bench, counts)
        print(f"preset: {bench}: vin(-1) = {vin * 1e3:.3f} mV, states (mV) = " + " ".join(f"{v * 1e3:.3f}" for v in states))
    (states, vin, steps), (clocks, inputs, tone_steps) = write_settle(Path(args.out) / "settle_preset.spice", counts)
    print("preset: settle: input %.1f mV, states (mV) %s, steps (mV) %s" % (
        vin * 1e3, " ".join(f"{v * 1e3:.1f}" for v in states), " ".join(f"{v * 1e3:.1f}" for v in steps)))
    for k, vin_k, step_k in zip(clocks, inputs, tone_steps):
        print("preset: settle: tone clock %d: input %.2f mV, steps (mV) %s" % (
            k, vin_k * 1e3, " ".join(f"{v * 1e3:.2f}" for v in step_k)))


if __name__ == "__main__":
    main()
