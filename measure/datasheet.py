"""Curves for the datasheet plots, read from the logs and files of bench runs."""

import re

import numpy as np

STAGE = re.compile(r"^trim: code (\S+) stage (\S+) ps$")
CODES = 32


class CurveError(ValueError):
    """A run's output that lacks a curve or holds one that is not whole."""


def trim_stages(text):
    """Stage delay in ps at each of the 32 codes, from the trim bench's log."""
    stages = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("trim: code "):
            continue
        match = STAGE.match(line)
        if not match:
            raise CurveError(f"unparsed trim line: {line!r}")
        try:
            code, delay = int(match.group(1)), float(match.group(2))
        except ValueError as error:
            raise CurveError(f"garbled trim line: {line!r}") from error
        if code in stages:
            raise CurveError(f"code {code} appears twice")
        if not 0 <= code < CODES or not delay > 0:
            raise CurveError(f"code or delay out of range: {line!r}")
        stages[code] = delay
    if sorted(stages) != list(range(CODES)):
        raise CurveError(f"{len(stages)} of {CODES} codes in the trim log")
    return np.array([stages[code] for code in range(CODES)])


def transfer(text):
    """Stop times in ps and codes from a transfer file of 'stop_ps code' rows."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise CurveError(f"unparsed transfer row: {line!r}")
        try:
            rows.append((float(words[0]), int(words[1])))
        except ValueError as error:
            raise CurveError(f"garbled transfer row: {line!r}") from error
    if len(rows) < 2:
        raise CurveError("a transfer curve needs at least two stops")
    stops = np.array([stop for stop, _ in rows])
    if np.any(np.diff(stops) <= 0):
        raise CurveError("stop times do not rise")
    return stops, np.array([code for _, code in rows])
