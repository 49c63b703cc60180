"""Small extracted-netlist stand-ins for the data-line capacitance measure."""


def write(path, caps, extra=""):
    """caps: (net, other net, value text) triples, written as capacitor lines of a flat subcircuit."""
    lines = ["* column_mux, extracted", ".subckt column_mux DL0 DL1 DL2 DL3 DLB0 DLB1 DLB2 DLB3 VSS",
             "X0 DL0 SEL0 BL0 VSS sg13_lv_nmos w=1.5u l=0.13u"]
    lines += [f"Cw{index} {net} {other} {value}" for index, (net, other, value) in enumerate(caps)]
    lines += [extra, ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def balanced(value="1e-15"):
    """Every data line with one capacitor of the same value to VSS."""
    return [(f"DL{bit}", "VSS", value) for bit in range(4)] + [(f"DLB{bit}", "VSS", value) for bit in range(4)]
