"""Figures of the whole-pixel bench: captured bits, calibration and stop error."""

LSB = 200e-12
BUSES = {"A": (0, 14), "B": (0, 14), "QCAP": (1, 11)}
SINGLE = ("PH", "HIT")


def logic_level(volts, vdd, name):
    """0 or 1 from a node voltage; a level between 20% and 80% of the supply is an error."""
    if vdd <= 0:
        raise ValueError(f"supply {vdd} V is not positive")
    if volts < 0.2 * vdd:
        return 0
    if volts > 0.8 * vdd:
        return 1
    raise ValueError(f"{name} sits at {volts:.3f} V, neither low nor high")


def frame_bits(volts, vdd):
    """Captured outputs of one frame, from {node name: volts}, as the decoder's integers.

    Bus bit 0 of QCAP is Q[1]; A and B are 14-bit banks with bit i at node Ai or Bi.
    """
    frame = {}
    for bus, (first, end) in BUSES.items():
        value = 0
        for index in range(first, end):
            name = f"{bus}{index}"
            if name not in volts:
                raise KeyError(f"no value for {name}")
            value |= logic_level(volts[name], vdd, name) << (index - first)
        frame[bus] = value
    for name in SINGLE:
        if name not in volts:
            raise KeyError(f"no value for {name}")
        frame[name] = logic_level(volts[name], vdd, name)
    return frame


def raw_time(code):
    """Time of a code before the latency is taken off: (C - 0.5) LSB."""
    if code <= 0:
        raise ValueError(f"code {code} is not a hit code")
    return (code - 0.5) * LSB


def latency(calibrations):
    """Pixel latency L, the mean of raw time less photon time over the calibration frames."""
    if len(calibrations) < 1:
        raise ValueError("no calibration frame")
    return sum(raw_time(code) - photon for code, photon in calibrations) / len(calibrations)


def stop_error_lsb(code, photon, pixel_latency):
    """Magnitude of the decoded time's error, in LSB."""
    return abs(raw_time(code) - pixel_latency - photon) / LSB


def power_mw(mean_current, vdd):
    """Supply power in mW from the mean current drawn from the supply (A, positive)."""
    if mean_current <= 0:
        raise ValueError(f"mean supply current {mean_current} A is not a drawn current")
    return mean_current * vdd * 1e3


def hit_energy(hit_power, armed_power, duration):
    """Energy of each part over the hit window beyond its armed power, in joules.

    Both are {part: watts}, and each part of one must be in the other.
    """
    if duration <= 0:
        raise ValueError(f"hit window of {duration} s is not positive")
    if set(hit_power) != set(armed_power):
        raise KeyError(f"parts differ: {sorted(hit_power)} and {sorted(armed_power)}")
    return {part: (hit_power[part] - armed_power[part]) * duration for part in hit_power}
