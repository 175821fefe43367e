#!/usr/bin/env python3
"""Fine TDC linearity: trim search, then a STOP sweep decoded as the pixel does."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import linearity, ngspice, trim  # noqa: E402

PERIOD = 2e-9
FRAME = 10e-9
ORIGIN = 4e-9
STOPS = 121
STOP_STEP = 20e-12
EDGES = 4
# A STOP that reaches tap 1 less than this before a clock edge may be caught only by the next edge
CAPTURE_GUARD = 0.3e-9
# The STOP falls this long after the last clock edge that can catch it; the samplers decide
# about 0.2 ns after the clock source edge, and the fall takes the input latency to reach tap 1
FALL_AFTER_EDGE = 0.3e-9
# Read each sampler 0.1 ns before the next clock edge, where the pixel's capture register takes it.
# The extracted samplers settle up to about 1.5 ns after the clock edge at ss_cold.
READ_DELAY = 1.9e-9
EDGE_TIME = 50e-12
# Cap the step at the output grid. About two thirds of the points sit at this cap, and
# a 100 ps cap moved a coarse-boundary stop to the next code.
TIME_STEP = 50e-12
MAX_STEP = 50e-12


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ngspice.SimulationError(f"not set: {', '.join(missing)}")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    return header, netlist, folder, vdd


def stop_times(latency):
    """STOP time in each frame, placed so the first coarse boundary falls early in the sweep.

    The samplers decide about 0.2 ns after the clock source edge, which puts the
    boundary near 0.3 ns into the sweep and leaves room for the ten transitions after it.
    """
    offset = max(PERIOD - latency - 0.1e-9, 0.2e-9)
    return offset, np.array([ORIGIN + frame * FRAME + offset + frame * STOP_STEP for frame in range(STOPS)])


def capture_edges(stops, latency):
    """Index in its frame of the last clock edge that can catch each STOP.

    It is the first edge at least CAPTURE_GUARD after the STOP reaches tap 1, so the edge
    before it is kept too for a STOP that arrives just before an edge.
    """
    starts = ORIGIN + FRAME * np.arange(len(stops))
    arrivals = np.asarray(stops) + latency - starts
    edges = np.ceil((arrivals + CAPTURE_GUARD) / PERIOD - 1e-9).astype(int)
    if np.any(edges < 1) or np.any(edges > EDGES - 1):
        raise ValueError("a STOP reaches tap 1 outside the read edges of its frame")
    return edges


def stop_falls(stops, latency):
    """Time at which each frame's STOP starts to fall, once the last edge that can catch it has passed."""
    starts = ORIGIN + FRAME * np.arange(len(stops))
    return starts + capture_edges(stops, latency) * PERIOD + FALL_AFTER_EDGE


def stop_source(stops, latency):
    """PWL STOP: high at each frame's stop time, low again once its capture edge has passed."""
    points = ["0 0"]
    for rise, fall in zip(stops, stop_falls(stops, latency)):
        points.append(f"{rise:.6e} 0 {rise + EDGE_TIME:.6e} {{vdd}}")
        points.append(f"{fall:.6e} {{vdd}} {fall + EDGE_TIME:.6e} 0")
    return "VSTOP stop_src 0 PWL(" + " ".join(points) + ")"


def clock_edges(stops, latency):
    """Rising SCLK edges of every frame: the frame start, and each edge up to the last that can catch the STOP."""
    last = capture_edges(stops, latency)
    return [ORIGIN + frame * FRAME + edge * PERIOD for frame in range(len(stops)) for edge in range(last[frame] + 1)]


def sclk_source(stops, latency):
    """500 MHz SCLK, gated off after the edge that catches the STOP, as the pixel gates it after the capture.

    Edge 0 of the next frame is the first after the line reset, so it still flushes the samplers.
    The samplers hold their outputs while SCLK is low, so later read instants see the capture.
    """
    if FRAME % PERIOD > 1e-15 and PERIOD - FRAME % PERIOD > 1e-15:
        raise ValueError("the frame must be a whole number of clock periods")
    points = ["0 0"]
    for rise in clock_edges(stops, latency):
        fall = rise + PERIOD / 2
        points.append(f"{rise:.6e} 0 {rise + EDGE_TIME:.6e} {{vdd}} {fall:.6e} {{vdd}} {fall + EDGE_TIME:.6e} 0")
    return "VSCLK sclk_src 0 PWL(" + " ".join(points) + ")"


def sweep_control(length):
    """Keep only the sampler outputs and the end taps, on a 50 ps grid."""
    outputs = " ".join(f"v(q{k})" for k in range(1, 11))
    return f"""save {outputs} v(xdut.tap0) v(xdut.tap11)
tran {TIME_STEP:.4e} {length:.6e} 0 {MAX_STEP:.4e}
linearize {outputs} v(xdut.tap0) v(xdut.tap11)
wrdata sweep.txt {outputs} v(xdut.tap0) v(xdut.tap11)
"""


def sweep(header, netlist, folder, code, stops, latency):
    length = ORIGIN + STOPS * FRAME
    body = trim.fine_tdc_body(code, stop_source(stops, latency), sclk_source(stops, latency))
    control = sweep_control(length)
    text = ngspice.deck("suwtof fine TDC linearity sweep", [header, netlist], body + "\n\n.options klu", control)
    ngspice.log(f"finelin: sweeping {STOPS} stops at code {code}")
    ngspice.run(text, folder, "sweep", minutes=40)
    return ngspice.read_table(Path(folder) / "sweep.txt", 12)


def sample(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise ngspice.SimulationError(f"no data at {instant:.4e} s")
    return np.array([np.interp(instant, time, values[:, column]) for column in range(values.shape[1])])


def clear_times(time, values, falls, vdd):
    """Time from each STOP fall (mid-edge) until the end tap stays idle, up to the next frame start.

    values[:, 11] is tap 11, idle high. A tap still low at the next frame start is an error.
    """
    clears = []
    for frame, fall in enumerate(falls):
        start = fall + EDGE_TIME / 2
        end = ORIGIN + (frame + 1) * FRAME
        window = (time >= start) & (time <= end)
        if np.count_nonzero(window) < 2:
            raise linearity.DecodeError(f"frame {frame}: no data between the STOP fall and the next frame")
        busy = np.nonzero(window & (values[:, 11] <= 0.8 * vdd))[0]
        if not busy.size:
            clears.append(0.0)
            continue
        settled = busy[-1] + 1
        if settled >= time.size or time[settled] > end:
            raise linearity.DecodeError(f"frame {frame}: tap 11 is still busy at the next frame start")
        clears.append(time[settled] - start)
    return np.array(clears)


def decode_frames(time, values, vdd):
    codes = []
    for frame in range(STOPS):
        start = ORIGIN + frame * FRAME

        # Check that the frame starts from a clear line
        idle = sample(time, values[:, 10:12], start - 0.1e-9)
        if np.any(idle < 0.8 * vdd):
            raise linearity.DecodeError(f"frame {frame}: the line has not cleared at the frame start")

        # Read each sampler output just before the next edge
        levels = np.array([sample(time, values[:, :10], start + edge * PERIOD + READ_DELAY) for edge in range(EDGES)])
        samples = linearity.bits(levels, vdd)
        if samples[0].any():
            raise linearity.DecodeError(f"frame {frame}: samplers hold ones at the frame start")
        codes.append(linearity.decode(samples))
    return np.array(codes)


def main():
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)

    # Trim search
    code, line, latency = trim.search(header, netlist, folder / "search")
    ngspice.log(f"finelin: code {code}, line {line * 1e9:.4f} ns, latency {latency * 1e12:.1f} ps")

    # Sweep and decode
    offset, stops = stop_times(latency)
    time, values = sweep(header, netlist, folder, code, stops, latency)
    codes = decode_frames(time, values, vdd)
    clears = clear_times(time, values, stop_falls(stops, latency), vdd)
    relative = offset + STOP_STEP * np.arange(STOPS)
    ngspice.log("finelin: codes " + " ".join(str(value) for value in codes))

    # Slope and DNL
    edges = linearity.transitions(relative, codes)
    full = linearity.slope_error_pct(linearity.slope(edges))
    coarse = linearity.slope_error_pct(linearity.slope(linearity.coarse_step(edges)))
    widths = linearity.widths(relative, codes)
    errors = linearity.dnl(widths)
    for name, value in [
        ("trim_code", code),
        ("line_delay_ns", line * 1e9),
        ("stage_delay_ps", line / 10 * 1e12),
        ("slope_full_error_pct", full),
        ("slope_coarse_error_pct", coarse),
        ("slope_error_pct", max(full, coarse)),
        ("dnl_max_lsb", abs(linearity.worst(errors))),
        ("line_clear_ns", clears.max() * 1e9),
    ]:
        print(f"{name} = {round(float(value), 6):.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, linearity.DecodeError, ValueError) as error:
        print(f"finelin: {error}", file=sys.stderr)
        sys.exit(1)
