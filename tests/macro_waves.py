import numpy as np

from measure import pattern

VDD = 1.2
STEP_NS = 0.01
EDGE_NS = 0.2


def ramp(time_ns, start_ns, old, new):
    """Linear ramp from old to new over EDGE_NS starting at start_ns."""
    share = np.clip((time_ns - start_ns) / EDGE_NS, 0.0, 1.0)
    return old + (new - old) * share


def synthesize(cycles, access_ns=1.5, sae_ns=1.0, split_v=0.1, q_override=None, split_override=None,
               eval_ns=0.3, wordline_ns=0.5, sense_ns=1.2, access_override=None):
    """Waveforms of an ideal macro: Q ramps access_ns - EDGE_NS*0.9 after CLK falls, so it is valid
    exactly access_ns after the fall; SAE rises sae_ns after the fall with the given split. EVAL,
    the wordline and the sense amplifier output step up eval_ns, wordline_ns and sense_ns after it."""
    end = cycles[-1].end_ns
    t = np.arange(0.0, end + STEP_NS / 2, STEP_NS)
    clk = np.full_like(t, VDD)
    sae = np.zeros_like(t)
    qs = [np.zeros_like(t) for _ in range(pattern.BITS)]
    dls = [np.full_like(t, VDD) for _ in range(pattern.BITS)]
    dlbs = [np.full_like(t, VDD) for _ in range(pattern.BITS)]
    wordlines = [np.zeros_like(t) for _ in range(pattern.ROWS)]
    eval_line = np.zeros_like(t)
    saos = [np.zeros_like(t) for _ in range(pattern.BITS)]
    saobs = [np.zeros_like(t) for _ in range(pattern.BITS)]
    current = 0
    for index, cycle in enumerate(cycles):
        low = (t >= cycle.fall_ns) & (t < cycle.end_ns)
        clk[low] = 0.0
        if cycle.kind == "idle":
            continue
        row = cycle.address >> 1
        eval_line[(t >= cycle.fall_ns + eval_ns) & (t < cycle.end_ns)] = VDD
        wordlines[row][(t >= cycle.fall_ns + wordline_ns) & (t < cycle.end_ns)] = VDD
        if cycle.kind != "read":
            continue
        sae[(t >= cycle.fall_ns + sae_ns) & (t < cycle.end_ns)] = VDD
        for bit in range(pattern.BITS):
            value = (cycle.data >> bit) & 1
            split = split_v
            if split_override and (index, bit) in split_override:
                split = split_override[(index, bit)]
            window = (t >= cycle.fall_ns) & (t < cycle.end_ns)
            if value:
                dlbs[bit][window] = VDD - split
            else:
                dls[bit][window] = VDD - split
            resolved = (t >= cycle.fall_ns + sense_ns) & (t < cycle.end_ns)
            (saos if value else saobs)[bit][resolved] = VDD
        new = cycle.data
        if q_override and index in q_override:
            new = q_override[index]
        access = access_override.get(index, access_ns) if access_override else access_ns
        start = cycle.fall_ns + access - 0.9 * EDGE_NS
        for bit in range(pattern.BITS):
            old_level = VDD * ((current >> bit) & 1)
            new_level = VDD * ((new >> bit) & 1)
            after = t >= cycle.fall_ns
            qs[bit][after] = ramp(t[after], start, old_level, new_level)
        current = new
    data = {"time": t * 1e-9, "v(clk)": clk, "v(xmem.sae)": sae, "v(xmem.eval)": eval_line}
    for bit in range(pattern.BITS):
        data[f"v(xmem.sao{bit})"] = saos[bit]
        data[f"v(xmem.saob{bit})"] = saobs[bit]
        data[f"v(q{bit})"] = qs[bit]
        data[f"v(xmem.dl{bit})"] = dls[bit]
        data[f"v(xmem.dlb{bit})"] = dlbs[bit]
    for row in range(pattern.ROWS):
        data[f"v(xmem.wl{row})"] = wordlines[row]
    return data
