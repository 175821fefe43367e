# Fine TDC layout

import argparse
import itertools
import math
import os

import klayout.db as db

import implant_enclosure

# MIM unit side (um), and the sides of the fixed units in each stage: those ahead of the
# trim units, and those in the array's last places after them
UNIT = 3.0
FIXED_SIDES = [3.0, 3.0, 3.0, 2.06]
FIXED_UNITS = len(FIXED_SIDES)
TRIM_UNITS = 31
FIXED_TAIL_SIDES = [3.0]
ARRAY_UNITS = FIXED_UNITS + TRIM_UNITS + len(FIXED_TAIL_SIDES)
ARRAY_COLUMNS = 6

# Ramp source fingers in all and in each drawn row but the last
SOURCE_FINGERS = 139
SOURCE_ROW_FINGERS = 28

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13),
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

    def place(self, child, x=0.0, y=0.0, flip=False):
        trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(snap(x), snap(y)))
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


DEVICE_CELLS = {}


def draw_mos(layout, device):
    """One transistor cell, gates up from a poly bar below the diffusion, contact at the left."""
    key = (id(layout), device.kind, device.lvt, device.finger, device.l, device.nf)
    if key in DEVICE_CELLS:
        return DEVICE_CELLS[key]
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
    DEVICE_CELLS[key] = (canvas, strips, (pad_x, gate_y))
    return DEVICE_CELLS[key]


# Rows of devices with a rail above and a routing channel below

class Unit:
    """A rail, a row of one device type and the channel of tracks below it."""

    def __init__(self, kind, rail, devices, tracks, like=None):
        self.kind, self.rail, self.devices, self.tracks = kind, rail, devices, tracks
        self.like = like
        if like is not None:
            self.tracks = tracks + [""] * (len(like.tracks) - len(tracks))

    def channel_height(self):
        return 0.5 + len(self.tracks) * TRACK

    def row_height(self):
        own = max(d.finger for d in self.devices)
        return max(own, self.like.row_height()) if self.like is not None else own

    def height(self):
        return self.channel_height() + 0.66 + self.row_height() + 0.45 + 0.7


def track_y(unit, y0, net):
    for i, names in enumerate(unit.tracks):
        if net in names.split("|"):
            return y0 + 0.35 + (len(unit.tracks) - 1 - i) * TRACK
    raise KeyError("%s has no track for %s" % (unit.rail, net))


def draw_unit(layout, canvas, unit, y0, width, points, x_start=STRAP_COLUMN):
    """Draw one unit and record where each net reaches its track."""
    row_y = y0 + unit.channel_height() + 0.66
    rail_y = row_y + unit.row_height() + 0.45
    x = x_start + 0.58
    previous_lvt = None
    for device in unit.devices:
        if previous_lvt is not None and previous_lvt != device.lvt:
            x += LVT_GAP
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
    contact_row(canvas, "licon", 0.17, 0.17, rail_y + 0.285, 0.2, width - 0.2, 0.12)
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
        Mos("MP1", "p", 24, 0.15, 4, "OUTB", "IN", "p1s"),
        Mos("MP2", "p", 24, 0.15, 4, "OUT", "OUTB", "VDD"),
    ]
    n_row = [
        Mos("MN1", "n", 8, 0.15, 2, "OUTB", "IN", "VSS"),
        Mos("MN2", "n", 12, 0.15, 2, "OUT", "OUTB", "VSS"),
    ]

    # Split the ramp source into rows of parallel fingers, which LVS merges back into one device
    source_rows = []
    for start in range(0, SOURCE_FINGERS, SOURCE_ROW_FINGERS):
        fingers = min(SOURCE_ROW_FINGERS, SOURCE_FINGERS - start)
        source_rows.append([Mos("MP1S", "p", 1.5 * fingers, 0.35, fingers, "p1s", "VBP", "VDD", lvt=True)])
    return p_row, n_row, source_rows


# Sampler devices from left to right: name, width, gate, then the nets of the left and right
# strips, which are free to swap because source and drain are alike
SAMPLER_N = [
    ("M1", 1.0, "OUTB", "x1", "tail"),
    ("M2", 1.0, "OUT", "tail", "x2"),
    ("MT", 1.5, "CLK", "tail", "VSS"),
    ("M3", 1.0, "p2", "p1", "x1"),
    ("M4", 1.0, "p1", "p2", "x2"),
    ("MA3", 0.84, "p1", "Q", "qa"),
    ("MB3", 0.84, "p2", "QB", "qb"),
    ("MA4", 0.84, "QB", "qa", "VSS"),
    ("MB4", 0.84, "Q", "VSS", "qb"),
]
SAMPLER_P = [
    ("M9", 0.42, "CLK", "VDD", "x1"),
    ("M10", 0.42, "CLK", "VDD", "x2"),
    ("M7", 0.42, "CLK", "VDD", "p1"),
    ("M8", 0.42, "CLK", "p2", "VDD"),
    ("M5", 1.0, "p2", "p1", "VDD"),
    ("M6", 1.0, "p1", "p2", "VDD"),
    ("MA1", 0.84, "p1", "VDD", "Q"),
    ("MB1", 0.84, "p2", "VDD", "QB"),
    ("MA2", 0.84, "QB", "VDD", "Q"),
    ("MB2", 0.84, "Q", "QB", "VDD"),
]

# Left edge of the first sampler device in each row, just clear of the stage devices
SAMPLER_N_X = 6.7
SAMPLER_P_X = 7.75
SAMPLER_PITCH = 1.52

# The sampler NMOS stand in the stage's PMOS channel, turned over so their gates face the
# PMOS, and one set of met2 lanes between the two rows serves both. Lanes are given nearest
# the NMOS first, with their height in the channel; the NMOS tops are level. Where an NMOS and
# a PMOS terminal stand less than a via apart, the NMOS one must go to the lower lane, and the
# strips, the row offset and the lanes were chosen together for that
SAMPLER_N_TOP = 1.75
SAMPLER_LANES = [["qa", "tail", "OUTB"], ["x2", "qb", "OUT"], ["p1"], ["QB", "x1"], ["p2"], ["Q", "CLK"]]
SAMPLER_LANE_Y = [2.5, 3.1, 3.7, 4.3, 4.9, 5.5]
SAMPLER_CHANNEL_TRACKS = 12


def sampler_devices():
    """Both sampler rows as placed devices: (device, x)."""
    rows = []
    for kind, table, x0 in (("n", SAMPLER_N, SAMPLER_N_X), ("p", SAMPLER_P, SAMPLER_P_X)):
        rail = "VSS" if kind == "n" else "VDD"
        row = []
        for i, (name, w, gate, left, right) in enumerate(table):
            row.append((Mos(name, kind, w, 0.15, 1, right, gate, left), x0 + i * SAMPLER_PITCH))
        rows.append((kind, rail, row))
    return rows


# MIM array

# Bottom-plate switch width of each code (two fingers each)
SWITCH_WIDTHS = [1.64, 1.5, 1.38, 1.3, 1.24, 1.18, 1.16, 1.12, 1.1, 1.08, 1.06, 1.06, 1.06, 1.04, 1.04, 1.04,
                 1.04, 1.04, 1.02, 1.02, 1.04, 1.04, 1.04, 1.04, 1.04, 1.04, 1.06, 1.06, 1.08, 1.1, 1.08]
SWITCH_FINGER = max(SWITCH_WIDTHS) / 2
TUNE_BASE = 0.8
TUNE_PITCH = 0.34


def tune_y(column):
    return TUNE_BASE + column * TUNE_PITCH


def array_geometry():
    """Unit pitch and heights of the switch, the via tab and the capm in one array position."""
    pitch_x = UNIT + 1.5
    switch_y = TUNE_BASE + (ARRAY_COLUMNS - 1) * TUNE_PITCH + 0.29
    tab_y = switch_y + SWITCH_FINGER + 0.3
    cap_y = tab_y + 0.25

    # Keep each bottom plate clear of the next row's TUNE lines, which would load the open units
    pitch_y = snap(max(UNIT + 1.8, cap_y + UNIT + 0.14 + 0.3 - (TUNE_BASE - 0.07)))
    rows = int(math.ceil(ARRAY_UNITS / ARRAY_COLUMNS))
    return pitch_x, pitch_y, tab_y, cap_y, rows


def draw_mim(layout, side):
    """One MIM unit: capm with its via3 array, met4 top plate and a met3 bottom plate with a via2 tab."""
    pitch_x, pitch_y, tab_y, cap_y, rows = array_geometry()
    canvas = Canvas(layout, "mim_%g" % side)

    # Centre a smaller capm on the unit's place, so the top-plate wiring is the same
    xc, yc = pitch_x / 2, cap_y + UNIT / 2
    x0, y0 = xc - side / 2, yc - side / 2
    canvas.box("capm", x0, y0, x0 + side, y0 + side)
    canvas.box("met3", x0 - 0.14, tab_y - 0.17, x0 + side + 0.14, y0 + side + 0.14)

    # Contact the top plate through a small via3 cluster at its centre, so the met4 over it
    # stays well inside the capm and adds little fringe to the bottom plate and substrate
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            canvas.square("via3", xc + dx, yc + dy, 0.2)
    canvas.box("met4", xc - 0.365, yc - 0.365, xc + 0.365, yc + 0.365)
    via2(canvas, pitch_x / 2, tab_y)
    via1(canvas, pitch_x / 2, tab_y)
    canvas.box("met2", pitch_x / 2 - 0.185, tab_y - 0.14, pitch_x / 2 + 0.185, tab_y + 0.14)
    return canvas


def draw_array_cell(layout, mim, switch, column, fixed, name):
    """One array position: the VSS line with its taps, the MIM unit and its bottom-plate switch."""
    pitch_x, pitch_y, tab_y, cap_y, rows = array_geometry()
    canvas = Canvas(layout, name)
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

    # Place the switch above the TUNE lines, drain under the tab, sources down to the VSS line
    cell, strips, gate = switch
    x = middle - strips[1][0]
    bottom = TUNE_BASE + (ARRAY_COLUMNS - 1) * TUNE_PITCH + 0.29
    canvas.place(cell, x, bottom)
    for i, (sx, s0, s1) in enumerate(strips):
        if i % 2 == 0:
            canvas.box("met1", x + sx - 0.115, 0.3, x + sx + 0.115, bottom + s1 - 0.1)
        else:
            canvas.box("met1", x + sx - 0.115, bottom + s0 + 0.1, x + sx + 0.115, tab_y)
    gx, gy = gate
    canvas.box("met1", x + gx - 0.115, tune_y(column), x + gx + 0.115, bottom + gy)
    via1(canvas, x + gx, tune_y(column))
    return canvas


def draw_array(layout, canvas):
    """The stage's MIM units in rows, fixed units first; returns the top of the array."""
    pitch_x, pitch_y, tab_y, cap_y, rows = array_geometry()
    cells = {}
    width = ARRAY_COLUMNS * pitch_x
    for index in range(ARRAY_UNITS):
        row, column = divmod(index, ARRAY_COLUMNS)
        trim = index - FIXED_UNITS
        fixed = not 0 <= trim < TRIM_UNITS
        switch_width = None if fixed else SWITCH_WIDTHS[trim]
        side = UNIT
        if index < FIXED_UNITS:
            side = FIXED_SIDES[index]
        elif trim >= TRIM_UNITS:
            side = FIXED_TAIL_SIDES[trim - TRIM_UNITS]
        key = (side, None) if fixed else (column, switch_width)
        if key not in cells:
            if side not in cells:
                cells[side] = draw_mim(layout, side)
            switch = None
            if not fixed:
                switch = draw_mos(layout, Mos("MU", "n", switch_width, 0.15, 2, "b", "TUNE", "VSS"))
            name = "unit_fixed_%g" % side if fixed else "unit_c%d_w%g" % (column, switch_width)
            cells[key] = draw_array_cell(layout, cells[side], switch, column, fixed, name)
        canvas.place(cells[key], column * pitch_x, row * pitch_y)
        if not fixed:
            ty = row * pitch_y + tune_y(column)
            canvas.box("met2", 0, ty - 0.07, width, ty + 0.07)

    # Carry psdm past both ends of each tap strip, where a row ends at the array's edge
    for row in range(rows):
        y = row * pitch_y
        canvas.box("psdm", -0.125, y - 0.03, width + 0.125, y + 0.51)
    return rows * pitch_y, (rows - 1) * pitch_y + cap_y + UNIT


def tune_lines():
    pitch_x, pitch_y, tab_y, cap_y, rows = array_geometry()
    lines = {}
    for index in range(FIXED_UNITS, FIXED_UNITS + TRIM_UNITS):
        row, column = divmod(index, ARRAY_COLUMNS)
        lines["TUNE%d" % (index - FIXED_UNITS)] = row * pitch_y + tune_y(column)
    return lines


# Blocks built from units

def draw_units(layout, canvas, units, y, width, slots, buses=(), edges=None, x_start=STRAP_COLUMN):
    """Stack units from y up, join their channels and rails through met3 columns at the slot x."""
    points, rails, bases = {}, [], []
    for unit in units:
        bases.append(y)
        rails.append(draw_unit(layout, canvas, unit, y, width, points, x_start))
        y += unit.height()
    ends = {}
    for unit, base in zip(units, bases):
        for names in unit.tracks:
            for net in names.split("|"):
                if net in slots and ((unit.rail, base, net) in points or net in buses):
                    ty = track_y(unit, base, net)
                    points.setdefault((unit.rail, base, net), []).append(slots[net])
                    via2(canvas, slots[net], ty)
                    ends.setdefault(net, []).append(ty)
    for unit, rail in zip(units, rails):
        if unit.rail in slots:
            stack(canvas, slots[unit.rail], rail, 1, 3)
            ends.setdefault(unit.rail, []).append(rail)
    for unit, base in zip(units, bases):
        draw_tracks(canvas, unit, base, width, points, set(buses), (edges or {}).get(id(unit), {}))
    return {"bases": bases, "rails": rails, "ends": ends, "top": y}


def draw_columns(canvas, slots, ends):
    for net, ys in ends.items():
        if len(ys) > 1:
            x = slots[net]
            canvas.box("met3", x - M3_WIDTH / 2, min(ys) - 0.17, x + M3_WIDTH / 2, max(ys) + 0.17)


# Slice

# Met3 columns that join the channels, placed over the terminals they serve
SLOTS = {"IN": 2.3, "p1s": 3.0, "OUTB": 3.8, "OUT": 6.0, "VDD": 22.5, "VBP": 26.3}

# Left edge of the sampler clock buffer in the slice that holds it, right of the sampler
CLOCK_BUFFER_X = 23.0
CLOCK_BUFFER_SLICE = 5


def slice_units():
    stage_p, stage_n, source_rows = stage_devices()

    # Keep the line row's channel at six tracks, so the input buffer and the bias line up with it,
    # and open the PMOS row's channel wide enough for the sampler NMOS and lanes
    return [
        Unit("n", "VSS", stage_n, ["OUTB", "VBN", "IN|OUT", "", "", ""]),
        Unit("p", "VDD", stage_p, ["OUTB", "IN", "OUT", "p1s"] + [""] * (SAMPLER_CHANNEL_TRACKS - 5)
             + ["VBP"]),
    ] + [
        Unit("p", "VDD", row, ["p1s", "VBP"]) for row in source_rows
    ]


def lane_spans(lanes, points, margin):
    """Each net's span on its lane; raises if two nets on one lane come too close."""
    spans = {}
    for index, nets in enumerate(lanes):
        taken = []
        for net in nets:
            xs = points.get(net, [])
            if not xs:
                continue
            x0, x1 = min(xs) - margin, max(xs) + margin
            for other, (o0, o1) in taken:
                if x0 < o1 + 0.14 and o0 < x1 + 0.14:
                    raise ValueError("lane %d: %s runs into %s" % (index, net, other))
            taken.append((net, (x0, x1)))
            spans[net] = (index, x0, x1)
    return spans


def sampler_frame(units, bases, rails):
    """Heights shared by the sampler and the clock buffer in the stage's PMOS channel and row."""
    return {"top_n": bases[1] + SAMPLER_N_TOP,
            "row_p": bases[1] + units[1].channel_height() + 0.66,
            "lanes": [bases[1] + y for y in SAMPLER_LANE_Y],
            "rails": {"n": rails[0], "p": rails[1]}}


def draw_rows(layout, canvas, frame, rows, lanes):
    """Place NMOS turned over below the lanes and PMOS above them, and take each terminal to its
    rail or its lane; returns the x of every lane connection by net."""
    lane_y = frame["lanes"]
    lane_of = {net: i for i, nets in enumerate(lanes) for net in nets}

    # Place the devices and take every terminal to its rail or its lane
    points = {}
    risers = []
    for kind, row in rows:
        rail = "VSS" if kind == "n" else "VDD"
        for device, x in row:
            cell, strips, gate = draw_mos(layout, device)
            if kind == "n":
                y = frame["top_n"]
                canvas.place(cell, x, y, flip=True)
                terminals = [(x + sx, y - s0 - 0.1, y - s1 + 0.1, net)
                             for (sx, s0, s1), net in zip(strips, device.strip_nets())]
                terminals.append((x + gate[0], y - gate[1], y - gate[1], device.g))
            else:
                y = frame["row_p"]
                canvas.place(cell, x, y)
                terminals = [(x + sx, y + s0 + 0.1, y + s1 - 0.1, net)
                             for (sx, s0, s1), net in zip(strips, device.strip_nets())]
                terminals.append((x + gate[0], y + gate[1], y + gate[1], device.g))
            for tx, inner, outer, net in terminals:
                if net == rail:
                    canvas.box("met1", tx - 0.115, outer, tx + 0.115, frame["rails"][kind])
                    continue
                ty = lane_y[lane_of[net]]
                canvas.box("met1", tx - 0.115, ty, tx + 0.115, inner)
                risers.append((net, tx, inner, ty))

                # Share the via of a terminal of the same net that lands beside this one
                if all(abs(tx - other) > 0.4 for other in points.get(net, [])):
                    via1(canvas, tx, ty)
                points.setdefault(net, []).append(tx)

    # Check that no riser runs into another net's riser or via
    for (net, x, y0, y1), (other, u, v0, v1) in itertools.combinations(risers, 2):
        if net != other and abs(x - u) < 0.4 and \
                min(y0, y1) - 0.3 < max(v0, v1) and min(v0, v1) - 0.3 < max(y0, y1):
            raise ValueError("%s at %.3f runs into %s at %.3f" % (net, x, other, u))
    return points


def draw_lanes(canvas, frame, lanes, points):
    lane_y = frame["lanes"]
    for net, (index, x0, x1) in lane_spans(lanes, points, 0.185).items():
        canvas.box("met2", x0, lane_y[index] - TRACK_WIDTH / 2, x1, lane_y[index] + TRACK_WIDTH / 2)


def draw_sampler(layout, canvas, units, bases, rails):
    """The sampler beside the stage: NMOS in the PMOS channel, PMOS in the PMOS row, lanes between."""
    frame = sampler_frame(units, bases, rails)
    lane_y = frame["lanes"]
    lane_of = {net: i for i, nets in enumerate(SAMPLER_LANES) for net in nets}
    (_, _, row_n), (_, _, row_p) = sampler_devices()
    points = draw_rows(layout, canvas, frame, [("n", row_n), ("p", row_p)], SAMPLER_LANES)

    # Reach the OUTB and OUT columns, and raise the clock from its leftmost gate to the spine
    for net in ("OUTB", "OUT"):
        points[net].append(SLOTS[net])
        via2(canvas, SLOTS[net], lane_y[lane_of[net]])
    draw_lanes(canvas, frame, SAMPLER_LANES, points)
    spine_y = frame["row_p"] + max(device.w for device, x in row_p) + 0.6
    clock_x = min(points["CLK"])
    clock_y = lane_y[lane_of["CLK"]]
    via2(canvas, clock_x, clock_y)
    canvas.box("met3", clock_x - M3_WIDTH / 2, clock_y - 0.17, clock_x + M3_WIDTH / 2, spine_y + 0.17)
    q = (sum(points["Q"]) / len(points["Q"]), lane_y[lane_of["Q"]])
    return {"spine_y": spine_y, "clock_x": clock_x, "clock_y": clock_y, "q": q, "frame": frame}


def draw_slice(layout):
    """Delay stage, sampler and MIM array; returns the cell, its ports and its geometry."""
    pitch_x, pitch_y, tab_y, cap_y, rows = array_geometry()
    width = ARRAY_COLUMNS * pitch_x
    canvas = Canvas(layout, "slice")
    array_top, capm_top = draw_array(layout, canvas)

    # Stack the units above the array, clear of the MIM plates
    units = slice_units()
    y = snap(max(array_top, capm_top + 1.5))
    built = draw_units(layout, canvas, units, y, width, SLOTS, ("VBP", "VBN"),
                       {id(units[0]): {"IN": "left", "OUT": "right"}})
    bases, rails, ends = built["bases"], built["rails"], built["ends"]
    draw_columns(canvas, SLOTS, ends)
    sampler = draw_sampler(layout, canvas, units, bases, rails)
    spine_y = sampler["spine_y"]

    # Tie the array's VSS lines to the stage rail at the left edge
    canvas.box("met1", 0.1, 0, 0.4, rails[0] + 0.2)

    # Bring the MIM top plates to OUTB on met4, along each row and up one column
    outb_y = track_y(units[0], bases[0], "OUTB")
    via3(canvas, SLOTS["OUTB"], outb_y)
    x_first = (pitch_x - UNIT) / 2 + UNIT / 2
    count = ARRAY_UNITS
    spine = min(range(ARRAY_COLUMNS), key=lambda c: abs(c * pitch_x + x_first - SLOTS["OUTB"]))
    for row in range(rows):
        last = max(spine, min(ARRAY_COLUMNS, count - row * ARRAY_COLUMNS) - 1)
        yc = row * pitch_y + cap_y + UNIT / 2
        canvas.box("met4", x_first - 0.2, yc - 0.2, last * pitch_x + x_first + 0.2, yc + 0.2)
    xc = spine * pitch_x + x_first
    strap_y = capm_top + 0.5
    canvas.box("met4", xc - 0.2, cap_y + UNIT / 2, xc + 0.2, strap_y + 0.2)
    x0, x1 = sorted((xc, SLOTS["OUTB"]))
    canvas.box("met4", x0 - 0.2, strap_y - 0.2, x1 + 0.2, strap_y + 0.2)
    canvas.box("met4", SLOTS["OUTB"] - 0.2, strap_y - 0.2, SLOTS["OUTB"] + 0.2, outb_y + 0.17)

    ports = {
        "IN": ("met2", 0.1, track_y(units[0], bases[0], "IN")),
        "OUT": ("met2", width - 0.1, track_y(units[0], bases[0], "OUT")),
        "CLK": ("met3", sampler["clock_x"], spine_y),
        "Q": ("met2",) + sampler["q"],
        "VBP": ("met2", 0.1, track_y(units[1], bases[1], "VBP")),
        "VBN": ("met2", 0.1, track_y(units[0], bases[0], "VBN")),
        "VDD": ("met1", 0.2, rails[1]),
        "VSS": ("met1", 0.2, rails[0]),
    }
    for name, ty in tune_lines().items():
        ports[name] = ("met2", 0.1, ty)
    geometry = {"width": width, "height": built["top"], "spine_y": spine_y, "units": units,
                "clock_x": sampler["clock_x"], "clock_y": sampler["clock_y"], "frame": sampler["frame"],
                "bases": bases, "rails": rails, "array_top": array_top, "capm_top": capm_top}
    return canvas, ports, geometry


# Input buffer and sampler clock buffer

def draw_input_buffer(layout, slice_geometry):
    """Three inverters from STOP to the first slice, in the stage's rows so the rails run on."""
    units = slice_geometry["units"]
    width = 9.0
    canvas = Canvas(layout, "input_buffer")
    n_row = [
        Mos("BN1", "n", 0.5, 0.15, 1, "sb1", "STOP", "VSS"),
        Mos("BN2", "n", 1, 0.15, 1, "sb2", "sb1", "VSS"),
        Mos("BN3", "n", 2, 0.15, 1, "tap_in", "sb2", "VSS"),
    ]
    p_row = [
        Mos("BP1", "p", 1, 0.15, 1, "sb1", "STOP", "VDD"),
        Mos("BP2", "p", 2, 0.15, 1, "sb2", "sb1", "VDD"),
        Mos("BP3", "p", 4, 0.15, 2, "tap_in", "sb2", "VDD"),
    ]
    buffer_units = [
        Unit("n", "VSS", n_row, ["", "", "tap_in", "sb2", "sb1", "STOP"], like=units[0]),
        Unit("p", "VDD", p_row, ["", "tap_in", "sb2", "sb1", "STOP"], like=units[1]),
    ]
    slots = {"STOP": 1.0, "sb1": 3.4, "sb2": 5.2, "tap_in": 7.6}
    built = draw_units(layout, canvas, buffer_units, slice_geometry["bases"][0], width, slots, (),
                       {id(buffer_units[0]): {"tap_in": "right", "STOP": "left"}}, x_start=0.2)
    draw_columns(canvas, slots, built["ends"])
    stop_y = track_y(buffer_units[0], built["bases"][0], "STOP")
    return canvas, width, {"STOP": ("met2", 0.1, stop_y)}


def draw_clock_buffer(layout, slice_geometry):
    """Two inverters from SCLK to the spine, in the free end of one slice's sampler rows."""
    canvas = Canvas(layout, "clock_buffer")
    frame = slice_geometry["frame"]
    rows = [
        ("n", [(Mos("KN1", "n", 1, 0.15, 1, "sck1", "SCLK", "VSS"), CLOCK_BUFFER_X),
               (Mos("KN2", "n", 3, 0.15, 2, "spine", "sck1", "VSS"), CLOCK_BUFFER_X + SAMPLER_PITCH)]),
        ("p", [(Mos("KP1", "p", 2, 0.15, 1, "sck1", "SCLK", "VDD"), CLOCK_BUFFER_X),
               (Mos("KP2", "p", 6, 0.15, 2, "spine", "sck1", "VDD"), CLOCK_BUFFER_X + SAMPLER_PITCH)]),
    ]
    lanes = [["SCLK"], ["sck1"], ["spine"]]
    points = draw_rows(layout, canvas, frame, rows, lanes)
    draw_lanes(canvas, frame, lanes, points)

    # Feed the spine from the output lane
    x, y = points["spine"][0], frame["lanes"][2]
    spine_y = slice_geometry["spine_y"]
    via2(canvas, x, y)
    canvas.box("met3", x - M3_WIDTH / 2, y - 0.17, x + M3_WIDTH / 2, spine_y + 0.17)
    via3(canvas, x, spine_y)
    return canvas, {"SCLK": ("met2", min(points["SCLK"]), frame["lanes"][0])}


# Bias

def draw_resistor(canvas, x0, y, length):
    """A high-resistance poly resistor along x with its two heads; returns the head centres."""
    head = 2.1
    x1 = x0 + 2 * head + length
    canvas.box("poly", x0, y - 0.175, x1, y + 0.175)
    canvas.box("polyres", x0 + head, y - 0.175, x1 - head, y + 0.175)
    for start in (x0, x1 - head):
        canvas.box("licon", start + 0.05, y - 0.095, start + 2.05, y + 0.095)
        canvas.box("li", start - 0.03, y - 0.175, start + 2.13, y + 0.175)
        contact_row(canvas, "mcon", 0.17, 0.19, y, start, start + head, 0.1)
        canvas.box("met1", start, y - 0.145, start + head, y + 0.145)
    return (x0 + head / 2, y), (x1 - head / 2, y)


def draw_mim_plate(canvas, x0, y0, side):
    """A large MIM capacitor with its top plate contacted all over."""
    canvas.box("capm", x0, y0, x0 + side, y0 + side)
    canvas.box("met3", x0 - 0.14, y0 - 0.14, x0 + side + 0.14, y0 + side + 0.14)
    canvas.box("met4", x0 + 0.1, y0 + 0.1, x0 + side - 0.1, y0 + side - 0.1)
    count = int(math.floor((side - 0.6 - 0.2) / 0.8)) + 1
    start = snap(x0 + (side - count * 0.2 - (count - 1) * 0.6) / 2)
    for i in range(count):
        for j in range(count):
            canvas.square("via3", start + 0.1 + i * 0.8, start - x0 + y0 + 0.1 + j * 0.8, 0.2)


BIAS_RESISTOR = 39.0
BIAS_CAP = 20.0
BIAS_SLOTS = {"VDD": 1.5, "VBN": 2.6, "VBP": 5.5, "VSS": 6.5}
BIAS_RESISTORS = 10


def draw_bias(layout, slice_geometry):
    """delay_bias beside the last slice, on the slices' rails and bias tracks."""
    units = slice_geometry["units"]
    canvas = Canvas(layout, "delay_bias")
    x0 = 1.3
    width = x0 + 4.2 + BIAS_RESISTOR + 1.0

    # Draw the resistors in series from VDD to VBN, folded at alternate ends
    heads = []
    pitch = 1.2
    for i in range(BIAS_RESISTORS):
        heads.append(draw_resistor(canvas, x0, 1.2 + i * pitch, BIAS_RESISTOR))
    top = 1.2 + (BIAS_RESISTORS - 1) * pitch
    x1 = x0 + 4.2 + BIAS_RESISTOR
    canvas.box("rpm", x0 - 0.3, 1.2 - 0.5, x1 + 0.3, top + 0.5)
    canvas.box("psdm", x0 - 0.11, 1.2 - 0.285, x1 + 0.11, top + 0.285)
    canvas.box("npc", x0 - 0.095, 1.2 - 0.27, x1 + 0.095, top + 0.27)
    for first in range(BIAS_RESISTORS - 1):
        side = 1 - first % 2
        hx = heads[first][side][0]
        canvas.box("met1", hx - 0.3, heads[first][side][1], hx + 0.3, heads[first + 1][side][1])

    # Place the two decoupling capacitors above the resistors
    cap_y = top + 2.4
    xcn = 4.6
    xcp = xcn + BIAS_CAP + 1.6
    draw_mim_plate(canvas, xcn, cap_y, BIAS_CAP)
    draw_mim_plate(canvas, xcp, cap_y, BIAS_CAP)
    width = max(width, xcp + BIAS_CAP + 1.0)

    # Draw the mirror devices in the stage rows
    n_row = [
        Mos("MND", "n", 4, 2, 1, "VBN", "VBN", "VSS", lvt=True),
        Mos("MNM", "n", 20, 2, 5, "VBP", "VBN", "VSS", lvt=True),
    ]
    p_row = [
        Mos("MPD", "p", 1.5, 0.35, 1, "pd", "VBP", "VDD", lvt=True),
        Mos("MPR", "p", 0.42, 0.365, 1, "VBP", "VSS", "pd"),
    ]
    bias_units = [
        Unit("n", "VSS", n_row, ["", "VBN", "", "VBP"], like=units[0]),
        Unit("p", "VDD", p_row, ["", "pd", "VSS"] + [""] * (len(units[1].tracks) - 4) + ["VBP"],
             like=units[1]),
    ]
    built = draw_units(layout, canvas, bias_units, slice_geometry["bases"][0], width, BIAS_SLOTS,
                       ("VBN", "VBP"), x_start=7.0)
    ends, rails = built["ends"], built["rails"]

    # Join the resistor chain ends, the capacitor plates and the VSS line to the columns
    vdd_head, vbn_head = heads[0][0], heads[-1][1 - side]
    stack(canvas, BIAS_SLOTS["VDD"], vdd_head[1], 1, 3)
    ends["VDD"].append(vdd_head[1])
    stack(canvas, BIAS_SLOTS["VBN"], vbn_head[1], 1, 3)
    ends["VBN"].append(vbn_head[1])
    cap_middle = cap_y + BIAS_CAP / 2
    via3(canvas, BIAS_SLOTS["VBN"], cap_middle)
    canvas.box("met4", BIAS_SLOTS["VBN"] - 0.3, cap_middle - 0.3, xcn + 1.0, cap_middle + 0.3)
    vbp_low = slice_geometry["capm_top"] + 1.5
    ends["VBP"].append(vbp_low)
    via3(canvas, BIAS_SLOTS["VBP"], vbp_low)
    canvas.box("met4", BIAS_SLOTS["VBP"] - 0.3, vbp_low - 0.3, xcp + 1.0, vbp_low + 0.3)
    canvas.box("met4", xcp + 0.4, cap_y + BIAS_CAP - 1.0, xcp + 1.0, vbp_low + 0.3)
    draw_columns(canvas, BIAS_SLOTS, ends)

    # Tie the XCN bottom plate to a VSS line under the resistors
    canvas.box("tap", 0, 0.095, width - 0.2, 0.385)
    canvas.box("psdm", 0, -0.03, width, 0.51)
    canvas.box("li", 0, 0.155, width - 0.2, 0.325)
    contact_row(canvas, "licon", 0.17, 0.17, 0.24, 0.2, width - 0.2, 0.12)
    contact_row(canvas, "mcon", 0.17, 0.19, 0.24, 0.2, width - 0.2, 0.12)
    canvas.box("met1", 0, 0, width, 0.48)
    tab_x = xcn + BIAS_CAP / 2
    canvas.box("met3", tab_x - 0.3, cap_y - 0.6, tab_x + 0.3, cap_y)
    stack(canvas, tab_x, cap_y - 0.4, 1, 3)
    canvas.box("met1", tab_x - 0.15, 0, tab_x + 0.15, cap_y - 0.4)

    # Tie the XCP bottom plate up to the VDD rail
    plate_x = xcp + BIAS_CAP - 1.0
    canvas.box("met3", plate_x - 0.3, cap_y + BIAS_CAP, plate_x + 0.3, rails[1] + 0.17)
    stack(canvas, plate_x, rails[1], 1, 3)
    return canvas, width


# Whole block

def draw_fine_tdc(layout):
    core, slice_ports, geometry = draw_slice(layout)
    pitch = geometry["width"]
    buffer, buffer_width, ports = draw_input_buffer(layout, geometry)
    bias, bias_width = draw_bias(layout, geometry)
    top = Canvas(layout, "fine_tdc")

    # Place the input buffer, the twelve slices and the bias in one row
    top.place(buffer)
    row_x = buffer_width
    for k in range(12):
        top.place(core, row_x + k * pitch, 0)
    top.place(bias, row_x + 12 * pitch, 0)

    # Run the spine over the live samplers, fed by the clock buffer near their middle
    clk_x = [row_x + k * pitch + geometry["clock_x"] for k in range(12)]
    spine_y = geometry["spine_y"]
    top.box("met4", clk_x[1] - 0.17, spine_y - 0.15, clk_x[10] + 0.17, spine_y + 0.15)
    for k in range(1, 11):
        via3(top, clk_x[k], spine_y)
    clock, clock_ports = draw_clock_buffer(layout, geometry)
    clock_x0 = row_x + CLOCK_BUFFER_SLICE * pitch
    top.place(clock, clock_x0, 0)

    # Tie the dummy samplers' clocks to VSS
    for k in (0, 11):
        stack(top, clk_x[k], geometry["rails"][0], 1, 3)
        top.box("met3", clk_x[k] - M3_WIDTH / 2, geometry["rails"][0] - 0.17,
                clk_x[k] + M3_WIDTH / 2, geometry["clock_y"] + 0.17)

    # Label the ports
    for name, (layer, x, y) in ports.items():
        top.label(layer, name, x, y)
    for name, (layer, x, y) in clock_ports.items():
        top.label(layer, name, clock_x0 + x, y)
    for name, (layer, x, y) in slice_ports.items():
        if name.startswith("TUNE") or name in ("VDD", "VSS"):
            top.label(layer, name, row_x + x, y)
    layer, x, y = slice_ports["Q"]
    for k in range(1, 11):
        top.label(layer, "Q%d" % k, row_x + k * pitch + x, y)
    return top, row_x + 12 * pitch + bias_width


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write_fine_tdc(path):
    layout = new_layout()
    top, width = draw_fine_tdc(layout)

    # Refuse to write a layout that breaks the implant enclosure
    found = implant_enclosure.markers(layout, top.cell)
    if implant_enclosure.report(found, top.cell.name):
        raise SystemExit("layout: %s not written" % path)
    layout.write(path)
    box = top.cell.dbbox()
    print("layout: wrote %s (%.1f x %.1f um)" % (path, box.width(), box.height()))


def write_slice(path):
    layout = new_layout()
    core, ports, geometry = draw_slice(layout)
    top = Canvas(layout, "tdc_slice")
    top.place(core)
    for name, (layer, x, y) in ports.items():
        top.label(layer, name, x, y)
    layout.write(path)
    print("layout: wrote %s (%.1f x %.1f um)" % (path, geometry["width"], geometry["height"]))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="build/layout/fine_tdc.gds")
    parser.add_argument("--slice", help="write the slice alone to this GDS")
    arguments = parser.parse_args()
    path = arguments.slice or arguments.output
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    if arguments.slice:
        write_slice(path)
    else:
        write_fine_tdc(path)
