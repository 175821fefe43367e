"""Hold-off against VHOLD: the sweep's rows and the VHOLD for a wanted hold-off."""

import math
import re

ROW = re.compile(r"^sweep\s+(\S+)\s+(\S+)\s*$")


class SweepError(ValueError):
    """A sweep log that lacks its rows or holds rows that make no sweep."""


def parse(text, count):
    """(VHOLD in V, hold-off in ns) pairs from the deck's sweep lines, in VHOLD order."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("sweep"):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise SweepError(f"unparsed sweep line: {line.strip()!r}")
        try:
            vhold, holdoff = float(match.group(1)), float(match.group(2))
        except ValueError as error:
            raise SweepError(f"garbled sweep line: {line.strip()!r}") from error
        if not (math.isfinite(vhold) and math.isfinite(holdoff)) or holdoff <= 0:
            raise SweepError(f"hold-off is not a positive time: {line.strip()!r}")
        rows.append((vhold, holdoff))
    if len(rows) != count:
        raise SweepError(f"{len(rows)} sweep rows, expected {count}")
    vholds = [vhold for vhold, _ in rows]
    if any(later <= earlier for earlier, later in zip(vholds, vholds[1:])):
        raise SweepError("VHOLD does not rise through the sweep")
    return rows


def vhold_for(target_ns, rows):
    """VHOLD that gives target_ns, interpolated on the logarithm of the hold-off.

    The hold-off grows about exponentially with VHOLD, so a straight line through the
    logarithms of the two neighbouring points is close. The hold-off must rise through
    the bracketing points, and a target outside the sweep is an error.
    """
    if target_ns <= 0:
        raise SweepError(f"target {target_ns} ns is not a positive time")
    for (v_low, t_low), (v_high, t_high) in zip(rows, rows[1:]):
        if t_low <= target_ns <= t_high:
            if t_high <= t_low:
                raise SweepError(f"hold-off does not rise between {v_low} and {v_high} V")
            share = math.log(target_ns / t_low) / math.log(t_high / t_low)
            return v_low + share * (v_high - v_low)
    low, high = min(t for _, t in rows), max(t for _, t in rows)
    raise SweepError(f"{target_ns} ns lies outside the swept hold-off, {low:.3g} to {high:.3g} ns")
