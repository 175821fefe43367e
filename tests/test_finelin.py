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
    plan = finelin.schedule(latency)
    time = np.arange(0, plan.end + 1e-9, 50e-12)
    values = np.full((time.size, 12), VDD)
    values[:, :10] = 0
    ends = list(plan.starts[1:]) + [plan.end]
    for frame, (start, stop, last) in enumerate(zip(plan.starts, plan.stops, plan.edges)):
        crossings = stop + latency + stage * np.arange(10)
        # SCLK stops after the last edge that can catch the STOP, and the samplers hold to the frame end
        for edge in range(1, last + 1):
            instant = start + edge * finelin.PERIOD
            end = instant + finelin.PERIOD if edge < last else ends[frame]
            held = (time >= instant) & (time < end)
            values[held, :10] = np.where(crossings < instant, VDD, 0)
        if frame == stale_frame:
            values[(time >= start) & (time < start + finelin.PERIOD), 0] = VDD
        if frame == busy_frame:
            values[(time > start - 0.5e-9) & (time < start), 11] = 0
    return plan, time, values


def test_ideal_line_decodes_to_the_lsb_slope():
    print("finelin: ideal line, 200 ps stages")
    plan, time, values = ideal_table()
    codes = finelin.decode_frames(time, values, VDD, plan)
    relative = plan.offset + finelin.STOP_STEP * np.arange(finelin.STOPS)
    edges = linearity.transitions(relative, codes)
    assert np.all(np.diff(codes) >= 0)
    assert linearity.slope_error_pct(linearity.slope(linearity.coarse_step(edges))) < 1.0
    assert abs(linearity.worst(linearity.dnl(linearity.widths(relative, codes)))) < 0.11


def test_short_stages_show_in_the_coarse_step_fit():
    print("finelin: stages 10 % short")
    plan, time, values = ideal_table(stage=180e-12)
    codes = finelin.decode_frames(time, values, VDD, plan)
    relative = plan.offset + finelin.STOP_STEP * np.arange(finelin.STOPS)
    edges = linearity.transitions(relative, codes)
    coarse = linearity.slope_error_pct(linearity.slope(linearity.coarse_step(edges)))
    assert coarse > 4


def test_stale_samples_at_the_frame_start_fail():
    print("finelin: stale ones")
    plan, time, values = ideal_table(stale_frame=7)
    with pytest.raises(linearity.DecodeError):
        finelin.decode_frames(time, values, VDD, plan)


def test_a_line_still_busy_at_the_frame_start_fails():
    print("finelin: line not cleared")
    plan, time, values = ideal_table(busy_frame=3)
    with pytest.raises(linearity.DecodeError):
        finelin.decode_frames(time, values, VDD, plan)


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
    plan = finelin.schedule(latency)
    rises = np.array(pwl_rises(finelin.sclk_source(plan)))
    # Frame 0: the STOP reaches tap 1 at 1.9 ns, so edges 0, 2 and 4 ns, and the frame ends at 8 ns
    assert rises[:3] == pytest.approx(finelin.ORIGIN + np.array([0, 2e-9, 4e-9]))
    assert rises[3] == pytest.approx(finelin.ORIGIN + 8e-9)
    # The last frame: tap 1 at 4.3 ns, so the edge at 6 ns is kept
    assert rises[-4:] == pytest.approx(plan.starts[-1] + np.array([0, 2e-9, 4e-9, 6e-9]))
    assert rises.size == sum(plan.edges + 1)


@pytest.mark.parametrize("frame, edge", [(0, 2), (89, 2), (91, 3), (120, 3)])
def test_capture_edge_is_the_first_a_guard_after_the_arrival(frame, edge):
    print("capture edge of frame", frame)
    # Tap 1 is reached at 1.9 ns + 20 ps a frame; 0.3 ns later than that, edge 2 ends at 4 ns
    assert finelin.schedule(0.5e-9).edges[frame] == edge


def test_a_stop_beyond_the_read_edges_fails():
    print("capture edge: latency too long for four edges")
    with pytest.raises(ValueError):
        finelin.schedule(4e-9)


def test_sclk_edges_fall_on_the_clock_grid():
    print("sclk: every edge a whole number of periods from the origin")
    periods = (np.array(finelin.clock_edges(finelin.schedule(0.6e-9))) - finelin.ORIGIN) / finelin.PERIOD
    assert np.allclose(periods, np.round(periods))


@pytest.mark.parametrize("latency", [0.3e-9, 0.6e-9, 0.9e-9])
def test_each_frame_ends_two_periods_after_its_capture_edge(latency):
    print("frames: 8 ns after a capture at edge 2, 10 ns after edge 3, latency", latency)
    plan = finelin.schedule(latency)
    lengths = np.diff(list(plan.starts) + [plan.end])
    assert lengths == pytest.approx((plan.edges + 2) * finelin.PERIOD)
    assert set(np.round(lengths * 1e9).astype(int)) <= {6, 8, 10}
    # The STOP sits at the same place against the clock as with frames of equal length
    relative = plan.stops - plan.starts
    assert np.diff(relative) == pytest.approx(np.full(finelin.STOPS - 1, finelin.STOP_STEP))


@pytest.mark.parametrize("latency", [0.3e-9, 0.6e-9, 0.9e-9])
def test_stop_stays_high_past_its_capture_and_falls_in_time_to_clear(latency):
    print("stop: fall after the capture edge and before the next frame, latency", latency)
    plan = finelin.schedule(latency)
    capture = plan.starts + plan.edges * finelin.PERIOD
    # The STOP is high when it reaches tap 1, and its fall leaves the line only after the capture edge
    assert np.all(plan.falls > plan.stops + latency)
    assert np.all(plan.falls >= capture + 0.2e-9)
    # At least 3.6 ns before the next frame: the line clears within 3.6 ns of the STOP fall
    nexts = np.array(list(plan.starts[1:]) + [plan.end])
    assert np.min(nexts - plan.falls) >= 3.6e-9 - 1e-15


def table_with_clears(clears, latency=0.5e-9):
    """Ideal table whose tap 11 falls with each STOP and rises a given time after the STOP falls."""
    plan, time, values = ideal_table(latency=latency)
    for frame, fall in enumerate(plan.falls):
        low = (time >= fall - 0.5e-9) & (time < fall + finelin.EDGE_TIME / 2 + clears[frame])
        values[low, 11] = 0
    return time, values, plan


def test_clear_times_match_the_end_tap():
    print("clear: 2.9 ns and 1.45 ns after the STOP fall")
    clears = np.where(np.arange(finelin.STOPS) % 2, 2.9e-9, 1.45e-9)
    time, values, plan = table_with_clears(clears)
    measured = finelin.clear_times(time, values, plan, VDD)
    assert measured == pytest.approx(clears, abs=51e-12)


@pytest.mark.parametrize("slow", [0, 120])
def test_clear_time_worst_is_found_in_any_frame(slow):
    print("clear: one slow frame at", slow)
    clears = np.full(finelin.STOPS, 1.0e-9)
    clears[slow] = 3.0e-9
    time, values, plan = table_with_clears(clears)
    measured = finelin.clear_times(time, values, plan, VDD)
    assert int(np.argmax(measured)) == slow
    assert measured.max() == pytest.approx(3.0e-9, abs=51e-12)


def test_a_line_busy_into_the_next_frame_fails_the_clear_time():
    print("clear: tap 11 low past the next frame start")
    clears = np.full(finelin.STOPS, 1.0e-9)
    clears[40] = 4e-9
    time, values, plan = table_with_clears(clears)
    with pytest.raises(linearity.DecodeError):
        finelin.clear_times(time, values, plan, VDD)


def test_a_table_that_ends_early_fails_the_clear_time():
    print("clear: data ends before the last frame has cleared")
    time, values, plan = table_with_clears(np.full(finelin.STOPS, 1.0e-9))
    keep = time < plan.falls[-1] - 1e-9
    with pytest.raises(linearity.DecodeError):
        finelin.clear_times(time[keep], values[keep], plan, VDD)


def test_sweep_caps_its_time_step_on_purpose():
    print("sweep: tran with an explicit maximum step")
    words = next(line for line in finelin.sweep_control(1e-6).splitlines() if line.startswith("tran ")).split()
    assert len(words) == 5
    assert float(words[1]) == pytest.approx(50e-12)
    assert float(words[4]) == pytest.approx(finelin.MAX_STEP)
