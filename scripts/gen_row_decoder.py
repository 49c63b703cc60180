#!/usr/bin/env python3
import pathlib
import sys

ROWS = 16
LONG_L = 0.3  # PMOS that switch only while CLK is high, or never; long to cut standby leakage

# JUNCTIONS
# Source and drain area (um2) and perimeter (um) of each device, from its diffusion as drawn
# by layout/row_decoder.py. A region that two devices share is split between them, and the
# rows' edge regions are shared with the neighbouring row.
JUNCTIONS = {
    # row tile
    "pre": (0.28, 0.245, 3.12, 1.98),
    "keep": (0.056, 0.1, 1.04, 1.34),
    "nl": (0.09, 0.34, 1.18, 2.68),
    "nh": (0.09, 0.09, 1.18, 1.18),
    "foot": (0.34, 0.09, 2.68, 1.18),
    "drv_p": (0.6, 0.45, 5.2, 2.9),
    "drv_n": (0.3, 0.225, 3.2, 1.9),
    # predecoder
    "pa": (0.204, 0.114, 1.88, 0.98),
    "pb": (0.191, 0.114, 1.2, 0.98),
    "na": (0.275, 0.34, 1.55, 2.68),
    "nb": (0.29, 0.275, 1.58, 1.55),
    "i_p": (0.531, 0.38, 3.88, 2.76),
    "i_n": (0.29, 0.425, 1.58, 2.85),
    # LE complement
    "leb_p": (0.34, 0.34, 2.68, 2.68),
    "leb_n": (0.2125, 0.2125, 1.85, 1.85),
    # latch
    "t_n": (0.127, 0.225, 1.05, 1.9),
    "t_p": (0.102, 0.1825, 0.9, 1.73),
    "f_p": (0.34, 0.34, 2.68, 2.68),
    "f_n": (0.2125, 0.2125, 1.85, 1.85),
    "k_p1": (0.1675, 0.027, 1.3, 0.48),
    "k_p2": (0.027, 0.102, 0.48, 0.9),
    "k_n2": (0.026, 0.127, 0.5, 1.05),
    "k_n1": (0.17, 0.026, 1.2, 0.5),
    "q_p": (0.1675, 0.34, 1.3, 2.68),
    "q_n": (0.17, 0.2125, 1.2, 1.85),
}


def mos(name, kind, drain, gate, source, width, length, junction, reason):
    bulk = "VDD" if kind == "pmos" else "VSS"
    area_s, area_d, perimeter_s, perimeter_d = JUNCTIONS[junction]
    return (f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width:g}u l={length:g}u "
            f"as={area_s:g}p ad={area_d:g}p ps={perimeter_s:g}u pd={perimeter_d:g}u  $ {reason}")


def latch(bit):
    d, x, xb, q = f"A{bit}", f"a{bit}_x", f"a{bit}_xb", f"a{bit}_q"
    kp, kn = f"a{bit}_kp", f"a{bit}_kn"
    return [f"* A{bit} LATCH",
            mos(f"a{bit}t_n", "nmos", d, "LE", x, 0.5, 0.13, "t_n", "pass gate"),
            mos(f"a{bit}t_p", "pmos", d, "leb", x, 0.5, LONG_L, "t_p", "pass gate, long"),
            mos(f"a{bit}f_p", "pmos", xb, x, "VDD", 1, LONG_L, "f_p", "forward inverter, two NAND inputs, long"),
            mos(f"a{bit}f_n", "nmos", xb, x, "VSS", 0.5, 0.13, "f_n", "forward inverter"),
            mos(f"a{bit}k_p1", "pmos", kp, xb, "VDD", 0.3, LONG_L, "k_p1", "feedback, weak, long"),
            mos(f"a{bit}k_p2", "pmos", x, "LE", kp, 0.3, LONG_L, "k_p2", "feedback off while open, long"),
            mos(f"a{bit}k_n2", "nmos", x, "leb", kn, 0.15, 0.13, "k_n2", "feedback off while open"),
            mos(f"a{bit}k_n1", "nmos", kn, xb, "VSS", 0.15, 0.13, "k_n1", "feedback, weak"),
            mos(f"a{bit}q_p", "pmos", q, xb, "VDD", 1, LONG_L, "q_p", "true output, two NAND inputs, long"),
            mos(f"a{bit}q_n", "nmos", q, xb, "VSS", 0.5, 0.13, "q_n", "true output")]


def predecoder(group, high_bit, low_bit):
    lines = [f"* {group.upper()} PREDECODER (A{high_bit} A{low_bit})"]
    for code in range(4):
        high = f"a{high_bit}_q" if code >> 1 else f"a{high_bit}_xb"
        low = f"a{low_bit}_q" if code & 1 else f"a{low_bit}_xb"
        nand, stack, line = f"{group}{code}_n", f"{group}{code}_s", f"{group}{code}"
        lines += [mos(f"{group}{code}_pa", "pmos", nand, high, "VDD", 0.6, LONG_L, "pa", "NAND2 pull-up, long"),
                  mos(f"{group}{code}_pb", "pmos", nand, low, "VDD", 0.6, LONG_L, "pb", "NAND2 pull-up, long"),
                  mos(f"{group}{code}_na", "nmos", nand, high, stack, 1, 0.13, "na", "2-stack, 2x unit"),
                  mos(f"{group}{code}_nb", "nmos", stack, low, "VSS", 1, 0.13, "nb", "2-stack, 2x unit"),
                  mos(f"{group}{code}_i_p", "pmos", line, nand, "VDD", 2, LONG_L, "i_p",
                      "4 row gates and the drawn line up the decoder, long"),
                  mos(f"{group}{code}_i_n", "nmos", line, nand, "VSS", 1, 0.13, "i_n", "pulls the line down ahead of EVAL")]
    return lines


def row(index):
    low, high = f"low{index & 3}", f"high{index >> 2}"
    dynamic, wordline = f"dyn{index}", f"WL{index}"
    return [f"* ROW {index}",
            mos(f"r{index}_pre", "pmos", dynamic, "EVAL", "VDD", 1, 0.13, "pre", "precharge while EVAL low"),
            mos(f"r{index}_keep", "pmos", dynamic, wordline, "VDD", 0.15, 0.5, "keep",
                "weak keeper, holds the node against stack leakage"),
            mos(f"r{index}_nl", "nmos", dynamic, low, f"r{index}_s1", 1, 0.13, "nl", "3-stack, 3x unit"),
            mos(f"r{index}_nh", "nmos", f"r{index}_s1", high, f"r{index}_s2", 1, 0.13, "nh", "3-stack, 3x unit"),
            mos(f"r{index}_foot", "nmos", f"r{index}_s2", "EVAL", "VSS", 1, 0.13, "foot", "EVAL footer, 3-stack"),
            mos(f"r{index}_drv_p", "pmos", wordline, dynamic, "VDD", 2, 0.13, "drv_p",
                "wordline driver, 16 access gates and the array's wordline"),
            mos(f"r{index}_drv_n", "nmos", wordline, dynamic, "VSS", 1, 0.13, "drv_n", "wordline driver, pull-down")]


def netlist():
    wordlines = " ".join(f"WL{index}" for index in range(ROWS))
    lines = ["* typed out by scripts/gen_row_decoder.py", f".subckt row_decoder A4 A3 A2 A1 LE EVAL {wordlines} VDD VSS", "",
             "* LOCAL LE COMPLEMENT",
             mos("leb_p", "pmos", "leb", "LE", "VDD", 1, LONG_L, "leb_p", "four latches, long"),
             mos("leb_n", "nmos", "leb", "LE", "VSS", 0.5, 0.13, "leb_n", "four latches")]
    for bit in (4, 3, 2, 1):
        lines += [""] + latch(bit)
    lines += [""] + predecoder("low", 2, 1)
    lines += [""] + predecoder("high", 4, 3)
    for index in range(ROWS):
        lines += [""] + row(index)
    lines += ["", ".ends row_decoder"]
    return "\n".join(lines) + "\n"


def main():
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "cells/row_decoder.sp")
    target.write_text(netlist())


if __name__ == "__main__":
    main()
