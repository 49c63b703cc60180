"""Wordline timing, row selection and clock-parked hold from the decoder testbench."""

import os
import pathlib
import sys

import numpy as np

ROWS = 16
ADDRESS_PINS = ("v(A1)", "v(A2)", "v(A3)", "v(A4)")
HOLD_MIN_S = 1e-6  # a low clock phase this long is the parked-clock hold test
WORDLINES = tuple(f"v(WL{row})" for row in range(ROWS))
CONTROLS = ("v(WE)", "v(A0)", "v(WEN)", "v(START)", "v(SEL0)", "v(SEL1)")
REQUIRED = ("time", "v(CLK)", "v(CE)", "v(LE)", "v(EVAL)", "v(VDD)") + ADDRESS_PINS + CONTROLS + WORDLINES


class MeasureError(Exception):
    pass


def read_table(path):
    path = pathlib.Path(path)
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: rows do not match the {len(names)} column names")
    values = np.array(rows, dtype=float)
    table = {name: values[:, index] for index, name in enumerate(names)}
    missing = [name for name in REQUIRED if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time is not ascending")
    return table


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, linearly interpolated."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start, end=np.inf):
    later = times[(times > start) & (times <= end)]
    return later[0] if later.size else None


def sample(time, signal, at):
    return float(np.interp(at, time, signal))


def controls_agree(table, time, window, fall, enabled, half):
    """WEN only on a write, START only on a read, and the column select static at the latched A0."""
    writing = sample(time, table["v(WE)"], fall) > half
    column = sample(time, table["v(A0)"], fall) > half
    wen_high = table["v(WEN)"][window].max() > half
    start_high = table["v(START)"][window].max() > half
    select_one = table["v(SEL1)"][window]
    select_zero = table["v(SEL0)"][window]
    select_right = bool(np.all(select_one > half) and np.all(select_zero < half)) if column else \
        bool(np.all(select_one < half) and np.all(select_zero > half))
    return wen_high == (enabled and writing) and start_high == (enabled and not writing) and select_right


def analyse(table):
    time = table["time"]
    vdd = float(np.median(table["v(VDD)"]))
    if not vdd > 0:
        raise MeasureError("supply column is not positive")
    half, tenth = vdd / 2, vdd / 10
    wordlines = np.vstack([table[name] for name in WORDLINES])

    clock = table["v(CLK)"]
    clock_rises = crossings(time, clock, half, True)
    clock_falls = crossings(time, clock, half, False)
    if clock_falls.size == 0:
        raise MeasureError("no falling clock edge")
    eval_rises = crossings(time, table["v(EVAL)"], half, True)
    le_rises = crossings(time, table["v(LE)"], half, True)

    wrong_rows = 0
    control_errors = 0
    eval_delays, rise_delays, fall_delays, le_gaps = [], [], [], []
    hold = None
    for fall in clock_falls:
        next_rise = first_after(clock_rises, fall)
        end = time[-1] if next_rise is None else next_rise
        window = (time >= fall) & (time <= end)
        enabled = sample(time, table["v(CE)"], fall) > half
        address = sum((sample(time, table[pin], fall) > half) << bit for bit, pin in enumerate(ADDRESS_PINS))
        high = set(np.nonzero(wordlines[:, window].max(axis=1) > half)[0].tolist())
        expected = {address} if enabled else set()
        if high != expected:
            wrong_rows += 1
        if not controls_agree(table, time, window, fall, enabled, half):
            control_errors += 1

        if enabled:
            eval_rise = first_after(eval_rises, fall, end)
            if eval_rise is not None:
                eval_delays.append(eval_rise - fall)
            if high == expected:
                wordline_rise = first_after(crossings(time, wordlines[address], half, True), fall, end)
                rise_delays.append(wordline_rise - fall)

        if end - fall >= HOLD_MIN_S:
            if not enabled:
                raise MeasureError("the parked-clock hold follows a CE-low cycle, not a read")
            hold = (fall, end, address)

        if next_rise is None or not high:
            continue
        following_fall = first_after(clock_falls, next_rise)
        settle_end = time[-1] if following_fall is None else following_fall
        last_down = None
        for row in sorted(high):
            down = first_after(crossings(time, wordlines[row], tenth, False), next_rise, settle_end)
            if down is None:
                raise MeasureError(f"WL{row} never falls after the clock rises at {next_rise:.4g} s")
            if row == address:
                fall_delays.append(down - next_rise)
            last_down = down if last_down is None else max(last_down, down)
        le_rise = first_after(le_rises, next_rise, settle_end)
        if le_rise is None:
            raise MeasureError(f"LE never rises after the clock rises at {next_rise:.4g} s")
        le_gaps.append(le_rise - last_down)

    if not eval_delays:
        raise MeasureError("no access cycle with EVAL rising")
    if not rise_delays or not fall_delays:
        raise MeasureError("no access cycle selected its row")
    if hold is None:
        raise MeasureError("no parked-clock hold window")

    start = time >= clock_falls[0]
    second_highest = np.sort(wordlines[:, start], axis=0)[-2]

    hold_start, hold_end, hold_row = hold
    in_hold = (time >= hold_start) & (time <= hold_end)
    others = [row for row in range(ROWS) if row != hold_row]
    selected_settled = in_hold & (time >= hold_start + 2e-9)

    return {
        "eval_delay_ns": max(eval_delays) * 1e9,
        "wl_rise_ns": max(rise_delays) * 1e9,
        "wl_fall_ns": max(fall_delays) * 1e9,
        "le_gap_ns": min(le_gaps) * 1e9,
        "wl_overlap_pct": float(second_highest.max()) / vdd * 100,
        "wrong_rows": wrong_rows,
        "control_errors": control_errors,
        "hold_wl_max_pct": float(wordlines[others][:, in_hold].max()) / vdd * 100,
        "hold_wl_selected_min_pct": float(wordlines[hold_row][selected_settled].min()) / vdd * 100,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = pathlib.Path(argv[0])
    else:
        if "SIGNOFF_DIR" not in os.environ:
            raise MeasureError("SIGNOFF_DIR is not set and no data file was given")
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "decoder.dat"
    for name, value in analyse(read_table(path)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
