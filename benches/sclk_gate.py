#!/usr/bin/env python3
"""Sampler clock gate record: the STOP stepped through the gate's setup window."""

import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import gate, linearity, ngspice, trim  # noqa: E402

specification = importlib.util.spec_from_file_location("finelin", ROOT / "benches" / "finelin.py")
finelin = importlib.util.module_from_spec(specification)
specification.loader.exec_module(finelin)

PERIOD = finelin.PERIOD
# The gate's decision is found on the gate alone in 5 ps steps, with the STOP from 0.3 ns
# before to 0.7 ns after CLKF edge 1, and then recorded around it in 1 ps steps. The buffered
# clock reaches the gate about 0.3 ns after the CLKF source edge at ss_cold.
SEARCH_STEP = 5e-12
SEARCH_RANGE = (-0.3e-9, 0.7e-9)
STEP = 1e-12
HALF_STEPS = 25
EDGE = 1
# The fine TDC's sampler clock buffer, two inverter gates on SCLK
SCLK_INPUT_LOAD = 5e-15
# A pulse that rises more than this after a CLKF source edge was released by no edge
LATEST_PULSE = 1.5e-9
READ_BEFORE_EDGE = 0.1e-9
# A pulse this much later or narrower than the earliest and widest of the record was released
# late by the gate, and must find tap 1 low
LATE_MARGIN = 50e-12
SEARCH_STEP_CAP = 20e-12
RECORD_STEP_CAP = 20e-12


def gate_deck_body(plan):
    return "\n".join([
        "VDD vdd 0 {vdd}",
        finelin.stop_source(plan),
        "RSTOP stop_src stop 500",
        "CSTOP_WIRE stop 0 5f",
        finelin.gate_sources(plan),
        f"CSCLK_INPUT sclk 0 {SCLK_INPUT_LOAD * 1e15:.0f}f",
    ])


def locate(header, netlist, folder, latency, clock, vdd):
    """STOP time after edge 0 at which the gate moves the first pulse from edge 1 to edge 2."""
    first, last = SEARCH_RANGE
    relative = EDGE * PERIOD + np.arange(first, last + SEARCH_STEP / 2, SEARCH_STEP)
    plan = finelin.schedule(latency, clock, relative)
    control = f"""save v(stop) v(sclk)
tran 10p {plan.end:.6e} 0 {SEARCH_STEP_CAP:.4e}
wrdata gate_search.txt v(stop) v(sclk)
"""
    text = ngspice.deck("suwtof sampler clock gate search", [header, netlist], gate_deck_body(plan), control)
    ngspice.log(f"sclk-gate: searching the gate's decision over {relative.size} STOP times")
    ngspice.run(text, folder, "gate_search", minutes=20)
    time, values = ngspice.read_table(Path(folder) / "gate_search.txt", 2, repeats=True)
    edges = []
    for start, stop in zip(plan.starts, plan.stops):
        pulse = gate.first_pulse(time, values[:, 1], vdd / 2, stop, start + (EDGE + 2) * PERIOD)
        if pulse is None:
            raise gate.GateError(f"no sampler clock pulse after the STOP at {stop - start:.4e} s")
        clock = start + PERIOD * np.arange(EDGE + 2)
        edges.append(gate.pulse_edge(pulse[0], clock, LATEST_PULSE))
    return gate.boundary(relative, edges)


def record_control(plan):
    nodes = "v(stop) v(sampler_enable) v(clkf_buffered) v(xdut.spine) v(xdut.tap1) " + \
        " ".join(f"v(q{k})" for k in range(1, 11))
    return f"""save {nodes}
tran 10p {plan.end:.6e} 0 {RECORD_STEP_CAP:.4e}
wrdata gate_record.txt {nodes}
"""


def frame_row(time, values, vdd, start, stop):
    """One step of the record: where the first pulse after the STOP lands and what it reads."""
    half = vdd / 2
    clock = start + PERIOD * np.arange(EDGE + 3)
    enables = gate.crossings(time, values[:, 1], half, True)
    enables = enables[enables > stop]
    buffered = gate.crossings(time, values[:, 2], half, True)
    buffered = buffered[buffered > clock[EDGE]]
    taps = gate.crossings(time, values[:, 4], half, False)
    taps = taps[taps > stop]
    if not enables.size or not buffered.size or not taps.size:
        raise gate.GateError(f"the step at {stop - start:.4e} s lacks the enable, the clock or tap 1")
    pulse = gate.first_pulse(time, values[:, 3], half, stop, clock[-1])
    if pulse is None:
        raise gate.GateError(f"no pulse reaches the samplers after the STOP at {stop - start:.4e} s")
    edge = gate.pulse_edge(pulse[0], clock, LATEST_PULSE)
    read = clock[edge] + PERIOD - READ_BEFORE_EDGE
    levels = [float(np.interp(read, time, values[:, 5 + k])) for k in range(10)]
    bits = "".join("1" if level > 0.8 * vdd else "0" if level < 0.2 * vdd else "x" for level in levels)
    return {
        "stop_ps": (stop - clock[EDGE]) * 1e12,
        "setup_ps": (buffered[0] - enables[0]) * 1e12,
        "edge": edge,
        "pulse_ns": (pulse[0] - clock[edge]) * 1e9,
        "width_ns": (pulse[1] - pulse[0]) * 1e9,
        "tap1_after_ns": (taps[0] - pulse[0]) * 1e9,
        "q": bits,
    }


def main():
    header, netlist, folder, vdd = finelin.environment()
    folder.mkdir(parents=True, exist_ok=True)

    # Find the trim code and the STOP to tap 1 latency
    (code, line, latency), output = trim.search_run(header, netlist, folder / "search", stop_length="11n",
                                                    delayed=True, sclk_source=finelin.probe_sources())
    clock = trim.spine_rise(output) - finelin.CLOCK_PROBE
    ngspice.log(f"sclk-gate: code {code}, line {line * 1e9:.4f} ns, latency {latency * 1e12:.1f} ps, "
                f"sampler clock {clock * 1e12:.1f} ps")

    # Find the gate's decision on the gate alone
    decision = locate(header, netlist, folder / "locate", latency, clock, vdd)
    ngspice.log(f"sclk-gate: the gate decides at {(decision - EDGE * PERIOD) * 1e12:.1f} ps from CLKF edge {EDGE}")

    # Step the STOP through it on the fine TDC
    relative = np.round(decision / STEP) * STEP + STEP * np.arange(-HALF_STEPS, HALF_STEPS + 1)
    plan = finelin.schedule(latency, clock, relative)
    body = trim.fine_tdc_body(code, finelin.stop_source(plan), finelin.gate_sources(plan),
                              delayed=True, sclk_resistor=False)
    text = ngspice.deck("suwtof sampler clock gate record", [header, netlist], body + "\n\n.options klu",
                        record_control(plan))
    ngspice.log(f"sclk-gate: recording {relative.size} steps of {STEP * 1e12:.0f} ps")
    ngspice.run(text, folder, "gate_record", minutes=40)
    time, values = ngspice.read_table(folder / "gate_record.txt", 15, repeats=True)

    # Tabulate each step and check that every late or narrow pulse finds tap 1 low
    rows = [frame_row(time, values, vdd, start, stop) for start, stop in zip(plan.starts, plan.stops)]
    print(f"trim_code = {code}")
    print(f"stop_latency_ns = {latency * 1e9:.4f}")
    misses = judge(rows)
    for line in table(rows):
        print(line)
    late = [row for row in rows if row["late"]]
    print(f"late_pulses = {len(late)}")
    if late:
        print(f"late_pulse_tap1_margin_ns = {min(row['tap1_after_ns'] for row in late):.4f}")
    print(f"late_pulse_misses = {misses}")
    if misses:
        raise linearity.DecodeError(f"{misses} late or narrow pulses read tap 1 high or a sampler between the rails")


def judge(rows):
    """Mark each late or narrow pulse, and count those that read tap 1 high or any tap between the rails."""
    if not rows:
        raise gate.GateError("the record has no steps")
    earliest = min(row["pulse_ns"] for row in rows)
    widest = max(row["width_ns"] for row in rows)
    misses = 0
    for row in rows:
        row["late"] = (row["pulse_ns"] > earliest + LATE_MARGIN * 1e9
                       or row["width_ns"] < widest - LATE_MARGIN * 1e9)
        if "x" in row["q"] or (row["late"] and row["q"][0] != "0"):
            misses += 1
    return misses


def table(rows):
    lines = ["| STOP after the CLKF edge (ps) | Enable ahead of the buffered CLKF (ps) | Pulse edge "
             "| Pulse at the samplers (ns) | Pulse width (ns) | Late or narrow | Tap 1 after the pulse (ns) "
             "| Q[1:10] |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['stop_ps']:.0f} | {row['setup_ps']:.1f} | {row['edge']} | {row['pulse_ns']:.3f} "
                     f"| {row['width_ns']:.3f} | {'yes' if row['late'] else 'no'} | {row['tap1_after_ns']:.3f} "
                     f"| {row['q']} |")
    return lines


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, gate.GateError, linearity.DecodeError, ValueError) as error:
        print(f"sclk-gate: {error}", file=sys.stderr)
        sys.exit(1)
