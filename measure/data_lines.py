"""Extracted capacitance of each bit's data lines in the column mux, and the largest DL-DLB difference."""

import pathlib
import re
import sys

BITS = 4
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MeasureError(Exception):
    pass


def parse_value(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([afpnum]?)[fF]?", text)
    if not match:
        raise MeasureError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def net_totals(path):
    """Capacitance on each net in farads: every capacitor touching it, to ground or another net."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise MeasureError(f"{path}:{number}: capacitor line too short: {line}")
        value = parse_value(words[3])
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def data_lines(totals, bits=BITS):
    """(bit, DL, DLB) in fF for each bit, and the bit with the largest difference."""
    rows = []
    for bit in range(bits):
        names = (f"DL{bit}", f"DLB{bit}")
        missing = [name for name in names if name not in totals]
        if missing:
            raise MeasureError(f"no capacitance on {', '.join(missing)}")
        rows.append((bit, totals[names[0]] * 1e15, totals[names[1]] * 1e15))
    worst = max(rows, key=lambda row: abs(row[1] - row[2]))
    return rows, worst


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/column_mux.spice"
    try:
        rows, worst = data_lines(net_totals(path))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| Bit | DL (fF) | DLB (fF) | DLB - DL (fF) |")
    print("|---|---|---|---|")
    for bit, dl, dlb in rows:
        print(f"| {bit} | {dl:.3f} | {dlb:.3f} | {dlb - dl:+.3f} |")
    print(f"dl_dlb_difference_ff = {worst[2] - worst[1]:.4f}  (bit {worst[0]})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
