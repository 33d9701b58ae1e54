#!/usr/bin/env python3
"""Critical row layout"""

import argparse
import pathlib

import gdstk

# MLSA and precharge device widths, um (a finger's width for multi-finger devices)
MLSA_INPUT_W = 0.15
MLSA_LOAD_W = 0.52
MLSA_LOAD_FINGERS = 6
MLSA_LOAD_SWITCH_W = 0.15
MLSA_RESET_W = 0.15
MLSA_INV_P_W = 0.15
MLSA_INV_N_W = 0.30
MLSA_REGEN_W = 0.30
MLSA_FB_SWITCH_W = 0.30
MLSA_FB_SOURCE_W = 0.30
MLSA_CLAMP_W = 0.30
LATCH_W = 0.15
LATCH_OUT_P_W = 0.30
PRE_HOLD_W = 0.15
PRE_SOURCE_W = 0.50
PRE_SWITCH_W = 0.15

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
ML_LINE_Y = -2.40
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


# sense block: ml_latch, the precharge cluster and the sense core, left to right on shared rows
# The three parts share the core's rows: NMOS hanging from the vss rail, PMOS under the vddml rail,
# local Metal1 in the gap between them. Only the phases, the ML, fs and the latch's own links run
# on a channel of Metal3 tracks over the rows, reached on Metal2 stubs. The feedback node runs on
# one short Metal4 line at the gap from the latch input over the cluster to the core, because on a
# channel track across the block it carried 4.0 fF of wiring and the extracted row lost its match.

PORTS = ("se_l", "seb_l", "rst_l", "vbias", "vref", "match")
GATE_TO_CONTACT = 0.45
GATE_PITCH = 0.50
STRIP_GAP = 0.60
TRACK_PITCH = 0.42
TRACK_BASE = 2.65
SUPPLY = ("vdd", "vss")
PART_GAP = 1.20
FB_Y = 2.20


# precharge cluster: the feedback source and its switch, the clamp, and ml_precharge
# The feedback drain fd is the left column of both rows, one strap through the gap. The PMOS row
# carries the feedback source and switch sharing fs, then the precharge source and switch; the NMOS
# row the clamp, which shares its ML contact with the hold-low stack.
def cluster_p():
    return [("c", "fd"), ("g", "fb", MLSA_FB_SOURCE_W, 0.13), ("c", "fs"), ("g", "seb_l", MLSA_FB_SWITCH_W, 0.13),
            ("c", "vdd"), ("g", "vbias", PRE_SOURCE_W, 0.50), ("j",), ("g", "seb_l", PRE_SWITCH_W, 0.13),
            ("c", "ml")]


def cluster_n():
    return [("c", "fd"), ("g", "vdd", MLSA_CLAMP_W, 0.13), ("c", "ml"), ("g", "rst_l", PRE_HOLD_W, 0.13), ("j",),
            ("g", "seb_l", PRE_HOLD_W, 0.13), ("c", "vss")]


# sense core: the sense node, the feedback inverter, the input fingers and the load on local Metal1
# The NMOS row hangs from the vss rail and the PMOS row sits over it, as in the 6T cell. The
# sense node is one strap and one jumper, the inverter input on it. The input's ML contacts are
# joined on the NMOS row's outer side, and its three gates by a bar in the gap. The load's
# fingers run on from the load switch over the input, their ld contacts joined by a strap in
# the gap and their gates by a poly bar on the PMOS row's outer side.
CORE = {"fb": 0.0, "inv": 0.45, "supply": 0.90, "reset_e": 1.35, "reset": 1.90, "sns": 2.35, "input1": 2.80,
        "ml1": 3.25, "input2": 3.70, "sns2": 4.15, "input3": 4.60, "ml2": 5.05, "ml_via": 5.65,
        "fs": 1.45, "regen": 1.90, "switch": 2.80, "ld": 3.25, "fs_via": 2.35,
        "load_gate": 3.70}
LOAD_PITCH = 0.90
CORE_WIDTH = CORE["ld"] + MLSA_LOAD_FINGERS * LOAD_PITCH
CORE_N_TOP = 1.90
CORE_Y_A = CORE_N_TOP + 0.30
CORE_Y_B = CORE_Y_A + 0.52
CORE_P_BOTTOM = CORE_Y_B + 0.60
CORE_RAIL = 2.00
ML_LINK_Y = 1.30
# The input's gate bar sits on the NMOS row's outer side, under the ML link, so that the gap holds the
# sense jumper alone; across the gap from it the bar coupled 0.31 fF to the sense node.
VREF_Y = 0.60


def sense_core(pen, cx):
    """Draws the core with its feedback column at cx; returns its outside terminals as (net, x, y) and
    its rail's y."""
    c = {name: cx + value for name, value in CORE.items()}
    nt, pb = CORE_N_TOP, CORE_P_BOTTOM
    y_a = CORE_Y_A
    rail_y = snap(pb + CORE_RAIL)
    terminals = []

    # NMOS row, top-aligned: inverter, sense reset stack, three input fingers
    pen.rect("activ", c["fb"], nt - MLSA_INV_N_W, c["supply"], nt)
    pen.rect("activ", c["supply"], nt - MLSA_RESET_W, c["sns"], nt)
    pen.rect("activ", c["sns"], nt - MLSA_INPUT_W, c["ml2"], nt)
    for name in ("fb", "supply", "sns", "ml1", "sns2", "ml2"):
        pen.rect("activ", c[name] - 0.15, nt - 0.30, c[name] + 0.15, nt)
        pen.box("cont", c[name], nt - 0.15, 0.16, 0.16)
        pen.box("m1", c[name], nt - 0.15, 0.16, 0.26)

    # PMOS row, bottom-aligned: inverter, then the regenerative pull-up from fs and the load switch
    pen.rect("activ", c["fb"], pb, c["supply"], pb + MLSA_INV_P_W)
    pen.rect("activ", c["fs"], pb, c["sns"], pb + MLSA_REGEN_W)
    pen.rect("activ", c["sns"], pb, c["ld"], pb + MLSA_LOAD_SWITCH_W)
    for name in ("fb", "supply", "fs", "sns", "ld"):
        pen.rect("activ", c[name] - 0.15, pb, c[name] + 0.15, pb + 0.30)
        pen.box("cont", c[name], pb + 0.15, 0.16, 0.16)
        pen.box("m1", c[name], pb + 0.15, 0.16, 0.26)
    end = cx + CORE_WIDTH
    pen.rect("psd", c["fb"] - 0.33, pb - 0.30, end + 0.33, pb + MLSA_LOAD_W + 0.30)
    pen.rect("nwell", c["fb"] - 0.46, pb - 0.31, end + 0.46, rail_y + 0.40)

    # inverter gate, one column through both rows, contacted on the sense jumper
    gate(pen, c["inv"], 0.25, nt - MLSA_INV_N_W - 0.18, pb + MLSA_INV_P_W + 0.18)
    cont(pen, c["inv"], y_a, "v", poly=True)

    # sense reset stack, contacted on the NMOS row's outer side
    for name, level in (("reset_e", 1.25), ("reset", 0.75)):
        gate(pen, c[name], 0.13, level, nt + 0.18)
        cont(pen, c[name], level, None, poly=True)
        pen.box("m1", c[name], level, 0.29, 0.32)
    terminals += [("seb_l", c["reset_e"], 1.25), ("rst_l", c["reset"], 0.75)]

    # input fingers, their gates joined by a bar on the NMOS row's outer side
    for name in ("input1", "input2", "input3"):
        gate(pen, c[name], 0.25, VREF_Y, nt + 0.18)
        cont(pen, c[name], VREF_Y, None, poly=True)
    pen.rect("m1", c["input1"] - 0.145, VREF_Y - 0.13, c["input3"] + 0.145, VREF_Y + 0.13)
    terminals.append(("vref", c["input3"], VREF_Y))

    # regenerative pull-up gate on the feedback jumper, which runs next to the PMOS row, away from the
    # sense jumper; load switch gate on the PMOS row's outer side
    fb_y = pb - 0.30
    gate(pen, c["regen"], 0.13, fb_y, pb + MLSA_REGEN_W + 0.18)
    cont(pen, c["regen"], fb_y, "v", poly=True)
    gate(pen, c["switch"], 0.13, pb - 0.18, pb + 0.75)
    cont(pen, c["switch"], pb + 0.75, None, poly=True)
    pen.box("m1", c["switch"], pb + 0.75, 0.29, 0.32)
    terminals.append(("seb_l", c["switch"], pb + 0.75))

    # sense node and feedback: straps and jumpers
    pen.rect("m1", c["fb"] - 0.08, nt - 0.28, c["fb"] + 0.08, pb + 0.28)
    pen.rect("m1", c["sns"] - 0.08, nt - 0.28, c["sns"] + 0.08, pb + 0.28)
    pen.rect("m1", c["sns2"] - 0.08, nt - 0.28, c["sns2"] + 0.08, y_a + 0.08)
    pen.rect("m1", c["inv"], y_a - 0.08, c["sns2"] + 0.08, y_a + 0.08)
    pen.rect("m1", c["fb"] - 0.08, fb_y - 0.08, c["regen"], fb_y + 0.08)

    # match line: the input's ML contacts joined on the outer side, then up at the via column
    for name in ("ml1", "ml2"):
        pen.rect("m1", c[name] - 0.08, ML_LINK_Y - 0.08, c[name] + 0.08, nt - 0.15)
    pen.rect("m1", c["ml1"] - 0.08, ML_LINK_Y - 0.08, c["ml_via"] + 0.105, ML_LINK_Y + 0.08)
    terminals.append(("ml", c["ml_via"], ML_LINK_Y))

    # fs up over the PMOS row and across to its via column, the load switch's ld straight up
    pen.rect("m1", c["fs"] - 0.08, pb + 0.15, c["fs"] + 0.08, pb + 1.25)
    pen.rect("m1", c["fs"] - 0.08, pb + 1.17, c["fs_via"] + 0.105, pb + 1.33)
    pen.rect("m1", c["fs_via"] - 0.105, pb + 1.105, c["fs_via"] + 0.105, pb + 1.395)
    terminals.append(("fs", c["fs_via"], pb + 1.25))

    # load fingers: ld and vdd contacts in turn, mid-finger
    strap_y = pb - 0.14
    load_y = pb + MLSA_LOAD_W / 2
    bar_y = pb + MLSA_LOAD_W + 0.33
    pen.rect("activ", c["ld"] - 0.15, pb, end + 0.15, pb + MLSA_LOAD_W)
    for finger in range(MLSA_LOAD_FINGERS):
        gate(pen, c["ld"] + (finger + 0.5) * LOAD_PITCH, 0.50, pb - 0.18, bar_y)
    pen.rect("poly", c["ld"] + 0.20, bar_y - 0.15, end - 0.20, bar_y + 0.15)
    for finger in range(1, MLSA_LOAD_FINGERS + 1):
        x = c["ld"] + finger * LOAD_PITCH
        pen.box("cont", x, load_y, 0.16, 0.16)
        if finger % 2 == 1:
            pen.rect("m1", x - 0.08, load_y - 0.13, x + 0.08, rail_y)
        else:
            pen.rect("m1", x - 0.08, strap_y - 0.08, x + 0.08, load_y + 0.13)
    pen.rect("m1", c["ld"] - 0.08, strap_y - 0.08, end + 0.08, strap_y + 0.08)
    pen.rect("m1", c["ld"] - 0.08, strap_y - 0.08, c["ld"] + 0.08, pb + 0.15)

    # load gates' contact over the first finger, next to the switch's
    cont(pen, c["load_gate"], bar_y, None, poly=True)
    pen.box("m1", c["load_gate"], bar_y, 0.29, 0.32)
    terminals.append(("vbias", c["load_gate"], bar_y))

    # supplies
    pen.rect("m1", c["supply"] - 0.08, 0.0, c["supply"] + 0.08, nt - 0.15)
    pen.rect("m1", c["supply"] - 0.08, pb + 0.15, c["supply"] + 0.08, rail_y)
    pen.rect("activ", c["fb"] - 0.15, rail_y - 0.15, end + 0.15, rail_y + 0.15)
    pen.rect("m1", cx - 1.80, rail_y - 0.15, end + 0.15, rail_y + 0.15)
    x = c["fb"]
    while x <= end:
        pen.box("cont", x, rail_y, 0.16, 0.16)
        x += 0.68
    return terminals, rail_y


# output latch: clocked inverters on one shared strip, NMOS under PMOS
# Gates that both rows share (d, m, mb, q, s) are single poly columns with their contact in the
# gap, and m, q and s reach them through Metal1 jumpers there. mb crosses the m jumper, so it
# takes a channel track. The clocks differ between the rows, so each row's clock gates are
# contacted on its outer side, at two levels on the PMOS side. The slave input and the master
# keeper share one clock device per row, which is drawn as a branch off their shared node.
LATCH = {"mb": 0.0, "gate_m1": 0.45, "supply1": 0.90, "clock1": 1.35, "d": 1.85, "m": 2.30, "gate_mb": 2.75,
         "shared": 3.20, "gate_m2": 3.65, "s": 4.10, "gate_q": 4.55, "clock2": 5.05, "supply2": 5.50,
         "gate_s": 5.95, "q": 6.40}
LATCH_WIDTH = 6.40
BRANCH_GATE = 0.70
BRANCH_SUPPLY = 1.00


def output_latch(pen, lx, rail_y):
    """Draws ml_latch with its mb column at lx; returns its outside terminals as (net, x, y)."""
    c = {name: lx + value for name, value in LATCH.items()}
    nt, pb = CORE_N_TOP, CORE_P_BOTTOM
    y_a, y_b = CORE_Y_A, CORE_Y_B
    contacts = ("mb", "supply1", "m", "shared", "s", "supply2", "q")
    terminals = []

    # diffusion: NMOS row top-aligned, PMOS row bottom-aligned, the output PMOS wider
    pen.rect("activ", c["mb"], nt - LATCH_W, c["q"], nt)
    pen.rect("activ", c["mb"], pb, c["supply2"], pb + LATCH_W)
    pen.rect("activ", c["supply2"], pb, c["q"], pb + LATCH_OUT_P_W)
    for name in contacts:
        pen.rect("activ", c[name] - 0.15, nt - 0.30, c[name] + 0.15, nt)
        pen.box("cont", c[name], nt - 0.15, 0.16, 0.16)
        height = max(0.30, LATCH_OUT_P_W) if name in ("supply2", "q") else 0.30
        pen.rect("activ", c[name] - 0.15, pb, c[name] + 0.15, pb + height)
        pen.box("cont", c[name], pb + 0.15, 0.16, 0.16)
    # the shared node's pads run outward, clear of the gap contacts, to reach the minimum area
    pen.rect("m1", c["shared"] - 0.08, nt - 0.60, c["shared"] + 0.08, nt - 0.02)
    pen.rect("m1", c["shared"] - 0.08, pb + 0.02, c["shared"] + 0.08, pb + 0.60)
    p_top = pb + max(LATCH_W, LATCH_OUT_P_W)

    # shared gates, contacted in the gap
    for name, level in (("gate_m1", y_b), ("d", y_a), ("gate_mb", y_a), ("gate_m2", y_b), ("gate_q", y_b),
                        ("gate_s", y_a)):
        top = pb + (LATCH_OUT_P_W if name == "gate_s" else LATCH_W) + 0.18
        gate(pen, c[name], 0.13, nt - LATCH_W - 0.18, top)
        cont(pen, c[name], level, "v", poly=True)
        pen.box("m1", c[name], level, 0.29, 0.32)
    terminals += [("fb", c["d"], y_a), ("mb", c["gate_mb"], y_a)]

    # clock gates, each row's own, contacted outside the rows
    y_n = nt - 0.30 - 0.40
    y_p, y_p2 = pb + 0.30 + 0.45, pb + 0.30 + 0.95
    for name, p_to, p_level, n_net, p_net in (("clock1", "gate_m1", y_p, "se_l", "seb_l"),
                                              ("clock2", "gate_q", y_p2, "se_l", "seb_l")):
        x, x_p = c[name], c[p_to]
        gate(pen, x, 0.13, pb - 0.18, p_level + 0.065)
        pen.rect("poly", min(x, x_p) - 0.065, p_level - 0.065, max(x, x_p) + 0.065, p_level + 0.065)
        cont(pen, x_p, p_level, None, poly=True)
        pen.box("m1", x_p, p_level, 0.29, 0.32)
        terminals.append((p_net, x_p, p_level))
        gate(pen, x, 0.13, y_n, nt + 0.18)
        cont(pen, x, y_n, None, poly=True)
        pen.box("m1", x, y_n, 0.29, 0.32)
        terminals.append((n_net, x, y_n))

    # shared clock devices, branched off the shared node toward each rail
    x = c["shared"]
    for sign, edge, contact_to, n_side in ((1, pb + 0.30, "s", False), (-1, nt - 0.30, "gate_m2", True)):
        gate_y = edge + sign * (BRANCH_GATE - 0.30)
        supply_y = edge + sign * (BRANCH_SUPPLY - 0.30)
        pen.rect("activ", x - LATCH_W / 2, edge, x + LATCH_W / 2, supply_y)
        pen.rect("activ", x - 0.15, supply_y - 0.15, x + 0.15, supply_y + 0.15)
        pen.box("cont", x, supply_y, 0.16, 0.16)
        x_contact = c[contact_to]
        pen.rect("poly", x - 0.255, gate_y - 0.065, x_contact + 0.065, gate_y + 0.065)
        cont(pen, x_contact, gate_y, None, poly=True)
        pen.box("m1", x_contact, gate_y, 0.29, 0.32)
        terminals.append(("seb_l" if n_side else "se_l", x_contact, gate_y))
        if n_side:
            pen.rect("m1", x - 0.08, 0.0, x + 0.08, supply_y + 0.13)
        else:
            pen.rect("m1", x - 0.08, supply_y - 0.13, x + 0.08, rail_y)
    pen.rect("psd", c["mb"] - 0.33, pb - 0.30, c["q"] + 0.50, p_top + 0.30)
    pen.rect("psd", x - 0.40, pb, x + 0.40, pb + BRANCH_SUPPLY + 0.40)

    # master, inverted master, slave and output nodes: straps and jumpers
    for name in ("mb", "m", "s", "q"):
        pen.rect("m1", c[name] - 0.08, nt - 0.15 - 0.13, c[name] + 0.08, pb + 0.15 + 0.13)
    pen.rect("m1", c["gate_m1"], y_b - 0.08, c["gate_m2"], y_b + 0.08)
    pen.rect("m1", c["s"], y_a - 0.08, c["gate_s"], y_a + 0.08)
    pen.rect("m1", c["gate_q"], y_b - 0.08, c["q"], y_b + 0.08)
    for name, level in (("mb", y_a), ("q", y_b)):
        pen.rect("m1", c[name] - 0.105, level - 0.145, c[name] + 0.105, level + 0.145)
    terminals += [("mb", c["mb"], y_a), ("match", c["q"], y_b)]

    # supplies
    for name in ("supply1", "supply2"):
        pen.rect("m1", c[name] - 0.08, 0.0, c[name] + 0.08, nt - 0.15 + 0.13)
        pen.rect("m1", c[name] - 0.08, pb + 0.02, c[name] + 0.08, rail_y)
    pen.rect("activ", c["mb"] - 0.15, rail_y - 0.15, c["q"] + 0.15, rail_y + 0.15)
    x = c["mb"]
    while x <= c["q"]:
        pen.box("cont", x, rail_y, 0.16, 0.16)
        x += 0.68
    pen.rect("nwell", c["mb"] - 0.46, pb - 0.31, c["q"] + 0.46, rail_y + 0.40)
    return terminals


def pack_tracks(spans, first):
    """Left-edge packing of net spans into channel slots. The nets in first take the lowest slots,
    each with an empty slot between it and the rest."""
    slot_of, ends = {}, []
    for net in first:
        slot_of[net] = len(ends)
        ends += [float("inf"), float("inf")]
    for net in sorted((n for n in spans if n not in first), key=lambda n: spans[n][0]):
        x0, x1 = spans[net]
        for slot, end in enumerate(ends):
            if end + 0.60 <= x0:
                break
        else:
            slot = len(ends)
            ends.append(None)
        ends[slot] = x1
        slot_of[net] = slot
    return slot_of


def place(strip_items, x):
    """x of every item of a strip, and the x after it."""
    xs = []
    for index, item in enumerate(strip_items):
        if index > 0:
            previous = strip_items[index - 1]
            if item[0] == "j" or previous[0] == "j":
                # a wide gate's diffusion ends 0.23 um past its poly, and 0.07 um short of the next
                middle = index if item[0] == "j" else index - 1
                lengths = strip_items[middle - 1][3] + strip_items[middle + 1][3]
                x += max(GATE_PITCH, snap(lengths / 2 + 0.30)) / 2
            else:
                x += GATE_TO_CONTACT
        xs.append(x)
    return xs, x + STRIP_GAP


def draw_mos_strip(pen, items, xs, gate_y, contact_y=None):
    """Activ, poly and contacts of one strip in a frame where the channel lies below y = 0.

    Gate contacts sit at gate_y (under the channel), or at contact_y[index] where given, which may
    lie past the channel's far side. Returns the terminals as (net, x, y, kind), kind "sd", "gate"
    or "supply".
    """
    terminals = []
    for index, item in enumerate(items):
        x = xs[index]
        if item[0] == "g":
            _, net, width, length = item
            for side in (-1, 1):
                neighbour = index + side
                edge = xs[neighbour]
                if items[neighbour][0] == "j":
                    other = items[neighbour + side]
                    if other[2] < width:
                        edge = x + side * (length / 2 + 0.23)
                    else:
                        edge = xs[neighbour + side]
                pen.rect("activ", min(x, edge), 0.0, max(x, edge), width)
            stagger = index > 1 and items[index - 1][0] == "j"
            y_contact = gate_y[1] if stagger else gate_y[0]
            y_contact = (contact_y or {}).get(index, y_contact)
            if y_contact > width:
                gate(pen, x, length, -0.18, y_contact)
            else:
                gate(pen, x, length, y_contact, width + 0.18)
            cont(pen, x, y_contact, None, poly=True)
            pen.box("m1", x, y_contact, 0.29, 0.32)
            terminals.append((net, x, y_contact, "gate"))
        elif item[0] == "c":
            net = item[1]
            adjacent = [items[i][2] for i in (index - 1, index + 1) if 0 <= i < len(items) and items[i][0] == "g"]
            height = max(0.30, max(adjacent))
            pen.rect("activ", x - 0.15, 0.0, x + 0.15, height)
            rows = max(1, int((height - 0.30) / 0.34 + 1e-6) + 1)
            ys = [0.15 + 0.34 * k for k in range(rows)]
            for y in ys:
                pen.box("cont", x, y, 0.16, 0.16)
            pen.rect("m1", x - 0.08, ys[0] - 0.13, x + 0.08, ys[-1] + 0.13)
            if net in SUPPLY:
                terminals.append((net, x, None, "supply"))
            else:
                pen.rect("m1", x - 0.105, ys[0] - 0.145, x + 0.105, ys[0] + 0.305)
                terminals.append((net, x, ys[0], "sd"))
    return terminals


def sense_cluster(pen, x0, rail_y):
    """Draws the precharge cluster with its fd column at x0; returns its outside terminals as
    (net, x, y), the xpf gate's contact, and its right edge."""
    nt, pb = CORE_N_TOP, CORE_P_BOTTOM
    p_items, n_items = cluster_p(), cluster_n()
    p_xs, _ = place(p_items, x0)
    n_xs, _ = place(n_items, x0)
    # The feedback switch's gate shares its column with the hold-low's rst_l gate, so it is
    # contacted on the PMOS row's outer side; the clamp's gate takes vddml on the NMOS row's outer side.
    p_found = draw_mos_strip(pen.at(0.0, pb), p_items, p_xs, (-0.30, -0.80), {3: MLSA_FB_SWITCH_W + 0.45})
    n_found = draw_mos_strip(pen.at(0.0, nt, flip=True), n_items, n_xs, (-0.30, -0.30), {1: MLSA_CLAMP_W + 0.45})
    p_term = [(net, x, pb + y if y is not None else None, kind) for net, x, y, kind in p_found]
    n_term = [(net, x, nt - y if y is not None else None, kind) for net, x, y, kind in n_found]
    right = max(p_xs[-1], n_xs[-1]) + 0.15
    p_top = pb + max(item[2] for item in p_items if item[0] == "g")

    # implant over the PMOS row; the NWell is the sense block's
    pen.rect("psd", x0 - 0.33, pb - 0.30, right + 0.18, p_top + 0.30)

    # supplies to the rails
    for net, x, y, kind in p_term + n_term:
        if kind != "supply":
            continue
        if net == "vdd":
            pen.rect("m1", x - 0.08, pb + 0.02, x + 0.08, rail_y)
        else:
            pen.rect("m1", x - 0.08, 0.0, x + 0.08, nt - 0.02)

    # fd: one strap through the gap
    pen.rect("m1", x0 - 0.08, nt - 0.28, x0 + 0.08, pb + 0.28)

    # the hold-low's seb_l gate joins the precharge switch's gate in the gap
    n_seb = [(x, y) for net, x, y, kind in n_term if net == "seb_l"][0]
    p_switch = [(x, y) for net, x, y, kind in p_term if net == "seb_l" and y < pb][0]
    pen.rect("m1", n_seb[0] - 0.08, n_seb[1] - 0.08, p_switch[0] + 0.08, n_seb[1] + 0.08)
    pen.rect("m1", p_switch[0] - 0.145, n_seb[1] - 0.08, p_switch[0] + 0.145, p_switch[1])

    # the clamp's gate to the vddml rail on Metal2, left of the cluster
    clamp = [(x, y) for net, x, y, kind in n_term if net == "vdd" and kind == "gate"][0]
    x_tie = x0 - PART_GAP / 2
    via(pen, 1, clamp[0], clamp[1], above=(0.20, 0.29))
    wire(pen, "m2", x_tie, clamp[1], clamp[0], clamp[1], 0.20)
    wire(pen, "m2", x_tie, clamp[1] - 0.10, x_tie, rail_y + 0.145, 0.20)
    via(pen, 1, x_tie, rail_y, above=(0.20, 0.29))

    # rail ties
    pen.rect("activ", x0 - 0.15, rail_y - 0.15, right, rail_y + 0.15)
    x = x0
    while x <= right - 0.15:
        pen.box("cont", x, rail_y, 0.16, 0.16)
        x += 0.68

    outside = [(net, x, y) for net, x, y, kind in p_term + n_term
               if kind != "supply" and net not in ("fd", "fb", "vdd") and (x, y) != n_seb]
    xpf_gate = [(x, y) for net, x, y, kind in p_term if net == "fb"][0]
    return outside, xpf_gate, right


def stack_to_m4(pen, x, y, to_m1=True):
    """Via1 to Via3 at (x, y). The Metal2 and Metal3 pads reach down, away from the ML track, to
    their minimum area."""
    if to_m1:
        via(pen, 1, x, y, below=(0.29, 0.21))
        pen.rect("m2", x - 0.145, y - 0.40, x + 0.145, y + 0.105)
    via(pen, 2, x, y)
    pen.rect("m3", x - 0.145, y - 0.40, x + 0.145, y + 0.105)
    via(pen, 3, x, y)


def sense_block(pen, x_left):
    """Draws the output latch from x_left, the precharge cluster right of it and the sense core right
    of that; returns where the ports and the ML are."""
    latch_x = x_left
    cluster_x = latch_x + LATCH_WIDTH + PART_GAP
    rail_y = snap(CORE_P_BOTTOM + CORE_RAIL)
    wired, xpf_gate, cluster_right = sense_cluster(pen, cluster_x, rail_y)
    core_x = snap(cluster_right + 0.15 + PART_GAP)
    core_wired, core_rail = sense_core(pen, core_x)
    # the latch is drawn mirrored, so that its input and its master link face the cluster
    latch_right = latch_x + LATCH_WIDTH
    latch_wired = [(net, latch_right - x, y) for net, x, y in output_latch(pen.at(latch_right, mirror=True), 0.0,
                                                                           core_rail)]
    wired += [t for t in core_wired + latch_wired if t[0] not in ("fb", "mb")]

    # channel: each net spans its terminals
    spans = {}
    for net, x, _ in wired:
        x0, x1 = spans.get(net, (x, x))
        spans[net] = (min(x0, x), max(x1, x))
    for net, (x0, x1) in spans.items():
        spans[net] = (x0 - 0.15, max(x1 + 0.15, x0 + 0.60))
    # rst_l takes a low track, under the feedback switch's gate contact on the PMOS row's outer side
    slot_of = pack_tracks(spans, ["ml", "rst_l"])
    track_y = {net: TRACK_BASE + TRACK_PITCH * slot for net, slot in slot_of.items()}

    # terminals to their tracks
    for net, x, y in wired:
        if net == "ml" and y < TRACK_BASE - 1.0:
            # the core's ML link rises on Metal1 beside the input
            pen.rect("m1", x - 0.105, y - 0.08, x + 0.105, track_y[net] + 0.145)
            via(pen, 1, x, track_y[net])
            pen.rect("m2", x - 0.10, track_y[net] - 0.605, x + 0.10, track_y[net] + 0.145)
        else:
            via(pen, 1, x, y)
            low, high = min(y, track_y[net]) - 0.145, max(y, track_y[net]) + 0.145
            wire(pen, "m2", x, low, x, max(high, low + 0.75), 0.20)
        via(pen, 2, x, track_y[net])
    for net, (x0, x1) in spans.items():
        pen.rect("m3", x0, track_y[net] - 0.10, x1, track_y[net] + 0.10)

    # the latch's master link: from its inverted-master gate up to Metal4 and across to the mb strap
    x_g, x_mb, y_mb = latch_right - LATCH["gate_mb"], latch_right - LATCH["mb"], 3.10
    stack_to_m4(pen, x_g, CORE_Y_A)
    via(pen, 1, x_mb, y_mb, below=(0.21, 0.29))
    pen.rect("m2", x_mb - 0.145, y_mb - 0.10, x_mb + 0.145, y_mb + 0.405)
    via(pen, 2, x_mb, y_mb)
    pen.rect("m3", x_mb - 0.145, y_mb - 0.10, x_mb + 0.145, y_mb + 0.405)
    via(pen, 3, x_mb, y_mb)
    pen.rect("m4", x_g - 0.10, CORE_Y_A - 0.145, x_g + 0.10, y_mb + 0.10)
    pen.rect("m4", x_g - 0.10, y_mb - 0.10, x_mb + 0.145, y_mb + 0.10)

    # feedback node: latch input, feedback source gate and core on one Metal4 line
    x_d = latch_right - LATCH["d"]
    stack_to_m4(pen, x_d, FB_Y)
    stack_to_m4(pen, core_x + CORE["fb"], FB_Y)
    via(pen, 1, xpf_gate[0], xpf_gate[1])
    wire(pen, "m2", xpf_gate[0], FB_Y - 0.15, xpf_gate[0], xpf_gate[1] + 0.145, 0.20)
    stack_to_m4(pen, xpf_gate[0], FB_Y, to_m1=False)
    pen.rect("m4", x_d - 0.145, FB_Y - 0.10, core_x + CORE["fb"] + 0.145, FB_Y + 0.10)

    # rails: vss with its ties under all three parts, vddml joining theirs; one NWell over the PMOS rows
    rail_left, rail_right = latch_x - 0.80, core_x + max(CORE["ml_via"], CORE_WIDTH) + 0.30
    pen.rect("activ", rail_left + 0.10, -0.15, rail_right, 0.15)
    pen.rect("psd", rail_left, -0.18, rail_right, 0.18)
    pen.rect("m1", rail_left, -0.15, rail_right, 0.15)
    x = rail_left + 0.30
    while x < rail_right - 0.10:
        pen.box("cont", x, 0.0, 0.16, 0.16)
        x += 0.68
    pen.rect("m1", rail_left, rail_y - 0.15, core_x, rail_y + 0.15)
    pen.rect("nwell", latch_x - 0.46, CORE_P_BOTTOM - 0.31, core_x, rail_y + 0.40)

    ml_x = core_x + CORE["ml_via"]
    return {"left": rail_left, "right": rail_right, "tracks": track_y, "spans": spans, "vdd_y": rail_y, "ml_x": ml_x}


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
    # Hanging it below puts the ML track next to the cells' ML line.
    # The block is drawn once on a scratch cell to find its width, so that it ends 0.25 um short of the cells.
    block_pen = pen.at(0.0, 0.0, flip=True)
    width = sense_block(Pen(gdstk.Cell("scratch")).at(0.0, 0.0, flip=True), 0.0)["right"]
    block = sense_block(block_pen, snap(left - 0.25 - width))
    pen.rect("activ", block["right"], -0.15, left, 0.15)
    pen.rect("psd", block["right"], -0.18, left, 0.18)
    pen.rect("m1", block["right"], -0.15, left, 0.15)
    x = block["right"] + 0.30
    while x < left - 0.20:
        pen.box("cont", x, 0.0, 0.16, 0.16)
        x += 0.68

    # match line from the cells to the core's ML column
    ml_x = block["ml_x"]
    pen.rect("m1", ml_x - 0.08, ML_LINE_Y - 0.08, left, ML_LINE_Y + 0.08)

    # port labels
    for bit in range(BITS):
        for name, x in TRACKS.items():
            pen.label("m3", f"{name}{bit}", bit * CELL_PITCH + x, CELL_TOP - 0.30)
    pen.label("m1", "ml", 0.9, ML_LINE_Y, height=0.16)
    pen.label("m1", "vss", 0.8, 0.0)
    pen.label("m1", "vddc", 0.8, VDD_Y)
    pen.label("m2", "wl", x_wl, VDD_Y)
    block_pen.label("m1", "vddml", block["left"] + 0.20, block["vdd_y"])
    for name in PORTS:
        block_pen.label("m3", name, block["spans"][name][0] + 0.20, block["tracks"][name])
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
