#!/usr/bin/env python3

import klayout.db as db

from drawing import ACTIV, CONTACT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TEXT, PIN, VIA1, VIA2, Drawing, \
    draw_leaf

METAL4 = (50, 0)
VIA3 = (49, 0)
PIN[METAL4] = (50, 2)
TEXT[METAL4] = (50, 25)

# KIT RULES USED
PAD = 0.30  # poly landing and contact pad of diffusion (Cnt.c, Cnt.d)
LANDING = 0.31  # Metal1 under a contact and a Via1 (V1.c1, M1.d)
STRAP = 0.16  # Metal1 over a column of contacts
WIRE = 0.20  # Metal2 to Metal4
VIA_END = 0.145  # wire end beyond a via centre (V1.c1, M2.c1)
WIRE_AREA_LENGTH = 0.72  # a 0.20 um wire this long meets M2.d
LANDING_SQUARE = 0.38  # M2.d
ENDCAP = 0.18  # Gat.c
CONTACT_TO_GATE = 0.11  # Cnt.f
STEP_TO_GATE = 0.07  # Gat.d, a wider diffusion beside a gate
CONTACT_PITCH = CONTACT + 0.18  # Cnt.b
TIE_TO_DEVICE = 0.33  # pSD.j from an NMOS gate, or the same from a PMOS gate to a well tie
WELL_OVER_PMOS = 0.31  # NW.c
WELL_OVER_TIE = 0.24  # NW.e
PSD_OVER_GATE = 0.30  # pSD.i
PSD_OVER_TIE = 0.03  # pSD.c1
RAIL = 0.36
TIE_INSET = 0.25  # NW.e at the row ends

# ROW FRAME, from the VSS rail's centre towards the VDD rail
N_BOTTOM = PAD / 2 + TIE_TO_DEVICE
BAND_TO_DEVICE = 0.40  # a wire landing in a band clears a pin on the last contact of the row
BAND_PITCH = 0.50


class Row:
    """A row of devices between a VSS rail at y = base and a VDD rail; a flipped row runs downwards.

    NMOS sit on the VSS side and PMOS on the VDD side, with two bands of gate pads between them.
    Gates and contact columns follow each other along x; every contact column is a lane for a
    Metal2 wire, and every gate input lands in a band and moves by Metal1 into a lane beside it."""

    def __init__(self, block, base, n_width, p_width, flip=False):
        self.block = block
        self.base = base
        self.sign = -1 if flip else 1
        self.n_top = N_BOTTOM + n_width
        self.bands = (self.n_top + BAND_TO_DEVICE, self.n_top + BAND_TO_DEVICE + BAND_PITCH)
        self.p_bottom = self.bands[1] + BAND_TO_DEVICE
        self.p_top = self.p_bottom + p_width
        self.vdd = self.p_top + TIE_TO_DEVICE + PAD / 2
        self.left = None
        self.right = None

    def y(self, local):
        return self.base + self.sign * local

    def box(self, layer, x0, y0, x1, y1):
        a, b = self.y(y0), self.y(y1)
        self.block.box(layer, min(x0, x1), min(a, b), max(x0, x1), max(a, b))

    def band(self, index):
        return self.y(self.bands[index])

    @property
    def top(self):
        return self.y(self.vdd)

    # DEVICES
    def place(self, x, items):
        """Draw a sequence of contact columns and gates from x; returns the x of the last column.

        A column is ("c", nmos, pmos), each side a net (contacted), "~net" (diffusion without
        contact) or None (no diffusion). A gate is ("g", net, nmos, pmos, options): nmos and
        pmos are (device name, width) or None; options give l, band, jog (-1 or 1 for the lane
        on that side, 0 for a Via1 on the pad itself, None for no pad) and bar (joined by poly in
        that band to the gate before)."""
        columns, gates = [], []
        for index, item in enumerate(items):
            if item[0] == "c":
                columns.append({"index": index, "n": item[1], "p": item[2]})
            else:
                net, nmos, pmos = item[1:4]
                options = item[4] if len(item) > 4 else {}
                length = options.get("l", 0.13)
                lengths = length if isinstance(length, tuple) else (length, length)
                gates.append({"index": index, "net": net, "n": nmos, "p": pmos, "l": max(lengths), "ls": lengths,
                              "band": options.get("band", 0), "jog": options.get("jog", None),
                              "bar": options.get("bar", None)})
        kinds = [item[0] for item in items]
        assert kinds[0] == "c" and kinds[-1] == "c", "a sequence starts and ends on a column"
        for a, b in zip(kinds, kinds[1:]):
            assert not (a == "g" and b == "g"), "two gates need a column between them"
        by_index = {c["index"]: c for c in columns}
        by_index.update({g["index"]: g for g in gates})

        # column heights on each side
        for column in columns:
            for side in ("n", "p"):
                neighbours = [by_index.get(column["index"] + k) for k in (-1, 1)]
                widths = [g[side][1] for g in neighbours if g and "net" in g and g[side]]
                height = max(widths) if widths else 0.0
                if column[side] and not column[side].startswith("~"):
                    height = max(height, PAD)
                column["h" + side] = height if column[side] else 0.0

        # x positions
        position = x
        placed = {}
        for index, item in enumerate(items):
            if index == 0:
                placed[index] = position
                continue
            before = by_index[index - 1]
            here = by_index[index]
            if item[0] == "c" and kinds[index - 1] == "c":
                position += PAD + 0.21  # Act.b
            else:
                gate, column = (here, before) if item[0] == "g" else (before, here)
                distance = gate["l"] / 2 + CONTACT_TO_GATE + CONTACT / 2
                for number, side in enumerate(("n", "p")):
                    if gate[side] and gate[side][1] < column["h" + side] - 1e-6:
                        distance = max(distance, gate["ls"][number] / 2 + STEP_TO_GATE + PAD / 2)
                position += distance
            placed[index] = position
        for entry in columns + gates:
            entry["x"] = placed[entry["index"]]

        # DIFFUSION
        for gate in gates:
            left, right = by_index[gate["index"] - 1]["x"], by_index[gate["index"] + 1]["x"]
            if gate["n"]:
                self.box(ACTIV, left - PAD / 2, N_BOTTOM, right + PAD / 2, N_BOTTOM + gate["n"][1])
            if gate["p"]:
                self.box(ACTIV, left - PAD / 2, self.p_top - gate["p"][1], right + PAD / 2, self.p_top)
        for column in columns:
            if column["hn"]:
                self.box(ACTIV, column["x"] - PAD / 2, N_BOTTOM, column["x"] + PAD / 2, N_BOTTOM + column["hn"])
            if column["hp"]:
                self.box(ACTIV, column["x"] - PAD / 2, self.p_top - column["hp"], column["x"] + PAD / 2, self.p_top)
            self.contacts(column)

        # GATES
        for gate in gates:
            self.gate(gate, by_index)

        # devices for the junction areas
        for gate in gates:
            for side in ("n", "p"):
                if not gate[side]:
                    continue
                ends = []
                for step in (-1, 1):
                    column = by_index[gate["index"] + step]
                    beyond = by_index.get(gate["index"] + 2 * step)
                    shared = bool(beyond and "net" in beyond and beyond[side])
                    reach = abs(column["x"] - gate["x"]) - gate["l"] / 2 - PAD / 2
                    height = column["h" + side]
                    area = reach * gate[side][1] + (PAD / 2 if shared else PAD) * height
                    length = reach + (PAD / 2 if shared else PAD)
                    ends.append((column[side].lstrip("~"), area, 2 * length + (0 if shared else 2 * height)))
                length = gate["ls"][0 if side == "n" else 1]
                self.block.devices.append({"name": gate[side][0], "w": gate[side][1], "l": length, "ends": ends})
        first, last = columns[0]["x"], columns[-1]["x"]
        self.left = first if self.left is None else min(self.left, first)
        self.right = last if self.right is None else max(self.right, last)
        return last

    def contacts(self, column):
        x = column["x"]
        for side in ("n", "p"):
            net, height = column[side], column["h" + side]
            if not net or net.startswith("~"):
                continue
            count = max(1, int((height - 2 * 0.07 + 0.18) / CONTACT_PITCH + 1e-6))
            if side == "n":
                middle = N_BOTTOM + height / 2
            else:
                middle = self.p_top - height / 2
            centres = [middle + (k - (count - 1) / 2) * CONTACT_PITCH for k in range(count)]
            for y in centres:
                self.block.draw.contact(x, self.y(y))
            low, high = centres[0] - CONTACT / 2 - 0.05, centres[-1] + CONTACT / 2 + 0.05
            if net == "VSS" and side == "n":
                low = 0.0
            elif net == "VDD" and side == "p":
                high = self.vdd
            else:
                pin = centres[-1] if side == "n" else centres[0]
                self.box(METAL1, x - LANDING / 2, pin - LANDING / 2, x + LANDING / 2, pin + LANDING / 2)
                self.block.draw.via(VIA1, x, self.y(pin))
                self.block.pin(net, x, self.y(pin))
            self.box(METAL1, x - STRAP / 2, low, x + STRAP / 2, high)

    def gate(self, gate, by_index):
        x = gate["x"]
        band = self.bands[gate["band"]]
        low = N_BOTTOM - ENDCAP if gate["n"] else band - PAD / 2
        high = self.p_top + ENDCAP if gate["p"] else band + PAD / 2
        if gate["n"] and not gate["p"] and gate["jog"] is None and gate["bar"] is None:
            high = N_BOTTOM + gate["n"][1] + ENDCAP
        if gate["p"] and not gate["n"] and gate["jog"] is None and gate["bar"] is None:
            low = self.p_top - gate["p"][1] - ENDCAP
        n_length, p_length = gate["ls"]
        if n_length == p_length:
            self.box(GATPOLY, x - n_length / 2, low, x + n_length / 2, high)
        else:
            # the long PMOS gate narrows to the NMOS length under the pad band
            split = self.bands[0]
            self.box(GATPOLY, x - n_length / 2, low, x + n_length / 2, split)
            self.box(GATPOLY, x - p_length / 2, split, x + p_length / 2, high)
            self.box(GATPOLY, x - PAD / 2, split - PAD / 2, x + PAD / 2, split + PAD / 2)
        half = gate["l"] / 2
        if gate["bar"] is not None:
            before = by_index[gate["index"] - 2]
            bar = self.bands[gate["bar"]]
            self.box(GATPOLY, before["x"] - before["l"] / 2, bar - PAD / 2, x + half, bar + PAD / 2)
        if gate["jog"] is None:
            return
        self.box(GATPOLY, x - PAD / 2, band - PAD / 2, x + PAD / 2, band + PAD / 2)
        self.block.draw.contact(x, self.y(band))
        lane = x
        if gate["jog"]:
            lane = by_index[gate["index"] + gate["jog"]]["x"]
        self.box(METAL1, min(x, lane) - LANDING / 2, band - LANDING / 2, max(x, lane) + LANDING / 2,
                 band + LANDING / 2)
        self.block.draw.via(VIA1, lane, self.y(band))
        self.block.pin(gate["net"], lane, self.y(band))

    # SUPPLIES
    def rails(self, left, right, vss_label=None, vdd_label=None):
        """Ties under both rails, the rails, the well and the PMOS implant from left to right."""
        for y, substrate in ((0.0, True), (self.vdd, False)):
            self.box(ACTIV, left + TIE_INSET, y - PAD / 2, right - TIE_INSET, y + PAD / 2)
            if substrate:
                self.box(PSD, left + TIE_INSET - PSD_OVER_TIE, y - PAD / 2 - PSD_OVER_TIE,
                         right - TIE_INSET + PSD_OVER_TIE, y + PAD / 2 + PSD_OVER_TIE)
            count = int((right - left - 2 * TIE_INSET - PAD) / 0.68) + 1
            start = (left + right) / 2 - (count - 1) * 0.68 / 2
            for k in range(count):
                self.block.draw.contact(start + k * 0.68, self.y(y))
            self.box(METAL1, left, y - RAIL / 2, right, y + RAIL / 2)
        self.box(NWELL, left, self.p_bottom - WELL_OVER_PMOS, right, self.vdd + PAD / 2 + WELL_OVER_TIE)
        self.box(PSD, left, self.p_bottom - PSD_OVER_GATE, right, self.p_top + PSD_OVER_GATE)
        for name, y in ((vss_label, 0.0), (vdd_label, self.vdd)):
            if name:
                self.block.draw.label(METAL1, name, left + 0.2, self.y(y),
                                      (left, min(self.y(y - RAIL / 2), self.y(y + RAIL / 2)), left + 0.4,
                                       max(self.y(y - RAIL / 2), self.y(y + RAIL / 2))))


class Block:
    """One leaf: its rows, the pins they leave and the wires drawn between them."""

    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.draw = Drawing(layout, self.cell)
        self.pins = {}
        self.devices = []

    def box(self, layer, x0, y0, x1, y1):
        self.draw.box(layer, x0, y0, x1, y1)

    def pin(self, net, x, y):
        self.pins.setdefault(net, []).append((x, y))

    def stub(self, layer, x, y0, y1):
        """A vertical wire with room for a via at each end, long enough for the area rule; a
        square landing where both ends meet."""
        if abs(y0 - y1) < 1e-6:
            self.draw.square(layer, x, y0, LANDING_SQUARE)
            return
        low, high = min(y0, y1) - VIA_END, max(y0, y1) + VIA_END
        if high - low < WIRE_AREA_LENGTH:
            middle = (low + high) / 2
            low, high = middle - WIRE_AREA_LENGTH / 2, middle + WIRE_AREA_LENGTH / 2
        self.box(layer, x - WIRE / 2, low, x + WIRE / 2, high)

    def track(self, layer, y, x0, x1):
        low, high = min(x0, x1) - VIA_END, max(x0, x1) + VIA_END
        if high - low < WIRE_AREA_LENGTH:
            middle = (low + high) / 2
            low, high = middle - WIRE_AREA_LENGTH / 2, middle + WIRE_AREA_LENGTH / 2
        self.box(layer, low, y - WIRE / 2, high, y + WIRE / 2)

    def wire(self, net, y, pins=None, reach=()):
        """Join pins of a net by Metal2 up or down to a Metal3 line at y; reach adds x positions the
        line must span (risers, ports). Returns the line's ends."""
        points = self.pins[net] if pins is None else pins
        for x, pin_y in points:
            self.stub(METAL2, x, pin_y, y)
            self.draw.via(VIA2, x, y)
        xs = [x for x, _ in points] + list(reach)
        self.track(METAL3, y, min(xs), max(xs))
        return min(xs), max(xs)

    def riser(self, x, y0, y1):
        """Metal4 between two Metal3 lines."""
        self.stub(METAL4, x, y0, y1)
        self.draw.via(VIA3, x, y0)
        self.draw.via(VIA3, x, y1)

    def port(self, layer, name, box):
        self.box(layer, *box)
        x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        self.draw.label(layer, name, x, y, box)

    def junctions(self):
        """Width, length and, by the net at each end, the diffusion area (um2) and perimeter (um)
        of every device drawn."""
        result = {}
        for device in self.devices:
            entry = result.setdefault(device["name"], {"w": 0.0, "l": device["l"], "fingers": 0, "ends": {}})
            entry["w"] += device["w"]
            entry["fingers"] += 1
            for net, area, perimeter in device["ends"]:
                total = entry["ends"].setdefault(net, [0.0, 0.0])
                total[0] += area
                total[1] += perimeter
        return result


    def select(self, net, low, high, left=-1e9, right=1e9):
        """Pins of a net between two heights and, if given, two x positions."""
        return [(x, y) for x, y in self.pins[net] if low <= y <= high and left <= x <= right]

    def join(self, net, pins=None, reach=()):
        """Join pins of a net that share one lane by a single Metal2 wire; reach extends it."""
        points = self.pins[net] if pins is None else pins
        xs = {round(x, 4) for x, _ in points}
        assert len(xs) == 1, f"{net}: pins in more than one lane"
        ys = [y for _, y in points] + list(reach)
        self.stub(METAL2, points[0][0], min(ys), max(ys))

    def rail_via(self, x, y):
        """Via1 down to a Metal1 rail, for a gate tied to the rail."""
        self.draw.via(VIA1, x, y)


# BLOCK FRAME
# Rows from the bottom: the two tap select rows, the taps, the units, the replica wordline and
# the top row with the replica driver, tap 0, the merges and the SAE gate and driver.
UNIT_PITCH = 2.58
X_UNIT = 3.1  # first column of unit 1
SEL0_RISER_X = 0.5  # sel0 rises to tap 0 left of the replica wordline's far end
TOP_X = 1.8  # first column of the top row, which puts merge_low's tap lanes over the tap risers
LEFT = -0.55  # the left edge, with room for the VDD strap
SEL_ROW = (0.30, 0.30)
TAP_ROW = (0.75, 0.30)
UNIT_ROW = (2.00, 1.50)
TOP_ROW = (1.50, 2.00)
TRACK = 0.41  # Metal3 pitch

# REPLICA WORDLINE, as the bitcell draws its access devices
ACCESS_W = 0.30
ACCESS_X = 0.27  # access diffusion edge from the pad centre
ACCESS_REACH = 0.75  # poly from the pad centre past the diffusion (Gat.c)
ACCESS_END = 0.405  # diffusion end from the gate centre, past its contact
GATE_TO_WORDLINE = 0.37  # Via1 on the pad above the Via2 on the wordline
STRIP_STEP = 0.77  # tie or gate line to the next
WORDLINE_LENGTH = 8 * 3.79 + 0.7  # eight columns and the port stub
PAD_PITCH = 3.79


def unit_items(k):
    into = "rwl" if k == 1 else f"unit{k - 1}_out"
    return [
        ("c", "VSS", None),
        ("g", "VDD", (f"Xnu{k}s", 0.4), None, {"jog": -1, "band": 1}),
        ("c", f"~unit{k}_starve", "VDD"),
        ("g", into, (f"Xnu{k}a", 2.0), (f"Xpu{k}a", 0.3), {"jog": -1}),
        ("c", f"unit{k}_slow", f"unit{k}_slow"),
        ("c", "VSS", "VDD"),
        ("g", f"unit{k}_slow", (f"Xnu{k}b", 0.3), (f"Xpu{k}b", 1.5), {"jog": -2, "band": 1}),
        ("c", f"unit{k}_out", f"unit{k}_out"),
        ("g", f"unit{k}_slow", None, (f"Xpu{k}b", 1.5), {"bar": 0}),
        ("c", None, "VDD"),
    ]


def tap_items(k):
    return [
        ("c", "VSS", f"tap{k}b"),
        ("g", f"sel{k}", (f"Xntap{k}_s", 0.7), (f"Xptap{k}_s", 0.3), {"jog": -1}),
        ("c", f"~tap{k}_stack", "VDD"),
        ("g", f"unit{k}_out", (f"Xntap{k}_t", 0.7), (f"Xptap{k}_t", 0.3), {"jog": -1, "band": 1}),
        ("c", f"tap{k}b", f"tap{k}b"),
    ]


def literals(k):
    return [f"TRIM{bit}" if k >> bit & 1 else f"trim{bit}b" for bit in range(3)]


def decoder_items(k):
    lit0, lit1, lit2 = literals(k)
    long = {"l": (0.13, 0.3)}
    return [
        ("c", "VSS", "VDD"),
        ("g", lit2, (f"Xnsel{k}_2", 0.15), (f"Xpsel{k}_2", 0.3), dict(long, jog=-1)),
        ("c", f"~sel{k}_s2", f"sel{k}b"),
        ("g", lit1, (f"Xnsel{k}_1", 0.15), (f"Xpsel{k}_1", 0.3), dict(long, jog=-1, band=1)),
        ("c", f"~sel{k}_s1", "VDD"),
        ("g", lit0, (f"Xnsel{k}_0", 0.15), (f"Xpsel{k}_0", 0.3), dict(long, jog=-1)),
        ("c", f"sel{k}b", f"sel{k}b"),
        ("c", "VSS", "VDD"),
        ("g", f"sel{k}b", (f"Xnsel{k}", 0.15), (f"Xpsel{k}", 0.3), dict(long, jog=-2, band=1)),
        ("c", f"sel{k}", f"sel{k}"),
    ]


def trim_inverter_items(bit):
    return [
        ("c", "VSS", "VDD"),
        ("g", f"TRIM{bit}", (f"Xntrim{bit}", 0.15), (f"Xptrim{bit}", 0.3), {"l": (0.13, 0.3), "jog": -1}),
        ("c", f"trim{bit}b", f"trim{bit}b"),
    ]


def merge_items(name, taps, index):
    """NAND4 with its output on the left and the first tap's gate beside it."""
    items = [("c", name, "VDD")]
    columns = [(f"~{name}_s1", name), (f"~{name}_s2", "VDD"), (f"~{name}_s3", name), ("VSS", "VDD")]
    for stage, tap in enumerate(taps):
        items.append(("g", f"tap{tap}b", (f"Xnmerge{index + stage}", 0.15), (f"Xpmerge{index + stage}", 1.5),
                      {"jog": 1, "band": stage % 2}))
        items.append(("c",) + columns[stage])
    return items


def merge_low_items():
    """NAND4 with the tap-0 gate on the left, its lane on tap 0's output two columns back, and
    the NMOS output on the right beside the SAE gate."""
    items = [("c", "VSS", "VDD")]
    columns = [("~merge_low_s1", "merge_low"), ("~merge_low_s2", "VDD"), ("~merge_low_s3", "merge_low"),
               ("merge_low", "VDD")]
    for stage in range(4):
        jog = -2 if stage == 0 else -1
        items.append(("g", f"tap{stage}b", (f"Xnmerge{stage}", 0.15), (f"Xpmerge{stage}", 1.5),
                      {"jog": jog, "band": 1 - stage % 2}))
        items.append(("c",) + columns[stage])
    return items


def draw_sae_delay(layout):
    block = Block(layout, "sae_delay")
    draw = block.draw

    # ROWS
    even = Row(block, 0.0, *SEL_ROW)
    odd = Row(block, 2 * even.vdd, *SEL_ROW, flip=True)
    taps = Row(block, odd.base, *TAP_ROW)
    units = Row(block, taps.top + Row(block, 0, *UNIT_ROW).vdd, *UNIT_ROW, flip=True)
    strip_base = units.base
    top = Row(block, strip_base + 4 * STRIP_STEP, *TOP_ROW)
    tap_x = {k: X_UNIT + (k - 1) * UNIT_PITCH + 1.56 for k in range(1, 8)}

    # UNITS and the dummy load
    x = X_UNIT
    for k in range(1, 8):
        end = units.place(x, unit_items(k))
        assert abs(end - x - UNIT_PITCH) < 1e-6, end - x
        x = end
    dummy = x + 0.54
    units.place(dummy, [("c", "VSS", "VDD"), ("g", "unit7_out", ("Xnu_dummy", 2.0), ("Xpu_dummy", 0.3),
                                                  {"jog": -1}), ("c", "unit_dummy", "unit_dummy")])

    # TAPS
    for k in range(1, 8):
        taps.place(tap_x[k], tap_items(k))

    # TAP SELECT, each decoder's output lane under its tap's select lane
    decoder_width = 6 * 0.34 + 0.51 + 0.68
    trim_x, decoder_x = {}, {}
    for k in range(8):
        row = odd if k % 2 else even
        decoder_x[k] = 0.25 if k == 0 else tap_x[k] - decoder_width
        row.place(decoder_x[k], decoder_items(k))
    x = tap_x[6] + 0.51
    for bit in range(3):
        trim_x[bit] = x
        x = even.place(x, trim_inverter_items(bit)) + 0.51

    # TOP ROW
    # The code-0 path is drawn in one run of columns: the replica driver, tap 0 with its rwl gate
    # on the driver's output column, merge_low, the SAE gate and the SAE driver. Its wiring had
    # cost code 0 about 40 ps against the schematic when tap 0 sat in the unit row.
    x = top.place(TOP_X, [
        ("c", "VSS", "VDD"),
        ("g", "VDD", ("Xnrep_b", 1.0), ("Xprep_b", 0.5), {"jog": -1, "band": 1}),
        ("c", "~rep_stack", "rep_nand"),
        ("g", "START", ("Xnrep_a", 1.0), ("Xprep_a", 0.5), {"jog": -1}),
        ("c", "rep_nand", "VDD"),
        ("c", "VSS", "VDD"),
        ("g", "rep_nand", ("Xnrep_wl", 1.0), ("Xprep_wl", 2.0), {"jog": -2, "band": 1}),
        ("c", "rwl", "rwl"),
        ("c", "VSS", "tap0b"),
        ("g", "sel0", ("Xntap0_s", 1.5), ("Xptap0_s", 0.3), {"jog": 1, "band": 1}),
        ("c", "~tap0_stack", "VDD"),
        ("g", "rwl", ("Xntap0_t", 1.5), ("Xptap0_t", 0.3), {"jog": -4}),
        ("c", "tap0b", "tap0b")] + merge_low_items() + [
        ("c", "saeb", None),
        ("g", "merge_low", ("Xngate_l", 1.5), None, {"jog": -2, "band": 1}),
        ("c", "gate_stack", "saeb"),
        ("g", "merge_low", ("Xngate_l", 1.5), ("Xpgate_l", 0.3), {"bar": 0}),
        ("c", "saeb", "~gate_pstack"),
        ("g", "merge_high", ("Xngate_h", 1.5), ("Xpgate_h", 0.3), {}),
        ("c", "gate_stack", "VDD"),
        ("g", "merge_high", ("Xngate_h", 1.5), None, {"jog": -1, "band": 1, "bar": 0}),
        ("c", "saeb", None)])
    driver_x = block.select("rwl", top.base, 1e9)[0][0]
    start_x = x + 0.51
    x = top.place(start_x, [
        ("c", "gate_stack", "saeb"),
        ("g", "START", ("Xngate_s", 1.5), ("Xpgate_s", 2.0), {"jog": 1}),
        ("c", "VSS", "VDD"),
        ("g", "START", ("Xngate_s", 1.5), ("Xpgate_s", 2.0), {"bar": 0}),
        ("c", "gate_stack", "saeb")])
    sae_x = x + 0.51
    x = top.place(sae_x, [
        ("c", "VSS", "VDD"),
        ("g", "saeb", ("Xnsae", 1.0), ("Xpsae", 2.0), {"jog": -1, "band": 1}),
        ("c", "SAE", "SAE"),
        ("g", "saeb", ("Xnsae", 1.0), ("Xpsae", 2.0), {"bar": 1}),
        ("c", "VSS", "VDD"),
        ("g", "saeb", ("Xnsae", 1.0), ("Xpsae", 2.0), {"bar": 1}),
        ("c", "SAE", "SAE"),
        ("g", "saeb", ("Xnsae", 1.0), ("Xpsae", 2.0), {"bar": 1}),
        ("c", "VSS", "VDD"),
        ("g", "saeb", None, ("Xpsae", 2.0), {"bar": 1}),
        ("c", None, "SAE")])
    merge_high_x = 16.15
    x = top.place(merge_high_x, merge_items("merge_high", [4, 5, 6, 7], 4))
    width = max(x, units.right, even.right, odd.right) + 0.85
    draw_replica(block, units, top, driver_x, X_UNIT + 0.54, width)
    wire_sae_delay(block, even, odd, taps, units, top, tap_x, decoder_x, trim_x, width)
    for row, labels in ((even, ("VSS", "VDD")), (odd, (None, None)), (taps, (None, None)), (units, (None, None)),
                        (top, ("VSS", "VDD"))):
        row.rails(LEFT, width, *labels)
    return block, locals()


def draw_access_pair(block, x, gate_y, wordline_y):
    """One poly pad of the array with its two access gates, the contact and the Via1 and Via2
    stack down or up to the wordline; the access diffusions are tied to VSS at both ends."""
    draw = block.draw
    up = 1 if wordline_y > gate_y else -1
    draw.box(GATPOLY, x - ACCESS_REACH, gate_y - 0.065, x + ACCESS_REACH, gate_y + 0.065)
    draw.square(GATPOLY, x, gate_y, PAD)
    draw.contact(x, gate_y)
    draw.via(VIA1, x, gate_y)
    far = gate_y - up * (0.43 - VIA_END)
    draw.box(METAL1, x - 0.105, min(far, gate_y + up * VIA_END), x + 0.105, max(far, gate_y + up * VIA_END))
    block.stub(METAL2, x, gate_y, wordline_y)
    draw.via(VIA2, x, wordline_y)
    for side in (-1, 1):
        left = x + side * ACCESS_X if side > 0 else x - ACCESS_X - ACCESS_W
        middle = left + ACCESS_W / 2
        draw.box(ACTIV, left, gate_y - ACCESS_END, left + ACCESS_W, gate_y + ACCESS_END)
        for end in (-1, 1):
            draw.contact(middle, gate_y + end * (ACCESS_END - PAD / 2))
        block.box(METAL1, middle - STRAP / 2, gate_y - ACCESS_END + 0.02, middle + STRAP / 2,
                  gate_y + ACCESS_END - 0.02)


def draw_replica(block, units, top, start_x, end_x, width):
    """The replica wordline: Metal3 from the driver along the upper line, down at the right and back
    along the lower line to the units, with four pads of two access gates on each line."""
    draw = block.draw
    low_gate = units.base + STRIP_STEP
    rail = low_gate + STRIP_STEP
    high_gate = rail + STRIP_STEP
    low_line, high_line = low_gate - GATE_TO_WORDLINE, high_gate + GATE_TO_WORDLINE
    turn_x = (WORDLINE_LENGTH - (high_line - low_line) + start_x + end_x) / 2
    block.box(METAL3, start_x - VIA_END, high_line - WIRE / 2, turn_x + WIRE / 2, high_line + WIRE / 2)
    block.box(METAL3, turn_x - WIRE / 2, low_line - WIRE / 2, turn_x + WIRE / 2, high_line + WIRE / 2)
    block.box(METAL3, end_x - VIA_END, low_line - WIRE / 2, turn_x + WIRE / 2, low_line + WIRE / 2)
    block.replica = {"start": (start_x, high_line), "end": (end_x, low_line), "turn": turn_x,
                     "length": (turn_x - start_x) + (turn_x - end_x) + (high_line - low_line)}
    for index in range(4):
        draw_access_pair(block, start_x + 1.5 + index * PAD_PITCH, high_gate, high_line)
        draw_access_pair(block, turn_x - 1.5 - index * PAD_PITCH, low_gate, low_line)

    # the strip's own tie between the two lines
    block.box(ACTIV, LEFT + TIE_INSET, rail - PAD / 2, width - TIE_INSET, rail + PAD / 2)
    block.box(PSD, LEFT + TIE_INSET - PSD_OVER_TIE, rail - PAD / 2 - PSD_OVER_TIE, width - TIE_INSET + PSD_OVER_TIE,
              rail + PAD / 2 + PSD_OVER_TIE)
    count = int((width - LEFT - 2 * TIE_INSET - PAD) / 0.68) + 1
    for k in range(count):
        draw.contact((LEFT + width) / 2 + (k - (count - 1) / 2) * 0.68, rail)
    block.box(METAL1, LEFT, rail - RAIL / 2, width, rail + RAIL / 2)
    for index in range(4):
        for x, gate_y in ((start_x + 1.5 + index * PAD_PITCH, high_gate), (turn_x - 1.5 - index * PAD_PITCH, low_gate)):
            for side in (-1, 1):
                middle = x + side * (ACCESS_X + ACCESS_W / 2)
                block.box(METAL1, middle - STRAP / 2, min(gate_y, rail), middle + STRAP / 2, max(gate_y, rail))


def wire_sae_delay(block, even, odd, taps, units, top, tap_x, decoder_x, trim_x, width):
    draw = block.draw

    # UNITS
    for k in range(1, 8):
        block.join(f"unit{k}_slow")
        out = f"unit{k}_out"
        lane = X_UNIT + (k - 1) * UNIT_PITCH + 2.07
        block.join(out, block.select(out, -1e9, 1e9, lane - 0.01, lane + 0.01))
        draw.via(VIA2, lane, units.band(0))
        into = block.select(out, units.band(0) - 0.01, units.band(0) + 0.01, lane + 0.1)
        block.wire(out, units.band(0), into, reach=(lane,))
    for x, y in block.pins["VDD"]:
        row = units if abs(y - units.band(1)) < 0.01 else top
        block.stub(METAL2, x, y, row.top)
        block.rail_via(x, row.top)

    # REPLICA WORDLINE ENDS
    start_x, start_y = block.replica["start"]
    end_x, end_y = block.replica["end"]
    block.join("rwl", block.select("rwl", top.base, 1e9), reach=(start_y,))
    draw.via(VIA2, start_x, start_y)
    block.stub(METAL2, end_x, end_y, units.band(0))
    draw.via(VIA2, end_x, end_y)

    block.join("unit_dummy")

    # TAP 0
    output = max(x for x, _ in block.pins["tap0b"])
    block.join("tap0b", [(x, y) for x, y in block.pins["tap0b"] if abs(x - output) < 0.01])
    block.wire("tap0b", top.y(top.p_top - PAD / 2), block.select("tap0b", top.band(1) + 0.1, 1e9))

    # TAPS
    tap_track = taps.y(taps.p_top - PAD / 2)
    for k in range(1, 8):
        block.wire(f"tap{k}b", tap_track, block.select(f"tap{k}b", taps.base, taps.top))

    # TAP SELECT
    def lane(net, x):
        return [(px, py) for px, py in block.pins[net] if abs(px - x) < 0.01]

    for k in range(8):
        row = odd if k % 2 else even
        xs = sorted({round(x, 4) for x, _ in block.pins[f"sel{k}b"]})
        first, third = xs[0], xs[-1]
        level = row.y(row.p_bottom + PAD / 2)
        block.join(f"sel{k}b", lane(f"sel{k}b", third))
        block.wire(f"sel{k}b", level, lane(f"sel{k}b", first), reach=(third,))
        draw.via(VIA2, third, level)
        low, high = min(row.base, row.top), max(row.base, row.top)
        here = block.select(f"sel{k}", low, high)
        output = here[0][0]
        if k % 2:
            block.join(f"sel{k}")
        else:
            landing = row.y(2.66)
            riser_x = SEL0_RISER_X if k == 0 else output
            block.join(f"sel{k}", here, reach=(landing,))
            block.track(METAL3, landing, output, riser_x)
            draw.via(VIA2, output, landing)
            pad = [(x, y) for x, y in block.pins[f"sel{k}"] if not low <= y <= high][0]
            target = top.y(0.6) if k == 0 else taps.y(0.6)
            block.riser(riser_x, landing, target)
            block.wire(f"sel{k}", target, [pad], reach=(riser_x,))

    # TRIM LINES, one track a line in each select row
    tracks = {even: {"trim0b": 0.17, "trim1b": 0.58, "TRIM1": 0.99, "trim2b": 1.40, "TRIM2": 1.81},
              odd: {"TRIM0": 0.17, "trim1b": 0.58, "TRIM1": 0.99, "trim2b": 1.40, "TRIM2": 1.81}}
    lines = {}
    for row, nets in tracks.items():
        low, high = min(row.base, row.top), max(row.base, row.top)
        for net, local in nets.items():
            pads = [pin for pin in block.select(net, low, high)
                    if row is odd or min(abs(pin[0] - x) for x in trim_x.values()) > 0.01]
            lines[row, net] = (row.y(local), pads)
    bottom = -RAIL / 2
    for bit in range(3):
        inverter = trim_x[bit]
        output = inverter + 0.68
        pad = lane(f"TRIM{bit}", inverter)
        name = f"TRIM{bit}"
        reach = [even.y(tracks[even][name])] if name in tracks[even] else [even.y(2.23)]
        block.join(name, pad, reach=[bottom] + reach)
        block.port(METAL2, name, (inverter - WIRE / 2, bottom, inverter + WIRE / 2, bottom + 0.4))
        complement = f"trim{bit}b"
        reach = [even.y(tracks[even][complement])]
        block.join(complement, lane(complement, output), reach=reach)
    for (row, net), (y, pads) in lines.items():
        x = trim_x[int(net[-1]) if net.startswith("TRIM") else int(net[4])]
        end = x if net.startswith("TRIM") else x + 0.68
        if row is even:
            draw.via(VIA2, end, y)
        block.wire(net, y, pads, reach=(end,))
    for net, local in tracks[odd].items():
        bit = int(net[-1]) if net.startswith("TRIM") else int(net[4])
        x = trim_x[bit] + (0 if net.startswith("TRIM") else 0.68)
        below = even.y(tracks[even].get(net, 2.23))
        if net == "TRIM0":
            block.track(METAL3, below, x, x)
            draw.via(VIA2, x, below)
        block.riser(x, below, odd.y(local))

    # TAP OUTPUTS TO THE MERGES
    # Each tap output from tap 1 on takes the same Metal3 length in the top row, so that the
    # merge inputs carry equal wiring.
    pieces = {3: 0.60, 4: 0.60, 7: 0.60, 1: 1.01, 2: 1.01, 5: 1.01, 6: 1.01}
    lengths = {}
    for k in range(1, 8):
        pad = block.select(f"tap{k}b", top.base, 1e9)[0]
        lengths[k] = abs(pad[0] - (X_UNIT + k * UNIT_PITCH))
    longest = max(lengths.values())
    for k in range(1, 8):
        net = f"tap{k}b"
        pad = block.select(net, top.base, 1e9)[0]
        riser_x = X_UNIT + k * UNIT_PITCH
        y = top.y(pieces[k])
        block.riser(riser_x, tap_track, y)
        extra = longest - lengths[k]
        outward = riser_x + (extra if riser_x > pad[0] else -extra)
        block.wire(net, y, [pad], reach=(riser_x, outward))

    # MERGES, REPLICA NAND AND SAE GATE
    upper = top.y(4.0)
    output = max(x for x, _ in block.pins["merge_low"])
    block.join("merge_low", [(x, y) for x, y in block.pins["merge_low"] if abs(x - output) < 0.01], reach=(upper,))
    draw.via(VIA2, output, upper)
    block.wire("merge_low", upper, [(x, y) for x, y in block.pins["merge_low"] if x < output - 0.01],
               reach=(output,))
    block.wire("merge_high", upper, block.select("merge_high", top.base, 1e9))
    output = max(x for x, _ in block.pins["rep_nand"])
    block.join("rep_nand", [(x, y) for x, y in block.pins["rep_nand"] if abs(x - output) < 0.01])
    pull_up = [(x, y) for x, y in block.pins["rep_nand"] if x < output - 0.01]
    block.wire("rep_nand", top.band(1), pull_up, reach=(output,))
    draw.via(VIA2, output, top.band(1))
    block.wire("saeb", top.band(1))
    block.wire("gate_stack", top.y(1.83))
    block.wire("START", top.y(1.42))
    start_lane = max(x for x, _ in block.pins["START"])
    block.stub(METAL2, start_lane, top.band(0), top.top + RAIL / 2)
    block.port(METAL2, "START", (start_lane - WIRE / 2, top.top + RAIL / 2 - 0.4, start_lane + WIRE / 2,
                                 top.top + RAIL / 2))
    # SAE and START keep off the lowest track, which runs beside the replica wordline's upper line
    sae_y = top.y(1.83)
    block.wire("SAE", sae_y, reach=(width,))
    block.port(METAL3, "SAE", (width - 0.4, sae_y - WIRE / 2, width, sae_y + WIRE / 2))
    block.tap_lengths = lengths

    # SUPPLY STRAPS, VDD at the left edge and VSS at the right
    rails = {"VDD": [even.top, taps.top, top.top],
             "VSS": [even.base, odd.base, units.base, units.base + 2 * STRIP_STEP, top.base]}
    for net, x in (("VDD", LEFT + 0.2), ("VSS", width - 0.2)):
        ys = rails[net]
        block.stub(METAL2, x, min(ys), max(ys))
        for y in ys:
            draw.via(VIA1, x, y)


if __name__ == "__main__":
    draw_leaf("sae_delay", "Draw the SAE delay.", lambda layout: draw_sae_delay(layout))
