"""Tests of the trim search choice and its sources."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import trim  # noqa: E402
from measure.ngspice import SimulationError  # noqa: E402


def test_choose_takes_the_nearest_line_delay():
    print("choose: nearest of a bracketed search")
    rows = [[0, 1.40e-9, 4e-10], [31, 3.50e-9, 8e-10], [15, 2.44e-9, 6e-10], [8, 1.95e-9, 5e-10], [9, 2.02e-9, 5.2e-10]]
    assert trim.choose(rows, 2.0e-9) == (9, 2.02e-9, 5.2e-10)


@pytest.mark.parametrize("rows", [
    [[8, 1.97e-9, 5e-10], [9, 2.04e-9, 5e-10]],
    [[9, 2.04e-9, 5e-10], [8, 1.97e-9, 5e-10]],
])
def test_choose_does_not_depend_on_order(rows):
    print("choose: either order")
    assert trim.choose(rows, 2.0e-9)[0] == 8


def test_choose_stops_at_the_end_of_the_range():
    print("choose: target beyond code 31")
    assert trim.choose([[0, 0.9e-9, 3e-10], [31, 1.8e-9, 4e-10]], 2.0e-9)[0] == 31


@pytest.mark.parametrize("rows", [
    [],
    [[3, 2.0e-9]],
    [[40, 2.0e-9, 5e-10]],
    [[3, -2.0e-9, 5e-10]],
    [[3, 2.0e-9, 5e-10], [4, 1.9e-9, 5e-10]],
])
def test_choose_refuses_bad_evaluations(rows):
    print("choose: refuses", rows)
    with pytest.raises(SimulationError):
        trim.choose(rows, 2.0e-9)


def test_tune_sources_are_a_thermometer():
    print("tune sources: code 3")
    lines = trim.tune_sources(3).splitlines()
    levels = [line.split()[-1] for line in lines if line.startswith("VT")]
    assert levels == ["{vdd}"] * 3 + ["0"] * 28


@pytest.mark.parametrize("code", [-1, 32])
def test_tune_sources_refuse_codes_out_of_range(code):
    print("tune sources: refuses", code)
    with pytest.raises(ValueError):
        trim.tune_sources(code)


def test_search_control_holds_the_target():
    print("search control")
    control = trim.search_control(2.0e-9, "9n")
    assert "let target = 2e-09" in control
    assert "let length = 9n" in control
    assert "tran 20p $&length" in control


def test_search_control_shortens_runs_after_the_range_ends():
    print("search control: run length after codes 0 and 31")
    control = trim.search_control(2.0e-9, "9n")
    second = control.index("if evaluations = 2")
    shorten = control.index("let length = last + 1e-9")
    bisect = control.index("let low = next")
    assert second < shorten < bisect


def test_search_deck_uses_klu(tmp_path, monkeypatch):
    print("search deck: KLU solver")
    decks = []

    def fake_run(text, folder, name, minutes=30):
        decks.append(text)
        return "evaluation 0 1.5e-09 5e-10\nevaluation 31 3.1e-09 6e-10\nevaluation 15 2.01e-09 5.5e-10\n"

    monkeypatch.setattr(trim.ngspice, "run", fake_run)
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    assert trim.search(header, netlist, tmp_path)[0] == 15
    assert ".options klu" in decks[0]
