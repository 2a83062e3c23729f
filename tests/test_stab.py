"""Loop-gain arithmetic of the stability testbench"""

import re
from pathlib import Path

import numpy as np
import pytest

from shimmer import stab
from shimmer.measure import MeasureError

FREQ = np.logspace(2, 10, 801)


def two_pole(gain, first, second):
    s = 1j * FREQ
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_two_poles():
    print("margin of a two-pole loop")
    for second in (2e8, 5e7):
        loop = two_pole(3000, 1e4, second)
        margin, cross = stab.phase_margin(FREQ, loop)
        exact = 180 - np.degrees(np.arctan(cross / 1e4) + np.arctan(cross / second))
        assert margin == pytest.approx(exact, abs=0.3)
    wide, _ = stab.phase_margin(FREQ, two_pole(3000, 1e4, 2e8))
    narrow, _ = stab.phase_margin(FREQ, two_pole(3000, 1e4, 5e7))
    assert wide > narrow + 10


def test_phase_margin_needs_a_crossing():
    print("a loop below unity must fail")
    with pytest.raises(MeasureError):
        stab.phase_margin(FREQ, two_pole(0.5, 1e4, 1e8))


def test_phase_margin_rejects_a_second_crossing():
    print("a resonance that climbs back over unity must fail")
    s = 1j * FREQ
    resonance = 1 / (1 + s / (5e8 * 100) + (s / 5e8) ** 2)
    loop = two_pole(3000, 1e4, 2e8) * (1 + resonance)
    assert np.abs(loop[FREQ > 2e8]).max() > 1
    stab.phase_margin(FREQ[FREQ < 2e8], loop[FREQ < 2e8])
    with pytest.raises(MeasureError):
        stab.phase_margin(FREQ, loop)


def synthetic_runs(loop, mode):
    """Voltage and current runs of an ideal break: the load draws no current, so the current run reads zero."""
    one = np.ones_like(loop)
    sign = -1 if mode == "dm" else 1
    load_p, load_n = 0.5 * one, 0.5 * sign * one
    out_p, out_n = -loop * load_p, -loop * load_n
    voltage = [out_p, out_n, load_p, load_n, 0 * one, 0 * one, 0 * one, 0 * one]
    current = [0 * one, 0 * one, 0 * one, 0 * one, 1e-15 * one, 1e-15 * sign * one, 0 * one, 0 * one]
    return voltage, current


def test_tian_ideal_break_gives_voltage_ratio():
    print("an ideal break gives the voltage ratio, in each mode")
    loop = two_pole(3000, 1e4, 2e8)
    for mode in ("dm", "cm"):
        voltage, current = synthetic_runs(loop, mode)
        assert np.allclose(stab.tian(voltage, current, mode), loop, rtol=1e-6)
    voltage, current = synthetic_runs(loop, "dm")
    with np.errstate(divide="ignore", invalid="ignore"):
        assert not np.allclose(stab.tian(voltage, current, "cm"), loop, rtol=1e-2)


def bilateral_runs(gm_dm, gm_cm):
    """Both runs of a break between an OTA output and a capacitive load that draws real current.

    The OTA is a transconductance -gm v(load) into its own output impedance, so the
    return ratio is gm times the output and load impedances in parallel.
    """
    s = 2j * np.pi * FREQ
    output = 1 / (1 / 2e6 + s * 50e-15)
    load = 1 / (s * 400e-15)
    voltage, current = {}, {}
    for mode, gm, sign in (("dm", gm_dm, -1), ("cm", gm_cm, 1)):
        # series source: the load side sits 0.5 V above the output side
        load_side = 0.5 / (1 + output * (gm + 1 / load))
        out_side = load_side - 0.5
        meter = load_side / load
        voltage[mode] = [out_side, sign * out_side, load_side, sign * load_side, meter, sign * meter, 0 * s, 0 * s]

        # shunt source: 1 A into the output node
        node = 1 / (gm + 1 / output + 1 / load)
        meter = node / load
        current[mode] = [node, sign * node, node, sign * node, meter, sign * meter, 0 * s, 0 * s]
    expected = {mode: gm * output * load / (output + load) for mode, gm in (("dm", gm_dm), ("cm", gm_cm))}
    return voltage, current, expected


def test_tian_bilateral_break_gives_return_ratio():
    print("a loaded break gives gm times the parallel impedance, in each mode")
    voltage, current, expected = bilateral_runs(1e-3, 2e-4)
    for mode in ("dm", "cm"):
        loop = stab.tian(voltage[mode], current[mode], mode)
        assert np.allclose(loop, expected[mode], rtol=1e-9)

        # the voltage ratio alone is off where the load draws current
        tv = -voltage[mode][0] / voltage[mode][2]
        assert np.abs(tv / expected[mode] - 1).max() > 0.5

    # a doubled meter current or a flipped injection must show
    doubled = [vector * (2 if index in (4, 5) else 1) for index, vector in enumerate(current["dm"])]
    assert not np.allclose(stab.tian(voltage["dm"], doubled, "dm"), expected["dm"], rtol=0.1)
    flipped = [-vector if index < 2 else vector for index, vector in enumerate(voltage["dm"])]
    assert not np.allclose(stab.tian(flipped, current["dm"], "dm"), expected["dm"], rtol=0.1)


def test_read_ac_rejects_bad_files(tmp_path):
    print("missing and short ac records must fail")
    with pytest.raises(MeasureError):
        stab.read_ac(tmp_path / "none.dat")
    (tmp_path / "short.dat").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(MeasureError):
        stab.read_ac(tmp_path / "short.dat")


ROOT = Path(__file__).resolve().parent.parent
CELLS = "".join((ROOT / f"cells/ota_{kind}.spice").read_text() for kind in ("strong", "medium", "light"))
STATE_OF_OTA = {ota: state for ota, state, _, _ in stab.INTEGRATORS.values()}


def joined(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(path, name):
    for line in joined(path.read_text()):
        words = line.split()
        if words[:2] == [".subckt", name]:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no subcircuit {name} in {path}")


def instance(text, name):
    for line in joined(text):
        if line.split()[:1] == [name]:
            return line.split()[1:-1]
    raise AssertionError(f"no instance {name}")


def test_clock_instance_follows_clkgen_ports():
    print("every clock net lands on the clkgen port of its own name")
    ports = subckt_ports(ROOT / "cells/clkgen.spice", "clkgen")
    for phase in stab.PHASES:
        nets = instance(stab.deck("header", "netlist", ROOT, "a", phase, 1.2, CELLS), "xclk")
        assert nets == ["vdd", "0"] + ports[2:]


def test_filter_instance_splits_only_the_probed_loop():
    print("filter ports carry their own nets, apart from the split outputs")
    ports = subckt_ports(ROOT / "design/filter.spice", "filter")
    for probed, (ota, state, _, _) in stab.INTEGRATORS.items():
        nets = instance(stab.deck("header", "netlist", ROOT, probed, "p2", 1.2, CELLS), "xfilt")
        assert len(nets) == len(ports)
        for port, net in zip(ports, nets):
            if port == "vss":
                assert net == "0"
            elif port in (f"{ota}p", f"{ota}n"):
                assert net == f"{ota}_{port[-1]}"
            elif port[0] == "o" and port[-1] in "pn" and len(port) == 3:
                assert net == STATE_OF_OTA[port[:2]] + port[-1]
            else:
                assert net == port


def servo_value(expression, levels):
    return eval(re.sub(r"v\((\w+(?:\.\w+)*)\)", lambda match: repr(levels[match.group(1)]), expression))


def test_summing_servos_feed_back_negatively():
    print("a differential state step moves each OTA against itself through its servos")
    for name, (_, state, summing, _) in stab.INTEGRATORS.items():
        text = stab.deck("header", "netlist", ROOT, name, "p1", 1.2, CELLS)
        servo = {}
        for line in text.splitlines():
            words = line.split(maxsplit=3)
            if words and words[0] in (f"bs{name}p", f"bs{name}n"):
                servo[words[1]] = words[3].removeprefix("v = ")
        levels = {"vcmi": 0.3, f"{state}p": 0.61, f"{state}n": 0.59}
        rise = {f"{summing}{side}": servo_value(servo[f"ms{name}{side}"], levels) - 0.3 for side in "pn"}

        # find which summing node each OTA input takes
        ota = instance((ROOT / f"design/integ_{name}.spice").read_text(), "xota")
        positive_input, negative_input = ota[2], ota[3]
        assert ota[4] == f"o{name}p"
        assert rise[negative_input] == pytest.approx(0.01)
        assert rise[positive_input] == pytest.approx(-0.01)


def clock_log(phase, q, swap=None):
    """An ngspice op line of clock levels at 1.2 V, with one pair of nets swapped if asked."""
    other = "p2" if phase == "p1" else "p1"
    high = {phase, f"{phase}e", f"{phase}q" if q else f"{phase}nq", f"{phase}qe" if q else f"{phase}nqe"}
    if phase == "p1":
        high.add("pc")
    levels = {}
    for net in f"{stab.CLOCK_PORTS} pc".split():
        base = net.removesuffix("_b")
        level = base in high
        levels[net] = 1.2 * (level != net.endswith("_b"))
    if swap:
        first, second = swap
        levels[first], levels[second] = levels[second], levels[first]
    assert other not in high
    return "Circuit: stab\nclock levels " + " ".join(f"{net} {value:.5g}" for net, value in levels.items()) + "\n"


def test_check_clock_accepts_valid_phases():
    print("either frozen phase with either q passes")
    for phase in stab.PHASES:
        for q in (0, 1):
            stab.check_clock(clock_log(phase, q), phase)


def test_check_clock_rejects_broken_phases():
    print("a phase read as the other, a shifted port order and a swapped complement fail")
    with pytest.raises(MeasureError):
        stab.check_clock(clock_log("p1", 1), "p2")
    with pytest.raises(MeasureError):
        stab.check_clock(clock_log("p2", 0), "p1")
    with pytest.raises(MeasureError):
        stab.check_clock(clock_log("p1", 1, swap=("p2qe", "p2qe_b")), "p1")
    with pytest.raises(MeasureError):
        stab.check_clock(clock_log("p2", 1, swap=("p2qe", "p2nqe")), "p2")
    with pytest.raises(MeasureError):
        stab.check_clock(clock_log("p1", 0, swap=("pc", "p1_b")), "p1")

    # the levels seen when q was wired one port early, every qualified net shifted by one
    nets = f"{stab.CLOCK_PORTS} pc".split()
    right = dict(zip(nets, clock_log("p1", 1).split()[5::2]))
    right["q"] = "1.2"
    order = ["q"] + stab.QUALIFIED_PHASES.split()
    shifted = {net: right[order[index]] for index, net in enumerate(order[1:])}
    levels = {net: shifted.get(net, right[net]) for net in nets}
    line = "clock levels " + " ".join(f"{net} {value}" for net, value in levels.items())
    with pytest.raises(MeasureError):
        stab.check_clock(line, "p1")


def test_check_clock_rejects_bad_logs():
    print("missing, garbled and mid-rail clock levels fail")
    with pytest.raises(MeasureError):
        stab.check_clock("Circuit: stab\n", "p1")
    good = clock_log("p1", 1)
    with pytest.raises(MeasureError):
        stab.check_clock(good.replace("p2e ", "p2e x"), "p1")
    with pytest.raises(MeasureError):
        stab.check_clock(good.rsplit(" ", 2)[0] + "\n", "p1")
    with pytest.raises(MeasureError):
        stab.check_clock(clock_log("p1", 1).replace("p1q 1.2", "p1q 0.6"), "p1")


def test_nodeset_puts_state_nets_at_mid_supply():
    print("the op starts every state net and the split output at half the supply")
    for vdd in (1.08, 1.32):
        line = next(line for line in stab.deck("header", "netlist", ROOT, "e", "p1", vdd, CELLS).splitlines()
                    if line.startswith(".nodeset"))
        values = dict(word.split("=") for word in line.split()[1:])
        expected = [f"v(x{index}{side})" for index in range(1, 7) for side in "pn"] + ["v(oe_p)", "v(oe_n)"]
        assert sorted(values) == sorted(expected)
        assert all(float(value) == pytest.approx(vdd / 2, abs=1e-3) for value in values.values())


def test_worst_takes_each_figure_from_its_own_phase():
    print("the lower margin of each mode is kept, in either phase order")
    first = {"pm_dm": 84.0, "pm_cm": 96.0, "gain_db": 78.0}
    second = {"pm_dm": 110.0, "pm_cm": 88.0, "gain_db": 77.0}
    for cases in ([first, second], [second, first]):
        assert stab.worst(cases) == {"pm_dm": 84.0, "pm_cm": 88.0, "gain_db": 77.0}
    with pytest.raises(MeasureError):
        stab.worst([])


def test_booster_probe_breaks_only_the_cascode_gate():
    print("the probed copy moves the p cascode gate to gpc and leaves every other net")
    for cell in ("ota_strong", "ota_medium", "ota_light"):
        original = stab.subcircuit(CELLS, cell)
        probed = stab.boost_probe(CELLS, cell).splitlines()
        assert probed[0].split()[1] == f"{cell}_boost"
        assert probed[0].split()[2:] == original[0].split()[2:]
        changed = [(old, new) for old, new in zip(original[1:-1], probed[1:-1]) if old != new]
        assert len(changed) == 1
        old, new = (line.split() for line in changed[0])
        assert old[2] == "gp" and new[2] == "gpc" and old[5] == "sg13_lv_nmos"
        assert probed[-4:-1] == ["ezb ymb gp dvb 0 1", "vmb ymb gpc 0", "gzb 0 gp dib 0 1"]


def test_booster_probe_rejects_unexpected_cells():
    print("a cell without a single NMOS gate on gp, or a missing cell, fails")
    with pytest.raises(MeasureError):
        stab.boost_probe(CELLS, "ota_missing")
    twice = CELLS.replace("xn7b outn gn fn", "xn7b outn gp fn", 1)
    with pytest.raises(MeasureError):
        stab.boost_probe(twice, "ota_strong")
    none = CELLS.replace("xn7a outp gp fp", "xn7a outp gq fp", 1)
    with pytest.raises(MeasureError):
        stab.boost_probe(none, "ota_strong")


def test_deck_probes_the_booster_of_the_split_integrator_only():
    print("only the probed integrator takes the probed OTA copy")
    for name, cell in stab.CELLS.items():
        text = stab.deck("header", "netlist", ROOT, name, "p2", 1.2, CELLS)
        assert f".include {ROOT}/design/integ_{name}.spice" not in text
        others = [other for other in stab.INTEGRATORS if other != name]
        assert all(f".include {ROOT}/design/integ_{other}.spice" in text for other in others)
        ota = [line for line in joined(text) if line.split()[:1] == ["xota"]]
        assert len(ota) == 1 and ota[0].split()[-1] == f"{cell}_boost"
        assert f"i(v.xfilt.x{name}.xota.vmb)" in text


def booster_runs(loop):
    """Voltage and current runs of a booster break whose cascode gate draws no current."""
    one = np.ones_like(loop)
    voltage = [-loop * 0.5, 0.5 * one, 0 * one]
    current = [0 * one, 0 * one, 1e-15 * one]
    return voltage, current


def test_booster_tian_gives_its_loop():
    print("an ideal booster break gives the voltage ratio, and a flipped drive does not")
    loop = two_pole(50, 3e6, 4e8)
    voltage, current = booster_runs(loop)
    assert np.allclose(stab.tian_booster(voltage, current), loop, rtol=1e-6)
    flipped = [-voltage[0], voltage[1], voltage[2]]
    assert not np.allclose(stab.tian_booster(flipped, current), loop, rtol=1e-2)


def write_ac(path, freq, vectors):
    columns = []
    for vector in vectors:
        columns += [freq, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def test_analyse_reads_the_booster_runs(tmp_path):
    print("the booster margin comes from bv and bi, and a missing booster run fails")
    freq = FREQ
    main = two_pole(3000, 1e4, 2e8)
    boost = two_pole(50, 3e6, 4e8)
    for mode in ("dm", "cm"):
        voltage, current = synthetic_runs(main, mode)
        sums = [0.5e-3 * np.ones_like(main), -0.5e-3 * np.ones_like(main)]
        voltage = voltage[:6] + sums
        write_ac(tmp_path / f"{mode}.dat", freq, voltage)
        write_ac(tmp_path / ("im.dat" if mode == "dm" else "ic.dat"), freq, current)
    voltage, current = booster_runs(boost)
    write_ac(tmp_path / "bv.dat", freq, voltage)
    write_ac(tmp_path / "bi.dat", freq, current)
    figures = stab.analyse(tmp_path)
    expected, _ = stab.phase_margin(freq, boost)
    main_margin, _ = stab.phase_margin(freq, main)
    assert figures["pm_boost"] == pytest.approx(expected, abs=0.1)
    assert figures["pm_dm"] == pytest.approx(main_margin, abs=0.1)
    assert abs(figures["pm_boost"] - figures["pm_dm"]) > 5
    (tmp_path / "bi.dat").unlink()
    with pytest.raises(MeasureError):
        stab.analyse(tmp_path)


def test_ping_pong_plates_are_held():
    print("every ping-pong plate of the filter is tied to its own level in both phases")
    ports = set(subckt_ports(ROOT / "design/integ_a.spice", "integ_a"))
    for phase in stab.PHASES:
        text = stab.deck("header", "netlist", ROOT, "a", phase, 1.2, CELLS)
        ties = {line.split()[1]: line.split()[2:] for line in text.splitlines() if line.startswith("rpp")}
        assert len(ties) == 8
        for side in "pn":
            for copy in "xy":
                assert f"a1{copy}t{side}" in ports and f"a1{copy}b{side}" in ports
                assert ties[f"xfilt.a1{copy}t{side}"] == ["vcmi", "1g"]
                assert ties[f"xfilt.a1{copy}b{side}"] == ["vcmo", "1g"]
