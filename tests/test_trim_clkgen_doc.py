"""Clock-generator trim page"""

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import trim_clkgen_doc  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "trim_clkgen"
CONFIG = ROOT / trim_clkgen_doc.CONFIG


def abouts():
    return trim_clkgen_doc.read_abouts(CONFIG)


def test_reads_each_figure_into_its_own_column():
    print("trim_clkgen_doc: reading the tt case")
    run = trim_clkgen_doc.read_run(CASES / "tt", 2, abouts())
    assert run["corner"] == "tt"
    assert run["record"]["commit"] == "8519a6d"
    assert run["record"]["status"] == 0
    assert run["samples"][1] == pytest.approx({"offset_mv": 1.23, "offset_pre_mv": 4.861, "trim_clocks": 25.5, "vfdc_mv": -17.34})
    assert run["samples"][2] == pytest.approx({"offset_mv": 0.48, "offset_pre_mv": 0.75, "trim_clocks": 26.5, "vfdc_mv": 22.1})
    assert run["table"]["slicer_offset_clkgen"]["Where"] == "tt sample 1"
    assert run["table"]["trim_clocks_clkgen"]["Worst"] == "26.5"


def test_page_keeps_corner_order_and_names_the_miss():
    print("trim_clkgen_doc: page from three cases given in reverse order")
    runs = [trim_clkgen_doc.read_run(CASES / corner, 2, abouts()) for corner in ("ff_hot", "ss_cold", "tt")]
    text = trim_clkgen_doc.page(runs, 2)
    samples = [line for line in text.splitlines() if line.startswith(("| tt |", "| ss_cold |", "| ff_hot |")) and "`" not in line]
    assert samples == [
        "| tt | 1 | 1.230 | 4.861 | 25.50 | -17.34 |",
        "| tt | 2 | 0.480 | 0.750 | 26.50 | 22.10 |",
        "| ss_cold | 1 | 0.270 | 8.020 | 25.50 | 3.90 |",
        "| ss_cold | 2 | 1.750 | 2.500 | 27.50 | -29.40 |",
        "| ff_hot | 1 | 0.900 | 11.990 | 25.50 | 12.60 |",
        "| ff_hot | 2 | 2.610 | 6.200 | 25.50 | -0.55 |",
    ]
    assert "| slicer_offset_clkgen | at most 2.5 | mV | ff_hot | 2.61 | 2 | missed on the schematic |" in text
    assert "| trim_clocks_clkgen | at most 40 | clocks | ss_cold | 27.5 | 2 | met on the schematic |" in text
    assert "Missed: slicer_offset_clkgen at ff_hot." in text
    assert "| ff_hot | ff, 1.32 V, 85 C, fast passives | 8519a6d | `signoff sim -j 2 --out build/signoff/trim_clkgen_ff_hot" in text


def test_main_writes_only_a_complete_page(tmp_path):
    print("trim_clkgen_doc: main with three runs and with two")
    doc = tmp_path / "trim_clkgen.md"
    folders = [str(CASES / corner) for corner in ("tt", "ss_cold", "ff_hot")]
    assert trim_clkgen_doc.main([*folders[:2], "--doc", str(doc), "--samples", "2", "--config", str(CONFIG)]) == 1
    assert not doc.exists()
    assert trim_clkgen_doc.main([*folders, "--doc", str(doc), "--samples", "2", "--config", str(CONFIG)]) == 0
    assert "| ff_hot | 2 | 2.610 |" in doc.read_text()
    assert trim_clkgen_doc.main([*folders, "--doc", str(doc), "--samples", "3", "--config", str(CONFIG)]) == 1


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


BROKEN = {
    "no record": lambda run: (run / "run.txt").unlink(),
    "dirty commit": lambda run: edit(run / "run.txt", "8519a6d", "8519a6d-dirty"),
    "no values": lambda run: (run / "spec" / "values.csv").unlink(),
    "sample left out": lambda run: edit(run / "spec" / "values.csv", "trim_clocks_clkgen,tt sample 2,26.5,clocks,schematic\n", ""),
    "garbled value": lambda run: edit(run / "spec" / "values.csv", "1.23,mV", "fast,mV"),
    "nan value": lambda run: edit(run / "spec" / "values.csv", "1.23,mV", "nan,mV"),
    "garbled place": lambda run: edit(run / "spec" / "values.csv", "tt sample 1,1.23", "tt,1.23"),
    "no table": lambda run: (run / "spec" / "table.md").unlink(),
    "row not measured": lambda run: edit(run / "spec" / "table.md", "met on the schematic |\n| Clocks", "not measured |\n| Clocks"),
    "cut row": lambda run: edit(run / "spec" / "table.md", "26.5 | clocks | tt sample 2 | 25.5 | 26.5 | met on the schematic |", "26.5 | clocks"),
    "no log": lambda run: (run / "spec" / "trim_clkgen" / "tt_sample_2" / "run.log").unlink(),
    "figure not printed": lambda run: edit(run / "spec" / "trim_clkgen" / "tt_sample_1" / "run.log", "vfdc_mv", "vfdc"),
    "failed measure": lambda run: edit(run / "spec" / "trim_clkgen" / "tt_sample_2" / "run.log", "2.210000e+01", "failed"),
}


@pytest.mark.parametrize("fault", BROKEN)
def test_broken_run_fails(tmp_path, fault):
    print(f"trim_clkgen_doc: {fault}")
    run = tmp_path / "tt"
    shutil.copytree(CASES / "tt", run)
    BROKEN[fault](run)
    with pytest.raises(trim_clkgen_doc.RunError):
        trim_clkgen_doc.read_run(run, 2, abouts())


def test_missing_folder_fails(tmp_path):
    print("trim_clkgen_doc: missing run folder")
    with pytest.raises(trim_clkgen_doc.RunError):
        trim_clkgen_doc.read_run(tmp_path / "none", 2, abouts())
