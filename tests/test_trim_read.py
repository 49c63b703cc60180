import pathlib
import sys

import pytest

sys.path[:0] = [str(pathlib.Path(__file__).parent), str(pathlib.Path(__file__).parent.parent)]

from cases.trim_read_case import VDD, read_index, synthesize  # noqa: E402
from measure import pattern, rawfile, trim_read  # noqa: E402
from measure.macro import MeasureError  # noqa: E402

ONES = pattern.inverse(pattern.TRIM_READ_WORD)
ZEROS = pattern.checkerboard(pattern.TRIM_READ_WORD)


def figures(data):
    return trim_read.measure(data, pattern.trim_read_cycles(), pattern.trim_read_codes(), VDD)


# SEQUENCE

def test_sequence_reads_the_word_and_its_inverse_once_at_every_code():
    reads = [(cycle.data, code) for cycle, code in zip(pattern.trim_read_cycles(), pattern.trim_read_codes())
             if cycle.kind == "read"]
    assert sorted(reads) == sorted((data, code) for data in (ONES, ZEROS) for code in range(8))
    assert ONES ^ ZEROS == pattern.FULL
    assert pattern.cell_of(pattern.TRIM_READ_WORD, pattern.BITS - 1) == (pattern.ROWS - 1, pattern.COLUMNS - 1)


# KNOWN ANSWER

def test_known_answer():
    # SAE leads the onset by 30 ps at code 0, and each 50 ps unit adds 75 mV at 1.5 mV/ps
    result = figures(synthesize())
    assert result["split_code0_mv"] == pytest.approx(0.0, abs=0.1)
    assert result[f"split_{ONES:04b}_code1_mv"] == pytest.approx(30.0, abs=0.2)
    assert result[f"split_{ZEROS:04b}_code5_mv"] == pytest.approx(330.0, abs=0.2)
    assert result["step_split_min_mv"] == pytest.approx(75.0, abs=0.2)
    assert result["step_split_max_mv"] == pytest.approx(75.0, abs=0.2)
    assert result["step_split_code0_mv"] == pytest.approx(30.0, abs=0.2)
    assert result["code0_lead_ps"] == pytest.approx(30.0 + 5.0 / 1.5, abs=0.5)
    assert result["sae_code3_ns"] == pytest.approx(0.57, abs=2e-3)  # one 2 ps sample of the falling clock
    assert result["errors"] == 0


def test_late_code0_gives_its_split():
    result = figures(synthesize(sae_ns=0.47))
    assert result["split_code0_mv"] == pytest.approx(30.0, abs=0.2)
    assert result["code0_lead_ps"] == pytest.approx(-20.0 + 5.0 / 1.5, abs=0.5)


def test_swapped_data_lines_give_negative_splits():
    data = synthesize()
    for bit in range(pattern.BITS):
        data[f"v(xmem.dl{bit})"], data[f"v(xmem.dlb{bit})"] = data[f"v(xmem.dlb{bit})"], data[f"v(xmem.dl{bit})"]
    result = figures(data)
    assert result[f"split_{ONES:04b}_code1_mv"] == pytest.approx(-30.0, abs=0.2)
    assert result["step_split_min_mv"] == pytest.approx(-75.0, abs=0.2)


# WORST OF SEVERAL, BOTH ORDERS

@pytest.mark.parametrize("short, long", [(ONES, ZEROS), (ZEROS, ONES)])
def test_least_step_takes_the_shorter_unit(short, long):
    result = figures(synthesize(unit_by_word={short: 0.04, long: 0.05}))
    assert result["step_split_min_mv"] == pytest.approx(60.0, abs=0.2)
    assert result["step_split_max_mv"] == pytest.approx(75.0, abs=0.2)


@pytest.mark.parametrize("late, early", [(ONES, ZEROS), (ZEROS, ONES)])
def test_code0_split_takes_the_larger_read(late, early):
    data = synthesize(sae_by_read={read_index(late, 0): 0.46})
    result = figures(data)
    assert result["split_code0_mv"] == pytest.approx(15.0, abs=0.2)
    assert result["code0_lead_ps"] == pytest.approx(-10.0 + 5.0 / 1.5, abs=0.5)


@pytest.mark.parametrize("wrong", [ONES, ZEROS])
def test_code0_split_keeps_a_wrong_way_read(wrong):
    index = read_index(wrong, 0)
    data = synthesize(sae_by_read={index: 0.47})
    cycle = pattern.trim_read_cycles()[index]
    t = data["time"] * 1e9
    window = (t >= cycle.fall_ns) & (t < cycle.end_ns)
    for bit in range(pattern.BITS):
        dl, dlb = data[f"v(xmem.dl{bit})"], data[f"v(xmem.dlb{bit})"]
        dl[window], dlb[window] = dlb[window].copy(), dl[window].copy()
    assert figures(data)["split_code0_mv"] == pytest.approx(-30.0, abs=0.2)


def test_one_short_step_sets_the_least():
    # SAE of the read of ONES at code 4 comes 20 ps early: step 3 to 4 is 45 mV, 4 to 5 is 105 mV
    data = synthesize(sae_by_read={read_index(ONES, 4): 0.42 + 4 * 0.05 - 0.02})
    result = figures(data)
    assert result["step_split_min_mv"] == pytest.approx(45.0, abs=0.2)
    assert result["step_split_max_mv"] == pytest.approx(105.0, abs=0.2)


# ERRORS

def test_wrong_read_counts_at_its_own_code():
    data = synthesize(q_by_read={read_index(ZEROS, 0): 0b0100})
    result = figures(data)
    assert result["errors_code0"] == 1
    assert result["errors"] == 1


def test_undecided_bit_is_an_error():
    data = synthesize()
    cycle = pattern.trim_read_cycles()[read_index(ONES, 2)]
    t = data["time"] * 1e9
    data["v(q3)"][(t > cycle.end_ns - 1) & (t < cycle.end_ns)] = 0.5 * VDD
    assert figures(data)["errors_code2"] == 1


# MISSING OR GARBLED INPUT

def test_missing_vector_fails():
    data = synthesize()
    del data["v(xmem.dlb3)"]
    with pytest.raises(MeasureError):
        figures(data)


def test_missing_sense_enable_fails():
    data = synthesize()
    data["v(xmem.sae)"][:] = 0.0
    with pytest.raises(MeasureError):
        figures(data)


def test_truncated_run_fails():
    with pytest.raises(MeasureError):
        figures(synthesize(stop_ns=150.0))


def test_missing_code_fails():
    codes = pattern.trim_read_codes()
    codes[read_index(ONES, 6)] = 5
    with pytest.raises(MeasureError):
        trim_read.measure(synthesize(), pattern.trim_read_cycles(), codes, VDD)


def test_garbled_raw_file_fails(tmp_path, monkeypatch):
    (tmp_path / "trim_read.raw").write_text("Title: trim_read\nNo. Variables: 17\nNo. Points: many\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(rawfile.RawFileError):
        trim_read.main(["trim_read"])


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(FileNotFoundError):
        trim_read.main(["trim_read"])
