#!/usr/bin/env python3

import klayout.db as db

from drawing import ACTIV, CONTACT, Drawing, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA, VIA1, VIA2, draw_leaf


# KIT RULES USED
ACTIV_OVER_CONTACT = 0.07  # Cnt.c
CONTACT_SPACE = 0.18  # Cnt.b
GATE_ENDCAP = 0.18  # Gat.c
PSD_OVER_GATE = 0.30  # pSD.i, and pSD.j from an NMOS gate
PSD_OVER_TIE = 0.03  # pSD.c1, pSD.d1
WELL_OVER_PMOS = 0.31  # NW.c
WELL_OVER_NTAP = 0.24  # NW.e
WIRE = 0.20  # M2.a, M3.a
EDGE = 0.31  # every well half its space (NW.b) inside the top and bottom edges

# TILE
# One bit, 7.58 um wide, stepped four times. The data lines cross on Metal2; the lower tier
# holds the two pull-down paths, mirror images about the tile's middle, and the upper tier the
# latch. The NAND inputs run on up as the latch's own inverter gates, so stored and storedb
# reach the lower tier in polysilicon.
WIDTH = 7.58
MIDDLE = WIDTH / 2
DL_X = 1.79
PAD = CONTACT + 2 * ACTIV_OVER_CONTACT  # poly landing pad, tie height
HALF_PAD = PAD / 2
TO_LINE = 0.31  # row edge to the centre of the first channel line
LINE_PITCH = 0.44  # Metal1 lines across a channel
TIE_TO_ROW = PSD_OVER_GATE + PSD_OVER_TIE

# LOWER TIER, left half (the right half is its mirror image)
PULL_W = 1.5  # two fingers, 3 um
PULL_X = (0.26, 0.515, 0.77, 1.025, 1.28)  # VSS, gate, DL, gate, VSS
INVERTER_N_W, INVERTER_P_W = 0.75, 1.5
NAND_N_W, NAND_P_W = 1.0, 0.75
PULL_OUT_X = 1.79  # dl_pull, under the data line on Metal1 only
GATE_X = 2.045  # inverter gate, dl_nand
SUPPLY_X = 2.30
DATA_X = 2.595  # storedb, on up as the latch gate
NAND_OUT_X = 2.85  # PMOS only
WEN_X = 3.105
NAND_END_X = 3.46  # dl_nand on the NMOS, VDD on the PMOS
STEP_N_X, STEP_P_X = 2.20, 2.45  # width steps between the inverter and the NAND (Act.c, Gat.d)

# UPPER TIER (latch), symmetric about the middle but for the input inverter on the left
STORED_X = 2.935  # stored; storedb at its mirror image
STACK_X = (3.19, 3.535, MIDDLE)  # datab gate, LE gate, VSS; D and LE gates at their mirror images
LATCH_N_VSS_X = 2.34
LATCH_P_VDD_X = 2.255
STACK_W = 0.8
PAIR_N_W, PAIR_P_W = 0.3, 0.6
LONG_L = 0.3
PAIR_STEP_X = 2.80  # width step from the pair to the stacks (Act.c, Gat.d)
INPUT_X = (0.5, 0.84, 1.18)  # datab, D gate, supply

# ROWS, from the bottom edge
BOTTOM_TIE_Y = EDGE + HALF_PAD
LOWER_N_TOP = BOTTOM_TIE_Y + HALF_PAD + TIE_TO_ROW + PULL_W
PULL_BAR_Y = LOWER_N_TOP + TO_LINE  # dl_pull and WEN
NAND_LINE_Y = PULL_BAR_Y + LINE_PITCH  # dl_nand
LOWER_P_BOTTOM = NAND_LINE_Y + TO_LINE
LOWER_P_TOP = LOWER_P_BOTTOM + INVERTER_P_W
NTAP_Y = LOWER_P_TOP + TIE_TO_ROW + HALF_PAD
UPPER_P_BOTTOM = NTAP_Y + HALF_PAD + TIE_TO_ROW
UPPER_P_TOP = UPPER_P_BOTTOM + PAIR_P_W
DATA_LINE_Y = UPPER_P_TOP + TO_LINE  # datab and D
LE_LINE_Y = DATA_LINE_Y + LINE_PITCH
STOREDB_LINE_Y = LE_LINE_Y + LINE_PITCH
STORED_LINE_Y = STOREDB_LINE_Y + LINE_PITCH
UPPER_N_BOTTOM = STORED_LINE_Y + TO_LINE
TOP_TIE_Y = UPPER_N_BOTTOM + STACK_W + TIE_TO_ROW + HALF_PAD
HEIGHT = TOP_TIE_Y + HALF_PAD + EDGE
WELL_BOTTOM = LOWER_P_BOTTOM - WELL_OVER_PMOS
WELL_TOP = UPPER_P_TOP + WELL_OVER_PMOS
RAIL_H = 0.36


class Tile(Drawing):
    """Drawing with the device and wiring shapes this tile repeats."""

    def __init__(self, layout, cell, mirror=False):
        super().__init__(layout, cell)
        self.mirror = mirror

    def box(self, layer, x0, y0, x1, y1):
        super().box(layer, x0, y0, x1, y1)
        if self.mirror:
            super().box(layer, WIDTH - x1, y0, WIDTH - x0, y1)

    def diffusion(self, x0, x1, y0, y1):
        self.box(ACTIV, x0 - HALF_PAD, y0, x1 + HALF_PAD, y1)

    def contacts(self, x, y0, y1, via=None):
        """A column of contacts up a diffusion from y0 to y1 under Metal1, with a Via1 at y = via if given."""
        pitch = CONTACT + CONTACT_SPACE
        count = max(1, int((y1 - y0 - 2 * ACTIV_OVER_CONTACT + CONTACT_SPACE) // pitch))
        first = (y0 + y1) / 2 - (count - 1) * pitch / 2
        centres = [first + k * pitch for k in range(count)]
        for y in centres:
            self.contact(x, y)
        low, high = centres[0] - CONTACT / 2 - 0.05, centres[-1] + CONTACT / 2 + 0.05
        if via is not None:
            low, high = min(low, via - VIA / 2 - 0.05), max(high, via + VIA / 2 + 0.05)
            self.via(VIA1, x, via)
        half = VIA / 2 + 0.01 if via is not None else CONTACT / 2
        self.box(METAL1, x - half, low, x + half, high)
        return centres

    def gate(self, x, y0, y1, length=0.13):
        self.box(GATPOLY, x - length / 2, y0, x + length / 2, y1)

    def pad(self, x, y):
        """Poly landing with its contact and a Metal1 pad."""
        self.square(GATPOLY, x, y, PAD)
        self.contact(x, y)
        self.box(METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def wire(self, layer, x0, y0, x1, y1, width=0.16):
        """A straight wire between two points, horizontal or vertical."""
        half = width / 2
        self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def stack(self, x, y, pad_below=0.0):
        """Via1 and Via2 on one Metal2 landing over a Metal1 pad at y, which may reach down by
        pad_below to meet M1.d; Via1 sits in the middle of the pad (V1.c1), Via2 on the Metal3 line."""
        via_y = y - pad_below / 2
        self.via(VIA1, x, via_y)
        self.via(VIA2, x, y)
        self.box(METAL2, x - 0.2, via_y - 0.2, x + 0.2, y + 0.2)
        self.box(METAL1, x - 0.13, y - 0.13 - pad_below, x + 0.13, y + 0.13)


def draw_lower_half(draw):
    n_top, p_bottom = LOWER_N_TOP, LOWER_P_BOTTOM

    # PULL-DOWN, two fingers round its DL contact
    draw.diffusion(PULL_X[0], PULL_X[4], n_top - PULL_W, n_top)
    for x in (PULL_X[1], PULL_X[3]):
        draw.gate(x, n_top - PULL_W - GATE_ENDCAP, PULL_BAR_Y)
    draw.box(GATPOLY, PULL_X[1] - 0.065, PULL_BAR_Y - HALF_PAD, PULL_X[3] + 0.065, PULL_BAR_Y + HALF_PAD)
    draw.contact(PULL_X[2], PULL_BAR_Y)
    draw.box(METAL1, PULL_X[2] - 0.13, PULL_BAR_Y - 0.13, PULL_OUT_X + 0.08, PULL_BAR_Y + 0.13)
    for x in (PULL_X[0], PULL_X[4]):
        draw.contacts(x, n_top - PULL_W, n_top)
        draw.wire(METAL1, x, BOTTOM_TIE_Y, x, n_top - PULL_W + 0.2)
    jog_y = n_top - PULL_W / 2
    draw.contacts(PULL_X[2], n_top - PULL_W, n_top, via=jog_y)
    draw.box(METAL2, PULL_X[2] - 0.145, jog_y - WIRE / 2, DL_X, jog_y + WIRE / 2)

    # NMOS: inverter and NAND, steps from 0.75 to 1 um wide
    draw.box(ACTIV, PULL_OUT_X - HALF_PAD, n_top - INVERTER_N_W, STEP_N_X, n_top)
    draw.box(ACTIV, STEP_N_X, n_top - NAND_N_W, NAND_END_X + HALF_PAD, n_top)
    draw.contacts(PULL_OUT_X, n_top - INVERTER_N_W, n_top)
    draw.contacts(SUPPLY_X, n_top - INVERTER_N_W, n_top)
    draw.wire(METAL1, SUPPLY_X, BOTTOM_TIE_Y, SUPPLY_X, n_top - INVERTER_N_W + 0.2)
    draw.contacts(NAND_END_X, n_top - NAND_N_W, n_top)
    draw.wire(METAL1, NAND_END_X, n_top - 0.2, NAND_END_X, NAND_LINE_Y)

    # PMOS: inverter and NAND, steps from 1.5 to 0.75 um wide
    draw.box(ACTIV, PULL_OUT_X - HALF_PAD, p_bottom, STEP_P_X, p_bottom + INVERTER_P_W)
    draw.box(ACTIV, STEP_P_X, p_bottom, NAND_END_X + HALF_PAD, p_bottom + NAND_P_W)
    draw.contacts(PULL_OUT_X, p_bottom, p_bottom + INVERTER_P_W)
    draw.contacts(SUPPLY_X, p_bottom, p_bottom + INVERTER_P_W)
    draw.wire(METAL1, SUPPLY_X, LOWER_P_TOP - 0.2, SUPPLY_X, NTAP_Y)
    draw.contacts(NAND_OUT_X, p_bottom, p_bottom + NAND_P_W)
    draw.wire(METAL1, NAND_OUT_X, NAND_LINE_Y, NAND_OUT_X, p_bottom + 0.2)
    draw.contacts(NAND_END_X, p_bottom, p_bottom + NAND_P_W)
    draw.wire(METAL1, NAND_END_X, p_bottom + 0.2, NAND_END_X, NTAP_Y)

    # GATES
    draw.gate(GATE_X, n_top - INVERTER_N_W - GATE_ENDCAP, p_bottom + INVERTER_P_W + GATE_ENDCAP)
    draw.gate(WEN_X, n_top - NAND_N_W - GATE_ENDCAP, p_bottom + NAND_P_W + GATE_ENDCAP)

    # CHANNEL
    # dl_pull joins its two contacts on Metal1; dl_nand runs from the inverter gate to the NAND
    # outputs, and WEN lands beside it, shifted off the NAND's output contact.
    draw.wire(METAL1, PULL_OUT_X, n_top - 0.2, PULL_OUT_X, p_bottom + 0.2)
    draw.pad(GATE_X + 0.135, NAND_LINE_Y)
    draw.box(GATPOLY, GATE_X - 0.065, NAND_LINE_Y - HALF_PAD, GATE_X + 0.135, NAND_LINE_Y + HALF_PAD)
    draw.wire(METAL1, GATE_X + 0.135, NAND_LINE_Y, NAND_END_X, NAND_LINE_Y, 0.26)
    wen_pad = WEN_X - 0.035
    draw.pad(wen_pad, PULL_BAR_Y)
    draw.stack(wen_pad, PULL_BAR_Y, 0.19)


def draw_upper(mirrored):
    """The latch: the part mirrored about the middle, then the input inverter and its wires."""
    n_bottom, p_bottom = UPPER_N_BOTTOM, UPPER_P_BOTTOM

    # CROSS-COUPLED PAIR AND STACKS, left half drawn with its mirror
    mirrored.box(ACTIV, LATCH_N_VSS_X - HALF_PAD, n_bottom, PAIR_STEP_X, n_bottom + PAIR_N_W)
    mirrored.box(ACTIV, PAIR_STEP_X, n_bottom, MIDDLE, n_bottom + STACK_W)
    mirrored.box(ACTIV, LATCH_P_VDD_X - HALF_PAD, p_bottom, STORED_X + HALF_PAD, p_bottom + PAIR_P_W)
    mirrored.contacts(LATCH_N_VSS_X, n_bottom, n_bottom + PAIR_N_W)
    mirrored.wire(METAL1, LATCH_N_VSS_X, n_bottom + 0.1, LATCH_N_VSS_X, TOP_TIE_Y)
    mirrored.contacts(LATCH_P_VDD_X, p_bottom, p_bottom + PAIR_P_W)
    mirrored.wire(METAL1, LATCH_P_VDD_X, NTAP_Y, LATCH_P_VDD_X, p_bottom + 0.2)
    stored_n = mirrored.contacts(STORED_X, n_bottom, n_bottom + PAIR_N_W)[0]
    stored_p = mirrored.contacts(STORED_X, p_bottom, p_bottom + PAIR_P_W)[0]
    mirrored.via(VIA1, STORED_X, stored_n)
    mirrored.via(VIA1, STORED_X, stored_p)
    mirrored.box(METAL2, STORED_X - WIRE / 2, stored_p - 0.145, STORED_X + WIRE / 2, stored_n + 0.145)
    mirrored.box(METAL1, STORED_X - 0.105, stored_n - 0.145, STORED_X + 0.105, stored_n + 0.3)
    mirrored.box(METAL1, STORED_X - 0.105, stored_p - 0.225, STORED_X + 0.105, stored_p + 0.225)

    # Pair gates: long over the PMOS, the lower tier's NAND input below
    step_y = p_bottom - GATE_ENDCAP
    mirrored.gate(DATA_X, LOWER_N_TOP - NAND_N_W - GATE_ENDCAP, step_y)
    mirrored.gate(DATA_X, step_y, UPPER_P_TOP + GATE_ENDCAP, LONG_L)
    mirrored.gate(DATA_X, UPPER_P_TOP + GATE_ENDCAP, n_bottom + PAIR_N_W + GATE_ENDCAP)

    # Stack gates come down to the channel
    datab_x, le_x, _ = STACK_X
    mirrored.gate(datab_x, DATA_LINE_Y, n_bottom + STACK_W + GATE_ENDCAP)
    mirrored.gate(le_x, LE_LINE_Y, n_bottom + STACK_W + GATE_ENDCAP)
    mirrored.square(GATPOLY, datab_x, DATA_LINE_Y, PAD)
    mirrored.contact(datab_x, DATA_LINE_Y)
    mirrored.box(METAL1, datab_x - 0.13, DATA_LINE_Y - 0.13, datab_x + 0.13, DATA_LINE_Y + 0.13)

    # LE: one bar joins the two LE gates round the stack's VSS contact
    draw = Tile(mirrored.layout, mirrored.cell)
    draw.box(GATPOLY, le_x - 0.065, LE_LINE_Y - HALF_PAD, WIDTH - le_x + 0.065, LE_LINE_Y + HALF_PAD)
    draw.contact(MIDDLE, LE_LINE_Y)
    draw.stack(MIDDLE, LE_LINE_Y, 0.19)
    draw.contacts(MIDDLE, n_bottom, n_bottom + STACK_W)
    draw.wire(METAL1, MIDDLE, n_bottom + 0.2, MIDDLE, TOP_TIE_Y)

    # CROSS-COUPLING, stored on the upper line and storedb on the lower one
    storedb_x = WIDTH - STORED_X
    draw.via(VIA1, STORED_X, STORED_LINE_Y)
    draw.wire(METAL1, STORED_X - 0.015, STORED_LINE_Y, WIDTH - DATA_X, STORED_LINE_Y, 0.26)
    draw.pad(WIDTH - DATA_X, STORED_LINE_Y)
    draw.via(VIA1, storedb_x, STOREDB_LINE_Y)
    draw.wire(METAL1, DATA_X, STOREDB_LINE_Y, storedb_x + 0.015, STOREDB_LINE_Y, 0.26)
    draw.pad(DATA_X, STOREDB_LINE_Y)

    # INPUT INVERTER
    datab, gate_x, supply = INPUT_X
    draw.diffusion(datab, supply, n_bottom, n_bottom + PAIR_N_W)
    draw.diffusion(datab, supply, p_bottom, p_bottom + PAIR_P_W)
    draw.gate(gate_x, p_bottom - GATE_ENDCAP, UPPER_P_TOP + GATE_ENDCAP, LONG_L)
    draw.gate(gate_x, UPPER_P_TOP + GATE_ENDCAP, n_bottom + PAIR_N_W + GATE_ENDCAP)
    draw.contacts(supply, n_bottom, n_bottom + PAIR_N_W)
    draw.wire(METAL1, supply, n_bottom + 0.1, supply, TOP_TIE_Y)
    draw.contacts(supply, p_bottom, p_bottom + PAIR_P_W)
    draw.wire(METAL1, supply, NTAP_Y, supply, p_bottom + 0.2)
    draw.contacts(datab, n_bottom, n_bottom + PAIR_N_W)
    draw.contacts(datab, p_bottom, p_bottom + PAIR_P_W)
    draw.wire(METAL1, datab, p_bottom + 0.3, datab, n_bottom + 0.15)
    draw.wire(METAL1, datab, DATA_LINE_Y, datab_x, DATA_LINE_Y, 0.26)

    # D: its gate lands on the storedb line's level, the stack's D gate on the datab line's
    # level, and both reach the pin on Metal3.
    gate_pad = gate_x + 0.05
    d_via = gate_pad + 0.05
    draw.pad(gate_pad, STOREDB_LINE_Y)
    draw.box(METAL1, gate_pad, STOREDB_LINE_Y - 0.13, gate_pad + 0.23, STOREDB_LINE_Y + 0.13)
    draw.box(GATPOLY, gate_x - LONG_L / 2, STOREDB_LINE_Y - HALF_PAD, gate_pad, STOREDB_LINE_Y + HALF_PAD)
    draw.via(VIA1, d_via, STOREDB_LINE_Y)
    draw.via(VIA2, d_via, DATA_LINE_Y)
    draw.box(METAL2, d_via - WIRE / 2, DATA_LINE_Y - 0.145, d_via + WIRE / 2, STOREDB_LINE_Y + 0.145)
    d_x = WIDTH - datab_x
    d_stack = 5.16
    draw.wire(METAL1, d_x, DATA_LINE_Y, d_stack + 0.015, DATA_LINE_Y, 0.26)
    draw.stack(d_stack, DATA_LINE_Y)
    draw.box(METAL3, INPUT_X[0] - 0.1, DATA_LINE_Y - WIRE / 2, d_stack + 0.19, DATA_LINE_Y + WIRE / 2)
    draw.label(METAL3, "D", 0.5, DATA_LINE_Y, (0.4, DATA_LINE_Y - WIRE / 2, 0.6, DATA_LINE_Y + WIRE / 2))


def draw_write_driver(layout):
    top = layout.create_cell("write_driver")
    mirrored = Tile(layout, top, mirror=True)
    draw = Tile(layout, top)

    draw_lower_half(mirrored)
    draw_upper(mirrored)

    # WELL AND IMPLANTS
    draw.box(NWELL, 0, WELL_BOTTOM, WIDTH, WELL_TOP)
    draw.box(PSD, 0, LOWER_P_BOTTOM - PSD_OVER_GATE, WIDTH, LOWER_P_TOP + PSD_OVER_GATE)
    draw.box(PSD, 0, UPPER_P_BOTTOM - PSD_OVER_GATE, WIDTH, UPPER_P_TOP + PSD_OVER_GATE)

    # TIES
    # Substrate strips along both edges; the well strip in the middle breaks where the pair
    # gates cross it.
    for y in (BOTTOM_TIE_Y, TOP_TIE_Y):
        draw.box(ACTIV, 0.2, y - HALF_PAD, WIDTH - 0.2, y + HALF_PAD)
        draw.box(PSD, 0.2 - PSD_OVER_TIE, y - HALF_PAD - PSD_OVER_TIE, WIDTH - 0.2 + PSD_OVER_TIE,
                 y + HALF_PAD + PSD_OVER_TIE)
        for x in (0.5, 1.79, MIDDLE, WIDTH - 1.79, WIDTH - 0.5):
            draw.contact(x, y)
    gap = 0.065 + 0.07
    for left, right in ((0.24, DATA_X - gap), (DATA_X + gap, WIDTH - DATA_X - gap), (WIDTH - DATA_X + gap, 7.34)):
        draw.box(ACTIV, left, NTAP_Y - HALF_PAD, right, NTAP_Y + HALF_PAD)
        for x in (left + 0.2, (left + right) / 2, right - 0.2):
            draw.contact(x, NTAP_Y)

    # RAILS
    # The two VSS rails meet on Metal2 at the right edge.
    for name, y in (("VSS", BOTTOM_TIE_Y), ("VDD", NTAP_Y), ("VSS", TOP_TIE_Y)):
        rail = (0, y - RAIL_H / 2, WIDTH, y + RAIL_H / 2)
        draw.box(METAL1, *rail)
        draw.label(METAL1, name, 0.2, y, (0, rail[1], 0.4, rail[3]))
    join_x = 7.3
    draw.box(METAL2, join_x - WIRE / 2, BOTTOM_TIE_Y - 0.145, join_x + WIRE / 2, TOP_TIE_Y + 0.145)
    for y in (BOTTOM_TIE_Y, TOP_TIE_Y):
        draw.via(VIA1, join_x, y)

    # SHARED LINES ON METAL3
    for name, y in (("WEN", PULL_BAR_Y), ("LE", LE_LINE_Y)):
        line = (0, y - WIRE / 2, WIDTH, y + WIRE / 2)
        draw.box(METAL3, *line)
        draw.label(METAL3, name, 0.2, y, (0, line[1], 0.4, line[3]))

    # DATA LINES, TOP EDGE TO BOTTOM EDGE
    for name, x in (("DL", DL_X), ("DLB", WIDTH - DL_X)):
        draw.box(METAL2, x - WIRE / 2, 0, x + WIRE / 2, HEIGHT)
        draw.label(METAL2, name, x, HEIGHT - 0.2, (x - WIRE / 2, HEIGHT - 0.4, x + WIRE / 2, HEIGHT))
    return top


if __name__ == "__main__":
    draw_leaf("write_driver", "Draw one bit of the write driver.", draw_write_driver, (480, 640))
