"""Curves read for the datasheet plots."""

import numpy as np
import pytest

from measure import datasheet


def trim_log(delays):
    lines = ["trim: searching", "range_pct = 45"]
    lines += [f"trim: code {code} stage {delay} ps" for code, delay in enumerate(delays)]
    return "\n".join(lines)


DELAYS = [110.0 + 6.0 * code for code in range(32)]


def test_trim_stages_in_code_order():
    shuffled = list(enumerate(DELAYS))
    shuffled = shuffled[16:] + shuffled[:16]
    text = "\n".join(f"trim: code {code} stage {delay} ps" for code, delay in shuffled)
    assert datasheet.trim_stages(text) == pytest.approx(DELAYS)


@pytest.mark.parametrize("text", [
    trim_log(DELAYS[:31]),
    trim_log(DELAYS) + "\ntrim: code 3 stage 120 ps",
    trim_log(DELAYS) + "\ntrim: code 32 stage 120 ps",
    trim_log(DELAYS).replace("trim: code 5 stage 140.0 ps", "trim: code 5 stage fast ps"),
    trim_log(DELAYS).replace("trim: code 5 stage 140.0 ps", "trim: code 5 stage -140.0 ps"),
    "",
])
def test_trim_stages_fail_on_a_missing_or_garbled_code(text):
    with pytest.raises(datasheet.CurveError):
        datasheet.trim_stages(text)


def test_transfer_reads_stops_and_codes():
    stops, codes = datasheet.transfer("# stop_ps code\n100 12\n120 11\n140 11\n")
    assert stops == pytest.approx([100, 120, 140])
    assert list(codes) == [12, 11, 11]


@pytest.mark.parametrize("text", ["100 12\n", "100 12\n90 11\n", "100 12\n120\n", "100 12\n120 x\n", ""])
def test_transfer_fails_on_short_unordered_or_garbled_rows(text):
    with pytest.raises(datasheet.CurveError):
        datasheet.transfer(text)
