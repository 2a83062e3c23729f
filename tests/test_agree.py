"""Agree testbench figure"""

from pathlib import Path

import pytest

from shimmer import agree
from shimmer.measure import MeasureError


def run(monkeypatch, capsys, predicted, measured):
    monkeypatch.setattr(agree.model, "environment", lambda: ("h", "n", Path("."), 1.2, 27.0))
    monkeypatch.setattr(agree, "model_gain", lambda *args: (predicted, agree.model.ideal_blocks()))
    monkeypatch.setattr(agree.agree_run, "transistor_gain", lambda *args: {"gain_db": measured, "ref_gain_db": -0.19})
    agree.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return {name: float(value) for name, value in figures.items()}


def test_delta_in_both_orders(monkeypatch, capsys):
    print("agree: model above and below the transistors")
    assert run(monkeypatch, capsys, -0.20, -0.40)["gain_delta_db"] == pytest.approx(0.20)
    assert run(monkeypatch, capsys, -0.40, -0.25)["gain_delta_db"] == pytest.approx(0.15)


def test_failed_run_ends_non_zero(monkeypatch):
    monkeypatch.setattr(agree.model, "environment", lambda: ("h", "n", Path("."), 1.2, 27.0))
    monkeypatch.setattr(agree, "model_gain", lambda *args: (-0.2, agree.model.ideal_blocks()))

    def failing(*args):
        raise MeasureError("ngspice exited with 1")

    monkeypatch.setattr(agree.agree_run, "transistor_gain", failing)
    with pytest.raises(SystemExit) as stop:
        agree.main()
    assert stop.value.code != 0
