import argparse
import sys
from pathlib import Path

from run_figures import RunError, figure, sample_folders

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import butterfly  # noqa: E402


def read_samples(run):
    """Corner and every sample of a mismatch snm run: its folder, curves and read SNM."""
    corner, folders = sample_folders(run, "snm")
    samples = []
    for number, folder in enumerate(folders, start=1):
        try:
            q_forced = butterfly.read_curve(folder / butterfly.FORCED_Q)
            qb_forced = butterfly.read_curve(folder / butterfly.FORCED_QB)
        except ValueError as error:
            raise RunError(str(error)) from None
        margin_mv = 1e3 * min(butterfly.lobes(q_forced, qb_forced))
        printed_mv = figure(folder / "post.log", "read_snm_mv")
        if abs(margin_mv - printed_mv) > 0.02:
            raise RunError(f"{folder}: the curves give {margin_mv:.2f} mV, the run printed {printed_mv:.2f} mV")
        samples.append({"number": number, "q_forced": q_forced, "qb_forced": qb_forced, "snm_mv": printed_mv})
    return corner, samples


def worst(samples):
    return min(samples, key=lambda sample: sample["snm_mv"])


def draw(run_name, corner, samples, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    least = worst(samples)
    canvas, axes = plt.subplots(figsize=(4.4, 4.4), dpi=100)
    for sample in samples:
        if sample is least:
            continue
        (q, qb), (qb_swept, q_read) = sample["q_forced"], sample["qb_forced"]
        axes.plot(q, qb, color="0.8", linewidth=0.5)
        axes.plot(q_read, qb_swept, color="0.8", linewidth=0.5)
    (q, qb), (qb_swept, q_read) = least["q_forced"], least["qb_forced"]
    axes.plot(q, qb, color="tab:blue", linewidth=1.4, label="Q forced, QB read")
    axes.plot(q_read, qb_swept, color="tab:red", linewidth=1.4, label="QB forced, Q read")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Read butterfly at {corner}, sample {least['number']} of {len(samples)}: "
                   f"{least['snm_mv']:.1f} mV", fontsize=9)
    canvas.text(0.01, 0.01, f"Grey: the other samples. Run: {run_name}", fontsize=6.5)
    canvas.tight_layout(rect=(0, 0.03, 1, 1))
    canvas.savefig(path)
    plt.close(canvas)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read butterfly of the worst sample of a mismatch snm run")
    parser.add_argument("run", help="run folder of the snm bench with samples")
    parser.add_argument("--out", default="doc/butterfly.png")
    options = parser.parse_args(argv)
    try:
        corner, samples = read_samples(options.run)
    except RunError as error:
        sys.exit(f"plot_butterfly: {error}")
    least = worst(samples)
    print(f"read {Path(options.run).name} ({corner}, {len(samples)} samples): least read SNM "
          f"{least['snm_mv']:.2f} mV in sample {least['number']}")
    draw(Path(options.run).name, corner, samples, options.out)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    main()
