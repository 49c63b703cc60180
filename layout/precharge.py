#!/usr/bin/env python3

import klayout.db as db

from drawing import (ACTIV, COLUMN_PITCH, CONTACT, Drawing, GATPOLY, METAL1, METAL2, NWELL, PSD, VIA, VIA1, column_x,
                     draw_leaf)

COLUMNS = 8

# DEVICES, as cells/precharge.sp
PULLUP_W = 1.2
EQUALISER_W = 0.6
GATE_L = 0.13

# KIT RULES USED
ACTIV_OVER_CONTACT = 0.07  # Cnt.c
CONTACT_TO_GATE = 0.11  # Cnt.f
GATE_ENDCAP = 0.18  # Gat.c
PSD_OVER_GATE = 0.30  # pSD.i
PSD_TO_NTAP = 0.03  # pSD.d1
WELL_OVER_PMOS = 0.31  # NW.c
WELL_OVER_NTAP = 0.24  # NW.e
WIRE = 0.20  # M2.a
EDGE = 0.31  # every well half its space (NW.b) inside the top and bottom edges

# COLUMN FRAME
# Positions in an unmirrored column; an odd column is the mirror image, which holds the same
# shapes, because the column is symmetric about its centre.
CELL_W = COLUMN_PITCH
LINE_X = 0.42  # BL of an even column, BLB of an odd one, as the array
GATE_STEP = CONTACT / 2 + CONTACT_TO_GATE + GATE_L / 2
PULLUP_GATE_X = LINE_X + GATE_STEP
VDD_X = LINE_X + 2 * GATE_STEP
EQUALISER_X = CELL_W / 2
EQUALISER_CONTACT_X = EQUALISER_X - GATE_STEP

# ROWS, from the bottom edge
ROW_Y = WELL_OVER_PMOS + EDGE  # bottom of the device row
BAR_H = CONTACT + 2 * ACTIV_OVER_CONTACT  # PCHB poly bar under the row
BAR_TOP = ROW_Y - GATE_ENDCAP
BAR_Y = BAR_TOP - BAR_H / 2
NTAP_BOTTOM = ROW_Y + PULLUP_W + PSD_OVER_GATE + PSD_TO_NTAP
NTAP_Y = NTAP_BOTTOM + BAR_H / 2
WELL_TOP = NTAP_BOTTOM + BAR_H + WELL_OVER_NTAP
WELL_BOTTOM = ROW_Y - WELL_OVER_PMOS
HEIGHT = WELL_TOP + EDGE + 0.09  # the array's own well ends 0.24 um above this edge
BUS_H = 0.26  # PCHB on Metal1
RAIL_H = 0.36  # VDD on Metal1

WELL_LEFT = LINE_X - CONTACT / 2 - ACTIV_OVER_CONTACT - WELL_OVER_PMOS
WELL_RIGHT = COLUMNS * CELL_W - WELL_LEFT


def draw_column(draw, column):
    half = CONTACT / 2
    pad = half + ACTIV_OVER_CONTACT

    # PULL-UPS
    for line_x, gate_x, vdd_x in ((LINE_X, PULLUP_GATE_X, VDD_X),
                                  (CELL_W - LINE_X, CELL_W - PULLUP_GATE_X, CELL_W - VDD_X)):
        line_x, gate_x, vdd_x = (column_x(column, x) for x in (line_x, gate_x, vdd_x))
        left, right = min(line_x, vdd_x), max(line_x, vdd_x)
        draw.box(ACTIV, left - pad, ROW_Y, right + pad, ROW_Y + PULLUP_W)
        draw.box(GATPOLY, gate_x - GATE_L / 2, BAR_TOP, gate_x + GATE_L / 2, ROW_Y + PULLUP_W + GATE_ENDCAP)
        centres = draw.contact_column(line_x, ROW_Y, PULLUP_W)
        draw.contact_column(vdd_x, ROW_Y, PULLUP_W)
        draw.box(METAL1, line_x - VIA / 2 - 0.01, centres[0] - half - 0.05, line_x + VIA / 2 + 0.01,
                 centres[-1] + half + 0.05)
        draw.via(VIA1, line_x, centres[len(centres) // 2])
        draw.box(METAL1, vdd_x - half, centres[0] - half - 0.05, vdd_x + half, NTAP_Y)

    # EQUALISER
    # Its two contacts reach the lines on short Metal2 straps, which cross the VDD wires on Metal1.
    middle = column_x(column, EQUALISER_X)
    draw.box(ACTIV, middle - GATE_STEP - pad, ROW_Y, middle + GATE_STEP + pad, ROW_Y + EQUALISER_W)
    draw.box(GATPOLY, middle - GATE_L / 2, BAR_TOP, middle + GATE_L / 2, ROW_Y + EQUALISER_W + GATE_ENDCAP)
    strap_y = ROW_Y + EQUALISER_W / 2
    for side in (-1, 1):
        x = middle + side * GATE_STEP
        line_x = middle + side * (EQUALISER_X - LINE_X)
        draw.contact(x, strap_y)
        draw.via(VIA1, x, strap_y)
        draw.box(METAL1, x - 0.16, strap_y - 0.16, x + 0.16, strap_y + 0.16)
        end = x - side * (VIA / 2 + 0.05)
        draw.box(METAL2, min(end, line_x), strap_y - WIRE / 2, max(end, line_x), strap_y + WIRE / 2)

    # PCHB BAR
    left, right = column_x(column, PULLUP_GATE_X), column_x(column, CELL_W - PULLUP_GATE_X)
    left, right = min(left, right), max(left, right)
    draw.box(GATPOLY, left - GATE_L / 2, BAR_Y - BAR_H / 2, right + GATE_L / 2, BAR_TOP)
    for x in (column_x(column, EQUALISER_CONTACT_X), column_x(column, CELL_W - EQUALISER_CONTACT_X)):
        draw.contact(x, BAR_Y)


def draw_precharge(layout):
    top = layout.create_cell("precharge")
    draw = Drawing(layout, top)
    width = COLUMNS * CELL_W

    for column in range(COLUMNS):
        draw_column(draw, column)

    # WELL AND IMPLANT
    draw.box(NWELL, WELL_LEFT, WELL_BOTTOM, WELL_RIGHT, WELL_TOP)
    draw.box(PSD, WELL_LEFT, ROW_Y - PSD_OVER_GATE, WELL_RIGHT, ROW_Y + PULLUP_W + PSD_OVER_GATE)

    # WELL TIE
    # One N+ strip under the VDD rail, with a contact over every VDD wire.
    draw.box(ACTIV, VDD_X - 0.15, NTAP_BOTTOM, width - VDD_X + 0.15, NTAP_BOTTOM + BAR_H)
    for column in range(COLUMNS):
        for x in (VDD_X, CELL_W - VDD_X):
            draw.contact(column_x(column, x), NTAP_Y)

    # RAILS AND BUS
    rail = (WELL_LEFT, NTAP_Y - RAIL_H / 2, WELL_RIGHT, NTAP_Y + RAIL_H / 2)
    bus = (WELL_LEFT, BAR_Y - BUS_H / 2, WELL_RIGHT, BAR_Y + BUS_H / 2)
    draw.box(METAL1, *rail)
    draw.box(METAL1, *bus)

    # BITLINES, TOP EDGE TO BOTTOM EDGE
    for column in range(COLUMNS):
        names = (f"BL{column}", f"BLB{column}") if column % 2 == 0 else (f"BLB{column}", f"BL{column}")
        for name, x in zip(names, (LINE_X, CELL_W - LINE_X)):
            x = column_x(column, x)
            line = (x - WIRE / 2, 0, x + WIRE / 2, HEIGHT)
            draw.box(METAL2, *line)
            draw.label(METAL2, name, x, HEIGHT - 0.2, (x - WIRE / 2, HEIGHT - 0.4, x + WIRE / 2, HEIGHT))

    # PORTS
    draw.label(METAL1, "PCHB", WELL_LEFT + 0.2, BAR_Y, (WELL_LEFT, bus[1], WELL_LEFT + 0.4, bus[3]))
    draw.label(METAL1, "VDD", WELL_LEFT + 0.2, NTAP_Y, (WELL_LEFT, rail[1], WELL_LEFT + 0.4, rail[3]))
    return top


if __name__ == "__main__":
    draw_leaf("precharge", "Draw the precharge row under the array's eight columns.", draw_precharge, (1400, 200))
