"""Tests of the ngspice runner and readers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import ngspice  # noqa: E402
from measure.ngspice import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_figures_reads_echo_and_meas_lines():
    print("figures: echo and meas formats")
    text = "range_pct = 45.5\ncross1              =  1.822586e-09\nnoise line\n"
    assert ngspice.figures(text, ["range_pct", "cross1"]) == {"range_pct": 45.5, "cross1": 1.822586e-09}


def test_figures_refuses_a_missing_name():
    print("figures: missing")
    with pytest.raises(SimulationError):
        ngspice.figures("range_pct = 45.5\n", ["step_max_pct"])


@pytest.mark.parametrize("line", [
    "Error: measure  cross10  when(WHEN) : out of interval",
    " meas tran cross10 when v(a)=v(b) fall=1 failed!",
    "Error: no such vector xdut.outb",
])
def test_check_log_refuses_error_lines(line):
    print("check_log: refuses", line)
    with pytest.raises(SimulationError):
        ngspice.check_log("fine\n" + line + "\n")


def test_tagged_reads_rows_and_refuses_garbage():
    print("tagged rows")
    assert ngspice.tagged("evaluation 3 2e-09 5e-10\nother 1\n", "evaluation") == [[3.0, 2e-09, 5e-10]]
    with pytest.raises(SimulationError):
        ngspice.tagged("evaluation 3 two\n", "evaluation")


def test_read_table_splits_vectors():
    print("read_table: two vectors")
    time, values = ngspice.read_table(CASES / "wrdata_two_vectors.txt", 2)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert np.allclose(values[:, 0], [0.1, 1.2, 1.7])
    assert np.allclose(values[:, 1], [1.7, 1.1, 0.05])


@pytest.mark.parametrize("name, columns", [
    ("wrdata_garbled.txt", 1),
    ("wrdata_misaligned.txt", 2),
    ("wrdata_two_vectors.txt", 3),
    ("absent.txt", 1),
])
def test_read_table_refuses_bad_files(name, columns):
    print("read_table: refuses", name)
    with pytest.raises(SimulationError):
        ngspice.read_table(CASES / name, columns)


def test_deck_refuses_a_missing_include(tmp_path):
    print("deck: missing include")
    with pytest.raises(SimulationError):
        ngspice.deck("title", [tmp_path / "absent.spice"], "R1 a 0 1k", "op")


def test_run_gives_a_known_divider(tmp_path):
    print("run: divider")
    text = ngspice.deck("divider", [], "V1 a 0 1.8\nR1 a b 2k\nR2 b 0 1k", "op\nlet middle = v(b)\necho \"middle = $&middle\"")
    output = ngspice.run(text, tmp_path, "divider", minutes=1)
    assert ngspice.figures(output, ["middle"])["middle"] == pytest.approx(0.6, rel=1e-6)


def test_run_fails_on_a_failed_measure(tmp_path):
    print("run: failed measure")
    text = ngspice.deck("ramp", [], "V1 a 0 PWL(0 0 1n 1)\nR1 a 0 1k", "tran 10p 1n\nmeas tran late when v(a)=2 rise=1")
    with pytest.raises(SimulationError):
        ngspice.run(text, tmp_path, "ramp", minutes=1)


def test_run_fails_on_a_bad_exit(tmp_path):
    print("run: exit code")
    text = ngspice.deck("quit", [], "V1 a 0 1\nR1 a 0 1k", "op\nquit 3")
    with pytest.raises(SimulationError):
        ngspice.run(text, tmp_path, "quit", minutes=1)


def test_read_table_keeps_the_last_point_of_a_repeated_time():
    print("read_table: a breakpoint written twice")
    time, values = ngspice.read_table(CASES / "wrdata_repeated_time.txt", 2, repeats=True)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert np.allclose(values[:, 0], [0.1, 1.3, 1.7])
    assert np.allclose(values[:, 1], [1.7, 1.0, 0.05])


@pytest.mark.parametrize("name, repeats", [
    ("wrdata_repeated_time.txt", False),
    ("wrdata_time_backwards.txt", True),
])
def test_read_table_refuses_time_that_does_not_rise(name, repeats):
    print("read_table: refuses", name, "with repeats" if repeats else "without repeats")
    with pytest.raises(SimulationError):
        ngspice.read_table(CASES / name, 2 if "repeated" in name else 1, repeats=repeats)
