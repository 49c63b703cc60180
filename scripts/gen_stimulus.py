#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import pattern  # noqa: E402

EDGE_NS = 0.1           # 0 to 100 % edge of every bench driver
SOURCE_OHMS = 200       # driver impedance of every input
INSTANCE = "xmem"       # the bench's instance of sram32x4
HEADER = "* typed out by scripts/gen_stimulus.py from measure/pattern.py; do not edit"


def level(bit):
    return "{vdd}" if bit else "0"


def pwl(name, events):
    """events: (time_ns, bit) in time order; each change ramps over EDGE_NS."""
    points = [(0.0, events[0][1])]
    value = events[0][1]
    for time_ns, bit in events[1:]:
        if bit != value:
            points.append((time_ns, value))
            points.append((time_ns + EDGE_NS, bit))
            value = bit
    words = [f"{t:.3f}n {level(b)}" for t, b in points]
    lines = [f"V{name} {name}_drive 0 PWL("]
    for index in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[index:index + 6]))
    lines.append("+ )")
    lines.append(f"R{name} {name}_drive {name} {SOURCE_OHMS}")
    return lines


def pin_events(cycles):
    events = {name: [] for name in ["CLK", "CE", "WE"] + [f"A{i}" for i in range(5)]
              + [f"D{i}" for i in range(pattern.BITS)]}
    for cycle in cycles:
        start = cycle.start_ns
        events["CLK"].append((start, 1))
        events["CLK"].append((cycle.fall_ns, 0))
        events["CE"].append((start, 0 if cycle.kind == "idle" else 1))
        # WE high in idle cycles too, so a write slipping through CE low is seen
        events["WE"].append((start, 0 if cycle.kind == "read" else 1))
        for i in range(5):
            events[f"A{i}"].append((start, (cycle.address >> i) & 1))
        # reads carry the inverse on D, so a spurious write corrupts the word
        data = cycle.data if cycle.kind != "read" else cycle.data ^ pattern.FULL
        for i in range(pattern.BITS):
            events[f"D{i}"].append((start, (data >> i) & 1))
    return events


def stimulus(cycles, title):
    lines = [HEADER, f"* {title}: {len(cycles)} cycles, ends at {cycles[-1].end_ns:.1f} ns"]
    for name, events in pin_events(cycles).items():
        lines.extend(pwl(name, events))
    lines.append(f".param stop_ns={cycles[-1].end_ns:.1f}")
    return lines


def checkerboard_ic(array):
    image = pattern.cell_map({w: pattern.checkerboard(w) for w in range(pattern.WORDS)})
    lines = [HEADER, f"* {array} preset to the physical checkerboard",
             "* Storage nodes are named as in the extracted array, which every sign-off run simulates.",
             "* ngspice stops on an .ic line that names no node it has, so a run on the cell netlist fails."]
    for row in range(pattern.ROWS):
        nodes = []
        for column in range(pattern.COLUMNS):
            bit = image[row][column]
            cell = f"{array}.xcell_r{row}_c{column}"
            nodes.append(f"v({cell}_q)={level(bit)} v({cell}_qb)={level(1 - bit)}")
        lines.append(".ic " + " ".join(nodes))
    return lines


def standby():
    """Clock stopped high, CE low, every other input low."""
    lines = [HEADER, "* standby levels"]
    for name in ["CLK", "CE", "WE"] + [f"A{i}" for i in range(5)] + [f"D{i}" for i in range(pattern.BITS)]:
        lines.append(f"V{name} {name}_drive 0 {level(name == 'CLK')}")
        lines.append(f"R{name} {name}_drive {name} {SOURCE_OHMS}")
    return lines


TRIM_SETTLE_NS = 1.0  # clear of SAE's fall at the rising edge


def trim_pins(cycles, codes):
    """TRIM[2:0] PWL sources; each cycle's code is applied 1 ns after its rising edge, while CLK is high."""
    lines = []
    for bit in range(3):
        events = [(cycle.start_ns + TRIM_SETTLE_NS, (code >> bit) & 1) for cycle, code in zip(cycles, codes)]
        lines.extend(pwl(f"TRIM{bit}", events))
    return lines


def power_times():
    cycles = pattern.power_cycles()
    lines = []
    for name, index in pattern.POWER_MEASURED.items():
        lines.append(f".param {name}_from={cycles[index].start_ns:.1f}n {name}_to={cycles[index].end_ns:.1f}n")
    return lines


def main():
    benches = Path(__file__).resolve().parent.parent / "benches"
    files = {
        "macro_stimulus.inc": stimulus(pattern.macro_cycles(), "macro sequence"),
        "retention_stimulus.inc": stimulus(pattern.retention_cycles(), "retention sequence"),
        "power_stimulus.inc": stimulus(pattern.power_cycles(), "power sequence") + power_times(),
        "standby_stimulus.inc": standby(),
        "trim_read_stimulus.inc": stimulus(pattern.trim_read_cycles(), "trim_read sequence")
        + trim_pins(pattern.trim_read_cycles(), pattern.trim_read_codes()),
        "checkerboard_ic.inc": checkerboard_ic(f"{INSTANCE}.xarray"),
        "array_checkerboard_ic.inc": checkerboard_ic("xarrayonly"),
    }
    for name, lines in files.items():
        (benches / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
