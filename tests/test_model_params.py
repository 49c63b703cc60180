import pathlib
import sys

import pytest

sys.path[:0] = [str(pathlib.Path(__file__).parent), str(pathlib.Path(__file__).parent.parent)]

from cases.trim_read_case import CHARGE, LEAK_A, START_NS, VDD, read_index, synthesize  # noqa: E402
from measure import macro, pattern, trim_read  # noqa: E402
from measure.macro import MeasureError  # noqa: E402
from model import bench, params  # noqa: E402
from tests import macro_waves  # noqa: E402

ONES = pattern.inverse(pattern.TRIM_READ_WORD)
ZEROS = pattern.inverse(pattern.TRIM_READ_WORD ^ 1)
Q_AFTER_SAE_NS = 0.39   # the synthetic Q ramp reaches 90 % this long after SAE


def extract(data):
    return params.extract(data, pattern.trim_read_cycles(), pattern.trim_read_codes(), VDD)


# KNOWN ANSWER

def test_sequence_reads_inverse_data_back_to_back_at_every_code():
    reads = [(cycle.data, code) for cycle, code in zip(pattern.trim_read_cycles(), pattern.trim_read_codes())
             if cycle.kind == "read"]
    assert reads == [(data, code) for code in range(8) for data in (ONES, ZEROS)]
    assert ONES ^ ZEROS == pattern.FULL


def test_known_answer():
    result = extract(synthesize())
    assert result["clk_start_ns"] == pytest.approx(START_NS, abs=2e-3)
    for code in range(8):
        assert result["start_sae_ns"][code] == pytest.approx(0.42 + 0.05 * code - START_NS, abs=3e-3)
        assert result["sae_q_ns"][code] == pytest.approx(Q_AFTER_SAE_NS, abs=3e-3)
        assert result["access_ns"][code] == pytest.approx(0.42 + 0.05 * code + Q_AFTER_SAE_NS, abs=3e-3)
    assert result["split_mv"][0] == pytest.approx(0.0, abs=0.1)
    assert result["split_mv"][3] == pytest.approx(30.0 + 2 * 75.0, abs=0.3)
    assert result["read_pj"] == pytest.approx(1e12 * VDD * CHARGE["read"], rel=0.01)
    assert result["write_pj"] == pytest.approx(1e12 * VDD * CHARGE["write"], rel=0.01)
    assert result["idle_pj"] == pytest.approx(1e12 * VDD * CHARGE["idle"], rel=0.01)
    assert result["leak_ua"] == pytest.approx(1e6 * LEAK_A, rel=0.01)
    assert result["wrong"] == [False] * 8


def test_idle_energy_leaves_the_restore_with_the_read():
    idles = [index for index, cycle in enumerate(pattern.trim_read_cycles()) if cycle.kind == "idle"]
    assert pattern.trim_read_cycles()[idles[-2] - 1].kind == "read"
    assert idles[-1] == idles[-2] + 1
    assert extract(synthesize())["idle_pj"] == pytest.approx(1e12 * VDD * CHARGE["idle"], rel=0.01)


def test_run_without_two_idle_cycles_in_a_row_fails():
    cycles = pattern.trim_read_cycles()[:-1]
    codes = pattern.trim_read_codes()[:-1]
    with pytest.raises(MeasureError):
        params.extract(synthesize(), cycles, codes, VDD)


def test_reversed_supply_gives_negative_energy():
    data = synthesize()
    data["i(vdd)"] = -data["i(vdd)"]
    result = extract(data)
    assert result["read_pj"] == pytest.approx(-1e12 * VDD * CHARGE["read"], rel=0.01)
    assert result["leak_ua"] == pytest.approx(-1e6 * LEAK_A, rel=0.01)


# WORST OF SEVERAL, BOTH ORDERS

@pytest.mark.parametrize("late, early", [(ONES, ZEROS), (ZEROS, ONES)])
def test_later_read_sets_the_code(late, early):
    data = synthesize(sae_by_read={read_index(late, 3): 0.42 + 3 * 0.05 + 0.02})
    result = extract(data)
    assert result["start_sae_ns"][3] == pytest.approx(0.42 + 0.17 - START_NS, abs=3e-3)
    assert result["access_ns"][3] == pytest.approx(0.42 + 0.17 + Q_AFTER_SAE_NS, abs=3e-3)


@pytest.mark.parametrize("wrong", [ONES, ZEROS])
def test_smaller_split_sets_the_code(wrong):
    data = synthesize(sae_by_read={read_index(wrong, 2): 0.42 + 2 * 0.05 - 0.02})
    assert extract(data)["split_mv"][2] == pytest.approx(30.0 + 75.0 - 30.0, abs=0.3)


# READS THAT GIVE NO EDGE

def test_wrong_read_borrows_the_next_code():
    data = synthesize(q_by_read={read_index(ZEROS, 0): 0b0100})
    result = extract(data)
    assert result["wrong"][0] is True
    assert result["access_ns"][0] is None
    assert result["sae_q_ns"][0] == pytest.approx(result["sae_q_ns"][1], abs=1e-9)


def test_no_clean_read_fails():
    data = synthesize()
    for bit in range(pattern.BITS):
        data[f"v(q{bit})"][:] = 0.5 * VDD
    with pytest.raises(MeasureError):
        extract(data)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("name", ["i(vdd)", "v(xmem.start)", "v(xmem.sae)", "v(q2)", "time"])
def test_missing_vector_fails(name):
    data = synthesize()
    del data[name]
    with pytest.raises(MeasureError):
        extract(data)


def test_truncated_run_fails():
    with pytest.raises(MeasureError):
        extract(synthesize(stop_ns=150.0))


def test_start_that_never_rises_fails():
    data = synthesize()
    data["v(xmem.start)"][:] = 0.0
    with pytest.raises(MeasureError):
        extract(data)


# OFFSET DRAW

def test_offset_statistics():
    mean, sigma = params.offset_statistics([3.0, 1.0, 3.0, 1.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(1.1547, abs=1e-4)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_short_or_garbled_offset_draw_fails(values):
    with pytest.raises(MeasureError):
        params.offset_statistics(values)


# PARAMETER FILE

def full_parameters():
    return {"clk_start_ns": 0.5, "start_sae_ns": [0.1 * code for code in range(8)],
            "split_mv": [10.0 * code for code in range(8)], "sae_q_ns": [0.6] * 8, "offset_mean_mv": -0.5,
            "offset_sigma_mv": 7.0, "read_pj": 1.6, "write_pj": 1.9, "idle_pj": 0.5, "leak_ua": 0.02, "vdd": 1.2}


def test_parameter_file(tmp_path):
    path = tmp_path / "model.params"
    params.write(path, full_parameters())
    lines = path.read_text().splitlines()
    assert lines[0] == "clk_start_ns 0.5"
    assert lines[2] == "split_mv 0 10 20 30 40 50 60 70"
    assert [line.split()[0] for line in lines] == list(params.NAMES)


@pytest.mark.parametrize("change", [{"leak_ua": None}, {"split_mv": [1.0] * 7}, {"vdd": float("inf")}])
def test_incomplete_parameters_fail(tmp_path, change):
    parameters = full_parameters()
    parameters.update(change)
    with pytest.raises(MeasureError):
        params.write(tmp_path / "model.params", parameters)


def test_missing_parameter_fails(tmp_path):
    parameters = full_parameters()
    del parameters["sae_q_ns"]
    with pytest.raises(MeasureError):
        params.write(tmp_path / "model.params", parameters)


# BENCH PIECES

HEADER = """* ss
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 method=gear
.temp -40
"""


def test_mismatch_header():
    text = bench.mismatch_header(HEADER, 7)
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/models/cornerRES.lib res_wcs_mismatch" in text
    assert ".lib /kit/models/cornerDIO.lib dio_ss\n" in text
    assert ".option seed=7 method=gear" in text


def test_header_without_kit_libraries_fails():
    with pytest.raises(bench.BenchError):
        bench.mismatch_header("* nokit\n.option seed=1\n", 3)


def test_compose_puts_the_run_ahead_of_the_deck():
    text = bench.compose("benches/macro.sp", "/run/header.spice", "/run/cells.spice", {"trim_code": 3})
    lines = text.splitlines()
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".param trim_code=3"]
    assert "$ROOT" not in text
    assert f".include {bench.ROOT}/cells/sram32x4.sp" in text


def test_access_error():
    assert bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert bench.error_pct(0.9, 1.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        bench.error_pct(1.0, None)


def test_header_moved_to_the_trim_point():
    text = bench.at_point(HEADER + ".param vdd=1.08\n", 1.2, 25.0)
    assert ".param vdd=1.2\n" in text
    assert ".temp 25\n" in text
    assert "mos_ss" in text


def test_header_without_supply_fails():
    with pytest.raises(bench.BenchError):
        bench.at_point(HEADER, 1.2, 25.0)


# MACRO COMMAND FIGURES

def test_combine_keeps_every_group():
    figures = bench.combine({"first_code": 1, "guard_split_mv": 180.0}, {"errors": 0})
    assert figures == {"first_code": 1, "guard_split_mv": 180.0, "errors": 0}


@pytest.mark.parametrize("groups", [({"errors": 0}, {"errors": 3}), ({"errors": 3}, {"errors": 0})])
def test_name_printed_twice_fails(groups):
    with pytest.raises(bench.BenchError):
        bench.combine(*groups)


def test_macro_command_prints_the_trim_rows_beside_the_deck():
    data = synthesize()
    split_figures = trim_read.measure(data, pattern.trim_read_cycles(), pattern.trim_read_codes(), VDD)
    extracted = extract(data)
    extracted["offset_mean_mv"], extracted["offset_sigma_mv"] = -1.0, 7.5
    search = {"first_code": 1.0, "chosen_code": 3.0, "guard_short": 0.0, "failure": 0.0, "guard_split_mv": 150.0,
              "model_access_ns": 1.2, "model_power_uw": 160.0}
    trim = bench.model_figures(split_figures, extracted, search)
    cycles = pattern.macro_cycles()
    deck = macro.measure(macro_waves.synthesize(cycles), cycles, macro_waves.VDD, path=True)

    figures = bench.combine(trim, deck)
    for name in ("split_code0_mv", "code0_lead_ps", "step_split_min_mv", "first_code", "guard_split_mv",
                 "errors", "access_ns", "split_mv", "wl_overlap_pct", "path_q_ns"):
        assert name in figures
    for code in range(8):
        assert f"split_code{code}_mv" in figures and f"errors_code{code}" in figures
    assert figures["step_split_min_mv"] == pytest.approx(75.0, abs=0.2)
    assert figures["errors"] == 0
