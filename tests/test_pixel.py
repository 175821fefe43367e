"""Tests of the whole-pixel bench's figures."""

import pytest

from measure import pixel


def volts_of(frame, vdd=1.8):
    volts = {}
    for bus, (first, end) in pixel.BUSES.items():
        for index in range(first, end):
            volts[f"{bus}{index}"] = vdd * ((frame[bus] >> (index - first)) & 1)
    for name in pixel.SINGLE:
        volts[name] = vdd * frame[name]
    return volts


def test_frame_bits_round_trip():
    frame = {"A": 0x2A5C, "B": 0x1003, "QCAP": 0b0000000111, "PH": 1, "HIT": 1}
    assert pixel.frame_bits(volts_of(frame), 1.8) == frame


def test_frame_bits_bit_order():
    volts = volts_of({"A": 0, "B": 0, "QCAP": 0, "PH": 0, "HIT": 0})
    volts["QCAP1"] = 1.8
    volts["A13"] = 1.8
    bits = pixel.frame_bits(volts, 1.8)
    assert bits["QCAP"] == 1
    assert bits["A"] == 1 << 13


def test_unresolved_level_fails():
    volts = volts_of({"A": 0, "B": 0, "QCAP": 0, "PH": 0, "HIT": 1})
    volts["B4"] = 0.9
    with pytest.raises(ValueError):
        pixel.frame_bits(volts, 1.8)


def test_missing_node_fails():
    volts = volts_of({"A": 0, "B": 0, "QCAP": 0, "PH": 0, "HIT": 1})
    del volts["PH"]
    with pytest.raises(KeyError):
        pixel.frame_bits(volts, 1.8)


def test_known_stop_time():
    # A stop 50 ps into code 812 with 0.6 ns latency decodes at its bin centre.
    latency = 0.6e-9
    photon = 811 * 200e-12 + 150e-12 - latency
    assert pixel.latency([(812, photon)]) == pytest.approx(latency - 50e-12, abs=1e-15)
    assert pixel.stop_error_lsb(812, photon, latency) == pytest.approx(0.25, abs=1e-9)


def test_calibration_averages_both_frames():
    latency = pixel.latency([(100, 19.0e-9), (101, 19.1e-9)])
    assert latency == pytest.approx(0.95e-9, abs=1e-15)


def test_error_sign_and_scale():
    # Two LSB early and two LSB late give the same magnitude, not half or double.
    assert pixel.stop_error_lsb(1000, 199.9e-9 - 0.4e-9, 0.0) == pytest.approx(2.0)
    assert pixel.stop_error_lsb(1000, 199.9e-9 + 0.4e-9, 0.0) == pytest.approx(2.0)


def test_no_hit_code_fails():
    with pytest.raises(ValueError):
        pixel.raw_time(0)


def test_no_calibration_fails():
    with pytest.raises(ValueError):
        pixel.latency([])


def test_power():
    assert pixel.power_mw(400e-6, 1.8) == pytest.approx(0.72)
    with pytest.raises(ValueError):
        pixel.power_mw(-400e-6, 1.8)


def load_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "pixel.py"
    specification = importlib.util.spec_from_file_location("pixel_bench", path)
    bench = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(bench)
    return bench


def pulse_delay(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return float(line.split("PULSE(")[1].split()[2])


def test_frames_keep_the_photons_and_the_frame_off_time():
    print("schedule: photon times, CLKC phase at each frame start, frame-off time")
    bench = load_bench()
    frames = bench.schedule()
    assert [frame["photon"] - frame["start"] for frame in frames] == pytest.approx([12.13e-9, 12.23e-9, 162.25e-9])
    for frame in frames:
        periods = (frame["start"] - frames[0]["start"]) / (2 * bench.PERIOD)
        assert periods == pytest.approx(round(periods))
    for earlier, later in zip(frames, frames[1:]):
        assert later["en_rise"] - earlier["en_fall"] > 8e-9 - 1e-15
        # Read the captured outputs before the next frame clears HIT
        assert earlier["read"] < later["start"]


def test_run_caps_its_time_step_on_purpose():
    print("control: tran with an explicit maximum step")
    bench = load_bench()
    words = next(line for line in bench.control(bench.schedule(), 1.8).splitlines() if line.startswith("tran ")).split()
    assert len(words) == 5
    assert float(words[4]) == pytest.approx(bench.MAX_STEP)


@pytest.mark.parametrize("text, picoseconds", [("", 0), ("-150", -150), ("150", 150), (" 20 ", 20)])
def test_clkc_skew_moves_clkc_alone(monkeypatch, text, picoseconds):
    print("skew: CLKC_SKEW_PS =", repr(text))
    bench = load_bench()
    monkeypatch.setenv("CLKC_SKEW_PS", text)
    skew = bench.clkc_skew()
    assert skew == pytest.approx(picoseconds * 1e-12, abs=1e-18)
    netlist = bench.body(15, bench.schedule(), skew)
    assert pulse_delay(netlist, "VCLKF") == pytest.approx(bench.FIRST_EDGE)
    assert pulse_delay(netlist, "VCLKC") == pytest.approx(bench.FIRST_EDGE + picoseconds * 1e-12)


@pytest.mark.parametrize("text", ["late", "150ps", "900", "-600", "nan"])
def test_bad_clkc_skew_fails(monkeypatch, text):
    print("skew: refuses", text)
    bench = load_bench()
    monkeypatch.setenv("CLKC_SKEW_PS", text)
    with pytest.raises(ValueError):
        bench.clkc_skew()


def test_hit_energy_is_the_excess_over_the_armed_power():
    print("hit energy: 12 ns window, each part against its armed power")
    energy = pixel.hit_energy({"front": 50e-6, "tdc": 300e-6, "logic": 400e-6},
                              {"front": 1e-8, "tdc": 60e-6, "logic": 500e-6}, 12e-9)
    assert energy["front"] == pytest.approx((50e-6 - 1e-8) * 12e-9)
    assert energy["tdc"] == pytest.approx(2.88e-12)
    # The banks freeze after the capture, so the logic draws less than while armed
    assert energy["logic"] == pytest.approx(-1.2e-12)


@pytest.mark.parametrize("hit, armed, duration", [
    ({"front": 1e-6}, {"front": 1e-6, "tdc": 1e-6}, 12e-9),
    ({"front": 1e-6}, {"front": 1e-6}, 0.0),
])
def test_hit_energy_refuses_unequal_parts_or_an_empty_window(hit, armed, duration):
    print("hit energy: refuses", hit, armed, duration)
    with pytest.raises((KeyError, ValueError)):
        pixel.hit_energy(hit, armed, duration)


SUPPLY_LINES = """supply armed front -5.5e-09 1.4e-07
supply armed tdc -6.0e-05 1.4e-07
supply armed logic -3.0e-04 1.4e-07
supply off front -1.0e-08 8e-09
supply off tdc -2.5e-04 8e-09
supply off logic -3.5e-04 8e-09
supply hit front -2.0e-05 1.2e-08
supply hit tdc -1.5e-04 1.2e-08
supply hit logic -2.8e-04 1.2e-08
"""


def test_supply_lines_give_the_power_of_each_part():
    print("supplies: armed, frame-off and hit windows of three parts")
    bench = load_bench()
    power = bench.supplies(SUPPLY_LINES, 1.8)
    assert power["armed"]["tdc"] == pytest.approx(108e-6)
    assert power["off"]["logic"] == pytest.approx(630e-6)
    assert power["hit"]["front"] == pytest.approx(36e-6)


@pytest.mark.parametrize("text", [
    SUPPLY_LINES.replace("supply off tdc -2.5e-04 8e-09\n", ""),
    SUPPLY_LINES.replace("-3.0e-04", "nan?"),
    SUPPLY_LINES + "supply armed memory -1e-05 1.4e-07\n",
    SUPPLY_LINES.replace("supply hit logic -2.8e-04 1.2e-08", "supply hit logic -2.8e-04"),
])
def test_missing_or_garbled_supply_lines_fail(text):
    print("supplies: missing or garbled line")
    bench = load_bench()
    with pytest.raises(bench.ngspice.SimulationError):
        bench.supplies(text, 1.8)


def test_power_windows_sit_in_the_states_they_name():
    print("windows: frame-off before the first frame, armed power before the photon, hit after it")
    bench = load_bench()
    frames = bench.schedule()
    off_start, off_end = (bench.edge(index) for index in bench.OFF_WINDOW_EDGES)
    # Frame-off after the reset synchronizer has released the logic, and before EN rises
    assert off_start > bench.RESET_RELEASE + 2 * bench.PERIOD
    assert off_end < frames[0]["en_rise"]
    last = frames[-1]
    assert last["start"] + bench.POWER_WINDOW[1] < last["photon"]
    assert bench.HIT_WINDOW[0] == pytest.approx(bench.POWER_WINDOW[1])
    # The hit window ends on the CLKF edge that registers the fall of EN, three CLKC periods long
    assert last["start"] + bench.HIT_WINDOW[1] == pytest.approx(last["en_fall"] - bench.LAUNCH + bench.PERIOD)
    assert (bench.HIT_WINDOW[1] - bench.HIT_WINDOW[0]) / (2 * bench.PERIOD) == pytest.approx(3)
