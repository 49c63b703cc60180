"""Capacitance on each net of an extracted subcircuit, and the mismatch of net pairs."""
import argparse
import os
import re
import sys
from collections import defaultdict

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix, in base units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(path, seen=None):
    """Lines of a netlist with continuations joined and includes followed."""
    seen = seen if seen is not None else set()
    real = os.path.realpath(path)
    if real in seen:
        return
    seen.add(real)
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            name = words[1].strip("'\"")
            yield from logical_lines(os.path.join(os.path.dirname(path), name), seen)
        else:
            yield line


def net_capacitance(path, cell):
    """Total capacitance in farads on every net of one subcircuit, from its capacitor lines."""
    totals = defaultdict(float)
    inside = False
    found = False
    for line in logical_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            inside = words[1].lower() == cell.lower()
            found |= inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside and keyword.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"{path}: capacitor line too short: {line.strip()}")
            capacitance = value(words[3])
            if capacitance < 0:
                raise NetlistError(f"{path}: negative capacitance: {line.strip()}")
            first, second = words[1], words[2]
            totals[first] += capacitance
            if second != first:
                totals[second] += capacitance
    if not found:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    return dict(totals)


def pair_figures(totals, first, second):
    """Each net's total and the size of their difference, all in fF."""
    figures = {}
    for net in (first, second):
        if net not in totals:
            raise NetlistError(f"no capacitor on net {net}")
        figures[f"{net.lower()}_ff"] = totals[net] * 1e15
    figures[f"{first.lower()}_{second.lower()}_mismatch_ff"] = abs(totals[first] - totals[second]) * 1e15
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sum the capacitance on net pairs of an extracted subcircuit.")
    parser.add_argument("cell", help="subcircuit name")
    parser.add_argument("pairs", nargs="+", metavar="[CELL:]NET:NET",
                        help="nets that must carry equal capacitance; a pair of another cell is named after it")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default: $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    if not arguments.netlist:
        print("error: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        totals = {}
        figures = {}
        for pair in arguments.pairs:
            parts = pair.split(":")
            if len(parts) not in (2, 3) or not all(parts):
                raise NetlistError(f"a pair is two nets joined by a colon, after an optional cell, not {pair!r}")
            cell = parts[0] if len(parts) == 3 else arguments.cell
            if cell not in totals:
                totals[cell] = net_capacitance(arguments.netlist, cell)
            prefix = "" if cell == arguments.cell else f"{cell.lower()}_"
            for name, figure in pair_figures(totals[cell], *parts[-2:]).items():
                figures[prefix + name] = figure
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, figure in figures.items():
        print(f"{name} = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
