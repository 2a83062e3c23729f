"""Filter DC and offset at the decision of the whole-macro run."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .measure import HELD_READ_S, MeasureError, crossings, read_wrdata, sampled_output, signoff_environment

NAMES = ["x5p", "x5n", "p1", "dec", "wake", "ready", "rst_n", "sp", "sn"]
TONE_HZ = 390e3
DC_CLOCKS = 20
MIN_PERIODS = 2


def first_rise(time, value, vdd, name):
    edges = crossings(time, value, vdd / 2, "rise")
    if len(edges) == 0:
        raise MeasureError(f"{name} never rises")
    return float(edges[0])


def clock_period(instants):
    if len(instants) < 3:
        raise MeasureError(f"only {len(instants)} falling edges of p1")
    return float(np.median(np.diff(instants)))


def threshold_bracket(held, high):
    """The interval of x5 between the largest input decided low and the smallest decided high."""
    held, high = np.asarray(held, float), np.asarray(high, bool)
    if not high.any():
        raise MeasureError(f"all {len(held)} decisions are low, so the bracket is empty")
    if high.all():
        raise MeasureError(f"all {len(held)} decisions are high, so the bracket is empty")
    largest_low = float(held[~high].max())
    smallest_high = float(held[high].min())
    if largest_low >= smallest_high:
        raise MeasureError(f"the bracket is inverted: {largest_low * 1e3:.3f} mV decided low, "
                           f"{smallest_high * 1e3:.3f} mV decided high")
    return largest_low, smallest_high


def tone_and_offset(times, samples, freq, start, min_periods=MIN_PERIODS):
    """Tone amplitude and offset of samples, fitted over whole periods of the tone from start."""
    times, samples = np.asarray(times, float), np.asarray(samples, float)
    after = times >= start
    if not after.any():
        raise MeasureError(f"no samples after {start:g} s")
    periods = int(np.floor((times[after][-1] - start) * freq + 1e-9))
    if periods < min_periods:
        raise MeasureError(f"{periods} whole tone periods after {start:g} s, {min_periods} needed")
    inside = after & (times < start + periods / freq - 1e-12)
    phase = 2 * np.pi * freq * times[inside]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, samples[inside], rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1])), float(coefficients[2]), periods


def macro_offset(folder, vdd, tone_hz=TONE_HZ, dc_clocks=DC_CLOCKS, min_periods=MIN_PERIODS):
    time, waves = read_wrdata(Path(folder) / "macro_offset.dat", NAMES)
    if not all(np.all(np.isfinite(wave)) for wave in waves.values()):
        raise MeasureError("the waveform holds values that are not numbers")

    # release, ready and the held F output at every decision
    release = first_rise(time, waves["rst_n"], vdd, "rst_n")
    ready = first_rise(time, waves["ready"], vdd, "ready")
    if ready <= release:
        raise MeasureError(f"ready rises at {ready:g} s, before rst_n at {release:g} s")
    instants, held = sampled_output(time, waves, vdd)
    clock = clock_period(instants)
    decided_high = np.interp(instants - HELD_READ_S, time, waves["dec"]) > vdd / 2

    # filter DC with the inputs on vcmo
    before = instants < ready
    if before.sum() < dc_clocks:
        raise MeasureError(f"{before.sum()} clocks before ready, {dc_clocks} needed")
    dc_x5 = float(held[before][-dc_clocks:].mean())

    # threshold and DC after ready
    after = instants > ready
    tone, dc_after, periods = tone_and_offset(instants, held, tone_hz, ready, min_periods)
    window = after & (instants < ready + periods / tone_hz)
    low, high = threshold_bracket(held[window], decided_high[window])
    threshold = (low + high) / 2

    return {
        "dc_x5_mv": dc_x5 * 1e3,
        "trim_clocks": (ready - release) / clock,
        "decision_offset_mv": (threshold - dc_after) * 1e3,
        "bracket_mv": (high - low) * 1e3,
        "threshold_mv": threshold * 1e3,
        "dc_after_mv": dc_after * 1e3,
        "tone_mv": tone * 1e3,
        "periods": periods,
        "decisions": int(window.sum()),
        "ready_us": ready * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tone-hz", type=float, default=TONE_HZ)
    args = parser.parse_args(argv)
    try:
        environment = signoff_environment(keys=("DIR", "VDD"))
        print(f"macro_offset: reading {environment['DIR']}/macro_offset.dat", file=sys.stderr)
        figures = macro_offset(environment["DIR"], environment["VDD"], args.tone_hz)
    except MeasureError as error:
        raise SystemExit(f"macro_offset: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
