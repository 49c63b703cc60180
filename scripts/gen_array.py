#!/usr/bin/env python3
import os

ROWS = 16
COLUMNS = 8

# CELL PITCH
# Estimated for a 6T cell under ordinary logic rules on this kit (no bitcell rules):
# 2.8 um along the wordline, 3.0 um along the bitline, 8.4 um2 a cell.
PITCH_X_UM = 2.8
PITCH_Y_UM = 3.0

# WIRE RC
# From the kit's OpenROAD platform file (platforms/ihp-sg13g2/setRC.tcl): bitlines on
# Metal2 and wordlines strapped on Metal3, in kohm/um and pF/um.
METAL2_KOHM_UM, METAL2_PF_UM = 2.53519e-3, 1.69121e-4
METAL3_KOHM_UM, METAL3_PF_UM = 1.54329e-3, 1.82832e-4

BITLINE_OHM = METAL2_KOHM_UM * 1e3 * PITCH_Y_UM
BITLINE_FF = METAL2_PF_UM * 1e3 * PITCH_Y_UM
WORDLINE_OHM = METAL3_KOHM_UM * 1e3 * PITCH_X_UM
WORDLINE_FF = METAL3_PF_UM * 1e3 * PITCH_X_UM

OUTPUT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", "sram_array.sp")


def bitline(name, column, row):
    """Tap of bitline NAME (bl or blb) at a row; row -1 is the port at the row 0 end."""
    return f"{name.upper()}{column}" if row < 0 else f"{name}{column}_r{row}"


def wordline(row, column):
    return f"WL{row}" if column < 0 else f"wl{row}_c{column}"


def netlist():
    ports = ([f"BL{c}" for c in range(COLUMNS)] + [f"BLB{c}" for c in range(COLUMNS)]
             + [f"WL{r}" for r in range(ROWS)] + ["VDD", "VSS"])
    lines = ["* typed out by scripts/gen_array.py", ".subckt sram_array " + " ".join(ports), ""]

    lines.append("* CELLS")
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"xcell_r{row}_c{column} {bitline('bl', column, row)} {bitline('blb', column, row)} "
                         f"{wordline(row, column)} VDD VSS bitcell")
    lines.append("")

    lines.append(f"* BITLINES, {BITLINE_OHM:.3f} ohm and {BITLINE_FF:.4f} fF a cell")
    for column in range(COLUMNS):
        for name in ("bl", "blb"):
            for row in range(ROWS):
                lines.append(f"R{bitline(name, column, row)} {bitline(name, column, row - 1)} "
                             f"{bitline(name, column, row)} {BITLINE_OHM:.3f}")
                lines.append(f"C{bitline(name, column, row)} {bitline(name, column, row)} VSS {BITLINE_FF:.4f}f")
    lines.append("")

    lines.append(f"* WORDLINES, {WORDLINE_OHM:.3f} ohm and {WORDLINE_FF:.4f} fF a cell")
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"R{wordline(row, column)} {wordline(row, column - 1)} {wordline(row, column)} "
                         f"{WORDLINE_OHM:.3f}")
            lines.append(f"C{wordline(row, column)} {wordline(row, column)} VSS {WORDLINE_FF:.4f}f")
    lines.append("")

    lines.append(".ends sram_array")
    return "\n".join(lines) + "\n"


def main():
    with open(OUTPUT, "w", newline="\n") as handle:
        handle.write(netlist())


if __name__ == "__main__":
    main()
