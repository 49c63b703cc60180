#!/usr/bin/env python3

import klayout.db as db

from drawing import (ACTIV, COLUMN_PITCH, CONTACT, Drawing, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA, VIA1,
                     VIA2, column_x, draw_leaf)

BITS = 4

# DEVICES, as cells/column_mux.sp
NMOS_W = 1.5
PMOS_W = 1.0
GATE_L = 0.13
SELECT_NMOS_W = 0.5  # two fingers
SELECT_PMOS_W = 1.0  # two fingers
SELECT_PMOS_L = 0.3

# KIT RULES USED
ACTIV_OVER_CONTACT = 0.07  # Cnt.c
CONTACT_TO_GATE = 0.11  # Cnt.f
GATE_ENDCAP = 0.18  # Gat.c
POLY_CONTACT_TO_ACTIV = 0.14  # Cnt.e
PSD_OVER_GATE = 0.30  # pSD.i, and pSD.j from an NMOS gate
PSD_OVER_TIE = 0.03  # pSD.c1, pSD.d1
WELL_OVER_PMOS = 0.31  # NW.c
WELL_OVER_NTAP = 0.24  # NW.e
WELL_TO_TIE = 0.24  # NW.f
WIRE = 0.20  # M2.a, M3.a
M1_SPACE = 0.18  # M1.b
EDGE = 0.31  # every well half its space (NW.b) inside the top and bottom edges

# COLUMN FRAME
# Positions in an unmirrored column, as the precharge: each line has its device beside it,
# with the output contact toward the column's middle.
CELL_W = COLUMN_PITCH
BIT_W = 2 * CELL_W
LINE_X = 0.42
GATE_STEP = CONTACT / 2 + CONTACT_TO_GATE + GATE_L / 2
GATE_X = LINE_X + GATE_STEP
OUT_X = LINE_X + 2 * GATE_STEP
DL_X, DLB_X = 1.79, 5.79  # data lines, from the bit's left edge

# ROWS, from the bottom edge
BUS_H = 0.26  # select buses on Metal1
BUS_PITCH = BUS_H + M1_SPACE
PAD = CONTACT + 2 * ACTIV_OVER_CONTACT  # poly landing pad, tie height
BUS_TO_ACTIV = 0.30  # bus centre to the row it gates, clear of the row's contact columns
TIE_GAP = PSD_OVER_GATE + PSD_OVER_TIE
SEL1B_Y = EDGE + BUS_H / 2
SEL0B_Y = SEL1B_Y + BUS_PITCH
PMOS_Y = SEL0B_Y + BUS_TO_ACTIV
NTAP_Y = PMOS_Y + PMOS_W + TIE_GAP + PAD / 2
WELL_TOP = NTAP_Y + PAD / 2 + WELL_OVER_NTAP
WELL_BOTTOM = PMOS_Y - WELL_OVER_PMOS
TIE_Y = WELL_TOP + WELL_TO_TIE + PAD / 2
NMOS_Y = TIE_Y + PAD / 2 + TIE_GAP
SEL0_Y = NMOS_Y + NMOS_W + BUS_TO_ACTIV
SEL1_Y = SEL0_Y + BUS_PITCH
HEIGHT = SEL1_Y + BUS_H / 2 + EDGE
RAIL_H = 0.36
# Data-line joins on Metal3, DL over the NMOS row and DLB over the PMOS row: 0.24 fF less
# coupling between the pair than with both over the rails.
DL_TRACK_Y, DLB_TRACK_Y = NMOS_Y + 0.35, PMOS_Y + PMOS_W - 0.25

# SELECT COMPLEMENTS
# Two inverters left of column 0, each two fingers sharing its output contact, with VDD and
# VSS contacts shared between them.
SELECT_STEP = CONTACT / 2 + CONTACT_TO_GATE + SELECT_PMOS_L / 2
SELECT_LAST_X = -0.25  # rightmost contact
SELECT_FIRST_X = SELECT_LAST_X - 8 * SELECT_STEP
LEFT = SELECT_FIRST_X - CONTACT / 2 - ACTIV_OVER_CONTACT - WELL_OVER_PMOS
RIGHT = BITS * BIT_W - LINE_X + CONTACT / 2 + ACTIV_OVER_CONTACT + WELL_OVER_PMOS
TIE_INSET = 0.2  # well ties end inside the bits, clear of the select fingers (NW.e at the right end)


def contacts(draw, x, bottom, width):
    """A column of contacts up a diffusion of this width, under Metal1; returns their centres."""
    centres = draw.contact_column(x, bottom, width)
    draw.box(METAL1, x - VIA / 2 - 0.01, centres[0] - CONTACT / 2 - 0.05, x + VIA / 2 + 0.01,
             centres[-1] + CONTACT / 2 + 0.05)
    return centres


def gate_pad(draw, x, y):
    draw.square(GATPOLY, x, y, PAD)
    draw.contact(x, y)


def draw_device(draw, line_x, gate_x, out_x, bottom, width, bus_y):
    """One pass device: line contact, gate, output contact; the gate runs to its bus pad."""
    pad = CONTACT / 2 + ACTIV_OVER_CONTACT
    draw.box(ACTIV, min(line_x, out_x) - pad, bottom, max(line_x, out_x) + pad, bottom + width)
    low = min(bus_y, bottom - GATE_ENDCAP)
    high = max(bus_y, bottom + width + GATE_ENDCAP)
    draw.box(GATPOLY, gate_x - GATE_L / 2, low, gate_x + GATE_L / 2, high)
    gate_pad(draw, gate_x, bus_y)
    line = contacts(draw, line_x, bottom, width)
    out = contacts(draw, out_x, bottom, width)
    draw.via(VIA1, line_x, line[len(line) // 2])
    draw.via(VIA1, out_x, out[len(out) // 2])
    return line[len(line) // 2], out[len(out) // 2]


def draw_bit(draw, bit):
    base = bit * BIT_W
    end = VIA / 2 + 0.05
    lines = {}

    # PASS DEVICES
    for column in (2 * bit, 2 * bit + 1):
        n_bus, p_bus = (SEL0_Y, SEL0B_Y) if column % 2 == 0 else (SEL1_Y, SEL1B_Y)
        for side, (line_x, gate_x, out_x) in enumerate(((LINE_X, GATE_X, OUT_X),
                                                       (CELL_W - LINE_X, CELL_W - GATE_X, CELL_W - OUT_X))):
            line_x, gate_x, out_x = (column_x(column, x) for x in (line_x, gate_x, out_x))
            n_line_y, n_out_y = draw_device(draw, line_x, gate_x, out_x, NMOS_Y, NMOS_W, n_bus)
            p_line_y, p_out_y = draw_device(draw, line_x, gate_x, out_x, PMOS_Y, PMOS_W, p_bus)
            name = ("BL" if side == 0 else "BLB") + str(column)
            lines[name] = line_x

            # Bitline from the top edge to the PMOS contact, output from NMOS to PMOS
            draw.box(METAL2, line_x - WIRE / 2, p_line_y - end, line_x + WIRE / 2, HEIGHT)
            draw.box(METAL2, out_x - WIRE / 2, p_out_y - end, out_x + WIRE / 2, n_out_y + end)
            track = DL_TRACK_Y if side == 0 else DLB_TRACK_Y
            draw.via(VIA2, out_x, track)

    # DATA-LINE JOINS
    # Both joins are the same Metal3 length over the same wires, and each tap crosses the
    # other's join, so the pair carries equal capacitance.
    left = base + OUT_X - end
    right = base + BIT_W - OUT_X + end
    for track, tap in ((DL_TRACK_Y, DL_X), (DLB_TRACK_Y, DLB_X)):
        draw.box(METAL3, left, track - WIRE / 2, right, track + WIRE / 2)
        draw.via(VIA2, base + tap, track)
    top = DL_TRACK_Y + end
    for name, tap in ((f"DL{bit}", DL_X), (f"DLB{bit}", DLB_X)):
        x = base + tap
        draw.box(METAL2, x - WIRE / 2, 0, x + WIRE / 2, top)
        draw.label(METAL2, name, x, 0.2, (x - WIRE / 2, 0, x + WIRE / 2, 0.4))

    for name, x in lines.items():
        draw.label(METAL2, name, x, HEIGHT - 0.2, (x - WIRE / 2, HEIGHT - 0.4, x + WIRE / 2, HEIGHT))


def draw_selects(draw):
    pad = CONTACT / 2 + ACTIV_OVER_CONTACT
    xs = [SELECT_FIRST_X + k * SELECT_STEP for k in range(9)]
    contacts_x, gates_x = xs[0::2], xs[1::2]
    n_bottom = NMOS_Y
    p_bottom = PMOS_Y

    # DIFFUSION
    draw.box(ACTIV, xs[0] - pad, n_bottom, xs[-1] + pad, n_bottom + SELECT_NMOS_W)
    draw.box(ACTIV, xs[0] - pad, p_bottom, xs[-1] + pad, p_bottom + SELECT_PMOS_W)

    # FINGERS
    # Long over the PMOS, short over the NMOS; the step lies in the tie space between the rows.
    step_y = (WELL_TOP + TIE_Y) / 2
    for k, x in enumerate(gates_x):
        draw.box(GATPOLY, x - SELECT_PMOS_L / 2, p_bottom - GATE_ENDCAP, x + SELECT_PMOS_L / 2, step_y)
        draw.box(GATPOLY, x - GATE_L / 2, step_y - 0.01, x + GATE_L / 2, SEL0_Y if k < 2 else SEL1_Y)
    for (first, second), bus_y in (((gates_x[0], gates_x[1]), SEL0_Y), ((gates_x[2], gates_x[3]), SEL1_Y)):
        draw.box(GATPOLY, first - GATE_L / 2, bus_y - PAD / 2, second + GATE_L / 2, bus_y + PAD / 2)
        draw.contact((first + second) / 2, bus_y)

    # SUPPLY CONTACTS
    for k, x in enumerate(contacts_x):
        n = contacts(draw, x, n_bottom, SELECT_NMOS_W)
        p = contacts(draw, x, p_bottom, SELECT_PMOS_W)
        if k % 2 == 0:
            draw.box(METAL1, x - CONTACT / 2, TIE_Y, x + CONTACT / 2, n[-1])
            draw.box(METAL1, x - CONTACT / 2, p[0], x + CONTACT / 2, NTAP_Y)
        else:
            # Output: NMOS to PMOS on Metal2, on to its bus
            # Output: NMOS to PMOS on Metal2, on to its bus; the one-contact NMOS gets a longer pad (M1.d)
            bus_y = SEL0B_Y if k == 1 else SEL1B_Y
            p_via = p[len(p) // 2]
            draw.box(METAL1, x - VIA / 2 - 0.01, n[0] - 0.24, x + VIA / 2 + 0.01, n[0] + 0.24)
            draw.via(VIA1, x, n[0])
            draw.via(VIA1, x, p_via)
            draw.via(VIA1, x, bus_y)
            draw.box(METAL2, x - WIRE / 2, bus_y - VIA / 2 - 0.05, x + WIRE / 2, n[0] + VIA / 2 + 0.05)


def draw_column_mux(layout):
    top = layout.create_cell("column_mux")
    draw = Drawing(layout, top)
    width = BITS * BIT_W

    for bit in range(BITS):
        draw_bit(draw, bit)
    draw_selects(draw)

    # WELL AND IMPLANT
    draw.box(NWELL, LEFT, WELL_BOTTOM, RIGHT, WELL_TOP)
    draw.box(PSD, LEFT, PMOS_Y - PSD_OVER_GATE, RIGHT, PMOS_Y + PMOS_W + PSD_OVER_GATE)

    # TIES
    # A substrate strip and a well strip across the bits, each with a contact in every column.
    left, right = TIE_INSET, width - TIE_INSET
    draw.box(ACTIV, left, TIE_Y - PAD / 2, right, TIE_Y + PAD / 2)
    draw.box(PSD, left - PSD_OVER_TIE, TIE_Y - PAD / 2 - PSD_OVER_TIE, right + PSD_OVER_TIE,
             TIE_Y + PAD / 2 + PSD_OVER_TIE)
    draw.box(ACTIV, left, NTAP_Y - PAD / 2, right, NTAP_Y + PAD / 2)
    for column in range(2 * BITS):
        x = column_x(column, CELL_W / 2)
        draw.contact(x, TIE_Y)
        draw.contact(x, NTAP_Y)

    # RAILS AND BUSES
    for name, y, h in (("VSS", TIE_Y, RAIL_H), ("VDD", NTAP_Y, RAIL_H), ("SEL0", SEL0_Y, BUS_H),
                       ("SEL1", SEL1_Y, BUS_H), (None, SEL0B_Y, BUS_H), (None, SEL1B_Y, BUS_H)):
        start = LEFT if name else SELECT_FIRST_X - VIA / 2
        draw.box(METAL1, start, y - h / 2, RIGHT, y + h / 2)
        if name:
            draw.label(METAL1, name, LEFT + 0.2, y, (LEFT, y - h / 2, LEFT + 0.4, y + h / 2))
    return top


if __name__ == "__main__":
    draw_leaf("column_mux", "Draw the 2:1 column mux of the four bits.", draw_column_mux, (1400, 300))
