import json
import pathlib
import sys

import pytest

sys.path[:0] = [str(pathlib.Path(__file__).parent.parent / "flow" / "trim_search")]

import figures  # noqa: E402
from figures import FlowError  # noqa: E402

ANTENNA = {"detailedroute__antenna__violating__nets": 0, "detailedroute__antenna__violating__pins": 0}


def timing_text(corner, setup=1.0, hold=0.2, slew=0):
    return (f"setup_slack_{corner}_ns {setup}\nhold_slack_{corner}_ns {hold}\n"
            f"max_slew_violations_{corner} {slew}\nmax_capacitance_violations_{corner} 0\n"
            f"max_fanout_violations_{corner} 0\n")


def work_tree(tmp_path, drc="", antenna=ANTENNA, slow=None, fast=None):
    reports = tmp_path / "reports" / figures.DESIGN
    logs = tmp_path / "logs" / figures.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.json").write_text(json.dumps(antenna))
    (tmp_path / "timing_slow.rpt").write_text(slow if slow is not None else timing_text("slow"))
    (tmp_path / "timing_fast.rpt").write_text(fast if fast is not None else timing_text("fast"))
    return tmp_path


MARKER = """violation type: Short
	srcs: net _12_ net _40_
	bbox = ( 10.1, 20.2 ) - ( 10.5, 20.4 ) on Layer Metal2
"""


def test_clean_run(tmp_path):
    result = figures.figures(work_tree(tmp_path, fast=timing_text("fast", setup=-0.05, hold=0.01)))
    assert result["violations"] == 0
    assert result["setup_slack_slow_ns"] == pytest.approx(1.0)
    assert result["setup_slack_fast_ns"] == pytest.approx(-0.05)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.01)


def test_every_kind_of_violation_counts(tmp_path):
    antenna = {"detailedroute__antenna__violating__nets": 1, "detailedroute__antenna__violating__pins": 2}
    result = figures.figures(work_tree(tmp_path, drc=MARKER * 2, antenna=antenna,
                                       slow=timing_text("slow", slew=4)))
    assert result["drc_markers"] == 2
    assert result["violations"] == 2 + 3 + 4


def test_missing_report_fails(tmp_path):
    work = work_tree(tmp_path)
    (work / "timing_fast.rpt").unlink()
    with pytest.raises(FlowError):
        figures.figures(work)


@pytest.mark.parametrize("kwargs", [
    {"drc": "some text the router never writes\n"},
    {"antenna": {}},
    {"slow": "setup_slack_slow_ns 1.0\n"},
    {"slow": timing_text("slow") + "worst slack -0.2 ns\n"},
    {"fast": timing_text("fast").replace("0.2", "nan?")},
    {"fast": timing_text("slow")},
    {"fast": timing_text("fast", setup="inf")},
    {"slow": timing_text("slow", hold=1e30)},
])
def test_unparsed_report_fails(tmp_path, kwargs):
    with pytest.raises(FlowError):
        figures.figures(work_tree(tmp_path, **kwargs))


def test_main_prints_the_figures(tmp_path, capsys):
    assert figures.main(["figures.py", str(work_tree(tmp_path))]) == 0
    out = capsys.readouterr().out
    for name in ("violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_fast_ns"):
        assert f"\n{name} = " in "\n" + out
    (tmp_path / "timing_slow.rpt").write_text("")
    assert figures.main(["figures.py", str(tmp_path)]) == 1
