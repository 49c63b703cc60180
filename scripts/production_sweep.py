import argparse
import json
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from run_figures import CORNERS, RunError, figures, require

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "production/production.toml"
LIMITS = ROOT / "signoff/sram32x4.limits.toml"
SPLIT_LIMIT_MV = 90
CODES = 8
sys.path.insert(0, str(ROOT))
from measure import pattern, rawfile, trim_read  # noqa: E402
from measure.macro import MeasureError  # noqa: E402
from model import params  # noqa: E402
from model.bench import RANGE_ENDS, TRIM_POINT  # noqa: E402


def label(vdd, temp):
    return f"{vdd:g}V_{temp:g}C".replace(".", "p").replace("-", "m")


def wire_corners():
    """Each sign-off corner's interconnect corner, which the sweep carries along."""
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    return {corner["name"]: corner.get("res", "typical") for corner in corners}


# RUNS

def run_folder(prefix, corner):
    return Path(f"{prefix}-{corner}")


def run_corner(prefix, corner):
    """One sweep run; its exit status, CPU and wall seconds go beside the run folder."""
    folder = run_folder(prefix, corner)
    command = ["signoff", "sim", CONFIG, "sweep", "--corner", corner, "-j", "1", "--out", str(folder)]
    started = time.monotonic()
    with open(f"{folder}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    record = {
        "command": " ".join(command),
        "exit": os.waitstatus_to_exitcode(status),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
        "wall_s": round(time.monotonic() - started, 1),
    }
    Path(f"{folder}.time").write_text(json.dumps(record) + "\n")
    print(f"{corner}: exit {record['exit']}, {record['cpu_s']} CPU s, {record['wall_s']} s", flush=True)
    return record


# RESULTS

def last_words(log, folder):
    """The last line of the bench's log, or else of the signoff log, to say why a run failed."""
    for path in (log, Path(f"{folder}.log")):
        if path.is_file():
            lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
            if lines:
                return f" (last line of {path.name}: {lines[-1].replace('|', '/')})"
    return ""


def read_result(prefix, corner):
    """The sweep's figures of one corner, or the reason it has none."""
    folder = run_folder(prefix, corner)
    result = {"corner": corner, "run": folder.name}
    timing = Path(f"{folder}.time")
    if timing.is_file():
        result.update(json.loads(timing.read_text()))
    log = folder / "spec" / "sweep" / corner / "command.log"
    try:
        found = figures(log)
        first, chosen, guard_short, failure = require(
            found, ["first_code", "chosen_code", "guard_short", "failure"], log)
        points = []
        for vdd, temp in RANGE_ENDS:
            errors, split = require(found, [f"errors_{label(vdd, temp)}", f"split_{label(vdd, temp)}_mv"], log)
            points.append({"vdd": vdd, "temp": temp, "errors": int(errors), "split_mv": split})
    except RunError as error:
        result["error"] = f"{error}{last_words(log, folder)}"
        return result
    if result.get("exit", 0) != 0:
        result["error"] = f"signoff exited {result['exit']}{last_words(log, folder)}"
        return result
    result.update({"first_code": int(first), "chosen_code": int(chosen), "guard_short": int(guard_short),
                   "failure": int(failure), "points": points})
    for point in points:
        point["codes"] = point_codes(folder, corner, point, int(chosen))
    return result


def code_figures(data, vdd):
    """Least split and errors at every code of one trim_read run."""
    cycles, codes = pattern.trim_read_cycles(), pattern.trim_read_codes()
    split = params.extract(data, cycles, codes, vdd)["split_mv"]
    measured = trim_read.measure(data, cycles, codes, vdd)
    return [float(value) for value in split], [int(measured[f"errors_code{code}"]) for code in range(CODES)]


def point_codes(run, corner, point, chosen):
    """Every code's split and errors at one end, from that point's raw file; the chosen code's split
    must be the one the bench printed."""
    raw = (run / "spec" / "sweep" / corner / f"point_{point['vdd']:g}V_{point['temp']:g}C" / "trim_read"
           / "trim_read.raw")
    try:
        split, errors = code_figures(rawfile.read(raw), point["vdd"])
    except (rawfile.RawFileError, MeasureError, OSError) as error:
        return {"error": f"{raw}: {error}"}
    if abs(split[chosen] - point["split_mv"]) > 0.01:
        return {"error": f"{raw}: split {split[chosen]:.3f} mV at code {chosen}, printed {point['split_mv']:.3f} mV"}
    return {"split_mv": split, "errors": errors}


def met(point):
    return point["errors"] == 0 and point["split_mv"] >= SPLIT_LIMIT_MV


def worst_point(results):
    """The point with the most errors, then the least split, over every corner that ran."""
    candidates = [(result["corner"], point) for result in results for point in result.get("points", [])]
    if not candidates:
        return None
    return min(candidates, key=lambda item: (-item[1]["errors"], item[1]["split_mv"]))


def flags(result):
    names = [name.replace("_", "-") for name in ("guard_short", "failure") if result[name]]
    return ", ".join(names) or "none"


def notes(results, wires):
    vdd, temp = TRIM_POINT
    lines = [
        "# Production trim sweep",
        "",
        f"Production trims every part once, at {vdd:g} V and {temp:g} C, and the code found there must "
        "read the whole supply and temperature range with zero errors and at least "
        f"{SPLIT_LIMIT_MV} mV of split. This is checked at every process corner by the sweep bench of "
        "production/production.toml. At each corner it runs trim_read and the 10-sample offset draw at "
        f"{vdd:g} V and {temp:g} C, runs the trim search on the model made from them, and then runs "
        "trim_read at the chosen code at 1.08 and 1.32 V, each at -40 and 125 C. trim_read reads the far "
        "word and its pair neighbour, which hold inverse data, so the split below is the least over the four bits and "
        "both words, and the errors count the bits of those reads that are wrong or undecided.",
        "",
        "Each sign-off corner keeps its process and its interconnect corner through the sweep, so only the "
        "supply and the temperature move. The ss and ff corners select the kit's wcs and bcs resistor and "
        "capacitor models, which none of the macro's devices or wire estimates uses.",
        "",
        "| Corner | Interconnect | First error-free code | Chosen code | Flags | Supply (V) | Temperature (C) "
        "| Errors | Split at the code (mV) | Result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        wire = wires.get(result["corner"], "typical")
        if "error" in result:
            lines.append(f"| {result['corner']} | {wire} | | | | | | | | run failed: {result['error']} |")
            continue
        for point in result["points"]:
            lines.append(
                f"| {result['corner']} | {wire} | {result['first_code']} | {result['chosen_code']} "
                f"| {flags(result)} | {point['vdd']:g} | {point['temp']:g} | {point['errors']} "
                f"| {point['split_mv']:.1f} | {'met' if met(point) else 'missed'} |")
    lines.append("")

    worst = worst_point(results)
    failed = [result["corner"] for result in results if "error" in result]
    missed = [(result["corner"], point) for result in results for point in result.get("points", [])
              if not met(point)]
    summary = []
    if worst is not None:
        corner, point = worst
        summary.append(
            f"The worst point is {corner} at {point['vdd']:g} V and {point['temp']:g} C, with "
            f"{point['errors']} errors and {point['split_mv']:.1f} mV of split at the code found at "
            f"{vdd:g} V and {temp:g} C.")
    if missed:
        summary.append(f"{len(missed)} of the points miss zero errors or {SPLIT_LIMIT_MV} mV of split.")
    elif worst is not None:
        summary.append(f"Every point that ran reads with zero errors and at least {SPLIT_LIMIT_MV} mV of split.")
    if failed:
        summary.append(f"The sweep failed to run at {', '.join(failed)}, so those corners are not covered.")
    lines.append(" ".join(summary))

    lines += [
        "",
        "## Split at every code",
        "",
        "Each trim_read run reads every code, so the split that a part with another chosen code would "
        "have at the same end is known too. A part whose first error-free code at the trim point is 1 is "
        "trimmed to code 3.",
        "",
        "| Corner | Supply (V) | Temperature (C) | Split at codes 0 to 7 (mV) | Codes with errors |",
        "|---|---|---|---|---|",
    ]
    least = {}
    for result in results:
        for point in result.get("points", []):
            codes = point["codes"]
            where = f"| {result['corner']} | {point['vdd']:g} | {point['temp']:g} |"
            if "error" in codes:
                lines.append(f"{where} not read: {codes['error'].replace('|', '/')} | |")
                continue
            wrong = [str(code) for code in range(CODES) if codes["errors"][code]]
            lines.append(f"{where} {', '.join(f'{value:.1f}' for value in codes['split_mv'])} "
                         f"| {', '.join(wrong) or 'none'} |")
            for code in range(CODES):
                if code not in least or codes["split_mv"][code] < least[code][0]:
                    least[code] = (codes["split_mv"][code], result["corner"], point)
    if 3 in least:
        split, corner, point = least[3]
        lines += ["", f"The least split at code 3 over these points is {split:.1f} mV, at {corner}, "
                      f"{point['vdd']:g} V and {point['temp']:g} C."]
    lines += [
        "",
        "## Runs",
        "",
        "The table is written by scripts/production_sweep.py from the runs below, each "
        f"`signoff sim {CONFIG} sweep --corner C -j 1 --out build/runs/production-C`.",
        "",
        "| Corner | Run | Exit | CPU (s) | Wall (s) |",
        "|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(f"| {result['corner']} | {result['run']} | {result.get('exit', 'not run')} "
                     f"| {result.get('cpu_s', '')} | {result.get('wall_s', '')} |")
    spent = [result["cpu_s"] for result in results if "cpu_s" in result]
    if spent:
        lines += ["", f"The runs took {sum(spent):.0f} CPU-seconds in all."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Production trim sweep at every process corner")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("-j", "--jobs", type=int, default=3, help="sweep runs at once, one ngspice each")
    parser.add_argument("--prefix", default="build/runs/production", help="run folders are PREFIX-CORNER")
    parser.add_argument("--notes", default="doc/notes/production_trim.md")
    parser.add_argument("--table-only", action="store_true", help="read the runs that exist, run nothing")
    options = parser.parse_args(argv)
    prefix = str((ROOT / options.prefix).resolve()) if not Path(options.prefix).is_absolute() else options.prefix

    if not options.table_only:
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            list(pool.map(lambda corner: run_corner(prefix, corner), options.corners))

    results = [read_result(prefix, corner) for corner in options.corners]
    for result in results:
        state = result.get("error", f"chosen code {result.get('chosen_code')}")
        print(f"read {result['run']} ({result['corner']}): {state}")
    text = notes(results, wire_corners())
    Path(options.notes).write_text(text)
    print(f"wrote {options.notes}")
    if any("error" in result for result in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
