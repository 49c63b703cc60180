import os
import sys
from pathlib import Path

import numpy as np

from measure import pattern, rawfile
from measure.macro import INSTANCE, NS, MeasureError, crossing, decide, falling_clock, report, vector

ONSET_MV = 5.0      # the split has begun once the least bit passes this

# The step from code 0 is left out of the least step: code 0 fires SAE before the split begins,
# so its split sits near zero whatever the unit is, and that step measures the onset instead.
FIRST_STEP = 1


def signed_split(time, dls, dlbs, data, at):
    """Least split over the bits at time at, in mV, positive in the direction of the data."""
    values = []
    for bit in range(pattern.BITS):
        sign = 1.0 if (data >> bit) & 1 else -1.0
        values.append(sign * 1000.0 * (np.interp(at, time, dls[bit]) - np.interp(at, time, dlbs[bit])))
    return min(values)


def split_onset(time, dls, dlbs, start, stop):
    """First time in [start, stop] at which every bit's split, either way, has reached ONSET_MV, or None."""
    window = np.nonzero((time >= start) & (time <= stop))[0]
    if len(window) < 2:
        return None
    least = np.min([1000.0 * np.abs(dls[bit][window] - dlbs[bit][window]) for bit in range(pattern.BITS)], axis=0)
    return crossing(time[window], least, ONSET_MV, time[window[0]], time[window[-1]], rising=True)


def read_errors(time, qs, cycle, vdd):
    """Bits of Q that are wrong or undecided at the read's own sample; all of them if not simulated."""
    at = cycle.sample_ns * NS
    if at > time[-1]:
        return pattern.BITS
    return sum(1 for bit, q in enumerate(qs) if decide(np.interp(at, time, q), vdd) != (cycle.data >> bit) & 1)


def measure(data, cycles, codes, vdd):
    if "time" not in data:
        raise MeasureError("time vector is missing")
    time = data["time"]
    clk = vector(data, "clk")
    qs = [vector(data, f"q{bit}") for bit in range(pattern.BITS)]
    sae = vector(data, f"{INSTANCE}.sae")
    dls = [vector(data, f"{INSTANCE}.dl{bit}") for bit in range(pattern.BITS)]
    dlbs = [vector(data, f"{INSTANCE}.dlb{bit}") for bit in range(pattern.BITS)]

    splits = {}
    errors = [0] * pattern.TRIM_CODES
    sae_ns = [0.0] * pattern.TRIM_CODES
    leads = []
    for cycle, code in zip(cycles, codes):
        if cycle.kind != "read":
            continue
        errors[code] += read_errors(time, qs, cycle, vdd)
        if cycle.sample_ns * NS > time[-1]:
            raise MeasureError(f"the read at {cycle.start_ns} ns was not simulated")
        fall = falling_clock(time, clk, cycle, vdd)
        rise = crossing(time, sae, vdd / 2, fall, cycle.end_ns * NS, rising=True)
        if rise is None:
            raise MeasureError(f"SAE never rises in the read at {cycle.start_ns} ns")
        if (cycle.data, code) in splits:
            raise MeasureError(f"data {cycle.data:04b} is read twice at code {code}")
        splits[(cycle.data, code)] = signed_split(time, dls, dlbs, cycle.data, rise)
        sae_ns[code] = max(sae_ns[code], (rise - fall) / NS)
        if code == 0:
            onset = split_onset(time, dls, dlbs, fall, cycle.end_ns * NS)
            if onset is None:
                raise MeasureError(f"the split never begins in the read at {cycle.start_ns} ns")
            leads.append((onset - rise) / 1e-12)

    words = sorted({word for word, _ in splits})
    if len(words) != 2 or words[0] ^ words[1] != pattern.FULL:
        raise MeasureError("the reads must hold one data word and its inverse")
    for word in words:
        for code in range(pattern.TRIM_CODES):
            if (word, code) not in splits:
                raise MeasureError(f"data {word:04b} is not read at code {code}")

    steps = [splits[(word, code + 1)] - splits[(word, code)]
             for word in words for code in range(FIRST_STEP, pattern.TRIM_CODES - 1)]
    figures = {}
    for code in range(pattern.TRIM_CODES):
        for word in words:
            figures[f"split_{word:04b}_code{code}_mv"] = splits[(word, code)]
    for code in range(pattern.TRIM_CODES):
        figures[f"errors_code{code}"] = errors[code]
    for code in range(pattern.TRIM_CODES):
        figures[f"sae_code{code}_ns"] = sae_ns[code]
    figures["errors"] = sum(errors)
    figures["split_code0_mv"] = max((splits[(word, 0)] for word in words), key=abs)
    figures["code0_lead_ps"] = min(leads)
    figures["step_split_code0_mv"] = min(splits[(word, 1)] - splits[(word, 0)] for word in words)
    figures["step_split_min_mv"] = min(steps)
    figures["step_split_max_mv"] = max(steps)
    return figures


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m measure.trim_read")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = rawfile.read(folder / "trim_read.raw")
    figures = measure(data, pattern.trim_read_cycles(), pattern.trim_read_codes(), vdd)
    report(folder, figures)


if __name__ == "__main__":
    main(sys.argv)
