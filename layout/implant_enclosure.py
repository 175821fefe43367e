# Implant enclosure of diffusion and tap

import argparse
import sys

import klayout.db as db

# The kit's minimum enclosure of diffusion and tap by their implant, butting edges excepted.
# The KLayout deck that the sign-off runs has no such rule, so the layout script applies it.
ENCLOSURE = 0.125
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}
RULES = (
    ("psd.5a", "psdm", "nsdm", "min. enclosure of diffusion or tap by psdm: 0.125 um"),
    ("nsd.5a", "nsdm", "psdm", "min. enclosure of diffusion or tap by nsdm: 0.125 um"),
)


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if shapes.is_empty():
        raise ValueError("%s has no %s (%d/%d)" % (cell.name, name, *LAYERS[name]))
    return shapes.merged()


def markers(layout, cell):
    """Each enclosure under 0.125 um as (rule, x0, y0, x1, y1) in um, butting edges left out."""
    diff, tap = region(layout, cell, "diff"), region(layout, cell, "tap")
    implants = {name: region(layout, cell, name) for name in ("nsdm", "psdm")}
    distance = int(round(ENCLOSURE / layout.dbu))
    found = []
    for rule, own, other, _ in RULES:
        implant = implants[own]
        butting = ((diff | tap) & implants[other]).edges()
        for active in (diff, tap):
            inside = active & implant
            pairs = implant.enclosing_check(inside, distance)

            # Drop a pair whose active edge lies wholly on a junction with the other implant
            for pair in pairs.each():
                edges = db.Edges([pair.first, pair.second]) & inside.edges()
                if (edges - butting).is_empty():
                    continue
                box = pair.bbox()
                found.append((rule, box.left * layout.dbu, box.bottom * layout.dbu,
                              box.right * layout.dbu, box.top * layout.dbu))
    return sorted(found)


def check_file(path, top=None):
    layout = db.Layout()
    layout.read(path)
    cells = [layout.cell(top)] if top else layout.top_cells()
    if len(cells) != 1 or cells[0] is None:
        raise ValueError("%s: no single top cell to check (%s)" % (path, top or len(cells)))
    return cells[0].name, markers(layout, cells[0])


def report(found, name):
    """Print the markers by rule; returns their count."""
    for rule, _, _, text in RULES:
        places = [m for m in found if m[0] == rule]
        if places:
            print("implant: %s/%s: %d of '%s'" % (name, rule, len(places), text))
        for _, x0, y0, x1, y1 in places:
            print("implant:   (%.3f, %.3f)-(%.3f, %.3f)" % (x0, y0, x1, y1))
    print("implant: %s has %d enclosure markers" % (name, len(found)))
    return len(found)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to check (default: the only top cell)")
    arguments = parser.parse_args()
    name, found = check_file(arguments.gds, arguments.top)
    sys.exit(1 if report(found, name) else 0)
