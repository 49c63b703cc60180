import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spread  # noqa: E402
from run_figures import RunError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
OUTPUT = """first_code = 2
chosen_code = 4
guard_short = 0
failure = 0
guard_split_mv = 192.5601
search_cycles = 391
model_access_ns = 1.1449
"""


def part(first, chosen, guard_short=0, failure=0, split=100.0):
    return {"first_code": first, "chosen_code": chosen, "guard_short": guard_short, "failure": failure,
            "guard_split_mv": split}


# SEARCH OUTPUT

def test_search_output_known_answer():
    values = spread.parse_search(OUTPUT)
    assert values == {"first_code": 2, "chosen_code": 4, "guard_short": 0, "failure": 0,
                      "guard_split_mv": pytest.approx(192.5601)}


@pytest.mark.parametrize("text", [
    OUTPUT.replace("chosen_code = 4\n", ""),
    OUTPUT.replace("chosen_code = 4", "chosen_code = x"),
    OUTPUT.replace("chosen_code = 4", "chosen_code = 4.5"),
    OUTPUT.replace("chosen_code = 4", "chosen_code = 9"),
    OUTPUT.replace("failure = 0", "failure = 1"),
    "",
])
def test_search_output_garbled(text):
    with pytest.raises(RunError):
        spread.parse_search(text)


def test_search_output_failure():
    text = OUTPUT.replace("first_code = 2", "first_code = 8").replace("failure = 0", "failure = 1")
    assert spread.parse_search(text)["first_code"] == spread.NONE


# SUMMARY

def test_summary_counts():
    parts = [part(1, 3), part(2, 4), part(2, 4), part(6, 7, guard_short=1), part(8, 7, failure=1, split=0.0)]
    summary = spread.summarise(parts)
    assert summary["parts"] == 5
    assert summary["first"] == [0, 1, 2, 0, 0, 0, 1, 0, 1]
    assert summary["chosen"] == [0, 0, 0, 1, 2, 0, 0, 2]
    assert summary["guard_short"] == 1 and summary["failure"] == 1


@pytest.mark.parametrize("splits", [(150.0, 95.0), (95.0, 150.0)])
def test_summary_least_guard_split_either_order(splits):
    parts = [part(2, 4, split=splits[0]), part(1, 3, split=splits[1]), part(8, 7, failure=1, split=0.0)]
    assert spread.summarise(parts)["least_guard_split_mv"] == 95.0


def test_summary_empty_fails():
    with pytest.raises(RunError):
        spread.summarise([])


def test_table_row():
    summary = spread.summarise([part(1, 3), part(2, 4), part(2, 4)])
    text = spread.table([{"corner": "tt", "run": "model-tt", "summary": summary}])
    assert "| tt | model-tt | 1: 1, 2: 2 | 3: 1, 4: 2 | 0 | 0 | 100.0 |" in text


# ICARUS

def test_search_on_the_model(tmp_path):
    # Code 0 cannot read right at a negative split, and 200 mV beats any offset of 8 mV sigma,
    # so every seed finds code 1 and chooses code 3.
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus is not installed")
    program = spread.compile_search(tmp_path)
    for seed in (1, 2, 3):
        values = spread.run_part(program, CASES / "spread_case.params", seed)
        assert (values["first_code"], values["chosen_code"], values["guard_short"], values["failure"]) == (1, 3, 0, 0)
        assert values["guard_split_mv"] == pytest.approx(160.0)


def test_search_on_a_missing_file_fails(tmp_path):
    program = spread.compile_search(tmp_path)
    with pytest.raises(RunError):
        spread.run_part(program, tmp_path / "none.params", 1)
