#!/usr/bin/env python3
"""Place the nine drawn leaves on the macro's floorplan, for the picture and the areas.

Each leaf is placed from its own GDS, edge to edge, with no wire between them: joining them,
the ring and the pins are the assembly's job. x and y are the array's frame: the array's column
0 edge at x = 0 and its bottom bus at y = 0.
"""
import argparse
import os

import klayout.db as db

from drawing import grid, write_png

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BIT_PITCH = 7.58
BITS = 4
LAYERS_CHECKED = [(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0)]  # active, poly, Metal1 to 4, NWell

# COLUMN STACK UNDER THE ARRAY
# Leaves drawn once for the whole width, then leaves drawn for one bit and stepped four times.
STACK = [("precharge", 1), ("column_mux", 1), ("write_driver", BITS), ("sense_amp", BITS), ("output_buffer", BITS)]

# ROW SIDE
# The row decoder is drawn in the array's frame, its wordline drivers ending on the array's
# wordlines. Control sits under the decoder's foot, with its EVAL and LE under the decoder's and
# its right edge in line with the decoder's; sae_delay sits under control, so START drops straight
# onto sae_delay's START port, and its SAE leaves at the height of the sense amplifier row.
ROW_RIGHT = -0.70


def main():
    parser = argparse.ArgumentParser(description="Place the nine drawn leaves on the floorplan.")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds"), help="folder of the leaves' GDS")
    parser.add_argument("--png", help="write a picture of the whole floorplan here")
    parser.add_argument("--periphery-png", help="write a picture of the column periphery here")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("floorplan")
    placed = []  # (name, box in um, area counted)

    def place(name, dx, dy, count=True):
        if layout.cell(name) is None:
            layout.read(os.path.join(arguments.gds, f"{name}.gds"))
        leaf = layout.cell(name)
        top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(grid(dx), grid(dy))))
        box = leaf.dbbox().moved(dx, dy)
        placed.append((name, box, count))
        return box

    place("sram_array", 0, 0)

    # COLUMN STACK, TOP DOWN
    edge = 0.0
    stack = db.DBox()
    for name, copies in STACK:
        if layout.cell(name) is None:
            layout.read(os.path.join(arguments.gds, f"{name}.gds"))
        box = layout.cell(name).dbbox()
        y = edge - box.top
        for bit in range(copies):
            stack += place(name, bit * BIT_PITCH, y)
        edge = y + box.bottom

    # ROW SIDE
    decoder = place("row_decoder", 0, 0)
    layout.read(os.path.join(arguments.gds, "control.gds"))
    control_box = layout.cell("control").dbbox()
    control = place("control", ROW_RIGHT - control_box.right, decoder.bottom - control_box.top)
    layout.read(os.path.join(arguments.gds, "sae_delay.gds"))
    delay_box = layout.cell("sae_delay").dbbox()
    delay = place("sae_delay", ROW_RIGHT - delay_box.right, control.bottom - delay_box.top)

    # AREAS
    leaves = {}
    for name, box, _ in placed:
        width, height, count = leaves.get(name, (box.width(), box.height(), 0))
        leaves[name] = (width, height, count + 1)
    for name, (width, height, count) in leaves.items():
        print(f"{name}: {width:.2f} by {height:.2f} um, {count} placed, {count * width * height:.1f} um2")
    row_side = sum(box.area() for name, box, _ in placed if name in ("row_decoder", "control", "sae_delay"))
    outline = db.DBox()
    for _, box, _ in placed:
        outline += box
    print(f"column periphery: {stack.width():.2f} by {stack.height():.2f} um, {stack.area():.1f} um2 outline")
    print(f"row side: {row_side:.1f} um2 of leaves, the decoder column {decoder.width():.2f} um and the corner "
          f"{max(control.width(), delay.width()):.2f} um wide, {decoder.top - delay.bottom:.2f} um high")
    print(f"floorplan: {outline.width():.2f} by {outline.height():.2f} um, {outline.area():.1f} um2 outline, "
          f"{sum(box.area() for _, box, _ in placed):.1f} um2 of leaves, before the ring and the pins")

    # SHARED SHAPES
    # Leaves placed edge to edge may share a boundary, and a leaf may land on its neighbour's
    # line (the bitlines into the precharge, a wordline driver's output onto the array's
    # wordline). Each layer that two placed leaves both draw on at one spot is printed, so a
    # clash shows before the assembly.
    shapes = []
    for instance in top.each_inst():
        by_layer = {}
        for layer in LAYERS_CHECKED:
            index = layout.find_layer(*layer)
            if index is not None:
                by_layer[layer] = db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.trans).merged()
        shapes.append((instance.cell.name, instance.trans.disp * layout.dbu, by_layer))
    for first in range(len(shapes)):
        for second in range(first + 1, len(shapes)):
            for layer in LAYERS_CHECKED:
                if layer not in shapes[first][2] or layer not in shapes[second][2]:
                    continue
                common = shapes[first][2][layer] & shapes[second][2][layer]
                if not common.is_empty():
                    print(f"shared on layer {layer[0]}/{layer[1]}: {shapes[first][0]} at {shapes[first][1]} and "
                          f"{shapes[second][0]} at {shapes[second][1]}, {common.area() * layout.dbu ** 2:.3f} um2 "
                          f"in {common.count()} shapes")

    output = os.path.join(arguments.gds, "floorplan.gds")
    layout.write(output)
    if arguments.png:
        write_png(output, arguments.png, 700, 900)
    if arguments.periphery_png:
        write_png(output, arguments.periphery_png, 600, box=stack.enlarged(0.5, 0.5))


if __name__ == "__main__":
    main()
