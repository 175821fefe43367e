#!/usr/bin/env python3
"""Hold-off against VHOLD at the sign-off corners, a record for the datasheet."""

import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import holdoff  # noqa: E402

CONFIG = "benches/records.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
POINTS = 19
TARGETS_NS = [3.5, 5.0]
FOLDER = ROOT / "build" / "records"
RECORD = FOLDER / "holdoff_sweep.csv"


def simulate(corner):
    """Run the sweep deck at one corner and return its rows."""
    out = FOLDER / f"holdoff_sweep.{corner}"
    print(f"holdoff_sweep: running {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", CONFIG, "holdoff_sweep", "--corner", corner, "--samples", "0",
                           "--out", str(out.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise holdoff.SweepError(f"signoff sim at {corner} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    log = out / "spec" / "holdoff_sweep" / corner / "run.log"
    if not log.is_file():
        raise holdoff.SweepError(f"no run log at {log}")
    return holdoff.parse(log.read_text(), POINTS)


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        sweeps = dict(zip(CORNERS, pool.map(simulate, CORNERS)))

    # Keep every point, then the VHOLD for each wanted hold-off
    with open(RECORD, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "vhold_v", "holdoff_ns"])
        for corner, rows in sweeps.items():
            writer.writerows([corner, f"{v:.3f}", f"{t:.5g}"] for v, t in rows)
    print("| Corner | Shortest (ns) | Longest (ns) | " + " | ".join(f"VHOLD for {t:g} ns (V)" for t in TARGETS_NS) + " |")
    print("|---|---|---|" + "---|" * len(TARGETS_NS))
    for corner, rows in sweeps.items():
        settings = " | ".join(f"{holdoff.vhold_for(t, rows):.3f}" for t in TARGETS_NS)
        print(f"| {corner} | {rows[0][1]:.3g} | {rows[-1][1]:.4g} | {settings} |")
    print(f"holdoff_sweep: points in {RECORD.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (holdoff.SweepError, OSError) as error:
        print(f"holdoff_sweep: {error}", file=sys.stderr)
        sys.exit(1)
