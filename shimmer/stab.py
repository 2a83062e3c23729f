"""Loop margins of each filter OTA in both frozen clock phases."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError

# OTA output port, state net, summing nodes and CMFB control port of each integrator
INTEGRATORS = {
    "a": ("oa", "x1", "sa", "cmca"),
    "b": ("ob", "x2", "sb", "cmcb"),
    "d": ("od", "x3", "sd", "cmcd"),
    "e": ("oe", "x4", "se", "cmce"),
    "f": ("of", "x5", "sf", "cmcf"),
    "g": ("og", "x6", "sg", "cmcg"),
}
PHASES = {"p1": "vdd", "p2": "0"}
CLOCK_PORTS = ("p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b p1q p1q_b p1qe p1qe_b p1nq p1nq_b p1nqe p1nqe_b "
               "p2q p2q_b p2qe p2qe_b p2nq p2nq_b p2nqe p2nqe_b")
RUNS = ("dm", "im", "cm", "ic")


def filter_ports(probed):
    """The OTA output and state nets of the filter instance, split only at the probed integrator."""
    nets = []
    for name, (ota, state, _, _) in INTEGRATORS.items():
        out = f"{ota}_" if name == probed else state
        nets += [f"{out}p", f"{out}n", f"{state}p", f"{state}n"]
    return " ".join(nets)


def deck(header, netlist, root, probed, phase):
    ota, state, _, _ = INTEGRATORS[probed]
    lines = [
        f"stab {probed} frozen in {phase}",
        f".include {header}",
        f".include {netlist}",
        *(f".include {root}/design/{name}.spice" for name in ("filter", "integ_a", "integ_b", "integ_d", "integ_e", "integ_f", "integ_g", "slicer")),
        "vdd vdd 0 {vdd}",
        "",
        "* references, and the clock held in one phase",
        f"vck ck0 0 {{{PHASES[phase]}}}",
        "xbck clk ck0 vdd 0 sg13g2_buf_4",
        "xbias vdd 0 ib_a ib_b ib_d ib_e ib_f ib_g ib_trim bias",
        "xref vdd 0 vcmo vcmi vref",
        f"xclk vdd 0 clk {CLOCK_PORTS} q pc clkgen",
        "",
        "* detector at rest",
        "vsp sp 0 {vdd/2}", "rsp sp vinp 20k", "csp vinp 0 1p",
        "vsn sn 0 {vdd/2}", "rsn sn vinn 20k", "csn vinn 0 1p",
        "",
        "* filter and its slicer load",
        f"xfilt vdd 0 vinp vinn vcmo vcmi ib_a ib_b ib_d ib_e ib_f ib_g {CLOCK_PORTS} {filter_ports(probed)}",
        "+ sap san sbp sbn sdp sdn sep sen sfp sfn sgp sgn cmca cmcb cmcd cmce cmcf cmcg filter",
        "vcal cal 0 0", "vcalb cal_b 0 {vdd}", "vt t0 0 0",
        "xsl vdd 0 x5p x5n vcmo pc cal cal_b ib_trim t0 t0 t0 t0 t0 t0 dec slicer",
        "",
        "* Summing and CMFB control nodes touch only capacitors and gates, so each is",
        "* tied through 1 GOhm to a servo holding the circuit's own DC law.",
    ]
    for name, (_, out, summing, control) in INTEGRATORS.items():
        lines += [
            f"rs{name}p {summing}p ms{name}p 1g", f"rs{name}n {summing}n ms{name}n 1g",
            f"bs{name}p ms{name}p 0 v = v(vcmi) - 0.5*(v({out}p) - v({out}n))",
            f"bs{name}n ms{name}n 0 v = v(vcmi) + 0.5*(v({out}p) - v({out}n))",
            f"rc{name} {control} mc{name} 1g",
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
        ".control",
        "op",
        "echo phase levels p1 $&v(p1) p2 $&v(p2)",
    ]
    vectors = f"v({ota}_p) v({ota}_n) v({state}p) v({state}n) i(vmp) i(vmn) v({INTEGRATORS[probed][2]}p) v({INTEGRATORS[probed][2]}n)"
    for run in RUNS:
        amplitude = "0.5" if run in ("dm", "cm") else "1"
        lines += [f"alter v{run} acmag={amplitude}", "ac dec 20 100 10g", f"wrdata {run}.dat {vectors}", f"alter v{run} acmag=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ac(path, count=8):
    """Complex vectors of an ac wrdata file (frequency, real, imaginary for each vector)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if table.shape[1] != 3 * count:
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {3 * count}")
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
    return {"pm_dm": dm_margin, "fc_dm": dm_cross, "pm_cm": cm_margin, "fc_cm": cm_cross, "gain_db": gain}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", default="".join(INTEGRATORS), help="integrators to analyse")
    args = parser.parse_args(argv)
    header, netlist, folder = (os.environ.get(f"SIGNOFF_{key}") for key in ("HEADER", "NETLIST", "DIR"))
    if not header or not netlist or not folder:
        raise SystemExit("stab: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    root = Path(__file__).resolve().parent.parent
    for name in args.only:
        worst = {}
        for phase in PHASES:
            run_folder = Path(folder) / f"{name}_{phase}"
            run_folder.mkdir(parents=True, exist_ok=True)
            (run_folder / "stab.sp").write_text(deck(header, netlist, root, name, phase))
            print(f"stab: integrator {name}, {phase} frozen", file=sys.stderr)
            done = subprocess.run(["ngspice", "-b", "stab.sp"], cwd=run_folder, capture_output=True, text=True)
            (run_folder / "stab.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0 or "Error" in done.stdout:
                raise SystemExit(f"stab: ngspice failed on {run_folder}/stab.sp")
            try:
                figures = analyse(run_folder)
            except MeasureError as error:
                raise SystemExit(f"stab: integrator {name}, {phase}: {error}")
            print(f"stab_{name}_{phase}: dm {figures['pm_dm']:.1f} deg at {figures['fc_dm'] / 1e6:.1f} MHz, "
                  f"cm {figures['pm_cm']:.1f} deg at {figures['fc_cm'] / 1e6:.1f} MHz, ota gain {figures['gain_db']:.1f} dB")
            for key, value in figures.items():
                worst[key] = min(worst.get(key, value), value)
        print(f"pm_dm_{name}_deg = {worst['pm_dm']:.4g}")
        print(f"pm_cm_{name}_deg = {worst['pm_cm']:.4g}")
        print(f"pm_dm_deg = {worst['pm_dm']:.4g}")
        print(f"pm_cm_deg = {worst['pm_cm']:.4g}")
        print(f"gain_{name}_db = {worst['gain_db']:.4g}")


if __name__ == "__main__":
    main()
