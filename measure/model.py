"""Figures of the model bench: sampler thresholds, model delays and code agreement."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches/model_tb.sv", ROOT / "model/pixel_model.sv", ROOT / "rtl/pixel_logic.sv",
           ROOT / "rtl/tof_decode.sv"]
TAPS = 10
FRAME = re.compile(r"^frame (\d+) TOF (\d+) ERR (\d+) HIT (\d+)$")


class ModelError(ValueError):
    """Measured data that cannot give a model delay or a code."""


def aperture(leads, samples, taps, tolerance=20e-12):
    """Bounds on the samplers' aperture offset from frames of known STOP lead.

    leads[j] is the time from the STOP to the sampler clock edge of frame j, samples[j][k]
    is sampler k + 1 at that edge, and taps[k] the time from the STOP to tap k + 1. A
    sampler reads its tap high when the tap arrives before the clock edge plus the offset,
    so every high reading puts the offset above taps[k] - leads[j] and every low reading
    below it. Returns the highest lower and the lowest upper bound over all samplers.
    The samplers' own offsets differ by a few picoseconds, so the bounds may cross by up
    to the tolerance.
    """
    leads = np.asarray(leads, dtype=float)
    samples = np.asarray(samples)
    taps = np.asarray(taps, dtype=float)
    if leads.ndim != 1 or samples.shape != (leads.size, TAPS) or taps.shape != (TAPS,):
        raise ModelError(f"expected {TAPS} samples for each of {leads.size} leads and {TAPS} taps, "
                         f"got {samples.shape} and {taps.shape}")
    if not np.all((samples == 0) | (samples == 1)):
        raise ModelError("samples must be 0 or 1")
    margins = taps[np.newaxis, :] - leads[:, np.newaxis]
    if not samples.any() or samples.all():
        raise ModelError("the sweep reads every sampler the same way")
    low = margins[samples == 1].max()
    high = margins[samples == 0].min()
    if low > high + tolerance:
        raise ModelError(f"the samplers disagree: one reads high {low * 1e12:.1f} ps past its tap "
                         f"while another reads low {high * 1e12:.1f} ps past its tap")
    return low, high


def crossing(time, values, level, after, rising=True):
    """First time after a given instant at which values cross level, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), time.size):
        if above[index] != above[index - 1] and above[index] == rising:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise ModelError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after:.4e} s")


def delays_include(delays, taps, apertures):
    """Text of the model's delay include, delays in seconds."""
    names = ["FRONT_END_NS", "DET_WIDTH_NS", "LATCH_NS", "CLEAR_NS", "STOP_DELAY_NS",
             "STOP_FALL_NS", "SCLK_NS", "ENABLE_NS", "CLK_TO_Q_NS"]
    missing = [name for name in names if name not in delays]
    if missing:
        raise ModelError(f"no delay for {', '.join(missing)}")
    if len(taps) != TAPS or len(apertures) != TAPS:
        raise ModelError(f"expected {TAPS} tap delays and {TAPS} aperture offsets")
    for name in names:
        if not np.isfinite(delays[name]) or delays[name] < 0:
            raise ModelError(f"{name} is {delays[name]}")
    for tap in range(TAPS):
        if taps[tap] - apertures[tap] <= 0 or (tap and taps[tap] <= taps[tap - 1]):
            raise ModelError(f"tap {tap + 1} at {taps[tap]:.4e} s with aperture {apertures[tap]:.4e} s")
    lines = ["// Pixel model delays, written by benches/model.py from its block simulations", ""]
    lines += [f"localparam real {name:<13} = {delays[name] * 1e9:.4f};" for name in names]
    for function, values in (("tap_ns", taps), ("aperture_ns", apertures)):
        lines += ["", f"function automatic real {function}(input int k);", "  case (k)"]
        lines += [f"    {tap + 1}: return {value * 1e9:.4f};" for tap, value in enumerate(values)]
        lines += ["    default: return 0.0;", "  endcase", "endfunction"]
    return "\n".join(lines) + "\n"


def frames(output, count):
    """TOF, ERR and HIT of each model frame, in order; every frame must be there."""
    found = {}
    done = None
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("done "):
            done = line[5:]
            continue
        if line.startswith("frame "):
            match = FRAME.match(line)
            if not match:
                raise ModelError(f"unparsed model line: {line!r}")
            found[int(match.group(1))] = tuple(int(match.group(n)) for n in (2, 3, 4))
    if done != str(count) or sorted(found) != list(range(count)):
        raise ModelError(f"the model gave {len(found)} of {count} frames (done {done})")
    return [found[index] for index in range(count)]


def code_error(transistor, model):
    """Largest difference between two lists of codes."""
    transistor, model = list(transistor), list(model)
    if not transistor or len(transistor) != len(model):
        raise ModelError(f"{len(transistor)} transistor codes against {len(model)} model codes")
    return max(abs(int(a) - int(b)) for a, b in zip(transistor, model))


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ModelError("PDK_ROOT is not set")
    folder = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise ModelError(f"kit model {path} is missing")
    return models


def simulate(folder, delays_file, frames_file, timeout=3600):
    """Compile the model with a delay include, run it on a frame list and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", f'-DPIXEL_MODEL_DELAYS="{delays_file}"',
               "-I", str(ROOT / "model"), "-s", "model_tb", "-o", str(binary), *map(str, SOURCES),
               *map(str, kit_models())]
    print("model: compiling model_tb", file=sys.stderr, flush=True)
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"model_tb did not compile:\n{compiled.stdout}{compiled.stderr}")
    print(f"model: running model_tb on {frames_file}", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(binary), f"+frames={frames_file}"], capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"model_tb ran past {timeout} s") from error
    output = result.stdout + result.stderr
    (folder / "model_tb.log").write_text(output)
    if result.returncode != 0:
        raise ModelError(f"model_tb exited with {result.returncode}:\n{output[-2000:]}")
    return output


def range_figures(stops, codes, latency, period=2e-9, lsb=200e-12):
    """Largest decoded-time error, DNL and INL of a stop sweep over the whole range.

    The stops must fall at equally spaced phases of the clock once folded into one
    period, as a sweep whose step is a whole number of periods less one phase step
    does. Every coarse step uses the same ten taps, so the folded code density gives
    the DNL, and INL is read from the folded transitions against a straight line
    through the first and last. Every frame counts in the decoded-time error.
    """
    stops = np.asarray(stops, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if stops.ndim != 1 or stops.shape != codes.shape or stops.size < 20:
        raise ModelError("stops and codes must be equal lists of twenty or more")
    errors = ((codes - 0.5) * lsb - latency - stops) / lsb

    # Fold each stop and its code into one clock period
    cycles = np.floor(stops / period)
    phases = stops - cycles * period
    folded = codes - 10 * cycles.astype(int)
    order = np.argsort(phases)
    phases, folded = phases[order], folded[order]
    steps = np.diff(phases)
    if np.max(np.abs(steps - steps.mean())) > 1e-3 * steps.mean():
        raise ModelError("the folded stops are not equally spaced over the period")

    # Code density of the folded sweep
    step = steps.mean()
    first, last = int(folded.min()), int(folded.max())
    transitions = {code: phases[0] - step / 2 + step * int(np.count_nonzero(folded < code))
                   for code in range(first + 1, last + 1)}
    ordered = sorted(transitions)
    if len(ordered) < 3:
        raise ModelError("the folded sweep covers fewer than three transitions")
    widths = np.array([transitions[code + 1] - transitions[code] for code in ordered[:-1]])
    dnl = widths / widths.mean() - 1
    line = np.array([transitions[code] for code in ordered])
    span = (line[-1] - line[0]) / (len(line) - 1)
    inl = (line - line[0]) / span - np.arange(len(line))
    return float(np.abs(errors).max()), float(np.abs(dnl).max()), float(np.abs(inl).max())
