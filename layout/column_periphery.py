#!/usr/bin/env python3
import argparse
import os

import klayout.db as db

from drawing import grid, write_png

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BIT_PITCH = 7.58
BITS = 4

# STACK, FROM THE ARRAY DOWN
# Leaves drawn once for the whole width, then leaves drawn for one bit and stepped four times.
STACK = [("sram_array", 1), ("precharge", 1), ("column_mux", 1), ("write_driver", BITS), ("sense_amp", BITS),
         ("output_buffer", BITS)]


def main():
    parser = argparse.ArgumentParser(description="Place the array and the drawn column leaves for a picture.")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds"), help="folder of the leaves' GDS")
    parser.add_argument("--png", help="write a picture of the column periphery here")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("column_periphery")
    y_top = 0.0
    periphery_top = None
    for name, copies in STACK:
        layout.read(os.path.join(arguments.gds, f"{name}.gds"))
        leaf = layout.cell(name)
        box = leaf.dbbox()
        y = y_top - box.top if name != "sram_array" else -box.bottom
        for bit in range(copies):
            x = bit * BIT_PITCH if copies > 1 else 0.0
            top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(grid(x), grid(y))))
        y_top = y + box.bottom if name != "sram_array" else 0.0
        if name != "sram_array":
            height = box.height()
            width = box.width() if copies == 1 else BITS * BIT_PITCH
            print(f"{name}: {box.width():.2f} um by {height:.2f} um, {copies} placed, {copies * box.width() * height:.1f} um2")
            periphery_top = 0.0 if periphery_top is None else periphery_top
    bottom = y_top
    print(f"column periphery: {-bottom:.2f} um high under the array")

    output = os.path.join(arguments.gds, "column_periphery.gds")
    layout.write(output)
    if arguments.png:
        write_png(output, arguments.png, 700, 900)


if __name__ == "__main__":
    main()
