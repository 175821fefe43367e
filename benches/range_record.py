#!/usr/bin/env python3
"""Full-range record of the timed model: a uniform stop sweep over the 20 us window."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model  # noqa: E402

PERIOD = 2e-9
LSB = 200e-12
STOPS = 1000
# One phase step of 2 ps a stop, so the 1,000 stops fold onto every 2 ps of the period
STOP_STEP = 10 * PERIOD - PERIOD / STOPS
FIRST_STOP = 1.013e-9
CALIBRATION = (12.13e-9, 12.23e-9)
EXTRA_EDGES = 3


def frame_lines(photons, latency_guess):
    lines = []
    for photon in photons:
        edges = int(np.ceil((photon + latency_guess) / PERIOD)) + EXTRA_EDGES
        lines.append(f"{photon * 1e9:.5f} {edges}\n")
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--delays", type=Path, default=ROOT / "model" / "pixel_model_delays.svh",
                        help="delay include of the model (default: the ideal delays)")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "range_record")
    arguments = parser.parse_args()
    if not arguments.delays.is_file():
        print(f"range: no delay include {arguments.delays}", file=sys.stderr)
        return 1

    # Two calibration frames, then the sweep
    stops = FIRST_STOP + STOP_STEP * np.arange(STOPS)
    photons = list(CALIBRATION) + list(stops)
    frames = arguments.folder / "frames.txt"
    arguments.folder.mkdir(parents=True, exist_ok=True)
    frames.write_text(frame_lines(photons, 4e-9))
    print(f"range: {STOPS} stops from {stops[0] * 1e9:.3f} to {stops[-1] * 1e6:.4f} us, delays "
          f"{arguments.delays}", flush=True)
    try:
        output = model.simulate(arguments.folder, arguments.delays.resolve(), frames.resolve(), timeout=7200)
        results = model.frames(output, len(photons))
        for number, (code, error, hit) in enumerate(results):
            if hit != 1 or error != 0:
                raise model.ModelError(f"frame {number} at {photons[number] * 1e9:.3f} ns: HIT {hit} ERR {error}")
        codes = np.array([code for code, _, _ in results])

        # Latency from the calibration frames, then the figures of the sweep
        latency = np.mean([(codes[n] - 0.5) * LSB - CALIBRATION[n] for n in range(2)])
        error, dnl, inl = model.range_figures(stops, codes[2:], latency)
    except model.ModelError as failure:
        print(f"range: {failure}", file=sys.stderr)
        return 1
    print(f"latency_ns = {latency * 1e9:.4f}")
    print(f"stops = {STOPS}")
    print(f"last_stop_us = {stops[-1] * 1e6:.4f}")
    print(f"max_error_lsb = {error:.4f}")
    print(f"dnl_max_lsb = {dnl:.4f}")
    print(f"inl_max_lsb = {inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
