"""Offsets of the OTAs and the latch from block mismatch runs"""

import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, load_table, run_ngspice

# Copies in one run: each bias cell feeds two strong, one medium and three light OTAs, as in the filter
GROUPS = 8
LATCHES = 6
OTA_KINDS = ("strong", "medium", "light")
SEED = 20261225

# Latch ramp: 2 mV a clock over +-24 mV, around F's output common mode. The
# inputs come from ideal sources, so an 8 MHz clock reads the same threshold
# as the macro's 4 MHz in half the run.
CLOCK_S = 125e-9
START_S = 0.3e-6
RAMP_V = 48e-3
RAMP_CLOCKS = 24
COMMON_SHIFT_V = 30e-3

MOS_LIBRARY = re.compile(r"^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+)(mos_\w+?)\s*$", re.I | re.M)
OFFSET_LINE = re.compile(r"^\s*(off_[sml]\d+)\s*=\s*(\S+)\s*$", re.M)


def mismatch_header(header, folder):
    """A copy of the corner header with each MOS section replaced by its mismatch twin and a fixed seed.

    signoff's header of a corner run loads the corner's MOS sections without
    mismatch. The kit keeps a mismatch twin of each section in the same library
    file, so the block runs take that twin and set the seed themselves.
    """
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the header ({error})") from None
    found = MOS_LIBRARY.findall(text)
    if not any("moslv" in line.lower() for line, _ in found):
        raise MeasureError("the header loads no sg13_lv MOS section")
    if any(section.lower().endswith("_mismatch") for _, section in found):
        raise MeasureError("the header already loads a mismatch section")
    text = MOS_LIBRARY.sub(lambda match: f"{match[1]}{match[2]}_mismatch", text)
    path = (Path(folder) / "mismatch_header.spice").resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + f".option seed={SEED}\n")
    return path


def ota_deck(header, netlist, groups=GROUPS):
    """The OTAs of each integrator in unity feedback, each through a DC servo, so each output reads its own offset."""
    lines = ["OTA offsets with mismatch", f".include {header}", f".include {netlist}", ".param mc_mm_switch=1",
             "vdd vdd 0 {vdd}", "xref vdd 0 vcmo vcmi vref"]
    names = []
    for group in range(groups):
        lines.append(f"xb{group} vdd 0 ia{group} ib{group} id{group} ie{group} if{group} ig{group} it{group} bias")
        lines.append(f"xt{group} it{group} it{group} 0 0 sg13_lv_nmos w=2u l=1u ng=1")
        for kind, cell, currents in (("s", "ota_strong", "ad"), ("m", "ota_medium", "f"), ("l", "ota_light", "beg")):
            for current in currents:
                name = f"{kind}{len([n for n in names if n[0] == kind])}"
                names.append(name)

                # unity feedback: inputs at vcmi less half the output, common mode by the CMFB's DC law
                lines += [
                    f"xo{name} vdd 0 i{name}p i{name}n o{name}p o{name}n c{name} v{name} i{current}{group} {cell}",
                    f"r{name}p i{name}p m{name}p 10meg", f"r{name}n i{name}n m{name}n 10meg",
                    f"b{name}p m{name}p 0 v=v(vcmi)-0.5*(v(o{name}p)-v(o{name}n))",
                    f"b{name}n m{name}n 0 v=v(vcmi)+0.5*(v(o{name}p)-v(o{name}n))",
                    f"r{name}c c{name} k{name} 10meg",
                    f"b{name}c k{name} 0 v=v(v{name})+0.5*(v(o{name}p)+v(o{name}n))-v(vcmo)",
                ]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let off_{name} = v(o{name}p)-v(o{name}n)" for name in names]
    lines += [f"print off_{name}" for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def read_offsets(log, names):
    """The printed offset of every copy, in volts; a copy missing or unreadable fails."""
    found = {}
    for name, value in OFFSET_LINE.findall(log):
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"unreadable offset {name} = {value!r}") from None
    missing = [name for name in names if f"off_{name}" not in found]
    if missing:
        raise MeasureError(f"no offset printed for {', '.join(missing)}")
    values = np.array([found[f"off_{name}"] for name in names])
    if not np.all(np.isfinite(values)) or np.any(np.abs(values) > 0.1):
        raise MeasureError("an OTA offset is not a number or above 100 mV, so a loop did not settle")
    return values


def ota_offsets(header, netlist, folder):
    """Input offsets in volts of the strong, medium and light OTA copies at the corner."""
    folder = Path(folder)
    text, names = ota_deck(mismatch_header(header, folder), netlist)
    values = read_offsets(run_ngspice(folder, "ota_offset", text, "offsets"), names)
    kinds = {kind: values[[name[0] == kind[0] for name in names]] for kind in OTA_KINDS}
    print("offsets: OTA offsets " + ", ".join(f"{np.std(found) * 1e3:.2f} mV rms {kind}" for kind, found in kinds.items()),
          file=sys.stderr)
    return kinds


def latch_deck(header, netlist, latches=LATCHES):
    """Latch and trim DAC copies at the DAC's balanced code, read by one slow ramp at F's common mode."""
    stop = START_S + (RAMP_CLOCKS + 2) * CLOCK_S
    lines = ["Latch offsets with mismatch", f".include {header}", f".include {netlist}", ".param mc_mm_switch=1",
             "vdd vdd 0 {vdd}", "xref vdd 0 vcmo vcmi vref",
             f"iclk 0 clk_src pulse(0 {{vdd/50}} {CLOCK_S:g} 200p 200p {CLOCK_S / 2 - 200e-12:g} {CLOCK_S:g})",
             "rclk clk_src 0 50",
             "xbclk clk clk_src vdd 0 sg13g2_buf_2",
             f"vcm cm vcmo {COMMON_SHIFT_V:g}",
             f"vdp inp cm pwl(0 {-RAMP_V / 4:g} {START_S:g} {-RAMP_V / 4:g} {START_S + RAMP_CLOCKS * CLOCK_S:g} {RAMP_V / 4:g})",
             f"vdn inn cm pwl(0 {RAMP_V / 4:g} {START_S:g} {RAMP_V / 4:g} {START_S + RAMP_CLOCKS * CLOCK_S:g} {-RAMP_V / 4:g})"]
    for copy in range(latches):
        lines += [
            f"xb{copy} vdd 0 ua{copy} ub{copy} ud{copy} ue{copy} uf{copy} ug{copy} it{copy} bias",
            *[f"vu{side}{copy} u{side}{copy} 0 0" for side in "abdefg"],
            f"xc{copy} pc{copy} clk vdd 0 sg13g2_buf_2",
            f"xs{copy} vdd 0 inp inn pc{copy} trp{copy} trn{copy} dec{copy} decb{copy} strongarm",
            f"xl{copy} decl{copy} dec{copy} vdd 0 sg13g2_inv_1",
            f"xlb{copy} decbl{copy} decb{copy} vdd 0 sg13g2_inv_1",
            f"xd{copy} vdd 0 it{copy} vdd vdd vdd vdd 0 vdd trp{copy} trn{copy} trimdac",
        ]
    lines += [".control", "set num_threads=1", f"tran 2n {stop:g}",
              "wrdata latch.dat v(clk) " + " ".join(f"v(dec{copy})" for copy in range(latches)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_thresholds(time, clock, decisions, vdd):
    """Differential threshold of each latch from the first high decision on the rising ramp.

    Each decision is read half a clock after the clock rises. The ramp moves
    by one step a clock, so the threshold is taken half a step below the input
    of the first high decision. A latch that starts high or never goes high
    has its threshold outside the ramp, and that fails.
    """
    rises = time[1:][(clock[:-1] < vdd / 2) & (clock[1:] >= vdd / 2)]
    rises = rises[(rises > START_S) & (rises < START_S + RAMP_CLOCKS * CLOCK_S)]
    if len(rises) < RAMP_CLOCKS // 2:
        raise MeasureError(f"only {len(rises)} clock edges on the ramp")
    step = RAMP_V / RAMP_CLOCKS
    inputs = -RAMP_V / 2 + RAMP_V * (rises - START_S) / (RAMP_CLOCKS * CLOCK_S)
    thresholds = []
    for copy, decision in enumerate(decisions):
        high = np.interp(rises + CLOCK_S / 2, time, decision) > vdd / 2
        if high[0] or not high.any():
            raise MeasureError(f"latch {copy} has its threshold outside the +-{RAMP_V / 2 * 1e3:g} mV ramp")
        thresholds.append(inputs[np.argmax(high)] - step / 2)
    return np.array(thresholds)


def latch_offsets(header, netlist, folder, vdd):
    """Offsets in volts of the latch copies at the DAC's balanced code."""
    folder = Path(folder)
    run_ngspice(folder, "latch_offset", latch_deck(mismatch_header(header, folder), netlist), "offsets")
    table = load_table(folder / "latch.dat", 2 * (LATCHES + 1))
    time, clock = table[:, 0], table[:, 1]
    values = latch_thresholds(time, clock, [table[:, 2 * copy + 3] for copy in range(LATCHES)], vdd)
    print(f"offsets: latch offsets {np.std(values) * 1e3:.2f} mV rms over {LATCHES} copies", file=sys.stderr)
    return values
