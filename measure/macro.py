import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import pattern, rawfile

INSTANCE = "xmem"
VALID_LOW = 0.1     # Q below 10 % of VDD reads 0
VALID_HIGH = 0.9    # Q above 90 % of VDD reads 1
NS = 1e-9


class MeasureError(ValueError):
    pass


def vector(data, name):
    key = f"v({name})".lower()
    if key not in data:
        raise MeasureError(f"vector {key} is missing")
    return data[key]


def q_vectors(data):
    return [vector(data, f"q{bit}") for bit in range(pattern.BITS)]


def crossing(time, values, level, start, stop, rising):
    """First time in [start, stop] that values cross level in the given direction, or None."""
    window = (time >= start) & (time <= stop)
    index = np.nonzero(window)[0]
    if len(index) < 2:
        return None
    t = time[index]
    v = values[index] - level
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if len(hits) == 0:
        return None
    k = hits[0]
    return t[k] + (t[k + 1] - t[k]) * (-v[k]) / (v[k + 1] - v[k])


def decide(value, vdd):
    if value >= VALID_HIGH * vdd:
        return 1
    if value <= VALID_LOW * vdd:
        return 0
    return None


def count_errors(time, qs, cycles, vdd):
    """Wrong, undecided and never-sampled bits over every sample that expects data."""
    errors = 0
    end = time[-1]
    for sample_ns, expected in pattern.expected_samples(cycles):
        t = sample_ns * NS
        for bit, q in enumerate(qs):
            if t > end:
                errors += 1
                continue
            if decide(np.interp(t, time, q), vdd) != (expected >> bit) & 1:
                errors += 1
    return errors


def falling_clock(time, clk, cycle, vdd):
    t = crossing(time, clk, vdd / 2, cycle.start_ns * NS, cycle.end_ns * NS, rising=False)
    if t is None:
        raise MeasureError(f"no falling CLK in the cycle at {cycle.start_ns} ns")
    return t


def settle_time(time, q, start, stop, bit, vdd):
    """Last entry of q into the valid band of bit within [start, stop]; None if it ends outside."""
    window = np.nonzero((time >= start) & (time <= stop))[0]
    if len(window) == 0:
        return None
    values = q[window]
    inside = values >= VALID_HIGH * vdd if bit else values <= VALID_LOW * vdd
    final = decide(np.interp(stop, time, q), vdd)
    if final != bit:
        return None
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return start
    k = window[outside[-1]]
    level = (VALID_HIGH if bit else VALID_LOW) * vdd
    if k + 1 >= len(time):
        return None
    return time[k] + (time[k + 1] - time[k]) * (level - q[k]) / (q[k + 1] - q[k])


def access_ns(time, clk, qs, cycles, vdd):
    """Worst read access from falling CLK to valid Q; a failed bit counts as the cycle's end."""
    worst = 0.0
    reads = 0
    for cycle in cycles:
        if cycle.kind != "read":
            continue
        sample = cycle.sample_ns * NS
        if sample > time[-1]:
            worst = max(worst, cycle.end_ns - cycle.fall_ns)
            continue
        fall = falling_clock(time, clk, cycle, vdd)
        reads += 1
        for bit, q in enumerate(qs):
            settled = settle_time(time, q, fall, sample, (cycle.data >> bit) & 1, vdd)
            if settled is None:
                worst = max(worst, (cycle.end_ns * NS - fall) / NS)
            else:
                worst = max(worst, (settled - fall) / NS)
    if reads == 0:
        raise MeasureError("no read cycle was simulated")
    return worst


def split_mv(time, clk, sae, dls, dlbs, cycles, vdd):
    """Least data-line split at SAE rising, signed by the data the read expects."""
    worst = None
    missing = 0
    for cycle in cycles:
        if cycle.kind != "read" or cycle.sample_ns * NS > time[-1]:
            continue
        fall = falling_clock(time, clk, cycle, vdd)
        rise = crossing(time, sae, vdd / 2, fall, cycle.end_ns * NS, rising=True)
        if rise is None:
            missing += 1
            value = -1000.0 * vdd
        else:
            value = None
            for bit in range(pattern.BITS):
                sign = 1.0 if (cycle.data >> bit) & 1 else -1.0
                split = sign * 1000.0 * (np.interp(rise, time, dls[bit]) - np.interp(rise, time, dlbs[bit]))
                value = split if value is None else min(value, split)
        worst = value if worst is None else min(worst, value)
    if worst is None:
        raise MeasureError("no complete read cycle to measure the split on")
    return worst, missing


def worst_read(time, clk, qs, cycles, vdd):
    """The simulated read cycle whose last bit settles latest, and its fall and settle times."""
    worst = None
    for cycle in cycles:
        if cycle.kind != "read" or cycle.sample_ns * NS > time[-1]:
            continue
        fall = falling_clock(time, clk, cycle, vdd)
        settled = fall
        for bit, q in enumerate(qs):
            t = settle_time(time, q, fall, cycle.sample_ns * NS, (cycle.data >> bit) & 1, vdd)
            settled = max(settled, cycle.end_ns * NS if t is None else t)
        if worst is None or settled - fall > worst[2] - worst[1]:
            worst = (cycle, fall, settled)
    if worst is None:
        raise MeasureError("no complete read cycle to time the read path on")
    return worst


def read_path(time, clk, eval_line, wordlines, sae, saos, saobs, qs, cycles, vdd):
    """Edges of the slowest read, in ns from falling CLK: EVAL, its wordline, SAE, the later
    sense amplifier output and the last valid Q bit, each at half VDD but Q."""
    cycle, fall, settled = worst_read(time, clk, qs, cycles, vdd)
    stop = cycle.end_ns * NS
    half = vdd / 2

    def edge(name, values):
        t = crossing(time, values, half, fall, stop, rising=True)
        if t is None:
            raise MeasureError(f"{name} never rises in the read at {cycle.start_ns} ns")
        return (t - fall) / NS

    sense = 0.0
    for bit in range(pattern.BITS):
        rises = [crossing(time, line, half, fall, stop, rising=True) for line in (saos[bit], saobs[bit])]
        rises = [t for t in rises if t is not None]
        if not rises:
            raise MeasureError(f"sense amplifier {bit} never resolves in the read at {cycle.start_ns} ns")
        sense = max(sense, (min(rises) - fall) / NS)
    return {
        "path_eval_ns": edge("EVAL", eval_line),
        "path_wordline_ns": edge("the wordline", wordlines[cycle.address >> 1]),
        "path_sae_ns": edge("SAE", sae),
        "path_sense_ns": sense,
        "path_q_ns": (settled - fall) / NS,
    }


def overlap_pct(time, wordlines, cycles, vdd):
    """Largest second-highest wordline after the first cycle, in % of VDD.

    The decks start from zero, so every wordline moves while the supply settles in the first
    cycle, which is idle and is left out."""
    after = time >= cycles[0].end_ns * NS
    if not np.any(after):
        raise MeasureError("the run ends within its first cycle")
    stack = np.sort(np.vstack(wordlines)[:, after], axis=0)
    return 100.0 * float(np.max(stack[-2])) / vdd


RUN_STATISTICS = {
    "tran_iterations": r"Transient iterations\s*=\s*(\d+)",
    "tran_timepoints": r"Transient timepoints\s*=\s*(\d+)",
    "tran_cpu_s": r"Transient analysis time\s*=\s*([0-9.eE+-]+)",
}


def run_statistics(log_text):
    found = {}
    for name, expression in RUN_STATISTICS.items():
        match = re.search(expression, log_text)
        if match:
            found[name] = float(match.group(1))
    return found


def report(folder, figures):
    """Print the figures, with ngspice's run statistics where the run's log holds them."""
    log = folder / "run.log"
    if log.exists():
        figures.update(run_statistics(log.read_text(errors="replace")))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


SEQUENCES = {"macro": pattern.macro_cycles, "retention": pattern.retention_cycles}


def measure(data, cycles, vdd, path=False):
    if "time" not in data:
        raise MeasureError("time vector is missing")
    time = data["time"]
    clk = vector(data, "clk")
    qs = q_vectors(data)
    sae = vector(data, f"{INSTANCE}.sae")
    dls = [vector(data, f"{INSTANCE}.dl{bit}") for bit in range(pattern.BITS)]
    dlbs = [vector(data, f"{INSTANCE}.dlb{bit}") for bit in range(pattern.BITS)]
    wordlines = [vector(data, f"{INSTANCE}.wl{row}") for row in range(pattern.ROWS)]
    split, missing = split_mv(time, clk, sae, dls, dlbs, cycles, vdd)
    figures = {
        "errors": count_errors(time, qs, cycles, vdd),
        "access_ns": access_ns(time, clk, qs, cycles, vdd),
        "split_mv": split,
        "sae_missing": missing,
        "wl_overlap_pct": overlap_pct(time, wordlines, cycles, vdd),
    }
    if path:
        eval_line = vector(data, f"{INSTANCE}.eval")
        saos = [vector(data, f"{INSTANCE}.sao{bit}") for bit in range(pattern.BITS)]
        saobs = [vector(data, f"{INSTANCE}.saob{bit}") for bit in range(pattern.BITS)]
        figures.update(read_path(time, clk, eval_line, wordlines, sae, saos, saobs, qs, cycles, vdd))
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in SEQUENCES:
        raise SystemExit(f"usage: python3 -m measure.macro {{{','.join(SEQUENCES)}}}")
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = rawfile.read(folder / f"{bench}.raw")
    # only the macro deck saves EVAL and the sense amplifier outputs
    figures = measure(data, SEQUENCES[bench](), vdd, path=bench == "macro")
    report(folder, figures)


if __name__ == "__main__":
    main(sys.argv)
