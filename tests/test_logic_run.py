import pathlib
import sys

import pytest

sys.path[:0] = [str(pathlib.Path(__file__).parent.parent / "tb")]

import run_logic  # noqa: E402
from run_logic import LogicError  # noqa: E402

HEADER = "case,params,offsets_mv,first_code,code,guard_short,failure\n"


def write_cases(tmp_path, rows):
    path = tmp_path / "cases.csv"
    path.write_text(HEADER + "".join(row + "\n" for row in rows))
    return path


# CASE LIST

def test_committed_cases_cover_the_review_codes():
    cases = {case.name: case for case in run_logic.read_cases(run_logic.CASES)}
    firsts = {case.first_code for case in cases.values() if not case.failure}
    assert {(0, 0), (1, 1), (5, 5), (6, 6), (7, 7)} <= firsts
    assert any(case.failure for case in cases.values())
    for case in cases.values():
        assert (run_logic.ROOT / case.params).is_file()
        if case.first_code[0] == case.first_code[1] and not case.failure:
            assert case.code == (min(case.first_code[0] + 2, 7),) * 2
            assert case.guard_short == (case.first_code[0] > 5)


def test_range_and_plusargs(tmp_path):
    path = write_cases(tmp_path, ["tt,model/params/tt.params,,1-5,3-7,0,0"])
    (case,) = run_logic.read_cases(path)
    assert case.first_code == (1, 5) and case.code == (3, 7) and case.offsets_mv == []
    args = case.plusargs()
    assert "+first_min=1" in args and "+code_max=7" in args
    assert not any(arg.startswith("+offset") for arg in args)


@pytest.mark.parametrize("row", [
    "bad,x.params,1 2 3,0,2,0,0",
    "bad,x.params,,8,7,0,0",
    "bad,x.params,,3-1,5,0,0",
    "bad,x.params,,0,2,2,0",
    "bad,x.params,,zero,2,0,0",
    "bad,x.params,,0",
])
def test_unreadable_case_is_an_error(tmp_path, row):
    with pytest.raises(LogicError):
        run_logic.read_cases(write_cases(tmp_path, [row]))


def test_empty_case_list_is_an_error(tmp_path):
    with pytest.raises(LogicError):
        run_logic.read_cases(write_cases(tmp_path, []))


# SIMULATOR OUTPUT

BENCH_OUTPUT = """run 1: first_code=2 code=4 guard_short=0 failure=0 cycles=390
FAIL run 2: code 3 outside 4 to 4
run 2: first_code=2 code=3 guard_short=0 failure=0 cycles=390
failed_checks = 1
"""


def test_bench_output():
    failed, runs = run_logic.parse_bench(BENCH_OUTPUT)
    assert failed == 1
    assert runs == [(1, 2, 4, 0, 0, 390), (2, 2, 3, 0, 0, 390)]


@pytest.mark.parametrize("text", [
    "",
    "run 1: first_code=2 code=4 guard_short=0 failure=0 cycles=390\n",
    "failed_checks = 0\n",
    "failed_checks = 0\nfailed_checks = 0\n",
    "ERROR: model.sv:20: $value$plusargs's second argument must be a variable\nfailed_checks = 0\n",
    "FATAL: no +params\nfailed_checks = 3\n",
])
def test_bench_output_that_cannot_pass(text):
    with pytest.raises(LogicError):
        run_logic.parse_bench(text)


def test_reset_output():
    assert run_logic.parse_reset("samples = 26\nunknown_outputs = 3\n") == 3
    with pytest.raises(LogicError):
        run_logic.parse_reset("samples = 0\nunknown_outputs = 0\n")
    with pytest.raises(LogicError):
        run_logic.parse_reset("samples = 26\n")
