import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import production_sweep  # noqa: E402

ENDS = [("1p08V_m40C", 0, 120.5), ("1p08V_125C", 0, 101.25), ("1p32V_m40C", 0, 140.0), ("1p32V_125C", 0, 130.0)]


def sweep_run(base, corner, ends=ENDS, exit_code=0, drop=None):
    prefix = str(base / "production")
    folder = Path(f"{prefix}-{corner}") / "spec" / "sweep" / corner
    folder.mkdir(parents=True)
    lines = ["first_code = 2", "chosen_code = 4", "guard_short = 0", "failure = 0"]
    for name, errors, split in ends:
        lines += [f"errors_{name} = {errors}", f"split_{name}_mv = {split}"]
    lines = [line for line in lines if drop is None or not line.startswith(drop + " ")]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    Path(f"{prefix}-{corner}.time").write_text(json.dumps({"exit": exit_code, "cpu_s": 1200.0, "wall_s": 1300.0}))
    return prefix


def test_labels_match_the_bench():
    assert production_sweep.label(1.08, -40.0) == "1p08V_m40C"
    assert production_sweep.label(1.32, 125.0) == "1p32V_125C"


def test_result_known_answer(tmp_path):
    result = production_sweep.read_result(sweep_run(tmp_path, "ss"), "ss")
    assert "error" not in result
    assert result["chosen_code"] == 4 and result["first_code"] == 2
    assert [(point["vdd"], point["temp"]) for point in result["points"]] == production_sweep.RANGE_ENDS
    assert result["points"][1]["split_mv"] == pytest.approx(101.25)
    assert result["cpu_s"] == 1200.0


def test_missing_point_is_a_failed_run(tmp_path):
    result = production_sweep.read_result(sweep_run(tmp_path, "tt", drop="split_1p32V_125C_mv"), "tt")
    assert "split_1p32V_125C_mv" in result["error"]


def test_no_log_is_a_failed_run(tmp_path):
    assert "error" in production_sweep.read_result(str(tmp_path / "production"), "ff")


def test_nonzero_exit_is_a_failed_run(tmp_path):
    assert "exited 1" in production_sweep.read_result(sweep_run(tmp_path, "sf", exit_code=1), "sf")["error"]


def test_met_needs_zero_errors_and_the_split():
    assert production_sweep.met({"errors": 0, "split_mv": 90.0})
    assert not production_sweep.met({"errors": 1, "split_mv": 300.0})
    assert not production_sweep.met({"errors": 0, "split_mv": 89.9})


@pytest.mark.parametrize("order", [("tt", "fs"), ("fs", "tt")])
def test_worst_point_either_order(tmp_path, order):
    prefix = sweep_run(tmp_path, "tt")
    sweep_run(tmp_path, "fs", ends=[(name, 0, split - 30.0) for name, _, split in ENDS])
    results = [production_sweep.read_result(prefix, corner) for corner in order]
    corner, point = production_sweep.worst_point(results)
    assert (corner, point["split_mv"]) == ("fs", pytest.approx(71.25))


def test_errors_outrank_split(tmp_path):
    prefix = sweep_run(tmp_path, "tt", ends=[(name, 0, 50.0) for name, _, _ in ENDS])
    sweep_run(tmp_path, "ss", ends=[(name, 2 if name == "1p32V_m40C" else 0, 300.0) for name, _, _ in ENDS])
    results = [production_sweep.read_result(prefix, corner) for corner in ("tt", "ss")]
    corner, point = production_sweep.worst_point(results)
    assert corner == "ss" and point["errors"] == 2


def test_notes_list_every_point_and_every_failure(tmp_path):
    prefix = sweep_run(tmp_path, "tt")
    sweep_run(tmp_path, "ss", ends=[(name, 1, 60.0) for name, _, _ in ENDS])
    results = [production_sweep.read_result(prefix, corner) for corner in ("tt", "ss", "ff")]
    text = production_sweep.notes(results, {"tt": "typical", "ss": "wcs", "ff": "bcs"})
    assert text.count("| met |") == 4
    assert text.count("| missed |") == 4
    assert "| ff | bcs |" in text and "run failed" in text
    assert "| ss | wcs | 2 | 4 | none | 1.08 | -40 | 1 | 60.0 | missed |" in text


def test_wire_corners_from_the_limits():
    wires = production_sweep.wire_corners()
    assert wires["ss"] == "wcs" and wires["ff"] == "bcs" and wires["tt"] == "typical"


# EVERY CODE FROM THE RAW FILES

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cases.trim_read_case import VDD, synthesize  # noqa: E402


def test_code_figures_known_answer():
    # SAE leads the onset by 30 ps at code 0 and each 50 ps unit adds 75 mV
    split, errors = production_sweep.code_figures(synthesize(), VDD)
    assert split[0] == pytest.approx(0.0, abs=0.1)
    assert split[1] == pytest.approx(30.0, abs=0.2)
    assert split[3] == pytest.approx(180.0, abs=0.2)
    assert split[7] == pytest.approx(480.0, abs=0.2)
    assert errors[1:] == [0] * 7


@pytest.mark.parametrize("printed, good", [(180.0, True), (200.0, False)])
def test_point_codes_hold_the_printed_split(tmp_path, monkeypatch, printed, good):
    monkeypatch.setattr(production_sweep.rawfile, "read", lambda path: synthesize())
    point = {"vdd": VDD, "temp": 25.0, "split_mv": printed}
    codes = production_sweep.point_codes(tmp_path, "tt", point, 3)
    assert ("error" not in codes) == good
    if good:
        assert codes["split_mv"][3] == pytest.approx(180.0, abs=0.2)


def test_point_codes_without_raw_file(tmp_path):
    codes = production_sweep.point_codes(tmp_path, "tt", {"vdd": 1.08, "temp": -40.0, "split_mv": 100.0}, 4)
    assert "trim_read.raw" in codes["error"]
