"""Decode of captured frames through tof_decode."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import decode as decode_module  # noqa: E402
from measure.decode import decode, parse  # noqa: E402

NO_HIT = (1 << 18) - 1


def lfsr_after(steps):
    state = 0
    for _ in range(steps):
        feedback = 1 ^ ((state >> 13) ^ (state >> 12) ^ (state >> 11) ^ (state >> 1)) & 1
        state = ((state << 1) & 0x3FFF) | feedback
    return state


def frame(edge, taps, ph=1, hit=1, racing=False):
    """Captured frame for e1 at CLKF edge `edge` with taps 1 to `taps` high."""
    later = lfsr_after(edge + 1)
    earlier = lfsr_after(edge + 2 if racing else edge)
    a, b = (later, earlier) if ph else (earlier, later)
    return {"A": a, "B": b, "PH": ph, "QCAP": (1 << taps) - 1, "HIT": hit}


def test_lfsr_period():
    assert lfsr_after(1) == 1
    assert lfsr_after(2) == 3
    assert lfsr_after(16383) == 0
    assert all(lfsr_after(n) != 0 for n in (1, 100, 8191, 16382))


def test_known_answers(tmp_path):
    frames = [
        frame(1, 10),
        frame(2, 3, ph=0),
        frame(8113, 6),
        frame(40, 5, hit=0),
        frame(5, 4, racing=True),
    ]
    results = decode(frames, tmp_path)
    assert [r["TOF"] for r in results] == [0, 17, 81124, NO_HIT, 46]
    assert [r["ERR"] for r in results] == [0, 0, 0, 0, 1]
    assert all(r["READY"] == 1 for r in results)


def test_bubble_counts_ones(tmp_path):
    bubble = frame(3, 10)
    bubble["QCAP"] = 0b1011111111
    assert decode([bubble], tmp_path)[0]["TOF"] == 21


def test_phase_picks_the_later_bank(tmp_path):
    # Banks f^5 and f^6: B is later for PH low, A for PH high
    frames = [
        {"A": lfsr_after(5), "B": lfsr_after(6), "PH": 0, "QCAP": 0b11, "HIT": 1},
        {"A": lfsr_after(5), "B": lfsr_after(6), "PH": 1, "QCAP": 0b11, "HIT": 1},
    ]
    results = decode(frames, tmp_path)
    assert (results[0]["TOF"], results[0]["ERR"]) == (48, 0)
    assert (results[1]["TOF"], results[1]["ERR"]) == (38, 1)


def test_results_follow_frame_order(tmp_path):
    early, late = frame(3, 2), frame(700, 9, ph=0)
    forward = decode([early, late], tmp_path / "forward")
    backward = decode([late, early], tmp_path / "backward")
    assert [r["TOF"] for r in forward] == [28, 6991]
    assert [r["TOF"] for r in backward] == [6991, 28]


@pytest.mark.parametrize("broken", [
    {"B": 1, "PH": 1, "QCAP": 1, "HIT": 1},
    {"A": 1.0, "B": 1, "PH": 1, "QCAP": 1, "HIT": 1},
    {"A": "3", "B": 1, "PH": 1, "QCAP": 1, "HIT": 1},
    {"A": 1 << 14, "B": 1, "PH": 1, "QCAP": 1, "HIT": 1},
    {"A": 1, "B": 1, "PH": 2, "QCAP": 1, "HIT": 1},
    {"A": 1, "B": 1, "PH": 1, "QCAP": -1, "HIT": 1},
])
def test_bad_frames_raise(broken, tmp_path):
    with pytest.raises((ValueError, TypeError)):
        decode([broken], tmp_path)


def test_no_frames_raise(tmp_path):
    with pytest.raises(ValueError):
        decode([], tmp_path)


@pytest.mark.parametrize("output", [
    "",
    "frame 0 TOF 17 ERR 0 READY 1 cycles 3\n",
    "frame 0 TOF x ERR 0 READY 1 cycles 3\ndone 1\n",
    "frame 0 TOF 17 ERR z READY 1 cycles 3\ndone 1\n",
    "frame 0 TOF 17 ERR 0 READY 0 cycles 20000\ndone 1\n",
    "frame 1 TOF 17 ERR 0 READY 1 cycles 3\ndone 1\n",
    "error: frame 0 has 3 fields\n",
])
def test_garbled_output_raises(output):
    with pytest.raises(RuntimeError):
        parse(output, 1)


def test_parse_reads_a_clean_line():
    assert parse("frame 0 TOF 17 ERR 1 READY 1 cycles 3\ndone 1\n", 1) == [
        {"TOF": 17, "ERR": 1, "READY": 1}]


def test_compile_error_raises(tmp_path, monkeypatch):
    broken = tmp_path / "broken_driver.sv"
    broken.write_text("module tof_decode_driver; initial begin\nendmodule\n")
    monkeypatch.setattr(decode_module, "DRIVER", broken)
    with pytest.raises(RuntimeError):
        decode([frame(1, 1)], tmp_path / "run")
