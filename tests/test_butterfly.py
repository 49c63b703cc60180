import os
import subprocess
import sys

import pytest

from measure import butterfly

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The cases hold step inverters on 1.2 V that switch over 10 mV at their threshold.
# Q forced switches QB at 0.4 V and QB forced switches Q at 0.6 V in butterfly_left_small,
# so the lobes are 0.4 V (upper left) and 0.6 V (lower right); butterfly_right_small swaps
# the thresholds. butterfly_read has both at 0.55 V with a 0.15 V low level, so both lobes
# are 0.4 V. The 10 mV ramps take about 3 mV off each square.


def lobes(case):
    folder = os.path.join(CASES, case)
    return butterfly.lobes(butterfly.read_curve(os.path.join(folder, butterfly.FORCED_Q)),
                           butterfly.read_curve(os.path.join(folder, butterfly.FORCED_QB)))


def run_post(case):
    environment = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, case))
    return subprocess.run([sys.executable, "-m", "measure.butterfly"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_read_levels_known_answer():
    left, right = lobes("butterfly_read")
    assert left == pytest.approx(0.4, abs=0.006)
    assert right == pytest.approx(0.4, abs=0.006)


def test_left_lobe_smaller():
    left, right = lobes("butterfly_left_small")
    assert left == pytest.approx(0.4, abs=0.006)
    assert right == pytest.approx(0.6, abs=0.006)
    assert butterfly.read_snm(os.path.join(CASES, "butterfly_left_small")) == pytest.approx(0.4, abs=0.006)


def test_right_lobe_smaller():
    left, right = lobes("butterfly_right_small")
    assert left == pytest.approx(0.6, abs=0.006)
    assert right == pytest.approx(0.4, abs=0.006)
    assert butterfly.read_snm(os.path.join(CASES, "butterfly_right_small")) == pytest.approx(0.4, abs=0.006)


def test_post_prints_millivolts():
    result = run_post("butterfly_right_small")
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "read_snm_mv"
    assert float(value) == pytest.approx(400, abs=6)


def test_swapped_files_mirror_the_lobes():
    folder = os.path.join(CASES, "butterfly_left_small")
    left, right = butterfly.lobes(butterfly.read_curve(os.path.join(folder, butterfly.FORCED_QB)),
                                  butterfly.read_curve(os.path.join(folder, butterfly.FORCED_Q)))
    assert left == pytest.approx(0.6, abs=0.006)
    assert right == pytest.approx(0.4, abs=0.006)


def test_single_crossing_has_no_margin():
    folder = os.path.join(CASES, "butterfly_read")
    curve = butterfly.read_curve(os.path.join(folder, butterfly.FORCED_Q))
    forced, response = curve
    # A curve that stays high never crosses back, so the cell is monostable
    assert butterfly.lobes(curve, (forced, 0 * response + 1.2)) == (0.0, 0.0)


@pytest.mark.parametrize("case", ["butterfly_missing", "butterfly_garbled"])
def test_bad_curve_file_fails(case):
    with pytest.raises(ValueError):
        butterfly.read_snm(os.path.join(CASES, case))
    result = run_post(case)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.butterfly"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
