#!/usr/bin/env python3

import klayout.db as db

from drawing import ACTIV, CONTACT, Drawing, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA, VIA1, VIA2, draw_leaf


# BIT FRAME
# One bit of the column periphery, stepped four times at 7.58 um. The layout is drawn about
# the bit's centre line, and every node part on one side has its image on the other.
WIDTH = 7.58
HEIGHT = 13.25
AXIS = WIDTH / 2
DL_X = 1.79
DLB_X = WIDTH - DL_X
SAE_X = 0.72  # SAE and VDD rise under the D wire of the level above
VDD_X = 0.31
SAOB_X = 3.22  # the output latch's input columns
SAO_X = WIDTH - SAOB_X

# KIT RULES USED
PAD = 0.31  # Metal1 landing for a contact and a via above it (V1.c1, M1.d)
STRIP = 0.16  # Metal1 over a column of contacts (M1.a)
WIRE = 0.20  # Metal2 and Metal3 (M2.a)
ENDCAP = 0.18  # Gat.c
CONTACT_TO_GATE = 0.11  # Cnt.f
ACTIVE_ENCLOSURE = 0.07  # Cnt.c
WELL_ENCLOSURE = 0.31  # NW.c
IMPLANT_ENCLOSURE = 0.18  # pSD.c
GATE_IMPLANT_ENCLOSURE = 0.30  # pSD.i

# CROSS-QUADS
# Contact columns at AXIS + k PITCH, k = -2 to 2: source, drain A, shared source, drain B,
# source, with the gates between them. A dummy poly finger stands beside each row end, off the
# diffusion, so the extracted netlist carries no dummy devices to simulate.
LATCH_L = 0.30
PITCH = LATCH_L + CONTACT + 2 * CONTACT_TO_GATE
NMOS_FINGER = 0.60  # 2.4 um in four fingers
PMOS_FINGER = 0.30  # 1.2 um in four fingers
LEFT_DRAIN = AXIS - PITCH
RIGHT_DRAIN = AXIS + PITCH
LEFT_SOURCE = AXIS - 2 * PITCH
RIGHT_SOURCE = AXIS + 2 * PITCH
QUAD_LEFT = LEFT_SOURCE - CONTACT / 2 - ACTIVE_ENCLOSURE
QUAD_RIGHT = WIDTH - QUAD_LEFT
DUMMY_X = QUAD_LEFT - 0.07 - LATCH_L / 2  # Gat.d
DUMMY_BLOCK = (DUMMY_X - CONTACT / 2 - 0.05, LEFT_SOURCE + CONTACT / 2)

# NODE WIRES (Metal2)
# Each node owns one wire outside the quads that takes its outer-row drains and one near the
# axis that takes its gates; the two Metal3 bars that join each node's halves are the only parts
# without a mirror image. The wires are spread across the bit, because wiring between node and
# nodeb raised the offset that the output latch's state gives at ss.
NODE_OUTER = 2.00
NODE_INNER = AXIS + 0.47
NODEB_OUTER = WIDTH - NODE_OUTER
NODEB_INNER = AXIS - 0.47
DRAIN_STEP = LEFT_DRAIN - 0.25  # outer-row drain via, clear of nodeb's inner wire
ISOLATION_DRAIN = 2.30
ISOLATION_STEP = 11.45
BAR_OFFSET = 0.30  # the two crossing bars lie this far above and below the middle VDD rail's centre
BAR_TRIM = 0.09  # nodeb's bar runs on past its via, which centres the offset of the two latch states at ss

# ROWS, bottom edge of each active area
BUFFER_P = 1.05  # output inverter PMOS, 1 um
BUFFER_N = 2.75  # output inverter NMOS, 0.5 um
BUFFER_GATE_Y = 2.40
TAIL = 4.51  # 2 um in two fingers
TAIL_GATE_Y = 4.29
N_ROW2 = 6.42
N_ROW1 = 7.56
P_ROW2 = 9.20
P_ROW1 = 10.50
ISOLATION = 11.65  # 1 um

# RAILS, y range
VDD_LOW = (0.30, 0.70)
VSS_RAIL = (3.55, 3.95)
SAE_RAIL = (4.14, 4.44)
TAIL_LOW = (5.66, 5.86)
TAIL_MIDDLE = (7.06, 7.55)
VDD_MIDDLE = (9.66, 10.31)

# GATE CONTACT ROWS
N_GATES_LOW = 6.20
SHARED_GATES = 8.68
P_GATES_HIGH = 11.14
SAE_POLY = 12.87


def mirror(x):
    return WIDTH - x


class SenseAmp:
    def __init__(self, layout):
        self.cell = layout.create_cell("sense_amp")
        self.draw = Drawing(layout, self.cell)

    # PRIMITIVES
    def box(self, layer, x0, y0, x1, y1):
        self.draw.box(layer, x0, y0, x1, y1)

    def both(self, layer, x0, y0, x1, y1):
        """A box and its mirror image about the axis."""
        self.draw.box(layer, x0, y0, x1, y1)
        self.draw.box(layer, mirror(x1), y0, mirror(x0), y1)

    def contacts(self, x, y0, y1):
        """A column of contacts with centres spread from y0 to y1."""
        count = max(1, int((y1 - y0) / (CONTACT + 0.18) + 1e-6) + 1)
        for index in range(count):
            y = y0 + (y1 - y0) * index / (count - 1) if count > 1 else (y0 + y1) / 2
            self.draw.contact(x, y)

    def landing(self, x, y):
        self.draw.square(METAL1, x, y, PAD)

    def via1(self, x, y):
        """Via1 on a Metal1 landing; the Metal2 above is the wire that reaches it."""
        self.draw.via(VIA1, x, y)
        self.landing(x, y)

    def via2(self, x, y):
        self.draw.via(VIA2, x, y)

    def poly_contact(self, x, y):
        self.draw.square(GATPOLY, x, y, CONTACT + 2 * 0.07)
        self.draw.contact(x, y)
        self.landing(x, y)

    def strip(self, x, y0, y1, width=STRIP):
        self.box(METAL1, x - width / 2, y0, x + width / 2, y1)

    def gate(self, x, length, y0, y1):
        self.box(GATPOLY, x - length / 2, y0, x + length / 2, y1)

    # QUADS
    def quad_row(self, bottom, finger):
        top = bottom + finger
        centre = bottom + finger / 2
        self.box(ACTIV, QUAD_LEFT, bottom, QUAD_RIGHT, top)
        for k in range(-2, 3):
            self.draw.contact(AXIS + k * PITCH, centre)
        return centre

    def quad_gates(self, x_list, y0, y1):
        for x in x_list:
            self.gate(x, LATCH_L, y0, y1)

    def draw_quads(self):
        left_gates = (AXIS - 1.5 * PITCH, AXIS - 0.5 * PITCH)
        right_gates = (AXIS + 0.5 * PITCH, AXIS + 1.5 * PITCH)
        dummies = (DUMMY_X, mirror(DUMMY_X))

        # ACTIVE ROWS
        n2 = self.quad_row(N_ROW2, NMOS_FINGER)
        n1 = self.quad_row(N_ROW1, NMOS_FINGER)
        p2 = self.quad_row(P_ROW2, PMOS_FINGER)
        p1 = self.quad_row(P_ROW1, PMOS_FINGER)

        # GATES
        # The inner rows (P row 2 and N row 1) share their gate fingers across the well edge, so
        # each side of the axis is an inverter there; the outer rows take the other node.
        pad = (CONTACT + 2 * 0.07) / 2
        active = left_gates + right_gates
        self.quad_gates(active, N_GATES_LOW - pad, N_ROW2 + NMOS_FINGER + ENDCAP)
        self.quad_gates(active, N_ROW1 - ENDCAP, P_ROW2 + PMOS_FINGER + ENDCAP)
        self.quad_gates(active, P_ROW1 - ENDCAP, P_GATES_HIGH + pad)
        self.quad_gates(dummies, N_ROW2 - ENDCAP, N_ROW1 + NMOS_FINGER + ENDCAP)
        self.quad_gates(dummies, P_ROW2 - ENDCAP, P_ROW1 + PMOS_FINGER + ENDCAP)

        # gate bars: low N row (A nodeb left, B node right), shared rows, high P row
        edge = LATCH_L / 2
        for y, extend_in, extend_out in ((N_GATES_LOW, True, False), (P_GATES_HIGH, True, False),
                                         (SHARED_GATES, False, True)):
            x0 = left_gates[0] - edge
            x1 = left_gates[1] + edge
            if extend_in:
                x1 = max(x1, NODEB_INNER + pad)
            if extend_out:
                x0 = LEFT_SOURCE - pad
            self.both(GATPOLY, x0, y - pad, x1, y + pad)
        self.poly_contact(NODEB_INNER, N_GATES_LOW)
        self.poly_contact(NODE_INNER, N_GATES_LOW)
        self.poly_contact(NODEB_INNER, P_GATES_HIGH)
        self.poly_contact(NODE_INNER, P_GATES_HIGH)
        self.poly_contact(LEFT_SOURCE, SHARED_GATES)
        self.poly_contact(RIGHT_SOURCE, SHARED_GATES)

        # dummy gates, tied to the row's source net inside the gap between the rows
        n_gap = (TAIL_MIDDLE[0] + TAIL_MIDDLE[1]) / 2
        p_gap = (VDD_MIDDLE[0] + VDD_MIDDLE[1]) / 2
        for x in dummies:
            self.draw.contact(x, n_gap)
            self.draw.contact(x, p_gap)

        # SOURCES
        # The dummy and the outer source column sit under one Metal1 block a side.
        self.both(METAL1, DUMMY_BLOCK[0], TAIL_LOW[0], DUMMY_BLOCK[1], n1 + CONTACT / 2 + 0.05)
        self.both(METAL1, DUMMY_BLOCK[0], p2 - CONTACT / 2 - 0.05, DUMMY_BLOCK[1], p1 + CONTACT / 2 + 0.05)
        self.strip(AXIS, n2 - CONTACT / 2 - 0.05, n1 + CONTACT / 2 + 0.05)
        self.strip(AXIS, p2 - CONTACT / 2 - 0.05, p1 + CONTACT / 2 + 0.05)
        self.box(METAL1, DUMMY_BLOCK[0], TAIL_MIDDLE[0], mirror(DUMMY_BLOCK[0]), TAIL_MIDDLE[1])
        self.box(METAL1, DUMMY_BLOCK[0], TAIL_LOW[0], mirror(DUMMY_BLOCK[0]), TAIL_LOW[1])

        # DRAINS
        # outer rows: a step out to the node wires
        for y in (p1, n2):
            self.both(METAL1, DRAIN_STEP - PAD / 2, y - PAD / 2, LEFT_DRAIN + CONTACT / 2 + 0.05, y + PAD / 2)
            self.via1(DRAIN_STEP, y)
            self.via1(mirror(DRAIN_STEP), y)
            self.both(METAL2, NODE_OUTER - WIRE / 2, y - WIRE / 2, DRAIN_STEP + VIA / 2 + 0.05, y + WIRE / 2)
        # inner rows: one Metal1 strip a side from the PMOS drain down to the NMOS drain
        self.strip(LEFT_DRAIN, n1 - CONTACT / 2 - 0.05, p2 + CONTACT / 2 + 0.05)
        self.strip(RIGHT_DRAIN, n1 - CONTACT / 2 - 0.05, p2 + CONTACT / 2 + 0.05)
        self.box(METAL1, LEFT_DRAIN - STRIP / 2, SHARED_GATES - PAD / 2, NODEB_INNER + PAD / 2, SHARED_GATES + PAD / 2)
        self.box(METAL1, NODE_INNER - PAD / 2, SHARED_GATES - PAD / 2, RIGHT_DRAIN + STRIP / 2, SHARED_GATES + PAD / 2)
        self.via1(NODEB_INNER, SHARED_GATES)
        self.via1(NODE_INNER, SHARED_GATES)

        # shared gates: node on the left, nodeb on the right, each reached by a Metal2 step
        self.via1(LEFT_SOURCE, SHARED_GATES)
        self.via1(RIGHT_SOURCE, SHARED_GATES)
        self.both(METAL2, NODE_OUTER - WIRE / 2, SHARED_GATES - WIRE / 2, LEFT_SOURCE + VIA / 2 + 0.05,
                  SHARED_GATES + WIRE / 2)

        # outer-row gates, reached by the inner node wires
        self.via1(NODEB_INNER, N_GATES_LOW)
        self.via1(NODE_INNER, N_GATES_LOW)
        self.via1(NODEB_INNER, P_GATES_HIGH)
        self.via1(NODE_INNER, P_GATES_HIGH)

        # WELL AND IMPLANT
        left = min(QUAD_LEFT, DL_X - CONTACT / 2 - ACTIVE_ENCLOSURE) - IMPLANT_ENCLOSURE
        self.box(PSD, left, P_ROW2 - GATE_IMPLANT_ENCLOSURE, mirror(left), ISOLATION + 1.0 + GATE_IMPLANT_ENCLOSURE)

    # NODE WIRES
    def draw_node_wires(self):
        iso_y = ISOLATION + 0.5
        step = BUFFER_GATE_Y + 0.80
        self.both(METAL2, NODE_OUTER - WIRE / 2, step - WIRE / 2, NODE_OUTER + WIRE / 2, ISOLATION_STEP + WIRE / 2)
        self.both(METAL2, NODE_OUTER - WIRE / 2, ISOLATION_STEP - WIRE / 2, ISOLATION_DRAIN + WIRE / 2,
                  ISOLATION_STEP + WIRE / 2)
        self.both(METAL2, ISOLATION_DRAIN - WIRE / 2, ISOLATION_STEP - WIRE / 2, ISOLATION_DRAIN + WIRE / 2,
                  iso_y + 0.145)
        self.both(METAL2, NODE_OUTER - WIRE / 2, step - WIRE / 2, LEFT_DRAIN + WIRE / 2, step + WIRE / 2)
        self.both(METAL2, LEFT_DRAIN - WIRE / 2, BUFFER_GATE_Y - PAD / 2, LEFT_DRAIN + WIRE / 2, step + WIRE / 2)
        self.box(METAL2, NODEB_INNER - WIRE / 2, N_GATES_LOW - PAD / 2, NODEB_INNER + WIRE / 2, P_GATES_HIGH + PAD / 2)
        self.box(METAL2, NODE_INNER - WIRE / 2, N_GATES_LOW - PAD / 2, NODE_INNER + WIRE / 2, P_GATES_HIGH + PAD / 2)

        # crossing bars over the middle VDD rail, node above and nodeb below
        centre = (VDD_MIDDLE[0] + VDD_MIDDLE[1]) / 2
        for y, x0, x1, trim in ((centre + BAR_OFFSET, NODE_OUTER, NODE_INNER, 0),
                                (centre - BAR_OFFSET, NODEB_INNER, NODEB_OUTER, BAR_TRIM)):
            self.box(METAL3, x0 - VIA / 2 - 0.05, y - WIRE / 2, x1 + VIA / 2 + 0.05 + trim, y + WIRE / 2)
            self.via2(x0, y)
            self.via2(x1, y)

    # TAIL
    def draw_tail(self):
        finger = 1.0
        length = 0.13
        pitch = length + CONTACT + 2 * CONTACT_TO_GATE
        top = TAIL + finger
        self.box(ACTIV, AXIS - pitch - CONTACT / 2 - ACTIVE_ENCLOSURE, TAIL, AXIS + pitch + CONTACT / 2 + ACTIVE_ENCLOSURE,
                 top)
        for x in (AXIS - pitch / 2, AXIS + pitch / 2):
            self.gate(x, length, TAIL_GATE_Y, top + ENDCAP)
        pad = (CONTACT + 2 * 0.07) / 2
        self.box(GATPOLY, AXIS - pitch / 2 - length / 2, TAIL_GATE_Y - pad, AXIS + pitch / 2 + length / 2,
                 TAIL_GATE_Y + pad)
        self.poly_contact(AXIS, TAIL_GATE_Y)

        # sources down to VSS, drain up to the tail net; the drain keeps its contacts high,
        # clear of the gate landing below it
        low = TAIL + 0.16
        high = top - 0.16
        for x in (AXIS - pitch, AXIS + pitch):
            self.contacts(x, low, high)
            self.strip(x, VSS_RAIL[0], high + CONTACT / 2 + 0.05)
        self.contacts(AXIS, (low + high) / 2, high)
        self.strip(AXIS, (low + high) / 2 - CONTACT / 2 - 0.05, TAIL_LOW[1])

        # SAE up to the Metal3 rail
        self.draw.via(VIA1, AXIS, TAIL_GATE_Y)
        self.box(METAL2, AXIS - 0.19, TAIL_GATE_Y - 0.19, AXIS + 0.19, TAIL_GATE_Y + 0.19)
        self.via2(AXIS, TAIL_GATE_Y)

    # OUTPUT INVERTERS
    def draw_buffers(self):
        # left: node in, SAOB out; right: nodeb in, SAO out
        gate_x = 2.80
        length = 0.13
        step = length / 2 + CONTACT_TO_GATE + CONTACT / 2
        drain_x = gate_x - step
        source_x = gate_x + step
        pad = (CONTACT + 2 * 0.07) / 2
        for p_bottom, finger in ((BUFFER_P, 1.0), (BUFFER_N, 0.5)):
            self.both(ACTIV, drain_x - CONTACT / 2 - ACTIVE_ENCLOSURE, p_bottom,
                      source_x + CONTACT / 2 + ACTIVE_ENCLOSURE, p_bottom + finger)
            low = p_bottom + 0.16
            high = p_bottom + finger - 0.16
            for x in (drain_x, source_x, mirror(drain_x), mirror(source_x)):
                self.contacts(x, low, high)
        self.both(GATPOLY, gate_x - length / 2, BUFFER_P - ENDCAP, gate_x + length / 2, BUFFER_N + 0.5 + ENDCAP)
        self.both(GATPOLY, gate_x - length / 2, BUFFER_GATE_Y - pad, LEFT_DRAIN + pad, BUFFER_GATE_Y + pad)
        for x in (LEFT_DRAIN, RIGHT_DRAIN):
            self.poly_contact(x, BUFFER_GATE_Y)
            self.via1(x, BUFFER_GATE_Y)

        # drains to the outputs, sources to the rails
        p_top = BUFFER_P + 1.0 - 0.16 + CONTACT / 2 + 0.05
        n_low = BUFFER_N + 0.25 - CONTACT / 2 - 0.05
        self.both(METAL1, drain_x - STRIP / 2, BUFFER_P + 0.16 - CONTACT / 2 - 0.05, drain_x + STRIP / 2,
                  BUFFER_N + 0.25 + CONTACT / 2 + 0.05)
        self.both(METAL1, source_x - STRIP / 2, VDD_LOW[0], source_x + STRIP / 2, p_top)
        self.both(METAL1, source_x - STRIP / 2, n_low, source_x + STRIP / 2, VSS_RAIL[1])
        # outputs step over to the output latch's input columns along the bottom edge
        for x, exit_x, name in ((drain_x, SAOB_X, "SAOB"), (mirror(drain_x), SAO_X, "SAO")):
            self.draw.via(VIA1, x, BUFFER_P + 0.5)
            self.box(METAL1, x - 0.105, BUFFER_P + 0.5 - 0.145, x + 0.105, BUFFER_P + 0.5 + 0.145)
            self.box(METAL2, x - WIRE / 2, 0.05, x + WIRE / 2, BUFFER_P + 0.5 + 0.145)
            self.box(METAL2, min(x, exit_x) - WIRE / 2, 0.05, max(x, exit_x) + WIRE / 2, 0.25)
            self.box(METAL2, exit_x - WIRE / 2, 0, exit_x + WIRE / 2, 0.25)
            self.draw.label(METAL2, name, exit_x, 0.125, (exit_x - WIRE / 2, 0, exit_x + WIRE / 2, 0.25))

        self.both(PSD, drain_x - 0.15 - IMPLANT_ENCLOSURE, BUFFER_P - GATE_IMPLANT_ENCLOSURE,
                  source_x + 0.15 + IMPLANT_ENCLOSURE, BUFFER_P + 1.0 + GATE_IMPLANT_ENCLOSURE)

    # ISOLATION
    def draw_isolation(self):
        length = 0.13
        step = length / 2 + CONTACT_TO_GATE + CONTACT / 2
        gate_x = DL_X + step
        drain_x = gate_x + step
        top = ISOLATION + 1.0
        centre = ISOLATION + 0.5
        pad = (CONTACT + 2 * 0.07) / 2
        self.both(ACTIV, DL_X - CONTACT / 2 - ACTIVE_ENCLOSURE, ISOLATION, drain_x + CONTACT / 2 + ACTIVE_ENCLOSURE, top)
        for x in (DL_X, drain_x, mirror(DL_X), mirror(drain_x)):
            self.contacts(x, ISOLATION + 0.16, top - 0.16)
            self.strip(x, ISOLATION + 0.16 - CONTACT / 2 - 0.05, top - 0.16 + CONTACT / 2 + 0.05)
        self.both(GATPOLY, gate_x - length / 2, ISOLATION - ENDCAP, gate_x + length / 2, SAE_POLY + pad)

        # SAE runs in poly across the bit above the devices
        self.box(GATPOLY, SAE_X - pad, SAE_POLY - pad, mirror(SAE_X) + pad, SAE_POLY + pad)
        for x in (SAE_X, mirror(SAE_X)):
            self.poly_contact(x, SAE_POLY)
            self.via1(x, SAE_POLY)

        # drains up to the node wires, sources up to the data lines
        if abs(drain_x - ISOLATION_DRAIN) > 1e-6:
            raise ValueError(f"isolation drain at {drain_x:.3f}, node wire step at {ISOLATION_DRAIN:.3f}")
        for x in (drain_x, mirror(drain_x)):
            self.draw.via(VIA1, x, centre)
            self.box(METAL1, x - 0.105, centre - 0.145, x + 0.105, centre + 0.145)
        for x, name in ((DL_X, "DL"), (DLB_X, "DLB")):
            self.via1(x, centre)
            self.box(METAL2, x - WIRE / 2, centre - 0.145, x + WIRE / 2, HEIGHT)
            self.draw.label(METAL2, name, x, HEIGHT - 0.2, (x - WIRE / 2, HEIGHT - 0.4, x + WIRE / 2, HEIGHT))

    # RAILS AND TIES
    def draw_rails(self):
        # VDD low rail with its well ties, under the output inverters
        self.box(NWELL, 0, 0.11, WIDTH, BUFFER_P + 1.0 + WELL_ENCLOSURE)
        self.draw.tie_row(0.40, WIDTH - 0.40, (VDD_LOW[0] + VDD_LOW[1]) / 2, substrate=False)
        self.box(METAL1, 0, VDD_LOW[0], WIDTH, VDD_LOW[1])

        # VSS rail with its substrate ties, between the output inverters and the tail
        self.draw.tie_row(0.40, WIDTH - 0.40, (VSS_RAIL[0] + VSS_RAIL[1]) / 2, substrate=True)
        self.box(METAL1, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])

        # SAE rail, and its wire up to the isolation gates
        self.box(METAL3, 0, SAE_RAIL[0], WIDTH, SAE_RAIL[1])
        sae_y = (SAE_RAIL[0] + SAE_RAIL[1]) / 2
        for x in (SAE_X, mirror(SAE_X)):
            self.via2(x, sae_y)
            self.box(METAL2, x - WIRE / 2, sae_y - 0.145, x + WIRE / 2, SAE_POLY + 0.145)

        # VDD middle rail with well ties at both ends, in the well of the PMOS quad and the isolation
        self.box(NWELL, 0, SHARED_GATES, WIDTH, ISOLATION + 1.0 + WELL_ENCLOSURE + 0.04)
        middle = (VDD_MIDDLE[0] + VDD_MIDDLE[1]) / 2
        self.draw.tie_row(0.30, 1.30, middle, substrate=False)
        self.draw.tie_row(WIDTH - 1.30, WIDTH - 0.30, middle, substrate=False)
        self.box(METAL1, 0, VDD_MIDDLE[0], WIDTH, VDD_MIDDLE[1])

        # the two VDD rails joined at both edges
        low = (VDD_LOW[0] + VDD_LOW[1]) / 2
        for x in (VDD_X, mirror(VDD_X)):
            self.draw.via(VIA1, x, low)
            self.draw.via(VIA1, x, middle)
            self.box(METAL2, x - WIRE / 2, low - 0.145, x + WIRE / 2, middle + 0.145)

        self.draw.label(METAL1, "VDD", WIDTH / 2, low, (0, VDD_LOW[0], WIDTH, VDD_LOW[1]))
        self.draw.label(METAL1, "VDD", WIDTH / 2, middle, (0, VDD_MIDDLE[0], WIDTH, VDD_MIDDLE[1]))
        self.draw.label(METAL1, "VSS", WIDTH / 2, (VSS_RAIL[0] + VSS_RAIL[1]) / 2, (0, VSS_RAIL[0], WIDTH, VSS_RAIL[1]))
        self.draw.label(METAL3, "SAE", WIDTH / 2, sae_y, (0, SAE_RAIL[0], WIDTH, SAE_RAIL[1]))



def draw_sense_amp(layout):
    amplifier = SenseAmp(layout)
    amplifier.draw_rails()
    amplifier.draw_buffers()
    amplifier.draw_tail()
    amplifier.draw_quads()
    amplifier.draw_node_wires()
    amplifier.draw_isolation()


if __name__ == "__main__":
    QUADS = db.DBox(QUAD_LEFT - 0.4, N_GATES_LOW - 0.5, QUAD_RIGHT + 0.4, P_GATES_HIGH + 0.5)
    draw_leaf("sense_amp", "Draw one bit of the sense amplifier; the picture shows its cross-quads.", draw_sense_amp,
              (700, 0), QUADS)
