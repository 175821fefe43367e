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
# STOP to tap 1 through stop_delay, and CLKF to the sampler clock, near their values at tt
LATENCY = 2.2e-9
CLOCK = 0.65e-9


def ideal_table(stage=200e-12, latency=LATENCY, stale_frame=None, busy_frame=None):
    """Sampler outputs and idle taps of an ideal line, on a 50 ps grid.

    The samplers take the line CLOCK after every edge from 1 to the capture edge, hold to the
    next frame, and flush to zero at its edge 0.
    """
    plan = finelin.schedule(latency, CLOCK)
    time = np.arange(0, plan.end + 1e-9, 50e-12)
    values = np.full((time.size, 12), VDD)
    values[:, :10] = 0
    ends = list(plan.starts[1:]) + [plan.end]
    for frame, (start, stop, last) in enumerate(zip(plan.starts, plan.stops, plan.edges)):
        crossings = stop + latency + stage * np.arange(10)
        for edge in range(1, last + 2):
            instant = start + edge * finelin.PERIOD + CLOCK
            end = instant + finelin.PERIOD if edge <= last else ends[frame] + CLOCK
            held = (time >= instant) & (time < end)
            values[held, :10] = np.where(crossings < instant, VDD, 0)
        if frame == stale_frame:
            # A flush that failed leaves the last frame's ones until edge 1 is sampled
            values[(time >= start) & (time < start + finelin.PERIOD + CLOCK), 0] = VDD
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


def pwl_points(source):
    """(time, level) pairs of a PWL source line."""
    values = source[source.index("PWL(") + 4:source.rindex(")")].split()
    return list(zip([float(value) for value in values[0::2]], values[1::2]))


def pwl_rises(source):
    """Times at which a PWL source starts a rise from 0 to {vdd}."""
    pairs = pwl_points(source)
    return [pairs[k][0] for k in range(len(pairs) - 1) if pairs[k][1] == "0" and pairs[k + 1][1] == "{vdd}"]


def pwl_falls(source):
    """Times at which a PWL source starts a fall from {vdd} to 0."""
    pairs = pwl_points(source)
    return [pairs[k][0] for k in range(len(pairs) - 1) if pairs[k][1] == "{vdd}" and pairs[k + 1][1] == "0"]


def level_at(rises, falls, instant):
    """Logic level of a signal from its rise and fall times, low at the start."""
    events = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    level = 0
    for time, value in events:
        if time + finelin.EDGE_TIME / 2 <= instant:
            level = value
    return level


def gated_edges(plan, setup=0.3e-9):
    """CLKF edges that the gate passes: the enable !EN_q | (STOP & ARM) high a setup time ahead."""
    sources = {line.split()[0]: line for line in finelin.gate_sources(plan).splitlines() if "PWL(" in line}
    sources["VSTOP"] = finelin.stop_source(plan)
    signals = {name: (pwl_rises(line), pwl_falls(line)) for name, line in sources.items()}
    passed = []
    for index in range(int(plan.end / finelin.PERIOD)):
        edge = finelin.ORIGIN % finelin.PERIOD + index * finelin.PERIOD
        enable_q, arm, stop = (level_at(*signals[name], edge - setup) for name in ("VENQ", "VARM", "VSTOP"))
        if not enable_q or (stop and arm):
            passed.append(edge)
    return np.array(passed)


def test_sampler_clock_runs_off_frame_and_from_the_stop_to_the_capture():
    print("sclk: edge 0 of each frame, then the edges from the STOP to the capture edge")
    plan = finelin.schedule(LATENCY, CLOCK)
    passed = gated_edges(plan)
    for frame, (start, stop, last) in enumerate(zip(plan.starts, plan.stops, plan.edges)):
        inside = passed[(passed >= start - 1e-12) & (passed < start + (last + 3) * finelin.PERIOD - 1e-12)]
        first = int(np.ceil((stop - start + finelin.EDGE_TIME / 2 + 0.3e-9) / finelin.PERIOD))
        expected = start + finelin.PERIOD * np.array([0] + list(range(first, last + 2)))
        assert inside == pytest.approx(expected), f"frame {frame}"


def test_frame_zero_has_a_known_schedule():
    print("frame 0: STOP 2.15 ns after edge 0, tap 1 at 4.35 ns, read to edge 2, 10 ns long")
    plan = finelin.schedule(LATENCY, CLOCK)
    # The first coarse boundary, tap 1 reached as the samplers are clocked at 4.65 ns, is 0.3 ns into the sweep
    assert plan.offset == pytest.approx(2.15e-9)
    assert plan.edges[0] == 2
    assert plan.starts[1] - plan.starts[0] == pytest.approx(10e-9)
    # ARM and the STOP fall after edge 3, EN_q after edge 4, and edge 5 opens frame 1
    assert plan.falls[0] - plan.starts[0] == pytest.approx(6e-9 + finelin.LAUNCH + finelin.STOP_AFTER_ARM)
    assert plan.ends[0] - plan.starts[0] == pytest.approx(8e-9 + finelin.LAUNCH)


@pytest.mark.parametrize("frame, edge", [(0, 2), (5, 2), (6, 3), (105, 3), (106, 4), (120, 4)])
def test_last_read_edge_is_the_first_clocked_a_guard_after_the_arrival(frame, edge):
    print("last read edge of frame", frame)
    # Tap 1 is reached at 4.35 ns + 20 ps a frame, and the samplers are clocked 0.65 ns after each edge
    assert finelin.schedule(LATENCY, CLOCK).edges[frame] == edge


def test_a_later_sampler_clock_moves_the_sweep_and_not_the_read_edges():
    print("schedule: sampler clock 0.65 ns and 0.91 ns")
    early, late = finelin.schedule(LATENCY, CLOCK), finelin.schedule(LATENCY, 0.91e-9)
    assert late.offset - early.offset == pytest.approx(0.26e-9)
    assert np.array_equal(early.edges, late.edges)


@pytest.mark.parametrize("latency, clock", [(0.0, CLOCK), (-1e-9, CLOCK), (float("nan"), CLOCK),
                                            (LATENCY, 0.0), (LATENCY, -0.5e-9)])
def test_a_latency_or_clock_that_is_not_positive_fails(latency, clock):
    print("schedule: refuses latency", latency, "and clock", clock)
    with pytest.raises(ValueError):
        finelin.schedule(latency, clock)


def test_stops_before_arm_fail():
    print("schedule: a STOP 0.5 ns after edge 0, before ARM is high")
    with pytest.raises(ValueError):
        finelin.schedule(LATENCY, CLOCK, [0.5e-9, 1.0e-9])


def test_clkf_edges_fall_on_the_frame_grid():
    print("clkf: edge 0 of every frame on a CLKF edge")
    plan = finelin.schedule(1.9e-9, CLOCK)
    clock = next(line for line in finelin.gate_sources(plan).splitlines() if line.startswith("VCLKF"))
    words = clock[clock.index("PULSE(") + 6:clock.rindex(")")].split()
    first, period = float(words[2]), float(words[-1])
    assert period == pytest.approx(finelin.PERIOD)
    periods = (plan.starts - first) / period
    assert np.allclose(periods, np.round(periods))


def test_gate_sources_go_through_a_source_impedance():
    print("gate sources: CLKF, EN_q and ARM each drive through a resistor")
    text = finelin.gate_sources(finelin.schedule(LATENCY, CLOCK))
    for source, node in [("clkf_src", "clkf"), ("enq_src", "enq"), ("arm_src", "arm")]:
        assert any(line.split()[1:3] == [source, node] and line.startswith("R") for line in text.splitlines())
    assert "sky130_fd_sc_hd__dlclkp_2" in text and "sky130_fd_sc_hd__a21bo_1" in text


@pytest.mark.parametrize("latency", [1.5e-9, 2.2e-9, 3.1e-9])
def test_each_frame_ends_three_periods_after_its_last_read_edge(latency):
    print("frames: capture one edge after the last read edge, end one later, next frame one after that", latency)
    plan = finelin.schedule(latency, CLOCK)
    lengths = np.diff(list(plan.starts) + [plan.end])
    assert lengths == pytest.approx((plan.edges + 3) * finelin.PERIOD)
    # The STOP sits at the same place against the clock as with frames of equal length
    relative = plan.stops - plan.starts
    assert np.diff(relative) == pytest.approx(np.full(finelin.STOPS - 1, finelin.STOP_STEP))
    assert relative[0] >= finelin.EARLIEST_STOP


@pytest.mark.parametrize("latency", [1.5e-9, 2.2e-9, 3.1e-9])
def test_stop_stays_high_past_its_capture_and_falls_in_time_to_clear(latency):
    print("stop: fall after the capture edge and before the next frame, latency", latency)
    plan = finelin.schedule(latency, CLOCK)
    capture = plan.starts + (plan.edges + 1) * finelin.PERIOD
    # The STOP is high when it reaches tap 1, and its fall leaves the line only after the capture edge
    assert np.all(plan.falls > plan.stops + latency)
    assert np.all(plan.falls >= capture + 0.2e-9)
    # At least 3.4 ns before the next frame: the line clears within 3.4 ns of the STOP fall
    nexts = np.array(list(plan.starts[1:]) + [plan.end])
    assert np.min(nexts - plan.falls) >= 3.4e-9 - 1e-15


def table_with_clears(clears, latency=LATENCY):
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


def test_probe_clock_sends_one_pulse_through_the_gate():
    print("probe: one CLKF pulse at 8 ns with EN_q low")
    text = finelin.probe_sources()
    clock = next(line for line in text.splitlines() if line.startswith("VCLKF"))
    assert pwl_rises(clock) == pytest.approx([finelin.CLOCK_PROBE])
    assert len(pwl_falls(clock)) == 1
    assert "VENQ enq_src 0 0" in text
    assert "sky130_fd_sc_hd__dlclkp_2" in text


def test_samples_are_read_at_the_next_edge_capture():
    print("read: samplers that settle 1.5 ns after their clock are read settled")
    plan, time, values = ideal_table()
    slow = values.copy()
    for start, last in zip(plan.starts, plan.edges):
        for edge in range(1, last + 1):
            instant = start + edge * finelin.PERIOD + CLOCK
            slow[(time >= instant) & (time < instant + 1.5e-9), :10] = VDD / 2
    assert np.array_equal(finelin.decode_frames(time, slow, VDD, plan), finelin.decode_frames(time, values, VDD, plan))
    assert plan.clock == pytest.approx(CLOCK)
