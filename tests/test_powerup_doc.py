"""Power-up page from the corner runs"""

import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import powerup_doc  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "powerup"


def make_run(runs, corner, log="post.log", stop="40u"):
    folder = powerup_doc.run_folder(runs, corner)
    folder.mkdir(parents=True)
    shutil.copy(CASES / log, folder / "post.log")
    (folder / "run.sp").write_text(f"title\n.control\ntran 1n {stop}\n.endc\n.end\n")


def test_reads_every_figure():
    print("reading the figures of a post log")
    figures = powerup_doc.read_figures(CASES / "post.log")
    assert figures["vcmo_us"] == 2.49
    assert figures["x4_cm_us"] == 2.24
    assert figures["x5_cm_us"] == 1.49
    assert figures["powerup_us"] == 2.49


def test_cut_missing_and_garbled_logs_fail(tmp_path):
    print("a cut, missing or garbled post log fails")
    with pytest.raises(powerup_doc.PageError, match="powerup_us"):
        powerup_doc.read_figures(CASES / "post_cut.log")
    with pytest.raises(powerup_doc.PageError, match="no such file"):
        powerup_doc.read_figures(tmp_path / "post.log")
    garbled = tmp_path / "post.log"
    garbled.write_text((CASES / "post.log").read_text().replace("vcmi_us = 0.75", "vcmi_us = 0.7x5"))
    with pytest.raises(powerup_doc.PageError, match="vcmi_us"):
        powerup_doc.read_figures(garbled)


def test_page_keeps_run_failed_and_unrun_corners(tmp_path):
    print("writing a page with a corner that ran, one that failed and one not run")
    make_run(tmp_path, "ss_cold")
    make_run(tmp_path, "tt", log="post_cut.log")
    results = {"ss_cold": powerup_doc.collect(tmp_path, "ss_cold"),
               "tt": powerup_doc.collect(tmp_path, "tt"),
               "ff_hot": (None, None, "")}
    assert results["ss_cold"][1] == pytest.approx(40e-6)
    page = powerup_doc.report(results, "abc1234", "make powerup")
    assert "| ss_cold | ss, 1.08 V, -20 C, slow passives | 40 | 2.49 | ran to its end |" in page
    assert "| tt | tt, 1.2 V, 27 C | | | failed: " in page
    assert "| ff_hot | ff, 1.32 V, 85 C, fast passives | | | not run |" in page
    assert "| x4 common mode | 2.24 |" in page
    assert "| largest (powerup_us) | 2.49 |" in page
    assert "## tt" not in page
    assert "`make powerup` at commit abc1234" in page


def test_stopped_run_gives_the_simulator_stop(tmp_path):
    print("a run that stopped is listed with the first line of its signoff log")
    powerup_doc.run_folder(tmp_path, "tt").mkdir(parents=True)
    (tmp_path / "powerup_tt.log").write_text("powerup tt: ngspice: Timestep too small; time = 1.9e-05 | node vinp\nrow not measured\n")
    figures, length, reason = powerup_doc.collect(tmp_path, "tt")
    assert figures == {} and length is None
    assert reason == "powerup tt: ngspice: Timestep too small; time = 1.9e-05 / node vinp"


def test_main_fails_on_a_failed_corner(tmp_path):
    print("the page script exits non-zero when a corner failed")
    make_run(tmp_path, "ss_cold")
    out = tmp_path / "powerup.md"
    assert powerup_doc.main(["--runs", str(tmp_path), "--out", str(out), "--command", "make powerup",
                             "--commit", "def5678", "ss_cold"]) == 0
    assert "| ss_cold |" in out.read_text()
    assert "at commit def5678 " in out.read_text()
    assert powerup_doc.main(["--runs", str(tmp_path), "--out", str(out), "--command", "make powerup", "ss_cold", "tt"]) == 1
    assert "failed: " in out.read_text()
