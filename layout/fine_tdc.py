# Fine TDC layout

import argparse
import math
import os

import klayout.db as db

# MIM unit side (um) and the number of fixed units in each stage
UNIT = 2.0
FIXED_UNITS = 4
TRIM_UNITS = 31
ARRAY_COLUMNS = 5

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "urpm": (79, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Routing pitches
TRACK = 0.44
TRACK_WIDTH = 0.28
M3_WIDTH = 0.34
SD = 0.31
DEVICE_GAP = 0.75
LVT_GAP = 0.6
STRAP_COLUMN = 1.35


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """Boxes on named layers of one cell."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def place(self, child, x=0.0, y=0.0, mirror=False):
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))


# Contacts and vias

def contact_column(canvas, layer, size, space, x, y0, y1, inset):
    """Centre as many cuts as fit in a column and return their y span."""
    count = max(1, int(math.floor((y1 - y0 - 2 * inset - size) / (size + space) + 1e-6)) + 1)
    span = count * size + (count - 1) * space
    start = snap((y0 + y1 - span) / 2)
    for i in range(count):
        yc = start + i * (size + space) + size / 2
        canvas.square(layer, x, yc, size)
    return start, start + span


def contact_row(canvas, layer, size, space, y, x0, x1, inset):
    count = max(1, int(math.floor((x1 - x0 - 2 * inset - size) / (size + space) + 1e-6)) + 1)
    span = count * size + (count - 1) * space
    start = snap((x0 + x1 - span) / 2)
    for i in range(count):
        canvas.square(layer, start + i * (size + space) + size / 2, y, size)


def via1(canvas, x, y):
    canvas.square("via1", x, y, 0.15)
    canvas.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    canvas.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(canvas, x, y):
    canvas.square("via2", x, y, 0.2)
    canvas.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    canvas.box("met3", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def via3(canvas, x, y):
    canvas.square("via3", x, y, 0.2)
    canvas.box("met3", x - 0.19, y - 0.17, x + 0.19, y + 0.17)
    canvas.box("met4", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def stack(canvas, x, y, low, high):
    """Vias from one metal up to another at one point."""
    steps = {1: via1, 2: via2, 3: via3}
    for level in range(low, high):
        steps[level](canvas, x, y)
    if low == 1 and high > 1:
        canvas.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)


# Devices

class Mos:
    def __init__(self, name, kind, w, l, nf, d, g, s, lvt=False):
        self.name, self.kind, self.w, self.l, self.nf = name, kind, w, l, nf
        self.d, self.g, self.s, self.lvt = d, g, s, lvt
        self.finger = snap(w / nf)

    def strip_nets(self):
        return [self.s if i % 2 == 0 else self.d for i in range(self.nf + 1)]

    def width(self):
        return (self.nf + 1) * SD + self.nf * self.l


def draw_mos(layout, device, cache={}):
    """One transistor cell, gates up from a poly bar below the diffusion, contact at the left."""
    key = (device.kind, device.lvt, device.finger, device.l, device.nf)
    if key in cache:
        return cache[key]
    canvas = Canvas(layout, "%s%s_w%g_l%g_nf%d" % (
        device.kind, "lvt" if device.lvt else "", device.finger, device.l, device.nf))
    wf, length = device.finger, device.l
    x1 = device.width()

    # Draw diffusion, implant and well
    canvas.box("diff", 0, 0, x1, wf)
    implant = "nsdm" if device.kind == "n" else "psdm"
    canvas.box(implant, -0.125, -0.125, x1 + 0.125, wf + 0.125)
    if device.lvt:
        canvas.box("lvtn", -0.18, -0.18, x1 + 0.18, wf + 0.18)

    # Draw gates and the bar that joins them
    bar_top, bar_bottom = -0.13, -0.46
    for i in range(device.nf):
        gx = SD + i * (SD + length)
        canvas.box("poly", gx, bar_top, gx + length, wf + 0.13)
    pad_x = -0.415
    canvas.box("poly", pad_x - 0.165, bar_bottom, x1 - SD, bar_top)
    gate_y = (bar_top + bar_bottom) / 2
    canvas.square("licon", pad_x, gate_y, 0.17)
    canvas.square("npc", pad_x, gate_y, 0.37)
    canvas.square("li", pad_x, gate_y, 0.33)
    canvas.square("mcon", pad_x, gate_y, 0.17)
    canvas.box("met1", pad_x - 0.115, gate_y - 0.145, pad_x + 0.115, gate_y + 0.145)

    # Contact every source and drain strip
    strips = []
    for i in range(device.nf + 1):
        sx = SD / 2 + i * (SD + length)
        c0, c1 = contact_column(canvas, "licon", 0.17, 0.17, sx, 0, wf, 0.06)
        canvas.box("li", sx - 0.085, c0 - 0.08, sx + 0.085, c1 + 0.08)
        m0, m1 = contact_column(canvas, "mcon", 0.17, 0.19, sx, c0, c1, 0.0)
        canvas.box("met1", sx - 0.115, m0 - 0.06, sx + 0.115, m1 + 0.06)
        strips.append((sx, m0 - 0.06, m1 + 0.06))
    cache[key] = (canvas, strips, (pad_x, gate_y))
    return cache[key]


# Rows of devices with a rail above and a routing channel below

class Unit:
    """A rail, a row of one device type and the channel of tracks below it."""

    def __init__(self, kind, rail, devices, tracks, gaps=None):
        self.kind, self.rail, self.devices, self.tracks = kind, rail, devices, tracks
        self.gaps = gaps or {}

    def channel_height(self):
        return 0.5 + len(self.tracks) * TRACK

    def row_height(self):
        return max(d.finger for d in self.devices)

    def height(self):
        return self.channel_height() + 0.66 + self.row_height() + 0.45 + 0.7


def track_y(unit, y0, net):
    for i, names in enumerate(unit.tracks):
        if net in names.split("|"):
            return y0 + 0.35 + (len(unit.tracks) - 1 - i) * TRACK
    raise KeyError("%s has no track for %s" % (unit.rail, net))


def draw_unit(layout, canvas, unit, y0, width, points):
    """Draw one unit into the slice and record where each net reaches its track."""
    row_y = y0 + unit.channel_height() + 0.66
    rail_y = row_y + unit.row_height() + 0.45
    x = STRAP_COLUMN + 0.58
    previous_lvt = None
    for device in unit.devices:
        if previous_lvt is not None and previous_lvt != device.lvt:
            x += LVT_GAP
        x += unit.gaps.get(device.name, 0.0)
        cell, strips, gate = draw_mos(layout, device)
        canvas.place(cell, x, row_y)

        # Drop every terminal to its track or raise it to the rail
        for (sx, s0, s1), net in zip(strips, device.strip_nets()):
            if net == unit.rail:
                canvas.box("met1", x + sx - 0.115, row_y + s1 - 0.1, x + sx + 0.115, rail_y + 0.35)
            else:
                ty = track_y(unit, y0, net)
                canvas.box("met1", x + sx - 0.115, ty, x + sx + 0.115, row_y + s0 + 0.1)
                via1(canvas, x + sx, ty)
                points.setdefault((unit.rail, y0, net), []).append(x + sx)
        gx, gy = gate
        ty = track_y(unit, y0, device.g)
        canvas.box("met1", x + gx - 0.115, ty, x + gx + 0.115, row_y + gy)
        via1(canvas, x + gx, ty)
        points.setdefault((unit.rail, y0, device.g), []).append(x + gx)
        previous_lvt = device.lvt
        x += device.width() + DEVICE_GAP
    if x - DEVICE_GAP + 0.3 > width:
        raise ValueError("row of %s is %.2f um, wider than the slice" % (unit.devices[0].name, x))

    # Draw the rail with its tap strip, and the well for PMOS
    tap_implant = "psdm" if unit.kind == "n" else "nsdm"
    canvas.box("tap", 0.2, rail_y + 0.12, width - 0.2, rail_y + 0.45)
    canvas.box(tap_implant, 0, rail_y - 0.005, width, rail_y + 0.575)
    canvas.box("li", 0, rail_y + 0.2, width, rail_y + 0.37)
    contact_row(canvas, "licon", 0.17, 0.17, rail_y + 0.285, 0.2, width - 0.2, 0.06)
    contact_row(canvas, "mcon", 0.17, 0.19, rail_y + 0.285, 0, width, 0.12)
    canvas.box("met1", 0, rail_y + 0.05, width, rail_y + 0.6)
    implant = "nsdm" if unit.kind == "n" else "psdm"
    canvas.box(implant, 0, row_y - 0.125, width, row_y + unit.row_height() + 0.125)
    if unit.kind == "p":
        canvas.box("nwell", 0, row_y - 0.2, width, rail_y + 0.65)
    return rail_y + 0.325


def draw_tracks(canvas, unit, y0, width, points, buses, edges):
    """Draw each track from its first to its last connection, buses across the slice."""
    for names in unit.tracks:
        for net in names.split("|"):
            xs = points.get((unit.rail, y0, net), [])
            ty = track_y(unit, y0, net)
            if net in buses:
                x0, x1 = 0, width
            elif net in edges:
                x0, x1 = (0, max(xs)) if edges[net] == "left" else (min(xs), width)
            else:
                if len(xs) < 2:
                    continue
                x0, x1 = min(xs), max(xs)
            canvas.box("met2", x0 - (0.16 if x0 else 0), ty - TRACK_WIDTH / 2,
                       x1 + (0.16 if x1 < width else 0), ty + TRACK_WIDTH / 2)


# Delay stage and sampler devices

def stage_devices():
    p_row = [
        Mos("MP1S", "p", 32, 0.15, 4, "p1s", "VBP", "VDD"),
        Mos("MP1", "p", 24, 0.15, 4, "OUTB", "IN", "p1s"),
        Mos("MP2", "p", 4, 0.15, 2, "OUT", "OUTB", "p2s"),
        Mos("MP2S", "p", 8, 0.15, 2, "p2s", "VBP", "VDD"),
    ]
    n_row = [
        Mos("MN1", "n", 8, 0.15, 2, "OUTB", "IN", "VSS"),
        Mos("MR", "n", 4, 0.15, 2, "OUT", "IN", "VDD", lvt=True),
        Mos("MN2", "n", 12, 0.15, 2, "OUT", "OUTB", "n2", lvt=True),
        Mos("MN2S", "n", 32, 0.15, 4, "n2", "VBN", "VSS"),
    ]
    return p_row, n_row


def sampler_devices():
    input_row = [
        Mos("M1", "n", 1, 0.15, 1, "x1", "OUTB", "tail"),
    ]
    input_row_b = [
        Mos("M2", "n", 1, 0.15, 1, "x2", "OUT", "tail"),
    ]
    p_row = [
        Mos("M5", "p", 0.6, 0.15, 1, "p1", "p2", "VDD"),
        Mos("MA1", "p", 0.84, 0.15, 1, "Q", "p1", "VDD"),
        Mos("MA2", "p", 0.84, 0.15, 1, "Q", "QB", "VDD"),
        Mos("MB2", "p", 0.84, 0.15, 1, "QB", "Q", "VDD"),
        Mos("MB1", "p", 0.84, 0.15, 1, "QB", "p2", "VDD"),
        Mos("M6", "p", 0.6, 0.15, 1, "p2", "p1", "VDD"),
        Mos("M7", "p", 0.42, 0.15, 1, "p1", "CLK", "VDD"),
        Mos("M9", "p", 0.42, 0.15, 1, "x1", "CLK", "VDD"),
        Mos("M10", "p", 0.42, 0.15, 1, "x2", "CLK", "VDD"),
        Mos("M8", "p", 0.42, 0.15, 1, "p2", "CLK", "VDD"),
    ]
    n_row = [
        Mos("M3", "n", 0.6, 0.15, 1, "p1", "p2", "x1"),
        Mos("M4", "n", 0.6, 0.15, 1, "p2", "p1", "x2"),
        Mos("MA3", "n", 0.84, 0.15, 1, "Q", "p1", "qa"),
        Mos("MA4", "n", 0.84, 0.15, 1, "qa", "QB", "VSS"),
        Mos("MB4", "n", 0.84, 0.15, 1, "qb", "Q", "VSS"),
        Mos("MB3", "n", 0.84, 0.15, 1, "QB", "p2", "qb"),
        Mos("MT", "n", 1, 0.15, 1, "tail", "CLK", "VSS"),
    ]
    return input_row, input_row_b, p_row, n_row


# MIM array

def array_geometry():
    pitch_x = UNIT + 1.5
    tab_y = 2.0 + (ARRAY_COLUMNS - 1) * 0.34 + 0.42
    cap_y = tab_y + 0.25
    pitch_y = snap(max(UNIT + 1.8, tab_y + 0.32))
    rows = int(math.ceil((FIXED_UNITS + TRIM_UNITS) / ARRAY_COLUMNS))
    return pitch_x, pitch_y, tab_y, cap_y, rows


def tune_y(column):
    return 2.0 + column * 0.34


def draw_mim(layout):
    """One MIM unit: capm with its via3 array, met4 top plate and a met3 bottom plate with a via2 tab."""
    pitch_x, pitch_y, tab_y, cap_y, rows = array_geometry()
    canvas = Canvas(layout, "mim_unit")
    x0 = (pitch_x - UNIT) / 2
    canvas.box("capm", x0, cap_y, x0 + UNIT, cap_y + UNIT)
    canvas.box("met3", x0 - 0.14, tab_y - 0.17, x0 + UNIT + 0.14, cap_y + UNIT + 0.14)
    canvas.box("met4", x0 + 0.1, cap_y + 0.1, x0 + UNIT - 0.1, cap_y + UNIT - 0.1)
    count = int(math.floor((UNIT - 0.6 - 0.2) / 0.4)) + 1
    start = snap(x0 + (UNIT - count * 0.2 - (count - 1) * 0.2) / 2)
    for i in range(count):
        for j in range(count):
            canvas.square("via3", start + 0.1 + i * 0.4, snap(cap_y + (start - x0)) + 0.1 + j * 0.4, 0.2)
    via2(canvas, pitch_x / 2, tab_y)
    via1(canvas, pitch_x / 2, tab_y)
    canvas.box("met2", pitch_x / 2 - 0.185, tab_y - 0.14, pitch_x / 2 + 0.185, tab_y + 0.14)
    return canvas


def draw_array_cell(layout, mim, switch, column, fixed):
    """One array position: the VSS line with its taps, the MIM unit and its bottom-plate switch."""
    pitch_x, pitch_y, tab_y, cap_y, rows = array_geometry()
    canvas = Canvas(layout, "unit_fixed" if fixed else "unit_c%d" % column)
    canvas.place(mim)
    middle = pitch_x / 2

    # Draw the VSS line over its tap strip
    canvas.box("tap", 0, 0.095, pitch_x, 0.385)
    canvas.box("psdm", 0, -0.03, pitch_x, 0.51)
    canvas.box("li", 0, 0.155, pitch_x, 0.325)
    contact_row(canvas, "licon", 0.17, 0.17, 0.24, 0, pitch_x, 0.1)
    contact_row(canvas, "mcon", 0.17, 0.19, 0.24, 0, pitch_x, 0.1)
    canvas.box("met1", 0, 0, pitch_x, 0.48)

    # Tie a fixed unit's bottom plate to the VSS line
    if fixed:
        canvas.box("met1", middle - 0.115, 0.3, middle + 0.115, tab_y)
        return canvas

    # Place the switch with its bar up, drain under the tab
    cell, strips, gate = switch
    x = middle - strips[1][0]
    top = 1.32
    canvas.place(cell, x, top, mirror=True)
    for i, (sx, s0, s1) in enumerate(strips):
        if i % 2 == 0:
            canvas.box("met1", x + sx - 0.115, 0.3, x + sx + 0.115, top - s0 - 0.1)
        else:
            canvas.box("met1", x + sx - 0.115, top - s1 + 0.1, x + sx + 0.115, tab_y)
    gx, gy = gate
    canvas.box("met1", x + gx - 0.115, top - gy, x + gx + 0.115, tune_y(column))
    via1(canvas, x + gx, tune_y(column))
    return canvas


def draw_array(layout, canvas):
    """The stage's MIM units in rows, fixed units first; returns the top of the array."""
    pitch_x, pitch_y, tab_y, cap_y, rows = array_geometry()
    mim = draw_mim(layout)
    switch = draw_mos(layout, Mos("MU", "n", 0.84, 0.15, 2, "b", "TUNE", "VSS"))
    cells = {}
    width = ARRAY_COLUMNS * pitch_x
    for index in range(FIXED_UNITS + TRIM_UNITS):
        row, column = divmod(index, ARRAY_COLUMNS)
        fixed = index < FIXED_UNITS
        key = "fixed" if fixed else column
        if key not in cells:
            cells[key] = draw_array_cell(layout, mim, switch, column, fixed)
        canvas.place(cells[key], column * pitch_x, row * pitch_y)
        if not fixed:
            ty = row * pitch_y + tune_y(column)
            canvas.box("met2", 0, ty - 0.07, width, ty + 0.07)
    return rows * pitch_y, (rows - 1) * pitch_y + cap_y + UNIT


def tune_lines():
    pitch_x, pitch_y, tab_y, cap_y, rows = array_geometry()
    lines = {}
    for index in range(FIXED_UNITS, FIXED_UNITS + TRIM_UNITS):
        row, column = divmod(index, ARRAY_COLUMNS)
        lines["TUNE%d" % (index - FIXED_UNITS)] = row * pitch_y + tune_y(column)
    return lines


# Slice

# Met3 columns that join the channels, placed over the terminals they serve
SLOTS = {"VSS": 0.9, "x1": 2.5, "IN": 4.0, "OUTB": 6.0, "OUT": 8.8, "VDD": 10.0,
         "x2": 10.8, "tail": 11.6, "p1": 12.4, "p2": 13.2, "Q": 14.0, "QB": 14.8, "CLK": 16.6}


def draw_slice(layout):
    """Delay stage, sampler and MIM array; returns the cell and the positions of its ports."""
    pitch_x, pitch_y, tab_y, cap_y, rows = array_geometry()
    width = ARRAY_COLUMNS * pitch_x
    canvas = Canvas(layout, "slice")
    array_top, capm_top = draw_array(layout, canvas)

    stage_p, stage_n = stage_devices()
    input_a, input_b, sampler_p, sampler_n = sampler_devices()

    # Keep the sampler's input pair in the stage's NMOS row, so OUTB and OUT stay in two channels,
    # and its tail switch in the sampler's row, so the clock stays short
    line_row = input_a + stage_n[:3] + input_b + stage_n[3:]
    units = [
        Unit("n", "VSS", line_row, ["OUTB", "VBN", "IN|OUT", "n2", "tail", "x1", "x2", "VDD"]),
        Unit("p", "VDD", stage_p, ["OUTB", "VBP", "IN", "OUT", "p1s", "p2s"]),
        Unit("n", "VSS", sampler_n, ["tail", "CLK", "p1", "p2", "x1", "x2", "Q", "QB", "qa", "qb"]),
        Unit("p", "VDD", sampler_p, ["p1", "p2", "x1", "x2", "CLK", "Q", "QB"]),
    ]

    # Stack the units above the array, clear of the MIM plates
    y = snap(max(array_top, capm_top + 1.5))
    points, rails, bases = {}, [], []
    for unit in units:
        bases.append(y)
        rails.append(draw_unit(layout, canvas, unit, y, width, points))
        y += unit.height()
    top = y

    # Join the channels, the rails and the array through met3 columns
    slot_x = SLOTS
    ends = {}
    for unit, base in zip(units, bases):
        for names in unit.tracks:
            for net in names.split("|"):
                if net in slot_x and (unit.rail, base, net) in points:
                    ty = track_y(unit, base, net)
                    points[(unit.rail, base, net)].append(slot_x[net])
                    via2(canvas, slot_x[net], ty)
                    ends.setdefault(net, []).append(ty)
    for unit, rail in zip(units, rails):
        for net in ("VDD", "VSS"):
            if unit.rail == net and net in slot_x:
                stack(canvas, slot_x[net], rail, 1, 3)
                ends.setdefault(net, []).append(rail)
    spine_y = rails[-1]
    ends["CLK"].append(spine_y)
    for net, ys in ends.items():
        if len(ys) > 1:
            canvas.box("met3", slot_x[net] - M3_WIDTH / 2, min(ys) - 0.17, slot_x[net] + M3_WIDTH / 2, max(ys) + 0.17)

    # Draw the tracks, with the bias lines and the line across the slice
    for unit, base in zip(units, bases):
        draw_tracks(canvas, unit, base, width, points, {"VBP", "VBN"}, {"IN": "left", "OUT": "right"}
                    if unit is units[0] else {})

    # Tie the array's VSS lines to the stage rail at the left edge
    canvas.box("met1", 0.1, 0, 0.4, rails[0] + 0.2)

    # Bring the MIM top plates to OUTB on met4
    outb_y = track_y(units[0], bases[0], "OUTB")
    via3(canvas, slot_x["OUTB"], outb_y)
    strap_y = capm_top + 0.5
    x_first = (pitch_x - UNIT) / 2 + UNIT / 2
    canvas.box("met4", x_first - 0.3, strap_y - 0.3, width - pitch_x + x_first + 0.3, strap_y + 0.3)
    for column in range(ARRAY_COLUMNS):
        xc = column * pitch_x + x_first
        canvas.box("met4", xc - 0.3, cap_y + UNIT / 2, xc + 0.3, strap_y)
    canvas.box("met4", slot_x["OUTB"] - 0.3, strap_y, slot_x["OUTB"] + 0.3, outb_y + 0.17)

    ports = {
        "IN": ("met2", 0.1, track_y(units[0], bases[0], "IN")),
        "OUT": ("met2", width - 0.1, track_y(units[0], bases[0], "OUT")),
        "CLK": ("met3", slot_x["CLK"], spine_y),
        "Q": ("met3", slot_x["Q"], track_y(units[2], bases[2], "Q")),
        "VBP": ("met2", 0.1, track_y(units[1], bases[1], "VBP")),
        "VBN": ("met2", 0.1, track_y(units[0], bases[0], "VBN")),
        "VDD": ("met1", 0.2, rails[1]),
        "VSS": ("met1", 0.2, rails[0]),
    }
    for name, ty in tune_lines().items():
        ports[name] = ("met2", 0.1, ty)
    geometry = {"width": width, "height": top, "spine_y": spine_y, "clk_x": slot_x["CLK"],
                "sampler_vss": rails[2], "rails": rails}
    return canvas, ports, geometry


def write_slice(path):
    layout = db.Layout()
    layout.dbu = 0.001
    core, ports, geometry = draw_slice(layout)
    top = Canvas(layout, "tdc_slice")
    top.place(core)
    for name, (layer, x, y) in ports.items():
        top.label(layer, name, x, y)
    layout.write(path)
    print("layout: wrote %s (%.1f x %.1f um)" % (path, geometry["width"], geometry["height"]))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--slice", help="write the slice alone to this GDS")
    parser.add_argument("--output", default="build/layout/fine_tdc.gds")
    arguments = parser.parse_args()
    if arguments.slice:
        os.makedirs(os.path.dirname(arguments.slice) or ".", exist_ok=True)
        write_slice(arguments.slice)
