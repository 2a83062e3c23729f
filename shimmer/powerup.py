"""Power-up settling of the filter and its references."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from .measure import HELD_READ_S, MeasureError, crossings, read_wrdata

STATES = [f"x{k}" for k in range(1, 7)]
NAMES = ["vcmo", "vcmi"] + [f"{state}{half}" for state in STATES for half in "pn"] + ["p1"]
RAMP_END_S = 1e-6
BAND_V = 5e-3
DRIFT_V = 1e-3
DRIFT_WINDOW_S = 1e-6
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix (40u, 1.5meg); trailing unit letters are ignored."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def stop_time(deck):
    """Stop time of the first transient analysis of a deck, from its .tran card or control-block tran command."""
    path = Path(deck)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() in ("tran", ".tran"):
            return spice_number(words[2])
    raise MeasureError(f"{path}: no transient analysis")


def sampled_nets(time, waves, vdd, before=HELD_READ_S):
    """vcmo, vcmi and each state's common mode and differential, read once per clock before p1 falls.

    Returns the read instants and a series per net name.
    """
    instants = crossings(time, waves["p1"], vdd / 2, "fall") - before
    instants = instants[instants >= time[0]]
    if len(instants) < 2:
        raise MeasureError(f"p1 falls {len(instants)} times in the run")
    nets = {"vcmo": waves["vcmo"], "vcmi": waves["vcmi"]}
    for state in STATES:
        positive, negative = waves[state + "p"], waves[state + "n"]
        nets[f"{state}_cm"] = (positive + negative) / 2
        nets[f"{state}_dm"] = positive - negative
    return instants, {name: np.interp(instants, time, wave) for name, wave in nets.items()}


def check_settled(instants, samples, name, drift=DRIFT_V, window=DRIFT_WINDOW_S):
    """Fail when a sampled net still moves by more than drift over the last window of the run."""
    last = samples[instants >= instants[-1] - window]
    if len(last) < 2:
        raise MeasureError(f"{name}: {len(last)} samples in the last {window * 1e6:g} us")
    span = float(last.max() - last.min())
    if span > drift:
        raise MeasureError(f"{name} still moves by {span * 1e3:.3f} mV over the last {window * 1e6:g} us, not settled")


def settle_after(instants, samples, start, band=BAND_V):
    """Time after start from which the samples stay within band of the last one (zero if they already do)."""
    outside = np.nonzero(np.abs(samples - samples[-1]) > band)[0]
    first_inside = instants[outside[-1] + 1] if len(outside) else instants[0]
    return max(0.0, float(first_inside - start))


def powerup(folder, vdd, stop):
    """Settling time of each net after the supply ramp, and the largest as powerup_us."""
    time, waves = read_wrdata(Path(folder) / "powerup.dat", NAMES)
    if broken := [name for name, wave in waves.items() if not np.all(np.isfinite(wave))]:
        raise MeasureError(f"{', '.join(broken)}: not a number in the waveform")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.4g} us, before its stop time of {stop * 1e6:.4g} us")
    instants, nets = sampled_nets(time, waves, vdd)
    for name, samples in nets.items():
        check_settled(instants, samples, name)
    figures = {f"{name}_us": settle_after(instants, samples, RAMP_END_S) * 1e6 for name, samples in nets.items()}
    figures["powerup_us"] = max(figures.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", help="deck whose stop time the run must reach (default: run.sp in SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SystemExit("powerup: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    print(f"powerup: reading waveforms in {folder}", file=sys.stderr)
    try:
        stop = stop_time(args.deck or Path(folder) / "run.sp")
        figures = powerup(folder, float(vdd), stop)
    except (MeasureError, ValueError) as error:
        raise SystemExit(f"powerup: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
