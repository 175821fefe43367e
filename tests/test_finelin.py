"""Tests of the finelin frame decode on a synthetic ideal line."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import linearity  # noqa: E402

specification = importlib.util.spec_from_file_location("finelin", ROOT / "benches" / "finelin.py")
finelin = importlib.util.module_from_spec(specification)
specification.loader.exec_module(finelin)

VDD = 1.8


def ideal_table(stage=200e-12, latency=0.5e-9, stale_frame=None, busy_frame=None):
    """Sampler outputs and idle taps of an ideal line, on a 50 ps grid."""
    offset, stops = finelin.stop_times(latency)
    length = finelin.ORIGIN + finelin.STOPS * finelin.FRAME
    time = np.arange(0, length + 1e-9, 50e-12)
    values = np.full((time.size, 12), VDD)
    values[:, :10] = 0
    last = finelin.capture_edges(stops, latency)
    for frame, stop in enumerate(stops):
        start = finelin.ORIGIN + frame * finelin.FRAME
        crossings = stop + latency + stage * np.arange(10)
        # SCLK stops after the last edge that can catch the STOP, and the samplers hold to the frame end
        for edge in range(1, last[frame] + 1):
            instant = start + edge * finelin.PERIOD
            end = instant + finelin.PERIOD if edge < last[frame] else start + finelin.FRAME
            held = (time >= instant) & (time < end)
            values[held, :10] = np.where(crossings < instant, VDD, 0)
        if frame == stale_frame:
            values[(time >= start) & (time < start + finelin.PERIOD), 0] = VDD
        if frame == busy_frame:
            values[(time > start - 0.5e-9) & (time < start), 11] = 0
    return offset, time, values


def test_ideal_line_decodes_to_the_lsb_slope():
    print("finelin: ideal line, 200 ps stages")
    offset, time, values = ideal_table()
    codes = finelin.decode_frames(time, values, VDD)
    relative = offset + finelin.STOP_STEP * np.arange(finelin.STOPS)
    edges = linearity.transitions(relative, codes)
    assert np.all(np.diff(codes) >= 0)
    assert linearity.slope_error_pct(linearity.slope(linearity.coarse_step(edges))) < 1.0
    assert abs(linearity.worst(linearity.dnl(linearity.widths(relative, codes)))) < 0.11


def test_short_stages_show_in_the_coarse_step_fit():
    print("finelin: stages 10 % short")
    offset, time, values = ideal_table(stage=180e-12)
    codes = finelin.decode_frames(time, values, VDD)
    relative = offset + finelin.STOP_STEP * np.arange(finelin.STOPS)
    edges = linearity.transitions(relative, codes)
    coarse = linearity.slope_error_pct(linearity.slope(linearity.coarse_step(edges)))
    assert coarse > 4


def test_stale_samples_at_the_frame_start_fail():
    print("finelin: stale ones")
    _, time, values = ideal_table(stale_frame=7)
    with pytest.raises(linearity.DecodeError):
        finelin.decode_frames(time, values, VDD)


def test_a_line_still_busy_at_the_frame_start_fails():
    print("finelin: line not cleared")
    _, time, values = ideal_table(busy_frame=3)
    with pytest.raises(linearity.DecodeError):
        finelin.decode_frames(time, values, VDD)


def test_missing_environment_fails(monkeypatch):
    print("finelin: no signoff environment")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(finelin.ngspice.SimulationError):
        finelin.environment()


def pwl_rises(source, vdd=1.8):
    """Times at which a PWL source starts a rise from 0 to {vdd}."""
    values = source[source.index("PWL(") + 4:source.rindex(")")].split()
    pairs = list(zip(values[0::2], values[1::2]))
    return [float(pairs[k][0]) for k in range(len(pairs) - 1) if pairs[k][1] == "0" and pairs[k + 1][1] == "{vdd}"]


def test_sclk_runs_the_edges_up_to_the_capture_of_every_frame():
    print("sclk: frame start, then each edge up to the one that catches the STOP")
    latency = 0.5e-9
    _, stops = finelin.stop_times(latency)
    rises = np.array(pwl_rises(finelin.sclk_source(stops, latency)))
    # Frame 0: the STOP reaches tap 1 at 1.9 ns, so edges 0, 2 and 4 ns
    assert rises[:3] == pytest.approx(finelin.ORIGIN + np.array([0, 2e-9, 4e-9]))
    assert rises[3] == pytest.approx(finelin.ORIGIN + finelin.FRAME)
    # The last frame: tap 1 at 4.3 ns, so the edge at 6 ns is kept
    last = finelin.ORIGIN + (finelin.STOPS - 1) * finelin.FRAME
    assert rises[-4:] == pytest.approx(last + np.array([0, 2e-9, 4e-9, 6e-9]))
    assert rises.size == sum(finelin.capture_edges(stops, latency) + 1)


@pytest.mark.parametrize("frame, edge", [(0, 2), (89, 2), (91, 3), (120, 3)])
def test_capture_edge_is_the_first_a_guard_after_the_arrival(frame, edge):
    print("capture edge of frame", frame)
    latency = 0.5e-9
    _, stops = finelin.stop_times(latency)
    # Tap 1 is reached at 1.9 ns + 20 ps a frame; 0.3 ns later than that, edge 2 ends at 4 ns
    assert finelin.capture_edges(stops, latency)[frame] == edge


def test_a_stop_beyond_the_read_edges_fails():
    print("capture edge: latency too long for four edges")
    latency = 4e-9
    _, stops = finelin.stop_times(latency)
    with pytest.raises(ValueError):
        finelin.capture_edges(stops, latency)


def test_sclk_edges_fall_on_the_clock_grid():
    print("sclk: every edge a whole number of periods from the origin")
    _, stops = finelin.stop_times(0.6e-9)
    periods = (np.array(finelin.clock_edges(stops, 0.6e-9)) - finelin.ORIGIN) / finelin.PERIOD
    assert np.allclose(periods, np.round(periods))


@pytest.mark.parametrize("frame", [11e-9, 13e-9])
def test_a_frame_off_the_clock_grid_fails(monkeypatch, frame):
    print("sclk: refuses a frame of", frame)
    monkeypatch.setattr(finelin, "FRAME", frame)
    _, stops = finelin.stop_times(0.5e-9)
    with pytest.raises(ValueError):
        finelin.sclk_source(stops, 0.5e-9)


@pytest.mark.parametrize("latency", [0.3e-9, 0.6e-9, 0.9e-9])
def test_stop_stays_high_past_its_capture_and_falls_in_time_to_clear(latency):
    print("stop: fall after the capture edge and before the next frame, latency", latency)
    _, stops = finelin.stop_times(latency)
    falls = finelin.stop_falls(stops, latency)
    starts = finelin.ORIGIN + finelin.FRAME * np.arange(finelin.STOPS)
    capture = starts + finelin.capture_edges(stops, latency) * finelin.PERIOD
    # The STOP is high when it reaches tap 1, and its fall leaves the line only after the capture edge
    assert np.all(falls > stops + latency)
    assert np.all(falls >= capture + 0.2e-9)
    # At least 3.6 ns before the next frame: the line clears within 3.6 ns of the STOP fall at ss_cold
    assert np.min(starts + finelin.FRAME - falls) >= 3.6e-9 - 1e-15


def table_with_clears(clears, latency=0.5e-9):
    """Ideal table whose tap 11 falls with each STOP and rises a given time after the STOP falls."""
    offset, time, values = ideal_table(latency=latency)
    _, stops = finelin.stop_times(latency)
    falls = finelin.stop_falls(stops, latency)
    for frame, fall in enumerate(falls):
        low = (time >= fall - 0.5e-9) & (time < fall + finelin.EDGE_TIME / 2 + clears[frame])
        values[low, 11] = 0
    return time, values, falls


def test_clear_times_match_the_end_tap():
    print("clear: 2.9 ns and 1.45 ns after the STOP fall")
    clears = np.where(np.arange(finelin.STOPS) % 2, 2.9e-9, 1.45e-9)
    time, values, falls = table_with_clears(clears)
    measured = finelin.clear_times(time, values, falls, VDD)
    assert measured == pytest.approx(clears, abs=51e-12)


@pytest.mark.parametrize("slow", [0, 120])
def test_clear_time_worst_is_found_in_any_frame(slow):
    print("clear: one slow frame at", slow)
    clears = np.full(finelin.STOPS, 1.0e-9)
    clears[slow] = 3.0e-9
    time, values, falls = table_with_clears(clears)
    measured = finelin.clear_times(time, values, falls, VDD)
    assert int(np.argmax(measured)) == slow
    assert measured.max() == pytest.approx(3.0e-9, abs=51e-12)


def test_a_line_busy_into_the_next_frame_fails_the_clear_time():
    print("clear: tap 11 low past the next frame start")
    clears = np.full(finelin.STOPS, 1.0e-9)
    clears[40] = 8e-9
    time, values, falls = table_with_clears(clears)
    with pytest.raises(linearity.DecodeError):
        finelin.clear_times(time, values, falls, VDD)


def test_a_table_that_ends_early_fails_the_clear_time():
    print("clear: data ends before the last frame has cleared")
    time, values, falls = table_with_clears(np.full(finelin.STOPS, 1.0e-9))
    keep = time < falls[-1] - 1e-9
    with pytest.raises(linearity.DecodeError):
        finelin.clear_times(time[keep], values[keep], falls, VDD)


def test_sweep_caps_its_time_step_on_purpose():
    print("sweep: tran with an explicit maximum step")
    words = next(line for line in finelin.sweep_control(1e-6).splitlines() if line.startswith("tran ")).split()
    assert len(words) == 5
    assert float(words[1]) == pytest.approx(50e-12)
    assert float(words[4]) == pytest.approx(finelin.MAX_STEP)
