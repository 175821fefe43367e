"""Reading of the stock flow's routed timing and routing reports."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow import FlowReportError, figures, route_violations, timing, worst  # noqa: E402

CASE = ROOT / "tests" / "cases" / "flow"


def test_known_report():
    text = (CASE / "pixel_logic" / "timing_slow.rpt").read_text()
    assert timing(text, "pixel_logic", "slow") == (pytest.approx(0.123), pytest.approx(0.21))


def test_known_route_log_takes_the_last_count():
    assert route_violations((CASE / "pixel_logic" / "route.log").read_text(), "pixel_logic") == 0
    assert route_violations((CASE / "tof_decode" / "route.log").read_text(), "tof_decode") == 3


def test_worst_over_designs_and_corners():
    values = figures(CASE)
    assert values["route_violations"] == 3
    assert values["setup_slack_ns"] == pytest.approx(0.123)
    assert values["hold_slack_ns"] == pytest.approx(0.041)


@pytest.mark.parametrize("values", [[-0.2, 0.3], [0.3, -0.2]])
def test_worst_in_both_orders(values):
    assert worst(values) == -0.2


def test_negative_slack_is_worst(tmp_path):
    work = tmp_path / "flow"
    shutil.copytree(CASE, work)
    report = work / "tof_decode" / "timing_fast.rpt"
    report.write_text(report.read_text().replace("worst slack min 0.1500", "worst slack min -0.0520"))
    values = figures(work)
    assert values["hold_slack_ns"] == pytest.approx(-0.052)
    assert values["setup_slack_ns"] == pytest.approx(0.123)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("worst slack min", "worst slack minimum"),
    lambda text: text.replace("worst slack max 0.1230", "worst slack max INF"),
    lambda text: text.replace("worst slack max 0.1230", "worst slack max nan"),
    lambda text: text.replace("worst slack max 0.1230", "worst slack max 0.12.3"),
    lambda text: text + "worst slack max 0.5\n",
    lambda text: text.replace("corner slow", "corner fast"),
    lambda text: text.replace("design pixel_logic", "design tof_decode"),
    lambda text: "",
])
def test_garbled_report_fails(edit):
    text = (CASE / "pixel_logic" / "timing_slow.rpt").read_text()
    assert edit(text) != text
    with pytest.raises(FlowReportError):
        timing(edit(text), "pixel_logic", "slow")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    lambda text: text.replace("Number of violations = 3.", "Number of violations = lots."),
    lambda text: text.replace("Number of violations = 3.", "Number of violations = -3."),
    lambda text: "\n".join(line for line in text.splitlines() if "DRT-0199" not in line) + "\n",
])
def test_garbled_route_log_fails(edit):
    text = (CASE / "tof_decode" / "route.log").read_text()
    assert edit(text) != text
    with pytest.raises(FlowReportError):
        route_violations(edit(text), "tof_decode")


@pytest.mark.parametrize("missing", ["tof_decode/route.log", "pixel_logic/timing_fast.rpt"])
def test_missing_report_fails(missing, tmp_path):
    work = tmp_path / "flow"
    shutil.copytree(CASE, work)
    (work / missing).unlink()
    with pytest.raises(FlowReportError):
        figures(work)


def test_nothing_to_take_the_worst_of_fails():
    with pytest.raises(FlowReportError):
        worst([])
