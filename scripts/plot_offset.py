import argparse
import sys
from pathlib import Path

import numpy as np

from run_figures import RunError, figure, sample_folders

SIGMA_LIMIT_MV = 15
FAILED_MV = 1000    # what the offset deck prints when its bisection finds no flip


def read_offsets(run):
    corner, folders = sample_folders(run, "offset")
    return corner, [figure(folder / "run.log", "offset_mv") for folder in folders]


def statistics(offsets_mv):
    """Mean and sample sigma, as signoff takes them, and the worst magnitude."""
    values = np.asarray(offsets_mv, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise RunError("the offset draw needs at least two finite samples")
    return {
        "count": len(values),
        "mean_mv": float(np.mean(values)),
        "sigma_mv": float(np.std(values, ddof=1)),
        "worst_mv": float(values[np.argmax(np.abs(values))]),
        "failed": int(np.count_nonzero(np.abs(values) >= FAILED_MV)),
    }


def draw(run_name, corner, offsets_mv, summary, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    shown = [value for value in offsets_mv if abs(value) < FAILED_MV]
    canvas, axes = plt.subplots(figsize=(5.0, 3.5), dpi=100)
    span = max(3 * summary["sigma_mv"], max(abs(value) for value in shown)) if shown else 1.0
    bins = np.linspace(-span * 1.05, span * 1.05, 21)
    axes.hist(shown, bins=bins, color="tab:blue", edgecolor="white")
    for multiple in (-3, 3):
        axes.axvline(summary["mean_mv"] + multiple * summary["sigma_mv"], color="grey", linestyle=":",
                     linewidth=1)
    axes.set_xlabel("SA input offset, DL minus DLB (mV)")
    axes.set_ylabel("Samples")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.grid(True, axis="y", linewidth=0.4, alpha=0.6)
    axes.set_title(f"SA offset at {corner}, {summary['count']} samples: sigma {summary['sigma_mv']:.2f} mV, "
                   f"mean {summary['mean_mv']:.2f} mV", fontsize=9)
    caption = f"Dotted: mean and 3 sigma. Run: {run_name}"
    if summary["failed"]:
        caption += f". {summary['failed']} failed bisections left out of the bars, kept in sigma"
    canvas.text(0.01, 0.01, caption, fontsize=6.5)
    canvas.tight_layout(rect=(0, 0.03, 1, 1))
    canvas.savefig(path)
    plt.close(canvas)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Histogram of the SA offset of a mismatch offset run")
    parser.add_argument("run", help="run folder of the offset bench with samples")
    parser.add_argument("--out", default="doc/offset.png")
    options = parser.parse_args(argv)
    try:
        corner, offsets = read_offsets(options.run)
        summary = statistics(offsets)
    except RunError as error:
        sys.exit(f"plot_offset: {error}")
    name = Path(options.run).name
    print(f"read {name} ({corner}, {summary['count']} samples): sigma {summary['sigma_mv']:.3f} mV, "
          f"mean {summary['mean_mv']:.3f} mV, worst {summary['worst_mv']:.3f} mV, "
          f"failed bisections {summary['failed']}")
    draw(name, corner, offsets, summary, options.out)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    main()
