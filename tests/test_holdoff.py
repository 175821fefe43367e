"""Hold-off sweep rows and the VHOLD for a wanted hold-off."""

import math

import pytest

from measure import holdoff

ROWS = [(0.0, 1.0), (0.1, 2.0), (0.2, 8.0), (0.3, 32.0)]


def sweep_text(rows):
    return "\n".join(f"sweep {v:.2f} {t}" for v, t in rows) + "\n"


def test_parse_reads_every_row_in_order():
    text = "noise line\n" + sweep_text(ROWS) + "holdoff_sweep tt: det_at=1\n"
    assert holdoff.parse(text, 4) == ROWS


@pytest.mark.parametrize("text", [
    sweep_text(ROWS[:3]),
    sweep_text(ROWS) + "sweep 0.40\n",
    sweep_text(ROWS) + "sweep 0.40 fast\n",
    sweep_text(ROWS).replace("sweep 0.10 2.0", "sweep 0.10 -2.0"),
    sweep_text([ROWS[1], ROWS[0], ROWS[2], ROWS[3]]),
    "",
])
def test_parse_fails_on_missing_garbled_or_unordered_rows(text):
    with pytest.raises(holdoff.SweepError):
        holdoff.parse(text, 4)


def test_vhold_on_a_sweep_point():
    assert holdoff.vhold_for(8.0, ROWS) == pytest.approx(0.2)


def test_vhold_between_points_follows_the_logarithm():
    # 4 ns is the geometric middle of 2 and 8 ns, so half way from 0.1 to 0.2 V
    assert holdoff.vhold_for(4.0, ROWS) == pytest.approx(0.15, abs=1e-12)
    # a straight line in time would give 0.1333 V
    assert not math.isclose(holdoff.vhold_for(4.0, ROWS), 0.1333, abs_tol=1e-3)


def test_vhold_rises_with_the_target():
    assert holdoff.vhold_for(3.0, ROWS) < holdoff.vhold_for(5.0, ROWS) < holdoff.vhold_for(20.0, ROWS)


@pytest.mark.parametrize("target", [0.5, 40.0, 0.0, -1.0])
def test_vhold_fails_outside_the_sweep(target):
    with pytest.raises(holdoff.SweepError):
        holdoff.vhold_for(target, ROWS)
