import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

EPSILON_0 = 8.854e-12  # F/m


@dataclass(frozen=True)
class CellValues:
    row_resistance: float   # wordline ohms per cell
    row_capacitance: float  # wordline farads per cell
    column_capacitance: float  # bitline farads per cell
    swing: float            # bitline drop the sense amplifier needs, volts
    current: float          # cell read current, amperes


def row_delay(values, columns):
    """Distributed wordline: 0.38 R C n^2 over n columns."""
    return 0.38 * values.row_resistance * values.row_capacitance * columns ** 2


def column_delay(values, rows):
    """Bitline: C dV / I over the rows of one column."""
    return values.column_capacitance * rows * values.swing / values.current


def partitions(values, bits):
    """Row, column and total delay for every power-of-two split of the bits."""
    table = []
    for x in range(int(math.log2(bits)) + 1):
        columns = 2 ** x
        rows = bits // columns
        t_row = row_delay(values, columns)
        t_col = column_delay(values, rows)
        table.append((columns, rows, t_row, t_col, t_row + t_col))
    return table


def best(values, bits):
    return min(partitions(values, bits), key=lambda entry: entry[4])


# PAPER FIGURES
# Design of a 32-bit SRAM using MOSIS 0.6 um CMOS technology, Section C, equations 2, 3, 5 and 6.
# Equation 3 prints 9.83 fF, but its own terms (Tox 10 nm from the paper's model card, pass devices
# 1.8 um by 0.6 um, 196 um^2 of poly at 8.7e-5 F/m^2) add up to 24.5 fF, which is what equation 4 uses.
PAPER_OXIDE = 3.9 * EPSILON_0 / 10e-9
PAPER = CellValues(
    row_resistance=2.6 * 49,
    row_capacitance=2 * PAPER_OXIDE * 1.8e-6 * 0.6e-6 + 8.7e-5 * 196e-12,
    column_capacitance=19.486e-15,
    swing=0.5,
    current=1e-3,
)
PAPER_BITS = 32


# KIT VALUES
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MOS_PARAMETERS = PDK / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
INTERCONNECT = PDK / "libs.tech/parasitics/itf/sg13g2_typ.itf"
WIRE_RC = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/setRC.tcl"


def model_parameter(text, model, name):
    """First value of a parameter inside one .model card; a quoted product keeps its number."""
    start = text.find(f".model {model} ")
    if start < 0:
        raise ValueError(f"model {model} not found")
    end = text.find(".model", start + 1)
    card = text[start:end if end > 0 else len(text)]
    match = re.search(rf"(?<![\w]){name}\s*=\s*'?\s*([0-9.eE+-]+)", card)
    if not match:
        raise ValueError(f"{name} not found in {model}")
    return float(match.group(1))


def sheet_resistance(text, layer):
    match = re.search(rf"CONDUCTOR\s+{layer}\s*\{{[^}}]*RPSQ=([0-9.eE+-]+)", text)
    if not match:
        raise ValueError(f"{layer} sheet resistance not found")
    return float(match.group(1))


def layer_capacitance(text, layer):
    """Farads per metre from set_layer_rc, whose capacitance is in pF/um."""
    match = re.search(rf"set_layer_rc -layer {layer} -resistance \S+ -capacitance ([0-9.eE+-]+)", text)
    if not match:
        raise ValueError(f"{layer} capacitance not found")
    return float(match.group(1)) * 1e-12 / 1e-6


@dataclass(frozen=True)
class Geometry:
    cell_width: float       # m, along the wordline
    cell_height: float      # m, along the bitline
    access_width: float     # m
    access_length: float    # m
    wordline_width: float   # m, drawn width of the wordline metal
    wordline_layer: str
    bitline_layer: str
    diffusion: float        # m, drain extension of the access device


def kit_values(geometry, current, swing):
    mos = MOS_PARAMETERS.read_text()
    model = "sg13g2_lv_nmos_psp"
    toxo = model_parameter(mos, model, "toxo")
    epsroxo = model_parameter(mos, model, "epsroxo")
    overlap = model_parameter(mos, model, "lov")
    bottom = model_parameter(mos, model, "cjorbot")     # F/m^2
    sidewall = model_parameter(mos, model, "cjorsti")   # F/m
    oxide = EPSILON_0 * epsroxo / toxo

    itf = INTERCONNECT.read_text()
    rc = WIRE_RC.read_text()
    squares = geometry.cell_width / geometry.wordline_width
    row_resistance = sheet_resistance(itf, geometry.wordline_layer) * squares
    gates = 2 * oxide * geometry.access_width * geometry.access_length
    row_capacitance = gates + layer_capacitance(rc, geometry.wordline_layer) * geometry.cell_width

    drain_area = geometry.access_width * geometry.diffusion
    drain_perimeter = 2 * (geometry.access_width + geometry.diffusion)
    junction = bottom * drain_area + sidewall * drain_perimeter
    gate_drain = oxide * overlap * geometry.access_width
    column_capacitance = junction + gate_drain + layer_capacitance(rc, geometry.bitline_layer) * geometry.cell_height
    values = CellValues(row_resistance, row_capacitance, column_capacitance, swing, current)
    sources = {
        "oxide F/m2": (oxide, f"toxo, epsroxo of {model} in {MOS_PARAMETERS.name}"),
        "gate-drain overlap m": (overlap, f"lov of {model}"),
        "junction bottom F/m2": (bottom, f"cjorbot of {model}"),
        "junction sidewall F/m": (sidewall, f"cjorsti of {model}"),
        f"{geometry.wordline_layer} ohm/sq": (sheet_resistance(itf, geometry.wordline_layer), INTERCONNECT.name),
        f"{geometry.wordline_layer} F/m": (layer_capacitance(rc, geometry.wordline_layer), WIRE_RC.name),
        f"{geometry.bitline_layer} F/m": (layer_capacitance(rc, geometry.bitline_layer), WIRE_RC.name),
    }
    return values, sources


# COLUMN PERIPHERY
# While a read develops, the cell discharges its bitline and, through the open column mux and the
# sense amplifier's isolation device, the data line and the latch node behind it. Each entry is
# one device terminal on that path: junction and overlap for a drain or source, the whole gate
# for a gate.
PERIPHERY = [
    ("cells/precharge.sp", "Xpull_bl0", "drain"),
    ("cells/precharge.sp", "Xequalise0", "drain"),
    ("cells/column_mux.sp", "Xnbl0", "drain"),
    ("cells/column_mux.sp", "Xpbl0", "drain"),
    ("cells/column_mux.sp", "Xnbl0", "source"),
    ("cells/column_mux.sp", "Xpbl0", "source"),
    ("cells/column_mux.sp", "Xnbl1", "source"),
    ("cells/column_mux.sp", "Xpbl1", "source"),
    ("cells/write_driver.sp", "Xnpull_dl", "drain"),
    ("cells/sense_amp.sp", "Xpiso", "drain"),
    ("cells/sense_amp.sp", "Xpiso", "source"),
    ("cells/sense_amp.sp", "Xnlatch", "drain"),
    ("cells/sense_amp.sp", "Xplatch", "drain"),
    ("cells/sense_amp.sp", "Xnlatchb", "gate"),
    ("cells/sense_amp.sp", "Xplatchb", "gate"),
    ("cells/sense_amp.sp", "Xpoutb", "gate"),
    ("cells/sense_amp.sp", "Xnoutb", "gate"),
]
# The data line runs wholly inside the abutted mux, write driver and sense amplifier. Its wiring
# is typed from their extractions (DL0 in `python3 -m measure.net_capacitance` on the netlists of
# `signoff extract`), every capacitor on the net counted.
DATA_LINE_WIRE = [("column_mux", 3.356e-15), ("write_driver", 1.595e-15), ("sense_amp", 0.351e-15)]
MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def instance_line(root, path, name):
    for line in (root / path).read_text().splitlines():
        if line.split()[:1] == [name]:
            return line.split("$")[0].split()
    raise ValueError(f"{name} not found in {path}")


def periphery_capacitance(root):
    """Capacitance the discharging bitline carries beyond its cells, in farads, with the terms
    by device."""
    mos = MOS_PARAMETERS.read_text()
    terms = []
    for path, name, terminal in PERIPHERY:
        words = instance_line(root, path, name)
        model = MODELS[words[5]]
        sizes = {key: spice_number(value) for key, value in (word.split("=") for word in words[6:])}
        oxide = EPSILON_0 * model_parameter(mos, model, "epsroxo") / model_parameter(mos, model, "toxo")
        if terminal == "gate":
            value = oxide * sizes["w"] * sizes["l"]
        else:
            area, perimeter = (sizes["ad"], sizes["pd"]) if terminal == "drain" else (sizes["as"], sizes["ps"])
            value = (model_parameter(mos, model, "cjorbot") * area + model_parameter(mos, model, "cjorsti") * perimeter
                     + oxide * model_parameter(mos, model, "lov") * sizes["w"])
        terms.append((f"{name} {terminal}", value))
    for leaf, value in DATA_LINE_WIRE:
        terms.append((f"{leaf} data-line wire", value))
    return sum(value for _, value in terms), terms


def wordline_rise(raw_path, vdd):
    """Wordline from half VDD to 90 % on the first read of the typical macro run."""
    from measure import pattern, rawfile
    data = rawfile.read(raw_path)
    time = data["time"]
    cycle = next(c for c in pattern.macro_cycles() if c.kind == "read")
    wordline = data[f"v(xmem.wl{cycle.address >> 1})"]
    half = first_crossing(time, wordline, vdd / 2, cycle.fall_ns * 1e-9)
    high = first_crossing(time, wordline, 0.9 * vdd, half) if half is not None else None
    if None in (half, high):
        raise RuntimeError(f"{raw_path}: the first read's wordline does not rise")
    return high - half


def table_text(values, bits):
    lines = [f"{'columns':>8} {'rows':>5} {'t_row ps':>10} {'t_col ps':>10} {'total ps':>10}"]
    for columns, rows, t_row, t_col, total in partitions(values, bits):
        lines.append(f"{columns:8d} {rows:5d} {t_row * 1e12:10.3f} {t_col * 1e12:10.2f} {total * 1e12:10.2f}")
    return "\n".join(lines)


# READ CURRENT
CELL_DECK = """cell read current at tt, {vdd} V, 25 C
.lib {models}/cornerMOSlv.lib mos_tt
.include {root}/cells/bitcell.sp
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}
VWL WL 0 {vdd}
VDD VDD 0 {vdd}
VQB xcell.qb 0 {vdd}
xcell BL BLB WL VDD 0 bitcell
.control
op
let read_current = -i(VBL)
echo "read_current = $&read_current"
.endc
.end
"""


def read_current(root, folder, vdd=1.2):
    """Bitline current of one cell holding 0 with its wordline up, from ngspice on the kit's models."""
    import subprocess
    folder.mkdir(parents=True, exist_ok=True)
    models = PDK / "libs.tech/ngspice/models"
    osdi = PDK / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}/psp103.osdi\n")
    (folder / "cell.sp").write_text(CELL_DECK.format(vdd=vdd, models=models, root=root))
    run = subprocess.run(["ngspice", "-b", "cell.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    match = re.search(r"read_current = ([0-9.eE+-]+)", run.stdout)
    if run.returncode != 0 or not match:
        raise RuntimeError(f"ngspice read-current run failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return float(match.group(1))


# SIMULATED DELAYS
def first_crossing(time, values, level, start):
    import numpy as np
    index = np.nonzero((time >= start) & (values >= level))[0]
    if len(index) == 0:
        return None
    k = index[0]
    if k == 0:
        return time[0]
    return time[k - 1] + (time[k] - time[k - 1]) * (level - values[k - 1]) / (values[k] - values[k - 1])


def simulated_bitline_delay(raw_path, vdd, swing):
    """Wordline up to the swing at the SA, on the first read of the typical macro run."""
    from measure import pattern, rawfile
    data = rawfile.read(raw_path)
    time = data["time"]
    cycle = next(c for c in pattern.macro_cycles() if c.kind == "read")
    row = cycle.address >> 1
    start = cycle.fall_ns * 1e-9
    near = first_crossing(time, data[f"v(xmem.wl{row})"], vdd / 2, start)
    split = abs(data["v(xmem.dl0)"] - data["v(xmem.dlb0)"])
    developed = first_crossing(time, split, swing, near) if near is not None else None
    if None in (near, developed):
        raise RuntimeError(f"{raw_path}: the first read has no wordline or no split")
    return developed - near


def drawn_array(root):
    """The array drawing script, for its cell frame and wire width."""
    import importlib.util
    if str(root / "layout") not in sys.path:
        sys.path.insert(0, str(root / "layout"))
    spec = importlib.util.spec_from_file_location("sram_array", root / "layout/sram_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RAW_PLACES = ["build/signoff/sram32x4/spec/macro/tt/macro/macro.raw",
              "build/signoff/sram32x4.sim.macro/spec/macro/tt/macro/macro.raw"]
SWING = 0.1   # the split the sense amplifier is given, volts
BITS = 128


def access_device(root):
    """Width and length of the bitcell's access device, from its netlist."""
    text = (root / "cells/bitcell.sp").read_text()
    match = re.search(r"^Xaccess_q\s.*?\bw=([0-9.]+)u\s+l=([0-9.]+)u", text, re.MULTILINE)
    if not match:
        raise ValueError("access device not found in cells/bitcell.sp")
    return float(match.group(1)) * 1e-6, float(match.group(2)) * 1e-6


def main(argv):
    root = Path(__file__).resolve().parent.parent
    array = drawn_array(root)
    access_width, access_length = access_device(root)
    geometry = Geometry(
        cell_width=array.CELL_W * 1e-6,
        cell_height=array.CELL_H * 1e-6,
        access_width=access_width,
        access_length=access_length,
        wordline_width=array.WIRE * 1e-6,
        wordline_layer="Metal3",
        bitline_layer="Metal2",
        diffusion=0.34e-6,
    )
    current = read_current(root, root / "build/partition")
    values, sources = kit_values(geometry, current, SWING)

    print("SG13G2 values")
    for name, (value, source) in sources.items():
        print(f"  {name:24s} {value:11.4g}  {source}")
    print(f"  {'read current A':24s} {current:11.4g}  ngspice, bitcell at tt, 1.2 V, psp103 kit models")
    print(f"  wordline {values.row_resistance:.2f} ohm and {values.row_capacitance * 1e15:.3f} fF a cell, "
          f"bitline {values.column_capacitance * 1e15:.3f} fF a cell, swing {SWING} V")
    print()
    print(f"Partition of {BITS} bits")
    print(table_text(values, BITS))
    columns, rows, t_row, t_col, total = best(values, BITS)
    print(f"equations choose {columns} columns by {rows} rows ({total * 1e12:.1f} ps)")

    built = [entry for entry in partitions(values, BITS) if entry[0] == 8][0]
    print(f"built array 8 columns by 16 rows: equations give t_row {built[2] * 1e12:.3f} ps, "
          f"t_col {built[3] * 1e12:.1f} ps")
    length = array.COLUMNS * array.CELL_W + array.PORT_STUB
    print(f"drawn wordline: {length:.2f} um of {geometry.wordline_layer} at {array.WIRE:.2f} um, "
          f"{values.row_resistance * length / array.CELL_W:.1f} ohm, t_row {built[2] * 1e12:.3f} ps")
    periphery, terms = periphery_capacitance(root)
    cells = values.column_capacitance * 16
    t_col_periphery = (cells + periphery) * SWING / current
    print(f"column periphery on the discharging line: {periphery * 1e15:.2f} fF beside {cells * 1e15:.2f} fF "
          f"of cells, t_col {t_col_periphery * 1e12:.1f} ps")
    for name, value in terms:
        print(f"  {name:24s} {value * 1e15:7.3f} fF")
    raw = next((root / place for place in RAW_PLACES if (root / place).exists()), None)
    if raw is None:
        print("no typical macro run found (make macro); simulated delays not shown")
        return 1
    t_col_sim = simulated_bitline_delay(raw, 1.2, SWING)
    rise = wordline_rise(raw, 1.2)
    print(f"typical macro run ({raw.relative_to(root)}): wordline half to 90 % {rise * 1e12:.1f} ps")
    print(f"t_col, wordline at half VDD to {SWING * 1000:.0f} mV at the sense amplifier: equations "
          f"{built[3] * 1e12:.1f} ps, with the periphery {t_col_periphery * 1e12:.1f} ps, and with the "
          f"wordline's rise {(t_col_periphery + rise) * 1e12:.1f} ps; simulated {t_col_sim * 1e12:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
