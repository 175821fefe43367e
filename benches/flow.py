#!/usr/bin/env python3
"""Flow bench: pixel_logic and tof_decode through the stock flow, routed and timed at two corners."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow import FlowReportError, figures  # noqa: E402


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")) / "flow"
    print(f"flow: running flow/run.sh into {work}", flush=True)
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], env=dict(os.environ, FLOW_WORK=str(work)))
    if result.returncode != 0:
        print(f"flow: flow/run.sh exited with {result.returncode}", file=sys.stderr)
        return 1
    try:
        values = figures(work)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
