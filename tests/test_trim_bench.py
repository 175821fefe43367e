"""Tests of the figures that the trim deck computes from its stage delays."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import ngspice  # noqa: E402

DECK = Path(__file__).resolve().parent.parent / "benches" / "trim.sp"
START = "* Span, mid-span delay and steps"
NAMES = ["stage_min_ps", "stage_max_ps", "stage_mid_ps", "range_pct", "step_max_pct", "step_ratio", "code_200ps"]


def figure_block():
    text = DECK.read_text()
    start = text.index(START)
    return text[start:text.index(".endc", start)]


def run_block(tmp_path, delays_ps):
    """Run the deck's figure block on given stage delays, return (exit code, log)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    values = " ".join(f"{value * 1e-12:.9e}" for value in delays_ps)
    deck = "\n".join([
        "trim figure block",
        "R1 a 0 1k",
        "V1 a 0 1",
        ".control",
        "op",
        f"compose stage values {values}",
        figure_block(),
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "block.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(ngspice.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "block.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def linear(first_ps, step_ps):
    return [first_ps + code * step_ps for code in range(32)]


def test_linear_trim(tmp_path):
    print("figures: 31 equal steps of 6 ps from 110 ps")
    code, log = run_block(tmp_path, linear(110.0, 6.0))
    assert code == 0, log
    figures = ngspice.figures(log, NAMES)
    assert figures["stage_min_ps"] == pytest.approx(110.0)
    assert figures["stage_max_ps"] == pytest.approx(296.0)
    assert figures["stage_mid_ps"] == pytest.approx(203.0)
    assert figures["range_pct"] == pytest.approx(100 * 93.0 / 203.0, rel=1e-5)
    assert figures["step_max_pct"] == pytest.approx(100 * 6.0 / 203.0, rel=1e-5)
    assert figures["step_ratio"] == pytest.approx(1.0, abs=1e-9)
    assert figures["code_200ps"] == 15


@pytest.mark.parametrize("long_step", [2, 27])
def test_longest_step_found_in_either_half(tmp_path, long_step):
    print("figures: one step of 9 ps at code", long_step)
    delays = [110.0]
    for code in range(31):
        delays.append(delays[-1] + (9.0 if code == long_step else 6.0))
    code, log = run_block(tmp_path, delays)
    assert code == 0, log
    figures = ngspice.figures(log, NAMES)
    assert figures["step_ratio"] == pytest.approx(9.0 / (189.0 / 31), rel=1e-5)
    assert figures["step_max_pct"] == pytest.approx(100 * 9.0 / 204.5, rel=1e-5)


def test_nearest_code_counts_distance_on_both_sides(tmp_path):
    print("figures: 200 ps between codes 4 and 5, nearer either one")
    code, log = run_block(tmp_path, linear(172.0, 6.0))
    assert code == 0, log
    assert ngspice.figures(log, NAMES)["code_200ps"] == 5
    code, log = run_block(tmp_path, linear(175.0, 6.0))
    assert code == 0, log
    assert ngspice.figures(log, NAMES)["code_200ps"] == 4


def test_nearest_code_at_the_ends_of_the_range(tmp_path):
    print("figures: 200 ps beyond either end")
    code, log = run_block(tmp_path, linear(210.0, 6.0))
    assert ngspice.figures(log, NAMES)["code_200ps"] == 0
    code, log = run_block(tmp_path, linear(10.0, 6.0))
    assert ngspice.figures(log, NAMES)["code_200ps"] == 31


@pytest.mark.parametrize("delays", [
    [0.0] + linear(116.0, 6.0)[:31],
    [150.0] * 32,
])
def test_refuses_garbled_delays(tmp_path, delays):
    print("figures: refuses", delays[:3])
    code, log = run_block(tmp_path, delays)
    assert code != 0
    assert "range_pct" not in log
