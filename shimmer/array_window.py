"""Passband window of the extracted capacitor array."""

import os
import pathlib
import re
import sys

import numpy as np

from shimmer import ladder

ROOT = pathlib.Path(__file__).resolve().parents[1]

# cap_cmim of the kit at typical: 1.5 fF/um2 of area plus 0.04 fF/um of edge.
# The capacitor corners scale the area term only, which moves the units
# against the extracted wiring.
MIM_AREA_F = 1.5e-3
MIM_EDGE_F = 4e-11

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# The extraction ties the substrate under the array to ground through a resistor
GROUND = {"0", "untied_substrate", "gnd"}
STATE_OF = {"a": 0, "b": 1, "d": 2, "e": 3, "f": 4, "g": 5}


def number(text):
    """SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def mim_area_density(header):
    """Area capacitance (F/m2) of the corner that a simulation header loads."""
    for line in pathlib.Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[1].endswith("cornerCAP.lib"):
            library, section = pathlib.Path(words[1]), words[2].lower()
            break
    else:
        raise ValueError(f"{header} loads no capacitor corner")

    inside = False
    for line in library.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib":
            inside = words[1].lower() == section
        match = re.fullmatch(r"\s*\.param\s+cap_carea\s*=\s*([0-9eE.+\-*/ ]+)", line)
        if inside and match:
            value = 1.0
            for factor in match.group(1).replace(" ", "").split("*"):
                value *= float(factor)
            return value * 1e12
    raise ValueError(f"no cap_carea in section {section} of {library}")


def parse_netlist(text, cell="cap_array", area_density=MIM_AREA_F):
    """Ports and a list of (node, node, farads) of the cell's capacitors and MIM units."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any element")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())

    ports, elements, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if words[1].lower() == cell:
                ports, inside = [w.lower() for w in words[2:] if "=" not in w], True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("."):
            raise ValueError(f"unexpected directive inside {cell}: {line}")
        lowered = [w.lower() for w in words]
        if "cap_cmim" in lowered:
            position = lowered.index("cap_cmim")
            if position != 3:
                raise ValueError(f"unreadable MIM unit: {line}")
            params = dict(w.split("=", 1) for w in lowered[4:] if "=" in w)
            if "w" not in params or "l" not in params:
                raise ValueError(f"MIM unit without w and l: {line}")
            width, length = number(params["w"]), number(params["l"])
            count = number(params.get("m", "1"))
            value = count * (area_density * width * length + MIM_EDGE_F * 2 * (width + length))
            elements.append((lowered[1], lowered[2], value))
        elif "cparasitic" in lowered:
            params = dict(w.split("=", 1) for w in lowered[4:] if "=" in w)
            if lowered.index("cparasitic") != 3 or "c" not in params:
                raise ValueError(f"unreadable wire load: {line}")
            elements.append((lowered[1], lowered[2], number(params["c"])))
        elif head.startswith("c") and len(words) >= 4:
            elements.append((lowered[1], lowered[2], number(words[3])))
        elif head.startswith("r") and {lowered[1], lowered[2]} <= GROUND:
            continue
        else:
            raise ValueError(f"unexpected element in {cell}: {line}")
    if ports is None:
        raise ValueError(f"no subcircuit {cell}")
    if not elements:
        raise ValueError(f"{cell} holds no capacitor")
    return ports, elements


def filter_connections(path=None):
    """Array port to filter node, from the array instance of the filter subcircuit."""
    path = ROOT / "design" / "filter.spice" if path is None else pathlib.Path(path)
    text = path.read_text()
    match = re.search(r"^xcap\s*\n((?:\+.*\n)+)", text, re.M)
    if not match:
        raise ValueError(f"no array instance in {path}")
    nodes = " ".join(line[1:] for line in match.group(1).splitlines()).split()
    if nodes[-1].lower() != "cap_array":
        raise ValueError(f"array instance in {path} is not a cap_array")
    return [n.lower() for n in nodes[:-1]]


def designed_pairs(connection):
    """Ladder coefficient of each designed (top node, bottom node) pair, per half."""
    pairs = {}
    for port, node in connection.items():
        match = re.fullmatch(r"(\w+?)_t_([pn])", port)
        if match:
            name, half = match.groups()
            if f"{name}_b_{half}" not in connection:
                raise ValueError(f"port {port} has no bottom plate port")
            pairs[(node, connection[f"{name}_b_{half}"])] = (name, half)
    return pairs


def summing_integrator(node):
    """Integrator whose summing node (s*) or switched top node (t*, a1xt*, a1yt*) this is."""
    match = re.fullmatch(r"(?:s|t)([abdefg])([pn])", node) or re.fullmatch(r"a1[xy]t()([pn])", node)
    if not match:
        return None
    return (match.group(1) or "a"), match.group(2)


def state_index(node):
    match = re.fullmatch(r"x([1-6])([pn])", node)
    return (int(match.group(1)) - 1, match.group(2)) if match else None


def ladder_ratios(capacitor):
    """Ladder ratios from the capacitance of each named capacitor, both halves added.

    The direct A1 branch and the mean of the two ping-pong branches each give
    half of A1 (1 + z^-1).
    """
    ratios = {}
    for key in ladder.IDEAL_RATIOS:
        if key == "a1":
            delayed = (capacitor["a1x"] + capacitor["a1y"]) / 2
            ratios[key] = (capacitor["a1d"] + delayed) / 2 / capacitor["a"]
        else:
            ratios[key] = capacitor[key] / capacitor[key[0]]
    return ratios


def array_response(elements, connection):
    """Ratios, unswitched couplings and leftover coupling of an array netlist.

    Both halves are added, as the differential filter averages them. A
    coupling from a summing or switched top node to a state is an unswitched
    branch into that integrator; a switched top node is taken as joined to its
    summing node, where its charge goes in the transfer phase.
    """
    totals = {}
    for first, second, value in elements:
        first, second = connection.get(first, first), connection.get(second, second)
        key = (first, second) if (first, second) <= (second, first) else (second, first)
        totals[key] = totals.get(key, 0.0) + value

    pairs = designed_pairs(connection)
    capacitor = {}
    leftover = {}
    for (first, second), value in totals.items():
        for key in ((first, second), (second, first)):
            if key in pairs:
                name = pairs[key][0]
                capacitor[name] = capacitor.get(name, 0.0) + value
                break
        else:
            leftover[(first, second)] = value

    missing = [name for name in {pair[0] for pair in pairs.values()} if name not in capacitor]
    if missing:
        raise ValueError(f"no capacitance for {', '.join(sorted(missing))}")

    ratios = ladder_ratios(capacitor)

    # Fold couplings from summing nodes to states into the ladder
    unswitched = np.zeros((6, 6))
    unmodelled = 0.0
    for (first, second), value in leftover.items():
        for top, bottom in ((first, second), (second, first)):
            integrator, state = summing_integrator(top), state_index(bottom)
            if integrator and state:
                sign = 1.0 if integrator[1] == state[1] else -1.0
                unswitched[STATE_OF[integrator[0]], state[0]] += sign * value / capacitor[integrator[0]]
                break
        else:
            tops = [summing_integrator(n) for n in (first, second)]
            grounded = bool({"vss", *GROUND} & {first, second})
            if sum(t is not None for t in tops) == 1 and not grounded:
                unmodelled += value
    return ratios, unswitched, unmodelled, capacitor


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("error: no netlist (SIGNOFF_NETLIST is not set)", file=sys.stderr)
        return 1
    header = os.environ.get("SIGNOFF_HEADER")
    try:
        density = mim_area_density(header) if header else MIM_AREA_F
        ports, elements = parse_netlist(pathlib.Path(path).read_text(), area_density=density)
        nodes = filter_connections()
        if len(nodes) != len(ports):
            raise ValueError(f"the array has {len(ports)} ports and its instance {len(nodes)} nodes")
        connection = dict(zip(ports, nodes))
        ratios, unswitched, unmodelled, capacitor = array_response(elements, connection)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = ladder.window_figures(ratios, freqs=ladder.passband_grid(2001), unswitched=unswitched)
    print(f"array: {len(elements)} capacitors read from {path}, MIM at {density * 1e3:.3f} fF/um2")
    for name in ("a", "b", "d", "e", "f", "g"):
        print(f"  {name.upper()}: {capacitor[name] * 1e15:.2f} fF over both halves")
    print(f"  largest unswitched coupling: {np.abs(unswitched).max():.2e} of its integrator")
    print(f"  top-plate coupling to switched bottom plates, not modelled: {unmodelled * 1e15:.4f} fF")
    print(f"  stopband: {figures['stop_db'][0]:.2f} dB at 100 kHz, {figures['stop_db'][1]:.2f} dB at 1 MHz")
    print(f"window_margin_db = {figures['window_margin_db']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
