#!/usr/bin/env python3

import klayout.db as db

from drawing import ACTIV, CONTACT, Drawing, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2, draw_leaf


# BIT FRAME
# SAO and SAOB come down from the sense amplifier at its own x positions, and everything they
# reach is drawn in mirror image about the bit's centre line.
WIDTH = 7.58
HEIGHT = 11.10
AXIS = WIDTH / 2
SAOB_X = 3.22
SAO_X = WIDTH - SAOB_X

# KIT RULES USED
PAD = 0.31  # Metal1 landing for a contact and a via above it (V1.c1, M1.d)
STRIP = 0.16  # Metal1 over a column of contacts
WIRE = 0.20  # Metal2 and Metal3
VIA_END = 0.145  # wire end beyond a via centre (V1.c1)
ENDCAP = 0.18  # Gat.c
POLY_PAD = CONTACT + 2 * 0.07  # Cnt.d
GATE_L = 0.13
STEP = GATE_L / 2 + 0.11 + CONTACT / 2  # gate centre to contact centre (Cnt.f)
NARROW_STEP = GATE_L / 2 + 0.07 + CONTACT / 2 + 0.07  # a 0.15 um device's contact pads clear the gate (Gat.d)
SIDE = CONTACT / 2 + 0.07  # contact centre to active edge (Cnt.c)

# RAILS, y range
VDD_LOW = (0.30, 0.70)
VSS_LOW = (2.50, 2.90)
VDD_MIDDLE = (5.95, 6.35)
VSS_HIGH = (8.44, 8.84)

# INVERTER ROWS: active edge on the rail side, direction away from the rail, gate contact row
ROW_D = {"p": (0.98, 1), "n": (2.22, -1), "gate": 1.60}  # SAE delay chain
ROW_C = {"n": (3.18, 1), "p": (5.66, -1), "gate": 4.34}  # Q, enable and the NAND
ROW_B = {"p": (6.64, 1), "n": (8.16, -1), "gate": 7.54}  # SA output inverters, hold latch, buffer
NAND_OUTPUT_Y = 3.90

# STACKS, gate rows from VSS up to the hold contacts
STACK_BOTTOM = 9.00
STACK_VSS = 9.15
STACK_LOW = 9.64  # inverted other output
STACK_MIDDLE = 10.04  # SAO or SAOB
STACK_HIGH = 10.44  # EN
STACK_DRAIN = 10.695
STACK_LEFT = 1.20
STACK_W = 1.80
STACK_OUTER_GATE = STACK_LEFT - 0.14 - CONTACT / 2  # Cnt.e

# CROSSING BARS (Metal3), each joining a net's two sides
SAO_N_BAR = 8.30
SAOB_N_BAR = 9.12
HOLD_BAR = 8.71
HOLDB_BAR = 9.53

# ROW B COLUMNS, left half; the right half is its mirror image
SAOB_INVERTER = SAOB_X  # source column, where the gate contact sits
SAOB_N_X = SAOB_INVERTER - 2 * NARROW_STEP
HOLD_INVERTER = SAOB_N_X - 2 * SIDE - 0.21
BUFFER_INVERTER = HOLD_INVERTER - 2 * STEP - 2 * SIDE - 0.21

# ROW C AND D COLUMNS
ENABLE_DRAIN = AXIS
DELAY_FIRST = 2.02
SAE_DROP_X = DELAY_FIRST


def mirror(x):
    return WIDTH - x


class OutputBuffer:
    def __init__(self, layout):
        self.cell = layout.create_cell("output_buffer")
        self.draw = Drawing(layout, self.cell)

    # PRIMITIVES
    def box(self, layer, x0, y0, x1, y1):
        self.draw.box(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def both(self, layer, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, mirror(x0), y0, mirror(x1), y1)

    def landing(self, x, y):
        self.draw.square(METAL1, x, y, PAD)

    def via1(self, x, y):
        self.draw.via(VIA1, x, y)
        self.landing(x, y)

    def poly_contact(self, x, y):
        self.draw.square(GATPOLY, x, y, POLY_PAD)
        self.draw.contact(x, y)
        self.landing(x, y)

    def wire2(self, x, y0, y1):
        self.box(METAL2, x - WIRE / 2, min(y0, y1) - VIA_END, x + WIRE / 2, max(y0, y1) + VIA_END)

    def wire3(self, y, x0, x1):
        self.box(METAL3, min(x0, x1) - VIA_END, y - WIRE / 2, max(x0, x1) + VIA_END, y + WIRE / 2)
        self.draw.via(VIA2, x0, y)
        self.draw.via(VIA2, x1, y)

    def strip_via(self, x, y):
        """Via1 on a contact strip, which is widened under it for V1.c."""
        self.draw.via(VIA1, x, y)
        self.box(METAL1, x - 0.105, y - VIA_END, x + 0.105, y + VIA_END)

    def via_pad2(self, x, y):
        """Via1 and Via2 stacked, on a Metal2 square large enough for M2.d."""
        self.draw.via(VIA1, x, y)
        self.draw.via(VIA2, x, y)
        self.draw.square(METAL2, x, y, 0.38)

    # DEVICES
    def active(self, columns, edge, sign, width):
        """One diffusion for the contact columns given, width from the rail-side edge; returns
        the contact centres nearest and farthest from the rail."""
        left, right = min(columns) - SIDE, max(columns) + SIDE
        far = edge + sign * width
        if width >= 2 * SIDE:
            self.box(ACTIV, left, edge, right, far)
        else:
            # narrow device: full-height pads at the contacts, the channel between them
            self.box(ACTIV, left, edge, right, far)
            for x in columns:
                self.box(ACTIV, x - SIDE, edge, x + SIDE, edge + sign * 2 * SIDE)
        near = edge + sign * SIDE
        last = edge + sign * (max(width, 2 * SIDE) - SIDE)
        count = max(1, int(abs(last - near) / (CONTACT + 0.18) + 1e-6) + 1)
        rows = [near + (last - near) * k / (count - 1) for k in range(count)] if count > 1 else [near]
        for x in columns:
            for y in rows:
                self.draw.contact(x, y)
        return rows[0], rows[-1]

    def finger(self, x, row):
        low = min(row["n"][0], row["p"][0])
        high = max(row["n"][0], row["p"][0])
        self.box(GATPOLY, x - GATE_L / 2, low - ENDCAP, x + GATE_L / 2, high + ENDCAP)

    def inverter(self, source, drain, row, n_width, p_width, rails=True):
        """Source column, gate, drain column; the gate contact sits on the source column in the gap."""
        gate = (source + drain) / 2
        n_edge, n_sign = row["n"]
        p_edge, p_sign = row["p"]
        n_near, n_far = self.active((source, drain), n_edge, n_sign, n_width)
        p_near, p_far = self.active((source, drain), p_edge, p_sign, p_width)
        self.finger(gate, row)

        # gate contact on a poly stub toward the source
        y = row["gate"]
        self.box(GATPOLY, gate, y - POLY_PAD / 2, source + (POLY_PAD / 2 if source > gate else -POLY_PAD / 2),
                 y + POLY_PAD / 2)
        self.poly_contact(source, y)

        # drain through the gap, sources to the rails
        self.box(METAL1, drain - STRIP / 2, n_near - n_sign * (CONTACT / 2 + 0.05), drain + STRIP / 2,
                 p_near - p_sign * (CONTACT / 2 + 0.05))
        if rails:
            self.rail_strip(source, row["n"], n_far, n_width)
            self.rail_strip(source, row["p"], p_far, p_width)
        return (drain, n_near), (drain, p_near)

    def rail_strip(self, x, side, far, width):
        edge, sign = side
        rail = self.rail_for(edge, sign)
        self.box(METAL1, x - STRIP / 2, rail, x + STRIP / 2, far + sign * (CONTACT / 2 + 0.05))

    def rail_for(self, edge, sign):
        """Inner edge of the rail beside an active row."""
        for low, high in (VDD_LOW, VSS_LOW, VDD_MIDDLE, VSS_HIGH):
            if sign > 0 and high <= edge:
                candidate = high
            elif sign < 0 and low >= edge:
                candidate = low
            else:
                continue
            if abs(candidate - edge) < 0.8:
                return candidate
        raise ValueError(f"no rail beside the row at {edge}")

    # STACKS
    def draw_stacks(self):
        right = STACK_LEFT + STACK_W
        contacts = [STACK_LEFT + SIDE + k * (STACK_W - 2 * SIDE) / 4 for k in range(5)]
        self.both(ACTIV, STACK_LEFT, STACK_BOTTOM, right, STACK_DRAIN + SIDE)
        for x in contacts:
            for y in (STACK_VSS, STACK_DRAIN):
                self.draw.contact(x, y)
                self.draw.contact(mirror(x), y)
        self.both(METAL1, STACK_LEFT + 0.02, VSS_HIGH[1], right - 0.02, STACK_VSS + PAD / 2)
        self.both(METAL1, STACK_LEFT + 0.02, STACK_DRAIN - PAD / 2, right - 0.02, STACK_DRAIN + PAD / 2)

        # gates: EN across both stacks, SAO and SAOB contacted inside, the inverted outputs outside
        half = GATE_L / 2
        self.box(GATPOLY, STACK_LEFT - ENDCAP, STACK_HIGH - half, mirror(STACK_LEFT - ENDCAP), STACK_HIGH + half)
        self.poly_contact(AXIS, STACK_HIGH)
        self.both(GATPOLY, STACK_LEFT - ENDCAP, STACK_MIDDLE - half, SAOB_X, STACK_MIDDLE + half)
        self.poly_contact(SAOB_X, STACK_MIDDLE)
        self.poly_contact(SAO_X, STACK_MIDDLE)
        self.both(GATPOLY, STACK_OUTER_GATE, STACK_LOW - half, right + ENDCAP, STACK_LOW + half)
        self.poly_contact(STACK_OUTER_GATE, STACK_LOW)
        self.poly_contact(mirror(STACK_OUTER_GATE), STACK_LOW)
        for x, y in ((AXIS, STACK_HIGH), (SAOB_X, STACK_MIDDLE), (SAO_X, STACK_MIDDLE),
                     (STACK_OUTER_GATE, STACK_LOW), (mirror(STACK_OUTER_GATE), STACK_LOW)):
            self.draw.via(VIA1, x, y)

    # ROW B
    def draw_row_b(self):
        # left half: SAOB inverter, hold inverter, buffer; right half: SAO inverter, holdb inverter, dummy
        outputs = {}
        for name, source, n_width, p_width in (("saob_n", SAOB_INVERTER, 0.15, 0.30),
                                                ("hold", HOLD_INVERTER, 0.30, 0.60),
                                                ("qb", BUFFER_INVERTER, 0.30, 0.60)):
            step = NARROW_STEP if n_width < 0.25 else STEP
            outputs[name] = self.inverter(source, source - 2 * step, ROW_B, n_width, p_width)
            outputs[name + "'"] = self.inverter(mirror(source), mirror(source) + 2 * step, ROW_B, n_width, p_width)
        gate_y = ROW_B["gate"]

        # hold into the buffer, holdb into the dummy
        self.both(METAL1, HOLD_INVERTER - 2 * STEP, gate_y - PAD / 2, BUFFER_INVERTER, gate_y + PAD / 2)
        self.both(METAL1, HOLD_INVERTER - 2 * STEP - 0.105, gate_y - PAD / 2, HOLD_INVERTER - 2 * STEP + 0.105,
                  ROW_B["n"][0] - SIDE + VIA_END)

        # SAO and SAOB from the top edge, through the stacks' middle gates to the inverters
        for x, name in ((SAOB_X, "SAOB"), (SAO_X, "SAO")):
            self.draw.via(VIA1, x, gate_y)
            self.box(METAL2, x - WIRE / 2, gate_y - VIA_END, x + WIRE / 2, HEIGHT)
            self.draw.label(METAL2, name, x, HEIGHT - 0.2, (x - WIRE / 2, HEIGHT - 0.4, x + WIRE / 2, HEIGHT))

        # risers from the NMOS drains: hold and holdb up to the stacks' drains, the inverted
        # outputs up to their bars
        n_drain_y = outputs["hold"][0][1]
        riser_top = SAOB_N_BAR + 0.15
        for x, top in ((HOLD_INVERTER - 2 * STEP, STACK_DRAIN), (SAOB_N_X, riser_top)):
            for column in (x, mirror(x)):
                self.strip_via(column, n_drain_y)
                self.wire2(column, n_drain_y, top)
        for x in (HOLD_INVERTER - 2 * STEP, mirror(HOLD_INVERTER - 2 * STEP)):
            self.draw.via(VIA1, x, STACK_DRAIN)

        # stubs down to the hold latch gates, and to the stacks' outer gates
        for x in (HOLD_INVERTER, mirror(HOLD_INVERTER)):
            self.draw.via(VIA1, x, gate_y)
            self.wire2(x, gate_y, HOLDB_BAR)
        for x in (STACK_OUTER_GATE, mirror(STACK_OUTER_GATE)):
            self.wire2(x, SAO_N_BAR, STACK_LOW)

        # bars: sao_n to the left stack, saob_n to the right, hold to the right latch gate,
        # holdb to the left
        self.wire3(SAO_N_BAR, mirror(SAOB_N_X), STACK_OUTER_GATE)
        self.wire3(SAOB_N_BAR, SAOB_N_X, mirror(STACK_OUTER_GATE))
        self.wire3(HOLD_BAR, HOLD_INVERTER - 2 * STEP, mirror(HOLD_INVERTER))
        self.wire3(HOLDB_BAR, mirror(HOLD_INVERTER - 2 * STEP), HOLD_INVERTER)

        # qb down to the Q inverter
        qb_x, p_drain_y = outputs["qb"][1]
        self.strip_via(qb_x, p_drain_y)
        self.wire2(qb_x, p_drain_y, ROW_C["gate"])
        return qb_x

    # ROW C
    def draw_row_c(self, qb_x):
        gate_y = ROW_C["gate"]

        # Q: two fingers about a shared drain, joined by poly in the gap
        first, drain, second = qb_x, qb_x + 2 * STEP, qb_x + 4 * STEP
        n_edge, n_sign = ROW_C["n"]
        p_edge, p_sign = ROW_C["p"]
        n_near, n_far = self.active((first, drain, second), n_edge, n_sign, 0.5)
        p_near, p_far = self.active((first, drain, second), p_edge, p_sign, 1.0)
        for x in (first + STEP, second - STEP):
            self.finger(x, ROW_C)
        self.box(GATPOLY, first, gate_y - POLY_PAD / 2, second - STEP + GATE_L / 2, gate_y + POLY_PAD / 2)
        self.poly_contact(first, gate_y)
        self.draw.via(VIA1, first, gate_y)
        self.box(METAL1, drain - STRIP / 2, n_near - CONTACT / 2 - 0.05, drain + STRIP / 2, p_near + CONTACT / 2 + 0.05)
        for x in (first, second):
            self.rail_strip(x, ROW_C["n"], n_far, 0.5)
            self.rail_strip(x, ROW_C["p"], p_far, 1.0)
        self.strip_via(drain, n_near)
        self.box(METAL2, drain - WIRE / 2, 0, drain + WIRE / 2, n_near + VIA_END)
        self.draw.label(METAL2, "Q", drain, 0.2, (drain - WIRE / 2, 0, drain + WIRE / 2, 0.4))

        # enable inverter, drain under the axis, gate contact to the right
        enable_source = ENABLE_DRAIN + 2 * STEP
        (_, _), (_, en_p_y) = self.inverter(enable_source, ENABLE_DRAIN, ROW_C, 0.5, 1.0)
        self.strip_via(ENABLE_DRAIN, en_p_y)
        self.wire2(ENABLE_DRAIN, en_p_y, STACK_HIGH)

        # NAND of SAE and the delayed SAE: PMOS in parallel about the output, NMOS in series
        left = enable_source + 2 * SIDE + 0.21
        middle, right = left + 2 * STEP, left + 4 * STEP
        n_near, n_far = self.active((left, right), n_edge, n_sign, 0.6)
        p_near, p_far = self.active((left, middle, right), p_edge, p_sign, 0.5)
        for x in (left + STEP, right - STEP):
            self.finger(x, ROW_C)
        self.box(GATPOLY, left, gate_y - POLY_PAD / 2, left + STEP + GATE_L / 2, gate_y + POLY_PAD / 2)
        self.box(GATPOLY, right - STEP - GATE_L / 2, gate_y - POLY_PAD / 2, right, gate_y + POLY_PAD / 2)
        self.poly_contact(left, gate_y)
        self.poly_contact(right, gate_y)
        self.rail_strip(right, ROW_C["n"], n_far, 0.6)
        for x in (left, right):
            self.rail_strip(x, ROW_C["p"], p_far, 0.5)

        # NAND output: NMOS drain up to a bar in the gap, across to the PMOS drain and the enable gate
        low = NAND_OUTPUT_Y - 0.105
        high = NAND_OUTPUT_Y + 0.105
        self.box(METAL1, left - STRIP / 2, n_near - CONTACT / 2 - 0.05, left + STRIP / 2, high)
        self.box(METAL1, middle - STRIP / 2, low, middle + STRIP / 2, p_near + CONTACT / 2 + 0.05)
        self.box(METAL1, enable_source - STRIP / 2, low, middle + STRIP / 2, high)
        self.box(METAL1, enable_source - STRIP / 2, low, enable_source + STRIP / 2, gate_y)

        # SAE from its rail into the NAND, and down to the delay chain
        self.box(METAL3, 0, gate_y - 0.15, WIDTH, gate_y + 0.15)
        self.draw.label(METAL3, "SAE", WIDTH / 2, gate_y, (0, gate_y - 0.15, WIDTH, gate_y + 0.15))
        self.via_pad2(left, gate_y)
        self.draw.via(VIA2, SAE_DROP_X, gate_y)
        self.draw.square(METAL2, SAE_DROP_X, gate_y, 0.38)
        return right

    # ROW D
    def draw_row_d(self, nand_right):
        gate_y = ROW_D["gate"]
        pitch = 2 * NARROW_STEP + 2 * SIDE + 0.21
        sources = [DELAY_FIRST + k * pitch for k in range(4)]
        for k, source in enumerate(sources):
            (drain, n_y), _ = self.inverter(source, source + 2 * NARROW_STEP, ROW_D, 0.15, 0.30)
            if k < 3:
                self.box(METAL1, drain, gate_y - PAD / 2, sources[k + 1], gate_y + PAD / 2)
        self.draw.via(VIA1, sources[0], gate_y)
        self.wire2(SAE_DROP_X, gate_y, ROW_C["gate"])

        # the last stage's output up to the NAND
        last = sources[-1] + 2 * NARROW_STEP
        self.strip_via(last, n_y)
        self.wire2(last, n_y, ROW_C["gate"])
        self.draw.via(VIA1, nand_right, ROW_C["gate"])
        if abs(last - nand_right) > 1e-6:
            raise ValueError(f"delay output at {last:.3f} misses the NAND input at {nand_right:.3f}")

    # RAILS, WELLS AND TIES
    def draw_rails(self):
        self.box(NWELL, 0, 0.11, WIDTH, ROW_D["p"][0] + 0.30 + 0.31)
        self.box(NWELL, 0, 4.20, WIDTH, ROW_B["p"][0] + 0.60 + 0.31)
        self.box(PSD, 0, ROW_D["p"][0] - 0.30, WIDTH, ROW_D["p"][0] + 0.30 + 0.30)
        self.box(PSD, 0, 4.20, WIDTH, ROW_C["p"][0] + 0.30)
        self.box(PSD, 0, ROW_B["p"][0] - 0.30, WIDTH, ROW_B["p"][0] + 0.60 + 0.30)
        for rail, substrate in ((VDD_LOW, False), (VSS_LOW, True), (VDD_MIDDLE, False), (VSS_HIGH, True)):
            self.box(METAL1, 0, rail[0], WIDTH, rail[1])
            self.draw.tie_row(0.40, WIDTH - 0.40, (rail[0] + rail[1]) / 2, substrate)

        # rails joined across the rows at the two edges
        for x, low, high in ((0.20, VDD_LOW, VDD_MIDDLE), (mirror(0.31), VSS_LOW, VSS_HIGH)):
            for y in ((low[0] + low[1]) / 2, (high[0] + high[1]) / 2):
                self.draw.via(VIA1, x, y)
            self.wire2(x, (low[0] + low[1]) / 2, (high[0] + high[1]) / 2)
        for rail, name in ((VDD_LOW, "VDD"), (VDD_MIDDLE, "VDD"), (VSS_LOW, "VSS"), (VSS_HIGH, "VSS")):
            self.draw.label(METAL1, name, WIDTH / 2, (rail[0] + rail[1]) / 2, (0, rail[0], WIDTH, rail[1]))



def draw_output_buffer(layout):
    buffer = OutputBuffer(layout)
    buffer.draw_rails()
    buffer.draw_stacks()
    qb_x = buffer.draw_row_b()
    nand_right = buffer.draw_row_c(qb_x)
    buffer.draw_row_d(nand_right)


if __name__ == "__main__":
    draw_leaf("output_buffer", "Draw one bit of the output latch and buffer.", draw_output_buffer)
