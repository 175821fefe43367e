#!/usr/bin/env python3
"""Crossing corners: the shortest bench of each block at each crossing."""

import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import records  # noqa: E402

CONFIG = "benches/crossings.toml"
BENCHES = ["aqc", "holdoff", "trim"]
EXTRA = {"trim": [("stage_mid_ps", "ps")]}
FOLDER = ROOT / "build" / "crossings"
RECORD = FOLDER / "figures.csv"


def corners():
    """Names of the crossing corners, the only corners that the crossing file adds."""
    with open(ROOT / CONFIG, "rb") as stream:
        names = [corner["name"] for corner in tomllib.load(stream).get("corner", [])]
    if not names:
        raise records.RecordError(f"{CONFIG} defines no corner")
    return names


def simulate(bench, corner):
    """Run one bench at one corner and return its judged rows, or one failed row."""
    out = FOLDER / f"{bench}.{corner}"
    print(f"crossings: {bench} at {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                           "--out", str(out.relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (FOLDER / f"{bench}.{corner}.log").write_text(text)
    try:
        # A missed row exits non-zero too, and is kept as a figure
        found = records.rows(text, bench, corner)
        if done.returncode != 0 and all(records.met(row) for row in found):
            raise records.RecordError(f"signoff sim exited with {done.returncode}")
        printed = records.figures(text, bench, corner)
        for name, unit in EXTRA.get(bench, []):
            if name not in printed:
                raise records.RecordError(f"{bench} printed no {name}")
            found.append({"bench": bench, "corner": corner, "row": name, "status": "recorded",
                          "value": printed[name][1], "unit": unit, "limit": ""})
        return found
    except records.RecordError as error:
        print(f"crossings: {bench} at {corner} failed: {error}", flush=True)
        return [{"bench": bench, "corner": corner, "row": "", "status": f"failed: {error}",
                 "value": "", "unit": "", "limit": ""}]


def main(argv):
    if argv == ["table"]:
        print(records.table(records.read(RECORD)))
        return 0
    if argv:
        print("usage: crossings.py [table]", file=sys.stderr)
        return 2

    # Run every bench at every crossing, then keep and print the figures
    FOLDER.mkdir(parents=True, exist_ok=True)
    found = [row for corner in corners() for bench in BENCHES for row in simulate(bench, corner)]
    records.write(RECORD, found)
    print(records.table(found))

    # Fail on a run that gave no figure and on a missed row
    failed = sum(1 for row in found if row["status"].startswith("failed"))
    missed = sum(1 for row in found if row["status"].startswith("missed"))
    print(f"crossings: {len(found)} rows, {missed} missed, {failed} runs failed; figures in {RECORD.relative_to(ROOT)}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (records.RecordError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
