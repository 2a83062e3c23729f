"""OTA gain and noise of each integrator"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, load_table, run_ngspice, signoff_environment
from .stab import CLOCK_PORTS, INTEGRATORS, PING_PONG, subcircuit

ROOT = Path(__file__).resolve().parent.parent

# transfer phase of each integrator
PHASES = {"a": "p2", "b": "p1", "d": "p2", "e": "p1", "f": "p2", "g": "p1"}
GAIN_SWEEP = "dec 10 1 1k"
NOISE_SWEEP = "dec 20 1k 10g"
NOISE_BAND = (1e3, 10e9)
DENSITY_HZ = 1e6
# The first decade of the gain sweep must stay this flat to count as DC
FLAT_DB = 0.05
# Gmin stepping in the p1 decks warns of a singular matrix at b2bp on its way
# and then converges, so that warning is not counted as a failure.


def clock_levels(phase):
    """Rail of every clock port with the filter frozen in one phase and the qualifier q high."""
    levels = {}
    for port in CLOCK_PORTS.split():
        base = port.removesuffix("_b")
        high = base in (phase, f"{phase}e", f"{phase}q", f"{phase}qe")
        if port.endswith("_b"):
            high = not high
        levels[port] = "vdd" if high else "0"
    return levels


def filter_ports(root=ROOT):
    """Port names of the filter subcircuit, in order."""
    header = subcircuit((Path(root) / "design" / "filter.spice").read_text(), "filter")[0]
    return header.split()[2:]


def port_nets(name, root=ROOT):
    """Top-level net of every filter port for a block run of one integrator.

    Only the named integrator keeps its OTA. Every other state and OTA output
    is held at vcmo, the level it rests at, and every other summing node at
    vcmi, where its own OTA would hold it.
    """
    clocks = clock_levels(PHASES[name])
    nets = []
    for port in filter_ports(root):
        net = port
        if port == "vss":
            net = "0"
        elif port in clocks:
            net = clocks[port]
        else:
            for other, (ota, state, summing, control) in INTEGRATORS.items():
                side = port[-1]
                if port in (f"{ota}{side}", f"{state}{side}"):
                    net = f"{state}{side}" if other == name else "vcmo"
                elif port == f"{summing}{side}" and other != name:
                    net = "vcmi"
                elif port == control and other != name:
                    net = "0"
        nets.append(net)
    return nets


def probed_integrator(name, root=ROOT):
    """The integrator's subcircuit with a 0 V source in series with its OTA's inp gate, named vprobe."""
    text = (Path(root) / "design" / f"integ_{name}.spice").read_text()
    lines = subcircuit(text, f"integ_{name}")
    rows = [k for k, line in enumerate(lines) if line.split() and line.split()[0].lower() == "xota"]
    if len(rows) != 1:
        raise MeasureError(f"integ_{name}: {len(rows)} OTA instances, one expected")
    words = lines[rows[0]].split()
    gate = words[3]
    words[3] = "gate"
    lines[rows[0]] = " ".join(words)
    return "\n".join(lines[:-1] + [f"vprobe gate {gate} dc 0 ac 1"] + lines[-1:]) + "\n"


def passive_integrator(name, root=ROOT):
    """The integrator's switches alone, its OTA and CMFB left out."""
    text = (Path(root) / "design" / f"integ_{name}.spice").read_text()
    lines = subcircuit(text, f"integ_{name}")
    kept = [line for line in lines if not (line.split() and line.split()[0].lower() in ("xota", "xcm"))]
    if len(kept) != len(lines) - 2:
        raise MeasureError(f"integ_{name}: no single OTA and CMFB instance")
    return "\n".join(kept) + "\n"


def deck(header, netlist, name, vdd, analysis, root=ROOT):
    """A block run of one integrator frozen in its transfer phase, with the given control lines."""
    if name not in PHASES:
        raise MeasureError(f"no integrator {name}")
    phase = PHASES[name]
    _, state, summing, control = INTEGRATORS[name]
    slicer_in = ("x5p", "x5n") if name == "f" else ("vcmo", "vcmo")
    pc = "vdd" if phase == "p1" else "0"
    lines = [
        f"ota block {name} in {phase}",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/design/filter.spice",
        f".include {root}/design/slicer.spice",
        "",
        "* own integrator, the OTA's inp gate behind a 0 V probe",
        probed_integrator(name, root).rstrip(),
        "",
        "* other integrators as switches and capacitors only",
        *(passive_integrator(other, root).rstrip() for other in PHASES if other != name),
        "",
        f"vdd vdd 0 {vdd:.6g}",
        "xbias vdd 0 ib_a ib_b ib_d ib_e ib_f ib_g ib_trim bias",
        "xref vdd 0 vcmo vcmi vref",
        "",
        "* bias outputs of the OTAs left out, each into a copy of the OTA's input diode",
        *(f"xload{other} ib_{other} ib_{other} 0 0 sg13_lv_nmos w=2u l=1u ng=1" for other in PHASES if other != name),
        "",
        "* detector at rest",
        f"vsp sp 0 {vdd / 2:.6g}", "rsp sp vinp 20k", "csp vinp 0 1p",
        f"vsn sn 0 {vdd / 2:.6g}", "rsn sn vinn 20k", "csn vinn 0 1p",
        "",
        "* filter frozen in the transfer phase, and the slicer on x5",
        "xfilt " + " ".join(port_nets(name, root)) + " filter",
        "vt t0 0 0",
        f"xsl vdd 0 {slicer_in[0]} {slicer_in[1]} {pc} ib_trim t0 t0 t0 t0 t0 t0 dec slicer",
        "",
        "* The summing and CMFB control nodes touch only capacitors and gates, so",
        "* each is tied through 10 MOhm to a servo that holds the CMFB's DC law.",
        "* The servo resistors are bench parts and are kept out of the noise.",
        f"rservop {summing}p servop 10meg noisy=0",
        f"rservon {summing}n servon 10meg noisy=0",
        f"bservop servop 0 v = v(vcmi) + 0.5*(v({state}p) - v({state}n))",
        f"bservon servon 0 v = v(vcmi) - 0.5*(v({state}p) - v({state}n))",
        f"rservoc {control} servoc 10meg noisy=0",
        f"bservoc servoc 0 v = v(xfilt.x{name}.vcb) + 0.5*(v({state}p) + v({state}n)) - v(vcmo)",
        "",
        "* The ping-pong A1 capacitor that is neither sampling nor transferring has",
        "* both plates open. Hold them at the levels that their charge keeps.",
        *(f"rpp{plate}{side} xfilt.{plate}{side} {level} 1g noisy=0" for plate, level in PING_PONG.items() for side in "pn"),
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"echo op: out $&v({state}p) $&v({state}n) summing $&v({summing}p) $&v({summing}n) cmc $&v({control})",
        *analysis,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def inn_net(name, root=ROOT):
    """The summing node on the OTA's inn pin, the one without the probe."""
    summing = INTEGRATORS[name][2]
    text = (Path(root) / "design" / f"integ_{name}.spice").read_text()
    for line in subcircuit(text, f"integ_{name}"):
        words = line.split()
        if words and words[0].lower() == "xota":
            if words[4] not in (f"{summing}p", f"{summing}n"):
                raise MeasureError(f"integ_{name}: the OTA's inn pin is on {words[4]}, not a summing node")
            return words[4]
    raise MeasureError(f"integ_{name}: no OTA instance")


def gain_analysis(name, root=ROOT):
    state = INTEGRATORS[name][1]
    return [
        f"ac {GAIN_SWEEP}",
        f"wrdata gain.dat v({state}p) v({state}n) v(xfilt.x{name}.gate) v({inn_net(name, root)})",
    ]


def noise_analysis(name):
    _, state, _, _ = INTEGRATORS[name]
    return [
        f"noise v({state}p, {state}n) v.xfilt.x{name}.vprobe {NOISE_SWEEP}",
        "setplot noise1",
        "wrdata noise.dat onoise_spectrum inoise_spectrum",
        "setplot noise2",
        "echo total: $&onoise_total",
    ]


def run(folder, text, label):
    """Run one block deck in its own folder and return the log."""
    return run_ngspice(folder, "block", text, f"ota_blocks: {label}")


def read_gain(path):
    """Differential gain from the OTA's gates to its outputs, from a gain.dat of four complex vectors."""
    table = load_table(path, 12)
    freq = table[:, 0]
    vector = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(4)]
    out = vector[0] - vector[1]
    gates = vector[2] - vector[3]
    if np.any(gates == 0) or not np.all(np.isfinite(out / gates)):
        raise MeasureError(f"{path}: no differential input")
    return freq, out / gates


def dc_gain_db(freq, gain):
    """The gain in dB at the lowest frequency, checked flat over the first decade and of the right sign."""
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the gain sweep needs rising frequencies")
    level = 20 * np.log10(np.abs(gain))
    decade = freq <= 10 * freq[0]
    if decade.sum() < 2:
        raise MeasureError("the gain sweep holds one point in its first decade")
    spread = np.ptp(level[decade])
    if spread > FLAT_DB:
        raise MeasureError(f"the gain moves by {spread:.3f} dB over {freq[0]:.3g} to {10 * freq[0]:.3g} Hz, so it is no DC gain")
    angle = np.degrees(np.angle(gain[0]))
    if abs(angle) > 5:
        raise MeasureError(f"the gain has a phase of {angle:.1f} deg at {freq[0]:.3g} Hz, so the inputs are swapped")
    return float(level[0])


def read_noise(path):
    """Frequency, output density and input-referred density of a noise.dat (two real vectors)."""
    table = load_table(path, 4)
    freq = table[:, 0]
    if not np.allclose(table[:, 2], freq):
        raise MeasureError(f"{path}: the two spectra have other frequencies")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: the frequencies do not rise")
    output, referred = table[:, 1], table[:, 3]
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(referred))) or np.any(output <= 0) or np.any(referred <= 0):
        raise MeasureError(f"{path}: a density is not positive")
    return freq, output, referred


def integrate_power(freq, density, band):
    """Integral of density squared over band, with the density a power law between points."""
    low, high = band
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the spectrum covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    power = density ** 2
    total = 0.0
    for k in range(len(freq) - 1):
        ratio = freq[k + 1] / freq[k]
        slope = np.log(power[k + 1] / power[k]) / np.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += power[k] * freq[k] * np.log(ratio)
        else:
            total += power[k] * freq[k] / (slope + 1) * (ratio ** (slope + 1) - 1)
    return float(total)


def density_at(freq, density, point):
    """Density at one frequency, interpolated as a power law."""
    if not freq[0] <= point <= freq[-1]:
        raise MeasureError(f"{point:.3g} Hz is outside the spectrum")
    return float(np.exp(np.interp(np.log(point), np.log(freq), np.log(density))))


def dc_gain(header, netlist, folder, vdd):
    """Open-loop differential DC gain in dB of each integrator's OTA, in its transfer phase on its own load."""
    gains = {}
    for name in PHASES:
        place = Path(folder) / f"gain_{name}"
        run(place, deck(header, netlist, name, vdd, gain_analysis(name)), f"gain of {name}")
        freq, gain = read_gain(place / "gain.dat")
        gains[name] = dc_gain_db(freq, gain)
        print(f"ota_blocks: gain of {name} {gains[name]:.2f} dB", file=sys.stderr)
    return gains


def sparse_header(header, folder):
    """A copy of the corner header without the KLU option, which ngspice refuses for .noise."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the header ({error})") from None
    lines = []
    for line in text.splitlines():
        if re.match(r"(?i)\s*\.options?\b", line):
            line = re.sub(r"(?i)\s+klu\b", "", line)
        lines.append(line)
    path = Path(folder) / "header_noise.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def noise(header, netlist, folder, vdd):
    """Output noise power (V^2) and input-referred density at 1 MHz (V/sqrt(Hz)) of each integrator's OTA.

    This is a .noise estimate of the transfer phase frozen at its end. ngspice
    has no periodic noise analysis, so the sampled variance is taken as the
    output noise integrated from 1 kHz to 10 GHz.
    """
    figures = {}
    header = sparse_header(header, folder)
    for name in PHASES:
        place = Path(folder) / f"noise_{name}"
        log = run(place, deck(header, netlist, name, vdd, noise_analysis(name)), f"noise of {name}")
        freq, output, referred = read_noise(place / "noise.dat")
        total = integrate_power(freq, output, NOISE_BAND)
        check_total(total, log)
        figures[name] = {"output_v2": total, "density_v": density_at(freq, referred, DENSITY_HZ)}
        print(f"ota_blocks: noise of {name} {total:.4g} V^2, {figures[name]['density_v'] * 1e9:.3g} nV/rtHz at the input", file=sys.stderr)
    return figures


def check_total(power, log, tolerance=0.02):
    """Compare an integrated noise power with ngspice's own total (an rms voltage) in the log."""
    match = re.search(r"^total: (\S+)\s*$", log, re.MULTILINE)
    if not match:
        raise MeasureError("no total noise in the log")
    try:
        rms = float(match[1])
    except ValueError:
        raise MeasureError(f"garbled total noise '{match[1]}'") from None
    if not np.isfinite(rms) or rms <= 0:
        raise MeasureError(f"total noise of {rms} V")
    if abs(power / rms ** 2 - 1) > tolerance:
        raise MeasureError(f"the integrated noise {power:.4g} V^2 disagrees with ngspice's {rms ** 2:.4g} V^2")
    return rms ** 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        header, netlist, folder, vdd = signoff_environment().values()
        gains = dc_gain(header, netlist, folder, vdd)
        noises = noise(header, netlist, folder, vdd)
    except (MeasureError, OSError) as error:
        raise SystemExit(f"ota_blocks: {error}")
    for name in PHASES:
        print(f"ota_gain_{name}_db = {gains[name]:.4g}")
        print(f"ota_noise_{name}_v2 = {noises[name]['output_v2']:.4g}")
        print(f"ota_density_{name}_nv = {noises[name]['density_v'] * 1e9:.4g}")


if __name__ == "__main__":
    main()
