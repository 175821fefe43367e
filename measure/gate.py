"""Sampler clock pulses through the clock gate, against the STOP's arrival at tap 1."""

import numpy as np


class GateError(ValueError):
    """Waveforms that do not show what the gate record needs."""


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated between points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise GateError("time and values must be equal lists of two or more")
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def first_pulse(time, clock, level, after, before):
    """(rise, fall) of the first clock pulse that rises between after and before, or None."""
    rises = crossings(time, clock, level, True)
    rises = rises[(rises > after) & (rises < before)]
    if not rises.size:
        return None
    falls = crossings(time, clock, level, False)
    falls = falls[falls > rises[0]]
    if not falls.size:
        raise GateError(f"the pulse that rises at {rises[0]:.4e} s never falls")
    return rises[0], falls[0]


def pulse_edge(rise, edges, latest):
    """Index of the clock edge that released a pulse: the last edge at or before its rise.

    A pulse that rises more than latest after every edge before it belongs to none.
    """
    edges = np.asarray(edges, dtype=float)
    earlier = np.nonzero(edges <= rise)[0]
    if not earlier.size or rise - edges[earlier[-1]] > latest:
        raise GateError(f"a pulse at {rise:.4e} s follows no clock edge within {latest:.2e} s")
    return int(earlier[-1])


def boundary(stops, edges):
    """STOP time at which the first pulse after it moves from one clock edge to the next.

    stops rise, and edges holds the clock edge of each STOP's first pulse. The boundary is
    halfway between the last STOP of the early edge and the first of the later one.
    """
    stops = np.asarray(stops, dtype=float)
    edges = np.asarray(edges, dtype=int)
    if stops.ndim != 1 or stops.shape != edges.shape or stops.size < 2:
        raise GateError("stops and edges must be equal lists of two or more")
    if np.any(np.diff(stops) <= 0):
        raise GateError("stop times must rise")
    steps = np.diff(edges)
    if np.any(steps < 0) or np.any(steps > 1):
        raise GateError("the pulse edge must step by at most one as the STOP moves later")
    moves = np.nonzero(steps == 1)[0]
    if moves.size != 1:
        raise GateError(f"the pulse edge moves {moves.size} times in the sweep, not once")
    return float((stops[moves[0]] + stops[moves[0] + 1]) / 2)
