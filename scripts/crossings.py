import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
CROSSINGS = ["slow_cold", "fast_hot_low", "slow_bcs", "fast_wcs"]

# WIRE CORNERS
# The kit's res and cap corners reach only its own resistors and MIM capacitors, and the
# macro has none, so the wire R and C of the cells are scaled here instead. The factors are
# the kit's OpenRCX min and max rules against nominal, Metal2 and Metal3 at minimum width.
# A drawn cell is extracted by signoff at nominal, so its wires stay nominal at every crossing.
WIRE_SCALE = {
    "typ": (1.0, 1.0),
    "bcs": (0.83, 0.88),
    "wcs": (1.17, 1.12),
}

# BENCHES
# Each block's shortest bench: (bench, mismatch samples, corners).
PLAN = [
    ("snm", 5, CROSSINGS),
    ("precharge", 0, CROSSINGS),
    ("decoder", 0, CROSSINGS),
    ("sense", 0, CROSSINGS),
    ("offset", 5, CROSSINGS),
    ("write", 0, CROSSINGS),
    ("sae_delay", 0, CROSSINGS),
    ("model", 0, CROSSINGS),
    ("retention", 0, CROSSINGS),
    ("power", 0, CROSSINGS),
    ("standby", 0, CROSSINGS),
]

# Rough CPU minutes a run, for the order of the queue
LENGTH = {"retention": 10, "sae_delay": 6, "model": 6, "decoder": 1, "power": 1, "precharge": 1, "standby": 1}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
ELEMENT = re.compile(r"^([RrCc]\S*)(\s+\S+\s+\S+\s+)(\S+)(.*)$")
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def parse_value(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"not a plain element value: {text!r}")
    number, suffix = match.groups()
    return float(number) * (SUFFIX[suffix.lower()] if suffix else 1.0)


def scale_netlist(text, resistance, capacitance):
    """Every R and C element line of a netlist with its value multiplied."""
    lines = []
    for line in text.splitlines():
        match = ELEMENT.match(line)
        if match:
            name, nodes, value, rest = match.groups()
            factor = resistance if name[0] in "Rr" else capacitance
            line = f"{name}{nodes}{parse_value(value) * factor:.6g}{rest}"
        lines.append(line)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def corner_table():
    with open(ROOT / CONFIG, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    with open(ROOT / "signoff/sram32x4.limits.toml", "rb") as handle:
        for corner in tomllib.load(handle)["corner"]:
            corners.setdefault(corner["name"], corner)
    return corners


def drawn_layouts():
    """The cell layouts the sign-off configuration names, which the copied trees need too."""
    with open(ROOT / "signoff/sram32x4.toml", "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return [cell["layout"] for cell in cells if "layout" in cell]


def wire_corner(corner):
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != cap:
        raise ValueError(f"corner {corner['name']}: res {res} and cap {cap} differ")
    return res


def project_tree(wires, schematic):
    """The project as it stands, with its cell wires at the given corner."""
    if wires == "typ":
        return ROOT
    tree = ROOT / "build" / "crossings" / f"tree_{wires}"
    if tree.exists():
        shutil.rmtree(tree)
    for folder in ["cells", "benches", "measure", "signoff", "crossings"]:
        shutil.copytree(ROOT / folder, tree / folder)
    for layout in [] if schematic else drawn_layouts():
        (tree / layout).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / layout, tree / layout)
    resistance, capacitance = WIRE_SCALE[wires]
    for netlist in (tree / "cells").glob("*.sp"):
        netlist.write_text(scale_netlist(netlist.read_text(), resistance, capacitance))
    return tree


def run(bench, samples, corner, tree, out, schematic):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    if samples:
        command += ["--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    start = time.time()
    with open(out.parent / f"{out.name}.log", "w") as log:
        process = subprocess.Popen(command, cwd=tree, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    return bench, corner, code, cpu, time.time() - start


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--skip", nargs="*", default=[], help="benches left out of this run")
    parser.add_argument("--only", nargs="*", default=[], help="run these benches alone")
    parser.add_argument("--corners", nargs="*", default=[], help="run these crossings alone")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics of drawn cells")
    args = parser.parse_args()

    corners = corner_table()
    runs = []
    for bench, samples, bench_corners in PLAN:
        if bench in args.skip or (args.only and bench not in args.only):
            continue
        for corner in bench_corners:
            if args.corners and corner not in args.corners:
                continue
            runs.append((bench, samples, corner, wire_corner(corners[corner])))

    trees = {wires: project_tree(wires, args.schematic) for wires in {run[3] for run in runs}}
    out_root = ROOT / "build" / "runs"
    out_root.mkdir(parents=True, exist_ok=True)

    # Longest benches first, so the short ones fill the cores at the end
    runs.sort(key=lambda run: LENGTH.get(run[0], 0), reverse=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [
            pool.submit(run, bench, samples, corner, trees[wires], out_root / f"cross-{bench}-{corner}", args.schematic)
            for bench, samples, corner, wires in runs
        ]
        results = [job.result() for job in jobs]

    failed = 0
    for bench, corner, code, cpu, wall in results:
        (out_root / f"cross-{bench}-{corner}.exit").write_text(f"{code} {cpu:.1f}\n")
        print(f"{bench:10s} {corner:13s} exit {code}  cpu {cpu:8.1f} s  wall {wall:8.1f} s")
        lines = report_lines(out_root / f"cross-{bench}-{corner}.log", bench)
        for line in lines:
            print(f"    {line}")
        failed += code != 0 or not lines

    write_table(out_root)
    if failed:
        print(f"{failed} crossing runs failed")
    return 1 if failed else 0


def write_table(out_root):
    """Every crossing run so far, so that a later run of a few benches adds to the table."""
    table = ["| Bench | Corner | Exit | CPU (s) | Figures and rows |", "|---|---|---|---|---|"]
    for bench, _, bench_corners in PLAN:
        for corner in bench_corners:
            status = out_root / f"cross-{bench}-{corner}.exit"
            if status.exists():
                code, cpu = status.read_text().split()
                lines = report_lines(out_root / f"cross-{bench}-{corner}.log", bench)
                table.append(f"| {bench} | {corner} | {code} | {float(cpu):.0f} | {'<br>'.join(lines) or 'no figures'} |")
    (out_root / "crossings.md").write_text("\n".join(table) + "\n")
    print(f"table in {out_root / 'crossings.md'}")


def report_lines(log, bench):
    """The figure and row lines that signoff sim printed for one run."""
    if not log.exists():
        return []
    return [
        line.strip()
        for line in log.read_text().splitlines()
        if line.startswith(f"{bench} ") or line.startswith("row ")
    ]


if __name__ == "__main__":
    sys.exit(main())
