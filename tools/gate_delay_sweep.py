#!/usr/bin/env python3
"""Delay tables of kit inverters, NAND2 and buffers."""

import argparse
import concurrent.futures
import csv
import os
import pathlib
import re
import subprocess
import sys

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELL = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CORNERS = {
    "tt": ("mos_tt", 1.2, 27),
    "ss_cold": ("mos_ss", 1.08, -20),
    "ff_hot": ("mos_ff", 1.32, 85),
}
CELLS = ("inv_1", "inv_2", "inv_4", "inv_8", "nand2_1", "nand2_2",
         "buf_1", "buf_2", "buf_4", "buf_8", "buf_16")
LOADS_FF = (5, 10, 20, 50, 100, 200, 500, 1000)
PERIOD_NS = 40.0
EDGE_PS = 100.0
COLUMNS = ("corner", "cell", "load_ff", "tplh_ps", "tphl_ps", "trise_ps", "tfall_ps", "energy_fj")


def inverting(cell):
    return not cell.startswith("buf")


def deck(corner):
    library, vdd, temp = CORNERS[corner]
    half = PERIOD_NS / 2
    lines = [
        f"gate delay sweep {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {library}",
        f".include {STDCELL}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "vdd vdd 0 {vdd}",
        f"vin in 0 pulse(0 {{vdd}} 1n {EDGE_PS}p {EDGE_PS}p {half - EDGE_PS / 1000:.4f}n {PERIOD_NS}n)",
        ".option method=gear reltol=1e-4",
    ]

    # Give every cell and load its own supply ammeter
    for cell in CELLS:
        for load in LOADS_FF:
            tag = f"{cell}_{load}"
            lines.append(f"vm_{tag} vdd s_{tag} 0")
            if cell.startswith("nand2"):
                lines.append(f"x_{tag} y_{tag} in s_{tag} s_{tag} 0 sg13g2_{cell}")
            else:
                lines.append(f"x_{tag} y_{tag} in s_{tag} 0 sg13g2_{cell}")
            lines.append(f"c_{tag} y_{tag} 0 {load}f")

    # Measure the second cycle so the start-up edge is left out
    start = 1 + PERIOD_NS
    lines.append(f".tran 20p {start + PERIOD_NS + 1}n")
    for cell in CELLS:
        out_rise = "fall" if inverting(cell) else "rise"
        out_fall = "rise" if inverting(cell) else "fall"
        for load in LOADS_FF:
            tag = f"{cell}_{load}"
            y = f"v(y_{tag})"
            lines += [
                f".meas tran tplh_{tag} trig v(in) val={{vdd/2}} {out_rise}=2 targ {y} val={{vdd/2}} rise=2",
                f".meas tran tphl_{tag} trig v(in) val={{vdd/2}} {out_fall}=2 targ {y} val={{vdd/2}} fall=2",
                f".meas tran trise_{tag} trig {y} val={{0.2*vdd}} rise=2 targ {y} val={{0.8*vdd}} rise=2",
                f".meas tran tfall_{tag} trig {y} val={{0.8*vdd}} fall=2 targ {y} val={{0.2*vdd}} fall=2",
                f".meas tran q_{tag} integ i(vm_{tag}) from={start}n to={start + PERIOD_NS}n",
            ]
    lines += [".control", "set num_threads=1", "run", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    """Load the kit's compiled device models, which ngspice reads from the run folder."""
    osdi = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"] + [f"osdi '{osdi / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_corner(corner, folder):
    path = folder / f"gate_delay_{corner}.sp"
    path.write_text(deck(corner))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / f"gate_delay_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner} (exit {result.returncode})")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def rows_of(corner, values):
    vdd = CORNERS[corner][1]
    rows = []
    for cell in CELLS:
        for load in LOADS_FF:
            tag = f"{cell}_{load}"
            names = [f"{k}_{tag}" for k in ("tplh", "tphl", "trise", "tfall", "q")]
            missing = [n for n in names if n not in values]
            if missing:
                raise RuntimeError(f"{corner}: no result for {', '.join(missing)}")
            tplh, tphl, trise, tfall, charge = (values[n] for n in names)
            if min(tplh, tphl, trise, tfall) <= 0 or charge <= 0:
                raise RuntimeError(f"{corner}: {tag} has a non-positive figure")
            rows.append({
                "corner": corner, "cell": cell, "load_ff": load,
                "tplh_ps": round(tplh * 1e12, 2), "tphl_ps": round(tphl * 1e12, 2),
                "trise_ps": round(trise * 1e12, 2), "tfall_ps": round(tfall * 1e12, 2),
                "energy_fj": round(charge * vdd * 1e15, 2),
            })
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="table folder, e.g. build/tables")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out).resolve()
    work = folder / "gate_delay"
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work)

    # Run the corners two at a time
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {corner: pool.submit(run_corner, corner, work) for corner in CORNERS}
        for corner, job in jobs.items():
            try:
                values = job.result()
                rows += rows_of(corner, values)
            except Exception as error:
                print(f"error: {error}", file=sys.stderr)
                return 1
            print(f"{corner}: {len(CELLS) * len(LOADS_FF)} cell and load points")

    target = folder / "gate_delay.csv"
    with target.open("w", newline="") as handle:
        handle.write("# generated by tools/gate_delay_sweep.py from the kit models, do not edit\n")
        handle.write(f"# input edge {EDGE_PS:.0f} ps (0 to 100%), energy per {PERIOD_NS:.0f} ns cycle from the supply\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
