"""Clock-generator trim page"""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

BENCH = "trim_clkgen"
CONFIG = "signoff/crossings/crossings.toml"
CORNERS = {
    "tt": "tt, 1.2 V, 27 C",
    "ss_cold": "ss, 1.08 V, -20 C, slow passives",
    "ff_hot": "ff, 1.32 V, 85 C, fast passives",
}
# Rows of the bench and the figure that each judges
ROWS = {"slicer_offset_clkgen": "offset_mv", "trim_clocks_clkgen": "trim_clocks"}
# Figures that the bench prints beside the rows, read from each sample's log
PRINTED = ("offset_pre_mv", "vfdc_mv")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class RunError(Exception):
    """A run folder that is missing, incomplete or unreadable."""


def number(text, what):
    if not NUMBER.fullmatch(text.strip()):
        raise RunError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise RunError(f"{what}: {text!r} is not finite")
    return value


def read_record(folder):
    """Commit, command and exit code that the make target keeps in run.txt."""
    path = folder / "run.txt"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    record = {}
    for line in path.read_text().splitlines():
        if line.strip():
            key, equals, value = line.partition("=")
            if not equals:
                raise RunError(f"{path}: unreadable line {line!r}")
            record[key.strip()] = value.strip()
    missing = [key for key in ("commit", "command", "status") if not record.get(key)]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    if not re.fullmatch(r"[0-9a-f]{7,40}", record["commit"]):
        raise RunError(f"{path}: the run was not made at a clean commit ({record['commit']})")
    if not re.fullmatch(r"\d+", record["status"]):
        raise RunError(f"{path}: unreadable exit code {record['status']!r}")
    record["status"] = int(record["status"])
    return record


def read_values(folder, samples):
    """Corner and {sample: {figure: value}} of the rows in spec/values.csv, every sample required."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    corners = set()
    figures = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RunError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            if line["row"] not in ROWS:
                continue
            match = re.fullmatch(r"(\w+) sample (\d+)", (line["where"] or "").strip())
            if not match:
                raise RunError(f"{path}: unreadable place {line['where']!r} of {line['row']}")
            corners.add(match[1])
            sample, figure = int(match[2]), ROWS[line["row"]]
            if figure in figures.setdefault(sample, {}):
                raise RunError(f"{path}: {line['row']} twice at sample {sample}")
            figures[sample][figure] = number(line["value"] or "", f"{path}: {line['row']} at sample {sample}")
    if len(corners) != 1:
        raise RunError(f"{path}: expected one corner, found {sorted(corners) or 'none'}")
    expected = set(range(1, samples + 1))
    if set(figures) != expected:
        raise RunError(f"{path}: samples {sorted(figures)}, expected 1 to {samples}")
    for sample, found in sorted(figures.items()):
        missing = [figure for figure in ROWS.values() if figure not in found]
        if missing:
            raise RunError(f"{path}: no {', '.join(missing)} at sample {sample}")
    return corners.pop(), figures


def read_table(folder, abouts):
    """{row name: table line} of spec/table.md for each row of the bench, matched by its about text."""
    path = folder / "spec" / "table.md"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RunError(f"{path}: no table")
    header = tuple(cell.strip() for cell in lines[0].strip("|").split("|"))
    if header != TABLE_COLUMNS:
        raise RunError(f"{path}: unexpected header {header}")
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or not line.endswith("|") or len(cells) != len(TABLE_COLUMNS):
            raise RunError(f"{path}: unreadable line {line!r}")
        entry = dict(zip(TABLE_COLUMNS, cells))
        for name, about in abouts.items():
            if entry["Row"] == about:
                found[name] = entry
    for name in ROWS:
        if name not in found:
            raise RunError(f"{path}: no line for {name}")
        if not re.match(r"(met|missed)\b", found[name]["Status"]):
            raise RunError(f"{path}: {name} is {found[name]['Status'] or 'without a status'}")
        number(found[name]["Worst"], f"{path}: worst of {name}")
    return found


def read_printed(folder, corner, sample):
    """The last value of each printed figure in one sample's ngspice log."""
    path = folder / "spec" / BENCH / f"{corner}_sample_{sample}" / "run.log"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    last = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(\S+)", path.read_text(errors="replace")):
        last[match[1].lower()] = match[2]
    values = {}
    for figure in PRINTED:
        if figure not in last:
            raise RunError(f"{path}: no {figure}")
        values[figure] = number(last[figure], f"{path}: {figure}")
    return values


def read_run(folder, samples, abouts):
    """Everything that the page takes from one run folder."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise RunError(f"{folder}: no such folder")
    record = read_record(folder)
    corner, figures = read_values(folder, samples)
    if corner not in CORNERS:
        raise RunError(f"{folder}: unexpected corner {corner}")
    table = read_table(folder, abouts)
    for sample in figures:
        figures[sample] |= read_printed(folder, corner, sample)
    return {"corner": corner, "folder": folder, "record": record, "samples": figures, "table": table}


def read_abouts(config):
    """About text of each row of the bench, as signoff prints it in the Row column."""
    path = pathlib.Path(config)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise RunError(f"{path}: no row {', '.join(missing)}")
    return {name: (rows[name].get("about") or name).replace("|", r"\|") for name in ROWS}


def page(runs, samples):
    """The page as Markdown, from one complete run at each corner."""
    by_corner = {run["corner"]: run for run in runs}
    missed = [f"{name} at {corner}" for corner, run in by_corner.items()
              for name, entry in run["table"].items() if entry["Status"].startswith("missed")]
    lines = [
        "# Slicer trim on the clock generator",
        "",
        "The testbench benches/trim_clkgen.sp runs the same start-up trim as CI's trim testbench, with the same "
        "slicer, controller, references and measures (benches/trim_slicer.inc and benches/trim_meas.inc). "
        "In place of CI's kit-cell clock pair, the slicer clock pc and the controller clock p2 come from clkgen, "
        "whose phases carry the macro's filter switches, lumped per phase, and the clock wires of the top cell. "
        "Each sample draws its own device mismatch and a filter DC (vfdc, uniform over +-30 mV) that appears "
        "at F's output after reset release, on top of F's common mode, so the search trims the filter's DC "
        "and the latch's offset together.",
        "",
        f"A sample takes 10 to 25 minutes when four run at once, so the testbench runs outside CI as the bench {BENCH} "
        f"of {CONFIG}. "
        f"Each corner runs the samples 1 to {samples}. The sample number is the seed, so these are the same "
        "draws as the samples of CI's trim rows.",
        "",
        "## Running",
        "",
        "You start every corner with `make trim_clkgen`. It runs ff_hot beside ss_cold and then tt, two samples "
        "at a time each, so four samples run at once, each corner into its own folder "
        "build/signoff/trim_clkgen_CORNER. It then writes "
        "this page with tools/trim_clkgen_doc.py, which refuses to write it unless every sample of every corner "
        "has its figures. The whole target takes about two and a half hours.",
        "",
        "| Corner | Conditions | Commit | Command | Exit code |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        record = by_corner[corner]["record"]
        lines.append(f"| {corner} | {CORNERS[corner]} | {record['commit']} | `{record['command']}` | {record['status']} |")
    lines += [
        "",
        "signoff sim exits 1 when a row is missed.",
        "",
        "## Worst sample at each corner",
        "",
        "| Row | Limit | Unit | Corner | Worst | Sample | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for name in ROWS:
        for corner in CORNERS:
            entry = by_corner[corner]["table"][name]
            lines.append(f"| {name} | {entry['Limit']} | {entry['Unit']} | {corner} | {entry['Worst']} "
                         f"| {entry['Where'].removeprefix(corner).strip().removeprefix('sample').strip()} | {entry['Status']} |")
    lines += [
        "",
        ("Every row is met at every corner." if not missed else f"Missed: {', '.join(missed)}."),
        "",
        "## Samples",
        "",
        "offset_mv is the offset after trim, offset_pre_mv the untrimmed offset with rst_n low, and trim_clocks "
        "the clocks from reset release to ready. vfdc_mv is the filter DC that the sample drew.",
        "",
        "| Corner | Sample | offset_mv | offset_pre_mv | trim_clocks | vfdc_mv |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for sample, figures in sorted(by_corner[corner]["samples"].items()):
            lines.append(f"| {corner} | {sample} | {figures['offset_mv']:.3f} | {figures['offset_pre_mv']:.3f} "
                         f"| {figures['trim_clocks']:.2f} | {figures['vfdc_mv']:.2f} |")
    lines += [
        "",
        "Only the three corners above were run with this testbench. The crossings of doc/crossings.md use "
        "CI's trim testbench.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="--out folder of each corner's run")
    parser.add_argument("--doc", default="doc/trim_clkgen.md", help="page to write")
    parser.add_argument("--samples", type=int, default=10, help="samples that each run must hold")
    parser.add_argument("--config", default=CONFIG, help="configuration that defines the rows")
    args = parser.parse_args(argv)

    # Read every run before writing anything
    try:
        abouts = read_abouts(args.config)
        runs = []
        for folder in args.folders:
            print(f"trim_clkgen_doc: reading {folder}", flush=True)
            runs.append(read_run(folder, args.samples, abouts))
        corners = [run["corner"] for run in runs]
        if sorted(corners) != sorted(CORNERS):
            raise RunError(f"expected one run at each of {', '.join(CORNERS)}, found {', '.join(corners)}")
    except RunError as problem:
        print(f"trim_clkgen_doc: {problem}", file=sys.stderr)
        return 1

    pathlib.Path(args.doc).write_text(page(runs, args.samples))
    print(f"trim_clkgen_doc: wrote {args.doc} from {len(runs)} runs of {args.samples} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
