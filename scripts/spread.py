import argparse
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from run_figures import RunError, corner_folder, corner_order, run_names

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/trim_search.sv", "model/sram32x4.sv", "model/search_top.sv"]
NAMES = ("first_code", "chosen_code", "guard_short", "failure", "guard_split_mv")
CODES = 8
NONE = 8    # first_code the search prints when no code reads right


def parse_search(text):
    """The search's figures from one vvp run; any one missing or unreadable fails."""
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise RunError(f"the search printed no {', '.join(missing)}")
    try:
        values = {name: float(found[name]) for name in NAMES}
    except ValueError as error:
        raise RunError(f"the search printed a figure that is no number: {error}") from None
    for name in ("first_code", "chosen_code", "guard_short", "failure"):
        if values[name] != int(values[name]):
            raise RunError(f"{name} = {found[name]} is not a whole number")
        values[name] = int(values[name])
    if not 0 <= values["first_code"] <= NONE or not 0 <= values["chosen_code"] < CODES:
        raise RunError("a code is out of range")
    if (values["first_code"] == NONE) != bool(values["failure"]):
        raise RunError("failure and the first code disagree")
    return values


def summarise(parts):
    """Counts of the first error-free and chosen codes, the flags and the least guard split."""
    if not parts:
        raise RunError("no parts to summarise")
    first = [0] * (NONE + 1)
    chosen = [0] * CODES
    for part in parts:
        first[part["first_code"]] += 1
        chosen[part["chosen_code"]] += 1
    working = [part["guard_split_mv"] for part in parts if not part["failure"]]
    return {
        "parts": len(parts),
        "first": first,
        "chosen": chosen,
        "guard_short": sum(part["guard_short"] for part in parts),
        "failure": sum(part["failure"] for part in parts),
        "least_guard_split_mv": min(working) if working else None,
    }


def counts_text(counts):
    text = ", ".join(f"{'none' if code == NONE else code}: {count}" for code, count in enumerate(counts) if count)
    return text or "none"


def table(results):
    lines = ["| Corner | Run | First error-free code (code: parts) | Chosen code (code: parts) | Guard-short "
             "| Failure | Least guard split (mV) |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        summary = result["summary"]
        split = summary["least_guard_split_mv"]
        lines.append(f"| {result['corner']} | {result['run']} | {counts_text(summary['first'])} "
                     f"| {counts_text(summary['chosen'])} | {summary['guard_short']} | {summary['failure']} "
                     f"| {'none' if split is None else f'{split:.1f}'} |")
    return "\n".join(lines)


# ICARUS

def compile_search(build):
    build.mkdir(parents=True, exist_ok=True)
    program = build / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / source) for source in SOURCES],
                   check=True)
    return program


def run_part(program, parameter_file, seed):
    result = subprocess.run(["vvp", "-n", str(program), f"+params={parameter_file}", f"+seed={seed}"],
                            cwd=program.parent, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"vvp failed on {parameter_file} at seed {seed}: {result.stderr.strip()[-300:]}")
    try:
        return parse_search(result.stdout)
    except RunError as error:
        raise RunError(f"{parameter_file} at seed {seed}: {error}") from None


def draw(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    canvas, (left, right) = plt.subplots(1, 2, figsize=(7.6, 3.4), dpi=100, sharey=True)
    width = 0.8 / len(results)
    for index, result in enumerate(results):
        offset = (index - (len(results) - 1) / 2) * width
        left.bar([code + offset for code in range(NONE + 1)], result["summary"]["first"], width=width,
                 label=result["corner"])
        right.bar([code + offset for code in range(CODES)], result["summary"]["chosen"], width=width,
                  label=result["corner"])
    left.set_xticks(range(NONE + 1), [str(code) for code in range(CODES)] + ["none"])
    right.set_xticks(range(CODES))
    left.set_title("First error-free code", fontsize=9)
    right.set_title("Chosen code", fontsize=9)
    left.set_xlabel("Trim code")
    right.set_xlabel("Trim code")
    left.set_ylabel(f"Parts of {results[0]['summary']['parts']}")
    for axes in (left, right):
        axes.grid(True, axis="y", linewidth=0.4, alpha=0.6)
    right.legend(fontsize=7, title="corner", title_fontsize=7)
    runs = run_names([result["run"] for result in results])
    canvas.text(0.01, 0.01, f"Trim search on the model, seeds 1 to {results[0]['summary']['parts']}. "
                f"Parameters from: {runs}", fontsize=6.5)
    canvas.tight_layout(rect=(0, 0.04, 1, 1))
    canvas.savefig(path)
    plt.close(canvas)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Chosen-code spread of the trim search over seeded model parts")
    parser.add_argument("runs", nargs="+", help="run folders of the model bench, one a corner")
    parser.add_argument("--parts", type=int, default=1000, help="seeds 1 to PARTS at each corner")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--build", default="build/spread")
    parser.add_argument("--png", default="doc/code_spread.png")
    parser.add_argument("--table", help="also write the table to this file")
    options = parser.parse_args(argv)

    try:
        runs = []
        for run in options.runs:
            corner, folder = corner_folder(run, "model")
            parameter_file = (folder / "model.params").resolve()
            if not parameter_file.is_file():
                raise RunError(f"{run} has no model.params")
            runs.append({"run": Path(run).name, "corner": corner, "params": parameter_file})
        corners = [run["corner"] for run in runs]
        if len(set(corners)) != len(corners):
            raise RunError(f"a corner is given twice: {', '.join(corners)}")
        runs.sort(key=lambda run: corner_order(run["corner"]))

        started = time.monotonic()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        program = compile_search(Path(options.build).resolve())
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            for run in runs:
                parts = list(pool.map(lambda seed: run_part(program, run["params"], seed),
                                      range(1, options.parts + 1)))
                run["summary"] = summarise(parts)
                print(f"read {run['run']} ({run['corner']}): {run['params']}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (RunError, subprocess.CalledProcessError, OSError) as error:
        sys.exit(f"spread: {error}")

    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = table(runs)
    print(text)
    print(f"parts = {options.parts * len(runs)}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    if options.table:
        Path(options.table).write_text(text + "\n")
    draw(runs, options.png)
    print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
