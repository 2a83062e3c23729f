"""Datasheet tables"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402


def test_worst_in_both_orders():
    print("datasheet: worst value against each kind of limit")
    assert datasheet.worst({"max": 100}, [70.0, 90.0]) == 90.0
    assert datasheet.worst({"max": 100}, [90.0, 70.0]) == 90.0
    assert datasheet.worst({"min": 60}, [66.0, 63.0]) == 63.0
    assert datasheet.worst({"min": 60}, [63.0, 66.0]) == 63.0
    assert datasheet.worst({"min": 2.6, "max": 4.0}, [3.9, 3.0]) == 3.9
    assert datasheet.worst({"min": 2.6, "max": 4.0}, [2.7, 3.5]) == 2.7


def test_margin_sign():
    assert datasheet.margin({"max": 100}, 87.0) == pytest.approx(13.0)
    assert datasheet.margin({"min": 30}, 25.0) == pytest.approx(-5.0)
    assert datasheet.margin({"min": 2.6, "max": 4.0}, 3.9) == pytest.approx(0.1)
    assert datasheet.margin({}, 3.0) is None


def test_values_with_samples(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntrim_step,tt sample 1,3.11,mV,schematic\n"
                    "settle,ss_cold,87.0,ns,extracted\n")
    values = datasheet.read_values(path)
    assert values["trim_step"] == [("tt", 1, 3.11, "schematic")]
    assert values["settle"] == [("ss_cold", None, 87.0, "extracted")]
    table, missing = datasheet.results_table([{"name": "settle", "figure": "settle.settle_ns", "max": 100, "unit": "ns"},
                                              {"name": "noise", "figure": "model.noise_uv", "max": 500, "unit": "uV"}], values)
    assert "| settle | at most 100 | ns |  | 87 |  | 13 | schematic, extracted array |" in table
    assert missing == ["noise"]


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    for text in ("row,where,value\nsettle,tt,1\n", "row,where,value,unit,netlist\nsettle,tt,fast,ns,schematic\n",
                 "row,where,value,unit,netlist\nsettle,tt sample x,1,ns,schematic\n",
                 "row,where,value,unit,netlist\n"):
        path.write_text(text)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_values(path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "missing.csv")


def test_crossing_table_is_found_and_required(tmp_path):
    path = tmp_path / "crossings.md"
    path.write_text("# Crossings\n\n| Crossing | Conditions |\n|---|---|\n| ss_hot_low | ss |\n\n"
                    "| Testbench | Crossing | Row |\n|---|---|---|\n| settle | ss_hot_low | settle |\n")
    assert datasheet.crossing_table(path).splitlines()[-1] == "| settle | ss_hot_low | settle |"
    path.write_text("# Crossings\n\n| Crossing | Conditions |\n|---|---|\n| ss_hot_low | ss |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.crossing_table(path)
