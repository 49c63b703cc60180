import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import kit_rules_case as case  # noqa: E402

SCRIPT = ROOT / "layout" / "kit_rules.py"
spec = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
kit_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_rules)


def measure_latchup(tmp_path, shapes):
    return kit_rules.latchup(*kit_rules.load(case.write(tmp_path / "case.gds", shapes)))


def measure_space(tmp_path, shapes, rule_name):
    rule = next(rule for rule in kit_rules.WIDE_RULES if rule.name == rule_name)
    return kit_rules.wide_space(*kit_rules.load(case.write(tmp_path / "case.gds", shapes)), rule)


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


# LATCH-UP

@pytest.mark.parametrize("gap, passes", [(19.9, True), (20.1, False)])
def test_latchup_just_inside_and_outside(tmp_path, gap, passes):
    distance = measure_latchup(tmp_path, case.tie(0, 0) + case.n_active(0.3 + gap - 0.3, 0))
    assert distance == pytest.approx(gap, abs=0.002)
    assert (distance <= kit_rules.LATCHUP_DISTANCE) == passes


@pytest.mark.parametrize("order", [1, -1])
def test_latchup_takes_the_farthest_area_in_either_order(tmp_path, order):
    areas = [case.n_active(10, 0), case.n_active(15, 0)][::order]
    distance = measure_latchup(tmp_path, case.tie(0, 0) + areas[0] + areas[1])
    assert distance == pytest.approx(15.0, abs=0.002)


def test_latchup_counts_the_far_end_of_a_long_area(tmp_path):
    distance = measure_latchup(tmp_path, case.tie(0, 0) + case.n_active(5, 0, length=20))
    assert distance == pytest.approx(24.7, abs=0.002)


def test_latchup_measures_diagonals_as_true_distance(tmp_path):
    distance = measure_latchup(tmp_path, case.tie(0, 0) + [(case.ACTIV, 12.3, 16.3, 12.6, 16.6)])
    assert distance == pytest.approx(math.hypot(12.3, 16.3), abs=0.01)


def test_latchup_ignores_well_ties_and_areas_inside_nwell(tmp_path):
    shapes = case.tie(0, 0) + case.n_active(5, 0) + case.n_active(40, 0) + case.tie(30, 0)
    shapes.append((case.NWELL, 29, -1, 42, 1))
    assert measure_latchup(tmp_path, shapes) == pytest.approx(5.0, abs=0.002)


def test_latchup_without_a_tie_fails(tmp_path):
    assert measure_latchup(tmp_path, case.n_active(0, 0)) == math.inf


def test_latchup_without_n_active_gives_no_figure(tmp_path):
    assert measure_latchup(tmp_path, case.tie(0, 0)) is None


# WIDE-METAL SPACING

WIDE_CASES = [
    ("M1.e", "Metal1", 0.31, 2.0, 1.1, 0.22),
    ("M1.f", "Metal1", 10.1, 12.0, 10.1, 0.6),
    ("M3.e", "Metal3", 0.4, 2.0, 1.1, 0.24),
    ("M5.f", "Metal5", 10.1, 12.0, 10.1, 0.6),
    ("TM2.bR", "TopMetal2", 5.1, 52.0, 50.1, 5.0),
]


@pytest.mark.parametrize("rule_name, layer, width, length, run, space", WIDE_CASES)
@pytest.mark.parametrize("step", [0.01, -0.01])
def test_wide_space_just_inside_and_outside(tmp_path, rule_name, layer, width, length, run, space, step):
    shapes = case.wide_line(case.METAL_LAYERS[layer], width, length, [(space + step, 2.0, run)])
    measured = measure_space(tmp_path, shapes, rule_name)
    assert measured == pytest.approx(space + step, abs=0.0005)
    assert (measured >= space) == (step > 0)


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_every_middle_metal_has_its_rule(tmp_path, layer):
    rule_name = f"M{layer[-1]}.e"
    shapes = case.wide_line(case.METAL_LAYERS[layer], 0.4, 2.0, [(0.23, 0.2, 1.1)])
    assert measure_space(tmp_path, shapes, rule_name) == pytest.approx(0.23, abs=0.0005)


@pytest.mark.parametrize("order", [1, -1])
def test_wide_space_takes_the_closer_neighbour_in_either_order(tmp_path, order):
    layer = case.METAL_LAYERS["Metal2"]
    neighbours = [(0.25, 0.2), (0.3, 0.2)][::order]
    shapes = [(layer, 0, 0, 3, 0.4)]
    shapes.append((layer, 0, 0.4 + neighbours[0][0], 3, 0.4 + neighbours[0][0] + 0.2))
    shapes.append((layer, 0, -neighbours[1][0] - 0.2, 3, -neighbours[1][0]))
    assert measure_space(tmp_path, shapes, "M2.e") == pytest.approx(0.25, abs=0.0005)


def test_short_run_is_not_judged(tmp_path):
    shapes = case.wide_line(case.METAL_LAYERS["Metal2"], 0.4, 2.0, [(0.21, 0.2, 0.9)])
    assert measure_space(tmp_path, shapes, "M2.e") == math.inf


def test_line_at_the_width_limit_is_not_wide(tmp_path):
    shapes = case.wide_line(case.METAL_LAYERS["Metal2"], 0.39, 2.0, [(0.21, 0.2, 2.0)])
    assert measure_space(tmp_path, shapes, "M2.e") is None


# COMMAND LINE

def test_missing_rule_is_named_without_a_figure(tmp_path):
    gds = case.write(tmp_path / "case.gds", case.tie(0, 0) + case.n_active(5, 0))
    result = run_script(gds)
    assert result.returncode == 0
    assert "TM2.bR: no TopMetal2 line wider than 5 um, no figure" in result.stdout
    assert "LU.b: largest distance from N+ active to a substrate tie 5.000 um (at most 20), pass" in result.stdout


def test_failing_rule_exits_non_zero(tmp_path):
    shapes = case.wide_line(case.METAL_LAYERS["Metal1"], 0.31, 2.0, [(0.21, 0.2, 1.1)])
    result = run_script(case.write(tmp_path / "case.gds", shapes))
    assert result.returncode == 1
    assert "least space 0.210 um over a run above 1 um (at least 0.22), fail" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2 and "cannot read" in result.stderr


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 40, bytes(range(256)) * 8])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run_script(path)
    assert result.returncode == 2 and "cannot read" in result.stderr
