import argparse
import csv
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic/cases.csv"
MODEL = ROOT / "model/sram32x4.sv"
RTL = ROOT / "rtl/trim_search.sv"
BENCH = ROOT / "tb/trim_search_tb.sv"
RESET = ROOT / "tb/trim_search_reset_tb.sv"

RESULT = re.compile(r"^run (\d+): first_code=(\d+) code=(\d+) guard_short=([01]) failure=([01]) cycles=(\d+)$")
TRAP = re.compile(r"^\s*(ERROR|FATAL|Error|Fatal)\b")
FAILS_SHOWN = 4


class LogicError(Exception):
    pass


@dataclass
class Case:
    name: str
    params: str
    offsets_mv: list
    first_code: tuple        # least and greatest expected
    code: tuple
    guard_short: int
    failure: int

    def plusargs(self):
        args = [f"+params={ROOT / self.params}"]
        args += [f"+offset{sa}_mv={value}" for sa, value in enumerate(self.offsets_mv)]
        args += [f"+first_min={self.first_code[0]}", f"+first_max={self.first_code[1]}",
                 f"+code_min={self.code[0]}", f"+code_max={self.code[1]}",
                 f"+guard_short={self.guard_short}", f"+failure={self.failure}"]
        return args


def code_range(text):
    """A code or an inclusive range of codes, as '3' or '1-5'."""
    least, _, greatest = text.strip().partition("-")
    least, greatest = int(least), int(greatest or least)
    if not 0 <= least <= greatest <= 7:
        raise ValueError(f"code range {text!r}")
    return least, greatest


def flag(text):
    value = int(text)
    if value not in (0, 1):
        raise ValueError(f"flag {text!r}")
    return value


def read_cases(path):
    cases = []
    with open(path, newline="") as handle:
        for line, row in enumerate(csv.DictReader(handle), start=2):
            try:
                offsets = [float(value) for value in row["offsets_mv"].split()]
                case = Case(row["case"], row["params"], offsets, code_range(row["first_code"]),
                            code_range(row["code"]), flag(row["guard_short"]), flag(row["failure"]))
            except (KeyError, TypeError, ValueError, AttributeError) as error:
                raise LogicError(f"{path}:{line}: unreadable case ({error})") from None
            if len(offsets) not in (0, 4):
                raise LogicError(f"{path}:{line}: {len(offsets)} offsets, need 4 or none")
            cases.append(case)
    if not cases:
        raise LogicError(f"{path}: no cases")
    return cases


def figure(text, name):
    """The one value printed as 'name = N'; anything else is an error."""
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"'{name} = N' printed {len(values)} times")
    return int(values[0])


def check_clean(text):
    for line in text.splitlines():
        if TRAP.search(line):
            raise LogicError(f"simulator reported: {line.strip()}")


def parse_bench(text):
    """Failed checks and the result of each run of one case."""
    check_clean(text)
    runs = [RESULT.match(line).groups() for line in text.splitlines() if RESULT.match(line)]
    failed = figure(text, "failed_checks")
    if not runs and failed == 0:
        raise LogicError("no search finished and no check failed")
    return failed, [tuple(int(value) for value in run) for run in runs]


def parse_reset(text):
    check_clean(text)
    if figure(text, "samples") == 0:
        raise LogicError("the reset test took no sample")
    return figure(text, "unknown_outputs")


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise LogicError(f"{' '.join(map(str, command))} exited {result.returncode}:\n{text}")
    return text


def build(sources, target, folder):
    sources = [Path(source).resolve() for source in sources]
    for source in sources:
        if not source.is_file():
            raise LogicError(f"missing source {source}")
    run(["iverilog", "-g2012", "-o", str(target), *map(str, sources)], folder)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim search bench and reset test in Icarus")
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")))
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    folder = args.out.resolve()

    try:
        cases = read_cases(args.cases)
        for case in cases:
            if not (ROOT / case.params).is_file():
                raise LogicError(f"case {case.name}: missing parameter file {case.params}")

        # LOGIC BENCH
        bench = build([BENCH, args.rtl, args.model], folder / "trim_search_tb.vvp", folder)
        failures = 0
        for case in cases:
            text = run(["vvp", "-n", str(bench), *case.plusargs()], folder)
            (folder / f"{case.name}.log").write_text(text)
            failed, runs = parse_bench(text)
            failures += failed
            answers = sorted({f"first code {first}, code {code}, guard_short {guard}, failure {fail}"
                              for _, first, code, guard, fail, _ in runs})
            print(f"case {case.name}: {' / '.join(answers) or 'no result'} ({len(runs)} runs), {failed} failed checks")
            for line in [line for line in text.splitlines() if line.startswith("FAIL")][:FAILS_SHOWN]:
                print(f"  {line}")

        # RESET TEST
        reset = build([RESET, args.rtl], folder / "trim_search_reset_tb.vvp", folder)
        text = run(["vvp", "-n", str(reset)], folder)
        (folder / "reset.log").write_text(text)
        unknown = parse_reset(text)
    except LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
