"""Band-pass ladder response in the z-domain."""

import numpy as np

CLOCK_HZ = 4e6
PASSBAND_HZ = (200e3, 600e3)
STOP_HZ = (100e3, 1e6)
CENTER_HZ = 400e3
WINDOW_DB = (-0.75, 0.25)
STOP_BAR_DB = 30.0

# Ideal ratios from Table 1 of "Using a Genetic Algorithm to Optimize
# Capacitance Ratio Approximations in SC Filters" (Circuits, Systems and
# Signal Processing), Section 2.1, already scaled for dynamic range.
IDEAL_RATIOS = {
    "a1": 0.1424678518, "a2": 0.1988208250, "a3": 0.5755616856, "a4": 0.8591091894,
    "b1": 0.2667412564, "b2": 0.0519868029,
    "d1": 0.6491080042, "d2": 0.0874014591, "d3": 0.4075589886,
    "e1": 0.7325190006, "e2": 0.0554706315, "e3": 0.3649896636,
    "f1": 0.4303146309, "f2": 1.4774612952, "f3": 0.4876006943,
    "g1": 0.5014549462, "g2": 0.5616950041,
}

# Integer set of the same table (133 units)
PAPER_SET = {
    "a": 7, "a1": 1, "a2": 1, "a3": 4, "a4": 6,
    "b": 20, "b1": 5, "b2": 1,
    "d": 12, "d1": 8, "d2": 1, "d3": 5,
    "e": 16, "e1": 12, "e2": 1, "e3": 6,
    "f": 7, "f1": 3, "f2": 10, "f3": 3,
    "g": 2, "g1": 1, "g2": 1,
}

DENOMINATORS = ("a", "b", "d", "e", "f", "g")
NUMERATORS = {d: tuple(k for k in IDEAL_RATIOS if k[0] == d) for d in DENOMINATORS}


def ratios_of(counts):
    """Turn integer capacitor counts into ratios over their integrator."""
    return {k: counts[k] / counts[k[0]] for k in IDEAL_RATIOS}


def passband_grid(points=201):
    return np.linspace(PASSBAND_HZ[0], PASSBAND_HZ[1], points)


def system(ratios, freqs, input_delay=1.0, unswitched=None):
    """The ladder's equations as a matrix, a drive vector and the integrator term 1 - z^-1.

    Row k is integrator k multiplied out by (1 - z^-1), with the states x1..x6
    on the last axis, so that matrix @ x = drive * vin. Each ratio may be a
    number or an array of candidate sets, which then come first in the shape.
    The A1 input is A1 (1 + z^-input_delay): one sampling instant gives the
    intended 1.0, two branches on opposite phases 0.5. unswitched, a 6 x 6
    array, adds a capacitor from the summing node of integrator i to state j,
    over the integrator's own capacitor, as A4 does.
    """
    r = {k: np.asarray(v, dtype=float)[..., None] for k, v in ratios.items()}
    f = np.atleast_1d(np.asarray(freqs, dtype=float))
    zi = np.exp(-2j * np.pi * f / CLOCK_HZ)
    integ = 1 - zi
    shape = np.broadcast_shapes(zi.shape, *(v.shape for v in r.values()))
    zero = np.zeros(shape, dtype=complex)

    # Build each equation multiplied out by (1 - z^-1), states x1..x6
    rows = [
        [integ + r["a2"], r["a3"], r["a4"] * integ, 0, 0, 0],
        [-r["b1"] * zi, integ, -r["b2"] * zi, 0, 0, 0],
        [r["d1"] * integ, 0, integ, r["d3"], r["d2"] * integ, 0],
        [-r["e2"] * zi, 0, -r["e1"] * zi, integ, -r["e3"] * zi, 0],
        [0, 0, r["f3"] * integ, 0, integ + r["f1"], r["f2"]],
        [0, 0, -r["g2"] * zi, 0, -r["g1"] * zi, integ],
    ]
    matrix = np.stack([np.stack([zero + entry for entry in row], axis=-1) for row in rows], axis=-2)
    if unswitched is not None:
        matrix = matrix + np.asarray(unswitched, dtype=float) * integ[..., None, None]
    drive = np.zeros(shape + (6,), dtype=complex)
    drive[..., 0] = -r["a1"] * (1 + np.exp(-2j * np.pi * f * input_delay / CLOCK_HZ))
    return matrix, drive, zero + integ


def states(ratios, freqs, input_delay=1.0, unswitched=None):
    """Complex gain from vin to each state x1..x6, with the states on the last axis."""
    matrix, drive, _ = system(ratios, freqs, input_delay, unswitched)
    return np.linalg.solve(matrix, drive[..., None])[..., 0]


def response(ratios, freqs, input_delay=1.0, unswitched=None):
    """Complex gain from vin to x5 = -Vo at each frequency."""
    return states(ratios, freqs, input_delay, unswitched)[..., 4]


def response_db(ratios, freqs, input_delay=1.0, unswitched=None):
    return 20 * np.log10(np.abs(response(ratios, freqs, input_delay, unswitched)))


def ideal_reference_db(freqs=None):
    """Peak passband gain of the ideal ratios, the 0 dB of the window."""
    grid = passband_grid(2001) if freqs is None else freqs
    return float(np.max(response_db(IDEAL_RATIOS, grid)))


def window_figures(ratios, guard=0.0, freqs=None, reference_db=None, input_delay=1.0, unswitched=None):
    """Window and stopband figures of one ratio set.

    As in equations (13) and (14) of the cited paper, the passband gain is
    read against the peak passband gain of the ideal ratios, whose own ripple
    then lies between 0 and -0.5 dB. The window is -0.75 to +0.25 dB on that
    scale, and a guard narrows both edges and raises the stopband bar.
    """
    grid = passband_grid() if freqs is None else freqs
    ref = ideal_reference_db() if reference_db is None else reference_db
    band = response_db(ratios, grid, input_delay, unswitched) - ref
    low, high = WINDOW_DB[0] + guard, WINDOW_DB[1] - guard
    window_margin = float(min(high - band.max(), band.min() - low))
    center, stop_low, stop_high = response_db(ratios, [CENTER_HZ, *STOP_HZ], input_delay, unswitched)
    stop_margins = (float(center - stop_low - STOP_BAR_DB - guard),
                    float(center - stop_high - STOP_BAR_DB - guard))
    return {
        "band_db": band,
        "window_margin_db": window_margin,
        "stop_db": (float(center - stop_low), float(center - stop_high)),
        "stop_margin_db": stop_margins,
        "passes": window_margin >= 0 and min(stop_margins) >= 0,
    }


def step(ratios, x, vin_now, vin_before):
    """One clock of the difference equations from states x: B, E and G in p1, then A, D and F in p2.

    A, D and F share a delay-free loop, so they are solved together.
    """
    r = ratios
    x1, x2, x3, x4, x5, x6 = x

    # Update the delayed integrators B, E and G from the last clock
    x2n = x2 + r["b1"] * x1 + r["b2"] * x3
    x4n = x4 + r["e1"] * x3 + r["e2"] * x1 + r["e3"] * x5
    x6n = x6 + r["g1"] * x5 + r["g2"] * x3

    # Solve the coupled A, D and F transfer
    loop = np.array([
        [1 + r["a2"], r["a4"], 0.0],
        [r["d1"], 1.0, r["d2"]],
        [0.0, r["f3"], 1 + r["f1"]],
    ])
    rhs = np.array([
        x1 - r["a1"] * (vin_now + vin_before) - r["a3"] * x2n + r["a4"] * x3,
        x3 + r["d1"] * x1 + r["d2"] * x5 - r["d3"] * x4n,
        x5 - r["f2"] * x6n + r["f3"] * x3,
    ])
    x1n, x3n, x5n = np.linalg.solve(loop, rhs)
    return np.array([x1n, x2n, x3n, x4n, x5n, x6n])


def simulate(ratios, vin, vin_half=None):
    """Run the difference equations sample by sample from rest and return x5.

    vin holds the input at each clock instant. vin_half, if given, is the
    input half a clock earlier and stands in for the delayed A1 sample.
    """
    x = np.zeros(6)
    out = np.zeros(len(vin))
    previous_input = 0.0
    for n in range(len(vin)):
        delayed = previous_input if vin_half is None else vin_half[n]
        x = step(ratios, x, vin[n], delayed)
        out[n] = x[4]
        previous_input = vin[n]
    return out
