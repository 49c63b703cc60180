import os
import re
import subprocess
import sys
from pathlib import Path

from measure import macro, pattern, rawfile, trim_read
from measure.macro import MeasureError
from model import params

ROOT = Path(__file__).resolve().parent.parent
OFFSET_SAMPLES = 10
SEARCH_SEED = 1
SOURCES = ["rtl/trim_search.sv", "model/sram32x4.sv", "model/search_top.sv"]

# Same start-up lines as the sign-off runs: one thread, the kit's compiled device models.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")

# PRODUCTION TRIM
TRIM_POINT = (1.2, 25.0)                                        # vdd, temp
RANGE_ENDS = [(1.08, -40.0), (1.08, 125.0), (1.32, -40.0), (1.32, 125.0)]


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# DECKS

def compose(deck, header, netlist, parameters=None):
    """A bench deck with the run's header and netlist in place of its own models and cells."""
    lines = (ROOT / deck).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    out += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    out += [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    return "\n".join(out) + "\n"


def mismatch_header(header_text, seed):
    """The corner's header with the mismatch sections of the kit's libraries and its own seed."""
    lines = []
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name in MISMATCH_LIBRARIES:
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        elif line.lower().startswith(".option") and "seed=" in line:
            line = re.sub(r"seed=\d+", f"seed={seed}", line)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if text.count("_mismatch") < 2 or f"seed={seed}" not in text:
        raise BenchError("the header has no kit libraries or seed to turn into a mismatch draw")
    return text


def at_point(header_text, vdd, temp):
    """The corner's header moved to another supply and temperature, its process kept."""
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd:g}", header_text)
    text, temperatures = re.subn(r"(?m)^\.temp \S+$", f".temp {temp:g}", text)
    if supplies != 1 or temperatures != 1:
        raise BenchError("the header must set vdd and the temperature once each")
    return text


def ngspice(folder, deck_text):
    """Runs one deck in its own folder; any error in the log fails the run."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    (folder / "run.sp").write_text(deck_text)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if status.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", text):
        raise BenchError(f"ngspice failed in {folder}")
    return text


def run_trim_read(folder, header, netlist, vdd):
    ngspice(folder, compose("benches/trim_read.sp", header, netlist))
    data = rawfile.read(folder / "trim_read.raw")
    cycles, codes = pattern.trim_read_cycles(), pattern.trim_read_codes()
    return trim_read.measure(data, cycles, codes, vdd), params.extract(data, cycles, codes, vdd)


def run_offsets(folder, header_text, netlist):
    offsets = []
    for sample in range(1, OFFSET_SAMPLES + 1):
        sample_folder = folder / f"sample_{sample}"
        sample_folder.mkdir(parents=True, exist_ok=True)
        (sample_folder / "header.spice").write_text(mismatch_header(header_text, sample))
        text = ngspice(sample_folder, compose("benches/offset.sp", sample_folder / "header.spice", netlist))
        found = re.findall(r"^offset_mv = (\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"no offset in {sample_folder}")
        offsets.append(float(found[0]))
    return offsets


# MODEL AND SEARCH

def run_search(folder, parameter_file):
    """The trim search on the model in Icarus; its figures by name."""
    build = folder / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build)] + [str(ROOT / source) for source in SOURCES],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(build), f"+params={parameter_file}", f"+seed={SEARCH_SEED}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "search.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the search failed in Icarus: {folder / 'search.log'}")
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    needed = ("first_code", "chosen_code", "guard_short", "failure", "guard_split_mv", "model_access_ns",
              "model_power_uw")
    missing = [name for name in needed if name not in found]
    if missing:
        raise BenchError(f"the search printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in needed}


def error_pct(model_ns, transistor_ns):
    if transistor_ns is None or transistor_ns <= 0:
        raise MeasureError("no transistor access at the chosen code")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


def parameter_runs(folder, header, netlist, vdd):
    """trim_read and the short offset draw, then the model's parameter file."""
    split_figures, extracted = run_trim_read(folder / "trim_read", header, netlist, vdd)
    offsets = run_offsets(folder / "offset", Path(header).read_text(), netlist)
    extracted["offset_mean_mv"], extracted["offset_sigma_mv"] = params.offset_statistics(offsets)
    parameter_file = folder / "model.params"
    params.write(parameter_file, extracted)
    return split_figures, extracted, parameter_file


def model_figures(split_figures, extracted, search):
    code = int(search["chosen_code"])
    figures = {
        "split_code0_mv": split_figures["split_code0_mv"],
        "code0_lead_ps": split_figures["code0_lead_ps"],
        "step_split_min_mv": split_figures["step_split_min_mv"],
        "step_split_max_mv": split_figures["step_split_max_mv"],
    }
    for code_index in range(params.CODES):
        figures[f"split_code{code_index}_mv"] = extracted["split_mv"][code_index]
        figures[f"sae_code{code_index}_ns"] = extracted["clk_start_ns"] + extracted["start_sae_ns"][code_index]
        figures[f"errors_code{code_index}"] = split_figures[f"errors_code{code_index}"]
    figures.update({
        "clk_start_ns": extracted["clk_start_ns"],
        "offset_mean_mv": extracted["offset_mean_mv"],
        "offset_sigma_mv": extracted["offset_sigma_mv"],
        "read_pj": extracted["read_pj"],
        "write_pj": extracted["write_pj"],
        "leak_ua": extracted["leak_ua"],
    })
    figures.update(search)
    # The model against the very trim_read run its terms come from, so this only checks that the
    # terms add up. The model_access row takes the whole macro run (macro.access_error_pct).
    figures["read_access_ns"] = extracted["access_ns"][code] if extracted["access_ns"][code] is not None else -1
    figures["terms_error_pct"] = error_pct(search["model_access_ns"], extracted["access_ns"][code])
    return figures


def combine(*groups):
    """One set of figures from several; a name printed twice would be judged on either value."""
    figures = {}
    for group in groups:
        repeated = sorted(set(figures) & set(group))
        if repeated:
            raise BenchError(f"figures named twice: {', '.join(repeated)}")
        figures.update(group)
    return figures


def production_point(folder, header, netlist, code, vdd, temp):
    """trim_read at one supply and temperature: errors and the least split at the code."""
    point_folder = folder / f"point_{vdd:g}V_{temp:g}C"
    point_folder.mkdir(parents=True, exist_ok=True)
    point_header = point_folder / "header.spice"
    point_header.write_text(at_point(Path(header).read_text(), vdd, temp))
    split_figures, extracted = run_trim_read(point_folder / "trim_read", point_header, netlist, vdd)
    return split_figures[f"errors_code{code}"], extracted["split_mv"][code]


def production(folder, header, netlist, sweep):
    """The search at the trim point, then trim_read at the code it finds: at the run's own
    supply and temperature, or with sweep at both ends of both ranges."""
    trim_folder = folder / "trim_point"
    trim_folder.mkdir(parents=True, exist_ok=True)
    trim_header = trim_folder / "header.spice"
    trim_header.write_text(at_point(Path(header).read_text(), *TRIM_POINT))
    _, _, parameter_file = parameter_runs(trim_folder, trim_header, netlist, TRIM_POINT[0])
    search = run_search(trim_folder, parameter_file)
    code = int(search["chosen_code"])
    figures = {"first_code": search["first_code"], "chosen_code": code, "guard_short": search["guard_short"],
               "failure": search["failure"]}
    if sweep:
        points = RANGE_ENDS
    else:
        points = [(float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")))]
    worst_errors, worst_split = 0, None
    for vdd, temp in points:
        errors, split = production_point(folder, header, netlist, code, vdd, temp)
        if sweep:
            label = f"{vdd:g}V_{temp:g}C".replace(".", "p").replace("-", "m")
            figures[f"errors_{label}"] = errors
            figures[f"split_{label}_mv"] = split
        worst_errors = max(worst_errors, errors)
        worst_split = split if worst_split is None else min(worst_split, split)
    figures["errors"] = worst_errors
    figures["split_mv"] = worst_split
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    modes = ("model", "macro", "production", "sweep")
    if len(argv) != 2 or argv[1] not in modes:
        raise SystemExit(f"usage: python3 -m model.bench {{{','.join(modes)}}}")
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    if argv[1] in ("production", "sweep"):
        production(folder, header, netlist, sweep=argv[1] == "sweep")
        return

    split_figures, extracted, parameter_file = parameter_runs(folder, header, netlist, vdd)
    search = run_search(folder, parameter_file)
    if argv[1] == "model":
        macro.report(folder / "trim_read", model_figures(split_figures, extracted, search))
        return

    # MACRO AT THE CHOSEN CODE
    # The trim rows are judged here too, on the same trim_read and search, so the model bench
    # need only run where a planted fault is aimed.
    code = int(search["chosen_code"])
    run_folder = folder / "macro"
    ngspice(run_folder, compose("benches/macro.sp", header, netlist, {"trim_code": code}))
    data = rawfile.read(run_folder / "macro.raw")
    deck_figures = macro.measure(data, pattern.macro_cycles(), vdd, path=True)
    deck_figures["access_error_pct"] = error_pct(search["model_access_ns"], deck_figures["access_ns"])
    macro.report(run_folder, combine(model_figures(split_figures, extracted, search), deck_figures))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, MeasureError, rawfile.RawFileError, subprocess.CalledProcessError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
