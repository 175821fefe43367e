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
# Edge 0 of the first frame, with two flush edges of the running sampler clock ahead of it
ORIGIN = 5e-9
STOPS = 121
STOP_STEP = 20e-12
# A STOP that reaches tap 1 less than this before the samplers are clocked may be caught only
# by the next edge
CAPTURE_GUARD = 0.2e-9
# The first coarse boundary falls this far into the sweep, so that it holds a whole coarse step
BOUNDARY_INTO_SWEEP = 0.3e-9
# The trim search sends one CLKF pulse through the gate at this time, after the line has run,
# to find when the samplers are clocked
CLOCK_PROBE = 8e-9
# EN_q, ARM and the STOP's fall follow CLKF edges by a flip-flop's clock to Q and a gate or two
LAUNCH = 0.4e-9
ARM_AFTER_ENABLE = 0.1e-9
STOP_AFTER_ARM = 0.15e-9
# The first STOP of the sweep comes no earlier than this after edge 0, once ARM is high
EARLIEST_STOP = 0.7e-9
# ARM falls this many periods after the last read edge, EN_q falls END_PERIODS later, and the
# next frame starts OFF_PERIODS after that
CAPTURE_PERIODS = 1
END_PERIODS = 1
OFF_PERIODS = 1
# Read each sample where the pixel's capture register takes it, at the next CLKF edge through the
# CLKF buffer and a clock gate, taken here as the sampler clock less 0.3 ns for the spine. The
# extracted samplers settle up to about 1.5 ns after their clock at ss_cold, where the gated
# clock reaches them 0.9 ns after the CLKF edge, so a read 1.9 ns after the edge came too early.
READ_BEFORE_CLOCK = 0.3e-9
EDGE_TIME = 50e-12
# Cap the step at the output grid. A 100 ps cap moved a coarse-boundary stop to the next code,
# and through the gate a 200 ps cap moved two codes of twelve.
TIME_STEP = 50e-12
MAX_STEP = 50e-12
# Source impedances: CLKF from the clock generator, EN_q and ARM from flip-flop outputs
CLOCK_RESISTANCE = 100
LOGIC_RESISTANCE = 1000
# The buffered CLKF also clocks the ten other clock pins of pixel_logic, with 12 fF of wire
CLOCK_LOAD = 30e-15

Schedule = namedtuple("Schedule", "offset clock starts stops edges falls ends end")


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ngspice.SimulationError(f"not set: {', '.join(missing)}")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    return header, netlist, folder, vdd


def schedule(latency, clock, relative=None):
    """Start, STOP time, last read edge, STOP fall and EN_q fall of every frame.

    latency runs from the STOP to tap 1 through stop_delay, and clock from a CLKF source edge
    to the sampler clock at the spine. The STOP moves 20 ps later in each frame, from where
    the first coarse boundary falls BOUNDARY_INTO_SWEEP into the sweep. The last read edge is
    the first whose sampler clock comes at least CAPTURE_GUARD after the STOP reaches tap 1,
    so the edge before it is read too. ARM falls after the edge that follows it, where the
    pixel captures, and the STOP with it. EN_q falls END_PERIODS later and rises OFF_PERIODS
    after that, at edge 0 of the next frame. Other STOP times after edge 0 can be given in
    relative.
    """
    if not clock > 0:
        raise ValueError(f"CLKF to sampler clock delay {clock} s is not positive")
    if not latency > 0:
        raise ValueError(f"STOP to tap 1 latency {latency} s is not positive")
    if relative is None:
        offset = (clock - BOUNDARY_INTO_SWEEP - latency) % PERIOD
        if offset < EARLIEST_STOP:
            offset += PERIOD
        relative = offset + STOP_STEP * np.arange(STOPS)
    relative = np.asarray(relative, dtype=float)
    if relative.ndim != 1 or relative.size < 1 or np.min(relative) < EARLIEST_STOP:
        raise ValueError(f"every STOP must come at least {EARLIEST_STOP * 1e9:.1f} ns after edge 0")
    edges = np.ceil((relative + latency + CAPTURE_GUARD - clock) / PERIOD - 1e-9).astype(int)
    if np.any(edges < 1):
        raise ValueError("a STOP reaches tap 1 before the first counted edge")
    lengths = (edges + CAPTURE_PERIODS + END_PERIODS + OFF_PERIODS) * PERIOD
    starts = ORIGIN + np.concatenate([[0.0], np.cumsum(lengths[:-1])])
    captures = starts + (edges + CAPTURE_PERIODS) * PERIOD
    falls = captures + LAUNCH + STOP_AFTER_ARM
    ends = captures + END_PERIODS * PERIOD + LAUNCH
    return Schedule(relative[0], clock, starts, starts + relative, edges, falls, ends, starts[-1] + lengths[-1])


def pwl(name, node, transitions, low="0", high="{vdd}"):
    """PWL source from a low start through (time, rising) transitions of EDGE_TIME."""
    points = [f"0 {low}"]
    for time, rising in transitions:
        before, after = (low, high) if rising else (high, low)
        points.append(f"{time:.6e} {before} {time + EDGE_TIME:.6e} {after}")
    return f"{name} {node} 0 PWL(" + " ".join(points) + ")"


def stop_source(plan):
    """PWL STOP: high at each frame's stop time, low again once ARM has fallen after the capture."""
    transitions = []
    for rise, fall in zip(plan.stops, plan.falls):
        transitions += [(rise, True), (fall, False)]
    return pwl("VSTOP", "stop_src", transitions)


def enable_transitions(plan):
    """EN_q rises after edge 0 of every frame and falls at its end."""
    transitions = []
    for start, end in zip(plan.starts, plan.ends):
        transitions += [(start + LAUNCH, True), (end, False)]
    return transitions


def arm_transitions(plan):
    """ARM rises after EN_q and falls after the capture edge."""
    transitions = []
    for start, fall in zip(plan.starts, plan.falls):
        transitions += [(start + LAUNCH + ARM_AFTER_ENABLE, True), (fall - STOP_AFTER_ARM, False)]
    return transitions


def gate_sources(plan):
    """CLKF, EN_q and ARM, and the pixel's sampler clock gate between them and the fine TDC.

    CLKF runs throughout with edges on ORIGIN. SCLK is the gate's output, so it runs while
    EN_q is low, stops while the frame is armed and waiting, and runs from the STOP until ARM
    falls after the capture.
    """
    first = ORIGIN % PERIOD or PERIOD
    high = PERIOD / 2 - EDGE_TIME
    clock = f"VCLKF clkf_src 0 PULSE(0 {{vdd}} {first:.4e} {EDGE_TIME:.4e} {EDGE_TIME:.4e} {high:.4e} {PERIOD:.4e})"
    return gate_path(clock, pwl("VENQ", "enq_src", enable_transitions(plan)), pwl("VARM", "arm_src", arm_transitions(plan)))


def probe_sources():
    """The gate path with one CLKF pulse at CLOCK_PROBE and EN_q low, for the trim search."""
    clock = pwl("VCLKF", "clkf_src", [(CLOCK_PROBE, True), (CLOCK_PROBE + PERIOD / 2 - EDGE_TIME, False)])
    return gate_path(clock, "VENQ enq_src 0 0", "VARM arm_src 0 0")


def gate_path(clock, enable, arm):
    return "\n".join([
        "* CLKF from the clock generator",
        clock,
        f"RCLKF clkf_src clkf {CLOCK_RESISTANCE}",
        "",
        "* EN_q and ARM from pixel_logic's flip-flops",
        enable,
        f"RENQ enq_src enq {LOGIC_RESISTANCE}",
        arm,
        f"RARM arm_src arm {LOGIC_RESISTANCE}",
        "",
        "* Sampler clock gate of pixel_logic",
        "XCLKF_BUFFER clkf 0 0 vdd vdd clkf_buffered sky130_fd_sc_hd__clkbuf_2",
        f"CCLKF_LOAD clkf_buffered 0 {CLOCK_LOAD * 1e15:.0f}f",
        "XENABLE stop arm enq 0 0 vdd vdd sampler_enable sky130_fd_sc_hd__a21bo_1",
        "CENABLE_WIRE sampler_enable 0 2f",
        "XGATE clkf_buffered sampler_enable 0 0 vdd vdd sclk sky130_fd_sc_hd__dlclkp_2",
        "CSCLK_WIRE sclk 0 5f",
    ])


def sweep_control(length):
    """Keep only the sampler outputs and the end taps, on a 50 ps grid."""
    outputs = " ".join(f"v(q{k})" for k in range(1, 11))
    return f"""save {outputs} v(xdut.tap0) v(xdut.tap11)
tran {TIME_STEP:.4e} {length:.6e} 0 {MAX_STEP:.4e}
linearize {outputs} v(xdut.tap0) v(xdut.tap11)
wrdata sweep.txt {outputs} v(xdut.tap0) v(xdut.tap11)
"""


def sweep(header, netlist, folder, code, plan):
    body = trim.fine_tdc_body(code, stop_source(plan), gate_sources(plan), delayed=True, sclk_resistor=False)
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

        # Read each sample at the next edge's capture, up to the last edge that can catch the STOP
        read = start + PERIOD + plan.clock - READ_BEFORE_CLOCK
        levels = np.array([sample(time, values[:, :10], read + edge * PERIOD)
                           for edge in range(plan.edges[frame] + 1)])
        samples = linearity.bits(levels, vdd)
        if samples[0].any():
            raise linearity.DecodeError(f"frame {frame}: samplers hold ones at the frame start")
        codes.append(linearity.decode(samples))
    return np.array(codes)


def main():
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)

    # Trim search
    (code, line, latency), output = trim.search_run(header, netlist, folder / "search", stop_length="11n",
                                                    delayed=True, sclk_source=probe_sources())
    clock = trim.spine_rise(output) - CLOCK_PROBE
    ngspice.log(f"finelin: code {code}, line {line * 1e9:.4f} ns, latency {latency * 1e12:.1f} ps, "
                f"sampler clock {clock * 1e12:.1f} ps")

    # Sweep and decode
    plan = schedule(latency, clock)
    time, values = sweep(header, netlist, folder, code, plan)
    codes = decode_frames(time, values, vdd, plan)
    clears = clear_times(time, values, plan, vdd)
    relative = plan.stops - plan.starts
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
        ("stop_latency_ns", latency * 1e9),
        ("sampler_clock_ns", clock * 1e9),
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
