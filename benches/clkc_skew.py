#!/usr/bin/env python3
"""Whole pixel at ff_hot with CLKC early and late."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice, records  # noqa: E402

CORNER = "ff_hot"
SKEWS_PS = [-150, 150]
FOLDER = ROOT / "build" / "clkc_skew"
RECORD = FOLDER / "figures.csv"


def simulate(skew):
    """Run the pixel bench with CLKC skewed, and return its stop row and decoded code."""
    label = f"{CORNER}, CLKC {skew:+d} ps"
    out = FOLDER / f"pixel.{skew:+d}ps"
    print(f"clkc-skew: pixel at {label}", flush=True)
    done = subprocess.run(["signoff", "sim", "signoff/suwtof.toml", "pixel", "--corner", CORNER,
                           "--out", str(out.relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, CLKC_SKEW_PS=str(skew)))
    text = done.stdout + done.stderr
    (FOLDER / f"pixel.{skew:+d}ps.log").write_text(text)
    try:
        # A missed row exits non-zero too, and the power row is judged at this corner as well
        judged = records.rows(text, "pixel", CORNER)
        if done.returncode != 0 and all(records.met(row) for row in judged):
            raise records.RecordError(f"signoff sim exited with {done.returncode}")
        stop = [row for row in judged if row["row"] == "stop"]
        if len(stop) != 1:
            raise records.RecordError("the stop row was not judged")

        # Check that the bench ran with the skew asked for
        log = out / "spec" / "pixel" / CORNER / "command.log"
        if not log.is_file():
            raise records.RecordError(f"no bench log at {log}")
        printed = ngspice.figures(log.read_text(), ["clkc_skew_ps", "frame2_code", "stop_error_lsb"])
        if printed["clkc_skew_ps"] != skew:
            raise records.RecordError(f"the bench ran with CLKC {printed['clkc_skew_ps']:+.0f} ps")

        code = {"bench": "pixel", "row": "frame2_code", "status": "recorded",
                "value": printed["frame2_code"], "unit": "", "limit": ""}
        return [dict(row, corner=label) for row in stop + [code]]
    except (records.RecordError, ngspice.SimulationError) as error:
        print(f"clkc-skew: {label} failed: {error}", flush=True)
        return [{"bench": "pixel", "corner": label, "row": "", "status": f"failed: {error}",
                 "value": "", "unit": "", "limit": ""}]


def main(argv):
    if argv == ["table"]:
        print(records.table(records.read(RECORD)))
        return 0
    if argv:
        print("usage: clkc_skew.py [table]", file=sys.stderr)
        return 2

    # Run both skews one after the other, then keep and print the figures
    FOLDER.mkdir(parents=True, exist_ok=True)
    found = [row for skew in SKEWS_PS for row in simulate(skew)]
    records.write(RECORD, found)
    print(records.table(found))

    failed = sum(1 for row in found if row["status"].startswith("failed"))
    missed = sum(1 for row in found if row["status"].startswith("missed"))
    print(f"clkc-skew: {missed} rows missed, {failed} runs failed; figures in {RECORD.relative_to(ROOT)}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (records.RecordError, OSError) as error:
        print(f"clkc-skew: {error}", file=sys.stderr)
        sys.exit(1)
