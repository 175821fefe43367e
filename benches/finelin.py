#!/usr/bin/env python3
"""Fine TDC linearity: trim search, then a STOP sweep decoded as the pixel does."""

import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import linearity, ngspice, trim  # noqa: E402

PERIOD = 2e-9
ORIGIN = 4e-9
STOPS = 121
STOP_STEP = 20e-12
EDGES = 4
# A STOP that reaches tap 1 less than this before a clock edge may be caught only by the next edge
CAPTURE_GUARD = 0.3e-9
# The STOP falls this long after the last clock edge that can catch it; the samplers decide
# about 0.2 ns after the clock source edge, and the fall takes the input latency to reach tap 1
FALL_AFTER_EDGE = 0.3e-9
# Each frame ends two periods after its capture edge, which leaves 3.7 ns from the STOP fall
# for the line to clear (2.7 ns at every corner once trimmed)
CLEAR_PERIODS = 2
# Read each sampler 0.1 ns before the next clock edge, where the pixel's capture register takes it.
# The extracted samplers settle up to about 1.5 ns after the clock edge at ss_cold.
READ_DELAY = 1.9e-9
EDGE_TIME = 50e-12
# Cap the step at the output grid. About two thirds of the points sit at this cap, and
# a 100 ps cap moved a coarse-boundary stop to the next code.
TIME_STEP = 50e-12
MAX_STEP = 50e-12

Schedule = namedtuple("Schedule", "offset starts stops edges falls end")


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ngspice.SimulationError(f"not set: {', '.join(missing)}")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    return header, netlist, folder, vdd


def schedule(latency):
    """Start, STOP time, capture edge and STOP fall of every frame.

    The STOP moves 20 ps later in each frame, from where the first coarse boundary falls
    about 0.3 ns into the sweep, since the samplers decide about 0.2 ns after the clock
    source edge. The capture edge is the first at least CAPTURE_GUARD after the STOP
    reaches tap 1, so the edge before it is read too for a STOP that arrives just before
    an edge. Clock edge 0 opens every frame.
    """
    offset = max(PERIOD - latency - 0.1e-9, 0.2e-9)
    relative = offset + STOP_STEP * np.arange(STOPS)
    edges = np.ceil((relative + latency + CAPTURE_GUARD) / PERIOD - 1e-9).astype(int)
    if np.any(edges < 1) or np.any(edges > EDGES - 1):
        raise ValueError("a STOP reaches tap 1 outside the read edges of its frame")
    lengths = (edges + CLEAR_PERIODS) * PERIOD
    starts = ORIGIN + np.concatenate([[0.0], np.cumsum(lengths[:-1])])
    falls = starts + edges * PERIOD + FALL_AFTER_EDGE
    return Schedule(offset, starts, starts + relative, edges, falls, starts[-1] + lengths[-1])


def stop_source(plan):
    """PWL STOP: high at each frame's stop time, low again once its capture edge has passed."""
    points = ["0 0"]
    for rise, fall in zip(plan.stops, plan.falls):
        points.append(f"{rise:.6e} 0 {rise + EDGE_TIME:.6e} {{vdd}}")
        points.append(f"{fall:.6e} {{vdd}} {fall + EDGE_TIME:.6e} 0")
    return "VSTOP stop_src 0 PWL(" + " ".join(points) + ")"


def clock_edges(plan):
    """Rising SCLK edges of every frame: the frame start, and each edge up to the last that can catch the STOP."""
    return [start + edge * PERIOD for start, last in zip(plan.starts, plan.edges) for edge in range(last + 1)]


def sclk_source(plan):
    """500 MHz SCLK, gated off after the edge that catches the STOP, as the pixel gates it after the capture.

    Edge 0 of the next frame is the first after the line reset, so it still flushes the samplers.
    The samplers hold their outputs while SCLK is low, so later read instants see the capture.
    """
    points = ["0 0"]
    for rise in clock_edges(plan):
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


def sweep(header, netlist, folder, code, plan):
    body = trim.fine_tdc_body(code, stop_source(plan), sclk_source(plan))
    control = sweep_control(plan.end)
    text = ngspice.deck("suwtof fine TDC linearity sweep", [header, netlist], body + "\n\n.options klu", control)
    ngspice.log(f"finelin: sweeping {STOPS} stops at code {code}")
    ngspice.run(text, folder, "sweep", minutes=40)
    return ngspice.read_table(Path(folder) / "sweep.txt", 12)


def sample(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise ngspice.SimulationError(f"no data at {instant:.4e} s")
    return np.array([np.interp(instant, time, values[:, column]) for column in range(values.shape[1])])


def clear_times(time, values, plan, vdd):
    """Time from each STOP fall (mid-edge) until the end tap stays idle, up to the next frame start.

    values[:, 11] is tap 11, idle high. A tap still low at the next frame start is an error.
    """
    clears = []
    ends = list(plan.starts[1:]) + [plan.end]
    for frame, (fall, end) in enumerate(zip(plan.falls, ends)):
        start = fall + EDGE_TIME / 2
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


def decode_frames(time, values, vdd, plan):
    codes = []
    for frame, start in enumerate(plan.starts):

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
    plan = schedule(latency)
    time, values = sweep(header, netlist, folder, code, plan)
    codes = decode_frames(time, values, vdd, plan)
    clears = clear_times(time, values, plan, vdd)
    relative = plan.stops - plan.starts
    ngspice.log("finelin: codes " + " ".join(str(value) for value in codes))

    # Keep the transfer curve for the datasheet plot
    rows = "".join(f"{stop * 1e12:.3f} {code}\n" for stop, code in zip(relative, codes))
    (folder / "transfer.txt").write_text("# STOP time after the frame start (ps), code\n" + rows)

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
