"""Page of the whole-macro runs"""

import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import macro_offset_doc  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "macro_offset"


def make_run(root, corner, samples=(1, 2)):
    folder = root / f"macro_offset_{corner}"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "run.txt", folder / "run.txt")
    for sample in samples:
        run = folder / "spec" / "macro_offset" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        shutil.copy(CASES / "run.log", run / "run.log")
        shutil.copy(CASES / "post.log", run / "post.log")


def test_reads_figures_and_levels():
    print("reading the figures and levels of one sample")
    figures = macro_offset_doc.read_figures(CASES / "run.log") | macro_offset_doc.read_figures(CASES / "post.log")
    figures = macro_offset_doc.levels(figures)
    assert figures["dc_x5_mv"] == 9.875
    assert figures["decision_offset_mv"] == -0.625
    assert figures["vcmo_rst_mv"] == pytest.approx(599.1)
    assert figures["cm_x5_rst_mv"] == pytest.approx(35.9)
    assert "cm_x4_rst_mv" not in figures
    assert figures["ngspice_minutes"] == pytest.approx(63.0083, rel=1e-4)


def test_run_record_and_its_gaps():
    print("reading a run record, and failing on a cut one and a missing one")
    record = macro_offset_doc.read_run_record(CASES / "run.txt")
    assert record["commit"] == "abc1234" and record["status"] == "0" and record["minutes"] == "97"
    with pytest.raises(macro_offset_doc.RunError, match="command"):
        macro_offset_doc.read_run_record(CASES / "run_cut.txt")
    with pytest.raises(macro_offset_doc.RunError, match="no such file"):
        macro_offset_doc.read_run_record(CASES / "absent.txt")


def test_page_keeps_a_missing_sample_and_a_corner_not_run(tmp_path):
    print("writing a page with one sample missing and one corner not run")
    make_run(tmp_path, "ss_cold", samples=(1,))
    make_run(tmp_path, "tt")
    doc = tmp_path / "page.md"
    status = macro_offset_doc.main(["--runs", str(tmp_path), "--doc", str(doc), "--reason", "ff_hot=past the deadline"])
    text = doc.read_text()
    assert status == 1
    assert "| Offset at the decision | mV | -0.625 | -0.625 | -0.625 | not read |" in text
    assert "ss_cold seed 2:" in text
    assert "- ff_hot (ff, 1.32 V, 85 C, fast passives): past the deadline" in text
    assert "| tt | tt, 1.2 V, 27 C | abc1234 |" in text


def test_sample_without_post_log_is_listed(tmp_path):
    print("listing a sample whose post script left no log")
    make_run(tmp_path, "tt")
    (tmp_path / "macro_offset_tt" / "spec" / "macro_offset" / "tt_sample_2" / "post.log").unlink()
    record, results = macro_offset_doc.collect(tmp_path, "tt")
    assert results[0][1] == ""
    assert "post.log: no such file" in results[1][1]
    assert "decision_offset_mv" not in results[1][0]


def test_page_without_runs_fails(tmp_path):
    print("failing when no corner has run")
    assert macro_offset_doc.main(["--runs", str(tmp_path), "--doc", str(tmp_path / "page.md")]) == 1
    assert "No corner has been run yet." in (tmp_path / "page.md").read_text()
