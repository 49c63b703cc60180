#!/usr/bin/env python3
import argparse
import os

import klayout.db as db

from drawing import grid, write_png

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BIT_PITCH = 7.58
BITS = 4

# STACK UNDER THE ARRAY
# Leaves drawn once for the whole width, then leaves drawn for one bit and stepped four times.
# They are placed edge to edge for the picture and the area; joining them is the assembly's job.
STACK = [("precharge", 1), ("column_mux", 1), ("write_driver", BITS), ("sense_amp", BITS), ("output_buffer", BITS)]


def main():
    parser = argparse.ArgumentParser(description="Place the array and the drawn column leaves under it.")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds"), help="folder of the leaves' GDS")
    parser.add_argument("--png", help="write a picture of the column periphery here")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("column_periphery")
    layout.read(os.path.join(arguments.gds, "sram_array.gds"))
    top.insert(db.CellInstArray(layout.cell("sram_array").cell_index(), db.Trans()))

    # LEAVES, TOP DOWN
    edge = 0.0
    total = 0.0
    outline = db.DBox()
    for name, copies in STACK:
        layout.read(os.path.join(arguments.gds, f"{name}.gds"))
        leaf = layout.cell(name)
        box = leaf.dbbox()
        y = edge - box.top
        for bit in range(copies):
            top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(grid(bit * BIT_PITCH), grid(y))))
            outline += box.moved(bit * BIT_PITCH, y)
        edge = y + box.bottom
        area = copies * box.width() * box.height()
        total += area
        print(f"{name}: {box.width():.2f} by {box.height():.2f} um, {copies} placed, {area:.1f} um2")
    print(f"column periphery: {outline.width():.2f} by {outline.height():.2f} um, {outline.area():.1f} um2 outline, "
          f"{total:.1f} um2 of leaves")

    output = os.path.join(arguments.gds, "column_periphery.gds")
    layout.write(output)
    if arguments.png:
        write_png(output, arguments.png, 600, 800)


if __name__ == "__main__":
    main()
