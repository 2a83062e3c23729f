"""Collector of the crossing runs"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "crossings"


def test_reads_both_rows_in_order():
    print("reading a two-row table")
    rows = crossings.read_table(CASES / "table_two_rows.md")
    assert [row["Worst"] for row in rows] == ["0.028104", "1.5"]
    assert rows[0]["Status"].startswith("met")
    assert rows[1]["Status"].startswith("missed")
    assert rows[1]["Limit"] == "at least 2"


def test_report_keeps_a_missed_row_and_a_failed_run():
    print("writing a page with a missed row and a failed run")
    rows = crossings.read_table(CASES / "table_two_rows.md")
    page = crossings.report({("startup", "ss_hot_low"): (rows, 0.2, ""),
                             ("settle", "ff_hot_low"): ([], 1.0, "no such file")}, "abc1234")
    assert "| startup | ss_hot_low | Bias reference current at the end of the supply ramp | at least 2 | 1.5 | uA | missed on the schematic | 0.2 |" in page
    assert "| settle | ff_hot_low | none | | | | failed: no such file | 1.0 |" in page
    assert "commit abc1234" in page


def test_missing_table_fails(tmp_path):
    print("reading a missing table")
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(tmp_path / "table.md")


def test_cut_row_fails():
    print("reading a table with a cut row")
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(CASES / "table_cut_row.md")


def test_header_only_fails(tmp_path):
    print("reading a table with no rows")
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(path)


def test_other_header_fails(tmp_path):
    print("reading a table with another header")
    path = tmp_path / "table.md"
    path.write_text("| Row | Value |\n|---|---|\n| gain | 3 |\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(path)


def test_missed_row_keeps_its_rows(tmp_path):
    print("collecting a run that exited 1 over a missed row")
    (tmp_path / "run" / "spec").mkdir(parents=True)
    (tmp_path / "run" / "spec" / "table.md").write_text((CASES / "table_two_rows.md").read_text())
    rows, error = crossings.collect(tmp_path / "run", 1)
    assert error == "" and rows[1]["Status"].startswith("missed")


def test_run_without_table_fails_with_its_log(tmp_path):
    print("collecting a run that left no table")
    (tmp_path / "run.log").write_text("SIGNOFF ERROR: bad option\n")
    rows, error = crossings.collect(tmp_path / "run", 2)
    assert rows == [] and "SIGNOFF ERROR: bad option" in error and "exited 2" in error
