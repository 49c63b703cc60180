import copy
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path[:0] = [str(pathlib.Path(__file__).parent), str(pathlib.Path(__file__).parent.parent)]

from cases import decoder_case  # noqa: E402
from measure import decoder  # noqa: E402

ROOT = pathlib.Path(__file__).parent.parent


def figures(tmp_path, **options):
    path = decoder_case.write(tmp_path / "decoder.dat", **options)
    return decoder.analyse(decoder.read_table(path))


def swapped(first, second, key):
    cycles = decoder_case.default_cycles()
    cycles[first][key], cycles[second][key] = cycles[second][key], cycles[first][key]
    return cycles


# KNOWN ANSWER

def test_known_answer(tmp_path):
    result = figures(tmp_path)
    assert result["eval_delay_ns"] == pytest.approx(0.31, abs=1e-6)
    assert result["wl_rise_ns"] == pytest.approx(0.47, abs=1e-6)
    assert result["wl_fall_ns"] == pytest.approx(0.30, abs=1e-6)
    assert result["le_gap_ns"] == pytest.approx(0.12, abs=1e-6)
    assert result["wrong_rows"] == 0
    assert result["control_errors"] == 0
    assert result["wl_overlap_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["hold_wl_max_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["hold_wl_selected_min_pct"] == pytest.approx(100.0, abs=1e-6)


def test_late_latch_open_gives_negative_gap(tmp_path):
    cycles = decoder_case.default_cycles()
    cycles[0]["le_delay"] = 0.22e-9
    assert figures(tmp_path, cycles=cycles)["le_gap_ns"] == pytest.approx(0.22 - 0.30, abs=1e-6)


def test_overlap_in_percent_of_supply(tmp_path):
    bumps = [(11, 35.8e-9, 0.06)]
    assert figures(tmp_path, bumps=bumps)["wl_overlap_pct"] == pytest.approx(5.0, abs=1e-6)


# WORST OF SEVERAL, BOTH ORDERS

@pytest.mark.parametrize("key, name, worst", [
    ("eval_delay", "eval_delay_ns", 0.31),
    ("rise_delay", "wl_rise_ns", 0.47),
    ("fall_delay", "wl_fall_ns", 0.30),
])
def test_largest_delay_either_order(tmp_path, key, name, worst):
    assert figures(tmp_path)[name] == pytest.approx(worst, abs=1e-6)
    assert figures(tmp_path, cycles=swapped(0, 1, key))[name] == pytest.approx(worst, abs=1e-6)


def test_smallest_gap_either_order(tmp_path):
    cycles = decoder_case.default_cycles()
    cycles[0]["le_delay"], cycles[1]["le_delay"] = 0.38e-9, 0.45e-9
    assert figures(tmp_path, cycles=cycles)["le_gap_ns"] == pytest.approx(0.08, abs=1e-6)
    assert figures(tmp_path)["le_gap_ns"] == pytest.approx(0.12, abs=1e-6)


@pytest.mark.parametrize("heights", [(0.12, 0.3), (0.3, 0.12)])
def test_overlap_takes_largest_second_wordline(tmp_path, heights):
    bumps = [(6, 6.5e-9, heights[0]), (12, 16.5e-9, heights[1])]
    assert figures(tmp_path, bumps=bumps)["wl_overlap_pct"] == pytest.approx(25.0, abs=1e-6)


def test_overlap_ignores_a_lone_wordline(tmp_path):
    bumps = [(4, 28.0e-9, 0.3)]
    assert figures(tmp_path, bumps=bumps)["wl_overlap_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("heights", [(0.024, 0.06), (0.06, 0.024)])
def test_hold_takes_largest_unselected_wordline(tmp_path, heights):
    bumps = [(3, 0.5e-6, heights[0]), (14, 1.5e-6, heights[1])]
    result = figures(tmp_path, bumps=bumps)
    assert result["hold_wl_max_pct"] == pytest.approx(5.0, abs=1e-6)
    assert result["wrong_rows"] == 0


# ROW SELECTION

def test_wrong_row_counted(tmp_path):
    cycles = decoder_case.default_cycles()
    cycles[1]["driven"] = [4]
    assert figures(tmp_path, cycles=cycles)["wrong_rows"] == 1


def test_extra_row_counted(tmp_path):
    cycles = decoder_case.default_cycles()
    cycles[0]["driven"] = [2, 3]
    assert figures(tmp_path, cycles=cycles)["wrong_rows"] == 1


def test_missing_row_counted(tmp_path):
    cycles = decoder_case.default_cycles()
    cycles[1]["driven"] = []
    assert figures(tmp_path, cycles=cycles)["wrong_rows"] == 1


def test_row_in_disabled_cycle_counted(tmp_path):
    cycles = decoder_case.default_cycles()
    cycles[2].update(driven=[7], rise_delay=0.4e-9, fall_delay=0.3e-9)
    assert figures(tmp_path, cycles=cycles)["wrong_rows"] == 1


# CONTROL OUTPUTS

def corrupt(tmp_path, column, transform):
    names, values = decoder_case.build(extra_times=np.arange(0, 40e-9, 0.05e-9).tolist())
    values[column] = transform(values["time"], values[column])
    path = tmp_path / "decoder.dat"
    lines = [" ".join(names)] + [" ".join(f"{values[name][index]:.10e}" for name in names)
                                 for index in range(len(values["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return decoder.analyse(decoder.read_table(path))


def pulse(start, stop):
    return lambda time, signal: signal + decoder_case.VDD * ((time > start) & (time < stop))


def test_start_on_a_write_counted(tmp_path):
    assert corrupt(tmp_path, "v(START)", pulse(16e-9, 18e-9))["control_errors"] == 1


def test_write_enable_on_a_disabled_cycle_counted(tmp_path):
    assert corrupt(tmp_path, "v(WEN)", pulse(26e-9, 28e-9))["control_errors"] == 1


def test_missing_write_enable_counted(tmp_path):
    result = corrupt(tmp_path, "v(WEN)", lambda time, signal: 0 * signal)
    assert result["control_errors"] == 1


def test_select_glitch_counted(tmp_path):
    result = corrupt(tmp_path, "v(SEL1)", lambda time, signal: signal * ((time < 17e-9) | (time > 17.2e-9)))
    assert result["control_errors"] == 1


# MISSING OR GARBLED INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        decoder.read_table(tmp_path / "absent.dat")


def test_missing_column_fails(tmp_path):
    path = decoder_case.write(tmp_path / "decoder.dat", drop_columns=("v(WL7)",))
    with pytest.raises(decoder.MeasureError):
        decoder.read_table(path)


def test_garbled_number_fails(tmp_path):
    path = decoder_case.write(tmp_path / "decoder.dat")
    lines = path.read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        decoder.read_table(path)


def test_truncated_row_fails(tmp_path):
    path = decoder_case.write(tmp_path / "decoder.dat")
    lines = path.read_text().split("\n")
    lines[7] = " ".join(lines[7].split()[:-3])
    path.write_text("\n".join(lines))
    with pytest.raises(decoder.MeasureError):
        decoder.read_table(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "decoder.dat"
    path.write_text("")
    with pytest.raises(decoder.MeasureError):
        decoder.read_table(path)


def test_run_without_hold_fails(tmp_path):
    with pytest.raises(decoder.MeasureError):
        figures(tmp_path, hold_length=4e-9)


def test_run_without_access_fails(tmp_path):
    cycles = [dict(row=row, ce=0, le_delay=0.45e-9) for row in (1, 2)]
    with pytest.raises(decoder.MeasureError):
        figures(tmp_path, cycles=cycles)


# COMMAND LINE

def run_post(tmp_path, directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "measure.decoder"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    decoder_case.write(tmp_path / "decoder.dat")
    completed = run_post(tmp_path, tmp_path)
    assert completed.returncode == 0
    printed = dict(line.split(" = ") for line in completed.stdout.strip().split("\n"))
    assert float(printed["wl_rise_ns"]) == pytest.approx(0.47, abs=1e-5)
    assert printed["wrong_rows"] == "0"


def test_post_fails_without_data(tmp_path):
    completed = run_post(tmp_path, tmp_path / "empty")
    assert completed.returncode != 0
    assert completed.stdout == ""
