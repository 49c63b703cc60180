#!/usr/bin/env python3
import pathlib
import sys

ROWS = 16
DIFFUSION_UM = 0.34


def mos(name, kind, drain, gate, source, width, length, reason):
    bulk = "VDD" if kind == "pmos" else "VSS"
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return (f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width:g}u l={length:g}u "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u  $ {reason}")


def inverter(name, output, inp, p_width, n_width, reason_p, reason_n, length=0.13):
    return [mos(f"{name}_p", "pmos", output, inp, "VDD", p_width, length, reason_p),
            mos(f"{name}_n", "nmos", output, inp, "VSS", n_width, length, reason_n)]


def latch(bit):
    d, x, xb, q = f"A{bit}", f"a{bit}_x", f"a{bit}_xb", f"a{bit}_q"
    kp, kn = f"a{bit}_kp", f"a{bit}_kn"
    lines = [f"* A{bit} LATCH",
             mos(f"a{bit}t_n", "nmos", d, "LE", x, 0.5, 0.13, "pass gate"),
             mos(f"a{bit}t_p", "pmos", d, "leb", x, 0.5, 0.13, "pass gate")]
    lines += inverter(f"a{bit}f", xb, x, 1, 0.5, "forward inverter, two NAND inputs", "forward inverter")
    lines += [mos(f"a{bit}k_p1", "pmos", kp, xb, "VDD", 0.3, 0.13, "feedback, weak"),
              mos(f"a{bit}k_p2", "pmos", x, "LE", kp, 0.3, 0.13, "feedback off while open"),
              mos(f"a{bit}k_n2", "nmos", x, "leb", kn, 0.15, 0.13, "feedback off while open"),
              mos(f"a{bit}k_n1", "nmos", kn, xb, "VSS", 0.15, 0.13, "feedback, weak")]
    lines += inverter(f"a{bit}q", q, xb, 1, 0.5, "true output, two NAND inputs", "true output")
    return lines


def predecoder(group, high_bit, low_bit):
    lines = [f"* {group.upper()} PREDECODER (A{high_bit} A{low_bit})"]
    for code in range(4):
        high = f"a{high_bit}_q" if code >> 1 else f"a{high_bit}_xb"
        low = f"a{low_bit}_q" if code & 1 else f"a{low_bit}_xb"
        nand, stack, drive, line = f"{group}{code}_n", f"{group}{code}_s", f"{group}{code}_drive", f"{group}{code}"
        lines += [mos(f"{group}{code}_pa", "pmos", nand, high, "VDD", 0.6, 0.13, "NAND2 pull-up"),
                  mos(f"{group}{code}_pb", "pmos", nand, low, "VDD", 0.6, 0.13, "NAND2 pull-up"),
                  mos(f"{group}{code}_na", "nmos", nand, high, stack, 1, 0.13, "2-stack, 2x unit"),
                  mos(f"{group}{code}_nb", "nmos", stack, low, "VSS", 1, 0.13, "2-stack, 2x unit")]
        lines += inverter(f"{group}{code}_i", drive, nand, 2, 1,
                          "4 row gates plus 40 um wire", "balanced with 2u PMOS")
        lines += [f"R{group}{code}_wire {drive} {line} 100  $ 40 um Metal2",
                  f"C{group}{code}_wire {line} VSS 6.8f"]
    return lines


def row(index):
    low, high = f"low{index & 3}", f"high{index >> 2}"
    dynamic, wordline = f"dyn{index}", f"WL{index}"
    lines = [f"* ROW {index}",
             mos(f"r{index}_pre", "pmos", dynamic, "EVAL", "VDD", 1, 0.13, "precharge while EVAL low"),
             mos(f"r{index}_keep", "pmos", dynamic, wordline, "VDD", 0.15, 0.5,
                 "weak keeper, holds the node against stack leakage"),
             mos(f"r{index}_nl", "nmos", dynamic, low, f"r{index}_s1", 1, 0.13, "3-stack, 3x unit"),
             mos(f"r{index}_nh", "nmos", f"r{index}_s1", high, f"r{index}_s2", 1, 0.13, "3-stack, 3x unit"),
             mos(f"r{index}_foot", "nmos", f"r{index}_s2", "EVAL", "VSS", 1, 0.13, "EVAL footer, 3-stack")]
    lines += inverter(f"r{index}_drv", wordline, dynamic, 2, 1,
                      "wordline driver, 16 access gates plus 20 um wire", "wordline driver, pull-down")
    return lines


def netlist():
    wordlines = " ".join(f"WL{index}" for index in range(ROWS))
    lines = ["* typed out by scripts/gen_row_decoder.py", f".subckt row_decoder A4 A3 A2 A1 LE EVAL {wordlines} VDD VSS", "",
             "* LOCAL LE COMPLEMENT"]
    lines += inverter("leb", "leb", "LE", 1, 0.5, "four latches", "four latches")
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
