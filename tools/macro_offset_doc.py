"""Page of the whole-macro runs from a dead supply."""

import argparse
import pathlib
import re
import sys

CORNERS = {
    "tt": "tt, 1.2 V, 27 C",
    "ss_cold": "ss, 1.08 V, -20 C, slow passives",
    "ff_hot": "ff, 1.32 V, 85 C, fast passives",
}
SAMPLES = 2
FIGURES = [
    ("dc_x5_mv", "Filter DC at x5", "mV"),
    ("trim_clocks", "Trim", "clocks"),
    ("decision_offset_mv", "Offset at the decision", "mV"),
    ("bracket_mv", "Threshold bracket", "mV"),
    ("dc_after_mv", "x5 DC after ready", "mV"),
    ("tone_mv", "Tone at x5", "mV"),
    ("vcmo_rst_mv", "vcmo at release", "mV"),
    ("vcmi_rst_mv", "vcmi at release", "mV"),
    ("cm_x1_rst_mv", "A output CM above vcmo at release", "mV"),
    ("cm_x2_rst_mv", "B output CM above vcmo at release", "mV"),
    ("cm_x3_rst_mv", "D output CM above vcmo at release", "mV"),
    ("cm_x4_rst_mv", "E output CM above vcmo at release", "mV"),
    ("cm_x5_rst_mv", "F output CM above vcmo at release", "mV"),
    ("cm_x6_rst_mv", "G output CM above vcmo at release", "mV"),
    ("cm_x5_end_mv", "F output CM above vcmo at the end", "mV"),
    ("ngspice_minutes", "ngspice run time", "min"),
]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    """A run folder that cannot be read."""


def read_run_record(path):
    """Commit, command, exit status and minutes that make macro_offset wrote beside a run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    record = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition(" = ")
        if value:
            record[key.strip()] = value.strip()
    missing = [key for key in ("commit", "command", "status") if key not in record]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return record


def read_figures(log):
    """The last value printed under each name in a run log, as "name = value"."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise RunError(f"{log}: no such file")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match:
            figures[match[1].lower()] = float(match[2])
        elapsed = re.match(rf"\s*Total elapsed time \(seconds\)\s*=\s*({NUMBER})", line)
        if elapsed:
            figures["ngspice_minutes"] = float(elapsed[1]) / 60
    return figures


def levels(figures):
    """References and output common modes, in mV, from the deck's averages in V."""
    derived = dict(figures)
    for name in ("vcmo_rst", "vcmi_rst"):
        if name in figures:
            derived[f"{name}_mv"] = 1e3 * figures[name]
    for state, moment in [(k, "rst") for k in range(1, 7)] + [(5, "end")]:
        needed = [f"x{state}p_{moment}", f"x{state}n_{moment}", f"vcmo_{moment}"]
        if all(name in figures for name in needed):
            middle = (figures[needed[0]] + figures[needed[1]]) / 2
            derived[f"cm_x{state}_{moment}_mv"] = 1e3 * (middle - figures[needed[2]])
    return derived


def collect(runs, corner, samples=SAMPLES):
    """Record and figures of each sample of one corner's run, or the reason there are none."""
    folder = pathlib.Path(runs) / f"macro_offset_{corner}"
    record = read_run_record(folder / "run.txt")
    results = []
    for sample in range(1, samples + 1):
        run = folder / "spec" / "macro_offset" / f"{corner}_sample_{sample}"
        figures, problems = {}, []
        for log in ("run.log", "post.log"):
            try:
                figures.update(read_figures(run / log))
            except RunError as problem:
                problems.append(str(problem))
        figures = levels(figures)
        absent = [name for name, _, _ in FIGURES[:4] if name not in figures]
        if absent:
            problems.append(f"no {', '.join(absent)} in {run / 'post.log'}")
        results.append((figures, ", ".join(problems)))
    return record, results


def cell(figures, name):
    return f"{figures[name]:.4g}" if name in figures else "not read"


def page(collected, not_run):
    lines = [
        "# Whole macro from a dead supply",
        "",
        "The top cell runs with mismatch from a supply that ramps from zero in 1 us, with no initial condition "
        "and no preset (benches/macro_offset.sp). The 4 MHz clock starts at 1 us and rst_n is released at 30 us, "
        "both through kit buffers. Through reset and the search the filter's inputs sample vcmo, so the slicer "
        "reads the filter's own DC at x5 and the search cancels it together with the latch's offset. "
        "Half a clock after the expected ready (26 clocks after the release) the detector model starts a 390 kHz tone of about 20 mV peak at x5, and the run stops "
        "8 us later. The figures are read by shimmer/macro_offset.py.",
        "",
        "| Figure | Meaning |",
        "|---|---|",
        "| Filter DC at x5 | mean of the held differential x5 (10 ns before p1 falls) over the last 20 clocks before ready |",
        "| Trim | clocks from the release of rst_n to ready |",
        "| Offset at the decision | slicer threshold referred to x5 after ready, less the DC of x5 from a tone-plus-offset "
        "fit over whole tone periods after ready |",
        "| Threshold bracket | width of the interval between the largest held x5 decided low and the smallest decided high, "
        "so the offset is known to half this width |",
        "",
        "Each corner runs two fixed-seed mismatch samples (seeds 1 and 2) one after the other on one core, and the "
        "corners run side by side. You start them with `make macro_offset`, and `make macro_offset_doc` rewrites this "
        "page from the runs in build/signoff. The configuration signoff/outside/macro.toml stays out of CI and "
        "prints its two rows as stretch rows.",
        "",
        "## Results",
        "",
    ]
    ran = [corner for corner in CORNERS if corner in collected]
    if ran:
        header = ["Figure", "Unit"] + [f"{corner} seed {sample}" for corner in ran for sample in range(1, SAMPLES + 1)]
        lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for name, label, unit in FIGURES:
            row = [label, unit]
            for corner in ran:
                _, results = collected[corner]
                row += [cell(figures, name) for figures, _ in results]
            lines.append("| " + " | ".join(row) + " |")
        lines += ["", "| Corner | Conditions | Commit | Command | Exit status | Minutes |", "|---|---|---|---|---|---|"]
        for corner in ran:
            record, _ = collected[corner]
            lines.append(f"| {corner} | {CORNERS[corner]} | {record['commit']} | `{record['command']}` "
                         f"| {record['status']} | {record.get('minutes', 'not recorded')} |")
        problems = [f"- {corner} seed {sample}: {error}" for corner in ran
                    for sample, (_, error) in enumerate(collected[corner][1], 1) if error]
        if problems:
            lines += ["", "These samples left figures unread:", "", *problems]
    else:
        lines.append("No corner has been run yet.")
    if not_run:
        lines += ["", "## Not run", ""]
        lines += [f"- {corner} ({CORNERS[corner]}): {reason}" for corner, reason in not_run.items()]
    lines += ["", "This page is generated by tools/macro_offset_doc.py."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff", help="folder of the macro_offset_CORNER runs")
    parser.add_argument("--doc", default="doc/macro_offset.md")
    parser.add_argument("--reason", action="append", default=[], metavar="CORNER=TEXT",
                        help="why a corner was not run")
    args = parser.parse_args(argv)
    reasons = dict(item.split("=", 1) for item in args.reason)
    if unknown := set(reasons) - set(CORNERS):
        raise SystemExit(f"macro_offset_doc: unknown corner {', '.join(sorted(unknown))}")

    # Read each corner's run
    collected, not_run, unread = {}, {}, 0
    for corner in CORNERS:
        print(f"macro_offset_doc: reading {corner}", flush=True)
        try:
            collected[corner] = collect(args.runs, corner)
        except RunError as problem:
            not_run[corner] = reasons.get(corner, f"no run ({problem})")
            continue
        unread += sum(bool(error) for _, error in collected[corner][1])

    pathlib.Path(args.doc).write_text(page(collected, not_run))
    print(f"macro_offset_doc: wrote {args.doc}, {len(collected)} corners, {unread} samples with unread figures")
    return 1 if unread or not collected else 0


if __name__ == "__main__":
    sys.exit(main())
