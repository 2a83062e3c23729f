"""Transistor gain of the filter at 400 kHz for the agree testbench."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import ladder, preset
from .measure import (TONE_HZ, MeasureError, array_counts, ladder_poles, read_wrdata, reference_db,
                      sampled_output, tone_amplitude, tone_with_modes, whole_periods)

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "agree.sp"
PRESET_INCLUDE = ".include $ROOT/build/bench/agree_preset.spice"
NAMES = ["x5p", "x5n", "p1", "sp", "sn"]
LEAD_S = 0.5e-6
PERIODS = 2
# A singular matrix on the way to the operating point is recovered by gmin
# stepping, so only an error or a stopped analysis voids the run.
FAILURES = ("Error", "error:", "Timestep too small", "timestep too small", "aborted", "solution failed",
            "operating point failed")


def render(text, root, header, netlist, preset_file):
    """The deck with the corner's header and netlist after its title, its own preset and $ROOT resolved."""
    lines = text.splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")) or not lines[0].strip():
        raise MeasureError("the deck has no title line")
    if sum(line.strip() == PRESET_INCLUDE for line in lines) != 1:
        raise MeasureError(f"the deck does not include the preset exactly once as {PRESET_INCLUDE!r}")
    body = [f".include {preset_file}" if line.strip() == PRESET_INCLUDE else line for line in lines[1:]]
    rendered = "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"
    return rendered.replace("$ROOT", str(root))


def stop_time(text):
    """Stop time of the one tran line of a deck, in seconds."""
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    found = re.findall(r"(?im)^\s*\.?tran\s+\S+\s+([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)s?\b", text)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} tran lines in the deck, one expected")
    value, unit = found[0]
    return float(value) * units[unit.lower()]


def check_log(log):
    """Raise when an ngspice log shows an error or a stopped analysis."""
    for sign in FAILURES:
        if sign in log:
            line = next(line for line in log.splitlines() if sign in line)
            raise MeasureError(f"ngspice: {line.strip()}")


def gain_of(data, netlist, vdd, stop, lead=LEAD_S, periods=PERIODS):
    """Gain at 400 kHz of the F output, read before each fall of p1, over whole tone periods after lead.

    gain_db fits the tone with the ladder's own modes, plain_gain_db the tone
    and an offset alone.
    """
    time, waves = read_wrdata(data, NAMES)
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{data}: the run stops at {time[-1]:.4g} s, before {stop:.4g} s")
    if not all(np.all(np.isfinite(wave)) for wave in waves.values()):
        raise MeasureError(f"{data}: the waveforms hold values that are not numbers")
    instants, output = sampled_output(time, waves, vdd)
    window = whole_periods(instants, lead, [TONE_HZ])
    clocks = round(1 / (float(np.median(np.diff(window))) * TONE_HZ))
    if len(window) < periods * clocks:
        raise MeasureError(f"{len(window)} samples after {lead:g} s, {periods * clocks} needed")
    inside = np.isin(instants, window)
    counts = array_counts(netlist)
    out = tone_with_modes(instants[inside], output[inside], TONE_HZ, ladder_poles(counts))
    plain = tone_amplitude(instants[inside], output[inside], TONE_HZ)
    source = tone_amplitude(time, waves["sp"] - waves["sn"], TONE_HZ)
    if not out > 0 or not plain > 0 or not source > 0:
        raise MeasureError(f"{data}: no tone at {TONE_HZ:g} Hz")
    gain_db = float(20 * np.log10(out / source))
    ref_db = reference_db(netlist, TONE_HZ)
    return {"gain_db": gain_db, "ref_gain_db": ref_db, "gain_err_db": abs(gain_db - ref_db),
            "plain_gain_db": float(20 * np.log10(plain / source)),
            "samples": int(len(window)), "output_mv": out * 1e3, "source_mv": source * 1e3}


def transistor_gain(header, netlist, folder, vdd):
    """Run the agree deck in folder on the corner's header and netlist and measure its 400 kHz gain.

    The filter states are preset from the integer-ratio steady state of the
    netlist's own array. Raises MeasureError on any ngspice failure, a missing
    or garbled waveform, or too few samples.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    stop = stop_time(text)

    # write the preset from the netlist's own ratios
    preset_file = folder / "agree_preset.spice"
    preset.write(preset_file, "agree", array_counts(netlist))

    (folder / "agree.sp").write_text(render(text, ROOT, header, netlist, preset_file.resolve()))
    data = folder / "agree.dat"
    data.unlink(missing_ok=True)

    # run ngspice and count its CPU time
    print(f"agree: ngspice on {folder}/agree.sp", file=sys.stderr)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "agree.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = done.stdout + done.stderr
    (folder / "agree.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {folder}/agree.sp")
    check_log(log)

    figures = gain_of(data, netlist, vdd, stop)
    figures["cpu_s"] = cpu
    print(f"agree: {figures['samples']} samples, gain {figures['gain_db']:.4f} dB "
          f"({figures['plain_gain_db']:.4f} dB without the modes), integer-ratio {figures['ref_gain_db']:.4f} dB, "
          f"{cpu:.0f} s of CPU", file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    header, netlist, folder, supply = (os.environ.get(f"SIGNOFF_{key}") for key in ("HEADER", "NETLIST", "DIR", "VDD"))
    if not header or not netlist or not folder or not supply:
        raise SystemExit("agree: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        vdd = float(supply)
    except ValueError:
        raise SystemExit(f"agree: SIGNOFF_VDD is not a number ({supply})") from None
    try:
        figures = transistor_gain(header, netlist, Path(folder) / "transistor", vdd)
    except (MeasureError, OSError) as error:
        raise SystemExit(f"agree: {error}")
    for name in ("gain_db", "ref_gain_db", "gain_err_db", "plain_gain_db"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
