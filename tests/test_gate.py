"""Tests of the sampler clock gate record's pulse measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import gate  # noqa: E402


def clock(pulses, end=10e-9, step=1e-12, vdd=1.8, edge=20e-12):
    """A clock waveform with pulses given as (rise start, width), linear edges."""
    time = np.arange(0, end, step)
    values = np.zeros_like(time)
    for rise, width in pulses:
        values = np.maximum(values, np.clip((time - rise) / edge, 0, 1) * np.clip((rise + width + edge - time) / edge, 0, 1) * vdd)
    return time, values


def test_crossings_find_both_directions():
    print("crossings: one pulse from 1 ns, 0.5 ns wide")
    time, values = clock([(1e-9, 0.5e-9)])
    assert gate.crossings(time, values, 0.9, True) == pytest.approx([1.01e-9], abs=1e-13)
    assert gate.crossings(time, values, 0.9, False) == pytest.approx([1.51e-9], abs=1e-13)


def test_first_pulse_is_the_first_rise_after_the_given_time():
    print("first pulse: pulses at 1 ns and 3 ns, the second is narrow and late")
    time, values = clock([(1e-9, 0.9e-9), (3.7e-9, 0.2e-9)])
    rise, fall = gate.first_pulse(time, values, 0.9, 2e-9, 6e-9)
    assert rise == pytest.approx(3.71e-9, abs=1e-13)
    assert fall - rise == pytest.approx(0.2e-9, abs=1e-13)
    assert gate.first_pulse(time, values, 0.9, 4e-9, 6e-9) is None


def test_a_pulse_that_never_falls_fails():
    print("first pulse: clock stuck high")
    time, values = clock([(1e-9, 20e-9)])
    with pytest.raises(gate.GateError):
        gate.first_pulse(time, values, 0.9, 0.5e-9, 5e-9)


@pytest.mark.parametrize("rise, edge", [(2.3e-9, 1), (2.95e-9, 1), (4.1e-9, 2)])
def test_pulse_edge_is_the_last_edge_before_the_rise(rise, edge):
    print("pulse edge of a rise at", rise)
    assert gate.pulse_edge(rise, [0, 2e-9, 4e-9], 1.5e-9) == edge


def test_a_pulse_far_from_every_edge_fails():
    print("pulse edge: 1.8 ns after the last edge")
    with pytest.raises(gate.GateError):
        gate.pulse_edge(3.8e-9, [0, 2e-9], 1.5e-9)


def test_boundary_is_halfway_between_the_two_edges():
    print("boundary: edge 1 up to 1.75 ns, edge 2 from 1.76 ns")
    stops = 1.7e-9 + 1e-11 * np.arange(10)
    edges = np.where(stops < 1.755e-9, 1, 2)
    assert gate.boundary(stops, edges) == pytest.approx(1.755e-9)


@pytest.mark.parametrize("edges", [
    [1, 1, 1, 1],
    [1, 2, 1, 2],
    [2, 2, 1, 1],
    [1, 1, 3, 3],
])
def test_a_sweep_without_one_step_up_fails(edges):
    print("boundary: refuses", edges)
    with pytest.raises(gate.GateError):
        gate.boundary([1e-9, 2e-9, 3e-9, 4e-9], edges)


def test_garbled_inputs_fail():
    print("crossings and boundary: unequal or falling inputs")
    with pytest.raises(gate.GateError):
        gate.crossings([0, 1, 2], [0, 1], 0.5, True)
    with pytest.raises(gate.GateError):
        gate.boundary([2e-9, 1e-9], [1, 2])


def load_record():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "benches" / "sclk_gate.py"
    specification = importlib.util.spec_from_file_location("sclk_gate", path)
    record = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(record)
    return record


def row(pulse, width, q, tap1=1.0):
    return {"stop_ps": 0, "setup_ps": 0, "edge": 1, "pulse_ns": pulse, "width_ns": width, "tap1_after_ns": tap1, "q": q}


@pytest.mark.parametrize("late_first", [True, False])
def test_a_late_pulse_that_reads_tap_1_high_is_a_miss(late_first):
    print("judge: one late pulse with tap 1 high, late row", "first" if late_first else "last")
    record = load_record()
    rows = [row(0.91, 0.87, "1000000000"), row(0.92, 0.87, "0000000000")]
    late = row(1.44, 0.29, "1100000000", tap1=-0.1)
    rows = [late] + rows if late_first else rows + [late]
    assert record.judge(rows) == 1
    assert [item["late"] for item in rows] == ([True, False, False] if late_first else [False, False, True])


def test_whole_pulses_may_read_tap_1_high():
    print("judge: on-time pulses reading tap 1 high are ordinary samples")
    record = load_record()
    rows = [row(0.91, 0.87, "1000000000"), row(0.94, 0.84, "0000000000"), row(1.44, 0.29, "0000000000")]
    assert record.judge(rows) == 0
    assert rows[2]["late"] and not rows[0]["late"] and not rows[1]["late"]


def test_a_narrow_pulse_on_time_is_judged_as_late():
    print("judge: a pulse of normal delay but 0.3 ns wide")
    record = load_record()
    rows = [row(0.91, 0.87, "0000000000"), row(0.92, 0.30, "1000000000")]
    assert record.judge(rows) == 1


def test_a_sampler_between_the_rails_is_a_miss_on_any_pulse():
    print("judge: an unresolved sampler")
    record = load_record()
    assert record.judge([row(0.91, 0.87, "x000000000"), row(0.92, 0.87, "0000000000")]) == 1


def test_an_empty_record_fails():
    print("judge: no steps")
    with pytest.raises(gate.GateError):
        load_record().judge([])
