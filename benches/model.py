#!/usr/bin/env python3
"""Model bench: block delays into the timed model, then model against transistor codes."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import linearity, model, ngspice, trim  # noqa: E402

PERIOD = 2e-9
FIRST_EDGE = 1e-9
EDGE_TIME = 50e-12
# EN_q and ARM leave pixel_logic about this long after a CLKF rising edge
LOGIC_DELAY = 0.3e-9
TIME_STEP = 10e-12
MAX_STEP = 50e-12
TAPS = 10
NO_HIT = (1 << 18) - 1

# Aperture sweep: one sampler clock edge a frame, each frame putting one tap a trial
# offset ahead of the edge, the trials 110 ps apart. The second frame lets every tap
# arrive well ahead of the edge, so that the samplers that read low in the first frame
# show their clock to Q far from their threshold.
APERTURE_TRIALS = np.linspace(0.03e-9, 0.58e-9, 6)
APERTURE_ORDER = (0, 3, 1, 4, 2, 5)
FULL_LEAD = 0.5e-9
STOP_FALL_AFTER_EDGE = 0.4e-9
LINE_CLEAR = 2.8e-9
# The stop latch's slave clears through its weak keeper while ARM is low, so ARM stays
# low this long between frames
ARM_LOW = 1.5e-9
ARM_LEAD = 0.6e-9

# Comparison frames: photons at 16 phases of the clock, and four more around a coarse
# boundary once the delays are known. ARM falls one edge after the expected first edge,
# as it does at the capture, or two edges after it for a tap 1 arrival within
# SPARE_MARGIN of that edge's sampling instant. ARM must not fall right after the first
# edge, because at ss_cold the STOP's clear reaches tap 1 about as soon as the sampler
# clock does. The next frame starts an edge later: by then tap 1 has cleared, and the
# rest of the line clears before the next STOP can reach it.
UNIFORM_STOPS = 16
BOUNDARY_OFFSETS = (-40e-12, -12e-12, 12e-12, 40e-12)
SPARE_MARGIN = 0.3e-9
OFF_EDGES = 1
# DET rises at least this long after ARM, so that the stop latch's master has followed ARM
ARM_SETUP = 0.3e-9

INCLUDES = [ROOT / "benches/apd.sp"]


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ngspice.SimulationError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def edge(index):
    """Mid-swing time of CLKF rising edge number index."""
    return FIRST_EDGE + EDGE_TIME / 2 + index * PERIOD


def pwl(name, plus, points):
    return f"{name} {plus} 0 PWL(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def steps(changes, start="0"):
    """PWL points of a logic signal from (mid-edge time, level) changes with 50 ps edges."""
    points, level = [(0, start)], start
    for time, new in changes:
        points += [(time - EDGE_TIME / 2, level), (time + EDGE_TIME / 2, new)]
        level = new
    return points


def clock_source():
    return "\n".join([
        f"VCLKF clkf_src 0 PULSE(0 {{vdd}} {FIRST_EDGE:.4e} {EDGE_TIME:.4e} {EDGE_TIME:.4e} "
        f"{PERIOD / 2 - EDGE_TIME:.4e} {PERIOD:.4e})",
        "RCLKF clkf_src clkf 100",
    ])


def clock_gate(enable_node):
    """CLKF buffer and sampler clock gate with the kit cells of pixel_logic."""
    return "\n".join([
        "* Sampler clock gate, the kit cells of pixel_logic",
        "Xclkf_buffer clkf 0 0 vdd vdd clkf_buffered sky130_fd_sc_hd__clkbuf_2",
        f"Xsampler_gate clkf_buffered {enable_node} 0 0 vdd vdd sclk sky130_fd_sc_hd__dlclkp_2",
        "* Other CLKF loads in pixel_logic, estimate",
        "Cclkf_buffered clkf_buffered 0 30f",
    ])


def stop_path(code):
    """Stop delay, line and samplers, as the pixel wires them after the stop latch."""
    tunes = " ".join(f"tune{index}" for index in range(trim.UNITS))
    outputs = " ".join(f"q{k}" for k in range(1, TAPS + 1))
    loads = "\n".join(f"CQ{k} q{k} 0 2f\nCW{k} q{k} 0 3f" for k in range(1, TAPS + 1))
    return "\n".join([
        "Xstop_delay stop line vdd 0 stop_delay",
        "Cwire_stop_line line 0 3f",
        trim.tune_sources(code),
        f"Xtdc line sclk {tunes} {outputs} vdd 0 fine_tdc",
        "* Pixel load on Q, a flip-flop D input and its wire",
        loads,
    ])


def front_end(photons):
    """APD, AQC, hold-off and stop latch with the pixel's wire loads."""
    points = [(0, "0")]
    for time in photons:
        points += [(time - 10e-12, "0"), (time + 10e-12, "1"), (time + 60e-12, "1"), (time + 80e-12, "0")]
    return "\n".join([
        "* Hold-off control at its short end",
        "VHOLD vhold_src 0 0",
        "RHOLD vhold_src vhold 10k",
        "CHOLD vhold 0 100f",
        "",
        "* APD and photons",
        pwl("VPHOTON", "photon", points),
        "XAPD anode photon apd",
        "CANODE anode 0 20f",
        "",
        "* Front end and stop latch",
        "Xaqc anode rst det vdd 0 aqc",
        "Xholdoff det vhold rst vdd 0 holdoff",
        "Xstop det arm stop vdd 0 stop_latch",
        "Cwire_stop stop 0 5f",
        "Cwire_arm arm 0 10f",
        "Cwire_det det 0 3f",
    ])


def logic_sources(enable_changes, arm_changes):
    return "\n".join([
        "* EN_q and ARM as pixel_logic drives them",
        pwl("VENQ", "enable_q_src", steps(enable_changes)),
        "RENQ enable_q_src enable_q 1k",
        pwl("VARM", "arm_src", steps(arm_changes)),
        "RARM arm_src arm 1k",
        "Xsampler_enable stop arm enable_q 0 0 vdd vdd sampler_enable sky130_fd_sc_hd__a21bo_1",
    ])


def run_deck(title, body, control, folder, name, header, netlist, minutes=20):
    body = "VDD vdd 0 {vdd}\n\n" + body + "\n\n* KLU runs the extracted fine TDC faster than Sparse\n.options klu"
    text = ngspice.deck(title, [header, netlist, *INCLUDES], body, control)
    return ngspice.run(text, folder, name, minutes=minutes)


def crossings(output, names, end):
    """Times of the deck's 'crossing NAME TIME' lines; every name must be there, inside the run."""
    times = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "crossing":
            try:
                times[words[1]] = float(words[2])
            except ValueError as error:
                raise ngspice.SimulationError(f"garbled crossing: {line.strip()}") from error
    missing = [name for name in names if name not in times]
    if missing:
        raise ngspice.SimulationError(f"no crossing for {', '.join(missing)}")
    for name in names:
        if not 0 < times[name] < end:
            raise ngspice.SimulationError(f"crossing {name} at {times[name]:.4e} s is outside the run")
    return times


# Front end, stop latch and clock gate enable

def delay_run(header, netlist, folder, vdd):
    """One photon through the front end and the stop latch. A copy of the stop delay on a
    STOP of its own, and the sampler clock into an estimated load, give the first guesses
    that place the aperture frames."""
    start, photon = edge(1) + LOGIC_DELAY, edge(1) + 0.8e-9
    arm_fall = edge(5) + LOGIC_DELAY
    end = edge(5) + 1.2e-9
    half = vdd / 2
    body = "\n".join([
        clock_source(),
        logic_sources([(start, "{vdd}"), (arm_fall, "0")], [(start, "{vdd}"), (arm_fall, "0")]),
        clock_gate("sampler_enable"),
        "Csclk_input sclk 0 5f",
        "",
        front_end([photon]),
        "",
        "* Stop delay as the latch's load, into the line's input buffer",
        "Xstop_delay stop line vdd 0 stop_delay",
        "Cwire_stop_line line 0 3f",
        "Cline_input line 0 2f",
        "",
        "* A second stop delay on a STOP of its own",
        pwl("VPROBE", "probe_src", steps([(start, "{vdd}")])),
        "RPROBE probe_src probe 500",
        "Xprobe_delay probe probe_line vdd 0 stop_delay",
        "Cprobe_line probe_line 0 5f",
    ])
    # STOP's last fall is the clear at ARM low; the latch must not drop it sooner, but
    # that is for the transistor frames to show, not for this run to assume
    measures = [
        ("photon", "v(photon)=0.5 rise=1"),
        ("det", f"v(det)={half} rise=1"),
        ("det_fall", f"v(det)={half} fall=1"),
        ("stop", f"v(stop)={half} rise=1"),
        ("stop_fall", f"v(stop)={half} fall=last"),
        ("arm_fall", f"v(arm)={half} fall=1"),
        ("enable", f"v(sampler_enable)={half} rise=1 from={photon:.6e}"),
        ("clkf", f"v(clkf)={half} rise=1 from={edge(0) - 0.2e-9:.6e}"),
        ("buffered", f"v(clkf_buffered)={half} rise=1 from={edge(0) - 0.2e-9:.6e}"),
        ("sclk", f"v(sclk)={half} rise=1 from={edge(0) - 0.2e-9:.6e}"),
        ("probe", f"v(probe)={half} rise=1"),
        ("probe_line", f"v(probe_line)={half} rise=1"),
    ]
    control = ["save v(photon) v(det) v(stop) v(arm) v(sampler_enable) v(clkf) v(clkf_buffered) v(sclk) "
               "v(probe) v(probe_line)",
               f"tran {TIME_STEP:.4e} {end:.6e} 0 {MAX_STEP:.4e}"]
    for name, condition in measures:
        control += [f"meas tran t_{name} when {condition}", f'echo "crossing {name} $&t_{name}"']
    ngspice.log("model: timing one photon through the front end and the stop latch")
    output = run_deck("suwtof model bench, front end delays", body, "\n".join(control), folder, "delays",
                      header, netlist)
    times = crossings(output, [name for name, _ in measures], end)
    delays = {
        "FRONT_END_NS": times["det"] - times["photon"],
        "DET_WIDTH_NS": times["det_fall"] - times["det"],
        "LATCH_NS": times["stop"] - times["det"],
        "CLEAR_NS": max(times["stop_fall"] - times["arm_fall"], 0.0),
        "ENABLE_NS": (times["enable"] - times["stop"]) - (times["buffered"] - times["clkf"]),
    }
    for name in ("FRONT_END_NS", "DET_WIDTH_NS", "LATCH_NS"):
        if delays[name] <= 0:
            raise ngspice.SimulationError(f"{name} comes out at {delays[name]:.4e} s")
    # The clock gate takes its enable on the buffered clock, which the model does not delay
    delays["ENABLE_NS"] = max(delays["ENABLE_NS"], 0.0)
    estimates = {"STOP_DELAY_NS": times["probe_line"] - times["probe"], "SCLK_NS": times["sclk"] - times["clkf"]}
    return delays, estimates


# Stop delay, line and samplers

def aperture_plan(taps, estimates, latch):
    """CLKF edge, line lead and DET rise of each aperture frame.

    Trial j puts tap 1 + j the trial offset j ahead of its sampler clock edge, the second
    frame puts every tap well ahead, and each frame starts once the line has cleared from
    the last.
    """
    leads = [taps[index % TAPS] - APERTURE_TRIALS[index] for index in APERTURE_ORDER]
    leads = np.array(leads[:1] + [taps[-1] + FULL_LEAD] + leads[1:])
    ahead = estimates["STOP_DELAY_NS"] + latch - estimates["SCLK_NS"]
    edges, index, cleared, armed = [], 1, 0.0, 1e-9
    for lead in leads:
        while edge(index) - lead < cleared or edge(index) - lead - ahead < armed:
            index += 1
        edges.append(index)
        cleared = edge(index) + STOP_FALL_AFTER_EDGE + LINE_CLEAR
        armed = edge(index) + STOP_FALL_AFTER_EDGE + ARM_LOW + ARM_LEAD
        index += 1
    edges = np.array(edges)
    return edges, leads, np.array([edge(index) - lead - ahead for index, lead in zip(edges, leads)])


def aperture_run(header, netlist, folder, code, vdd, taps, estimates, latch):
    """Line leads swept against single sampler clock edges, with the stop latch, the stop
    delay and the clock gate as in the pixel. DET and ARM come from sources."""
    edges, leads, detections = aperture_plan(taps, estimates, latch)
    det_changes, arm_changes, gate_changes = [], [], []
    for index, rise in zip(edges, detections):
        det_changes += [(rise, "{vdd}"), (edge(index) + STOP_FALL_AFTER_EDGE - 0.1e-9, "0")]
        arm_changes += [(rise - ARM_LEAD, "{vdd}"), (edge(index) + STOP_FALL_AFTER_EDGE, "0")]
        gate_changes += [(edge(index) - 0.7e-9, "{vdd}"), (edge(index) + 0.5e-9, "0")]
    end = edge(edges[-1]) + 2.5e-9
    body = "\n".join([
        clock_source(),
        pwl("VDET", "det_src", steps(det_changes)),
        "RDET det_src det 1k",
        pwl("VARM", "arm_src", steps(arm_changes)),
        "RARM arm_src arm 1k",
        "Xstop det arm stop vdd 0 stop_latch",
        "Cwire_stop stop 0 5f",
        "Cwire_arm arm 0 10f",
        "Cwire_det det 0 3f",
        pwl("VGATE", "gate_src", steps(gate_changes)),
        "RGATE gate_src sampler_enable 1k",
        stop_path(code),
        clock_gate("sampler_enable"),
    ])
    vectors = " ".join(["v(stop)", "v(line)", "v(sclk)"] + [f"v(q{k})" for k in range(1, TAPS + 1)]
                       + [f"v(xtdc.tap{k})" for k in range(1, TAPS + 1)])
    control = "\n".join([f"save {vectors}", f"tran {TIME_STEP:.4e} {end:.6e} 0 {MAX_STEP:.4e}",
                         f"wrdata aperture.txt {vectors}"])
    ngspice.log(f"model: sampler aperture sweep of {len(edges)} frames")
    run_deck("suwtof model bench, stop delay, line and samplers", body, control, folder, "aperture",
             header, netlist)
    time, values = ngspice.read_table(Path(folder) / "aperture.txt", 3 + 2 * TAPS)
    stop, line, clock, outputs, tap_nodes = values[:, 0], values[:, 1], values[:, 2], values[:, 3:13], values[:, 13:]
    half = vdd / 2

    # Each frame's stop delay, clock edge, line lead and samples
    rises, falls, clocks, measured, samples, tap_delays = [], [], [], [], [], []
    for index in edges:
        start = model.crossing(time, stop, half, edge(index) - 5e-9)
        rise = model.crossing(time, line, half, start)
        fall_start = model.crossing(time, stop, half, start, rising=False)
        falls.append(model.crossing(time, line, half, fall_start, rising=False) - fall_start)
        rises.append(rise - start)
        instant = model.crossing(time, clock, half, edge(index) - 0.5e-9)
        if instant > edge(index) + 1e-9:
            raise ngspice.SimulationError(f"no sampler clock edge near CLKF edge {index}")
        clocks.append(instant)
        measured.append(instant - rise)
        samples.append(linearity.bits([np.interp(instant + 1.9e-9, time, outputs[:, k]) for k in range(TAPS)], vdd))

        # The STOP falls soon after the edge, so only frames with a long lead time every tap
        try:
            tap_delays.append([model.crossing(time, tap_nodes[:, k], half, rise, rising=False) - rise
                               for k in range(TAPS)])
        except model.ModelError:
            continue
    if not tap_delays:
        raise ngspice.SimulationError("no aperture frame timed every tap")
    tap_delays = np.median(np.array(tap_delays), axis=0)
    low, high = model.aperture(measured, samples, tap_delays)
    offset = (low + high) / 2

    # Clock to Q of samplers that go from low to a clear high
    clock_to_q = []
    for frame in range(1, len(edges)):
        for k in range(TAPS):
            clear = tap_delays[k] - measured[frame] < offset - 0.2e-9
            if samples[frame - 1][k] == 0 and samples[frame][k] == 1 and clear:
                clock_to_q.append(model.crossing(time, outputs[:, k], half, clocks[frame]) - clocks[frame])
    if not clock_to_q:
        raise ngspice.SimulationError("no sampler switched to a clear high in the aperture sweep")
    figures = {
        "STOP_DELAY_NS": float(np.median(rises)),
        "STOP_FALL_NS": max(float(np.median(falls)), 0.0),
        "SCLK_NS": float(np.median([instant - edge(index) for instant, index in zip(clocks, edges)])),
        "CLK_TO_Q_NS": max(clock_to_q),
    }
    return figures, tap_delays, offset, high - low


# Model against transistors

def seen(delays, taps, apertures, tap=0):
    """Time from the photon to the instant that a sampler takes as its tap's arrival."""
    return delays["FRONT_END_NS"] + delays["LATCH_NS"] + delays["STOP_DELAY_NS"] + taps[tap] - apertures[tap]


def first_edge(photon, delays, arrival):
    """The first counted edge whose sample the model expects to hold tap 1 high."""
    return max(1, int(np.ceil((photon + arrival - delays["SCLK_NS"]) / PERIOD)))


def stop_times(delays, arrival):
    """Photon times after t = 0: tap 1 arrivals spread evenly over the clock period that
    follows edge 1, and four around the coarse boundary at edge 2.

    A photon must raise DET after ARM has risen, so one that would come sooner is moved
    a period later.
    """
    earliest = LOGIC_DELAY + ARM_SETUP - delays["FRONT_END_NS"]
    first = 2 * PERIOD - PERIOD + delays["SCLK_NS"] - arrival + 0.05e-9
    photons = [first + index * PERIOD / UNIFORM_STOPS for index in range(UNIFORM_STOPS)]
    boundary = 2 * PERIOD + delays["SCLK_NS"] - arrival
    photons += [boundary + offset for offset in BOUNDARY_OFFSETS]
    return [photon + PERIOD * np.ceil(max(earliest - photon, 0) / PERIOD) for photon in photons]


def comparison_plan(photons, delays, arrival):
    """Frame start edge, expected first edge and last read edge of every frame."""
    plan, start = [], 3
    for photon in photons:
        expected = first_edge(photon, delays, arrival)
        close = expected * PERIOD + delays["SCLK_NS"] - (photon + arrival) < SPARE_MARGIN
        last = expected + 2 if close else expected + 1
        plan.append({"start": start, "photon": photon, "expected": expected, "last": last})
        start += last + OFF_EDGES
    return plan


def transistor_code(samples):
    """The code that the pixel reports: C from the first counted edge with tap 1 high, or
    tof_decode's no-hit code when no edge of the frame saw tap 1 high."""
    if not np.asarray(samples)[1:, 0].any():
        return NO_HIT
    return linearity.decode(samples)


def comparison_run(header, netlist, folder, code, vdd, delays, plan):
    enable, arm, photons = [], [], []
    for frame in plan:
        rise, fall = edge(frame["start"]) + LOGIC_DELAY, edge(frame["start"] + frame["last"]) + LOGIC_DELAY
        enable += [(rise, "{vdd}"), (fall, "0")]
        arm += [(rise, "{vdd}"), (fall, "0")]
        photons.append(edge(frame["start"]) + frame["photon"])
    end = edge(plan[-1]["start"] + plan[-1]["last"] + 1) + delays["SCLK_NS"] + 0.1e-9
    body = "\n".join([
        clock_source(),
        logic_sources(enable, arm),
        clock_gate("sampler_enable"),
        "",
        front_end(photons),
        "",
        stop_path(code),
    ])
    vectors = " ".join([f"v(q{k})" for k in range(1, TAPS + 1)])
    control = "\n".join([f"save {vectors}", f"tran {TIME_STEP:.4e} {end:.6e} 0 {MAX_STEP:.4e}",
                         f"wrdata frames.txt {vectors}"])
    ngspice.log(f"model: {len(plan)} photons through the transistors")
    run_deck("suwtof model bench, transistor frames", body, control, folder, "frames", header, netlist,
             minutes=40)
    time, values = ngspice.read_table(Path(folder) / "frames.txt", TAPS)

    # Read the samplers just before the next sampler clock edge and decode as the pixel does
    codes = []
    for number, frame in enumerate(plan):
        reads = [edge(frame["start"] + index + 1) + delays["SCLK_NS"] for index in range(frame["last"] + 1)]
        levels = [[np.interp(instant, time, values[:, k]) for k in range(TAPS)] for instant in reads]
        samples = linearity.bits(levels, vdd)
        if samples[0][0]:
            raise linearity.DecodeError(f"frame {number}: tap 1 reads high at the frame start")
        codes.append(transistor_code(samples))
    return codes


def model_run(folder, include, plan):
    """The model on the same photons, decoded through tof_decode."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    delays_file = folder / "pixel_model_delays.svh"
    delays_file.write_text(include)
    frames_file = folder / "frames.txt"
    frames_file.write_text("".join(f"{frame['photon'] * 1e9:.5f} {frame['expected'] + 2}\n" for frame in plan))
    results = model.frames(model.simulate(folder, delays_file, frames_file), len(plan))
    for number, (_, error, hit) in enumerate(results):
        if error != 0:
            raise model.ModelError(f"model frame {number}: ERR {error}")
    return [code for code, _, _ in results]


def main():
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)

    # Choose the trim code at this corner
    code, line, latency = trim.search(header, netlist, folder / "trim")
    print(f"trim_code = {code}", flush=True)
    print(f"line_delay_ns = {line * 1e9:.4f}", flush=True)

    # Time the front end, the stop latch and the clock gate enable
    delays, estimates = delay_run(header, netlist, folder / "delays", vdd)

    # Time the stop delay, each tap and the sampler clock, and find the aperture offset
    guess = latency + line / TAPS * np.arange(TAPS)
    figures, taps, offset, bracket = aperture_run(header, netlist, folder / "aperture", code, vdd, guess,
                                                  estimates, delays["LATCH_NS"])
    delays.update(figures)
    apertures = np.full(TAPS, offset)
    include = model.delays_include(delays, taps, apertures)
    for name in ("FRONT_END_NS", "DET_WIDTH_NS", "LATCH_NS", "CLEAR_NS", "STOP_DELAY_NS", "STOP_FALL_NS",
                 "SCLK_NS", "ENABLE_NS", "CLK_TO_Q_NS"):
        print(f"{name[:-3].lower()}_ns = {delays[name] * 1e9:.4f}", flush=True)
    for k in range(TAPS):
        print(f"tap{k + 1}_ns = {taps[k] * 1e9:.4f}", flush=True)
    print(f"aperture_ps = {offset * 1e12:.1f}", flush=True)
    print(f"aperture_bracket_ps = {bracket * 1e12:.1f}", flush=True)

    # Run the same photons through the transistors and the model
    arrival = seen(delays, taps, apertures)
    plan = comparison_plan(stop_times(delays, arrival), delays, arrival)
    transistor = comparison_run(header, netlist, folder / "frames", code, vdd, delays, plan)
    modelled = model_run(folder / "model", include, plan)
    for frame, ours, theirs in zip(plan, transistor, modelled):
        ngspice.log(f"model: photon {frame['photon'] * 1e9:.4f} ns: transistors {ours}, model {theirs}")
    print(f"stops = {len(plan)}", flush=True)
    print(f"code_error_lsb = {model.code_error(transistor, modelled)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, linearity.DecodeError, model.ModelError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
