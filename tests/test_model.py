"""Figures of the model bench and the timed model in Icarus."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model  # noqa: E402

specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

TAPS = 0.4e-9 + 0.2e-9 * np.arange(10)
IDEAL = {"FRONT_END_NS": 0.4e-9, "DET_WIDTH_NS": 2e-9, "LATCH_NS": 0.2e-9, "CLEAR_NS": 0.1e-9,
         "STOP_DELAY_NS": 0.0, "STOP_FALL_NS": 0.0, "SCLK_NS": 0.0, "ENABLE_NS": 0.0,
         "CLK_TO_Q_NS": 0.3e-9}


def readings(leads, offset, taps=TAPS):
    """Samplers of an ideal line: high when the tap arrives before the edge plus the offset."""
    return (taps[np.newaxis, :] < np.asarray(leads)[:, np.newaxis] + offset).astype(int)


def test_aperture_brackets_the_offset():
    leads = [taps - trial for taps, trial in zip(np.resize(TAPS, 12), np.linspace(0, 0.66e-9, 12))]
    low, high = model.aperture(leads, readings(leads, 0.25e-9), TAPS)
    print(f"aperture bracket {low * 1e12:.1f} to {high * 1e12:.1f} ps")
    assert low < 0.25e-9 < high
    assert high - low < 0.061e-9


def test_aperture_follows_the_offset():
    leads = [taps - trial for taps, trial in zip(np.resize(TAPS, 12), np.linspace(0, 0.66e-9, 12))]
    early = np.mean(model.aperture(leads, readings(leads, 0.1e-9), TAPS))
    late = np.mean(model.aperture(leads, readings(leads, 0.5e-9), TAPS))
    assert early == pytest.approx(0.1e-9, abs=30e-12)
    assert late == pytest.approx(0.5e-9, abs=30e-12)


def test_aperture_disagreeing_samplers_fail():
    leads = [taps - trial for taps, trial in zip(np.resize(TAPS, 12), np.linspace(0, 0.66e-9, 12))]
    samples = readings(leads, 0.25e-9)
    samples[2, 2] = 1 - samples[2, 2]
    samples[8, 8] = 1 - samples[8, 8]
    with pytest.raises(model.ModelError):
        model.aperture(leads, samples, TAPS)


def test_aperture_samplers_a_few_picoseconds_apart():
    leads = np.array([taps - trial for taps, trial in zip(np.resize(TAPS, 12), np.linspace(0, 0.66e-9, 12))])
    samples = readings(leads, 0.25e-9)
    low, high = model.aperture(leads, samples, TAPS)

    # Move the frame that sets the upper bound so that the bounds cross by 5 ps
    margins = TAPS[np.newaxis, :] - leads[:, np.newaxis]
    frame = np.argwhere((samples == 0) & (margins == high))[0][0]
    leads[frame] += high - low + 5e-12
    crossed = model.aperture(leads, samples, TAPS)
    print(f"crossed bounds {crossed[0] * 1e12:.1f} and {crossed[1] * 1e12:.1f} ps")
    assert crossed[0] - crossed[1] == pytest.approx(5e-12, abs=1e-13)
    with pytest.raises(model.ModelError):
        model.aperture(leads, samples, TAPS, tolerance=1e-12)


def test_aperture_garbled_input_fails():
    with pytest.raises(model.ModelError):
        model.aperture([1e-9, 2e-9], np.zeros((3, 10), dtype=int), TAPS)
    with pytest.raises(model.ModelError):
        model.aperture([1e-9], np.full((1, 10), 2), TAPS)
    with pytest.raises(model.ModelError):
        model.aperture([1e-9, 2e-9], np.ones((2, 10), dtype=int), TAPS)


def test_crossing_of_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    rising = np.clip((time - 2e-9) / 1e-9, 0, 1) * 1.8
    assert model.crossing(time, rising, 0.9, 0) == pytest.approx(2.5e-9, abs=1e-15)
    falling = 1.8 - rising
    assert model.crossing(time, falling, 0.9, 0, rising=False) == pytest.approx(2.5e-9, abs=1e-15)
    with pytest.raises(model.ModelError):
        model.crossing(time, rising, 0.9, 0, rising=False)
    with pytest.raises(model.ModelError):
        model.crossing(time, rising, 0.9, 5e-9)


def test_delays_include_text():
    text = model.delays_include(IDEAL, TAPS, np.full(10, 0.1e-9))
    assert "localparam real FRONT_END_NS  = 0.4000;" in text
    assert "    10: return 2.2000;" in text
    assert "    3: return 0.1000;" in text


def test_delays_include_refuses_bad_delays():
    missing = dict(IDEAL)
    del missing["SCLK_NS"]
    with pytest.raises(model.ModelError):
        model.delays_include(missing, TAPS, np.zeros(10))
    with pytest.raises(model.ModelError):
        model.delays_include(dict(IDEAL, LATCH_NS=-1e-12), TAPS, np.zeros(10))
    with pytest.raises(model.ModelError):
        model.delays_include(IDEAL, TAPS[::-1], np.zeros(10))
    with pytest.raises(model.ModelError):
        model.delays_include(IDEAL, TAPS, np.full(10, 0.5e-9))


def test_frames_parse():
    output = "frame 0 TOF 10 ERR 0 HIT 1\nframe 1 TOF 64 ERR 1 HIT 1\ndone 2\n"
    assert model.frames(output, 2) == [(10, 0, 1), (64, 1, 1)]


def test_frames_garbled_or_short_fail():
    with pytest.raises(model.ModelError):
        model.frames("frame 0 TOF x ERR 0 HIT 1\ndone 1\n", 1)
    with pytest.raises(model.ModelError):
        model.frames("frame 0 TOF 10 ERR 0 HIT 1\n", 1)
    with pytest.raises(model.ModelError):
        model.frames("frame 0 TOF 10 ERR 0 HIT 1\ndone 2\n", 2)


def test_code_error_both_orders():
    assert model.code_error([10, 20, 30], [10, 22, 29]) == 2
    assert model.code_error([10, 22, 29], [10, 20, 30]) == 2
    assert model.code_error([5], [5]) == 0
    with pytest.raises(model.ModelError):
        model.code_error([1, 2], [1])
    with pytest.raises(model.ModelError):
        model.code_error([], [])


def test_boundary_stops_straddle_an_edge():
    delays = dict(IDEAL, SCLK_NS=0.3e-9, STOP_DELAY_NS=1.5e-9)
    arrival = bench.seen(delays, TAPS, np.full(10, 0.25e-9))
    assert arrival == pytest.approx(0.4e-9 + 0.2e-9 + 1.5e-9 + 0.4e-9 - 0.25e-9)
    stops = bench.stop_times(delays, arrival)
    assert len(stops) == bench.UNIFORM_STOPS + len(bench.BOUNDARY_OFFSETS)
    arrivals = np.array(stops[-4:]) + arrival
    edges = [bench.first_edge(stop, delays, arrival) for stop in stops[-4:]]
    print(f"boundary arrivals {arrivals * 1e9} ns, first edges {edges}")
    assert edges[0] == edges[1] and edges[2] == edges[3] == edges[0] + 1
    assert np.all(np.abs((arrivals - 0.3e-9) % 2e-9 - 1e-9) > 0.95e-9)


def test_model_codes_on_ideal_and_shifted_delays(tmp_path):
    plan = [{"photon": 1.234e-9, "expected": 2}, {"photon": 0.05e-9, "expected": 1}, {"photon": 12.13e-9, "expected": 7}]
    ideal = bench.model_run(tmp_path / "ideal", model.delays_include(IDEAL, 0.2e-9 * np.arange(1, 11),
                                                                      np.zeros(10)), plan)
    print(f"ideal model codes {ideal}")
    assert ideal == [10, 4, 64]

    # A front end 200 ps slower moves every stop one code later
    slower = bench.model_run(tmp_path / "slower", model.delays_include(dict(IDEAL, FRONT_END_NS=0.6e-9),
                                                                        0.2e-9 * np.arange(1, 11),
                                                                        np.zeros(10)), plan)
    print(f"model codes with a slower front end {slower}")
    assert slower == [11, 5, 65]


def sweep():
    return 1.013e-9 + (20e-9 - 2e-12) * np.arange(1000)


def test_range_figures_of_an_ideal_pixel():
    stops = sweep()
    latency = 0.6e-9
    codes = np.ceil((stops + latency) / 200e-12).astype(int)
    error, dnl, inl = model.range_figures(stops, codes, latency)
    print(f"ideal range: error {error:.3f} LSB, DNL {dnl:.3f}, INL {inl:.3f}")
    assert 0.45 < error <= 0.5
    assert dnl < 0.02 and inl < 0.02


def test_range_figures_of_a_wide_code():
    stops = sweep()
    latency = 0.6e-9
    ideal = np.ceil((stops + latency) / 200e-12).astype(int)

    # Move the transition into every fifth fine code 40 ps later
    shifted = np.ceil((stops + latency - 40e-12) / 200e-12).astype(int)
    codes = np.where(shifted % 10 == 4, shifted, ideal)
    error, dnl, inl = model.range_figures(stops, codes, latency)
    print(f"wide code: error {error:.3f} LSB, DNL {dnl:.3f}, INL {inl:.3f}")
    assert dnl == pytest.approx(0.2, abs=0.03)
    assert inl == pytest.approx(0.2, abs=0.03)


def test_range_figures_see_one_wrong_coarse_count():
    stops = sweep()
    latency = 0.6e-9
    codes = np.ceil((stops + latency) / 200e-12).astype(int)
    codes[700] += 10
    error, _, _ = model.range_figures(stops, codes, latency)
    assert error > 9.4


def test_range_figures_refuse_uneven_stops():
    stops = sweep()
    codes = np.ceil((stops + 0.6e-9) / 200e-12).astype(int)
    stops[3] += 1e-12
    with pytest.raises(model.ModelError):
        model.range_figures(stops, codes, 0.6e-9)
    with pytest.raises(model.ModelError):
        model.range_figures(stops[:10], codes[:10], 0.6e-9)


def test_transistor_code_and_no_hit():
    samples = np.zeros((4, 10), dtype=int)
    samples[2, :3] = 1
    assert bench.transistor_code(samples) == 17
    assert bench.transistor_code(np.zeros((4, 10), dtype=int)) == bench.NO_HIT

    # Tap 1 high only at edge 0 is not a hit
    samples = np.zeros((4, 10), dtype=int)
    samples[0, 0] = 1
    assert bench.transistor_code(samples) == bench.NO_HIT


def test_crossings_of_a_deck():
    output = "t_det = 1e-9\ncrossing det 4.05E-09\ncrossing stop 4.2E-09\n"
    times = bench.crossings(output, ["det", "stop"], 10e-9)
    assert times == {"det": 4.05e-9, "stop": 4.2e-9}
    with pytest.raises(bench.ngspice.SimulationError):
        bench.crossings(output, ["det", "stop", "line"], 10e-9)
    with pytest.raises(bench.ngspice.SimulationError):
        bench.crossings("crossing det x\n", ["det"], 10e-9)
    with pytest.raises(bench.ngspice.SimulationError):
        bench.crossings(output, ["det", "stop"], 4.1e-9)


def test_aperture_plan_places_each_trial():
    taps = 0.7e-9 + 0.2e-9 * np.arange(10)
    estimates = {"STOP_DELAY_NS": 2.0e-9, "SCLK_NS": 0.58e-9}
    edges, leads, detections = bench.aperture_plan(taps, estimates, 0.23e-9)
    assert len(edges) == len(bench.APERTURE_TRIALS) + 1
    assert leads[1] == pytest.approx(taps[-1] + bench.FULL_LEAD)
    assert leads[0] == pytest.approx(taps[0] - bench.APERTURE_TRIALS[0])

    # Each line rise comes once the last line has cleared, and DET after ARM has been low
    rises = np.array([bench.edge(index) for index in edges]) - leads
    for before, after, rise, detection in zip(edges[:-1], edges[1:], rises[1:], detections[1:]):
        assert rise >= bench.edge(before) + bench.STOP_FALL_AFTER_EDGE + bench.LINE_CLEAR
        assert detection >= bench.edge(before) + bench.STOP_FALL_AFTER_EDGE + bench.ARM_LOW + bench.ARM_LEAD
