#!/usr/bin/env python3
import klayout.db as db

from drawing import ACTIV, Drawing, GATPOLY, METAL1, METAL2, METAL3, NWELL, PIN, PSD, TEXT, VIA, VIA1, VIA2, \
    draw_leaf, grid

METAL4 = (50, 0)
VIA3 = (49, 0)
PIN_LAYER = {**PIN, METAL4: (50, 2)}
TEXT_LAYER = {**TEXT, METAL4: (50, 25)}

# ARRAY FRAME
# x from the array's column 0 edge, so the decoder lies at x < 0 and its right edge meets the
# array's wordline stubs at x = -0.7. Row r's wordline is at row_base(r) + 0.655.
ROWS = 16
ROW_H = 1.31
TILE_H = 2 * ROW_H
SPACER_H = 1.02
TIE_AFTER_ROW = 7
MID = ROW_H / 2
RIGHT = -0.7
WIRE = 0.20

# ROW TILE, x positions (row A; row B is its mirror image about the tile's middle)
WL_VIA_X = -1.0
DRIVER_N = (-1.9, -1.4)
DRIVER_P = (-3.52, -2.52)
DRIVER_BAR = (-3.89, -3.59)
DRIVER_GATES = ((0.30, 0.43), (0.88, 1.01))
KEEPER_X = -4.40  # left edge of the 0.15 um channel
PRECHARGE = (-5.63, -5.13)
PRECHARGE_GATES = ((0.28, 0.41), (0.90, 1.03))
EVAL_BAR = (-6.00, -5.70)
WELL = (-5.94, -2.21)
STACK_A = (-7.36, -6.36)
STACK_B = (-8.86, -7.86)
JOG = (-9.45, -9.32)
PAD_X = -9.80

# Stack of row A, from the bottom: VSS contact, EVAL, high, low, dyn contact. The stacks of
# the two rows of a tile stand in separate columns, because a 1 um stack with its contacts is
# taller than one row.
STACK_Y = (-0.06, 1.37)
STACK_VSS_Y = 0.09
STACK_EVAL = (0.28, 0.41)
STACK_HIGH = (0.59, 0.72)
STACK_LOW = (0.90, 1.03)
STACK_DYN_Y = 1.22
FAN_HIGH = 0.33  # the high line steps down to here left of the stacks
FAN_LOW = 0.965

# VERTICAL LINES (x centres)
EVAL_X = -5.95
VDD_X = -5.15
VSS_STACK_X = -7.61
VSS_DRIVER_X = -1.85

# FOOT
# Three cell rows under the tiles: the low predecoders (flipped), the high predecoders with
# the LE complement, and the four address latches (flipped). Neighbouring rows share a rail.
CELL_H = 3.80
LATCH_H = 4.24
PL_VSS_Y = -0.9
PH_VSS_Y = PL_VSS_Y - 2 * CELL_H
LATCH_VSS_Y = PH_VSS_Y
FOOT_VDD_YS = (PL_VSS_Y - CELL_H, LATCH_VSS_Y - LATCH_H)
FOOT_BOTTOM = FOOT_VDD_YS[1] - 0.15 - 0.24
PREDECODE_X0 = -21.6
PREDECODE_PITCH = 3.3
HIGH_SHIFT = 0.53  # high predecoders sit right of the low ones, so their lines pass between the low cells' pins
LATCH_X0 = -22.1
LATCH_PITCH = 4.62
LATCH_BITS = (3, 4, 1, 2)  # address bit of each latch, left to right
INVERTER_X = PREDECODE_X0 + HIGH_SHIFT + 4 * PREDECODE_PITCH + 0.3
LE_X = INVERTER_X + 0.57
LEB_X = -6.4
VDD_RISER_X = -4.2
VSS_RISER_X = -22.52
FOOT_RAIL_X = (-22.75, -3.9)

# Cell-local track heights, from the cell's VSS rail
PREDECODE_TRACKS = (1.0, 1.41, 1.82, 2.23)
LATCH_TRACKS = {"LE_N": 0.51, "leb_N": 0.92, "LE_P": 3.30, "leb_P": 3.71}


def tile_base(tile):
    return tile * TILE_H + (SPACER_H if tile * 2 > TIE_AFTER_ROW else 0)


def row_base(row):
    return row * ROW_H + (SPACER_H if row > TIE_AFTER_ROW else 0)


def low_line(code):
    return PREDECODE_X0 + code * PREDECODE_PITCH + 0.83


def high_line(code):
    return low_line(code) + HIGH_SHIFT


class Pen(Drawing):
    """Boxes in um, with y mirrored about the tile's middle when mirror is set."""

    def __init__(self, layout, cell, mirror=False, height=TILE_H):
        super().__init__(layout, cell)
        self.mirror = mirror
        self.height = height

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = min(x0, x1), max(x0, x1)
        y0, y1 = min(y0, y1), max(y0, y1)
        if self.mirror:
            y0, y1 = self.height - y1, self.height - y0
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(grid(x0), grid(y0), grid(x1), grid(y1)))

    def square(self, layer, x, y, size):
        super().square(layer, round(x * 200) / 200, round(y * 200) / 200, size)

    def around(self, layer, x, y, half_x, half_y):
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def via1(self, x, y):
        self.via(VIA1, x, y)

    def via2(self, x, y):
        self.via(VIA2, x, y)

    def via3(self, x, y):
        self.square(VIA3, x, y, VIA)

    def hline(self, layer, x0, x1, y, width=WIRE):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width=WIRE):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def stack(self, x, y, top=METAL3, pad=0.19):
        """Vias from Metal1 up to top at one point, each metal a square pad of 2 * pad."""
        layers = [METAL1, METAL2, METAL3, METAL4]
        cuts = [self.via1, self.via2, self.via3]
        for index, layer in enumerate(layers[:layers.index(top) + 1]):
            half = {METAL1: 0.145, METAL4: 0.1}.get(layer, pad)
            self.around(layer, x, y, half, half)
            if index:
                cuts[index - 1](x, y)

    def pin(self, layer, name, box):
        x0, y0, x1, y1 = box
        self.cell.shapes(self.layout.layer(*PIN_LAYER[layer])).insert(db.Box(*[grid(v) for v in box]))
        self.cell.shapes(self.layout.layer(*TEXT_LAYER[layer])).insert(
            db.Text(name, db.Trans(grid((x0 + x1) / 2), grid((y0 + y1) / 2))))


# ROW TILE

def draw_row(pen, stack):
    """One row of a tile in row A's frame: stack is the x range of its stack column."""
    s0, s1 = stack

    # DRIVER
    for y0, y1 in DRIVER_GATES:
        pen.box(GATPOLY, DRIVER_BAR[0], y0, DRIVER_N[1] + 0.18, y1)
    pen.box(GATPOLY, DRIVER_BAR[0], DRIVER_GATES[0][0], DRIVER_BAR[1], DRIVER_GATES[1][1])
    pen.contact(-3.74, MID)
    pen.box(METAL1, -3.82, MID - 0.13, -3.66, 1.02)
    for x in (-3.19, -2.85, -1.65):
        pen.contact(x, MID)
    pen.box(METAL1, -3.32, MID - 0.08, WL_VIA_X + 0.145, MID + 0.08)

    # WORDLINE OUT, and back to the keeper's gate on Metal2
    pen.around(METAL1, WL_VIA_X, MID, 0.145, 0.105)
    pen.via1(WL_VIA_X, MID)
    pen.around(METAL2, WL_VIA_X, MID, 0.2, 0.2)
    pen.via2(WL_VIA_X, MID)
    pen.box(METAL3, -1.45, MID - WIRE / 2, RIGHT, MID + WIRE / 2)
    pen.around(METAL1, -2.3, MID, 0.145, 0.105)
    pen.via1(-2.3, MID)
    pen.box(METAL2, -4.72, MID - 0.1, -2.155, MID + 0.1)
    pen.box(METAL2, -4.72, 0.325, -4.52, MID + 0.1)

    # KEEPER, its VDD contact on the edge shared with the row below
    pen.box(ACTIV, KEEPER_X - 0.075, -0.15, KEEPER_X + 0.225, 0.15)
    pen.box(ACTIV, KEEPER_X, 0.15, KEEPER_X + 0.15, 0.79)
    pen.box(ACTIV, KEEPER_X - 0.075, 0.79, KEEPER_X + 0.225, 1.09)
    pen.box(GATPOLY, KEEPER_X - 0.18, 0.22, KEEPER_X + 0.33, 0.72)
    pen.box(GATPOLY, -4.77, 0.32, -4.47, 0.62)
    pen.contact(KEEPER_X + 0.075, 0)
    pen.contact(KEEPER_X + 0.075, 0.94)
    pen.contact(-4.62, 0.47)
    pen.box(METAL1, -4.765, 0.27, -4.475, 0.67)
    pen.via1(-4.62, 0.47)

    # PRECHARGE, gated from the EVAL bar
    for y0, y1 in PRECHARGE_GATES:
        pen.box(GATPOLY, EVAL_BAR[1], y0, PRECHARGE[1] + 0.18, y1)
    pen.contact(-5.38, MID)
    pen.box(METAL1, -5.46, MID - 0.13, -5.30, 1.02)

    # DYN ACROSS THE P ROW
    pen.box(METAL1, -5.46, 0.86, -3.66, 1.02)

    # STACK
    pen.box(ACTIV, s0, STACK_Y[0], s1, STACK_Y[1])
    for x in (s0 + 0.33, s0 + 0.67):
        pen.contact(x, STACK_VSS_Y)
        pen.contact(x, STACK_DYN_Y)
    pen.box(METAL1, s0 + 0.20, STACK_VSS_Y - 0.08, s0 + 0.80, STACK_VSS_Y + 0.08)
    pen.box(METAL1, s0 + 0.20, STACK_DYN_Y - 0.08, s0 + 0.80, STACK_DYN_Y + 0.08)
    pen.box(METAL1, s0 + 0.59, MID - 0.08, s0 + 0.75, STACK_DYN_Y + 0.08)
    pen.box(METAL1, s0 + 0.59, MID - 0.08, -5.30, MID + 0.08)
    pen.box(GATPOLY, s0 - 0.18, STACK_EVAL[0], EVAL_BAR[0], STACK_EVAL[1])
    pen.box(GATPOLY, JOG[0], STACK_HIGH[0], s1 + 0.18, STACK_HIGH[1])
    pen.box(GATPOLY, PAD_X, STACK_LOW[0], s1 + 0.18, STACK_LOW[1])

    # FAN-OUT to pads a predecode pitch apart
    pen.box(GATPOLY, JOG[0], FAN_HIGH - 0.065, JOG[1], STACK_HIGH[1])
    pen.box(GATPOLY, PAD_X, FAN_HIGH - 0.065, JOG[1], FAN_HIGH + 0.065)
    left = low_line(0) - 0.2
    for y in (FAN_HIGH, FAN_LOW):
        pen.around(GATPOLY, PAD_X, y, 0.15, 0.15)
        pen.contact(PAD_X, y)
        pen.box(METAL1, left, y - 0.08, PAD_X + 0.13, y + 0.08)


def draw_tile(layout):
    cell = layout.create_cell("row_pair")
    pen = Pen(layout, cell)
    draw_row(pen, STACK_A)
    draw_row(Pen(layout, cell, mirror=True), STACK_B)

    # DIFFUSION RUNNING THROUGH THE TILE
    for x0, x1 in (DRIVER_N, DRIVER_P, PRECHARGE):
        pen.box(ACTIV, x0, -0.15, x1, TILE_H + 0.15)

    # EDGE CONTACTS AND RAILS
    for y in (0, ROW_H, TILE_H):
        for x in (-3.19, -2.85, -5.38, -1.65):
            pen.contact(x, y)
        pen.box(METAL1, -5.51, y - 0.08, -2.72, y + 0.08)
        pen.box(METAL1, -2.0, y - 0.1, -1.4, y + 0.1)
        pen.around(METAL1, VDD_X, y, 0.145, 0.105)
        pen.via1(VDD_X, y)
        pen.around(METAL2, VDD_X, y, 0.19, 0.19)
        pen.via2(VDD_X, y)
        pen.around(METAL1, VSS_DRIVER_X, y, 0.145, 0.105)
        pen.via1(VSS_DRIVER_X, y)
        pen.around(METAL2, VSS_DRIVER_X, y, 0.19, 0.19)
        pen.via2(VSS_DRIVER_X, y)
    for y in (0, TILE_H):
        pen.box(METAL1, STACK_B[0] + 0.15, y - 0.08, STACK_A[1] - 0.15, y + 0.08)
        pen.around(METAL1, VSS_STACK_X, y, 0.145, 0.105)
        pen.via1(VSS_STACK_X, y)
        pen.around(METAL2, VSS_STACK_X, y, 0.19, 0.19)
        pen.via2(VSS_STACK_X, y)

    # EVAL BAR, strapped to its Metal3 line at the tile's middle
    pen.box(GATPOLY, EVAL_BAR[0], 0, EVAL_BAR[1], TILE_H)
    pen.contact(-5.85, ROW_H)
    pen.box(METAL1, -5.995, ROW_H - 0.215, -5.705, ROW_H + 0.215)
    pen.via1(-5.85, ROW_H)
    pen.box(METAL2, -6.10, ROW_H - 0.19, -5.70, ROW_H + 0.19)
    pen.via2(EVAL_X, ROW_H)

    draw_vertical_lines(pen, 0, TILE_H)
    pen.box(NWELL, WELL[0], 0, WELL[1], TILE_H)
    pen.box(PSD, PRECHARGE[0] - 0.30, 0, DRIVER_P[1] + 0.30, TILE_H)
    return cell


def draw_vertical_lines(pen, y0, y1):
    for x in (EVAL_X, VDD_X, VSS_STACK_X, VSS_DRIVER_X):
        pen.vline(METAL3, x, y0, y1)


def draw_spacer(layout):
    """The gap of the array's tie row, with the decoder's own substrate and well ties."""
    cell = layout.create_cell("row_spacer")
    pen = Pen(layout, cell)
    tie = (0.36, 0.66)
    pen.box(GATPOLY, EVAL_BAR[0], 0, EVAL_BAR[1], SPACER_H)
    draw_vertical_lines(pen, 0, SPACER_H)
    pen.box(NWELL, WELL[0], 0, WELL[1], SPACER_H)
    pen.box(PSD, PRECHARGE[0] - 0.30, 0, DRIVER_P[1] + 0.30, 0.33)
    pen.box(PSD, PRECHARGE[0] - 0.30, SPACER_H - 0.33, DRIVER_P[1] + 0.30, SPACER_H)

    # WELL TIE, to the VDD rails of the rows on either side
    x0, x1 = -5.55, -2.60
    pen.box(ACTIV, x0, tie[0], x1, tie[1])
    for index in range(5):
        pen.contact(x0 + 0.25 + index * 0.6125, 0.51)
    pen.box(METAL1, x0 + 0.12, 0.43, x1 - 0.12, 0.59)
    pen.box(METAL1, -4.08, 0.08, -3.92, SPACER_H - 0.08)

    # SUBSTRATE TIES, the right one running on into the array's tie row
    for x0, x1, stub in ((STACK_B[0] - 0.14, -6.27, -8.5), (-1.88, RIGHT - 0.03, -1.65)):
        pen.box(ACTIV, x0, tie[0], x1, tie[1])
        pen.box(PSD, x0 - 0.03, tie[0] - 0.03, x1 + 0.03 if x1 < RIGHT - 0.03 else RIGHT, tie[1] + 0.03)
        count = int((x1 - x0 - 0.3) / 0.6) + 1
        for index in range(count):
            pen.contact(x0 + 0.15 + index * (x1 - x0 - 0.3) / max(count - 1, 1), 0.51)
        pen.box(METAL1, x0 + 0.02, 0.43, x1 - 0.02, 0.59)
        pen.box(METAL1, stub - 0.08, 0.08, stub + 0.08, SPACER_H - 0.08)
    return cell


# FOOT CELLS
# Local frame: VSS rail at y = 0, VDD rail at the cell height; x from the PMOS diffusion's left edge.

def draw_predecoder(layout):
    """NAND2 of the two address lines and a driver onto the predecode line."""
    cell = layout.create_cell("predecode_gate")
    pen = Pen(layout, cell)

    # DIFFUSION
    pen.box(ACTIV, 0, 2.32, 1.66, 3.32)
    pen.box(ACTIV, 1.66, 2.32, 3.05, 2.92)
    pen.box(ACTIV, 0.68, 0.70, 2.965, 1.70)

    # GATES: driver fingers joined in the channel; low input then high input, pads under the NMOS
    pen.box(GATPOLY, 0.34, 1.86, 0.64, 3.50)
    pen.box(GATPOLY, 0.34, 1.86, 1.32, 2.16)
    pen.box(GATPOLY, 1.02, 1.86, 1.32, 3.50)
    pen.box(GATPOLY, 1.105, 0.52, 1.235, 1.86)
    for gate, pad in ((1.88, 1.94), (2.56, 2.56)):
        pen.box(GATPOLY, gate - 0.15, 2.14, gate + 0.15, 3.10)
        pen.box(GATPOLY, gate - 0.065, 0.63, gate + 0.065, 2.14)
        pen.around(GATPOLY, pad, 0.48, 0.15, 0.15)
        pen.contact(pad, 0.48)
        pen.around(METAL1, pad, 0.48, 0.15, 0.15)
        pen.via1(pad, 0.48)

    # CONTACTS
    for x in (0.15, 0.83, 1.51):
        for y in (2.65, 2.99):
            pen.contact(x, y)
    for x in (2.22, 2.90):
        pen.contact(x, 2.62)
    for x in (0.83, 1.525, 2.815):
        for y in (1.03, 1.37):
            pen.contact(x, y)
    pen.contact(1.17, 2.01)

    # METAL1
    for x, y0 in ((0.15, 2.52), (1.51, 2.52), (2.90, 2.49)):
        pen.box(METAL1, x - 0.08, y0, x + 0.08, CELL_H - 0.14)
    pen.box(METAL1, 1.445, 0.14, 1.605, 1.50)
    pen.box(METAL1, 0.75, 0.355, 0.91, 3.12)
    pen.box(METAL1, 0.725, 0.355, 0.935, 0.645)
    pen.via1(0.83, 0.50)
    pen.box(METAL1, 1.09, 1.88, 1.25, 2.14)
    pen.box(METAL1, 1.09, 1.93, 2.895, 2.09)
    pen.box(METAL1, 2.14, 1.93, 2.30, 2.75)
    pen.box(METAL1, 2.735, 0.90, 2.895, 2.09)
    return cell


def draw_inverter(layout):
    """LE complement, in the predecoder row's frame."""
    cell = layout.create_cell("le_complement")
    pen = Pen(layout, cell)
    pen.box(ACTIV, 0, 2.32, 0.98, 3.32)
    pen.box(ACTIV, 0, 1.20, 0.98, 1.70)
    pen.box(GATPOLY, 0.34, 2.14, 0.64, 3.50)
    pen.box(GATPOLY, 0.425, 1.13, 0.555, 2.14)
    pen.box(GATPOLY, 0.42, 0.83, 0.72, 1.13)
    for x in (0.15, 0.83):
        for y in (2.65, 2.99):
            pen.contact(x, y)
        pen.contact(x, 1.45)
    pen.contact(0.57, 0.98)
    pen.box(METAL1, 0.07, 2.52, 0.23, CELL_H - 0.14)
    pen.box(METAL1, 0.07, 0.14, 0.23, 1.58)
    pen.box(METAL1, 0.75, 1.32, 0.91, 3.12)
    pen.box(METAL1, 0.725, 1.865, 0.935, 2.155)
    pen.box(METAL1, 0.42, 0.83, 0.72, 1.13)
    pen.via1(0.57, 0.98)
    pen.via1(0.83, 2.01)
    return cell


def draw_latch(layout):
    """Transmission-gate latch with clocked feedback and a true output."""
    cell = layout.create_cell("address_latch")
    pen = Pen(layout, cell)

    # DIFFUSION: PMOS on the channel side of the upper row, NMOS on the channel side of the lower
    for box in ((-0.025, 2.76, 1.005, 3.26), (1.005, 2.76, 2.205, 3.06), (2.205, 2.76, 3.075, 3.76),
                (3.285, 2.76, 4.265, 3.76), (-0.025, 0.5, 1.02, 1.0), (1.02, 0.85, 1.87, 1.0),
                (1.87, 0.5, 3.075, 1.0), (3.285, 0.5, 4.265, 1.0)):
        pen.box(ACTIV, *box)

    # GATES
    pen.box(GATPOLY, 0.425, 0.32, 0.555, 1.07)  # LE, pass NMOS
    pen.box(GATPOLY, 0.34, 2.69, 0.64, 3.44)  # leb, pass PMOS
    pen.box(GATPOLY, 1.16, 0.67, 1.29, 1.07)  # leb, feedback NMOS
    pen.box(GATPOLY, 1.075, 2.69, 1.375, 3.24)  # LE, feedback PMOS
    for x in (0.49, 1.225):
        pen.around(GATPOLY, x, 1.22, 0.15, 0.15)
        pen.around(GATPOLY, x, 2.54, 0.15, 0.15)
    pen.box(GATPOLY, 1.64, 0.67, 1.77, 2.58)
    pen.box(GATPOLY, 1.555, 2.58, 1.855, 3.24)
    pen.box(GATPOLY, 2.52, 0.32, 2.65, 2.58)
    pen.box(GATPOLY, 2.435, 2.58, 2.735, 3.94)
    pen.box(GATPOLY, 1.64, 1.935, 2.65, 2.235)
    pen.box(GATPOLY, 3.71, 0.32, 3.84, 2.58)
    pen.box(GATPOLY, 3.625, 2.58, 3.925, 3.94)
    pen.around(GATPOLY, 3.83, 1.675, 0.15, 0.15)

    # CONTACTS
    for x, y in ((0.125, 3.01), (0.855, 3.01), (2.055, 2.91)):
        pen.contact(x, y)
    for x in (2.925, 3.435, 4.115):
        for y in (3.09, 3.43):
            pen.contact(x, y)
    for x in (0.125, 0.855, 2.055, 2.925, 3.435, 4.115):
        pen.contact(x, 0.75)
    for x, y in ((0.49, 1.22), (1.225, 1.22), (0.49, 2.54), (1.225, 2.54), (2.055, 2.085), (3.83, 1.675)):
        pen.contact(x, y)

    # METAL1
    pen.box(METAL1, 0.045, 0.62, 0.205, 3.14)  # A
    pen.box(METAL1, -0.225, 2.865, 0.205, 3.155)
    pen.box(METAL1, 0.775, 0.62, 0.935, 3.14)  # x
    pen.box(METAL1, 0.75, 1.53, 0.96, 1.82)
    for x in (2.925, 3.435):  # q, xb
        pen.box(METAL1, x - 0.08, 0.62, x + 0.08, 3.56)
        pen.box(METAL1, x - 0.105, 1.075, x + 0.105, 1.365)
    pen.box(METAL1, 3.33, 1.94, 3.54, 2.23)
    for x in (2.055, 4.115):
        pen.box(METAL1, x - 0.08, 0.14, x + 0.08, 0.88)
    pen.box(METAL1, 1.975, 2.78, 2.135, LATCH_H - 0.14)
    pen.box(METAL1, 4.035, 2.96, 4.195, LATCH_H - 0.14)
    for x, y in ((0.49, 1.22), (1.225, 1.22), (0.49, 2.54), (1.225, 2.54)):
        pen.box(METAL1, x - 0.105, y - 0.215, x + 0.105, y + 0.215)
    pen.box(METAL1, 1.95, 1.87, 2.16, 2.30)
    pen.box(METAL1, 3.725, 1.46, 3.935, 1.89)

    # VIA1
    for x, y in ((-0.12, 3.01), (0.855, 1.675), (3.83, 1.675), (2.055, 2.085), (3.435, 2.085), (2.925, 1.22),
                 (3.435, 1.22), (0.49, 1.22), (1.225, 1.22), (0.49, 2.54), (1.225, 2.54)):
        pen.via1(x, y)

    # METAL2: x and xb across the channel, stubs to the LE and leb tracks, outputs toward the NMOS side
    pen.box(METAL2, 0.71, 1.575, 3.975, 1.775)
    pen.box(METAL2, 1.91, 1.985, 3.58, 2.185)
    tracks = LATCH_TRACKS
    for x, y, track in ((0.49, 1.22, "LE_N"), (1.225, 1.22, "leb_N"), (0.49, 2.54, "leb_P"), (1.225, 2.54, "LE_P")):
        ty = tracks[track]
        low = min(y, ty) - 0.145
        if track == "leb_N":
            low = 0.64  # Metal2 area
        pen.box(METAL2, x - 0.1, low, x + 0.1, max(y, ty) + 0.145)
        pen.via2(x, ty)
    for x in (2.925, 3.435):
        pen.box(METAL2, x - 0.1, -0.095, x + 0.1, 1.365)
        pen.via2(x, 0.05)
        pen.box(METAL3, x - 0.1, -0.545, x + 0.1, 0.195)
        pen.via3(x, -0.40)
    pen.box(METAL2, -0.22, 2.865, -0.02, LATCH_H)
    return cell


# FOOT ASSEMBLY

def place(top, cell, x, y, flip=False):
    trans = db.Trans(db.Trans.M0 if flip else db.Trans.R0, grid(x), grid(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def foot_y(base, local, flip):
    return base - local if flip else base + local


def draw_foot(layout, top, pen):
    predecoder, inverter, latch = draw_predecoder(layout), draw_inverter(layout), draw_latch(layout)

    # CELLS
    for code in range(4):
        place(top, predecoder, PREDECODE_X0 + code * PREDECODE_PITCH, PL_VSS_Y, flip=True)
        place(top, predecoder, PREDECODE_X0 + HIGH_SHIFT + code * PREDECODE_PITCH, PH_VSS_Y)
    place(top, inverter, INVERTER_X, PH_VSS_Y)
    for index in range(4):
        place(top, latch, LATCH_X0 + index * LATCH_PITCH, LATCH_VSS_Y, flip=True)

    # RAILS, WELLS, IMPLANTS AND TIES
    x0, x1 = FOOT_RAIL_X
    pen.box(METAL1, x0, PL_VSS_Y - 0.15, VSS_DRIVER_X + 0.15, PL_VSS_Y + 0.15)
    for y in (PH_VSS_Y,) + FOOT_VDD_YS:
        pen.box(METAL1, x0, y - 0.15, x1, y + 0.15)
    predecode_right = INVERTER_X + 0.98
    tie_rows = ((PL_VSS_Y, True, -22.1, -8.1), (PH_VSS_Y, True, -22.1, -4.1),
                (FOOT_VDD_YS[0], False, -21.6, predecode_right - 0.3), (FOOT_VDD_YS[1], False, -22.1, -4.1))
    for y, substrate, left, right in tie_rows:
        pen.box(ACTIV, left, y - 0.15, right, y + 0.15)
        if substrate:
            pen.box(PSD, left - 0.03, y - 0.18, right + 0.03, y + 0.18)
        count = int((right - left - 0.3) / 0.68) + 1
        for index in range(count):
            pen.contact(left + 0.15 + index * (right - left - 0.3) / (count - 1), y)
    pen.box(NWELL, PREDECODE_X0 - 0.35, foot_y(PH_VSS_Y, 2.01, False), predecode_right + 0.31,
            foot_y(PL_VSS_Y, 2.01, True))
    for base, flip in ((PL_VSS_Y, True), (PH_VSS_Y, False)):
        pen.box(PSD, PREDECODE_X0 - 0.30, foot_y(base, 2.02, flip), predecode_right + 0.30, foot_y(base, 3.62, flip))
    latch_right = LATCH_X0 + 3 * LATCH_PITCH + 4.265
    pen.box(NWELL, LATCH_X0 - 0.36, FOOT_BOTTOM, latch_right + 0.31, foot_y(LATCH_VSS_Y, 2.45, True))
    pen.box(PSD, LATCH_X0 - 0.33, foot_y(LATCH_VSS_Y, 2.46, True), latch_right + 0.30,
            foot_y(LATCH_VSS_Y, 4.06, True))

    # PREDECODER INPUTS
    # Low inputs on the tracks over the low row, high inputs over the high row; each pin's Metal2
    # stub climbs from its pad to its track.
    track_names = ("xb_low", "q_low", "xb_high", "q_high")
    for base, flip, shift, bits in ((PL_VSS_Y, True, 0, (1, 2)), (PH_VSS_Y, False, HIGH_SHIFT, (3, 4))):
        taps = {}
        for code in range(4):
            cell_x = PREDECODE_X0 + shift + code * PREDECODE_PITCH
            for pad_x, bit, level in ((1.94, bits[0], code & 1), (2.56, bits[1], code >> 1)):
                name = f"a{bit}_{'q' if level else 'xb'}"
                track = PREDECODE_TRACKS[track_names.index(f"{'q' if level else 'xb'}_{'low' if bit == bits[0] else 'high'}")]
                x = cell_x + pad_x
                ya, yb = foot_y(base, 0.48, flip), foot_y(base, track, flip)
                pen.box(METAL2, x - 0.1, min(ya, yb) - 0.145, x + 0.1, max(ya, yb) + 0.145)
                pen.via2(x, yb)
                taps.setdefault(name, []).append((x, yb))
        for name, points in taps.items():
            bit, level = int(name[1]), name.split("_")[1]
            latch_x = LATCH_X0 + LATCH_BITS.index(bit) * LATCH_PITCH + (2.925 if level == "q" else 3.435)
            y = points[0][1]
            xs = [x for x, _ in points] + [latch_x]
            pen.box(METAL3, min(xs) - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1)
            pen.via3(latch_x, y)
            riser_bottom = foot_y(LATCH_VSS_Y, -0.255, True)
            pen.box(METAL4, latch_x - 0.1, riser_bottom, latch_x + 0.1, y + 0.145)

    # LE AND ITS COMPLEMENT
    latch_tracks = {name: foot_y(LATCH_VSS_Y, value, True) for name, value in LATCH_TRACKS.items()}
    for name, reach in (("LE_N", LE_X), ("LE_P", LE_X), ("leb_N", LEB_X), ("leb_P", LEB_X)):
        y = latch_tracks[name]
        pen.box(METAL3, LATCH_X0 + 0.49 - 0.145, y - 0.1, reach + 0.145, y + 0.1)
        pen.via3(reach, y)
    inverter_in = foot_y(PH_VSS_Y, 0.98, False)
    pen.box(METAL4, LE_X - 0.1, FOOT_BOTTOM, LE_X + 0.1, inverter_in + 0.19)
    pen.around(METAL2, LE_X, inverter_in, 0.19, 0.19)
    pen.via2(LE_X, inverter_in)
    pen.around(METAL3, LE_X, inverter_in, 0.19, 0.19)
    pen.via3(LE_X, inverter_in)
    inverter_out = foot_y(PH_VSS_Y, 2.01, False)
    pen.box(METAL2, INVERTER_X + 0.83 - 0.145, inverter_out - 0.1, LEB_X + 0.19, inverter_out + 0.1)
    pen.around(METAL2, LEB_X, inverter_out, 0.19, 0.19)
    pen.via2(LEB_X, inverter_out)
    pen.around(METAL3, LEB_X, inverter_out, 0.19, 0.19)
    pen.via3(LEB_X, inverter_out)
    pen.box(METAL4, LEB_X - 0.1, latch_tracks["leb_P"] - 0.145, LEB_X + 0.1, inverter_out + 0.19)

    # SUPPLY RISERS
    for y in (PH_VSS_Y, PL_VSS_Y):
        pen.stack(VSS_RISER_X, y, METAL4)
    pen.box(METAL4, VSS_RISER_X - 0.1, PH_VSS_Y - 0.145, VSS_RISER_X + 0.1, PL_VSS_Y + 0.145)
    for x in (VSS_STACK_X, VSS_DRIVER_X):
        pen.stack(x, PL_VSS_Y)
    for y in FOOT_VDD_YS:
        pen.stack(VDD_RISER_X, y, METAL4)
    jog_y = -0.45
    pen.box(METAL4, VDD_RISER_X - 0.1, FOOT_VDD_YS[1] - 0.145, VDD_RISER_X + 0.1, jog_y + 0.145)
    pen.around(METAL3, VDD_RISER_X, jog_y, 0.19, 0.19)
    pen.via3(VDD_RISER_X, jog_y)
    pen.box(METAL3, VDD_X - 0.1, jog_y - 0.1, VDD_RISER_X, jog_y + 0.1)

    # EVAL, from the bottom edge to its line up the tiles
    pen.box(METAL4, EVAL_X - 0.1, FOOT_BOTTOM, EVAL_X + 0.1, jog_y + 0.19)
    pen.around(METAL3, EVAL_X, jog_y, 0.19, 0.19)
    pen.via3(EVAL_X, jog_y)

    # ADDRESS INPUTS, from the bottom edge to each latch
    for index, bit in enumerate(LATCH_BITS):
        x = LATCH_X0 + index * LATCH_PITCH - 0.12
        pen.box(METAL2, x - 0.1, FOOT_BOTTOM, x + 0.1, foot_y(LATCH_VSS_Y, LATCH_H, True))
        pen.pin(METAL2, f"A{bit}", (x - 0.1, FOOT_BOTTOM, x + 0.1, FOOT_BOTTOM + 0.2))
    pen.pin(METAL4, "LE", (LE_X - 0.1, FOOT_BOTTOM, LE_X + 0.1, FOOT_BOTTOM + 0.2))
    pen.pin(METAL4, "EVAL", (EVAL_X - 0.1, FOOT_BOTTOM, EVAL_X + 0.1, FOOT_BOTTOM + 0.2))


# TOP LEVEL

def draw_row_decoder(layout):
    top = layout.create_cell("row_decoder")
    pen = Pen(layout, top)
    tile, spacer = draw_tile(layout), draw_spacer(layout)
    for index in range(ROWS // 2):
        place(top, tile, 0, tile_base(index))
    place(top, spacer, 0, row_base(TIE_AFTER_ROW + 1) - SPACER_H)
    rows_top = row_base(ROWS)

    for x in (VDD_X, VSS_STACK_X, VSS_DRIVER_X):
        pen.vline(METAL3, x, rows_top, rows_top + 0.2)

    # WELL AND IMPLANT BEYOND THE END ROWS
    for y0, y1 in ((-0.46, 0), (rows_top, rows_top + 0.46)):
        pen.box(NWELL, WELL[0], y0, WELL[1], y1)
    for y0, y1 in ((-0.33, 0), (rows_top, rows_top + 0.33)):
        pen.box(PSD, PRECHARGE[0] - 0.30, y0, DRIVER_P[1] + 0.30, y1)

    # VERTICAL LINES BELOW THE TILES
    jog_y = -0.45
    pen.vline(METAL3, EVAL_X, jog_y - 0.19, 0)
    pen.vline(METAL3, VDD_X, jog_y - 0.1, 0)
    for x in (VSS_STACK_X, VSS_DRIVER_X):
        pen.vline(METAL3, x, PL_VSS_Y, 0)

    # PREDECODE LINES
    # Each row's low and high gates reach every line on Metal1, and one Via1 a line picks its own.
    for code in range(4):
        for x, start in ((low_line(code), foot_y(PL_VSS_Y, 0.50, True)), (high_line(code), foot_y(PH_VSS_Y, 0.50, False))):
            pen.box(METAL2, x - 0.1, start - 0.145, x + 0.1, rows_top + 0.2)
    for row in range(ROWS):
        base, mirrored = row_base(row), row % 2 == 1
        for local, x in ((FAN_LOW, low_line(row & 3)), (FAN_HIGH, high_line(row >> 2))):
            y = base + (ROW_H - local if mirrored else local)
            pen.around(METAL1, x, y, 0.145, 0.105)
            pen.via1(x, y)

    # FOOT
    draw_foot(layout, top, pen)

    # PORTS
    for row in range(ROWS):
        y = row_base(row) + MID
        pen.pin(METAL3, f"WL{row}", (RIGHT - 0.2, y - WIRE / 2, RIGHT, y + WIRE / 2))
    pen.pin(METAL3, "VDD", (VDD_X - 0.1, 1.0, VDD_X + 0.1, 1.2))
    pen.pin(METAL3, "VSS", (VSS_DRIVER_X - 0.1, 1.0, VSS_DRIVER_X + 0.1, 1.2))
    return top


if __name__ == "__main__":
    draw_leaf("row_decoder", "Draw the row decoder: two-row tiles, the tie-row spacer and the foot.",
              draw_row_decoder, (700, 1100))
