"""Coarse-fine decode of sampled taps, code transitions, slope and DNL."""

import numpy as np

TAPS = 10
LSB = 200e-12


class DecodeError(ValueError):
    """Sampled data that cannot be decoded as the pixel does."""


def bits(levels, vdd):
    """Logic levels from sampler outputs, refusing any level between the rails."""
    levels = np.asarray(levels, dtype=float)
    if vdd <= 0:
        raise DecodeError(f"supply {vdd} V is not positive")
    if not np.all(np.isfinite(levels)):
        raise DecodeError("sampler levels are not finite")
    high = levels > 0.8 * vdd
    low = levels < 0.2 * vdd
    if not np.all(high | low):
        raise DecodeError("a sampler output sits between the rails")
    return high.astype(int)


def decode(samples):
    """Code C = 10 k(e1) - m from samples Q[10:1] at edges k = 0, 1, ...

    samples[k][j] is Q[j + 1] sampled at clock edge k, edge 0 the frame start.
    e1 is the first edge k >= 1 whose sample has Q1 high, and m counts its ones.
    """
    samples = np.asarray(samples)
    if samples.ndim != 2 or samples.shape[1] != TAPS or samples.shape[0] < 2:
        raise DecodeError(f"expected samples of {TAPS} taps at two or more edges, got shape {samples.shape}")
    if not np.all((samples == 0) | (samples == 1)):
        raise DecodeError("samples must be 0 or 1")
    for edge in range(1, samples.shape[0]):
        if samples[edge, 0] == 1:
            ones = int(samples[edge].sum())
            return TAPS * edge - ones
    raise DecodeError("tap 1 never read high at a counting edge")


def transitions(stops, codes):
    """Transition time into each code, from the code density of a uniform stop sweep.

    The time into code c is the sweep start, less half a step, plus a step for
    every stop that read below c. Only codes between the first and last read
    have a transition.
    """
    stops = np.asarray(stops, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if stops.ndim != 1 or stops.shape != codes.shape or stops.size < 3:
        raise DecodeError("stops and codes must be equal lists of three or more")
    steps = np.diff(stops)
    step = steps.mean()
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise DecodeError("stop times must rise in equal steps")
    first, last = int(codes.min()), int(codes.max())
    if last - first < 2:
        raise DecodeError("the sweep covers fewer than two transitions")
    start = stops[0] - step / 2
    return {code: start + step * int(np.count_nonzero(codes < code)) for code in range(first + 1, last + 1)}


def widths(stops, codes):
    """Width of every whole code, leaving out the partial codes at both ends."""
    edges = transitions(stops, codes)
    ordered = sorted(edges)
    return {code: edges[code + 1] - edges[code] for code in ordered[:-1]}


def dnl(code_widths):
    """Each whole code width over the mean width, less one."""
    if len(code_widths) < 2:
        raise DecodeError("DNL needs two or more whole codes")
    values = np.array([code_widths[code] for code in sorted(code_widths)], dtype=float)
    mean = values.mean()
    if mean <= 0:
        raise DecodeError("codes have no width")
    return {code: float(value / mean - 1) for code, value in zip(sorted(code_widths), values)}


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    if not values:
        raise DecodeError("nothing to pick from")
    items = list(values.values()) if isinstance(values, dict) else list(values)
    return max(items, key=abs)


def slope(edges):
    """Least-squares slope of transition time against code, in seconds a code."""
    if len(edges) < 2:
        raise DecodeError("a slope needs two or more transitions")
    codes = np.array(sorted(edges), dtype=float)
    times = np.array([edges[code] for code in sorted(edges)], dtype=float)
    return float(np.polyfit(codes, times, 1)[0])


def coarse_step(edges):
    """The ten transitions of one coarse step, from its boundary through the ninth stage."""
    for code in sorted(edges):
        if code % TAPS == 0 and all(code + offset in edges for offset in range(TAPS)):
            return {code + offset: edges[code + offset] for offset in range(TAPS)}
    raise DecodeError("the sweep holds no whole coarse step")


def slope_error_pct(fitted, lsb=LSB):
    """Slope error against the LSB, in percent, as a magnitude."""
    if lsb <= 0:
        raise DecodeError("LSB must be positive")
    return float(100 * abs(fitted / lsb - 1))
