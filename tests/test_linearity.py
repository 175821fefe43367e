"""Tests of the coarse-fine decode, transitions, slope and DNL."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import linearity  # noqa: E402
from measure.linearity import DecodeError  # noqa: E402


def frame(*rows):
    return np.array([[int(bit) for bit in row] for row in rows])


def ideal_sweep(width=200e-12, step=20e-12, count=121, offset=7e-12, direction=1):
    """Stops of a uniform sweep and the codes of an ideal converter."""
    stops = offset + step * np.arange(count)
    codes = direction * np.floor(stops / width).astype(int) + 9
    return stops, codes


def test_decode_counts_taps_at_the_first_edge():
    print("decode: three taps passed at edge 1")
    samples = frame("0000000000", "1110000000", "1111111111")
    assert linearity.decode(samples) == 7


def test_decode_moves_to_the_next_edge_when_tap_1_is_low():
    print("decode: boundary bin")
    samples = frame("0000000000", "0000000000", "1111111111")
    assert linearity.decode(samples) == 10


def test_decode_ignores_edge_0():
    print("decode: stale ones at the frame start")
    samples = frame("1111111111", "1100000000", "1111111111")
    assert linearity.decode(samples) == 8


def test_decode_tolerates_a_bubble():
    print("decode: bubble")
    samples = frame("0000000000", "1101000000")
    assert linearity.decode(samples) == 7


@pytest.mark.parametrize("samples", [
    frame("0000000000", "0000000000"),
    np.zeros((3, 9), dtype=int),
    np.array([[0] * 10, [2] + [0] * 9]),
    np.zeros((1, 10), dtype=int),
])
def test_decode_refuses_bad_samples(samples):
    print("decode: refuses", np.asarray(samples).shape)
    with pytest.raises(DecodeError):
        linearity.decode(samples)


def test_bits_thresholds_at_the_rails():
    print("bits: full-swing levels")
    assert list(linearity.bits([1.75, 0.02, 1.62, 0.1], 1.8)) == [1, 0, 1, 0]


@pytest.mark.parametrize("levels, vdd", [([0.9, 1.8], 1.8), ([float("nan")], 1.8), ([1.8], 0)])
def test_bits_refuses_levels_between_the_rails(levels, vdd):
    print("bits: refuses", levels, vdd)
    with pytest.raises(DecodeError):
        linearity.bits(levels, vdd)


def test_ideal_converter_has_the_lsb_slope_and_no_dnl():
    print("ideal converter: slope and DNL")
    stops, codes = ideal_sweep()
    edges = linearity.transitions(stops, codes)
    assert linearity.slope(edges) == pytest.approx(200e-12, rel=1e-3)
    assert linearity.slope_error_pct(linearity.slope(edges)) < 0.1
    assert abs(linearity.worst(linearity.dnl(linearity.widths(stops, codes)))) < 1e-9


def test_transitions_sit_on_the_code_boundaries():
    print("transitions: positions")
    stops, codes = ideal_sweep(offset=1e-12)
    edges = linearity.transitions(stops, codes)
    assert edges[10] == pytest.approx(191e-12)
    assert edges[11] == pytest.approx(391e-12)


def test_double_width_doubles_the_slope():
    print("slope: a 400 ps code reads 100 % error")
    stops, codes = ideal_sweep(width=400e-12, count=241)
    assert linearity.slope_error_pct(linearity.slope(linearity.transitions(stops, codes))) == pytest.approx(100, abs=0.5)


def test_slope_error_counts_a_falling_code():
    print("slope: swapped sign")
    assert linearity.slope_error_pct(-200e-12) == pytest.approx(200)


def test_dnl_of_one_wide_and_one_narrow_code():
    print("dnl: known widths")
    errors = linearity.dnl({1: 300.0, 2: 100.0, 3: 200.0, 4: 200.0})
    assert errors == pytest.approx({1: 0.5, 2: -0.5, 3: 0.0, 4: 0.0})


def test_widths_leave_out_the_partial_codes():
    print("widths: whole codes only")
    stops, codes = ideal_sweep(offset=7e-12)
    widths = linearity.widths(stops, codes)
    assert min(widths) == codes.min() + 1
    assert max(widths) == codes.max() - 1
    assert all(value == pytest.approx(200e-12) for value in widths.values())


def test_missing_code_reads_minus_one():
    print("dnl: missing code")
    stops, codes = ideal_sweep()
    codes = np.where(codes == 12, 13, codes)
    errors = linearity.dnl(linearity.widths(stops, codes))
    assert errors[12] == pytest.approx(-1, abs=0.05)


@pytest.mark.parametrize("values, expected", [
    ({1: 0.1, 2: -0.3, 3: 0.2}, -0.3),
    ({1: -0.3, 2: 0.1, 3: 0.2}, -0.3),
    ({1: 0.4, 2: -0.3}, 0.4),
    ({1: -0.3, 2: 0.4}, 0.4),
])
def test_worst_picks_the_largest_magnitude_in_either_order(values, expected):
    print("worst:", values)
    assert linearity.worst(values) == expected


def test_coarse_step_starts_at_a_boundary():
    print("coarse step: boundary and nine stages")
    edges = {code: code * 200e-12 for code in range(7, 21)}
    step = linearity.coarse_step(edges)
    assert sorted(step) == list(range(10, 20))


def test_coarse_step_slope_catches_short_stages():
    print("coarse step: stages 5 % short")
    edges = {}
    for code in range(9, 22):
        boundary, stage = divmod(code, 10)
        edges[code] = boundary * 2e-9 + stage * 190e-12
    error = linearity.slope_error_pct(linearity.slope(linearity.coarse_step(edges)))
    assert error == pytest.approx(5, abs=0.01)


@pytest.mark.parametrize("stops, codes", [
    ([0, 1, 2], [1, 2]),
    ([0, 1, 3, 4], [1, 2, 3, 4]),
    ([0, 1, 2, 3], [5, 5, 5, 6]),
    ([0, 1], [1, 2]),
])
def test_transitions_refuse_a_bad_sweep(stops, codes):
    print("transitions: refuses", stops, codes)
    with pytest.raises(DecodeError):
        linearity.transitions(stops, codes)


def test_coarse_step_refuses_a_short_sweep():
    print("coarse step: refuses")
    with pytest.raises(DecodeError):
        linearity.coarse_step({code: code * 1.0 for code in range(11, 21)})


def test_empty_inputs_fail():
    print("empty inputs")
    with pytest.raises(DecodeError):
        linearity.worst({})
    with pytest.raises(DecodeError):
        linearity.dnl({1: 1.0})
    with pytest.raises(DecodeError):
        linearity.slope({1: 1.0})
