"""Error and noise model of the filter."""

import argparse
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import array_window, ladder, measure
from .measure import MeasureError, signoff_environment

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23

# Unit mismatch of the kit's cap_cmim: 1% over the square root of the area in um2
UNIT_SIDE_UM = 7.0
UNIT_SIGMA = 0.01 / UNIT_SIDE_UM

# The plan gives each transfer 100 ns of the shortest (45% duty) phase to settle
SETTLE_WINDOW_S = 100e-9

GUARD_IN_USE_DB = 0.1
SAMPLES = 400
SEED = 20261225

# Capacitors on each summing node in the transfer phase. The direct A1 branch
# and one ping-pong A1 branch transfer together, so A1 counts twice.
SWITCHED = {
    "a": {"a1": 2, "a2": 1, "a3": 1},
    "b": {"b1": 1, "b2": 1},
    "d": {"d3": 1},
    "e": {"e1": 1, "e2": 1, "e3": 1},
    "f": {"f1": 1, "f2": 1},
    "g": {"g1": 1, "g2": 1},
}
UNSWITCHED = {"a": ("a4",), "b": (), "d": ("d1", "d2"), "e": (), "f": ("f3",), "g": ()}
INTEGRATORS = ladder.DENOMINATORS
OTA_KIND = {"a": "strong", "b": "light", "d": "strong", "e": "light", "f": "medium", "g": "light"}

# Trim search: from the top of five bits, five votes a bit after one start clock,
# then the half step. The code 01111 with the half step is the DAC's zero.
TRIM_BITS = 5
TRIM_VOTES = 5
CLOCK_S = 1 / ladder.CLOCK_HZ
# The filter counts from the end of its power-up, 7 us after a 1 us supply ramp
# at ss_cold (make powerup), and rst_n rises the minimum reset time after the
# supply starts: that power-up and the DC settling of about 24 us, rounded up.
POWERUP_S = 8e-6
RESET_S = 35e-6
# The DC at x5 counts as settled once three sigma of it lies within a tenth of slicer_offset's 2.5 mV
DC_SETTLED_V = 0.25e-3


@dataclass
class Blocks:
    """Block parameters of one corner, each keyed by integrator (a, b, d, e, f, g).

    gain_db is the OTA's open-loop DC gain, settle_error the share of a
    transfer's step still missing at the end of the settling window, and
    noise_v2 the OTA's differential output noise that the end of a transfer
    samples onto the state. trim_step_v is the slicer's trim step.
    """

    gain_db: dict
    settle_error: dict = field(default_factory=lambda: dict.fromkeys(INTEGRATORS, 0.0))
    noise_v2: dict = field(default_factory=lambda: dict.fromkeys(INTEGRATORS, 0.0))
    trim_step_v: float = 0.0
    temp_c: float = 27.0
    ota_offset_v: dict = field(default_factory=lambda: {"strong": 0.0, "medium": 0.0, "light": 0.0})
    latch_offset_v: float = 0.0

    def __post_init__(self):
        for name in ("gain_db", "settle_error", "noise_v2"):
            values = getattr(self, name)
            if sorted(values) != sorted(INTEGRATORS):
                raise ValueError(f"{name} must name the integrators {', '.join(INTEGRATORS)}")
            if any(np.isnan(v) or v == -np.inf for v in values.values()):
                raise ValueError(f"{name} holds a value that is not a number")
        if min(self.gain_db.values()) <= 0:
            raise ValueError("an OTA gain is not above 0 dB")
        if not all(np.isfinite(v) for v in [*self.settle_error.values(), *self.noise_v2.values()]):
            raise ValueError("a settling error or noise variance is not finite")
        if min(self.noise_v2.values()) < 0 or self.trim_step_v < 0:
            raise ValueError("a noise variance or trim step is negative")
        offsets = [*self.ota_offset_v.values(), self.latch_offset_v]
        if sorted(self.ota_offset_v) != sorted(set(OTA_KIND.values())) or not all(np.isfinite(v) and v >= 0 for v in offsets):
            raise ValueError("the offsets must be finite rms values of the strong, medium and light OTAs and the latch")


def ideal_blocks():
    """Infinite gain, full settling and no OTA noise."""
    return Blocks(gain_db=dict.fromkeys(INTEGRATORS, np.inf))


# Finite gain and incomplete settling in the ladder's equations

def summing_load(ratios, unswitched=None):
    """Per integrator: the unswitched and the switched capacitance on its summing node, over its own."""
    loads = {}
    for k, name in enumerate(INTEGRATORS):
        held = sum(ratios[key] for key in UNSWITCHED[name])
        if unswitched is not None:
            held = held + np.sum(np.abs(np.asarray(unswitched)[k]))
        switched = sum(count * ratios[key] for key, count in SWITCHED[name].items())
        loads[name] = (held, switched)
    return loads


def system(ratios, freqs, blocks, unswitched=None):
    """The ladder's matrix and drive with each integrator's finite gain and incomplete settling.

    With gain A the summing node sits at -x/A at the end of a transfer, so
    charge conservation turns 1 - z^-1 on the diagonal into
        (1 + (1 + Ru + Rs)/A) - (1 + (1 + Ru)/A) z^-1,
    where Ru is the unswitched and Rs the switched capacitance on the node over
    the integrator's own. A transfer that stops a share e short of its final
    value moves the state by (1 - e) of its full step, which scales every term
    of the row but the state's own 1 - z^-1 by (1 - e).
    """
    matrix, drive, integ = ladder.system(ratios, freqs, unswitched=unswitched)
    loads = summing_load(ratios, unswitched)
    for k, name in enumerate(INTEGRATORS):
        inverse_gain = 10 ** (-blocks.gain_db[name] / 20)
        held, switched = loads[name]
        matrix[..., k, k] += inverse_gain * ((1 + held) * integ + switched)
        error = blocks.settle_error[name]
        matrix[..., k, :] *= 1 - error
        matrix[..., k, k] += error * integ
        drive[..., k] *= 1 - error
    return matrix, drive


def response(ratios, freqs, blocks, unswitched=None):
    """Complex gain from vin to x5."""
    matrix, drive = system(ratios, freqs, blocks, unswitched)
    return np.linalg.solve(matrix, drive[..., None])[..., 4, 0]


def response_db(ratios, freqs, blocks, unswitched=None):
    return 20 * np.log10(np.abs(response(ratios, freqs, blocks, unswitched)))


def figures(ratios, blocks, unswitched=None, integer_ratios=None):
    """Window margin, stopband and passband deviation of one response.

    The window is read against the peak passband gain of the ideal ratios, as
    the ratio search reads it. dev_db is the largest passband distance from
    the response of integer_ratios with ideal blocks.
    """
    grid = ladder.passband_grid(401)
    band = response_db(ratios, grid, blocks, unswitched) - ladder.ideal_reference_db()
    low, high = ladder.WINDOW_DB
    center, stop_low, stop_high = response_db(ratios, [ladder.CENTER_HZ, *ladder.STOP_HZ], blocks, unswitched)
    result = {
        "window_margin_db": float(min(high - band.max(), band.min() - low)),
        "stop_100k_db": float(center - stop_low),
        "stop_1m_db": float(center - stop_high),
        "gain400_db": float(center),
    }
    result["stop_db"] = min(result["stop_100k_db"], result["stop_1m_db"])
    if integer_ratios is not None:
        integer = ladder.response_db(integer_ratios, grid)
        result["dev_db"] = float(np.max(np.abs(band + ladder.ideal_reference_db() - integer)))
    return result


# Unit mismatch

def perturbed(capacitor, counts, rng):
    """Capacitances with every unit of both halves drawn on its own, as relative factors of the mean."""
    drawn = {}
    for name, value in capacitor.items():
        units = 2 * counts[name]
        drawn[name] = value * float(np.mean(1 + UNIT_SIGMA * rng.standard_normal(units)))
    return drawn


def monte_carlo(capacitor, counts, blocks, unswitched=None, samples=SAMPLES, seed=SEED):
    """Window margin and stopband of each mismatch sample."""
    rng = np.random.default_rng(seed)
    margins, stops = np.empty(samples), np.empty(samples)
    for k in range(samples):
        ratios = array_window.ladder_ratios(perturbed(capacitor, counts, rng))
        result = figures(ratios, blocks, unswitched)
        margins[k], stops[k] = result["window_margin_db"], result["stop_db"]
    return margins, stops


# Offset at the decision

def clock_update(ratios):
    """The ladder's states one clock on from each unit state, with no input (column k from state k)."""
    return np.array([ladder.step(ratios, unit, 0.0, 0.0) for unit in np.eye(6)]).T


def offset_drive(ratios, name):
    """Charge, over the integrating capacitor, that an input offset of 1 V adds to its state each clock.

    Every switched branch sees the offset as a DC input, because its top plate
    samples vcmi and then meets the summing node at vcmi plus the offset. An
    unswitched branch stays on the summing node and sees no change.
    """
    drive = np.zeros(6)
    drive[INTEGRATORS.index(name)] = sum(count * ratios[key] for key, count in SWITCHED[name].items())
    return drive


def dc_gains(ratios):
    """DC at x5 for 1 V of input offset at each integrator, from the steady state x = U x + drive."""
    update = clock_update(ratios)
    return {name: float(np.linalg.solve(np.eye(6) - update, offset_drive(ratios, name))[4]) for name in INTEGRATORS}


def dc_responses(ratios, clocks):
    """x5 at each clock for 1 V of offset at each integrator, the filter starting from rest at clock 0."""
    update = clock_update(ratios)
    responses = {}
    for name in INTEGRATORS:
        drive, state = offset_drive(ratios, name), np.zeros(6)
        trace = np.empty(clocks)
        for clock in range(clocks):
            state = update @ state + drive
            trace[clock] = state[4]
        responses[name] = trace
    return responses


def dc_settle_time(ratios, blocks, horizon=800, settled=DC_SETTLED_V):
    """Time from rest after which three sigma of x5's DC, every OTA at its rms offset, stays settled."""
    finals = dc_gains(ratios)
    error = np.sqrt(sum((3 * blocks.ota_offset_v[OTA_KIND[name]] * (trace - finals[name])) ** 2
                        for name, trace in dc_responses(ratios, horizon).items()))
    outside = np.nonzero(error > settled)[0]
    if len(outside) and outside[-1] == horizon - 1:
        raise MeasureError(f"the DC at x5 is not settled after {horizon} clocks")
    return (outside[-1] + 2) * CLOCK_S if len(outside) else CLOCK_S


def trim_level(code, half, step):
    """Threshold shift of the trim DAC, zero at the code 01111 with the half step."""
    return (code + 0.5 * half - (2 ** (TRIM_BITS - 1) - 0.5)) * step


def trim_search(offset_at, step):
    """The search of the controller on an offset that may still move; returns the final threshold shift.

    offset_at(k) is the offset seen at decision clock k. A bit is cleared when
    a majority of its votes find the shift above the offset, so the search ends
    just below it, and the half step is then added.
    """
    code, clock = 2 ** (TRIM_BITS - 1), 1
    for bit in range(TRIM_BITS - 1, -1, -1):
        highs = 0
        for _ in range(TRIM_VOTES):
            highs += trim_level(code, 0, step) > offset_at(clock)
            clock += 1
        if highs > TRIM_VOTES // 2:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return trim_level(code, 1, step)


def largest_magnitude(values):
    """The largest magnitude among signed values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no offsets, or an offset that is not a number")
    return float(np.max(np.abs(values)))


def decision_offsets(ratios, blocks, samples=SAMPLES, seed=SEED, reset_s=RESET_S, powerup_s=POWERUP_S, noise_v=0.0):
    """Offset left at the decision, referred to x5, for each mismatch sample.

    Each OTA's offset is drawn from the rms of its kind and carried to x5 along
    the ladder's DC response from rest, the latch's offset is added, and the
    trim searches on that sum from the release of rst_n, each vote with the
    filter's noise. What is left against the settled sum is the offset at the
    decision.
    """
    rng = np.random.default_rng(seed)
    start = int(round((reset_s - powerup_s) / CLOCK_S))
    if start < 0:
        raise MeasureError("the reset time is shorter than the power-up")
    horizon = start + TRIM_BITS * TRIM_VOTES + 2
    responses = dc_responses(ratios, horizon)
    finals = dc_gains(ratios)
    left, settled = np.empty(samples), np.empty(samples)
    for sample in range(samples):
        drawn = {name: blocks.ota_offset_v[OTA_KIND[name]] * rng.standard_normal() for name in INTEGRATORS}
        latch = blocks.latch_offset_v * rng.standard_normal()
        trace = latch + sum(drawn[name] * responses[name] for name in INTEGRATORS)
        votes = noise_v * rng.standard_normal(horizon)
        shift = trim_search(lambda clock: trace[start + clock] + votes[start + clock], blocks.trim_step_v)
        settled[sample] = latch + sum(drawn[name] * finals[name] for name in INTEGRATORS)
        left[sample] = settled[sample] - shift
    return left, settled


# Noise

def noise_transfer(ratios, freqs, blocks, unswitched=None):
    """Gain from a charge step into each integrator's state (one column per integrator) to x5."""
    matrix, _ = system(ratios, freqs, blocks, unswitched)
    inverse = np.linalg.inv(matrix)
    return inverse[..., 4, :]


def state_noise_v2(ratios, capacitor, blocks, temp_c, unswitched=None):
    """Differential noise that each clock leaves in each state: kT/C of its sampling phase and its OTA.

    A switched branch samples kT/C onto its capacitor Ci in the sampling phase
    and hands that charge to the integrator's capacitor C. The transfer phase's
    switch noise is part of the OTA run's .noise total. Of the OTA's output
    noise in the transfer phase, only the charge that the switched branches
    take away stays in the state, a share Rs / (1 + Ru + Rs) of it. The two
    halves are independent, which doubles the differential variance.
    capacitor holds both halves, so each half is half of it.
    """
    thermal = BOLTZMANN * (temp_c + 273.15)
    loads = summing_load(ratios, unswitched)
    result = {}
    for name in INTEGRATORS:
        own = capacitor[name] / 2
        branches = 0.0
        for key, count in SWITCHED[name].items():
            if key == "a1":
                parts = [capacitor["a1d"] / 2, (capacitor["a1x"] + capacitor["a1y"]) / 4]
            else:
                parts = [capacitor[key] / 2] * count
            branches += sum(thermal * part for part in parts)
        held, switched = loads[name]
        stored = switched / (1 + held + switched)
        result[name] = 2 * branches / own ** 2 + stored ** 2 * blocks.noise_v2[name]
    return result


def output_noise(ratios, capacitor, blocks, unswitched=None, band=ladder.PASSBAND_HZ):
    """Differential rms noise at x5 over the band, from white per-clock noise on every state.

    A sequence of independent samples of variance s2 has a one-sided density of
    2 s2 / fs from 0 to fs/2.
    """
    freqs = np.linspace(band[0], band[1], 801)
    transfer = noise_transfer(ratios, freqs, blocks, unswitched)
    sources = state_noise_v2(ratios, capacitor, blocks, blocks.temp_c, unswitched)
    density = sum(np.abs(transfer[:, k]) ** 2 * 2 * sources[name] / ladder.CLOCK_HZ
                  for k, name in enumerate(INTEGRATORS))
    return float(np.sqrt(np.trapezoid(density, freqs)))


# Block runs

def expand_deck(path, root=ROOT, seen=None):
    """A deck's text with every include inlined and $ROOT replaced, for a run outside signoff."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    seen.add(path)
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = Path(words[1]) if Path(words[1]).is_absolute() else path.parent / words[1]
            if not target.is_file():
                raise MeasureError(f"{path} includes {target}, which is missing")
            lines.append(f"* {line}")
            lines.extend(expand_deck(target, root, seen).splitlines())
        else:
            lines.append(line)
    seen.discard(path)
    return "\n".join(lines) + "\n"


def bench_deck(name, header, netlist, changes=()):
    """The text of a bench deck with the corner's header and the cells of the run in front of it."""
    body = expand_deck(ROOT / "benches" / f"{name}.sp").splitlines()
    for old, new in changes:
        hits = [k for k, line in enumerate(body) if line.strip() == old]
        if len(hits) != 1:
            raise MeasureError(f"{name}.sp has {len(hits)} lines '{old}', one expected")
        body[hits[0]] = new
    head = [body[0], f".include {header}", f".include {netlist}", ".control", "set num_threads=1", ".endc"]
    return "\n".join(head + body[1:]) + "\n"


def run_deck(folder, name, text):
    """Run one deck of the model in its own folder and return its log."""
    return measure.run_ngspice(folder, name, text, "model")


def settle_errors(time, waves, vdd, window=SETTLE_WINDOW_S):
    """Share of each integrator's step still missing when the settling window closes.

    Positive where the output is still short of its final value, negative where
    it has overshot. The final value is read just before each held phase ends.
    In the coupled A, D and F transfer the missing part follows the whole step
    vector rather than one output's step, so the share is fitted by least
    squares over every held clock whose step clears the floor.
    """
    products, squares = dict.fromkeys(INTEGRATORS, 0.0), dict.fromkeys(INTEGRATORS, 0.0)
    for name, _, start, end in measure.transfer_steps(time, waves, vdd):
        if start + window >= end - 5e-9:
            raise MeasureError(f"the held phase of {name} is shorter than the settling window")
        output = waves[measure.SETTLE_STATES[name] + "p"] - waves[measure.SETTLE_STATES[name] + "n"]
        before, at_window, final = np.interp([start, start + window, end - 5e-9], time, output)
        products[name] += (final - at_window) * (final - before)
        squares[name] += (final - before) ** 2
    flat = [name for name in INTEGRATORS if squares[name] == 0]
    if flat:
        raise MeasureError(f"no step of {', '.join(flat)} clears {measure.STEP_FLOOR_V * 1e3:g} mV")
    return {name: products[name] / squares[name] for name in INTEGRATORS}


def run_settle(header, netlist, folder, vdd):
    """The coupled settling of every integrator over the tone clocks of the settle testbench at this corner."""
    run_deck(folder, "settle", bench_deck("settle", header, netlist))
    names = [f"x{k}{h}" for k in range(1, 7) for h in "pn"] + ["p1", "p2"]
    time, waves = measure.read_wrdata(Path(folder) / measure.SETTLE_RUNS["tone"], names)
    return settle_errors(time, waves, vdd)


TRIM_FIGURE = re.compile(r"^\s*trim_step_mv\s*=\s*(\S+)", re.M)


def run_trim_step(header, netlist, folder):
    """The slicer's trim step at this corner without mismatch, in volts."""
    deck = bench_deck("trim_step", header, netlist, changes=[(".param mc_mm_switch=1", ".param mc_mm_switch=0")])
    log = run_deck(folder, "trim_step", deck)
    found = TRIM_FIGURE.findall(log)
    if len(found) != 1:
        raise MeasureError(f"the trim step run printed trim_step_mv {len(found)} times")
    try:
        step = float(found[0]) * 1e-3
    except ValueError:
        raise MeasureError(f"unreadable trim step {found[0]!r}") from None
    if not 0 < step < 0.1:
        raise MeasureError(f"trim step of {step * 1e3:g} mV")
    return step


def run_blocks(header, netlist, folder, vdd, temp_c):
    """Every block parameter of the model at the corner that the header loads."""
    from . import offsets, ota_blocks

    folder = Path(folder)
    gains = ota_blocks.dc_gain(header, netlist, folder / "gain", vdd)
    noise = ota_blocks.noise(header, netlist, folder / "noise", vdd)
    ota = offsets.ota_offsets(header, netlist, folder / "ota_offset")
    latch = offsets.latch_offsets(header, netlist, folder / "latch_offset", vdd)
    return Blocks(
        gain_db={name: float(gains[name]) for name in INTEGRATORS},
        settle_error=run_settle(header, netlist, folder / "settle", vdd),
        noise_v2={name: float(noise[name]["output_v2"]) for name in INTEGRATORS},
        trim_step_v=run_trim_step(header, netlist, folder / "trim_step"),
        temp_c=temp_c,
        ota_offset_v={kind: float(np.sqrt(np.mean(values ** 2))) for kind, values in ota.items()},
        latch_offset_v=float(np.sqrt(np.mean(latch ** 2))),
    )


def extracted_array(netlist, header):
    """Capacitances, unswitched couplings and unit counts of the array in the run's netlist."""
    density = array_window.mim_area_density(header)
    ports, elements = array_window.parse_netlist(Path(netlist).read_text(), area_density=density)
    nodes = array_window.filter_connections()
    if len(nodes) != len(ports):
        raise MeasureError(f"the array has {len(ports)} ports and its instance {len(nodes)} nodes")
    _, unswitched, _, capacitor = array_window.array_response(elements, dict(zip(ports, nodes)))
    counts = measure.array_counts(netlist)
    return capacitor, unswitched, counts


# The model of one corner

def evaluate(capacitor, unswitched, counts, blocks, samples=SAMPLES, seed=SEED):
    """Every figure of the model from extracted capacitances and block parameters."""
    ratios = array_window.ladder_ratios(capacitor)
    integer = ladder.ratios_of(counts)
    nominal = figures(ratios, blocks, unswitched, integer_ratios=integer)
    ideal = figures(ratios, ideal_blocks(), unswitched)
    margins, stops = monte_carlo(capacitor, counts, blocks, unswitched, samples, seed)
    spread = float(np.std(margins))
    result = dict(nominal)
    result.update({
        "noise_uv": output_noise(ratios, capacitor, blocks, unswitched) * 1e6,
        "gain_cost_db": ideal["window_margin_db"] - nominal["window_margin_db"],
        "mismatch_sigma_db": spread,
        "yield_window": float(np.mean(margins >= 0)),
        "yield_stop": float(np.mean(stops >= ladder.STOP_BAR_DB)),
        "yield_both": float(np.mean((margins >= 0) & (stops >= ladder.STOP_BAR_DB))),
        "margin_3sigma_db": float(np.mean(margins) - 3 * spread),
        "residual_offset_mv": blocks.trim_step_v / 2 * 1e3,
        "residual_offset_rms_mv": blocks.trim_step_v / np.sqrt(12) * 1e3,
    })
    result["guard_needed_db"] = max(result["gain_cost_db"], 0.0) + 3 * spread
    # every vote sees the whole sampled noise at x5, not the passband's alone
    vote_noise = output_noise(ratios, capacitor, blocks, unswitched, band=(1e3, ladder.CLOCK_HZ / 2))
    left, settled = decision_offsets(ratios, blocks, samples, seed)
    noisy, _ = decision_offsets(ratios, blocks, samples, seed, noise_v=vote_noise)
    gains = dc_gains(ratios)
    result.update({
        "decision_offset_mv": largest_magnitude(left) * 1e3,
        "decision_offset_rms_mv": float(np.sqrt(np.mean(left ** 2))) * 1e3,
        "decision_offset_noise_mv": largest_magnitude(noisy) * 1e3,
        "decision_offset_noise_rms_mv": float(np.sqrt(np.mean(noisy ** 2))) * 1e3,
        "filter_dc_mv": 3e3 * float(np.sqrt(sum((gains[name] * blocks.ota_offset_v[OTA_KIND[name]]) ** 2
                                                 for name in INTEGRATORS))),
        "path_offset_mv": float(np.max(np.abs(settled))) * 1e3,
        "trim_range_mv": (2 ** (TRIM_BITS - 1) - 0.25) * blocks.trim_step_v * 1e3,
        "dc_settle_us": dc_settle_time(ratios, blocks) * 1e6,
        "dc_gains": gains,
        "vote_noise_uv": vote_noise * 1e6,
    })
    return result


def report(result, blocks, samples=SAMPLES):
    """Print the model's figures under signoff's names, each saying that it comes from the model."""
    for name in INTEGRATORS:
        print(f"model: {name.upper()}: OTA gain {blocks.gain_db[name]:.1f} dB, settling error "
              f"{blocks.settle_error[name]:.2e} at {SETTLE_WINDOW_S * 1e9:.0f} ns, "
              f"OTA sampled noise {np.sqrt(blocks.noise_v2[name]) * 1e6:.1f} uV rms")
    print(f"model: 400 kHz gain {result['gain400_db']:.4f} dB, stopband {result['stop_100k_db']:.2f} dB at 100 kHz "
          f"and {result['stop_1m_db']:.2f} dB at 1 MHz")
    print(f"model: {samples} unit-mismatch samples: window yield {result['yield_window']:.3f}, stopband yield "
          f"{result['yield_stop']:.3f}, both {result['yield_both']:.3f}, margin sigma {result['mismatch_sigma_db']:.4f} dB")
    print(f"model: guard needed {result['guard_needed_db']:.4f} dB (gain and settling {result['gain_cost_db']:.4f} dB "
          f"plus three sigma of mismatch) against {GUARD_IN_USE_DB} dB in use")
    print(f"model: slicer residual after trim within +-{result['residual_offset_mv']:.2f} mV "
          f"({result['residual_offset_rms_mv']:.2f} mV rms, uniform over half a step)")
    print("model: noise_uv is an estimate from .noise and kT/C, because ngspice has no periodic noise analysis")
    gains = result["dc_gains"]
    print("model: DC at x5 for 1 V of OTA offset: " + ", ".join(f"{name.upper()} {gains[name]:+.3f}" for name in INTEGRATORS)
          + "; OTA offsets " + ", ".join(f"{value * 1e3:.2f} mV rms {kind}" for kind, value in blocks.ota_offset_v.items())
          + f", latch {blocks.latch_offset_v * 1e3:.2f} mV rms "
          "(block mismatch runs)")
    print(f"model: filter DC at x5 {result['filter_dc_mv']:.1f} mV at three sigma, largest sum with the latch "
          f"{result['path_offset_mv']:.1f} mV against a trim range of +-{result['trim_range_mv']:.1f} mV")
    print(f"model: three sigma of the DC at x5 settles within {DC_SETTLED_V * 1e3:.2f} mV {result['dc_settle_us']:.1f} us "
          f"from rest; the search starts {RESET_S * 1e6:.0f} us after the supply, the filter {POWERUP_S * 1e6:.0f} us after it")
    print(f"model: offset at the decision after trim {result['decision_offset_mv']:.2f} mV at most, "
          f"{result['decision_offset_rms_mv']:.2f} mV rms, over {samples} mismatch samples")
    print(f"model: with {result['vote_noise_uv']:.0f} uV rms of the filter's sampled noise in each vote, "
          f"{result['decision_offset_noise_mv']:.2f} mV at most and {result['decision_offset_noise_rms_mv']:.2f} mV rms")
    for name in ("window_margin_db", "stop_db", "dev_db", "noise_uv", "guard_needed_db", "margin_3sigma_db",
                 "yield_both", "residual_offset_mv", "decision_offset_mv", "decision_offset_noise_mv", "filter_dc_mv",
                 "dc_settle_us"):
        print(f"{name} = {result[name]:.6g}")


def environment():
    """The run's header, netlist, folder, supply and temperature from signoff."""
    values = signoff_environment(("HEADER", "NETLIST", "DIR", "VDD", "TEMP"))
    return values["HEADER"], values["NETLIST"], Path(values["DIR"]), values["VDD"], values["TEMP"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES, help="unit-mismatch samples")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder, vdd, temp = environment()
        capacitor, unswitched, counts = extracted_array(netlist, header)
        blocks = run_blocks(header, netlist, folder, vdd, temp)
        result = evaluate(capacitor, unswitched, counts, blocks, samples=args.samples)
    except (MeasureError, OSError, ValueError) as error:
        raise SystemExit(f"model: {error}")
    report(result, blocks, args.samples)
    record = {"blocks": blocks.__dict__, "capacitor": capacitor, "unswitched": np.asarray(unswitched).tolist(),
              "counts": counts, "figures": result, "samples": args.samples, "seed": SEED}
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=float) + "\n")


if __name__ == "__main__":
    main()
