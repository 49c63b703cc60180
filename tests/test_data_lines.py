import pathlib
import subprocess
import sys

import pytest

sys.path[:0] = [str(pathlib.Path(__file__).parent), str(pathlib.Path(__file__).parent.parent)]

from cases import data_lines_case as case  # noqa: E402
from measure import data_lines  # noqa: E402

ROOT = pathlib.Path(__file__).parent.parent


def measure(path):
    return data_lines.data_lines(data_lines.net_totals(path))


# KNOWN ANSWER

def test_sums_ground_and_coupling_on_each_line(tmp_path):
    caps = case.balanced("2e-15") + [("DL1", "DLB1", "0.5f"), ("DL1", "SEL0", "250a")]
    rows, _ = measure(case.write(tmp_path / "mux.spice", caps))
    assert rows[1][1] == pytest.approx(2.75, abs=1e-9)
    assert rows[1][2] == pytest.approx(2.5, abs=1e-9)
    assert rows[0][1] == pytest.approx(2.0, abs=1e-9)


def test_difference_keeps_its_sign(tmp_path):
    caps = case.balanced() + [("DLB2", "VSS", "0.4e-15")]
    _, worst = measure(case.write(tmp_path / "mux.spice", caps))
    assert worst[0] == 2
    assert worst[2] - worst[1] == pytest.approx(0.4, abs=1e-9)


# WORST IN EITHER ORDER

@pytest.mark.parametrize("first, second", [(0, 3), (3, 0)])
def test_picks_the_largest_difference_in_either_order(tmp_path, first, second):
    caps = case.balanced() + [(f"DL{first}", "VSS", "0.1f"), (f"DLB{second}", "VSS", "0.3f")]
    _, worst = measure(case.write(tmp_path / "mux.spice", caps))
    assert worst[0] == second
    assert worst[2] - worst[1] == pytest.approx(0.3, abs=1e-9)


# BAD INPUT

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(data_lines.MeasureError):
        data_lines.net_totals(tmp_path / "absent.spice")


def test_missing_data_line_fails(tmp_path):
    caps = [cap for cap in case.balanced() if cap[0] != "DLB3"]
    with pytest.raises(data_lines.MeasureError):
        measure(case.write(tmp_path / "mux.spice", caps))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(data_lines.MeasureError):
        measure(case.write(tmp_path / "mux.spice", case.balanced(), extra="Cbad DL0 VSS lots"))


def test_command_fails_on_a_missing_netlist(tmp_path):
    run = subprocess.run([sys.executable, "-m", "measure.data_lines", str(tmp_path / "absent.spice")], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "error" in run.stderr
