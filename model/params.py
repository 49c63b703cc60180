import numpy as np

from measure import pattern
from measure.macro import INSTANCE, NS, MeasureError, crossing, decide, falling_clock, settle_time, vector
from measure.trim_read import signed_split

CODES = pattern.TRIM_CODES
LEAK_WINDOW_NS = 1.0    # supply current averaged over this, ending 0.5 ns before the last cycle ends

# Order of the parameter file, as the model reads it
NAMES = ("clk_start_ns", "start_sae_ns", "split_mv", "sae_q_ns", "offset_mean_mv", "offset_sigma_mv",
         "read_pj", "write_pj", "idle_pj", "leak_ua", "vdd")


def read_timing(time, clk, start, sae, qs, cycle, previous, vdd):
    """Edges of one read, in ns from CLK falling. Access and SAE to Q only when every bit of Q
    changes to the right value, since a bit that keeps its level has no edge to time."""
    fall = falling_clock(time, clk, cycle, vdd)
    stop = cycle.end_ns * NS
    start_rise = crossing(time, start, vdd / 2, fall, stop, rising=True)
    sae_rise = crossing(time, sae, vdd / 2, fall, stop, rising=True)
    if start_rise is None or sae_rise is None:
        raise MeasureError(f"START or SAE never rises in the read at {cycle.start_ns} ns")
    sample = cycle.sample_ns * NS
    settled = []
    right = True
    for bit, q in enumerate(qs):
        expected = (cycle.data >> bit) & 1
        if decide(np.interp(sample, time, q), vdd) != expected:
            right = False
            continue
        if previous is None or (previous >> bit) & 1 == expected:
            continue
        settled.append(settle_time(time, q, fall, sample, expected, vdd))
    access = None
    if right and len(settled) == pattern.BITS and all(t is not None and t > fall for t in settled):
        access = (max(settled) - fall) / NS
    return {
        "clk_start": (start_rise - fall) / NS,
        "start_sae": (sae_rise - start_rise) / NS,
        "sae_at": sae_rise,
        "access": access,
        "sae_q": None if access is None else access - (sae_rise - fall) / NS,
        "right": right,
    }


def cycle_charge(time, current, cycle):
    """Charge the supply delivers over one cycle, in coulombs."""
    window = (time >= cycle.start_ns * NS) & (time <= cycle.end_ns * NS)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"the cycle at {cycle.start_ns} ns was not simulated")
    return -np.trapezoid(current[window], time[window])


def extract(data, cycles, codes, vdd):
    """Model parameters and the transistor access at each code from one trim_read run."""
    if "time" not in data:
        raise MeasureError("time vector is missing")
    if "i(vdd)" not in data:
        raise MeasureError("vector i(vdd) is missing")
    time = data["time"]
    current = data["i(vdd)"]
    clk = vector(data, "clk")
    start = vector(data, f"{INSTANCE}.start")
    sae = vector(data, f"{INSTANCE}.sae")
    qs = [vector(data, f"q{bit}") for bit in range(pattern.BITS)]
    dls = [vector(data, f"{INSTANCE}.dl{bit}") for bit in range(pattern.BITS)]
    dlbs = [vector(data, f"{INSTANCE}.dlb{bit}") for bit in range(pattern.BITS)]
    if cycles[-1].end_ns * NS > time[-1] * (1 + 1e-9):
        raise MeasureError("the run ends before the last cycle")

    # READ TIMING AND SPLIT
    clk_start = []
    start_sae = [[] for _ in range(CODES)]
    split = [[] for _ in range(CODES)]
    sae_q = [[] for _ in range(CODES)]
    access = [[] for _ in range(CODES)]
    wrong = [False] * CODES
    previous = None
    for cycle, code in zip(cycles, codes):
        if cycle.kind != "read":
            continue
        timing = read_timing(time, clk, start, sae, qs, cycle, previous, vdd)
        clk_start.append(timing["clk_start"])
        start_sae[code].append(timing["start_sae"])
        split[code].append(signed_split(time, dls, dlbs, cycle.data, timing["sae_at"]))
        wrong[code] |= not timing["right"]
        if timing["access"] is not None:
            access[code].append(timing["access"])
            sae_q[code].append(timing["sae_q"])
        previous = cycle.data if timing["right"] else None
    if any(len(values) == 0 for values in start_sae):
        raise MeasureError("every code must be read")

    # SAE to Q of a code with no clean read is taken from the next code above that has one,
    # which only ever serves codes that read wrong.
    measured = [max(values) if values else None for values in sae_q]
    if all(value is None for value in measured):
        raise MeasureError("no read changed every bit of Q to the right value")
    filled = list(measured)
    for code in reversed(range(CODES)):
        if filled[code] is None:
            above = [value for value in filled[code + 1:] if value is not None]
            filled[code] = above[0] if above else max(value for value in measured if value is not None)

    # ENERGY AND LEAKAGE
    last = cycles[-1]
    window = (time >= (last.end_ns - 0.5 - LEAK_WINDOW_NS) * NS) & (time <= (last.end_ns - 0.5) * NS)
    if np.count_nonzero(window) < 2:
        raise MeasureError("the last idle cycle was not simulated")
    leak_a = -np.trapezoid(current[window], time[window]) / (LEAK_WINDOW_NS * NS)
    leak_pj = 1e12 * leak_a * vdd * pattern.PERIOD_NS * NS
    # Idle energy is taken only from a CE-low cycle after a CE-low cycle. One after an access
    # carries the restore of that access's lines, which belongs to the access.
    energy = {"read": [], "write": [], "idle": []}
    for previous, cycle in zip(cycles, cycles[1:]):
        if cycle.kind == "idle" and previous.kind != "idle":
            continue
        energy[cycle.kind].append(1e12 * vdd * cycle_charge(time, current, cycle) - leak_pj)
    if any(len(values) == 0 for values in energy.values()):
        raise MeasureError("the run needs a read, a write and a CE-low cycle after a CE-low cycle")

    return {
        "clk_start_ns": max(clk_start),
        "start_sae_ns": [max(values) for values in start_sae],
        "split_mv": [min(values) for values in split],
        "sae_q_ns": filled,
        "read_pj": float(np.mean(energy["read"])),
        "write_pj": float(np.mean(energy["write"])),
        "idle_pj": float(np.mean(energy["idle"])),
        "leak_ua": 1e6 * leak_a,
        "vdd": vdd,
        "access_ns": [max(values) if values else None for values in access],
        "wrong": wrong,
    }


def offset_statistics(offsets_mv):
    """Mean and sample sigma of a short offset draw; a failed bisection (1000 mV) is kept."""
    values = np.asarray(offsets_mv, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("the offset draw needs at least two finite samples")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def write(path, parameters):
    lines = []
    for name in NAMES:
        if name not in parameters:
            raise MeasureError(f"model parameter {name} is missing")
        value = parameters[name]
        values = value if isinstance(value, (list, tuple)) else [value]
        if len(values) not in (1, CODES) or any(v is None or not np.isfinite(v) for v in values):
            raise MeasureError(f"model parameter {name} is not a number or a full code table")
        lines.append(name + " " + " ".join(f"{v:.6g}" for v in values))
    path.write_text("\n".join(lines) + "\n")
