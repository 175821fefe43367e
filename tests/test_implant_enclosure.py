"""Tests of the implant enclosure check of the layout script."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GARBLED = ROOT / "tests" / "cases" / "implant_garbled.gds"

specification = importlib.util.spec_from_file_location(
    "implant_enclosure", ROOT / "layout" / "implant_enclosure.py")
implant_enclosure = importlib.util.module_from_spec(specification)
specification.loader.exec_module(implant_enclosure)


def draw(shapes):
    """A one-cell layout from (layer, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, x0, y0, x1, y1 in shapes:
        index = layout.layer(*implant_enclosure.LAYERS[name])
        cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    return layout, cell


def enclosed(active, implant, left, right=0.125, other="nsdm"):
    """An active strip of 2 x 0.3 um in its implant, with a far device of the other implant."""
    return [(active, 0, 0, 2, 0.3), (implant, -left, -0.125, 2 + right, 0.425),
            ("diff", 10, 0, 11, 1), (other, 9.875, -0.125, 11.125, 1.125),
            ("tap" if active == "diff" else "diff", 20, 0, 21, 1), (implant, 19.875, -0.125, 21.125, 1.125)]


def test_a_tap_enclosed_by_exactly_the_rule_has_no_marker():
    print("implant: p tap enclosed by 0.125 um on every side")
    assert implant_enclosure.markers(*draw(enclosed("tap", "psdm", 0.125))) == []


def test_an_enclosure_just_under_the_rule_is_caught_on_its_own_side():
    print("implant: p tap enclosed by 0.12 um on the left only, then on the right only")
    found = implant_enclosure.markers(*draw(enclosed("tap", "psdm", 0.12)))
    assert [(m[0], round(m[1], 3), round(m[3], 3)) for m in found] == [("psd.5a", -0.12, 0.0)]
    found = implant_enclosure.markers(*draw(enclosed("tap", "psdm", 0.125, right=0.06)))
    assert [(m[0], round(m[1], 3), round(m[3], 3)) for m in found] == [("psd.5a", 2.0, 2.06)]


def test_a_strip_ending_at_its_implant_edge_is_caught():
    print("implant: n diffusion whose nsdm ends on its left edge")
    found = implant_enclosure.markers(*draw(enclosed("diff", "nsdm", 0.0, other="psdm")))
    assert [(m[0], round(m[1], 3), round(m[3], 3)) for m in found] == [("nsd.5a", 0.0, 0.0)]


def test_each_implant_is_held_to_its_own_active():
    print("implant: a short psdm enclosure and a short nsdm enclosure in one layout")
    shapes = enclosed("tap", "psdm", 0.05) + [
        ("diff", 30, 0, 32, 0.3), ("nsdm", 29.875, -0.125, 32.1, 0.425)]
    rules = [m[0] for m in implant_enclosure.markers(*draw(shapes))]
    assert sorted(rules) == ["nsd.5a", "psd.5a"]


def test_a_butting_junction_needs_no_enclosure():
    print("implant: p tap butting n diffusion, each implant ending at the junction")
    shapes = [("diff", 0, 0, 2, 0.5), ("nsdm", -0.125, -0.125, 2, 0.625),
              ("tap", 2, 0, 2.5, 0.5), ("psdm", 2, -0.125, 2.625, 0.625)]
    assert implant_enclosure.markers(*draw(shapes)) == []


def test_a_junction_with_bare_field_is_not_a_butting_edge():
    print("implant: p tap whose psdm meets nsdm over field, with no n active beyond")
    shapes = [("diff", -3, 0, -2, 0.5), ("nsdm", -3.125, -0.125, 0, 0.625),
              ("tap", 0, 0, 2, 0.5), ("psdm", 0, -0.125, 2.125, 0.625)]
    found = implant_enclosure.markers(*draw(shapes))
    assert [(m[0], round(m[1], 3)) for m in found] == [("psd.5a", 0.0)]


def test_a_layout_without_an_implant_layer_fails():
    print("implant: a layout with diffusion and tap but no nsdm")
    with pytest.raises(ValueError, match="nsdm"):
        implant_enclosure.markers(*draw([("diff", 0, 0, 1, 1), ("tap", 2, 0, 3, 1),
                                         ("psdm", -1, -1, 4, 2)]))


def test_a_missing_or_garbled_file_fails(tmp_path):
    print("implant: a GDS that is not there, then one that is not a GDS stream")
    with pytest.raises(RuntimeError):
        implant_enclosure.check_file(str(tmp_path / "absent.gds"))
    with pytest.raises(RuntimeError):
        implant_enclosure.check_file(str(GARBLED))


def test_the_script_refuses_a_written_layout_with_a_marker(tmp_path):
    print("implant: the check read back from a GDS file")
    layout, cell = draw(enclosed("tap", "psdm", 0.1))
    path = str(tmp_path / "case.gds")
    layout.write(path)
    name, found = implant_enclosure.check_file(path)
    assert name == "case" and len(found) == 1
    assert implant_enclosure.report(found, name) == 1
