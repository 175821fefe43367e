"""Read the routed timing and routing reports of the stock flow."""

import math
import re
from pathlib import Path

DESIGNS = ("pixel_logic", "tof_decode")
CORNERS = ("slow", "fast")

HEADER = re.compile(r"^design (\S+) corner (\S+) library (\S+)$", re.MULTILINE)
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")


class FlowReportError(RuntimeError):
    """A report is missing, incomplete or does not parse."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what} is not finite: {text!r}")
    return value


def timing(text, design, corner):
    """Worst setup and hold slack in ns from the timing report of one design at one corner."""
    headers = HEADER.findall(text)
    if len(headers) != 1:
        raise FlowReportError(f"expected one report header, found {len(headers)}")
    if headers[0][:2] != (design, corner):
        raise FlowReportError(f"report is of {headers[0][0]} at {headers[0][1]}, expected {design} at {corner}")
    slacks = {}
    for kind, value in SLACK.findall(text):
        if kind in slacks:
            raise FlowReportError(f"worst {kind} slack given twice")
        slacks[kind] = number(value, f"worst {kind} slack")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowReportError(f"no worst {kind} slack in the report of {design} at {corner}")
    return slacks["max"], slacks["min"]


def route_violations(text, design):
    """Violations left by the detailed router, from the last count of its route log."""
    if not ROUTE_DONE.search(text):
        raise FlowReportError(f"the route log of {design} does not show a finished detailed route")
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowReportError(f"the route log of {design} gives no violation count")
    value = number(counts[-1], "violation count")
    if value < 0 or value != int(value):
        raise FlowReportError(f"violation count {counts[-1]!r} is not a count")
    return int(value)


def worst(values):
    """Smallest of the values, which must not be empty."""
    values = list(values)
    if not values:
        raise FlowReportError("nothing to take the worst of")
    return min(values)


def figures(work, designs=DESIGNS, corners=CORNERS):
    """Route violations summed and the worst setup and hold slack over designs and corners."""
    work = Path(work)
    violations = 0
    setups, holds = [], []
    for design in designs:
        route = work / design / "route.log"
        if not route.is_file():
            raise FlowReportError(f"missing {route}")
        violations += route_violations(route.read_text(), design)
        for corner in corners:
            report = work / design / f"timing_{corner}.rpt"
            if not report.is_file():
                raise FlowReportError(f"missing {report}")
            setup, hold = timing(report.read_text(), design, corner)
            print(f"flow: {design} at {corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns",
                  flush=True)
            setups.append(setup)
            holds.append(hold)
    return {"route_violations": violations, "setup_slack_ns": worst(setups), "hold_slack_ns": worst(holds)}
