"""Figures of the chain and reject testbenches."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import ladder

TONE_HZ = 400e3
REJECT_HZ = 1e6
# The chain testbench ends two wake periods after wake first falls
CHAIN_WAKE_PERIODS = 2
# The slicer's kickback moves the F output with the signal while p1 falls, so
# the held value is read this long before the edge.
HELD_READ_S = 10e-9


class MeasureError(Exception):
    """A waveform or netlist that cannot give the figure."""


def signoff_environment(keys=("HEADER", "NETLIST", "DIR", "VDD")):
    """The signoff variables that a command testbench needs, with VDD and TEMP as numbers."""
    values = {key: os.environ.get(f"SIGNOFF_{key}") for key in keys}
    missing = [f"SIGNOFF_{key}" for key, value in values.items() if not value]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    for key in ("VDD", "TEMP"):
        if key in values:
            try:
                values[key] = float(values[key])
            except ValueError:
                raise MeasureError(f"SIGNOFF_{key} is not a number ({values[key]})") from None
    return values


# Log lines of a failed ngspice run ("imestep" takes both spellings of its stop)
FAILURE_SIGNS = ("Error", "error:", "solution failed", "operating point failed", "imestep too small", "aborted")


def run_ngspice(folder, name, text, label):
    """Write a deck into its own folder, run it in batch mode and return the log; any failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    print(f"{label}: ngspice {folder / name}.sp", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {folder / name}.sp")
    for sign in FAILURE_SIGNS:
        if sign in log:
            raise MeasureError(f"ngspice reported '{sign}' on {folder / name}.sp")
    return log


def load_table(path, columns):
    """A numeric table of an ngspice wrdata file with the given number of columns and two rows or more."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if table.shape[1] != columns or table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {columns} columns")
    return table


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: one time column and one value column per vector."""
    table = load_table(path, 2 * len(names))
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Times where value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def tone_amplitude(times, samples, freq):
    """Peak amplitude of one tone in samples, by a least-squares fit with an offset."""
    times, samples = np.asarray(times, float), np.asarray(samples, float)
    if len(samples) < 4:
        raise MeasureError(f"{len(samples)} samples are too few for a tone fit")
    phase = 2 * np.pi * freq * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def two_tone_amplitudes(times, samples, freqs):
    """Peak amplitudes of several tones fitted together."""
    times, samples = np.asarray(times, float), np.asarray(samples, float)
    columns = []
    for freq in freqs:
        columns += [np.sin(2 * np.pi * freq * times), np.cos(2 * np.pi * freq * times)]
    basis = np.column_stack(columns + [np.ones_like(times)])
    if len(samples) < basis.shape[1] + 2:
        raise MeasureError(f"{len(samples)} samples are too few for {len(freqs)} tones")
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return [float(np.hypot(coefficients[2 * k], coefficients[2 * k + 1])) for k in range(len(freqs))]


def wake_period(time, wake, ready, vdd, periods=3):
    """Mean period of wake over the given number of periods after ready rises.

    Wake is released at ready, and if the slicer already reads high then, that
    release is a rising edge that no tone crossing made. The count therefore
    starts at the first rising edge after wake has fallen once.
    """
    start = crossings(time, ready, vdd / 2, "rise")
    if len(start) == 0:
        raise MeasureError("ready never rises")
    falls = crossings(time, wake, vdd / 2, "fall")
    falls = falls[falls > start[0]]
    if len(falls) == 0:
        raise MeasureError("wake never falls after ready")
    edges = crossings(time, wake, vdd / 2, "rise")
    edges = edges[edges > falls[0]]
    if len(edges) < periods + 1:
        raise MeasureError(f"wake rises {len(edges)} times after its first fall, {periods + 1} needed")
    return float((edges[periods] - edges[0]) / periods), float(start[0]), float(edges[periods])


def mean_power(time, current, vdd, start, stop):
    """Mean supply power between two times. ngspice gives a source's current into its + node, so it is negated."""
    if not start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"power window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("too few points in the power window")
    energy = np.trapezoid(-current[inside], time[inside])
    return float(vdd * energy / (time[inside][-1] - time[inside][0]))


def array_counts(netlist):
    """Unit counts of each capacitor of the half p of cap_array, read from a netlist."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+cap_array\s+(.*?)^\.ends", text)
    if not match:
        raise MeasureError(f"{netlist}: no subcircuit cap_array")
    body = match[1].replace("\n+", " ")
    ports = body.split("\n", 1)[0].split()
    counts = {}
    for line in body.split("\n")[1:]:
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("x") and words[3].lower() == "cap_cmim":
            top = re.fullmatch(r"(\w+)_t_p", words[1].lower())
            if top and words[2].lower() == f"{top[1]}_b_p" and words[1].lower() in ports:
                counts[top[1]] = counts.get(top[1], 0) + 1
    needed = set(ladder.IDEAL_RATIOS) - {"a1"} | set(ladder.DENOMINATORS) | {"a1d", "a1x", "a1y"}
    if missing := sorted(needed - set(counts)):
        raise MeasureError(f"{netlist}: cap_array has no units for {', '.join(missing)}")
    if len({counts["a1d"], counts["a1x"], counts["a1y"]}) != 1:
        raise MeasureError(f"{netlist}: the three A1 capacitors differ")
    counts["a1"] = counts["a1d"]
    return counts


def reference_db(netlist, freq):
    """Gain of the integer-ratio z-domain response at one frequency."""
    ratios = ladder.ratios_of(array_counts(netlist))
    return float(ladder.response_db(ratios, [freq])[0])


def sampled_output(time, waves, vdd, before=HELD_READ_S):
    """The F output, differential, held through p1, read shortly before each falling edge of p1.

    The instants returned are those of the edges.
    """
    instants = crossings(time, waves["p1"], vdd / 2, "fall")
    output = np.interp(instants - before, time, waves["x5p"] - waves["x5n"])
    return instants, output


def whole_periods(instants, start, freqs):
    """The clock instants after start that span a whole number of periods of every tone."""
    after = instants[instants >= start]
    if len(after) < 2:
        raise MeasureError(f"only {len(after)} clocks after {start:g} s")
    step = float(np.median(np.diff(after)))
    span = 1
    for freq in freqs:
        clocks = 1 / (step * freq)
        if abs(clocks - round(clocks)) > 0.01:
            raise MeasureError(f"a period of {freq:g} Hz is {clocks:.3f} clocks, not a whole number")
        span = np.lcm(span, round(clocks))
    keep = len(after) // span * span
    if keep == 0:
        raise MeasureError(f"{len(after)} clocks after {start:g} s hold no whole period")
    return after[:keep]


def ladder_poles(counts):
    """Poles of the integer-ratio ladder, one clock of the difference equations with no input."""
    ratios = ladder.ratios_of(counts)
    update = np.array([ladder.step(ratios, unit, 0.0, 0.0) for unit in np.eye(6)]).T
    return np.linalg.eigvals(update)


def tone_with_modes(instants, samples, freq, poles, limit=1e3):
    """Peak amplitude of one tone fitted together with an offset and the decay of each pole.

    A preset that misses the steady state leaves a transient made of the
    filter's own modes, p^n in the clock index n. Fitting them beside the
    tone keeps that transient out of the tone's amplitude over a short record.
    """
    instants, samples = np.asarray(instants, float), np.asarray(samples, float)
    if len(samples) < 2:
        raise MeasureError(f"{len(samples)} samples are too few for a tone fit")
    clock = float(np.median(np.diff(instants)))
    index = np.round((instants - instants[0]) / clock)
    phase = 2 * np.pi * freq * instants
    columns = [np.sin(phase), np.cos(phase), np.ones_like(phase)]
    for pole in poles:
        if pole.imag < -1e-12:
            continue
        decay = complex(pole) ** index
        columns += [decay.real, decay.imag] if pole.imag > 1e-12 else [decay.real]
    basis = np.column_stack(columns)
    if len(samples) < basis.shape[1] + 2:
        raise MeasureError(f"{len(samples)} samples are too few for a tone and {basis.shape[1] - 3} mode terms")
    if not np.all(np.isfinite(basis)) or np.linalg.cond(basis) > limit:
        raise MeasureError("the tone and the modes cannot be told apart over this record")
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def chain(folder, netlist, vdd):
    """Gain, wake period and power after ready.

    The filter's inputs sample vcmo until ready, so the tone enters a quiet
    filter there. The gain is fitted together with the ladder's own modes over
    whole tone periods from ready on.
    """
    names = ["x5p", "x5n", "p1", "wake", "ready", "sp", "sn", "idd"]
    time, waves = read_wrdata(Path(folder) / "chain.dat", names)
    period, ready_at, last_edge = wake_period(time, waves["wake"], waves["ready"], vdd, CHAIN_WAKE_PERIODS)
    instants, output = sampled_output(time, waves, vdd)
    window = whole_periods(instants, ready_at, [TONE_HZ])
    inside = np.isin(instants, window)
    poles = ladder_poles(array_counts(netlist))
    gain = tone_with_modes(instants[inside], output[inside], TONE_HZ, poles)
    plain = tone_amplitude(instants[inside], output[inside], TONE_HZ)
    source = tone_amplitude(time, waves["sp"] - waves["sn"], TONE_HZ)
    if not gain > 0 or not source > 0:
        raise MeasureError("no tone at the F output or the source")
    gain_db = 20 * np.log10(gain / source)
    ref = reference_db(netlist, TONE_HZ)
    power = mean_power(time, waves["idd"], vdd, ready_at, time[-1])
    return {
        "gain_db": gain_db,
        "plain_gain_db": 20 * np.log10(plain / source),
        "ref_gain_db": ref,
        "gain_err_db": abs(gain_db - ref),
        "wake_period_us": period * 1e6,
        "ready_us": ready_at * 1e6,
        "power_mw": power * 1e3,
    }


def reject(folder, netlist, vdd, settle):
    names = ["x5p", "x5n", "p1", "sp", "sn"]
    time, waves = read_wrdata(Path(folder) / "reject.dat", names)
    instants, output = sampled_output(time, waves, vdd)
    window = whole_periods(instants, settle, [TONE_HZ, REJECT_HZ])
    inside = np.isin(instants, window)
    out_tone, out_reject = two_tone_amplitudes(instants[inside], output[inside], [TONE_HZ, REJECT_HZ])
    in_tone, in_reject = two_tone_amplitudes(time, waves["sp"] - waves["sn"], [TONE_HZ, REJECT_HZ])
    tone_db = 20 * np.log10(out_tone / in_tone)
    reject_db = 20 * np.log10(out_reject / in_reject)
    return {"gain400_db": tone_db, "gain1m_db": reject_db, "rejection_db": tone_db - reject_db}


def settle_time(time, value, start, end, tolerance=1e-3, guard=5e-9):
    """Time from start until value stays within tolerance of its step, the final value taken guard before end."""
    if not time[0] <= start < end - guard <= time[-1]:
        raise MeasureError(f"settling window {start:g} to {end:g} s lies outside the run")
    final = float(np.interp(end - guard, time, value))
    step = final - float(np.interp(start, time, value))
    if abs(step) < 1e-3:
        raise MeasureError(f"the step is only {step * 1e3:.3f} mV")
    inside = (time >= start) & (time <= end - guard)
    t, error = time[inside], np.abs(value[inside] - final)
    outside = np.nonzero(error > tolerance * abs(step))[0]
    if len(outside) == 0:
        return 0.0, step
    last = outside[-1]
    if last + 1 >= len(t):
        raise MeasureError("the output has not settled by the end of the phase")
    level = tolerance * abs(step)
    t0, t1, e0, e1 = t[last], t[last + 1], error[last], error[last + 1]
    return float(t0 + (e0 - level) * (t1 - t0) / (e0 - e1) - start), step


def phase_window(time, phase, vdd, after=0.0):
    """The first high time of a clock phase that starts after a given time."""
    rises = crossings(time, phase, vdd / 2, "rise")
    rises = rises[rises > after]
    if len(rises) == 0:
        raise MeasureError("the phase never rises")
    falls = crossings(time, phase, vdd / 2, "fall")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise MeasureError("the phase never falls")
    return float(rises[0]), float(falls[0])


def held_clocks(time, waves, vdd):
    """Each held clock of a settle run: its p1 window and the p2 window that follows it."""
    clocks = []
    after = 0.0
    while True:
        try:
            hold_one = phase_window(time, waves["p1"], vdd, after)
            hold_two = phase_window(time, waves["p2"], vdd, after=hold_one[1])
        except MeasureError:
            break
        clocks.append((hold_one, hold_two))
        after = hold_two[1]
    if not clocks:
        raise MeasureError("no held clock has both phases")
    return clocks


SETTLE_STATES = {"a": "x1", "b": "x2", "d": "x3", "e": "x4", "f": "x5", "g": "x6"}
# The settle testbench's runs: one clock of equal steps, then clocks of the chain's tone
SETTLE_RUNS = {"equal": "settle.dat", "tone": "settle_tone.dat"}
# A smaller step is not read, because 0.1% of it is below the simulator's accuracy
STEP_FLOOR_V = 1e-3


def transfer_steps(time, waves, vdd, floor=STEP_FLOOR_V):
    """Every transfer of a settle run whose step clears the floor.

    Yields the integrator, the clock's index, and the start and end of its held phase.
    """
    for clock, (hold_one, hold_two) in enumerate(held_clocks(time, waves, vdd)):
        for integrator, state in SETTLE_STATES.items():
            start, end = hold_two if integrator in "adf" else hold_one
            output = waves[state + "p"] - waves[state + "n"]
            before, final = np.interp([start, end - 5e-9], time, output)
            if abs(final - before) >= floor:
                yield integrator, clock, start, end


def settle(folder, vdd):
    """Worst settling time of each integrator over every readable transfer of the settle runs."""
    names = [f"x{k}{h}" for k in range(1, 7) for h in "pn"] + ["p1", "p2"]
    figures, worst = {}, {}
    for run, file in SETTLE_RUNS.items():
        time, waves = read_wrdata(Path(folder) / file, names)
        for integrator, clock, start, end in transfer_steps(time, waves, vdd):
            output = waves[SETTLE_STATES[integrator] + "p"] - waves[SETTLE_STATES[integrator] + "n"]
            seconds, step = settle_time(time, output, start, end)
            key = f"settle_{integrator}_{run}_ns"
            figures[key] = max(figures.get(key, 0.0), seconds * 1e9)
            if integrator not in worst or seconds > worst[integrator][0]:
                worst[integrator] = (seconds, step)
    missing = [name for name in SETTLE_STATES if name not in worst]
    if missing:
        raise MeasureError(f"no step of {', '.join(missing)} clears {STEP_FLOOR_V * 1e3:g} mV")
    for integrator, (seconds, step) in worst.items():
        figures[f"settle_{integrator}_ns"] = seconds * 1e9
        figures[f"step_{integrator}_mv"] = step * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["chain", "reject", "settle"])
    parser.add_argument("--settle-us", type=float, default=2.5, help="reject: start of the fit window")
    args = parser.parse_args(argv)
    folder, netlist = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not netlist or not vdd:
        raise SystemExit("measure: SIGNOFF_DIR, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    print(f"measure: reading {args.bench} waveforms in {folder}", file=sys.stderr)
    try:
        if args.bench == "chain":
            figures = chain(folder, netlist, float(vdd))
        elif args.bench == "reject":
            figures = reject(folder, netlist, float(vdd), args.settle_us * 1e-6)
        else:
            figures = settle(folder, float(vdd))
            for name in SETTLE_STATES:
                print(f"settle_ns = {figures[f'settle_{name}_ns']:.6g}")
    except MeasureError as error:
        raise SystemExit(f"measure: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
