"""Tests of the record readers for the crossing and skew runs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import records  # noqa: E402
from measure.records import RecordError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
AQC = (CASES / "sim_aqc_crossing.txt").read_text()
MISSED = ("trim ff_hot_high_rc: stage_mid_ps=131.2, range_pct=40.53, step_max_pct=2.71\n"
         "row trim_range, missed on the schematic: 40.53 % (at least 45) at ff_hot_high_rc\n"
         "row trim_step, met on the schematic: 2.71 % (at most 3) at ff_hot_high_rc\n")


def test_rows_read_the_judged_worst():
    print("rows: aqc at a crossing")
    found = records.rows(AQC, "aqc", "ss_cold_low_rc")
    assert [row["row"] for row in found] == ["quench", "reset"]
    assert found[0]["value"] == pytest.approx(0.793307)
    assert found[1]["value"] == pytest.approx(0.514)
    assert found[1]["unit"] == "ns"
    assert found[1]["limit"] == "at most 1.5"
    assert all(records.met(row) for row in found)


def test_rows_tell_missed_from_met():
    print("rows: missed trim range")
    found = records.rows(MISSED, "trim", "ff_hot_high_rc")
    assert [records.met(row) for row in found] == [False, True]
    assert found[0]["value"] == pytest.approx(40.53)
    assert found[0]["limit"] == "at least 45"


def test_rows_of_another_corner_fail():
    print("rows: judged at the wrong corner")
    with pytest.raises(RecordError):
        records.rows(AQC, "aqc", "ff_hot_low_vdd")


@pytest.mark.parametrize("text", [
    "aqc ss_cold_low_rc: quench_ns=0.79\nNot a sign-off.\n",
    "row quench, met on the schematic: fast ns (at most 1.5) at ss_cold_low_rc\n",
    "",
])
def test_rows_missing_or_garbled_fail(text):
    print("rows: refuses", repr(text[:40]))
    with pytest.raises(RecordError):
        records.rows(text, "aqc", "ss_cold_low_rc")


def test_figures_read_single_values_and_ranges():
    print("figures: single and range")
    found = records.figures(AQC, "aqc", "ss_cold_low_rc")
    assert found["detect_delay_ns"] == (pytest.approx(0.31709), pytest.approx(0.31709))
    assert found["holdoff_ns"] == (pytest.approx(1.8291), pytest.approx(1940.1))
    assert records.figures(MISSED, "trim", "ff_hot_high_rc")["stage_mid_ps"][1] == pytest.approx(131.2)


@pytest.mark.parametrize("text", [
    "",
    "aqc ss_cold_low_rc: quench_ns=0.79\naqc ss_cold_low_rc: quench_ns=0.80\n",
    "aqc ss_cold_low_rc: quench_ns=fast\n",
    "aqc ss_cold_low_rc: quench_ns 0.79\n",
    "aqc ss_cold_low_rc: quench_ns=0.1..0.2..0.3\n",
])
def test_figures_missing_or_garbled_fail(text):
    print("figures: refuses", repr(text[:40]))
    with pytest.raises(RecordError):
        records.figures(text, "aqc", "ss_cold_low_rc")


def test_record_round_trip_and_table(tmp_path):
    print("record: write, read and tabulate")
    found = records.rows(MISSED, "trim", "ff_hot_high_rc")
    path = tmp_path / "figures.csv"
    records.write(path, found)
    again = records.read(path)
    assert [row["row"] for row in again] == ["trim_range", "trim_step"]
    assert float(again[0]["value"]) == pytest.approx(40.53)
    lines = records.table(again).splitlines()
    assert lines[0].startswith("| Bench | Corner | Row |")
    assert "| trim | ff_hot_high_rc | trim_range | 40.53 | % | at least 45 | missed on the schematic |" in lines


def test_missing_or_garbled_record_fails(tmp_path):
    print("record: refuses a missing, empty or foreign file")
    with pytest.raises(RecordError):
        records.read(tmp_path / "absent.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text(",".join(records.FIELDS) + "\n")
    with pytest.raises(RecordError):
        records.read(empty)
    foreign = tmp_path / "foreign.csv"
    foreign.write_text("row,where,value\nquench,tt,0.4\n")
    with pytest.raises(RecordError):
        records.read(foreign)
