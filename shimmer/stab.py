"""Loop margins of each filter OTA in both frozen clock phases."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, load_table, signoff_environment

# OTA output port, state net, summing nodes and CMFB control port of each integrator
INTEGRATORS = {
    "a": ("oa", "x1", "sa", "cmca"),
    "b": ("ob", "x2", "sb", "cmcb"),
    "d": ("od", "x3", "sd", "cmcd"),
    "e": ("oe", "x4", "se", "cmce"),
    "f": ("of", "x5", "sf", "cmcf"),
    "g": ("og", "x6", "sg", "cmcg"),
}
# OTA cell of each integrator
CELLS = {"a": "ota_strong", "b": "ota_light", "d": "ota_strong", "e": "ota_light", "f": "ota_medium", "g": "ota_light"}
PHASES = {"p1": "vdd", "p2": "0"}
MAIN_PHASES = "p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b"
QUALIFIED_PHASES = ("p1q p1q_b p1qe p1qe_b p1nq p1nq_b p1nqe p1nqe_b "
                    "p2q p2q_b p2qe p2qe_b p2nq p2nq_b p2nqe p2nqe_b")
CLOCK_PORTS = f"{MAIN_PHASES} {QUALIFIED_PHASES}"
RUNS = ("dm", "im", "cm", "ic")
# plates of the ping-pong A1 capacitors inside the filter, and the level each holds
PING_PONG = {"a1xt": "vcmi", "a1xb": "vcmo", "a1yt": "vcmi", "a1yb": "vcmo"}
BOOST_RUNS = ("bv", "bi")


def filter_ports(probed):
    """The OTA output and state nets of the filter instance, split only at the probed integrator."""
    nets = []
    for name, (ota, state, _, _) in INTEGRATORS.items():
        out = f"{ota}_" if name == probed else state
        nets += [f"{out}p", f"{out}n", f"{state}p", f"{state}n"]
    return " ".join(nets)


def split_nets(probed):
    """Every state net, and the probed OTA output on its own side of the break."""
    ota = INTEGRATORS[probed][0]
    nets = [f"{state}{side}" for _, state, _, _ in INTEGRATORS.values() for side in "pn"]
    return nets + [f"{ota}_p", f"{ota}_n"]


def subcircuit(text, name):
    """The lines of one subcircuit definition, continuation lines joined."""
    text = text.replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise MeasureError(f"no subcircuit {name}")
    return match[0].splitlines()


def boost_probe(netlist_text, cell):
    """A copy of an OTA cell named CELL_boost, with the p-side booster output broken by a Tian probe.

    The booster drives gp and the cascode gate becomes gpc. The probe is driven
    from the global nets dvb and dib, so only the copy's one instance is probed.
    """
    lines = subcircuit(netlist_text, cell)
    lines[0] = re.sub(rf"(?i)^\.subckt\s+{cell}\b", f".subckt {cell}_boost", lines[0])
    gates = [k for k, line in enumerate(lines) if len(line.split()) > 5 and line.split()[2] == "gp"
             and line.split()[5].lower() == "sg13_lv_nmos"]
    if len(gates) != 1:
        raise MeasureError(f"{cell}: {len(gates)} NMOS gates on gp, one cascode expected")
    words = lines[gates[0]].split()
    words[2] = "gpc"
    lines[gates[0]] = " ".join(words)
    probe = ["ezb ymb gp dvb 0 1", "vmb ymb gpc 0", "gzb 0 gp dib 0 1"]
    return "\n".join(lines[:-1] + probe + lines[-1:]) + "\n"


def boost_integrator(root, probed):
    """The probed integrator's netlist with its OTA replaced by the probed copy."""
    cell = CELLS[probed]
    text = (Path(root) / "design" / f"integ_{probed}.spice").read_text()
    pattern = rf"(?im)^(xota\s[^\n]*\s){cell}\s*$"
    if len(re.findall(pattern, text)) != 1:
        raise MeasureError(f"integ_{probed}: no single OTA instance of {cell}")
    return re.sub(pattern, rf"\g<1>{cell}_boost", text)


def deck(header, netlist, root, probed, phase, vdd, cells):
    """The ac deck of one integrator frozen in one phase. cells is the netlist's text, for the probed OTA copy."""
    ota, state, _, _ = INTEGRATORS[probed]
    ports = [name for name in INTEGRATORS if name != probed]
    probe_cell = boost_probe(cells, CELLS[probed])
    lines = [
        f"stab {probed} frozen in {phase}",
        f".include {header}",
        f".include {netlist}",
        *(f".include {root}/design/{name}.spice" for name in ["filter"] + [f"integ_{name}" for name in ports] + ["slicer"]),
        "",
        "* probed integrator, its OTA with the p-side booster loop broken",
        boost_integrator(root, probed).rstrip(),
        probe_cell.rstrip(),
        ".global dvb dib",
        "vdvb dvb 0 dc 0 ac 0", "vdib dib 0 dc 0 ac 0",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* references, and the clock held in one phase",
        f"vck ck0 0 {{{PHASES[phase]}}}",
        "xbck clk ck0 vdd 0 sg13g2_buf_4",
        "xbias vdd 0 ib_a ib_b ib_d ib_e ib_f ib_g ib_trim bias",
        "xref vdd 0 vcmo vcmi vref",
        # clkgen puts q between the main and the qualified phases
        f"xclk vdd 0 clk {MAIN_PHASES} q {QUALIFIED_PHASES} pc clkgen",
        "",
        "* detector at rest",
        "vsp sp 0 {vdd/2}", "rsp sp vinp 20k", "csp vinp 0 1p",
        "vsn sn 0 {vdd/2}", "rsn sn vinn 20k", "csn vinn 0 1p",
        "",
        "* filter and its slicer load",
        f"xfilt vdd 0 vinp vinn vcmo vcmi ib_a ib_b ib_d ib_e ib_f ib_g {CLOCK_PORTS} {filter_ports(probed)}",
        "+ sap san sbp sbn sdp sdn sep sen sfp sfn sgp sgn cmca cmcb cmcd cmce cmcf cmcg filter",
        "vt t0 0 0",
        "xsl vdd 0 x5p x5n pc ib_trim t0 t0 t0 t0 t0 t0 dec slicer",
        "",
        "* Summing and CMFB control nodes touch only capacitors and gates, so each is",
        "* tied through 10 MOhm to a servo holding the DC law. 1 GOhm is too weak because",
        "* gate leakage of the input pairs moves such a node by hundreds of mV.",
        "* Every OTA takes its n summing node on inp and feeds back to its p summing node,",
        "* so the p servo rises with the state. The other sign closes a positive loop.",
    ]
    for name, (_, out, summing, control) in INTEGRATORS.items():
        lines += [
            f"rs{name}p {summing}p ms{name}p 10meg", f"rs{name}n {summing}n ms{name}n 10meg",
            f"bs{name}p ms{name}p 0 v = v(vcmi) + 0.5*(v({out}p) - v({out}n))",
            f"bs{name}n ms{name}n 0 v = v(vcmi) - 0.5*(v({out}p) - v({out}n))",
            f"rc{name} {control} mc{name} 10meg",
            f"bc{name} mc{name} 0 v = v(xfilt.x{name}.vcb) + 0.5*(v({out}p) + v({out}n)) - v(vcmo)",
        ]
    lines += [
        "",
        "* Tian probe at the OTA output",
        "vdm dm 0 dc 0 ac 0", "vcm cm 0 dc 0 ac 0", "vim im 0 dc 0 ac 0", "vic ic 0 dc 0 ac 0",
        "bdvp dvp 0 v = v(dm) + v(cm)", "bdvn dvn 0 v = v(cm) - v(dm)",
        "bdip dip 0 v = v(im) + v(ic)", "bdin din 0 v = v(ic) - v(im)",
        f"ezp ymp {ota}_p dvp 0 1", f"ezn ymn {ota}_n dvn 0 1",
        f"vmp ymp {state}p 0", f"vmn ymn {state}n 0",
        f"gzp 0 {ota}_p dip 0 1", f"gzn 0 {ota}_n din 0 1",
        "",
        "* In a frozen phase one ping-pong A1 capacitor has both its switches open. At ss_cold",
        "* the leakage of those switches is far below a picosiemens, so Newton lost both plates",
        "* and every homotopy ended in NaN. Hold them at the levels that their charge keeps in",
        "* operation. They carry no signal while frozen, so the margins do not see the ties.",
        *(f"rpp{plate}{side} xfilt.{plate}{side} {level} 1g" for plate, level in PING_PONG.items() for side in "pn"),
        "",
        "* Start the op search with every state net at mid-supply, and give the top plates",
        "* left floating by the frozen switches a 1 TOhm path. Without both, some cases",
        "* lose gmin and source stepping. A nodeset takes no parameters.",
        ".nodeset " + " ".join(f"v({net})={vdd / 2:.4g}" for net in split_nets(probed)),
        ".option rshunt=1e12",
        "",
        ".control",
        "op",
        "echo clock levels " + " ".join(f"{net} $&v({net})" for net in f"{CLOCK_PORTS} pc".split()),
    ]
    vectors = f"v({ota}_p) v({ota}_n) v({state}p) v({state}n) i(vmp) i(vmn) v({INTEGRATORS[probed][2]}p) v({INTEGRATORS[probed][2]}n)"
    for run in RUNS:
        amplitude = "0.5" if run in ("dm", "cm") else "1"
        lines += [f"alter v{run} acmag={amplitude}", "ac dec 20 100 10g", f"wrdata {run}.dat {vectors}", f"alter v{run} acmag=0"]
    inner = f"xfilt.x{probed}.xota"
    booster = f"v({inner}.gp) v({inner}.gpc) i(v.{inner}.vmb)"
    for run, source in zip(BOOST_RUNS, ("vdvb", "vdib")):
        lines += [f"alter {source} acmag=1", "ac dec 20 100 10g", f"wrdata {run}.dat {booster}", f"alter {source} acmag=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_clock(log, phase):
    """Raise unless the op line of clock levels shows a valid frozen phase."""
    for line in log.splitlines():
        if line.startswith("clock levels "):
            words = line.split()[2:]
            break
    else:
        raise MeasureError("no clock levels in the log")
    try:
        levels = {net: float(value) for net, value in zip(words[::2], words[1::2], strict=True)}
    except ValueError as error:
        raise MeasureError(f"garbled clock levels ({error})") from None
    nets = f"{CLOCK_PORTS} pc".split()
    if sorted(levels) != sorted(nets):
        raise MeasureError("clock levels name the wrong nets")

    # read every net as a logic level against the frozen phase itself
    rail = levels[phase]
    if rail <= 0:
        raise MeasureError(f"{phase} is not high while frozen in {phase}")
    logic = {}
    for net, value in levels.items():
        if abs(value) < 0.1 * rail:
            logic[net] = 0
        elif abs(value - rail) < 0.1 * rail:
            logic[net] = 1
        else:
            raise MeasureError(f"{net} sits between the rails at {value:.3g} V")

    # active phase high, the other low, complements opposite
    other = "p2" if phase == "p1" else "p1"
    expected = {phase: 1, f"{phase}e": 1, other: 0, f"{other}e": 0, "pc": int(phase == "p1")}
    expected.update({f"{other}{kind}": 0 for kind in ("q", "qe", "nq", "nqe")})
    expected[f"{phase}qe"] = logic[f"{phase}q"]
    expected[f"{phase}nq"] = 1 - logic[f"{phase}q"]
    expected[f"{phase}nqe"] = 1 - logic[f"{phase}q"]
    for net, value in expected.items():
        if logic[net] != value:
            raise MeasureError(f"{net} is {logic[net]} while frozen in {phase}")
        if net != "pc" and logic[f"{net}_b"] != 1 - value:
            raise MeasureError(f"{net}_b does not complement {net}")


def read_ac(path, count=8):
    """Complex vectors of an ac wrdata file (frequency, real, imaginary for each vector)."""
    table = load_table(path, 3 * count)
    freq = table[:, 0]
    return freq, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]


def tian(voltage_run, current_run, mode):
    """Loop gain from a voltage and a current injection at the same break."""
    out_p, out_n, load_p, load_n, _, _, _, _ = voltage_run
    _, _, _, _, meter_p, meter_n, _, _ = current_run
    if mode == "dm":
        tv = -(out_p - out_n) / (load_p - load_n)
        current = (meter_p - meter_n) / 2
    else:
        tv = -(out_p + out_n) / (load_p + load_n)
        current = (meter_p + meter_n) / 2
    ti = (1 - current) / current
    return (tv * ti - 1) / (tv + ti + 2)


def tian_booster(voltage_run, current_run):
    """Loop gain of one booster from its voltage and current injections (booster side, cascode side, meter)."""
    drive, load, _ = voltage_run
    current = current_run[2]
    tv = -drive / load
    ti = (1 - current) / current
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, loop):
    """Phase margin in degrees and the crossover, at the first downward unity crossing of |T|."""
    magnitude = np.abs(loop)
    phase = np.unwrap(np.angle(loop))
    for k in range(len(freq) - 1):
        if magnitude[k] >= 1 > magnitude[k + 1]:
            share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
            angle = phase[k] + share * (phase[k + 1] - phase[k])
            # T is read as a gain around the loop, so 0 degrees of margin is a phase of -180
            margin = 180 + np.degrees(angle)
            margin = (margin + 180) % 360 - 180
            # a peak that climbs back over unity voids the margin
            if np.any(magnitude[k + 1:] >= 1):
                raise MeasureError("the loop gain climbs back over unity after its first crossing")
            return float(margin), float(freq[k] * (freq[k + 1] / freq[k]) ** share)
    raise MeasureError("the loop gain never crosses unity going down")


def analyse(folder):
    """Margins and in-circuit OTA gain from the four ac runs in one folder."""
    runs = {}
    for run in RUNS:
        freq, runs[run] = read_ac(Path(folder) / f"{run}.dat")
    dm_margin, dm_cross = phase_margin(freq, tian(runs["dm"], runs["im"], "dm"))
    cm_margin, cm_cross = phase_margin(freq, tian(runs["cm"], runs["ic"], "cm"))
    out_p, out_n, _, _, _, _, sum_p, sum_n = runs["dm"]
    gain = float(20 * np.log10(np.abs((out_p[0] - out_n[0]) / (sum_p[0] - sum_n[0]))))
    for run in BOOST_RUNS:
        boost_freq, runs[run] = read_ac(Path(folder) / f"{run}.dat", 3)
        if len(boost_freq) != len(freq) or not np.allclose(boost_freq, freq):
            raise MeasureError(f"{run}.dat has other frequencies than the loop runs")
    boost_margin, boost_cross = phase_margin(freq, tian_booster(runs["bv"], runs["bi"]))
    return {"pm_dm": dm_margin, "fc_dm": dm_cross, "pm_cm": cm_margin, "fc_cm": cm_cross,
            "pm_boost": boost_margin, "fc_boost": boost_cross, "gain_db": gain}


def worst(cases):
    """Lowest value of each figure over the frozen phases."""
    if not cases:
        raise MeasureError("no phase gave figures")
    return {key: min(case[key] for case in cases) for key in cases[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", default="".join(INTEGRATORS), help="integrators to analyse")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder, vdd = signoff_environment().values()
    except MeasureError as error:
        raise SystemExit(f"stab: {error}")
    root = Path(__file__).resolve().parent.parent
    try:
        cells = Path(netlist).read_text()
    except OSError as error:
        raise SystemExit(f"stab: cannot read the netlist ({error})") from None
    for name in args.only:
        cases = []
        for phase in PHASES:
            run_folder = Path(folder) / f"{name}_{phase}"
            run_folder.mkdir(parents=True, exist_ok=True)
            try:
                text = deck(header, netlist, root, name, phase, vdd, cells)
            except MeasureError as error:
                raise SystemExit(f"stab: integrator {name}: {error}")
            (run_folder / "stab.sp").write_text(text)
            print(f"stab: integrator {name}, {phase} frozen", file=sys.stderr)
            done = subprocess.run(["ngspice", "-b", "stab.sp"], cwd=run_folder, capture_output=True, text=True)
            log = done.stdout + done.stderr
            (run_folder / "stab.log").write_text(log)
            if done.returncode != 0 or any(sign in log for sign in ("Error", "solution failed", "operating point failed")):
                raise SystemExit(f"stab: ngspice failed on {run_folder}/stab.sp")
            try:
                check_clock(done.stdout, phase)
                figures = analyse(run_folder)
            except MeasureError as error:
                raise SystemExit(f"stab: integrator {name}, {phase}: {error}")
            print(f"stab_{name}_{phase}: ota gain {figures['gain_db']:.1f} dB, dm {figures['pm_dm']:.1f} deg at {figures['fc_dm'] / 1e6:.1f} MHz, "
                  f"cm {figures['pm_cm']:.1f} deg at {figures['fc_cm'] / 1e6:.1f} MHz, "
                  f"booster {figures['pm_boost']:.1f} deg at {figures['fc_boost'] / 1e6:.1f} MHz")
            print(f"pm_boost_{name}_{phase}_deg = {figures['pm_boost']:.4g}")
            print(f"pm_boost_deg = {figures['pm_boost']:.4g}")
            cases.append(figures)
        lowest = worst(cases)
        print(f"pm_dm_{name}_deg = {lowest['pm_dm']:.4g}")
        print(f"pm_cm_{name}_deg = {lowest['pm_cm']:.4g}")
        print(f"pm_dm_deg = {lowest['pm_dm']:.4g}")
        print(f"pm_cm_deg = {lowest['pm_cm']:.4g}")
        print(f"gain_{name}_db = {lowest['gain_db']:.4g}")


if __name__ == "__main__":
    main()
