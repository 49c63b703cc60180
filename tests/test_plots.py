import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_butterfly  # noqa: E402
import plot_offset  # noqa: E402
import plot_trim  # noqa: E402
import run_figures  # noqa: E402
from run_figures import RunError  # noqa: E402

from measure import butterfly  # noqa: E402

PNG_LIMIT = 100_000


# LOG FIGURES

def test_figures_by_name(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("first_code = 2\nsplit_code1_mv = -0.5\nnot a figure line\nmodel bench note: a = b c\n")
    assert run_figures.figures(log) == {"first_code": 2.0, "split_code1_mv": -0.5}


@pytest.mark.parametrize("text", ["a = 1\na = 2\n", "a = nan1\n", "nothing here\n"])
def test_figures_garbled(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(RunError):
        run_figures.figures(log)


def test_figures_missing_file(tmp_path):
    with pytest.raises(RunError):
        run_figures.figures(tmp_path / "command.log")


def test_one_figure_exactly_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("sao_v               =  1.3e+00\noffset_mv = -2.5\n")
    assert run_figures.figure(log, "offset_mv") == -2.5
    log.write_text("offset_mv = 1\noffset_mv = 2\n")
    with pytest.raises(RunError):
        run_figures.figure(log, "offset_mv")
    log.write_text("sao_v = 1\n")
    with pytest.raises(RunError):
        run_figures.figure(log, "offset_mv")


def test_run_names_share_their_prefix():
    assert run_figures.run_names(["model-tt", "model-ss"]) == "model-{tt,ss}"
    assert run_figures.run_names(["a-tt", "b-ss"]) == "a-tt, b-ss"
    assert run_figures.run_names(["model-tt"]) == "model-tt"


# TRIM PLOTS

OFFSETS_MV = [3.0, -9.0, 6.0, -8.0, 9.0, 4.0, -15.5, -5.0, -2.0, 6.0]


def model_run(base, name, corner, sae_step_ns=0.06, split_step_mv=80.0, chosen=4, drop=None,
              offsets=OFFSETS_MV, sigma=None):
    folder = base / name / "spec" / "model" / corner
    folder.mkdir(parents=True)
    for number, value in enumerate(offsets, start=1):
        (folder / "offset" / f"sample_{number}").mkdir(parents=True)
        (folder / "offset" / f"sample_{number}" / "run.log").write_text(f"offset_mv = {value}\n")
    sigma = np.std(offsets, ddof=1) if sigma is None else sigma
    lines = [f"offset_sigma_mv = {sigma:.6g}"]
    for code in range(8):
        lines += [f"split_code{code}_mv = {split_step_mv * code - 0.3:g}",
                  f"sae_code{code}_ns = {0.4 + sae_step_ns * code:g}",
                  f"errors_code{code} = {4 if code == 0 else 0}"]
    lines += ["first_code = 2", f"chosen_code = {chosen}"]
    lines = [line for line in lines if drop is None or not line.startswith(drop + " ")]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return base / name


def test_trim_run_known_answer(tmp_path):
    result = plot_trim.read_run(model_run(tmp_path, "model-ss", "ss", sae_step_ns=0.07, split_step_mv=50))
    assert result["corner"] == "ss"
    assert result["sae_ns"][3] == pytest.approx(0.61)
    assert result["split_mv"][2] == pytest.approx(99.7)
    assert result["errors"][0] == 4 and result["errors"][1] == 0
    assert result["chosen"] == 4


def test_margin_table_known_answer(tmp_path):
    result = plot_trim.read_run(model_run(tmp_path, "model-tt", "tt", split_step_mv=50, chosen=3,
                                          offsets=[3.0, -3.0, 3.0, -3.0]))
    assert result["sigma_mv"] == pytest.approx(np.sqrt(12))
    row = plot_trim.margin_table([result]).splitlines()[2]
    assert row == "| tt | 3 | 149.7 | 3.46 | 10.4 | 3.0 | 139.3 | model-tt |"


@pytest.mark.parametrize("offsets", [[2.0, -7.0, 1.0], [1.0, 2.0, -7.0]])
def test_margin_worst_offset_either_order(tmp_path, offsets):
    result = plot_trim.read_run(model_run(tmp_path, "model-ss", "ss", offsets=offsets))
    assert "| 7.0 |" in plot_trim.margin_table([result])


def test_offset_draw_against_printed_sigma(tmp_path):
    with pytest.raises(RunError):
        plot_trim.read_run(model_run(tmp_path, "model-tt", "tt", sigma=2 * np.std(OFFSETS_MV, ddof=1)))


def test_trim_runs_in_corner_order(tmp_path):
    runs = [model_run(tmp_path, "b", "fs"), model_run(tmp_path, "a", "tt"), model_run(tmp_path, "c", "ss")]
    assert [result["corner"] for result in plot_trim.read_runs(runs)] == ["tt", "ss", "fs"]
    assert [result["corner"] for result in plot_trim.read_runs(runs[::-1])] == ["tt", "ss", "fs"]


def test_trim_corner_twice_fails(tmp_path):
    with pytest.raises(RunError):
        plot_trim.read_runs([model_run(tmp_path, "a", "tt"), model_run(tmp_path, "b", "tt")])


def test_trim_missing_code_fails(tmp_path):
    with pytest.raises(RunError):
        plot_trim.read_run(model_run(tmp_path, "a", "tt", drop="sae_code7_ns"))


def test_trim_run_without_model_bench_fails(tmp_path):
    with pytest.raises(RunError):
        plot_trim.read_run(tmp_path)


def test_trim_pngs(tmp_path):
    runs = [model_run(tmp_path, f"model-{corner}", corner) for corner in ("tt", "ss", "ff")]
    plot_trim.main([str(run) for run in runs] + ["--sae", str(tmp_path / "sae.png"),
                                                 "--split", str(tmp_path / "split.png")])
    for name in ("sae.png", "split.png"):
        assert 0 < (tmp_path / name).stat().st_size < PNG_LIMIT


# OFFSET HISTOGRAM

def offset_run(base, offsets, corner="tt", text=None):
    for number, value in enumerate(offsets, start=1):
        folder = base / "spec" / "offset" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text if text is not None else f"offset_mv = {value}\noffset_repeat_mv = 0\n")
    return base


def test_offset_statistics_known_answer():
    summary = plot_offset.statistics([1.0, -1.0, 3.0, -3.0])
    assert summary["mean_mv"] == pytest.approx(0.0)
    assert summary["sigma_mv"] == pytest.approx(np.sqrt(20 / 3))
    assert summary["count"] == 4 and summary["failed"] == 0


@pytest.mark.parametrize("offsets", [[-5.0, 4.0, 1.0], [4.0, 1.0, -5.0]])
def test_offset_worst_either_order(offsets):
    assert plot_offset.statistics(offsets)["worst_mv"] == -5.0


def test_offset_failed_bisection_kept():
    summary = plot_offset.statistics([1.0, 2.0, 1000.0])
    assert summary["failed"] == 1
    assert summary["sigma_mv"] > 500


def test_offset_run_read(tmp_path):
    corner, offsets = plot_offset.read_offsets(offset_run(tmp_path, [2.5, -1.25, 0.5], corner="fs"))
    assert corner == "fs"
    assert offsets == [2.5, -1.25, 0.5]


def test_offset_sample_gap_fails(tmp_path):
    offset_run(tmp_path, [1.0, 2.0, 3.0])
    for path in (tmp_path / "spec" / "offset" / "tt_sample_2").iterdir():
        path.unlink()
    (tmp_path / "spec" / "offset" / "tt_sample_2").rmdir()
    with pytest.raises(RunError):
        plot_offset.read_offsets(tmp_path)


def test_offset_garbled_log_fails(tmp_path):
    with pytest.raises(RunError):
        plot_offset.read_offsets(offset_run(tmp_path, [1.0, 2.0], text="offset_mv = x1\n"))


def test_offset_missing_log_fails(tmp_path):
    offset_run(tmp_path, [1.0, 2.0])
    (tmp_path / "spec" / "offset" / "tt_sample_1" / "run.log").unlink()
    with pytest.raises(RunError):
        plot_offset.read_offsets(tmp_path)


def test_offset_png(tmp_path):
    run = offset_run(tmp_path / "run", [float(value) for value in range(-6, 7)])
    plot_offset.main([str(run), "--out", str(tmp_path / "offset.png")])
    assert 0 < (tmp_path / "offset.png").stat().st_size < PNG_LIMIT


# BUTTERFLY

def step_curve(path, threshold, vdd=1.2):
    """Forced node swept 0 to vdd; the other node a step inverter over 10 mV at threshold."""
    forced = np.linspace(0.0, vdd, 289)
    response = np.clip((threshold + 0.005 - forced) / 0.01, 0.0, 1.0) * vdd
    np.savetxt(path, np.column_stack([forced, forced, forced, response]))


def snm_sample(folder, threshold, printed=None):
    folder.mkdir(parents=True)
    step_curve(folder / butterfly.FORCED_Q, threshold)
    step_curve(folder / butterfly.FORCED_QB, threshold)
    margin = 1e3 * butterfly.read_snm(str(folder))
    (folder / "post.log").write_text(f"read_snm_mv = {margin if printed is None else printed:.2f}\n")
    return margin


@pytest.mark.parametrize("thresholds", [(0.5, 0.3), (0.3, 0.5)])
def test_butterfly_worst_sample_either_order(tmp_path, thresholds):
    margins = [snm_sample(tmp_path / "spec" / "snm" / f"fs_sample_{number}", threshold)
               for number, threshold in enumerate(thresholds, start=1)]
    corner, samples = plot_butterfly.read_samples(tmp_path)
    least = plot_butterfly.worst(samples)
    assert corner == "fs"
    assert least["number"] == thresholds.index(0.3) + 1
    assert least["snm_mv"] == pytest.approx(min(margins), abs=0.01)
    assert least["snm_mv"] == pytest.approx(300, abs=6)


def test_butterfly_printed_figure_must_match_curves(tmp_path):
    snm_sample(tmp_path / "spec" / "snm" / "fs_sample_1", 0.5)
    snm_sample(tmp_path / "spec" / "snm" / "fs_sample_2", 0.3, printed=150.0)
    with pytest.raises(RunError):
        plot_butterfly.read_samples(tmp_path)


def test_butterfly_garbled_curve_fails(tmp_path):
    snm_sample(tmp_path / "spec" / "snm" / "fs_sample_1", 0.5)
    snm_sample(tmp_path / "spec" / "snm" / "fs_sample_2", 0.4)
    (tmp_path / "spec" / "snm" / "fs_sample_2" / butterfly.FORCED_Q).write_text("0 1 2\n")
    with pytest.raises(RunError):
        plot_butterfly.read_samples(tmp_path)


def test_butterfly_png(tmp_path):
    for number, threshold in enumerate((0.5, 0.45, 0.4), start=1):
        snm_sample(tmp_path / "run" / "spec" / "snm" / f"fs_sample_{number}", threshold)
    plot_butterfly.main([str(tmp_path / "run"), "--out", str(tmp_path / "butterfly.png")])
    assert 0 < (tmp_path / "butterfly.png").stat().st_size < PNG_LIMIT
