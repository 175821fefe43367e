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
