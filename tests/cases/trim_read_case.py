import numpy as np

from measure import pattern

VDD = 1.2
STEP_NS = 0.002
EDGE_NS = 0.1
SAE_EDGE_NS = 0.02


START_NS = 0.2          # START rises this long after CLK falls on a read
LEAK_A = 1e-6           # supply current between pulses
CHARGE = {"read": 1.5e-12, "write": 2.0e-12, "idle": 0.5e-12}   # each cycle's pulse, 1 ns long
RESTORE = 0.7e-12       # added to a CE-low cycle that follows a read


def synthesize(onset_ns=0.45, sae_ns=0.42, unit_ns=0.05, rate_mv_per_ps=1.5, unit_by_word=None,
               sae_by_read=None, q_by_read=None, stop_ns=None):
    """Waveforms of an ideal trim_read run. In every read the lines split at rate_mv_per_ps from
    onset_ns after CLK falls, START rises START_NS and SAE sae_ns + code * unit_ns after CLK falls,
    and Q crosses 90 % 0.39 ns after SAE. unit_by_word gives one word its own unit, sae_by_read
    moves SAE in one read (by index), and q_by_read makes one read return other data on Q. The
    supply draws LEAK_A and, 1 ns after each rising edge, its cycle's CHARGE over 1 ns, with
    RESTORE more in a CE-low cycle after a read."""
    cycles = pattern.trim_read_cycles()
    codes = pattern.trim_read_codes()
    end = cycles[-1].end_ns if stop_ns is None else stop_ns
    t = np.arange(0.0, end + STEP_NS / 2, STEP_NS)
    clk = np.full_like(t, VDD)
    sae = np.zeros_like(t)
    start = np.zeros_like(t)
    supply = np.full_like(t, -LEAK_A)
    qs = [np.zeros_like(t) for _ in range(pattern.BITS)]
    dls = [np.full_like(t, VDD) for _ in range(pattern.BITS)]
    dlbs = [np.full_like(t, VDD) for _ in range(pattern.BITS)]
    current = 0
    for index, (cycle, code) in enumerate(zip(cycles, codes)):
        low = (t >= cycle.fall_ns) & (t < cycle.end_ns)
        clk[low] = 0.0
        pulse = (t >= cycle.start_ns + 1.0) & (t < cycle.start_ns + 2.0)
        charge = CHARGE[cycle.kind]
        if cycle.kind == "idle" and index > 0 and cycles[index - 1].kind == "read":
            charge += RESTORE
        supply[pulse] -= charge / 1e-9
        if cycle.kind != "read":
            continue
        start[low] = VDD * np.clip((t[low] - cycle.fall_ns - START_NS) / SAE_EDGE_NS + 0.5, 0.0, 1.0)
        unit = (unit_by_word or {}).get(cycle.data, unit_ns)
        rise = cycle.fall_ns + sae_ns + code * unit
        if sae_by_read and index in sae_by_read:
            rise = cycle.fall_ns + sae_by_read[index]
        sae[low] = VDD * np.clip((t[low] - rise) / SAE_EDGE_NS + 0.5, 0.0, 1.0)
        fall = rate_mv_per_ps * np.clip(t - cycle.fall_ns - onset_ns, 0.0, None)
        fall = np.where(low, np.minimum(fall, VDD), 0.0)
        for bit in range(pattern.BITS):
            if (cycle.data >> bit) & 1:
                dlbs[bit] -= fall
            else:
                dls[bit] -= fall
        new = cycle.data if not q_by_read or index not in q_by_read else q_by_read[index]
        ramp = np.clip((t - rise - 0.3) / EDGE_NS, 0.0, 1.0)
        after = t >= cycle.fall_ns
        for bit in range(pattern.BITS):
            old_level = VDD * ((current >> bit) & 1)
            new_level = VDD * ((new >> bit) & 1)
            qs[bit][after] = old_level + (new_level - old_level) * ramp[after]
        current = new
    data = {"time": t * 1e-9, "v(clk)": clk, "v(xmem.sae)": sae, "v(xmem.start)": start, "i(vdd)": supply}
    for bit in range(pattern.BITS):
        data[f"v(q{bit})"] = qs[bit]
        data[f"v(xmem.dl{bit})"] = dls[bit]
        data[f"v(xmem.dlb{bit})"] = dlbs[bit]
    return data


def read_index(data, code):
    """Index in the trim_read cycles of the read of data at code."""
    for index, (cycle, each) in enumerate(zip(pattern.trim_read_cycles(), pattern.trim_read_codes())):
        if cycle.kind == "read" and cycle.data == data and each == code:
            return index
    raise KeyError((data, code))
