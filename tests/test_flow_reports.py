"""Flow report and gate-level comparison measurements"""

from pathlib import Path

import pytest

from shimmer import flow_reports
from shimmer.flow_reports import ReportError

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def shifted(lines, index, field, value):
    """A copy of trace lines with one field of one line replaced."""
    lines = list(lines)
    fields = lines[index].split()
    fields[flow_reports.TRACE_FIELDS.index(field)] = value
    lines[index] = " ".join(fields)
    return lines


# slack
def test_sta_slacks_known_answer():
    print("flow_reports: slack of the slow and fast excerpts")
    assert flow_reports.sta_slacks(text("sta_slow.rpt")) == (3.6704, 0.3832)
    assert flow_reports.sta_slacks(text("sta_fast.rpt")) == (4.4401, -0.1319)


@pytest.mark.parametrize("name", ["sta_unconstrained.rpt", "sta_unannotated.rpt", "sta_no_hold.rpt"])
def test_sta_slacks_refuses(name):
    print(f"flow_reports: {name} must fail")
    with pytest.raises(ReportError):
        flow_reports.sta_slacks(text(name))


def test_sta_slacks_refuses_two_values():
    report = text("sta_slow.rpt") + "worst slack max 9.0\n"
    with pytest.raises(ReportError):
        flow_reports.sta_slacks(report)


def test_sta_slacks_refuses_missing_section():
    report = text("sta_slow.rpt").replace("== end check_setup\n", "")
    with pytest.raises(ReportError):
        flow_reports.sta_slacks(report)


def test_worst_corner_both_orders():
    print("flow_reports: worst corner in both orders")
    assert flow_reports.worst_corner({"slow": 3.67, "fast": 4.44}) == ("slow", 3.67)
    assert flow_reports.worst_corner({"slow": 4.44, "fast": 3.67}) == ("fast", 3.67)
    assert flow_reports.worst_corner({"slow": 0.38, "fast": -0.13}) == ("fast", -0.13)
    assert flow_reports.worst_corner({"slow": -0.13, "fast": 0.38}) == ("slow", -0.13)
    with pytest.raises(ReportError):
        flow_reports.worst_corner({})


# router and DRC counts
def test_route_violations_last_iteration():
    print("flow_reports: the router's last count")
    assert flow_reports.route_violations(text("route.log")) == 3


def test_route_violations_refuses_unfinished_route():
    with pytest.raises(ReportError):
        flow_reports.route_violations(text("route_stopped.log"))
    with pytest.raises(ReportError):
        flow_reports.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_counts_known_answer():
    print("flow_reports: DRC database with rule and density items")
    assert flow_reports.drc_counts(text("drc.lyrdb")) == (3, 2)


def test_drc_counts_refuses_garbled_database():
    with pytest.raises(ReportError):
        flow_reports.drc_counts(text("drc_truncated.lyrdb"))
    with pytest.raises(ReportError):
        flow_reports.drc_counts(text("drc.lyrdb").replace("<category>'M1.b'</category>", "<category>'M9.z'</category>", 1))
    with pytest.raises(ReportError):
        flow_reports.drc_counts("<report-database></report-database>")


# decisions of the RTL and the routed netlist
def test_identical_traces_agree():
    records = flow_reports.read_trace(text("trace_rtl.txt"))
    assert len(records) == 6
    assert records[2]["code"] == "10000" and records[2]["cal"] == "1"
    assert flow_reports.trace_differences(records, records) == []


def test_one_wrong_output_is_one_difference():
    print("flow_reports: a wrong code bit and a wrong ready")
    lines = text("trace_rtl.txt").splitlines()
    reference = flow_reports.read_trace("\n".join(lines))
    for field, value in (("code", "11000"), ("ready", "0"), ("half", "1")):
        other = flow_reports.read_trace("\n".join(shifted(lines, 4 if field == "code" else 5, field, value)))
        assert len(flow_reports.trace_differences(reference, other)) == 1
        assert len(flow_reports.trace_differences(other, reference)) == 1


def test_stimulus_columns_are_not_decisions():
    lines = text("trace_rtl.txt").splitlines()
    reference = flow_reports.read_trace("\n".join(lines))
    other = flow_reports.read_trace("\n".join(shifted(lines, 3, "dec", "0")))
    assert flow_reports.trace_differences(reference, other) == []


def test_late_start_counts_every_clock():
    print("flow_reports: a search one clock late")
    lines = text("trace_rtl.txt").splitlines()
    reference = flow_reports.read_trace("\n".join(lines))
    late = [lines[0], lines[1]] + [f"{int(now.split()[0])} " + " ".join(before.split()[1:])
                                   for now, before in zip(lines[2:], lines[1:-1])]
    other = flow_reports.read_trace("\n".join(late))

    # the code of clock 2 is held through clock 3, so only clocks 2, 4 and 5 differ
    assert [index for index, _, _ in flow_reports.trace_differences(reference, other)] == [2, 4, 5]


def test_missing_clocks_count_in_both_orders():
    lines = text("trace_rtl.txt").splitlines()
    reference = flow_reports.read_trace("\n".join(lines))
    short = flow_reports.read_trace("\n".join(lines[:4]))
    assert len(flow_reports.trace_differences(reference, short)) == 2
    assert len(flow_reports.trace_differences(short, reference)) == 2


def test_shifted_time_is_a_difference():
    lines = text("trace_rtl.txt").splitlines()
    reference = flow_reports.read_trace("\n".join(lines))
    other = flow_reports.read_trace("\n".join(shifted(lines, 2, "time", "875")))
    assert len(flow_reports.trace_differences(reference, other)) == 1


@pytest.mark.parametrize("line", ["250 0 x 01111 1 0 0", "250 0 x 0111 1 0 0 0", "t 0 x 01111 1 0 0 0",
                                  "250 0 x 01111 1 0 0 2"])
def test_read_trace_refuses_garbled_line(line):
    with pytest.raises(ReportError):
        flow_reports.read_trace(text("trace_rtl.txt") + line + "\n")


def test_read_trace_refuses_empty_trace():
    with pytest.raises(ReportError):
        flow_reports.read_trace("")


def test_bench_figures():
    assert flow_reports.bench_figures(text("bench.log")) == (3, 1)
    with pytest.raises(ReportError):
        flow_reports.bench_figures(text("bench.log").replace("x_after_reset = 1\n", ""))


# whole command
def arguments(tmp_path, slow="sta_slow.rpt", fast="sta_fast.rpt", gate_trace=None):
    gate = tmp_path / "gate.trace"
    gate.write_text(gate_trace if gate_trace is not None else text("trace_rtl.txt"))
    return ["--sta", "slow", str(CASES / slow), "--sta", "fast", str(CASES / fast),
            "--route-log", str(CASES / "route.log"), "--drc", str(CASES / "drc.lyrdb"),
            "--rtl-trace", str(CASES / "trace_rtl.txt"), "--gate-trace", str(gate),
            "--gate-log", str(CASES / "bench.log")]


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line and not line.startswith("flow"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_main_prints_worst_of_both_corners(tmp_path, capsys):
    print("flow_reports: whole command on the excerpts")
    assert flow_reports.main(arguments(tmp_path)) == 0
    values = figures(capsys.readouterr().out)
    assert values["setup_slack_ns"] == 3.6704
    assert values["hold_slack_ns"] == -0.1319
    assert values["setup_slack_fast_ns"] == 4.4401
    assert values["hold_slack_slow_ns"] == 0.3832
    assert values["violations"] == 3 + 3
    assert values["drc_density"] == 2
    assert values["gate_failures"] == 3
    assert values["gate_x_after_reset"] == 1
    assert values["gate_differences"] == 0


def test_main_swapped_corners(tmp_path, capsys):
    assert flow_reports.main(arguments(tmp_path, slow="sta_fast.rpt", fast="sta_slow.rpt")) == 0
    output = capsys.readouterr().out
    assert "worst setup at fast, worst hold at slow" in output
    assert figures(output)["setup_slack_ns"] == 3.6704


def test_main_counts_gate_differences(tmp_path, capsys):
    lines = text("trace_rtl.txt").splitlines()
    trace = "\n".join(shifted(lines, 5, "wake", "1")) + "\n"
    assert flow_reports.main(arguments(tmp_path, gate_trace=trace)) == 0
    assert figures(capsys.readouterr().out)["gate_differences"] == 1


@pytest.mark.parametrize("problem", ["missing report", "garbled report", "one corner", "empty gate trace"])
def test_main_fails(tmp_path, problem):
    print(f"flow_reports: {problem} must fail")
    argv = arguments(tmp_path, gate_trace="" if problem == "empty gate trace" else None)
    if problem == "missing report":
        argv[argv.index("--route-log") + 1] = str(tmp_path / "nothing.log")
    elif problem == "garbled report":
        argv[argv.index("--drc") + 1] = str(CASES / "drc_truncated.lyrdb")
    elif problem == "one corner":
        argv = argv[3:]
    with pytest.raises(SystemExit) as stop:
        flow_reports.main(argv)
    assert stop.value.code not in (0, None)
