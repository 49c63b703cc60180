import argparse
import sys
from pathlib import Path

import numpy as np

from run_figures import RunError, corner_folder, corner_order, figure, figures, require, run_names

CODES = 8
SPLIT_LIMIT_MV = 90


def read_offsets(folder, sigma_mv):
    """The model's own offset draw, checked against the sigma its bench printed."""
    numbers = sorted(int(path.name[len("sample_"):]) for path in (folder / "offset").glob("sample_*")
                     if path.name[len("sample_"):].isdigit())
    if len(numbers) < 2 or numbers != list(range(1, len(numbers) + 1)):
        raise RunError(f"{folder} holds no complete offset draw")
    samples = [folder / "offset" / f"sample_{number}" for number in numbers]
    offsets = [figure(sample / "run.log", "offset_mv") for sample in samples]
    if abs(np.std(offsets, ddof=1) - sigma_mv) > 1e-3 * max(sigma_mv, 1.0):
        raise RunError(f"{folder}: the offset samples do not give the printed sigma {sigma_mv:g} mV")
    return offsets


def read_run(run):
    """Corner and per-code SAE time, split and errors of one model bench run, with its offset draw."""
    corner, folder = corner_folder(run, "model")
    found = figures(folder / "command.log")
    where = folder / "command.log"
    sigma = require(found, ["offset_sigma_mv"], where)[0]
    return {
        "run": Path(run).name,
        "corner": corner,
        "sae_ns": require(found, [f"sae_code{code}_ns" for code in range(CODES)], where),
        "split_mv": require(found, [f"split_code{code}_mv" for code in range(CODES)], where),
        "errors": require(found, [f"errors_code{code}" for code in range(CODES)], where),
        "chosen": int(require(found, ["chosen_code"], where)[0]),
        "sigma_mv": sigma,
        "offsets_mv": read_offsets(folder, sigma),
    }


def read_runs(runs):
    results = [read_run(run) for run in runs]
    corners = [result["corner"] for result in results]
    if len(set(corners)) != len(corners):
        raise RunError(f"a corner is given twice: {', '.join(corners)}")
    return sorted(results, key=lambda result: corner_order(result["corner"]))


def margin_table(results):
    """Split at the chosen code against the SA offset of the model's own draw, a row a corner."""
    lines = ["| Corner | Chosen code | Split at the code (mV) | Offset sigma (mV) | 3 sigma (mV) "
             "| Worst of the draw (mV) | Split less 3 sigma (mV) | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        split = result["split_mv"][result["chosen"]]
        worst = max(abs(value) for value in result["offsets_mv"])
        lines.append(f"| {result['corner']} | {result['chosen']} | {split:.1f} | {result['sigma_mv']:.2f} "
                     f"| {3 * result['sigma_mv']:.1f} | {worst:.1f} | {split - 3 * result['sigma_mv']:.1f} "
                     f"| {result['run']} |")
    return "\n".join(lines)


def draw(results, key, ylabel, title, path, limit=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    canvas, axes = plt.subplots(figsize=(5.6, 3.9), dpi=100)
    codes = list(range(CODES))
    for result in results:
        values = result[key]
        line, = axes.plot(codes, values, marker="o", markersize=3.5, linewidth=1.2, label=result["corner"])
        wrong = [code for code in codes if result["errors"][code] > 0]
        axes.plot(wrong, [values[code] for code in wrong], linestyle="none", marker="x", markersize=7,
                  color=line.get_color())
        chosen = result["chosen"]
        axes.plot([chosen], [values[chosen]], linestyle="none", marker="*", markersize=11,
                  color=line.get_color(), markeredgecolor="black", markeredgewidth=0.5)
    if limit is not None:
        axes.axhline(limit, color="grey", linestyle=":", linewidth=1)
        axes.text(CODES - 1, limit, f"{limit} mV", ha="right", va="bottom", fontsize=8, color="grey")
    axes.set_xlabel("Trim code")
    axes.set_ylabel(ylabel)
    axes.set_xticks(codes)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=8, title="corner", title_fontsize=8)
    axes.set_title(title, fontsize=10)
    runs = run_names([result["run"] for result in results])
    canvas.text(0.01, 0.01, f"Star: chosen code. Cross: errors on trim_read. Runs: {runs}", fontsize=6.5)
    canvas.tight_layout(rect=(0, 0.03, 1, 1))
    canvas.savefig(path)
    plt.close(canvas)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SAE delay and split against trim code from model bench runs")
    parser.add_argument("runs", nargs="+", help="run folders of the model bench, one a corner")
    parser.add_argument("--sae", default="doc/sae_delay.png")
    parser.add_argument("--split", default="doc/split.png")
    options = parser.parse_args(argv)
    try:
        results = read_runs(options.runs)
    except RunError as error:
        sys.exit(f"plot_trim: {error}")
    for result in results:
        print(f"read {result['run']} ({result['corner']}), chosen code {result['chosen']}")
    print(margin_table(results))
    draw(results, "sae_ns", "CLK falling to SAE (ns)", "SAE delay against trim code, all nine leaves extracted",
         options.sae)
    draw(results, "split_mv", "Data-line split at SAE (mV)", "Split against trim code, all nine leaves extracted",
         options.split, limit=SPLIT_LIMIT_MV)
    print(f"wrote {options.sae} and {options.split}")


if __name__ == "__main__":
    main()
