#!/usr/bin/env python3
import argparse
import os

import klayout.db as db

from drawing import (ACTIV, COLUMN_PITCH, CONTACT, Drawing, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, ROOT, VIA,
                     VIA1, VIA2, column_x, draw_leaf, grid)

ROWS = 16
COLUMNS = 8
TIE_AFTER_ROW = 7

# DEVICES, as cells/bitcell.sp
ACCESS_W = 0.30
PULLDOWN_W = 0.60
PULLUP_W = 0.15
GATE_L = 0.13

# KIT RULES USED
CONTACT_PAD = CONTACT + 2 * 0.07  # Cnt.c, Cnt.d
GATE_ENDCAP = 0.18  # Gat.c
WIRE = 0.20  # Metal2 and Metal3, M2.a
M1_VIA_PAD = (VIA + 2 * 0.01, VIA + 2 * 0.05 + 0.14)  # V1.c, V1.c1, then M1.d area
M2_SPACE = 0.21  # M2.b
WELL_TO_DIFFUSION = 0.31  # NW.c, NW.d

# CELL FRAME
# The cell is point-symmetric about its centre, so only the left half is listed below and
# its image fills the right half. Rows mirror about their shared edges, and columns about
# theirs, so every contact on a frame edge is shared with the neighbour.
CELL_W = COLUMN_PITCH
CELL_H = 1.31
NMOS_X = 0.27  # left edge of the access and pull-down diffusion
BITLINE_X = NMOS_X + ACCESS_W / 2
VSS_X = BITLINE_X + WIRE + M2_SPACE
NWELL_X = NMOS_X + 0.60 + WELL_TO_DIFFUSION  # fixed, so a narrower pull-down keeps the frame
PMOS_X = NWELL_X + WELL_TO_DIFFUSION + CONTACT_PAD / 2
GATE_PAD_X = CELL_W - PMOS_X  # contact of the pull-down gate, under the opposite pull-up
VDD_X = CELL_W / 2
LOW_GATE_Y = 0.285  # pull-down gate on the left, access gate on the right
HIGH_GATE_Y = CELL_H - LOW_GATE_Y
NODE_Y = CELL_H / 2
STEP_Y = LOW_GATE_Y + GATE_L / 2 + 0.23  # Act.c, then the pull-down steps down to the access width

# TIE ROW
# One row of substrate and well ties across the middle of the array keeps every N+ area
# within about 11 um of a substrate tie (LU.b allows 20 um).
TIE_H = 1.02
TIE_Y = TIE_H / 2
SUBSTRATE_TIE_X = NWELL_X - 0.24  # NW.f
PSD_WINDOW_X = NWELL_X + 0.31  # pSD.a beside the opening for the well tie

# TOP LEVEL
PORT_STUB = 0.7
BUS_W = 0.5


def draw_bitcell(layout):
    cell = layout.create_cell("bitcell")
    half = Drawing(layout, cell, (CELL_W, CELL_H))
    whole = Drawing(layout, cell)
    pad = CONTACT_PAD / 2
    m1_x, m1_y = M1_VIA_PAD[0] / 2, M1_VIA_PAD[1] / 2

    # DIFFUSION
    half.box(ACTIV, NMOS_X, -pad, NMOS_X + PULLDOWN_W, STEP_Y)
    half.box(ACTIV, NMOS_X, -pad, NMOS_X + ACCESS_W, CELL_H + pad)
    half.box(ACTIV, PMOS_X - pad, -pad, PMOS_X + pad, pad)
    half.box(ACTIV, PMOS_X - pad, NODE_Y - pad, PMOS_X + pad, NODE_Y + pad)
    half.box(ACTIV, PMOS_X - PULLUP_W / 2, 0, PMOS_X + PULLUP_W / 2, NODE_Y)

    # GATES
    half.box(GATPOLY, NMOS_X - GATE_ENDCAP, LOW_GATE_Y - GATE_L / 2, GATE_PAD_X, LOW_GATE_Y + GATE_L / 2)
    half.square(GATPOLY, GATE_PAD_X, LOW_GATE_Y, CONTACT_PAD)
    half.box(GATPOLY, 0, HIGH_GATE_Y - GATE_L / 2, NMOS_X + ACCESS_W + GATE_ENDCAP, HIGH_GATE_Y + GATE_L / 2)
    half.square(GATPOLY, 0, HIGH_GATE_Y, CONTACT_PAD)

    # CONTACTS
    for x, y in ((BITLINE_X, 0), (BITLINE_X, NODE_Y), (BITLINE_X, CELL_H), (PMOS_X, 0), (PMOS_X, NODE_Y),
                 (GATE_PAD_X, LOW_GATE_Y), (0, HIGH_GATE_Y)):
        half.contact(x, y)

    # METAL1
    half.box(METAL1, BITLINE_X - CONTACT / 2 - 0.05, -m1_x, VSS_X + VIA / 2 + 0.05, m1_x)
    half.box(METAL1, BITLINE_X - CONTACT / 2 - 0.05, NODE_Y - CONTACT / 2, PMOS_X + CONTACT / 2 + 0.05,
             NODE_Y + CONTACT / 2)
    half.box(METAL1, PMOS_X - CONTACT / 2, NODE_Y - CONTACT / 2, PMOS_X + CONTACT / 2,
             HIGH_GATE_Y + CONTACT / 2 + 0.05)
    half.box(METAL1, BITLINE_X - m1_x, CELL_H - m1_y, BITLINE_X + m1_x, CELL_H + m1_y)
    half.box(METAL1, PMOS_X - m1_x, -m1_y, PMOS_X + m1_x, m1_y)
    half.box(METAL1, -m1_x, HIGH_GATE_Y - M1_VIA_PAD[1] + VIA / 2 + 0.05, m1_x, HIGH_GATE_Y + VIA / 2 + 0.05)

    # VIA1
    for x, y in ((VSS_X, 0), (BITLINE_X, CELL_H), (PMOS_X, 0), (0, HIGH_GATE_Y)):
        half.via(VIA1, x, y)

    # METAL2
    # Wordline landing pads are 0.74 um long to meet the Metal2 area rule (M2.d).
    end = VIA / 2 + 0.05
    half.box(METAL2, BITLINE_X - WIRE / 2, -end, BITLINE_X + WIRE / 2, CELL_H + end)
    half.box(METAL2, VSS_X - WIRE / 2, -end, VSS_X + WIRE / 2, CELL_H + end)
    half.box(METAL2, VDD_X - WIRE / 2, -end, VDD_X + WIRE / 2, CELL_H + end)
    half.box(METAL2, PMOS_X - WIRE / 2, -end, VDD_X + WIRE / 2, end)
    half.box(METAL2, -WIRE / 2, HIGH_GATE_Y + end - 0.74, WIRE / 2, HIGH_GATE_Y + end)
    half.via(VIA2, 0, NODE_Y)

    # WORDLINE
    whole.box(METAL3, -end, NODE_Y - WIRE / 2, CELL_W + end, NODE_Y + WIRE / 2)

    # WELL
    whole.box(NWELL, NWELL_X, -pad - WELL_TO_DIFFUSION, CELL_W - NWELL_X, CELL_H + pad + WELL_TO_DIFFUSION)
    whole.box(PSD, NWELL_X, -pad - 0.18, CELL_W - NWELL_X, CELL_H + pad + 0.18)

    # PORTS
    whole.label(METAL2, "BL", BITLINE_X, NODE_Y)
    whole.label(METAL2, "BLB", CELL_W - BITLINE_X, NODE_Y)
    whole.label(METAL3, "WL", VDD_X, NODE_Y)
    whole.label(METAL2, "VDD", VDD_X, NODE_Y)
    whole.label(METAL2, "VSS", VSS_X, NODE_Y)
    return cell


def draw_tie(layout):
    cell = layout.create_cell("array_tie")
    half = Drawing(layout, cell, (CELL_W, TIE_H))
    whole = Drawing(layout, cell)
    pad = CONTACT_PAD / 2
    m1_y = M1_VIA_PAD[0] / 2

    # WELL
    whole.box(NWELL, NWELL_X, 0, CELL_W - NWELL_X, TIE_H)
    half.box(PSD, -PSD_WINDOW_X, TIE_Y - pad - 0.03, PSD_WINDOW_X, TIE_Y + pad + 0.03)

    # TIES
    half.box(ACTIV, -SUBSTRATE_TIE_X, TIE_Y - pad, SUBSTRATE_TIE_X, TIE_Y + pad)
    whole.box(ACTIV, PSD_WINDOW_X + 0.03, TIE_Y - pad, CELL_W - PSD_WINDOW_X - 0.03, TIE_Y + pad)
    half.contact(0, TIE_Y)
    whole.contact(VDD_X, TIE_Y)
    half.box(METAL1, -CONTACT / 2 - 0.05, TIE_Y - m1_y, VSS_X + VIA / 2 + 0.05, TIE_Y + m1_y)
    whole.box(METAL1, VDD_X - M1_VIA_PAD[1] / 2, TIE_Y - m1_y, VDD_X + M1_VIA_PAD[1] / 2, TIE_Y + m1_y)
    half.via(VIA1, VSS_X, TIE_Y)
    whole.via(VIA1, VDD_X, TIE_Y)

    # THROUGH WIRES
    for x in (BITLINE_X, VSS_X, VDD_X):
        half.box(METAL2, x - WIRE / 2, 0, x + WIRE / 2, TIE_H)
    return cell


def row_base(row):
    return row * CELL_H + (TIE_H if row > TIE_AFTER_ROW else 0)


def place(top, child, column, y, mirror_y):
    mirror_x = column % 2 == 1
    x = (column + 1) * CELL_W if mirror_x else column * CELL_W
    code = {(False, False): db.Trans.R0, (False, True): db.Trans.M0,
            (True, False): db.Trans.M90, (True, True): db.Trans.R180}[(mirror_x, mirror_y)]
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(code, grid(x), grid(y))))


def draw_array(layout, bitcell, tie):
    top = layout.create_cell("sram_array")
    draw = Drawing(layout, top)

    # CELLS
    for row in range(ROWS):
        mirror_y = row % 2 == 1
        y = row_base(row) + (CELL_H if mirror_y else 0)
        for column in range(COLUMNS):
            place(top, bitcell, column, y, mirror_y)
    for column in range(COLUMNS):
        place(top, tie, column, row_base(TIE_AFTER_ROW + 1) - TIE_H, False)

    # BITLINE PORTS, ROW 0 END
    for column in range(COLUMNS):
        for name, x in ((f"BL{column}", BITLINE_X), (f"BLB{column}", CELL_W - BITLINE_X)):
            x = column_x(column, x)
            stub = (x - WIRE / 2, -PORT_STUB, x + WIRE / 2, 0)
            draw.box(METAL2, *stub)
            draw.label(METAL2, name, x, -PORT_STUB / 2, stub)

    # WORDLINE PORTS, COLUMN 0 END
    for row in range(ROWS):
        y = row_base(row) + NODE_Y
        stub = (-PORT_STUB, y - WIRE / 2, 0, y + WIRE / 2)
        draw.box(METAL3, *stub)
        draw.label(METAL3, f"WL{row}", -PORT_STUB / 2, y, stub)

    # SUPPLY BUSES
    # VSS wires climb to a Metal3 bus above the array, and VDD wires to a Metal2 bus above that.
    array_top = row_base(ROWS)
    left, right = -0.2, COLUMNS * CELL_W + 0.2
    vss_bus = (left, array_top + 0.5, right, array_top + 0.5 + BUS_W)
    vdd_bus = (left, array_top + 1.3, right, array_top + 1.3 + BUS_W)
    draw.box(METAL3, *vss_bus)
    draw.box(METAL2, *vdd_bus)
    via_y = (vss_bus[1] + vss_bus[3]) / 2
    for column in range(COLUMNS):
        for x in (VSS_X, CELL_W - VSS_X):
            x = column_x(column, x)
            draw.box(METAL2, x - WIRE / 2, array_top, x + WIRE / 2, via_y + VIA / 2 + 0.05)
            draw.via(VIA2, x, via_y)
        x = column_x(column, VDD_X)
        draw.box(METAL2, x - WIRE / 2, array_top, x + WIRE / 2, vdd_bus[1])
    draw.label(METAL3, "VSS", (left + right) / 2, via_y, vss_bus)
    draw.label(METAL2, "VDD", (left + right) / 2, (vdd_bus[1] + vdd_bus[3]) / 2, vdd_bus)
    return top


def draw_sram_array(layout):
    draw_array(layout, draw_bitcell(layout), draw_tie(layout))


def write_bitcell(folder):
    """The bitcell alone for the benches of one cell: the array's cell on one tile of its tie
    row, as row 8 sits, since the cell has no tie of its own."""
    layout = db.Layout()
    layout.dbu = 0.001
    drawn = draw_bitcell(layout)
    drawn.name = "array_bitcell"
    tie = draw_tie(layout)
    top = layout.create_cell("bitcell")
    top.insert(db.CellInstArray(tie.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(drawn.cell_index(), db.Trans(0, grid(TIE_H))))

    # VSS STRAP
    # The array joins the cell's two VSS wires by its bus above the rows, so the tile joins them
    # by a Metal3 strap across the tie row.
    draw = Drawing(layout, top)
    for x in (VSS_X, CELL_W - VSS_X):
        draw.via(VIA2, x, TIE_Y)
    strap_end = VIA / 2 + 0.05
    draw.box(METAL3, VSS_X - strap_end, TIE_Y - WIRE / 2, CELL_W - VSS_X + strap_end, TIE_Y + WIRE / 2)

    # PORTS
    y = TIE_H + NODE_Y
    draw.label(METAL2, "BL", BITLINE_X, y)
    draw.label(METAL2, "BLB", CELL_W - BITLINE_X, y)
    draw.label(METAL3, "WL", VDD_X, y)
    draw.label(METAL2, "VDD", VDD_X, y)
    draw.label(METAL2, "VSS", VSS_X, y)
    layout.write(os.path.join(folder, "bitcell.gds"))


if __name__ == "__main__":
    draw_leaf("sram_array", "Draw the bitcell and the 16 x 8 array.", draw_sram_array)

    # The lone bitcell goes beside the array, in the folder draw_leaf wrote to.
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--output", default=os.path.join(ROOT, "build", "gds"))
    write_bitcell(parser.parse_known_args()[0].output)
