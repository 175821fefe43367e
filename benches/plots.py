#!/usr/bin/env python3
"""Datasheet plots from bench runs at the sign-off corners."""

import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import datasheet, linearity, ngspice  # noqa: E402

CONFIG = "signoff/suwtof.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
BENCHES = ["trim", "aqc", "finelin"]
RECORDS = ROOT / "build" / "records"
DOC = ROOT / "doc"
SIZE = (6.4, 3.6)
DPI = 100


def run_folder(bench, corner):
    return RECORDS / f"{bench}.{corner}" / "spec" / bench / corner


def simulate(job):
    """Run one bench at one corner, nominal only, in its own folder."""
    bench, corner = job
    out = RECORDS / f"{bench}.{corner}"
    print(f"plots: running {bench} at {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                           "--out", str(out.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    (RECORDS / f"{bench}.{corner}.out").write_text(done.stdout + done.stderr)
    if not run_folder(bench, corner).is_dir():
        raise RuntimeError(f"{bench} at {corner} left no run folder (exit {done.returncode})")
    return done.returncode


def read(path):
    if not path.is_file():
        raise datasheet.CurveError(f"missing {path.relative_to(ROOT)}")
    return path.read_text()


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote doc/{name}", flush=True)


def draw_trim():
    """Stage delay against trim code."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        stages = datasheet.trim_stages(read(run_folder("trim", corner) / "run.log"))
        axes.plot(range(len(stages)), stages, "o-", markersize=3, color=COLOURS[corner], label=corner)
    axes.axhline(200, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("stage delay (ps)")
    axes.set_title("Stage delay against trim code, extracted fine TDC")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, "trim_codes.png")


def draw_aqc():
    """Anode, DET, RST and STOP after one photon, VHOLD at 0 V."""
    figure, panels = plt.subplots(1, len(CORNERS), figsize=(9.6, 3.4), sharey=True)
    for axes, corner in zip(panels, CORNERS):
        path = run_folder("aqc", corner) / "aqc_sequence.txt"
        read(path)
        time, values = ngspice.read_table(path, 5)
        photon_at = time[np.argmax(values[:, 0] > 0.5)]
        window = (time > photon_at - 0.5e-9) & (time < photon_at + 6e-9)
        relative = (time[window] - photon_at) * 1e9
        for column, name in [(1, "anode"), (2, "DET"), (3, "RST"), (4, "STOP")]:
            axes.plot(relative, values[window, column], label=name)
        axes.set_title(corner)
        axes.set_xlabel("time after the photon (ns)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("V")
    panels[-1].legend(fontsize=8)
    save(figure, "aqc_sequence.png")


def draw_holdoff():
    """Hold-off against VHOLD, from the hold-off sweep record."""
    path = RECORDS / "holdoff_sweep.csv"
    rows = list(csv.DictReader(read(path).splitlines()))
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = [(float(row["vhold_v"]), float(row["holdoff_ns"])) for row in rows if row["corner"] == corner]
        if not points:
            raise datasheet.CurveError(f"no hold-off points at {corner}")
        axes.semilogy(*zip(*points), "o-", markersize=3, color=COLOURS[corner], label=corner)
    for target in (3.5, 5.0):
        axes.axhline(target, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VHOLD (V)")
    axes.set_ylabel("hold-off (ns)")
    axes.set_title("Hold-off against VHOLD, schematic")
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    save(figure, "holdoff_vhold.png")


def draw_transfer():
    """Code against stop time and the DNL of each whole code."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in CORNERS:
        stops, codes = datasheet.transfer(read(run_folder("finelin", corner) / "transfer.txt"))
        upper.step(stops, codes, where="mid", color=COLOURS[corner], label=corner)
        errors = linearity.dnl(linearity.widths(stops * 1e-12, codes))
        edges = linearity.transitions(stops * 1e-12, codes)
        centres = [(edges[code] + edges[code + 1]) / 2 * 1e12 for code in errors]
        lower.plot(centres, list(errors.values()), "o-", markersize=3, color=COLOURS[corner], label=corner)
    upper.set_ylabel("code")
    upper.set_title("Fine TDC transfer and DNL, extracted")
    upper.grid(alpha=0.3)
    upper.legend()
    lower.axhline(0, color="grey", linewidth=0.8)
    lower.set_xlabel("STOP time after the frame start (ps)")
    lower.set_ylabel("DNL (LSB)")
    lower.grid(alpha=0.3)
    save(figure, "fine_transfer.png")


def main(argv):
    if argv not in ([], ["draw"]):
        print("usage: plots.py [draw]", file=sys.stderr)
        return 2

    # Run the benches unless only drawing
    if not argv:
        RECORDS.mkdir(parents=True, exist_ok=True)
        jobs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
        with ThreadPoolExecutor(max_workers=3) as pool:
            codes = list(pool.map(simulate, jobs))
        for (bench, corner), code in zip(jobs, codes):
            if code != 0:
                print(f"plots: {bench} at {corner} exited with {code}, drawn as it ran", flush=True)

    # Draw every plot
    for draw in (draw_trim, draw_aqc, draw_holdoff, draw_transfer):
        draw()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (datasheet.CurveError, linearity.DecodeError, ngspice.SimulationError, RuntimeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
