#!/usr/bin/env python3
import argparse
import os

ROWS = 16
COLUMNS = 8

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The array is drawn (layout/sram_array.py), so the netlist holds the cells alone and the
# extraction of the drawn array brings the wire capacitance.


def netlist():
    ports = ([f"BL{c}" for c in range(COLUMNS)] + [f"BLB{c}" for c in range(COLUMNS)]
             + [f"WL{r}" for r in range(ROWS)] + ["VDD", "VSS"])
    lines = ["* typed out by scripts/gen_array.py", ".subckt sram_array " + " ".join(ports), ""]
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"xcell_r{row}_c{column} BL{column} BLB{column} WL{row} VDD VSS bitcell")
    lines += ["", ".ends sram_array"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Type out the 16 x 8 array netlist.")
    parser.add_argument("--output", default=os.path.join(ROOT, "cells", "sram_array.sp"))
    arguments = parser.parse_args()
    with open(arguments.output, "w", newline="\n") as handle:
        handle.write(netlist())


if __name__ == "__main__":
    main()
