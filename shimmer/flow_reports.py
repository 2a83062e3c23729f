"""Figures of the trim controller's flow run."""

import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
OUTPUTS = ("code", "half", "cal", "ready", "wake")
TRACE_FIELDS = ("time", "rst_n", "dec") + OUTPUTS
TRACE_WIDTHS = {"rst_n": 1, "dec": 1, "code": 5, "half": 1, "cal": 1, "ready": 1, "wake": 1}


class ReportError(Exception):
    """A report that is missing or cannot give the figure."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    return path.read_text(errors="replace")


def one_match(pattern, text, what):
    """The single match of pattern in text, or an error naming what was looked for."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} lines found, expected one")
    return found[0]


def sta_slacks(text):
    """Worst setup and hold slack (ns) of one OpenSTA report of tools/flow/sta.tcl."""
    unannotated = int(one_match(r"^Found (\d+) unannotated drivers\.$", text, "unannotated drivers"))
    partial = int(one_match(r"^Found (\d+) partially unannotated drivers\.$", text, "partially unannotated drivers"))
    if unannotated or partial:
        raise ReportError(f"{unannotated} unannotated and {partial} partially annotated drivers")

    # check_setup prints nothing when every endpoint is constrained
    section = re.search(r"^== check_setup\n(.*?)^== end check_setup$", text, flags=re.MULTILINE | re.DOTALL)
    if section is None:
        raise ReportError("check_setup section missing")
    if section.group(1).strip():
        raise ReportError("check_setup: " + section.group(1).strip().splitlines()[0])

    number = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    setup = float(one_match(rf"^worst slack max {number}$", text, "worst slack max"))
    hold = float(one_match(rf"^worst slack min {number}$", text, "worst slack min"))
    return setup, hold


def worst_corner(slacks):
    """The corner and value of the smallest slack in a mapping of corner to slack."""
    if not slacks:
        raise ReportError("no corners")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


def route_violations(text):
    """Violations left by the detailed router, from the last count in its log."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$", text, flags=re.MULTILINE)
    if not counts:
        raise ReportError("detailed route log: no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.$", text, flags=re.MULTILINE):
        raise ReportError("detailed route log: routing did not complete")
    return int(counts[-1])


def drc_counts(text):
    """Violations of a KLayout report database, as (rules, density): density and coverage rules apart."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC database: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError("DRC database: no categories or items")

    # describe every category, nested ones by their dotted path
    density = {}

    def collect(parent, prefix):
        for category in parent.findall("category"):
            name = prefix + (category.findtext("name") or "")
            description = (category.findtext("description") or "").lower()
            density[name] = "density" in description or "coverage" in description
            nested = category.find("categories")
            if nested is not None:
                collect(nested, name + ".")

    collect(root.find("categories"), "")

    # count each item under its category
    rules = area = 0
    for item in root.find("items").findall("item"):
        name = (item.findtext("category") or "").strip().replace("'", "")
        if name not in density:
            raise ReportError(f"DRC database: item of unknown category {name!r}")
        count = int(item.findtext("multiplicity") or 1)
        if density[name]:
            area += count
        else:
            rules += count
    return rules, area


def read_trace(text):
    """Records of a logic testbench trace: time, rst_n, dec, code, half, cal, ready and wake."""
    records = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != len(TRACE_FIELDS) or not fields[0].isdigit():
            raise ReportError(f"trace line {number}: {line!r}")
        for name, value in zip(TRACE_FIELDS[1:], fields[1:]):
            if len(value) != TRACE_WIDTHS[name] or set(value) - set("01xz"):
                raise ReportError(f"trace line {number}: {name} = {value!r}")
        records.append(dict(zip(TRACE_FIELDS, [int(fields[0])] + fields[1:])))
    if not records:
        raise ReportError("empty trace")
    return records


def trace_differences(reference, other):
    """Clocks whose time or outputs differ between two traces, a missing clock counting as one."""
    differences = []
    for index in range(max(len(reference), len(other))):
        want = reference[index] if index < len(reference) else None
        got = other[index] if index < len(other) else None
        if want is None or got is None:
            differences.append((index, want, got))
            continue
        if want["time"] != got["time"] or any(want[name] != got[name] for name in OUTPUTS):
            differences.append((index, want, got))
    return differences


def bench_figures(text):
    """failures and x_after_reset as printed by the logic testbench."""
    failures = int(one_match(r"^failures = (\d+)$", text, "failures"))
    unknown = int(one_match(r"^x_after_reset = (\d+)$", text, "x_after_reset"))
    return failures, unknown


def describe(record):
    if record is None:
        return "none"
    return " ".join(f"{name} {record[name]}" for name in OUTPUTS) + f" at {record['time']} ns"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sta", nargs=2, action="append", metavar=("CORNER", "REPORT"), required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True, help="KLayout report database of the flow's DRC")
    parser.add_argument("--rtl-trace", required=True)
    parser.add_argument("--gate-trace", required=True)
    parser.add_argument("--gate-log", required=True)
    args = parser.parse_args(argv)

    try:
        # slack at each corner, then the worst
        setup, hold = {}, {}
        for corner, report in args.sta:
            setup[corner], hold[corner] = sta_slacks(read_text(report))
        if sorted(setup) != sorted(CORNERS):
            raise ReportError(f"corners {sorted(setup)}, expected {sorted(CORNERS)}")
        for corner in CORNERS:
            print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
            print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
        setup_corner, setup_worst = worst_corner(setup)
        hold_corner, hold_worst = worst_corner(hold)
        print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}")
        print(f"setup_slack_ns = {setup_worst:.4f}")
        print(f"hold_slack_ns = {hold_worst:.4f}")

        # router and DRC counts
        routed = route_violations(read_text(args.route_log))
        rules, area = drc_counts(read_text(args.drc))
        print(f"route_violations = {routed}")
        print(f"drc_violations = {rules}")
        print(f"drc_density = {area}")
        print(f"violations = {routed + rules}")

        # gate-level decisions against the RTL
        failures, unknown = bench_figures(read_text(args.gate_log))
        differences = trace_differences(read_trace(read_text(args.rtl_trace)), read_trace(read_text(args.gate_trace)))
        for index, want, got in differences[:10]:
            print(f"flow: clock {index}: RTL {describe(want)}, gates {describe(got)}")
        print(f"gate_failures = {failures}")
        print(f"gate_x_after_reset = {unknown}")
        print(f"gate_differences = {len(differences)}")
    except ReportError as error:
        raise SystemExit(f"flow_reports: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
