"""Tests of the finger merge of an extracted netlist."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"

specification = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(specification)
specification.loader.exec_module(merge_fingers)


def instances(text):
    """Transistor instances of a merged netlist as (nets, parameters)."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and re.match(r"sky130_fd_pr__[np]fet", words[5]):
            parameters = dict(word.split("=") for word in words[6:])
            found.append((tuple(words[1:5]), parameters))
    return found


def test_fingers_in_either_orientation_merge_with_their_junctions():
    text, before, after = merge_fingers.merge(CASE.read_text())
    assert (before, after) == (6, 4)
    merged = instances(text)
    # X0, X1 (drain and source swapped) and X2 are one finger three times
    three = [parameters for nets, parameters in merged if parameters.get("m") == "3"]
    assert len(three) == 1
    assert three[0]["mult"] == "3"
    assert three[0]["w"] == "1"
    # After the swap, the drain is the net named first and keeps its own junction
    nets = [nets for nets, parameters in merged if parameters.get("m") == "3"][0]
    assert nets[0] == "VSS" and nets[2] == "Y"
    assert (three[0]["ad"], three[0]["as"]) == ("0.4", "0.2")


def test_other_junctions_and_widths_stay_apart():
    text, _, _ = merge_fingers.merge(CASE.read_text())
    merged = instances(text)
    singles = [parameters for nets, parameters in merged if "m" not in parameters]
    # X3 has the junctions the other way round, X4 and X5 differ in width
    assert sorted(parameters["w"] for parameters in singles) == ["1", "2", "2.5"]


def test_other_lines_are_kept():
    text, _, _ = merge_fingers.merge(CASE.read_text())
    assert "X6 Y VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3" in text
    assert "C0 Y VSS 1.5f" in text
    assert text.count(".subckt") == 1 and text.count(".ends") == 1


def test_total_width_is_kept():
    source = CASE.read_text()
    text, _, _ = merge_fingers.merge(source)
    width = sum(float(parameters["w"]) * float(parameters.get("m", "1")) for _, parameters in instances(text))
    assert width == pytest.approx(1 * 4 + 2 + 2.5)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(" ad=0.2 pd=1.8 as=0.4 ps=3.6 w=1 l=0.15\nX1", " pd=1.8 as=0.4 ps=3.6 w=1 l=0.15\nX1"), "missing ad"),
    (lambda text: text.replace("w=2.5", "w=2.5u5"), "is not a number"),
    (lambda text: text.replace("w=2 l=0.15", "w=2 l=0.15 m=2"), "already has a multiplier"),
    (lambda text: text.replace(".subckt cell A Y VDD VSS\n", ""), "no .subckt"),
    (lambda text: "+ w=1\n" + text, "continuation line"),
    (lambda text: text.replace(" l=0.15\nX2", " l\nX2"), "without a value"),
])
def test_garbled_netlist_fails(change, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(change(CASE.read_text()))


def test_netlist_without_transistors_fails():
    with pytest.raises(merge_fingers.NetlistError, match="no transistor"):
        merge_fingers.merge(".subckt cell A VSS\nC0 A VSS 1f\n.ends\n")


def test_command_line_fails_on_a_missing_file(tmp_path):
    import subprocess
    import sys
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
