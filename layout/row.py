#!/usr/bin/env python3
"""Critical row layout"""

import argparse
import pathlib

import gdstk

# device sizes of mlsa, follow_latch and ml_precharge, um (a finger's width for multi-finger devices)
MLSA_INPUT_W = 0.15
MLSA_INPUT_L = 0.25
MLSA_LOAD_W = 0.52
MLSA_LOAD_L = 0.50
MLSA_LOAD_FINGERS = 6
MLSA_LOAD_SWITCH_W = 0.15
MLSA_RESET_W = 0.15
MLSA_INV_P_W = 0.15
MLSA_INV_N_W = 0.30
MLSA_INV_L = 0.25
MLSA_REGEN_W = 0.15
MLSA_FB_SWITCH_W = 0.30
MLSA_FB_SOURCE_W = 0.30
MLSA_CLAMP_W = 0.30
MLSA_KICK_W = 0.15
MLSA_KICK_L = 0.30
LATCH_INPUT_P_W = 0.45
LATCH_INPUT_N_W = 0.15
LATCH_FORWARD_P_W = 0.15
LATCH_FORWARD_N_W = 0.30
LATCH_KEEP_W = 0.15
LATCH_OUT_P_W = 0.45
LATCH_OUT_N_W = 0.30
LATCH_L = 0.13
PRE_HOLD_W = 0.15
PRE_SOURCE_W = 0.50
PRE_SOURCE_L = 0.50
PRE_SWITCH_W = 0.15

# Rows of the latch and the feedback devices are spaced for widths up to this, so those sizes can grow
# without a redraw.
WIDE_ROOM = 0.45

BITS = 16
CELL_PITCH = 3.40

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0),
    "via3": (49, 0), "m4": (50, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2)}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Pen:
    """Draws rectangles into a cell through a shift, an optional mirror in y (flip) and an optional
    mirror in x."""

    def __init__(self, cell, dx=0.0, dy=0.0, flip=False, mirror=False):
        self.cell, self.dx, self.dy, self.flip, self.mirror = cell, dx, dy, flip, mirror

    def at(self, dx=0.0, dy=0.0, flip=False, mirror=False):
        return Pen(self.cell, self.dx + (-dx if self.mirror else dx), self.dy + (-dy if self.flip else dy),
                   self.flip != flip, self.mirror != mirror)

    def point(self, x, y):
        return snap(self.dx + (-x if self.mirror else x)), snap(self.dy + (-y if self.flip else y))

    def rect(self, layer, x0, y0, x1, y1):
        ax, ay = self.point(x0, y0)
        bx, by = self.point(x1, y1)
        layer, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((min(ax, bx), min(ay, by)), (max(ax, bx), max(ay, by)),
                                      layer=layer, datatype=datatype))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, metal, text, x, y, width=0.2, height=0.2):
        self.box_pin(metal, x, y, width, height)
        px, py = self.point(x, y)
        layer, datatype = PIN[metal]
        self.cell.add(gdstk.Label(text, (px, py), layer=layer, texttype=datatype))

    def box_pin(self, metal, x, y, width, height):
        ax, ay = self.point(x - width / 2, y - height / 2)
        bx, by = self.point(x + width / 2, y + height / 2)
        layer, datatype = PIN[metal]
        self.cell.add(gdstk.rectangle((min(ax, bx), min(ay, by)), (max(ax, bx), max(ay, by)),
                                      layer=layer, datatype=datatype))


# contacts and vias
# Every cut gets 0.05 um of metal on two opposite sides (the endcap rules) and the minimum on the others.

def cont(pen, x, y, pad="v", poly=False):
    pen.box("cont", x, y, 0.16, 0.16)
    if pad == "v":
        pen.box("m1", x, y, 0.16, 0.26)
    elif pad == "h":
        pen.box("m1", x, y, 0.26, 0.16)
    if poly:
        pen.box("poly", x, y, 0.30, 0.30)


def via(pen, level, x, y, below=None, above=None):
    """Via1, Via2 or Via3 at (x, y); below/above give each metal pad as (width, height) or None."""
    cut = {1: "via1", 2: "via2", 3: "via3"}[level]
    lower = {1: "m1", 2: "m2", 3: "m3"}[level]
    upper = {1: "m2", 2: "m3", 3: "m4"}[level]
    pen.box(cut, x, y, 0.19, 0.19)
    if below:
        pen.box(lower, x, y, *below)
    if above:
        pen.box(upper, x, y, *above)


def poly_to_m2(pen, x, y, m2=(0.20, 0.29)):
    """Poly contact with Via1 on top."""
    pen.box("cont", x, y, 0.16, 0.16)
    pen.box("poly", x, y, 0.30, 0.30)
    pen.box("m1", x, y, 0.29, 0.32)
    via(pen, 1, x, y, above=m2)


def wire(pen, layer, x0, y0, x1, y1, width):
    """Straight horizontal or vertical wire, centred on its end points."""
    half = width / 2
    if y0 == y1:
        pen.rect(layer, min(x0, x1), y0 - half, max(x0, x1), y0 + half)
    else:
        pen.rect(layer, x0 - half, min(y0, y1), x0 + half, max(y0, y1))


def strip(pen, items, bottom, align="bottom"):
    """Activ of one diffusion strip and its S/D contacts.

    items run left to right as ("c", x) for a contacted terminal and ("g", x, w) for a gate.
    A gate narrower than a contact region gets a dog-bone, with the wide part 0.07 um from the
    poly, which is the kit's own rule for small widths. Returns the y of the contact row.
    """
    region = max(0.30, max(item[2] for item in items if item[0] == "g"))

    def span(width):
        if align == "bottom":
            return bottom, bottom + width
        middle = bottom + region / 2
        return middle - width / 2, middle + width / 2

    for index, item in enumerate(items):
        if item[0] != "g":
            continue
        left = items[index - 1][1] if index > 0 else item[1] - 0.25
        right = items[index + 1][1] if index + 1 < len(items) else item[1] + 0.25
        y0, y1 = span(item[2])
        pen.rect("activ", left, y0, right, y1)
    y0, y1 = span(region)
    for item in items:
        if item[0] == "c":
            pen.rect("activ", item[1] - 0.15, y0, item[1] + 0.15, y1)
            pen.box("cont", item[1], (y0 + y1) / 2, 0.16, 0.16)
    return (y0 + y1) / 2


def gate(pen, x, length, y0, y1):
    pen.rect("poly", x - length / 2, y0, x + length / 2, y1)


# ternary cell
# Cell A is drawn in its own frame (vss rail at y = 0, vdd rail above); cell B is the same
# drawing mirrored about the vdd rail and moved right by one track, so that its bitline
# contacts get their own tracks.

VDD_Y = 3.08
VSS_TOP_Y = 2 * VDD_Y
B_SHIFT = 0.42
TRACKS = {"bla": -1.27, "blb": -0.85, "sl": -0.43, "slb": 0.83, "blab": 1.27, "blbb": 1.69}
ML_X = 0.16
ML_Y = -1.20
# The ML line lies on the cell's lower edge, 0.43 um from the search-line pads, to cut its coupling to them.
ML_LINE_Y = -2.52
CELL_BOTTOM = -2.60
CELL_TOP = VSS_TOP_Y + 0.20
WL_Y = 0.515
Q_VIA_X = {"a": -0.14, "b": 0.46}
COMPARE_GATE_Y = -0.50


def six_t(pen, q_via_x):
    """One 6T cell; returns nothing, q is brought to Metal2 at (q_via_x, 1.55)."""
    n_bottom, p_bottom = 1.00, 2.40
    xs = {"c0": -1.27, "g1": -0.985, "c1": -0.70, "g2": -0.35, "c2": 0.0, "g3": 0.35,
          "c3": 0.70, "g4": 0.985, "c4": 1.27}

    # pull-down and access strip
    n_y = strip(pen, [("c", xs["c0"]), ("g", xs["g1"], 0.20), ("c", xs["c1"]), ("g", xs["g2"], 0.30),
                      ("c", xs["c2"]), ("g", xs["g3"], 0.30), ("c", xs["c3"]), ("g", xs["g4"], 0.20),
                      ("c", xs["c4"])], n_bottom)

    # pull-up strip
    p_y = strip(pen, [("c", xs["c1"]), ("g", xs["g2"], 0.15), ("c", xs["c2"]), ("g", xs["g3"], 0.15),
                      ("c", xs["c3"])], p_bottom)
    pen.rect("psd", -1.03, 2.10, 1.03, 2.88)

    # gates
    y_lo, y_hi = 1.55, 2.00
    for name in ("g1", "g4"):
        gate(pen, xs[name], 0.13, WL_Y, n_bottom + 0.20 + 0.18)
    gate(pen, xs["g2"], 0.13, n_bottom - 0.18, y_hi)
    gate(pen, xs["g2"], 0.20, y_hi, p_bottom + 0.15 + 0.18)
    gate(pen, xs["g3"], 0.13, n_bottom - 0.18, y_lo)
    gate(pen, xs["g3"], 0.20, y_lo, p_bottom + 0.15 + 0.18)
    cont(pen, xs["g2"], y_hi, "v", poly=True)
    cont(pen, xs["g3"], y_lo, "v", poly=True)

    # wordline poly, continuous along the row
    pen.rect("poly", -CELL_PITCH / 2, WL_Y - 0.08, CELL_PITCH / 2, WL_Y + 0.08)

    # storage nodes: straps from the pull-down to the pull-up, jumpers to the opposite gate
    for x in (xs["c1"], xs["c3"]):
        pen.rect("m1", x - 0.08, n_y - 0.13, x + 0.08, p_y + 0.13)
    pen.rect("m1", xs["c1"], y_lo - 0.08, xs["g3"] + 0.08, y_lo + 0.08)
    pen.rect("m1", xs["g2"] - 0.08, y_hi - 0.08, xs["c3"], y_hi + 0.08)
    via(pen, 1, q_via_x, y_lo, above=(0.20, 0.29))
    pen.rect("m1", q_via_x - 0.145, y_lo - 0.105, xs["g3"] + 0.08, y_lo + 0.105)

    # supplies
    pen.rect("m1", -0.13, 0.0, 0.13, n_y + 0.08)
    pen.rect("m1", -0.13, p_y - 0.08, 0.13, VDD_Y)

    # bitlines up to their Metal3 tracks
    for x in (xs["c0"], xs["c4"]):
        pen.box("m1", x, n_y, 0.21, 0.45)
        via(pen, 1, x, n_y, above=(0.20, 0.75))
        via(pen, 2, x, n_y)

    # wordline contact for a metal label
    cont(pen, -1.60, WL_Y, None, poly=True)
    pen.box("m1", -1.60, WL_Y, 0.30, 0.32)


def rails(pen, x0, x1):
    """vss rails with their substrate ties, vdd rail with its well tie, NWell."""
    for y in (0.0, VSS_TOP_Y):
        pen.rect("activ", x0, y - 0.15, x1, y + 0.15)
        pen.rect("psd", x0, y - 0.18, x1, y + 0.18)
        pen.rect("m1", x0, y - 0.15, x1, y + 0.15)
    pen.rect("activ", x0, VDD_Y - 0.15, x1, VDD_Y + 0.15)
    pen.rect("m1", x0, VDD_Y - 0.15, x1, VDD_Y + 0.15)
    pen.rect("nwell", x0, 2.09, x1, VSS_TOP_Y - 2.09)


def rail_end(pen, x, side):
    """NWell and pSD past the end of the rails' ties."""
    pen.rect("nwell", x, 2.09, x + side * 0.40, VSS_TOP_Y - 2.09)
    for y in (0.0, VSS_TOP_Y):
        pen.rect("psd", x, y - 0.18, x + side * 0.10, y + 0.18)


def rail_ties(pen, xs):
    for x in xs:
        for y in (0.0, VDD_Y, VSS_TOP_Y):
            pen.box("cont", x, y, 0.16, 0.16)


def compare(pen):
    """Both compare stacks in one strip with the ML drain shared in the middle."""
    k0, csa, cda, k2, cdb, csb, k4 = -0.745, -0.455, -0.14, ML_X, 0.46, 0.775, 1.065
    top = strip(pen, [("c", k0), ("g", csa, 0.22), ("g", cda, 0.22), ("c", k2), ("g", cdb, 0.22),
                      ("g", csb, 0.22), ("c", k4)], ML_Y - 0.15, align="center")
    w_top, w_bottom = ML_Y + 0.11, ML_Y - 0.11

    # data gates up to the storage nodes, search gates down to the search lines
    for x in (cda, cdb):
        gate(pen, x, 0.13, w_bottom - 0.18, COMPARE_GATE_Y)
        pen.box("cont", x, COMPARE_GATE_Y, 0.16, 0.16)
        pen.box("poly", x, COMPARE_GATE_Y, 0.30, 0.30)
        pen.box("m1", x, COMPARE_GATE_Y, 0.29, 0.32)
        via(pen, 1, x, COMPARE_GATE_Y, above=(0.20, 0.29))
    for x, track in ((csa, TRACKS["sl"]), (csb, TRACKS["slb"])):
        gate(pen, x, 0.13, -1.85, w_top + 0.18)
        pen.box("poly", track, -1.85, 0.30, 0.30)
        pen.rect("poly", min(x, track) - 0.065, -1.85 - 0.065, max(x, track) + 0.065, -1.85 + 0.065)
        pen.box("cont", track, -1.85, 0.16, 0.16)
        pen.box("m1", track, -1.85, 0.30, 0.32)
        via(pen, 1, track, -1.85)
        pen.rect("m2", track - 0.10, -1.995, track + 0.10, -1.245)
        via(pen, 2, track, -1.85)

    # vss ends up to the rail
    for x in (k0, k4):
        pen.rect("m1", x - 0.13, top - 0.08, x + 0.13, 0.0)

    # match line up to Metal4
    # match line down to its Metal1 line under the cell
    # The ML stays on Metal1 with no via stack, because a stack's landing pads sit beside the
    # search-line tracks and coupled about 0.1 fF per cell to each of them.
    pen.rect("m1", k2 - 0.08, ML_LINE_Y, k2 + 0.08, top + 0.13)


def tcam_cell(library):
    cell = library.new_cell("tcam_cell")
    pen = Pen(cell)
    half = CELL_PITCH / 2
    rails(pen, -half, half)
    rail_ties(pen, (-1.20, -0.40, 0.40, 1.20))
    six_t(pen, Q_VIA_X["a"])
    six_t(pen.at(B_SHIFT, VSS_TOP_Y, flip=True), Q_VIA_X["b"] - B_SHIFT)
    compare(pen)

    # storage nodes down to the data gates
    wire(pen, "m2", Q_VIA_X["a"], 1.55, Q_VIA_X["a"], COMPARE_GATE_Y, 0.20)
    wire(pen, "m2", Q_VIA_X["b"], VSS_TOP_Y - 1.55, Q_VIA_X["b"], COMPARE_GATE_Y, 0.20)

    # column tracks and the match line
    for x in TRACKS.values():
        pen.rect("m3", x - 0.10, CELL_BOTTOM, x + 0.10, CELL_TOP)
    pen.rect("m1", -half, ML_LINE_Y - 0.08, half, ML_LINE_Y + 0.08)
    return cell


def label_cell(cell):
    pen = Pen(cell)
    for name, x in TRACKS.items():
        pen.label("m3", name, x, CELL_TOP - 0.3)
    pen.label("m1", "ml", 0.9, ML_LINE_Y, height=0.16)
    pen.label("m1", "vss", 0.8, 0.0)
    pen.label("m1", "vss", 0.8, VSS_TOP_Y)
    pen.label("m1", "vdd", 0.8, VDD_Y)
    pen.label("m1", "wl", -1.60, WL_Y)
    pen.label("m1", "wl", -1.60 + B_SHIFT, VSS_TOP_Y - WL_Y)


# sense block: ml_precharge, mlsa and its follow_latch as one compact cell
# Every device is a short strip with vertical gates, and the strips are stacked so that seb_l, rst_l and the
# feedback node each run as one poly column. The block is drawn with its vss rail at y = 0 and its rows
# upward, and is placed mirrored and flipped, so that the input's outer ML contact meets the ML line.

SEB_X = 0.0
RST_X = -0.60
FB_X = 0.60
FB_SOURCE_X = 1.20
LOAD_PITCH = 0.88
INPUT_PITCH = 0.72
BLOCK_ML_X = -3.06
BLOCK_GAP = 1.00
KICK_X = -4.10

# N rows, the sense bar and the load row
HOLD_Y = 1.00
ML_BAR_Y = 1.25
KICK_Y = 1.53
INPUT_Y = 1.80
SENSE_BAR_Y = INPUT_Y + 0.585
LOAD_Y = 3.12

# P rows above the load row and the latch rows, each gap the least that its contacts and wells allow
FB_CONTACT_Y = LOAD_Y + WIDE_ROOM / 2 + 0.24
SWITCH_Y = FB_CONTACT_Y + 0.22 + WIDE_ROOM / 2
SOURCE_Y = SWITCH_Y + WIDE_ROOM / 2 + 0.21 + PRE_SOURCE_W / 2
LATCH_P_Y = SOURCE_Y + PRE_SOURCE_W / 2 + 0.54 + WIDE_ROOM / 2
LATCH_N_Y = LATCH_P_Y + WIDE_ROOM / 2 + 0.895 + WIDE_ROOM / 2
TOP_RAIL_Y = LATCH_N_Y + WIDE_ROOM / 2 + 0.70

# latch columns
# The rows run in opposite orders about the feedback column, so that seb_l and se_l each pass straight
# through both rows.
LATCH_SB_DRAIN_X = -1.32
LATCH_FORWARD_X = -0.96
LATCH_RAIL_X = -0.66
LATCH_KEEP_N_X = -0.36
LATCH_S_N_X = 0.30
LATCH_S_P_X = 0.90
LATCH_SE_X = 1.20
LATCH_RAIL2_X = 1.50
LATCH_SB_X = 1.80
LATCH_VDD2_X = 2.10
LATCH_Q_N_X = 2.10
LATCH_OUT_P_X = 2.40
LATCH_Q_P_X = 2.70

ML_DROP_X = 2.55
SPINE_X = 2.95
BLOCK_RIGHT = 3.40


def mos_row(pen, y, items):
    """One diffusion strip centred on y; items run left to right as ("c", x) for a contact and
    ("g", x, width, length) for a gate. A contact region is as tall as its wider gate, at least 0.30 um."""
    for index, item in enumerate(items):
        if item[0] == "g":
            _, x, width, length = item
            pen.rect("activ", items[index - 1][1], y - width / 2, items[index + 1][1], y + width / 2)
            gate(pen, x, length, y - width / 2 - 0.18, y + width / 2 + 0.18)
            continue
        x = item[1]
        widths = [items[i][2] for i in (index - 1, index + 1) if 0 <= i < len(items) and items[i][0] == "g"]
        height = max([0.30] + widths)
        pen.rect("activ", x - 0.15, y - height / 2, x + 0.15, y + height / 2)
        pen.box("cont", x, y, 0.16, 0.16)
        pen.box("m1", x, y, 0.16, 0.26)


def gate_contact(pen, x, y, width=0.29, height=0.32):
    cont(pen, x, y, None, poly=True)
    pen.box("m1", x, y, width, height)


def column(pen, x, length, y0, y1):
    pen.rect("poly", x - length / 2, min(y0, y1), x + length / 2, max(y0, y1))


def via_m1(pen, x, y, lower="v", upper="v"):
    """Via1 with Metal1 and Metal2 pads, each upright (v) or lying (h), of the minimum area."""
    size = {"v": (0.26, 0.36), "h": (0.36, 0.26)}
    via(pen, 1, x, y, below=size[lower], above=size[upper])


def m1(pen, points):
    """Metal1 path of minimum width through the given corners."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        pen.rect("m1", min(x0, x1) - 0.08, min(y0, y1) - 0.08, max(x0, x1) + 0.08, max(y0, y1) + 0.08)


def m2(pen, points):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        pen.rect("m2", min(x0, x1) - 0.10, min(y0, y1) - 0.10, max(x0, x1) + 0.10, max(y0, y1) + 0.10)


def tap_rail(pen, y, x0, x1, ptap=True):
    """Metal1 rail with its substrate or well tie underneath."""
    pen.rect("m1", x0, y - 0.15, x1, y + 0.15)
    pen.rect("activ", x0, y - 0.15, x1, y + 0.15)
    if ptap:
        pen.rect("psd", x0 - 0.03, y - 0.18, x1 + 0.03, y + 0.18)
    x = x0 + 0.25
    while x < x1 - 0.20:
        pen.box("cont", x, y, 0.16, 0.16)
        x += 0.68


def sense_core(pen):
    """Hold-low stack, input, release kick, reset stack, inverter and clamp in the N rows; load, load switch,
    regenerative pull-up and feedback source in the load row."""
    load_gates = [-2.375 - LOAD_PITCH * k for k in range(MLSA_LOAD_FINGERS)]
    load_contacts = [-1.935] + [gate - LOAD_PITCH / 2 for gate in load_gates]
    input_gates = [-1.26 - INPUT_PITCH * k for k in range(3)]
    inverter_n, inverter_p = 0.66, -1.575
    inverter_n_contact = 0.45
    clamp_fd, clamp_gate, clamp_ml = 1.58, 1.88, 2.18

    # hold-low stack
    mos_row(pen, HOLD_Y, [("c", -0.90), ("g", RST_X, PRE_HOLD_W, 0.13), ("g", SEB_X, PRE_HOLD_W, 0.13),
                          ("c", 0.30)])

    # input fingers, sense reset stack and inverter NMOS on one strip, clamp beside it
    row = [("c", BLOCK_ML_X)]
    for x in reversed(input_gates):
        row += [("g", x, MLSA_INPUT_W, MLSA_INPUT_L), ("c", x + INPUT_PITCH / 2)]
    row += [("g", RST_X, MLSA_RESET_W, 0.13), ("g", SEB_X, MLSA_RESET_W, 0.13), ("c", 0.30),
            ("g", inverter_n, MLSA_INV_N_W, MLSA_INV_L), ("c", 1.07)]
    mos_row(pen, INPUT_Y, row)
    mos_row(pen, INPUT_Y, [("c", clamp_fd), ("g", clamp_gate, MLSA_CLAMP_W, 0.13), ("c", clamp_ml)])

    # load fingers with the inverter PMOS on their last supply contact, then the load switch, pull-up and
    # feedback source
    row = []
    for contact, gate_x in zip(load_contacts[::-1], load_gates[::-1]):
        row += [("c", contact), ("g", gate_x, MLSA_LOAD_W, MLSA_LOAD_L)]
    row += [("c", load_contacts[0]), ("g", inverter_p, MLSA_INV_P_W, MLSA_INV_L), ("c", -1.215)]
    mos_row(pen, LOAD_Y, row)
    mos_row(pen, LOAD_Y, [("c", -0.30), ("g", SEB_X, MLSA_LOAD_SWITCH_W, 0.13), ("c", 0.30),
                          ("g", FB_X, MLSA_REGEN_W, 0.13), ("c", 0.90),
                          ("g", FB_SOURCE_X, MLSA_FB_SOURCE_W, 0.13), ("c", clamp_fd)])

    # seb_l and rst_l columns, contacted under the hold-low row
    column(pen, RST_X, 0.13, HOLD_Y - 0.48, INPUT_Y + MLSA_RESET_W / 2 + 0.18)
    gate_contact(pen, SEB_X, HOLD_Y - 0.48)
    gate_contact(pen, RST_X, HOLD_Y - 0.48)

    # input gates joined under their row, contacted below the bar
    bar_y, vref_x, vref_y = INPUT_Y - 0.40, -2.34, HOLD_Y
    for gate_x in input_gates:
        column(pen, gate_x, MLSA_INPUT_L, bar_y, INPUT_Y)
    pen.rect("poly", input_gates[-1] - MLSA_INPUT_L / 2, bar_y - 0.10, input_gates[0] + MLSA_INPUT_L / 2,
             bar_y + 0.10)
    column(pen, vref_x, 0.30, vref_y, bar_y)
    gate_contact(pen, vref_x, vref_y)

    # release kick past the outer ML contact, under the edge of cell 0
    # Its gate reaches ld on Metal2, because the cells' ML line on Metal1 lies between it and the load row.
    # 0.37 um keeps the narrow gate's poly 0.07 um from the contacts' wider diffusion (Gat.d)
    kick_contacts = (KICK_X - 0.37, KICK_X + 0.37)
    # the gate contact stays where a 0.50 um gate put it, clear of the contacts' Metal1 pads
    kick_gate_y = KICK_Y + max(MLSA_KICK_W, 0.50) / 2 + 0.24
    mos_row(pen, KICK_Y, [("c", kick_contacts[0]), ("g", KICK_X, MLSA_KICK_W, MLSA_KICK_L), ("c", kick_contacts[1])])
    column(pen, KICK_X, MLSA_KICK_L, KICK_Y, kick_gate_y)
    poly_to_m2(pen, KICK_X, kick_gate_y)
    m2(pen, [(KICK_X, kick_gate_y), (load_contacts[3], kick_gate_y), (load_contacts[3], LOAD_Y)])
    for x in kick_contacts:
        m1(pen, [(x, KICK_Y), (x, 0.0)])

    # sense node: both input drains, the load switch and pull-up drain and both inverter gates on one bar
    column(pen, inverter_p, MLSA_INV_L, SENSE_BAR_Y, LOAD_Y)
    column(pen, inverter_n, MLSA_INV_L, INPUT_Y, SENSE_BAR_Y)
    gate_contact(pen, inverter_p, SENSE_BAR_Y, 0.16, 0.26)
    # The NMOS gate is contacted on its left side, at the P-side riser, so the bar stops short of the
    # feedback drain's riser.
    gate_contact(pen, inverter_n_contact, SENSE_BAR_Y, 0.16, 0.26)
    m1(pen, [(-2.34, INPUT_Y), (-2.34, SENSE_BAR_Y), (inverter_n_contact, SENSE_BAR_Y)])
    m1(pen, [(-0.90, INPUT_Y), (-0.90, SENSE_BAR_Y)])
    m1(pen, [(0.30, LOAD_Y), (0.30, SENSE_BAR_Y)])

    # feedback node: inverter NMOS drain to the feedback source gate under the load row, inverter PMOS drain
    # to the pull-up gate over it, the two gates joined over the fs contact
    column(pen, FB_SOURCE_X, 0.13, SENSE_BAR_Y, FB_CONTACT_Y)
    gate_contact(pen, FB_SOURCE_X, SENSE_BAR_Y)
    m1(pen, [(1.07, INPUT_Y), (1.07, SENSE_BAR_Y), (FB_SOURCE_X, SENSE_BAR_Y)])
    pen.rect("poly", FB_X - 0.065, FB_CONTACT_Y - 0.065, FB_SOURCE_X + 0.065, FB_CONTACT_Y + 0.065)
    gate_contact(pen, FB_X, FB_CONTACT_Y, 0.26, 0.16)
    m1(pen, [(-1.215, LOAD_Y), (-1.215, FB_CONTACT_Y), (FB_X, FB_CONTACT_Y)])

    # match line: entry from the ML line, then input sources, the hold-low drain, the clamp and the precharge
    # switch on Metal2 under the input row and up the right edge
    # The bar is on Metal2 because on Metal1 it ran 0.19 um under the sense contacts.
    m1(pen, [(BLOCK_ML_X, ML_BAR_Y), (BLOCK_ML_X, -ML_LINE_Y)])
    m1(pen, [(-1.62, INPUT_Y), (-1.62, ML_BAR_Y)])
    m1(pen, [(-0.90, HOLD_Y), (-0.90, ML_BAR_Y)])
    for x in (BLOCK_ML_X, -1.62, -0.90):
        via_m1(pen, x, ML_BAR_Y)
    via_m1(pen, clamp_ml, INPUT_Y, "h", "v")
    via_m1(pen, 0.30, SOURCE_Y, "h", "h")
    m2(pen, [(BLOCK_ML_X, ML_BAR_Y), (ML_DROP_X, ML_BAR_Y), (ML_DROP_X, SOURCE_Y), (0.30, SOURCE_Y)])
    pen.rect("m2", clamp_ml - 0.13, INPUT_Y - 0.18, ML_DROP_X + 0.10, INPUT_Y + 0.18)

    # feedback drain on Metal2
    via_m1(pen, clamp_fd, LOAD_Y, "h", "v")
    via_m1(pen, clamp_fd, INPUT_Y, "h", "v")
    m2(pen, [(clamp_fd, LOAD_Y), (clamp_fd, INPUT_Y)])

    # clamp gate to the vddml spine
    column(pen, clamp_gate, 0.13, INPUT_Y, SENSE_BAR_Y)
    gate_contact(pen, clamp_gate, SENSE_BAR_Y)
    m1(pen, [(clamp_gate, SENSE_BAR_Y), (SPINE_X, SENSE_BAR_Y)])

    # load gates joined by a bar over the row, which runs on to the precharge source gate
    bias_y = LOAD_Y + 0.65
    for gate_x in load_gates:
        column(pen, gate_x, MLSA_LOAD_L, LOAD_Y, bias_y)
    pen.rect("poly", load_gates[-1] - MLSA_LOAD_L / 2, bias_y - 0.10, -0.84 + PRE_SOURCE_L / 2, bias_y + 0.10)
    column(pen, -0.84, PRE_SOURCE_L, bias_y, SOURCE_Y)
    gate_contact(pen, load_gates[-1], bias_y)
    pen.label("m1", "vbias", load_gates[-1], bias_y)

    # load node on Metal2 over the row
    ld_y = LOAD_Y + 0.77
    for x in [-0.30] + load_contacts[1::2]:
        via_m1(pen, x, LOAD_Y, "h", "v")
        m2(pen, [(x, LOAD_Y), (x, ld_y)])
    m2(pen, [(load_contacts[-2], ld_y), (-0.30, ld_y)])

    # load supply contacts up to the vddml rail
    for x in load_contacts[0::2]:
        m1(pen, [(x, LOAD_Y), (x, SOURCE_Y)])

    # vss of the reset stack and the inverter, and of the hold-low stack
    m1(pen, [(0.30, INPUT_Y), (0.30, HOLD_Y), (0.65, HOLD_Y), (0.65, 0.0)])

    pen.label("m1", "seb_l", SEB_X, HOLD_Y - 0.48)
    pen.label("m1", "rst_l", RST_X, HOLD_Y - 0.48)
    pen.label("m1", "vref", vref_x, vref_y)
    return load_contacts[-1] - 0.15


def sense_supply(pen):
    """Feedback switch and precharge rows on the seb_l column."""
    # feedback switch, its fs contact reached from the load row on Metal2
    mos_row(pen, SWITCH_Y, [("c", -0.30), ("g", SEB_X, MLSA_FB_SWITCH_W, 0.13), ("c", 0.30)])
    via_m1(pen, 0.90, LOAD_Y, "h", "v")
    via_m1(pen, 0.30, SWITCH_Y, "h", "h")
    m2(pen, [(0.90, LOAD_Y), (0.90, SWITCH_Y), (0.30, SWITCH_Y)])

    # precharge source and switch
    mos_row(pen, SOURCE_Y, [("c", -1.28), ("g", -0.84, PRE_SOURCE_W, PRE_SOURCE_L), ("c", -0.30),
                            ("g", SEB_X, PRE_SWITCH_W, 0.13), ("c", 0.30)])
    pen.box("m1", -0.30, SOURCE_Y, 0.36, 0.26)

    # supplies to the vddml rail
    m1(pen, [(-0.30, SWITCH_Y), (-1.28, SWITCH_Y), (-1.28, SOURCE_Y)])


def follow_latch(pen):
    """Latch PMOS and NMOS rows with the seb_l, feedback and se_l columns running through."""
    p_row = [("c", LATCH_SB_DRAIN_X), ("g", LATCH_FORWARD_X, LATCH_FORWARD_P_W, LATCH_L), ("c", LATCH_RAIL_X),
             ("g", SEB_X, LATCH_INPUT_P_W, LATCH_L), ("g", FB_X, LATCH_INPUT_P_W, LATCH_L), ("c", LATCH_S_P_X),
             ("g", LATCH_SE_X, LATCH_KEEP_W, LATCH_L), ("g", LATCH_SB_X, LATCH_KEEP_W, LATCH_L), ("c", LATCH_VDD2_X),
             ("g", LATCH_OUT_P_X, LATCH_OUT_P_W, LATCH_L), ("c", LATCH_Q_P_X)]
    n_row = [("c", LATCH_SB_DRAIN_X), ("g", LATCH_FORWARD_X, LATCH_FORWARD_N_W, LATCH_L), ("c", LATCH_RAIL_X),
             ("g", LATCH_KEEP_N_X, LATCH_KEEP_W, LATCH_L), ("g", SEB_X, LATCH_KEEP_W, LATCH_L), ("c", LATCH_S_N_X),
             ("g", FB_X, LATCH_INPUT_N_W, LATCH_L), ("g", LATCH_SE_X, LATCH_INPUT_N_W, LATCH_L),
             ("c", LATCH_RAIL2_X), ("g", LATCH_SB_X, LATCH_OUT_N_W, LATCH_L), ("c", LATCH_Q_N_X)]
    mos_row(pen, LATCH_P_Y, p_row)
    mos_row(pen, LATCH_N_Y, n_row)
    gap = LATCH_P_Y + WIDE_ROOM / 2
    s_y, sb_y, q_y, out_y = gap + 0.22, gap + 0.64, gap + 0.45, gap + 0.20

    # columns through both rows: seb_l, the feedback node, se_l, the forward inverter and one sb pair
    column(pen, SEB_X, 0.13, HOLD_Y - 0.48, LATCH_N_Y)
    column(pen, FB_X, 0.13, LOAD_Y, LATCH_N_Y)
    for x in (LATCH_FORWARD_X, LATCH_SB_X):
        column(pen, x, LATCH_L, LATCH_P_Y, LATCH_N_Y)

    # se_l contacted over the NMOS row
    se_y = LATCH_N_Y + WIDE_ROOM / 2 + 0.22
    se_contact_x = LATCH_SE_X - 0.10
    column(pen, LATCH_SE_X, LATCH_L, LATCH_P_Y, se_y)
    gate_contact(pen, se_contact_x, se_y, 0.16, 0.26)
    pen.rect("m1", se_contact_x - 0.40, se_y - 0.105, se_contact_x + 0.08, se_y + 0.105)
    pen.label("m1", "se_l", se_contact_x, se_y, width=0.16)

    # storage node: both input drains to the forward inverter's gate
    m1(pen, [(LATCH_S_P_X, LATCH_P_Y), (LATCH_S_P_X, s_y), (LATCH_FORWARD_X, s_y)])
    m1(pen, [(LATCH_S_N_X, s_y), (LATCH_S_N_X, LATCH_N_Y)])
    gate_contact(pen, LATCH_FORWARD_X, s_y, 0.16, 0.26)

    # sb: forward drains to the keeper and output gates on Metal2
    # Both gate contacts sit off their columns, clear of the seb_l and se_l poly.
    keep_contact_x, sb_contact_x = LATCH_KEEP_N_X - 0.09, LATCH_SB_X - 0.18
    column(pen, LATCH_KEEP_N_X, LATCH_L, sb_y, LATCH_N_Y)
    for y in (LATCH_P_Y, LATCH_N_Y):
        via_m1(pen, LATCH_SB_DRAIN_X, y)
    pen.rect("m2", LATCH_SB_DRAIN_X - 0.13, LATCH_P_Y - 0.18, LATCH_SB_DRAIN_X + 0.13, LATCH_N_Y + 0.18)
    for x in (keep_contact_x, sb_contact_x):
        poly_to_m2(pen, x, sb_y)
    m2(pen, [(LATCH_SB_DRAIN_X, sb_y), (sb_contact_x, sb_y)])
    column(pen, LATCH_OUT_P_X, LATCH_L, LATCH_P_Y, out_y)
    pen.rect("poly", LATCH_SB_X - 0.065, out_y - 0.065, LATCH_OUT_P_X + 0.065, out_y + 0.065)

    # output
    m1(pen, [(LATCH_Q_P_X, LATCH_P_Y), (LATCH_Q_P_X, q_y), (LATCH_Q_N_X, q_y), (LATCH_Q_N_X, LATCH_N_Y)])
    pen.label("m1", "match", LATCH_Q_N_X, (q_y + LATCH_N_Y) / 2, width=0.16)

    # supplies: PMOS sources to vddml, NMOS sources to the upper vss rail
    vdd_y = SOURCE_Y + 0.42
    vdd_drop_x = -1.62
    m1(pen, [(vdd_drop_x, SOURCE_Y), (vdd_drop_x, vdd_y), (SPINE_X, vdd_y), (SPINE_X, SENSE_BAR_Y)])
    for x in (LATCH_RAIL_X, LATCH_VDD2_X):
        m1(pen, [(x, LATCH_P_Y), (x, vdd_y)])
    for x in (LATCH_RAIL_X, LATCH_RAIL2_X):
        m1(pen, [(x, LATCH_N_Y), (x, TOP_RAIL_Y)])


def sense_block(pen, rail_start):
    """Draws the block in its own frame, its lower vss rail from rail_start, where it meets the cells' rail."""
    left = sense_core(pen)
    sense_supply(pen)
    follow_latch(pen)

    # vddml: rail over the load fingers with a well tie under it
    tap_rail(pen, SOURCE_Y, left + 0.15, -2.00, ptap=False)
    pen.rect("m1", left, SOURCE_Y - 0.15, -1.28, SOURCE_Y + 0.15)
    pen.label("m1", "vddml", -3.00, SOURCE_Y)

    # vss: rails at both ends, joined on the right
    tap_rail(pen, 0.0, rail_start, BLOCK_RIGHT + 0.15)
    tap_rail(pen, TOP_RAIL_Y, LATCH_SB_DRAIN_X - 0.30, BLOCK_RIGHT + 0.15)
    pen.rect("m1", BLOCK_RIGHT - 0.15, 0.0, BLOCK_RIGHT + 0.15, TOP_RAIL_Y)

    # wells and implant
    well_bottom = LOAD_Y - MLSA_LOAD_W / 2 - 0.31
    well_top = LATCH_P_Y + WIDE_ROOM / 2 + 0.31
    well_right = LATCH_Q_P_X + 0.15 + 0.31
    pen.rect("nwell", left - 0.31, well_bottom, well_right, well_top)
    pen.rect("psd", left - 0.33, well_bottom + 0.01, well_right + 0.02, SOURCE_Y - 0.35)
    pen.rect("psd", left - 0.33, SOURCE_Y + 0.33, well_right + 0.02, well_top - 0.01)
    pen.rect("psd", -1.80, SOURCE_Y - 0.40, well_right + 0.02, SOURCE_Y + 0.40)



# row


def tcam_row(library, cell):
    top = library.new_cell("tcam_row")
    for bit in range(BITS):
        top.add(gdstk.Reference(cell, (bit * CELL_PITCH, 0.0)))
    pen = Pen(top)
    left = -CELL_PITCH / 2
    end = left + BITS * CELL_PITCH

    # far end: rails and wordlines run on, then the two vss rails and the two wordlines are joined
    x_wl, x_vss, x_stop = end + 0.50, end + 1.10, end + 1.40
    rails(pen, end, x_stop)
    rail_end(pen, x_stop, 1)
    rail_end(pen, left, -1)
    for y in (WL_Y, VSS_TOP_Y - WL_Y):
        pen.rect("poly", end, y - 0.08, x_wl, y + 0.08)
        poly_to_m2(pen, x_wl, y)
    wire(pen, "m2", x_wl, WL_Y, x_wl, VSS_TOP_Y - WL_Y, 0.20)
    for y in (0.0, VSS_TOP_Y):
        via(pen, 1, x_vss, y, above=(0.20, 0.29))
    wire(pen, "m2", x_vss, 0.0, x_vss, VSS_TOP_Y, 0.20)

    # sense block at the bit-0 end, hung below its vss rail, which is in line with the cells' lower rail
    # It is mirrored, so that its input's outer ML contact sits on the cells' ML line next to cell 0. Its
    # load row lies below the cells' bottom edge, so it may reach under the first cells.
    block_x = snap(left - BLOCK_GAP + BLOCK_ML_X)
    block_pen = pen.at(block_x, 0.0, flip=True, mirror=True)
    sense_block(block_pen, block_x - left)

    # match line from the cells to the input's ML contact
    pen.rect("m1", block_x - BLOCK_ML_X - 0.08, ML_LINE_Y - 0.08, left, ML_LINE_Y + 0.08)

    # port labels
    for bit in range(BITS):
        for name, x in TRACKS.items():
            pen.label("m3", f"{name}{bit}", bit * CELL_PITCH + x, CELL_TOP - 0.30)
    pen.label("m1", "ml", 0.9, ML_LINE_Y, height=0.16)
    pen.label("m1", "vss", 0.8, 0.0)
    pen.label("m1", "vddc", 0.8, VDD_Y)
    pen.label("m2", "wl", x_wl, VDD_Y)
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--cell-only", action="store_true", help="write tcam_cell alone, labelled")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = tcam_cell(library)
    if args.cell_only:
        label_cell(cell)
        rail_end(Pen(cell), -CELL_PITCH / 2, -1)
        rail_end(Pen(cell), CELL_PITCH / 2, 1)
        library.write_gds(out / "tcam_cell.gds")
        print(f"wrote {out / 'tcam_cell.gds'}")
        return
    tcam_row(library, cell)
    library.write_gds(out / "tcam_row.gds")
    print(f"wrote {out / 'tcam_row.gds'}")


if __name__ == "__main__":
    main()
