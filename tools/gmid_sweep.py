#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]
WIDTH_UM = 5.0
VDS = 0.6
VGS_START, VGS_STOP, VGS_STEP = 0.05, 1.2, 0.01
CORNERS = [("tt", 27), ("ss", -20), ("ff", 85)]
OPVARS = ["ids", "gm", "gds", "cgg", "vdss"]
COLUMNS = ["corner", "temp", "l_um", "vgs", "id_a", "gm_id", "id_w", "gm_gds", "ft_hz", "vdsat"]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("gmid_sweep: PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def vector(device, index, opvar):
    return f"@n.x{index}.n{device}[{opvar}]"


def deck_text(device, process, temp, data_file):
    """Write one deck that sweeps vgs for every length at once."""
    models = pdk_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    sign = 1 if device.endswith("nmos") else -1
    lines = [
        f"gm/ID sweep {device} {process} {temp} C",
        f".lib {models} mos_{process}",
        f".temp {temp}",
        f"vg g 0 {sign * VGS_START}",
        f"vd d 0 {sign * VDS}",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"x{index} d g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1")
    saved = [vector(device, i, v) for i in range(len(LENGTHS_UM)) for v in OPVARS]
    lines.append(".save " + " ".join(saved))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vg {sign * VGS_START} {sign * VGS_STOP} {sign * VGS_STEP}",
        f"wrdata {data_file} " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_wrdata(text, expected):
    """Read a wrdata table (one scale column, then the named vectors)."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise ValueError("empty sweep output")
    header = rows[0]
    missing = [name for name in expected if name not in header]
    if missing:
        raise ValueError(f"columns missing from sweep output: {missing}")
    table = {name: [] for name in header}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise ValueError(f"line {number}: {len(row)} fields, header has {len(header)}")
        for name, field in zip(header, row):
            table[name].append(float(field))
    if not table[header[0]]:
        raise ValueError("sweep output has a header but no data")
    return table


def derive(vgs, ids, gm, gds, cgg, vdss, width_um):
    """Turn operating-point values into table rows, magnitudes only."""
    rows = []
    for point in zip(vgs, ids, gm, gds, cgg, vdss):
        v, i, g, o, c, s = (abs(x) for x in point)
        if i <= 0 or g <= 0:
            continue
        rows.append({
            "vgs": v,
            "id_a": i,
            "gm_id": g / i,
            "id_w": i / width_um,
            "gm_gds": g / o if o > 0 else math.inf,
            "ft_hz": g / (2 * math.pi * c) if c > 0 else math.inf,
            "vdsat": s,
        })
    return rows


def sweep(device, process, temp, workdir):
    data_file = Path(workdir) / f"{device}_{process}.txt"
    deck = Path(workdir) / f"{device}_{process}.sp"
    deck.write_text(deck_text(device, process, temp, data_file))
    env = dict(os.environ)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0 or not data_file.exists():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice failed on {device} {process}")
    names = [vector(device, i, v) for i in range(len(LENGTHS_UM)) for v in OPVARS]
    table = parse_wrdata(data_file.read_text(), names)
    scale = table[next(iter(table))]
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        values = [table[vector(device, index, v)] for v in OPVARS]
        for row in derive(scale, *values, WIDTH_UM):
            row.update(corner=process, temp=temp, l_um=length)
            rows.append(row)
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{row[k]:.6g}" if isinstance(row[k], float) else row[k])
                             for k in COLUMNS})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outdir", type=Path)
    args = parser.parse_args(argv)
    args.outdir.mkdir(parents=True, exist_ok=True)
    osdi = pdk_root() / "libs.tech/ngspice/osdi/psp103.osdi"
    if not osdi.exists():
        raise SystemExit(f"gmid_sweep: {osdi} not found")

    with tempfile.TemporaryDirectory() as workdir:
        # load the PSP model the way the kit's own init file does
        Path(workdir, ".spiceinit").write_text(f"osdi '{osdi}'\n")
        for kind in ("nmos", "pmos"):
            rows = []
            for process, temp in CORNERS:
                print(f"gmid_sweep: {kind} {process} {temp} C", flush=True)
                rows += sweep(f"sg13_lv_{kind}", process, temp, workdir)
            out = args.outdir / f"gmid_{kind}.csv"
            write_csv(out, rows)
            print(f"gmid_sweep: wrote {len(rows)} rows to {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
