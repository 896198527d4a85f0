#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# krill_core.py  Draws the array and its write select gates
# ---------------------------------------------------------------------------
"""Writes build/layout/krill_core.gds. With --plots it also draws
doc/plots/core_layout.png and doc/plots/cell_layout.png.
"""

import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/layout/krill_core.gds"
PLOTS = ROOT / "doc/plots"

ROWS = 16
COLUMNS = 16
STRAP_EVERY = 4

# ===========================================================================
# Layers (GDS number, datatype) of the sky130A kit
# ===========================================================================

LAYER = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "hvtp":  (78, 44),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "npc":   (95, 20),
    "lvtn":  (125, 44),
    "boundary": (235, 4),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# ===========================================================================
# Pitches (um)
# ===========================================================================

CELL_W   = 4.45    # bit cell, along the row
CELL_H   = 2.67    # bit cell, along the column
STRAP_W  = 1.00    # well and supply strap between column groups
GATE_H   = 4.86    # write select gate, VDD rail to VSS rail
EDGE     = 0.38    # n-well of the gates below their VDD rail
NWELL_Y  = 1.615   # n-well edge over the 1.0 um devices and in the straps
NOTCH_Y  = 2.08    # n-well edge over the left stack
NOTCH_X  = (1.93, 3.68)   # the same, its extent along the row

# Row lines on met3, relative to the VSS side of a cell
RWL_Y = (0.45, 0.78)
WL_Y  = (1.35, 1.68)

# Column lines on met2, relative to the cell's left edge
RBL_X  = (0.05, 0.31)
WSDN_X = (2.405, 2.665)
WBL_X  = (3.245, 3.505)
WS_X   = (3.905, 4.165)

# Gate inputs on met2 and the WSG line on met3
M_X   = (0.45, 0.71)
D_X   = (1.80, 2.06)
WSG_Y = (2.675, 3.005)

NPC_GROW = 0.10
NPC_MERGE = 0.135


def rectangle(layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    return gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)


class Drawing:
    """A gdstk cell with helpers for boxes and poly contacts."""

    def __init__(self, library, name):
        self.cell = library.new_cell(name)
        self.poly_contacts = []

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(rectangle(layer, x0, y0, x1, y1))

    def boxes(self, layer, *rectangles):
        for rectangle in rectangles:
            self.box(layer, *rectangle)

    def poly_contact(self, x0, y0, pad, npc=True):
        """A licon at (x0, y0) on a poly pad; npc is drawn once all are known."""
        self.box("licon", x0, y0, x0 + 0.17, y0 + 0.17)
        self.box("poly", *pad)
        if npc:
            self.poly_contacts.append((x0, y0))

    def finish(self):
        # npc around every poly contact, closed over gaps under its spacing
        grown = [gdstk.rectangle((x - NPC_GROW, y - NPC_GROW), (x + 0.17 + NPC_GROW, y + 0.17 + NPC_GROW))
                 for x, y in self.poly_contacts]
        if grown:
            closed = gdstk.offset(gdstk.offset(grown, NPC_MERGE, join="miter", use_union=True),
                                  -NPC_MERGE, join="miter")
            number, datatype = LAYER["npc"]
            for polygon in closed:
                polygon.layer, polygon.datatype = number, datatype
                self.cell.add(polygon)
        return self.cell


def rails(drawing, width, height):
    """Supply rails on met1 centred on the cell's bottom and top edges."""
    drawing.box("met1", 0, -0.145, width, 0.145)
    drawing.box("met1", 0, height - 0.145, width, height + 0.145)


# ===========================================================================
# Bit cell
# ===========================================================================

def bitcell(library):
    d = Drawing(library, "krill_bitcell")
    w, h = CELL_W, CELL_H

    # wells and implants
    # The n-well comes down to the pull-ups over the 1.0 um devices and stays
    # higher over the left stack, the one 1.5 um n diffusion.
    d.boxes("nwell", (0, NWELL_Y, NOTCH_X[0], h), (NOTCH_X[0], NOTCH_Y, NOTCH_X[1], h),
            (NOTCH_X[1], NWELL_Y, w, h))
    d.boxes("nsdm", (0, 0, w, 1.67), (1.515, 1.67, w, h))
    d.box("psdm", 0, 1.67, 1.515, h)
    d.box("hvtp", 0, NWELL_Y, 1.39, h)
    d.boxes("lvtn", (1.145, 0, 2.285, 1.42), (3.36, 0, 4.23, 1.42))

    # n diffusion: read stack, MNR, left stack, write stack in one chain;
    # MNR is folded around its qb drain and shares VSS with MNG and MNF
    d.boxes("diff",
            (0.135, 0.24, 1.16, 0.66),
            (1.00, 0.24, 2.355, 1.24),
            (2.27, 0.24, 3.28, 1.74),
            (3.28, 0.24, 4.315, 1.24))
    # p diffusion: MPL, 0.64 um, and MPR, 0.42 um, on a shared VDDA source.
    # It lies over the read stack, where the hvt gates keep the 0.74 um that
    # Magic asks of them from the lvt MNR, and clear of the left stack.
    d.boxes("diff", (0.135, 1.795, 0.80, 2.435), (0.80, 2.015, 1.39, 2.435))

    # gates: MNW, MPL, MNG, MPR and both MNR fingers tied by a poly bridge,
    # MNF, MNL, MNA, MNB
    d.boxes("poly",
            (0.40, 0.11, 0.55, 0.77),
            (0.40, 1.64, 0.55, 2.565),
            (0.76, 0.11, 0.91, 1.465),
            (0.76, 1.315, 2.105, 1.465),
            (0.875, 1.315, 1.125, 2.565),
            (1.325, 0.11, 1.575, 1.465),
            (1.855, 0.11, 2.105, 1.845),
            (1.575, 1.695, 2.105, 1.845),
            (2.52, 0.11, 2.67, 1.85),
            (2.88, 0.11, 3.03, 1.85),
            (3.54, 0.11, 3.69, 1.35),
            (3.90, 0.11, 4.05, 1.35))
    d.poly_contact(0.33, 0.85, (0.28, 0.77, 0.55, 1.10))          # RWL
    d.poly_contact(0.33, 1.39, (0.28, 1.31, 0.55, 1.64))          # qb, MPL
    d.poly_contact(1.625, 1.775, (1.575, 1.695, 1.845, 2.025))    # q
    d.poly_contact(2.45, 1.93, (2.40, 1.85, 2.67, 2.18))          # WSDN
    d.poly_contact(2.93, 1.93, (2.88, 1.85, 3.15, 2.18))          # qb, MNL
    d.poly_contact(3.47, 1.43, (3.42, 1.35, 3.69, 1.68))          # WL
    d.poly_contact(3.95, 1.43, (3.90, 1.35, 4.17, 1.68))          # WS

    # The npc of MNL's and MNA's contacts meets only at a corner, which the
    # closing does not fill, so it is joined here clear of the diffusion.
    d.boxes("npc", (3.20, 1.83, 3.74, 2.20), (3.37, 1.70, 3.74, 1.83))

    # n diffusion contacts: RBL, VSS, qb, VSS, q, WBL
    for x, y in ((0.175, 0.365), (0.965, 0.365), (1.10, 0.705), (1.63, 0.365), (1.63, 0.705),
                 (2.16, 0.365), (2.16, 0.705), (3.085, 0.365), (3.085, 0.705),
                 (4.105, 0.365), (4.105, 0.705)):
        d.box("licon", x, y, x + 0.17, y + 0.17)

    # p diffusion contacts: q, qb
    for x, y in ((0.175, 1.855), (0.175, 2.195), (1.18, 2.14)):
        d.box("licon", x, y, x + 0.17, y + 0.17)
    d.box("licon", 0.605, 2.205, 0.775, 2.375)                    # VDDA

    # local interconnect
    d.boxes("li",
            (0.155, 0.285, 0.365, 0.615),            # RBL
            (0.965, -0.085, 1.27, 0.615),            # VSS
            (1.10, 0.535, 1.27, 0.955),
            (2.16, -0.085, 2.33, 0.955),
            (0.605, 2.125, 0.775, h + 0.085),        # VDDA
            (0.25, 0.85, 0.58, 1.02),                # RWL gate
            (2.45, 1.85, 2.62, 2.18),                # WSDN gate
            (3.47, 1.35, 3.64, 1.68),                # WL gate
            (3.95, 1.35, 4.12, 1.68),                # WS gate
            (4.105, 0.285, 4.275, 0.955),            # WBL
            (3.085, 0.285, 3.255, 1.295),            # q, MNL and MNA drains
            (1.97, 1.125, 3.255, 1.295),
            (1.97, 1.125, 2.14, 1.945),
            (0.175, 1.775, 0.345, 2.445),            # q, MPL drain
            (1.545, 1.775, 2.14, 1.945),             # q, gates
            (1.63, 0.285, 1.80, 1.56),               # qb, MNR drain
            (0.25, 1.39, 1.80, 1.56),                # qb, MPL gate
            (1.18, 1.39, 1.35, 2.52),                # qb, MPR drain
            (1.18, 2.35, 3.10, 2.52),
            (2.93, 1.85, 3.10, 2.52))                # qb, MNL gate

    # li to met1
    for x, y in ((0.175, 0.365), (0.965, -0.085), (2.16, -0.085), (0.605, h - 0.085), (0.33, 0.85),
                 (2.45, 1.93), (3.47, 1.43), (3.95, 1.43), (4.105, 0.365),
                 (0.175, 1.775), (1.625, 1.775)):
        d.box("mcon", x, y, x + 0.17, y + 0.17)

    # met1: rails, landing pads and q from the pull-up to the gates
    # q runs to the MNL and MNA drains in li, with VSS met1 over it beside the
    # WSDN line and contact, to keep its coupling to WSDN low, because q floats
    # when WSDN falls in a write of its column.
    rails(d, w, h)
    d.boxes("met1",
            (0.05, 0.29, 0.375, 0.61),               # RBL
            (0.27, 0.80, 0.795, 1.07),               # RWL
            (2.405, 1.845, 2.665, 2.185),            # WSDN
            (2.835, 1.355, 3.70, 1.675),             # WL
            (3.89, 1.355, 4.18, 1.675),              # WS
            (3.245, 0.29, 4.305, 0.61),              # WBL
            (0.115, 1.745, 1.855, 1.975),            # q
            (1.995, 0, 2.695, 1.705),                # VSS over q's li
            (1.995, 1.705, 2.265, 2.185))

    # met1 to met2 to met3
    for x, y in ((0.105, 0.375), (0.56, 0.86), (2.46, 1.94), (2.89, 1.44), (3.96, 1.44), (3.30, 0.375)):
        d.box("via", x, y, x + 0.15, y + 0.15)
    d.boxes("met2", (RBL_X[0], 0, RBL_X[1], h), (WSDN_X[0], 0, WSDN_X[1], h),
            (WS_X[0], 0, WS_X[1], h), (WBL_X[0], 0, WBL_X[1], h),
            (0.475, 0.43, 0.795, 1.065), (2.815, 1.33, 3.095, 1.70))
    d.boxes("via2", (0.54, 0.515, 0.74, 0.715), (2.855, 1.415, 3.055, 1.615))
    d.boxes("met3", (0, RWL_Y[0], w, RWL_Y[1]), (0, WL_Y[0], w, WL_Y[1]))
    return d.finish()


# ===========================================================================
# Strap between column groups: taps, row lines and vertical supplies
# ===========================================================================

def strap(library):
    d = Drawing(library, "krill_strap")
    w, h = STRAP_W, CELL_H
    d.box("nwell", 0, NWELL_Y, w, h)
    rails(d, w, h)
    d.boxes("met3", (0, RWL_Y[0], w, RWL_Y[1]), (0, WL_Y[0], w, WL_Y[1]))

    # substrate tap on VSS, n-well tap on VDDA
    for y, implant in ((0, "psdm"), (h, "nsdm")):
        d.box(implant, 0, y - 0.325, w, y + 0.325)
        d.box("tap", 0.29, y - 0.2, 0.71, y + 0.2)
        d.box("licon", 0.415, y - 0.085, 0.585, y + 0.085)
        d.box("li", 0.335, y - 0.1, 0.665, y + 0.1)
        d.box("mcon", 0.415, y - 0.085, 0.585, y + 0.085)

    # VSS and VDDA down the strap
    d.box("met2", 0.12, -0.16, 0.38, h)
    d.box("met2", 0.62, 0, 0.88, h + 0.16)
    d.box("via", 0.175, -0.075, 0.325, 0.075)
    d.box("via", 0.675, h - 0.075, 0.825, h + 0.075)
    return d.finish()


# ===========================================================================
# Write select gate: nand2, WS driver and nand3 in one row
# ===========================================================================

def wsgate(library):
    d = Drawing(library, "krill_wsgate")
    w, h = CELL_W, GATE_H

    # wells and implants
    d.box("nwell", 0, -EDGE, w, 2.60)
    d.box("psdm", 0, 0.295, w, 2.60)
    d.box("hvtp", 0, 0.24, w, 2.60)
    d.box("nsdm", 0, 2.60, w, h)

    # p diffusion: nand3 and nand2 pull-ups, WS driver
    d.boxes("diff", (0.135, 0.42, 1.66, 1.42), (1.485, 0.42, 2.975, 1.26), (2.975, 0.42, 4.105, 2.42))
    # n diffusion: nand3 and nand2 stacks, WS driver
    d.boxes("diff", (0.135, 3.12, 1.66, 4.62), (1.485, 3.78, 2.705, 4.62), (2.975, 4.12, 4.085, 4.62))

    # gates in order E F G B A D1 D2. G to B is 0.325 um, not a contact's
    # 0.28, so that B keeps 0.075 um from the wider drain of G.
    for x in (0.40, 0.83, 1.26, 1.735, 2.165, 3.24, 3.67):
        d.box("poly", x, 0.29, x + 0.15, 4.75)
    d.poly_contact(1.25, 1.655, (1.20, 1.575, 1.47, 1.905), npc=False)       # G, D
    d.poly_contact(0.82, 2.205, (0.77, 2.125, 1.04, 2.455), npc=False)       # F, M
    d.poly_contact(1.725, 2.205, (1.675, 2.125, 1.945, 2.455), npc=False)    # B, M
    d.poly_contact(0.39, 2.755, (0.34, 2.675, 0.61, 3.005), npc=False)       # E, WSG
    d.poly_contact(2.155, 2.755, (2.105, 2.675, 2.375, 3.005), npc=False)    # A, WSG
    d.poly_contact(3.02, 2.655, (2.97, 2.575, 3.82, 2.905))       # D1 and D2, wsb

    # The staggered input contacts leave npc gaps on the diagonal, which
    # the closing does not fill, so one block covers the input band.
    d.box("npc", 0.29, 1.555, 2.475, 3.025)

    # p diffusion contacts; the driver's are stacked along its 2 um fingers
    for x, y in ((0.175, 1.13), (1.035, 1.13), (0.605, 0.50), (1.465, 0.50), (1.94, 0.90)):
        d.box("licon", x, y, x + 0.17, y + 0.17)
    for x in (3.015, 3.445, 3.875):
        for y in (0.49, 0.83, 1.17, 1.51, 1.85, 2.19):
            d.box("licon", x, y, x + 0.17, y + 0.17)
    # n diffusion contacts: WSDN, VSS, wsb, then the driver's VSS, WS, VSS
    for x in (0.175, 1.465, 2.495, 3.015, 3.445, 3.875):
        d.box("licon", x, 4.285, x + 0.17, 4.455)

    # local interconnect
    d.boxes("li",
            (0.095, 1.13, 1.285, 1.30),              # WSDN, pull-ups
            (0.175, 4.205, 0.345, 4.535),            # WSDN, stack
            (0.605, -0.085, 0.775, 0.75),            # VDD
            (1.465, -0.085, 1.635, 0.75),
            (3.015, -0.085, 3.185, 2.45),
            (3.875, -0.085, 4.045, 2.45),
            (1.465, 4.205, 1.635, h + 0.085),        # VSS
            (3.015, 4.205, 3.185, h + 0.085),
            (3.875, 4.205, 4.045, h + 0.085),
            (1.94, 0.82, 2.11, 2.0),                 # wsb
            (1.94, 1.83, 2.665, 2.0),
            (2.495, 1.83, 2.665, 4.535),
            (2.495, 2.655, 3.27, 2.825),
            (3.445, 0.41, 3.615, 4.535),             # WS
            (1.17, 1.655, 1.50, 1.825),              # D
            (0.435, 2.205, 1.975, 2.375),            # M
            (0.31, 2.755, 2.325, 2.925),             # WSG
            (2.155, 2.675, 2.325, 3.005))

    # li to met1
    for x, y in ((1.035, 1.13), (0.175, 4.285), (0.605, -0.085), (1.465, -0.085), (3.015, -0.085),
                 (3.875, -0.085), (1.465, h - 0.085), (3.015, h - 0.085), (3.875, h - 0.085),
                 (3.445, 3.50), (1.25, 1.655), (0.475, 2.205), (0.915, 2.755)):
        d.box("mcon", x, y, x + 0.17, y + 0.17)

    rails(d, w, h)
    d.boxes("met1",
            (0.975, 1.055, 2.665, 1.375),            # WSDN, pull-ups
            (0.115, 4.21, 2.665, 4.53),              # WSDN, stack
            (3.385, 3.455, 4.195, 3.715),            # WS
            (1.19, 1.605, 2.12, 1.875),              # D
            (0.415, 2.16, 0.745, 2.42),              # M
            (0.84, 2.71, 1.16, 2.97))                # WSG
    for x, y in ((2.46, 1.14), (2.46, 4.295), (3.96, 3.51), (1.855, 1.665), (0.505, 2.215), (0.925, 2.765)):
        d.box("via", x, y, x + 0.15, y + 0.15)

    # met2: column lines from the array, gate inputs from the edge below
    d.boxes("met2",
            (RBL_X[0], -EDGE, RBL_X[1], h),
            (WBL_X[0], -EDGE, WBL_X[1], h),
            (WSDN_X[0], 1.055, WSDN_X[1], h),
            (WS_X[0], 3.425, WS_X[1], h),
            (M_X[0], -EDGE, M_X[1], 2.45),
            (D_X[0], -EDGE, D_X[1], 1.90),
            (0.86, 2.655, 1.14, 3.025))
    d.box("via2", 0.90, 2.74, 1.10, 2.94)
    d.box("met3", 0, WSG_Y[0], w, WSG_Y[1])
    return d.finish()


def gate_strap(library):
    d = Drawing(library, "krill_wsgate_strap")
    w, h = STRAP_W, GATE_H
    d.box("nwell", 0, -EDGE, w, 2.60)
    rails(d, w, h)
    d.box("met3", 0, WSG_Y[0], w, WSG_Y[1])
    for y, implant in ((0, "nsdm"), (h, "psdm")):
        d.box(implant, 0, y - 0.325, w, y + 0.325)
        d.box("tap", 0.29, y - 0.2, 0.71, y + 0.2)
        d.box("licon", 0.415, y - 0.085, 0.585, y + 0.085)
        d.box("li", 0.335, y - 0.1, 0.665, y + 0.1)
        d.box("mcon", 0.415, y - 0.085, 0.585, y + 0.085)
    return d.finish()


# ===========================================================================
# Core: 16 x 16 cells, a gate at the foot of each column, straps between
# ===========================================================================

def column_x(column):
    return STRAP_W * (column // STRAP_EVERY + 1) + CELL_W * column


def strap_x(index):
    return (STRAP_W + CELL_W * STRAP_EVERY) * index


def label(cell, layer, text, x, y):
    number, datatype = LABEL[layer]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))


def core(library):
    cell_bit, cell_strap = bitcell(library), strap(library)
    cell_gate, cell_gate_strap = wsgate(library), gate_strap(library)
    top = library.new_cell("krill_core")
    straps = [strap_x(index) for index in range(COLUMNS // STRAP_EVERY + 1)]
    width = straps[-1] + STRAP_W

    # rows alternate in orientation to share their rails
    for row in range(ROWS):
        mirrored = row % 2 == 1
        y = (row + 1) * CELL_H if mirrored else row * CELL_H
        for column in range(COLUMNS):
            top.add(gdstk.Reference(cell_bit, (column_x(column), y), x_reflection=mirrored))
        for x in straps:
            top.add(gdstk.Reference(cell_strap, (x, y), x_reflection=mirrored))

    for column in range(COLUMNS):
        top.add(gdstk.Reference(cell_gate, (column_x(column), -GATE_H)))
    for x in straps:
        top.add(gdstk.Reference(cell_gate_strap, (x, -GATE_H)))

    # WSG brought down to the lower edge in the first strap
    bottom = -GATE_H - EDGE
    top.add(rectangle("via2", 0.40, WSG_Y[0] - GATE_H + 0.065, 0.60, WSG_Y[1] - GATE_H - 0.065))
    top.add(rectangle("met2", 0.36, bottom, 0.64, WSG_Y[1] - GATE_H + 0.02))

    # ports
    for row in range(ROWS):
        base, sign = (row * CELL_H, 1) if row % 2 == 0 else ((row + 1) * CELL_H, -1)
        label(top, "met3", f"WL{row}", 0.2, base + sign * sum(WL_Y) / 2)
        label(top, "met3", f"RWL{row}", 0.2, base + sign * sum(RWL_Y) / 2)
    label(top, "met2", "WSG", 0.5, bottom + 0.1)
    for column in range(COLUMNS):
        x = column_x(column)
        label(top, "met2", f"M{column}", x + sum(M_X) / 2, bottom + 0.1)
        label(top, "met2", f"D{column}", x + sum(D_X) / 2, bottom + 0.1)
        label(top, "met2", f"WBL{column}", x + sum(WBL_X) / 2, bottom + 0.1)
        label(top, "met2", f"RBL{column}", x + sum(RBL_X) / 2, bottom + 0.1)
    label(top, "met1", "VDD", 0.5, -GATE_H)
    label(top, "met1", "VDDA", 0.5, CELL_H)
    label(top, "met1", "VSS", 0.5, 0)

    top.add(rectangle("boundary", 0, bottom, width, top.bounding_box()[1][1]))
    return top


# ===========================================================================
# Plots: KLayout's rendering with the kit's layer properties
# ===========================================================================

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
CORE_LAYERS = ("nwell", "diff", "tap", "poly", "met1")
CELL_LAYERS = ("nwell", "diff", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")


def render(gds, cell, path, layers, size=(800, 550)):
    """Saves KLayout's view of one cell of a GDS with only the given layers shown."""
    from klayout import lay

    kit = os.environ.get("PDK_ROOT")
    if not kit or not (Path(kit) / LAYER_PROPERTIES).is_file():
        raise FileNotFoundError(f"no {LAYER_PROPERTIES} under PDK_ROOT ({kit})")
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(kit) / LAYER_PROPERTIES))
    view.cellview(index).set_cell_name(cell)
    shown = {LAYER[name] for name in layers}

    # only leaf entries carry a source layer; groups stay visible
    entry = view.begin_layers()
    while not entry.at_end():
        properties = entry.current()
        if not properties.has_children():
            properties.visible = (properties.source_layer, properties.source_datatype) in shown
            view.set_layer_properties(entry, properties)
        entry.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), *size)


def main():
    library = gdstk.Library("krill", unit=1e-6, precision=1e-9)
    top = core(library)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    (x0, y0), (x1, y1) = top.bounding_box()
    area = (x1 - x0) * (y1 - y0)
    print(f"krill_core {x1 - x0:.3f} x {y1 - y0:.3f} um, {area:.1f} um2, "
          f"{area / (ROWS * COLUMNS):.2f} um2 a bit; cell {CELL_W} x {CELL_H} um")
    if "--plots" in sys.argv[1:]:
        render(GDS, "krill_core", PLOTS / "core_layout.png", CORE_LAYERS)
        render(GDS, "krill_bitcell", PLOTS / "cell_layout.png", CELL_LAYERS)


if __name__ == "__main__":
    main()
