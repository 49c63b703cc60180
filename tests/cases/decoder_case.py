"""Piecewise-linear decoder waveforms with known edges, written in the testbench's wrdata layout."""

import numpy as np

VDD = 1.2
EDGE = 0.1e-9
PERIOD = 10e-9
ROWS = 16


def default_cycles():
    return [
        dict(row=2, ce=1, eval_delay=0.25e-9, rise_delay=0.40e-9, fall_delay=0.30e-9, le_delay=0.45e-9),
        dict(row=5, ce=1, we=1, a0=1, eval_delay=0.31e-9, rise_delay=0.47e-9, fall_delay=0.26e-9,
             le_delay=0.38e-9),
        dict(row=7, ce=0, le_delay=0.45e-9),
        dict(row=9, ce=1, eval_delay=0.28e-9, rise_delay=0.43e-9),
    ]


class Signal:
    def __init__(self, start):
        self.points = [(0.0, start)]

    def edge(self, t50, rising, width=EDGE):
        low, high = (0.0, VDD) if rising else (VDD, 0.0)
        self.points += [(t50 - width / 2, low), (t50 + width / 2, high)]

    def fall_at_tenth(self, t10, width=EDGE):
        self.edge(t10 - 0.4 * width, False, width)

    def bump(self, peak_time, height, width=0.2e-9):
        self.points += [(peak_time - width / 2, 0.0), (peak_time, height), (peak_time + width / 2, 0.0)]


def build(cycles=None, hold_length=2e-6, bumps=(), drop_columns=(), vdd=VDD, extra_times=()):
    """Return the column names and values; bumps are (row, time, height) glitches."""
    cycles = default_cycles() if cycles is None else cycles
    clock, enable = Signal(VDD), Signal(VDD if cycles[0]["ce"] else 0.0)
    write = Signal(VDD if cycles[0].get("we", 0) else 0.0)
    latch, evaluate = Signal(VDD), Signal(0.0)
    column = Signal(VDD if cycles[0].get("a0", 0) else 0.0)
    select_one = Signal(VDD if cycles[0].get("a0", 0) else 0.0)
    select_zero = Signal(0.0 if cycles[0].get("a0", 0) else VDD)
    write_enable, sense_start = Signal(0.0), Signal(0.0)
    address = [Signal(VDD if (cycles[0]["row"] >> bit) & 1 else 0.0) for bit in range(4)]
    wordlines = [Signal(0.0) for _ in range(ROWS)]

    for number, cycle in enumerate(cycles):
        fall = number * PERIOD + PERIOD / 2
        last = number == len(cycles) - 1
        rise = fall + PERIOD / 2
        if number:
            previous = cycles[number - 1]
            edge_time = number * PERIOD
            for bit in range(4):
                if ((cycle["row"] >> bit) & 1) != ((previous["row"] >> bit) & 1):
                    address[bit].edge(edge_time, bool((cycle["row"] >> bit) & 1))
            if cycle["ce"] != previous["ce"]:
                enable.edge(edge_time, bool(cycle["ce"]))
            if cycle.get("we", 0) != previous.get("we", 0):
                write.edge(edge_time, bool(cycle.get("we", 0)))
            if cycle.get("a0", 0) != previous.get("a0", 0):
                column.edge(edge_time, bool(cycle.get("a0", 0)))
                select_one.edge(edge_time + 0.5e-9, bool(cycle.get("a0", 0)))
                select_zero.edge(edge_time + 0.5e-9, not cycle.get("a0", 0))
        clock.edge(fall, False)
        latch.edge(fall + 0.05e-9, False)
        driven = cycle.get("driven", [cycle["row"]] if cycle["ce"] else [])
        enable_line = write_enable if cycle.get("we", 0) else sense_start
        if cycle["ce"]:
            evaluate.edge(fall + cycle["eval_delay"], True)
            enable_line.edge(fall + cycle["eval_delay"] + 0.05e-9, True)
        for row in driven:
            wordlines[row].edge(fall + cycle["rise_delay"], True)
        if last:
            continue
        clock.edge(rise, True)
        latch.edge(rise + cycle["le_delay"], True)
        if cycle["ce"]:
            evaluate.edge(rise + 0.1e-9, False)
            enable_line.edge(rise + 0.15e-9, False)
        for row in driven:
            wordlines[row].fall_at_tenth(rise + cycle["fall_delay"])

    end = len(cycles) * PERIOD - PERIOD / 2 + hold_length
    for row, time, height in bumps:
        wordlines[row].bump(time, height)

    columns = {"v(CLK)": clock, "v(CE)": enable, "v(WE)": write, "v(LE)": latch, "v(EVAL)": evaluate,
               "v(A0)": column, "v(WEN)": write_enable, "v(START)": sense_start,
               "v(SEL0)": select_zero, "v(SEL1)": select_one}
    columns.update({f"v(A{bit + 1})": address[bit] for bit in range(4)})
    columns.update({f"v(WL{row})": wordlines[row] for row in range(ROWS)})
    times = sorted({point[0] for signal in columns.values() for point in signal.points} | {end} | set(extra_times))
    time = np.array(times)
    values = {"time": time}
    for name, signal in columns.items():
        points = sorted(signal.points, key=lambda point: point[0])
        points.append((end, points[-1][1]))
        values[name] = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    values["v(VDD)"] = np.full_like(time, vdd)
    values["v(PCHB)"] = VDD - values["v(LE)"]
    order = ["time", "v(CLK)", "v(CE)", "v(WE)", "v(A0)", "v(A1)", "v(A2)", "v(A3)", "v(A4)", "v(LE)", "v(EVAL)",
             "v(PCHB)", "v(SEL0)", "v(SEL1)", "v(WEN)", "v(START)", "v(VDD)"] + [f"v(WL{row})" for row in range(ROWS)]
    return [name for name in order if name not in drop_columns], values


def write(path, **options):
    names, values = build(**options)
    lines = [" ".join(names)]
    lines += [" ".join(f"{values[name][index]:.10e}" for name in names) for index in range(len(values["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path
