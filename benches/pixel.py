#!/usr/bin/env python3
"""Whole pixel: trim search, two calibration frames and the 162.25 ns frame."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import decode, ngspice, pixel, trim  # noqa: E402

PERIOD = 2e-9
FIRST_EDGE = 1e-9
EDGE_TIME = 50e-12
LAUNCH = 450e-12
RESET_RELEASE = 6e-9
# Four CLKF periods of frame-off before the first frame, after the reset, give the frame-off power
FIRST_FRAME_EDGE = 9
OFF_WINDOW_EDGES = (5, 9)
FRAME_OFF = 8e-9
# Frame lengths and the frame-off time add up to whole CLKC periods, so that every frame
# starts on the same CLKC phase
FRAMES = [
    # (photon time after t = 0, frame length)
    (12.13e-9, 22e-9),
    (12.23e-9, 22e-9),
    (162.25e-9, 170e-9),
]
# Cap the step at 50 ps between clock edges. With TSTEP alone (10 ps) as the cap the
# frames took about three times as long, for the same codes.
TIME_STEP = 10e-12
MAX_STEP = 50e-12
SKEW_LIMIT = 500e-12
POWER_WINDOW = (20e-9, 160e-9)
# The hit window of the last frame runs from the end of the power window to the CLKF edge at
# which EN_q falls, three CLKC periods that hold the photon, the capture and the line's clearing
HIT_WINDOW = (160e-9, 172e-9)
SUPPLIES = ["front", "tdc", "logic"]
READ_AFTER_FALL = 8e-9
INCLUDES = [ROOT / "circuit/pixel.sp", ROOT / "build/logic/pixel_logic.sp", ROOT / "benches/apd.sp"]
OUTPUTS = [f"A{i}" for i in range(14)] + [f"B{i}" for i in range(14)] + [f"QCAP{i}" for i in range(1, 11)] + ["PH", "HIT"]
LEVEL = re.compile(r"^level (\d+) (\w+) (\S+)$")


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ngspice.SimulationError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def clkc_skew():
    """CLKC delay against CLKF from CLKC_SKEW_PS (positive is late), 0 when unset."""
    text = os.environ.get("CLKC_SKEW_PS", "").strip()
    if not text:
        return 0.0
    try:
        skew = float(text) * 1e-12
    except ValueError as error:
        raise ValueError(f"CLKC_SKEW_PS is not a number: {text}") from error
    if not abs(skew) < SKEW_LIMIT:
        raise ValueError(f"CLKC_SKEW_PS = {text} is outside +-{SKEW_LIMIT * 1e12:.0f} ps")
    return skew


def edge(index):
    """Mid-swing time of CLKF rising edge number index."""
    return FIRST_EDGE + EDGE_TIME / 2 + index * PERIOD


def schedule():
    """Frame start t = 0, EN rise and fall, photon and read-out times of each frame."""
    frames, launch_edge = [], FIRST_FRAME_EDGE
    for photon, length in FRAMES:
        # EN is launched just after a CLKF edge, and EN_q rises at the next one
        start = edge(launch_edge + 1)
        fall_edge = launch_edge + 1 + round(length / PERIOD)
        fall = edge(fall_edge)
        frames.append({
            "en_rise": edge(launch_edge) + LAUNCH,
            "start": start,
            "photon": start + photon,
            "photon_after_start": photon,
            "en_fall": fall + LAUNCH,
            "read": fall + READ_AFTER_FALL,
        })
        launch_edge = fall_edge + round(FRAME_OFF / PERIOD)
    return frames


def pwl(name, plus, minus, points):
    text = " ".join(f"{time:.6e} {level}" for time, level in points)
    return f"{name} {plus} {minus} PWL({text})"


def body(code, frames, skew=0.0):
    enable, photon = [(0, "0")], [(0, "0")]
    for frame in frames:
        enable += [(frame["en_rise"], "0"), (frame["en_rise"] + EDGE_TIME, "{vdd}"),
                   (frame["en_fall"], "{vdd}"), (frame["en_fall"] + EDGE_TIME, "0")]
        photon += [(frame["photon"] - 10e-12, "0"), (frame["photon"] + 10e-12, "1"),
                   (frame["photon"] + 60e-12, "1"), (frame["photon"] + 80e-12, "0")]
    trim_pins = " ".join(f"trim{i}" for i in range(5))
    buses = " ".join(f"a{i}" for i in range(14)) + " " + " ".join(f"b{i}" for i in range(14))
    captured = " ".join(f"qcap{i}" for i in range(1, 11))
    lines = [
        "* KLU runs this netlist of several thousand devices about 1.5 times faster than Sparse",
        ".options klu",
        "",
        "* Supplies of the front end, the fine TDC and pixel_logic",
        *[f"VDD_{part.upper()} vdd_{part} 0 {{vdd}}" for part in SUPPLIES],
        "",
        "* Clocks from the clock generator, 500 MHz and 250 MHz, CLKC edges on CLKF rising edges",
        f"* CLKC skew {skew * 1e12:+.0f} ps",
        f"VCLKF clkf_src 0 PULSE(0 {{vdd}} {FIRST_EDGE:.4e} {EDGE_TIME:.4e} {EDGE_TIME:.4e} {PERIOD / 2 - EDGE_TIME:.4e} {PERIOD:.4e})",
        "RCLKF clkf_src clkf 100",
        f"VCLKC clkc_src 0 PULSE(0 {{vdd}} {FIRST_EDGE + skew:.4e} {EDGE_TIME:.4e} {EDGE_TIME:.4e} {PERIOD - EDGE_TIME:.4e} {2 * PERIOD:.4e})",
        "RCLKC clkc_src clkc 100",
        "",
        "* Reset, frame enable and trim",
        pwl("VRST", "rst_src", "0", [(0, "0"), (RESET_RELEASE, "0"), (RESET_RELEASE + EDGE_TIME, "{vdd}")]),
        "RRST rst_src rst_n 1k",
        pwl("VEN", "en_src", "0", enable),
        "REN en_src en 1k",
    ]
    for index in range(5):
        lines += [f"VTRIM{index} trim_src{index} 0 {'{vdd}' if code >> index & 1 else '0'}",
                  f"RTRIM{index} trim_src{index} trim{index} 1k"]
    lines += [
        "",
        "* Hold-off control at its short end",
        "VHOLD vhold_src 0 0",
        "RHOLD vhold_src vhold 10k",
        "CHOLD vhold 0 100f",
        "",
        "* APD and photons",
        pwl("VPHOTON", "photon", "0", photon),
        "XAPD anode photon apd",
        "CANODE anode 0 20f",
        "",
        "* Pixel",
        f"XPIXEL anode vhold clkf clkc en rst_n {trim_pins}",
        f"+ {buses}",
        f"+ ph {captured} hit stop det",
        "+ vdd_front vdd_tdc vdd_logic 0 pixel",
        "",
        "* Read-out load on the captured outputs",
    ]
    lines += [f"CL_{name.lower()} {name.lower()} 0 2f" for name in OUTPUTS]
    return "\n".join(lines)


def control(frames, vdd):
    end = frames[-1]["read"] + 1e-9
    start = frames[-1]["start"]
    currents = " ".join(f"i(vdd_{part})" for part in SUPPLIES)
    windows = {
        "armed": (start + POWER_WINDOW[0], start + POWER_WINDOW[1]),
        "off": (edge(OFF_WINDOW_EDGES[0]), edge(OFF_WINDOW_EDGES[1])),
        "hit": (start + HIT_WINDOW[0], start + HIT_WINDOW[1]),
    }
    lines = [
        "save " + " ".join(f"v({name.lower()})" for name in OUTPUTS) + f" v(stop) v(photon) {currents}",
        f"tran {TIME_STEP:.4e} {end:.6e} 0 {MAX_STEP:.4e}",
    ]

    # Mean current of each supply in each window
    for window, (begin, finish) in windows.items():
        for part in SUPPLIES:
            label = f"{window}_{part}_current"
            lines += [f"meas tran {label} avg i(vdd_{part}) from={begin:.6e} to={finish:.6e}",
                      f'echo "supply {window} {part} $&{label} {finish - begin:.6e}"']
    for number, frame in enumerate(frames):
        lines += [
            f"meas tran photon_cross{number} when v(photon)=0.5 rise=1 from={frame['photon'] - 0.1e-9:.6e}",
            f"meas tran stop_cross{number} when v(stop)={vdd / 2} rise=1 from={frame['start']:.6e}",
            f'echo "latency {number} $&photon_cross{number} $&stop_cross{number}"',
        ]
        for name in OUTPUTS:
            label = f"f{number}_{name.lower()}"
            lines += [f"meas tran {label} find v({name.lower()}) at={frame['read']:.6e}",
                      f'echo "level {number} {name} $&{label}"']
    return "\n".join(lines)


def levels(text, count):
    """{frame: {output: volts}} from the deck's level lines; every output of every frame must be there."""
    found = {number: {} for number in range(count)}
    for line in text.splitlines():
        match = LEVEL.match(line.strip())
        if match:
            number, name, value = int(match.group(1)), match.group(2), match.group(3)
            if number not in found:
                raise ngspice.SimulationError(f"level of unknown frame: {line.strip()}")
            try:
                found[number][name] = float(value)
            except ValueError as error:
                raise ngspice.SimulationError(f"garbled level: {line.strip()}") from error
    for number, values in found.items():
        missing = [name for name in OUTPUTS if name not in values]
        if missing:
            raise ngspice.SimulationError(f"frame {number} lacks {', '.join(missing)}")
    return found


def main():
    header, netlist, folder, vdd = environment()
    skew = clkc_skew()
    print(f"clkc_skew_ps = {skew * 1e12:.0f}")

    # Choose the trim code at this corner
    code, line, line_latency = trim.search(header, netlist, folder / "trim")
    print(f"trim_code = {code}")
    print(f"line_delay_ns = {line * 1e9:.4f}")

    # Run the three frames
    frames = schedule()
    text = ngspice.deck("suwtof whole pixel, three frames", [header, netlist, *INCLUDES], body(code, frames, skew), control(frames, vdd))
    ngspice.log(f"pixel: simulating {len(frames)} frames at trim code {code}")
    output = ngspice.run(text, folder / "frames", "pixel", minutes=55)

    # Read the captured outputs and decode them in Icarus
    captured = [pixel.frame_bits(values, vdd) for values in levels(output, len(frames)).values()]
    for number, frame in enumerate(captured):
        if frame["HIT"] != 1:
            raise ngspice.SimulationError(f"frame {number} has no hit")
    decoded = decode.decode(captured, folder / "decode")
    for number, result in enumerate(decoded):
        if result["ERR"]:
            raise ngspice.SimulationError(f"frame {number} decoded with ERR")
        print(f"frame{number}_code = {result['TOF']}")

    # Report the photon to STOP latency of each frame
    for row in ngspice.tagged(output, "latency"):
        if len(row) != 3:
            raise ngspice.SimulationError(f"garbled latency row {row}")
        print(f"frame{int(row[0])}_stop_latency_ns = {(row[2] - row[1]) * 1e9:.4f}")

    # Calibrate L on the first two frames and judge the third
    calibrations = [(decoded[n]["TOF"], frames[n]["photon_after_start"]) for n in (0, 1)]
    latency = pixel.latency(calibrations)
    print(f"latency_ns = {latency * 1e9:.4f}")
    measured = frames[2]["photon_after_start"]
    error = pixel.stop_error_lsb(decoded[2]["TOF"], measured, latency)
    decoded_ns = (pixel.raw_time(decoded[2]["TOF"]) - latency) * 1e9
    print(f"decoded_ns = {decoded_ns:.4f}")
    print(f"stop_error_lsb = {error:.4f}")

    # Supply power of each part while armed, while the frame is off, and the energy of the last hit
    power = supplies(output, vdd)
    for part in SUPPLIES:
        print(f"power_{part}_mw = {power['armed'][part] * 1e3:.4f}")
    print(f"power_mw = {sum(power['armed'].values()) * 1e3:.4f}")
    print(f"power_off_mw = {sum(power['off'].values()) * 1e3:.4f}")
    hit = pixel.hit_energy(power["hit"], power["armed"], HIT_WINDOW[1] - HIT_WINDOW[0])
    for part in SUPPLIES:
        print(f"hit_energy_{part}_pj = {hit[part] * 1e12:.4f}")
    print(f"hit_energy_pj = {sum(hit.values()) * 1e12:.4f}")


def supplies(text, vdd):
    """{window: {part: watts}} from the deck's supply lines; every window needs every part."""
    found = {window: {} for window in ("armed", "off", "hit")}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "supply":
            continue
        if len(words) != 5 or words[1] not in found or words[2] not in SUPPLIES:
            raise ngspice.SimulationError(f"garbled supply line: {line.strip()}")
        try:
            current = float(words[3])
        except ValueError as error:
            raise ngspice.SimulationError(f"garbled supply line: {line.strip()}") from error
        found[words[1]][words[2]] = pixel.power_mw(-current, vdd) * 1e-3
    for window, parts in found.items():
        missing = [part for part in SUPPLIES if part not in parts]
        if missing:
            raise ngspice.SimulationError(f"no {window} supply current of {', '.join(missing)}")
    return found


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, RuntimeError, ValueError, KeyError) as error:
        print(f"pixel: {error}", file=sys.stderr)
        sys.exit(1)
