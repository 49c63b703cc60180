#!/usr/bin/env python3

import math

from drawing import GATPOLY, METAL1, METAL2, METAL3, VIA1, draw_leaf
from sae_delay import ENDCAP, LANDING, LANDING_SQUARE, N_BOTTOM, PAD, RAIL, VIA_END, WIRE, WIRE_AREA_LENGTH, Block, Row

# FRAME
# Two rows share the VSS rail in the middle: the upper row holds the clock, PCHB, LE and EVAL
# paths, the lower row the three input latches, START and the column selects. NMOS face the
# shared rail, so the N sides of both rows are joined by Metal2 straight across it. The leaf has
# the width of sae_delay and its left edge, so START drops onto sae_delay's START port.
LEFT = -0.55
RIGHT = 23.06
ROW = (1.50, 2.00)
START_X = 11.55  # sae_delay's START port

# TRACKS, Metal3 lines along a row at these heights from the shared VSS rail. The lower row's
# N-side tracks sit 0.03 um further out, so the two tracks next to the rail keep M3.b.
SPLIT_LANDING = 0.30
UPPER_N = (0.19, 0.60, 1.01, 1.42, 1.83)
LOWER_N = (0.22, 0.63, 1.04, 1.45, 1.86)


class ControlBlock(Block):
    """Short wires lengthened for the area rule end on the 5 nm grid."""

    def stub(self, layer, x, y0, y1):
        if abs(y0 - y1) < 1e-6:
            self.draw.square(layer, x, y0, LANDING_SQUARE)
            return
        low, high = grid_span(min(y0, y1) - VIA_END, max(y0, y1) + VIA_END)
        self.box(layer, x - WIRE / 2, low, x + WIRE / 2, high)

    def track(self, layer, y, x0, x1):
        low, high = grid_span(min(x0, x1) - VIA_END, max(x0, x1) + VIA_END)
        self.box(layer, low, y - WIRE / 2, high, y + WIRE / 2)


def grid_span(low, high):
    if high - low < WIRE_AREA_LENGTH:
        middle = (low + high) / 2
        low, high = middle - WIRE_AREA_LENGTH / 2, middle + WIRE_AREA_LENGTH / 2
    return math.floor(low / 0.005 + 1e-6) * 0.005, math.ceil(high / 0.005 - 1e-6) * 0.005


class ControlRow(Row):
    """A row in which a gate may carry two nets: the NMOS poly rises to a pad in band 0 and the
    PMOS poly falls to a pad in band 1, so a transmission gate and its clocked feedback share one
    position. Such a gate's net and jog are pairs (NMOS, PMOS)."""

    # The two pads' Metal1 run side by side in the bands for over 1 um, so it is kept at 0.30 um,
    # which is not a wide line for M1.e.

    def gate(self, gate, by_index):
        if not isinstance(gate["net"], tuple):
            super().gate(gate, by_index)
            return
        x = gate["x"]
        n_length, p_length = gate["ls"]
        for side, net, jog, length in (("n", gate["net"][0], gate["jog"][0], n_length),
                                       ("p", gate["net"][1], gate["jog"][1], p_length)):
            band = self.bands[0 if side == "n" else 1]
            if side == "n":
                self.box(GATPOLY, x - length / 2, N_BOTTOM - ENDCAP, x + length / 2, band)
            else:
                self.box(GATPOLY, x - length / 2, band, x + length / 2, self.p_top + ENDCAP)
            self.box(GATPOLY, x - PAD / 2, band - PAD / 2, x + PAD / 2, band + PAD / 2)
            self.block.draw.contact(x, self.y(band))
            lane = by_index[gate["index"] + jog]["x"] if jog else x
            self.box(METAL1, min(x, lane) - LANDING / 2, band - SPLIT_LANDING / 2, max(x, lane) + LANDING / 2,
                     band + SPLIT_LANDING / 2)
            self.block.draw.via(VIA1, lane, self.y(band))
            self.block.pin(net, lane, self.y(band))


# DEVICE GROUPS
def long(**options):
    """Gate options for a PMOS at L = 0.3 um beside a minimum NMOS."""
    return dict(options, l=(0.13, 0.3))


def latch_items(name, data):
    """Transmission-gate latch, transparent while LE is high, with its clocked feedback and output
    inverter. xb stays on Metal1 and poly inside the group. The last column carries no diffusion
    and is the lane for the clock pads of the right-hand pass gate."""
    x, xb, q = f"{name}_x", f"{name}_xb", f"{name}_q"
    return [
        ("c", xb, xb),
        ("g", x, (f"X{name}f_n", 0.5), (f"X{name}f_p", 1.0), long(jog=1, band=1)),
        ("c", "VSS", "VDD"),
        ("c", q, q),
        ("g", xb, (f"X{name}q_n", 0.5), (f"X{name}q_p", 1.0), long(jog=-4, band=0)),
        ("c", "VSS", "VDD"),
        ("g", xb, (f"X{name}k_n1", 0.15), (f"X{name}k_p1", 0.3), long(bar=0)),
        ("c", f"~{name}_kn", f"~{name}_kp"),
        ("g", ("leb", "LE"), (f"X{name}k_n2", 0.15), (f"X{name}k_p2", 0.3), long(jog=(-1, -3))),
        ("c", x, x),
        ("g", ("LE", "leb"), (f"X{name}t_n", 0.5), (f"X{name}t_p", 0.5), long(jog=(2, 2))),
        ("c", data, data),
        ("c", None, None),
    ]


def inverter_items(source, out, nmos, pmos, fingers=1, jog=-1, band=0, mirror=False, **options):
    """An inverter of one or more fingers between supply columns; mirror puts the output first."""
    items = [("c", "VSS", "VDD")]
    for finger in range(fingers):
        gate = dict(options, jog=jog, band=band) if finger == 0 else dict(options, bar=band)
        items.append(("g", source, nmos, pmos, gate))
        items.append(("c", out, out) if finger % 2 == 0 else ("c", "VSS", "VDD"))
    return items


def draw_control(layout):
    block = ControlBlock(layout, "control")
    draw = block.draw
    lower = ControlRow(block, Row(block, 0, *ROW).vdd, *ROW, flip=True)
    upper = ControlRow(block, lower.base, *ROW)
    at = {}

    # UPPER ROW: clock buffer, LE delay chain, PCHB NAND, LE driver
    clock = [
        ("c", "VSS", "VDD"),
        ("g", "CLK", ("Xclkb_n", 1.0), ("Xclkb_p", 2.0), {"jog": -1, "band": 0}),
        ("c", "clkb", "clkb"),
        ("g", "CLK", ("Xclkb_n", 1.0), ("Xclkb_p", 2.0), {"bar": 0}),
        ("c", "VSS", "VDD"),
        ("g", "clkb", ("Xclk_n", 1.0), ("Xclk_p", 2.0), {"jog": -3, "band": 1}),
        ("c", "clk_buffer", "clk_buffer"),
        ("g", "clkb", ("Xclk_n", 1.0), ("Xclk_p", 2.0), {"bar": 1}),
        ("c", "VSS", "VDD"),
        ("g", "clk_buffer", ("Xled1_n", 0.15), ("Xled1_p", 0.3), {"l": 0.3, "jog": -3, "band": 0}),
        ("c", "led1", "led1"),
        ("c", "led2", "led2"),
        ("g", "led1", ("Xled2_n", 0.15), ("Xled2_p", 0.3), {"l": 0.2, "jog": -2, "band": 1}),
        ("c", "VSS", "VDD"),
        ("g", "led2", ("Xled3_n", 0.15), ("Xled3_p", 0.3), {"l": 0.2, "jog": -3, "band": 0}),
        ("c", "led3", "led3"),
        ("c", "clk_late", "clk_late"),
        ("g", "led3", ("Xled4_n", 0.5), ("Xled4_p", 1.0), {"jog": -2, "band": 1}),
        ("c", "VSS", "VDD")]
    at["clock_end"] = upper.place(0.3, clock)

    # UPPER ROW: PCHB NAND and LE driver
    precharge = [
        ("c", "VSS", "VDD"),
        ("g", "clk_late", ("Xpch_nb", 1.35), ("Xpch_pb", 0.5), long(jog=-1, band=0)),
        ("c", "pch_stack", "PCHB"),
        ("g", "clk_buffer", ("Xpch_na", 1.35), ("Xpch_pa", 2.0), {"jog": -3, "band": 1}),
        ("c", "PCHB", "VDD"),
        ("g", "clk_buffer", ("Xpch_na", 1.35), ("Xpch_pa", 2.0), {"bar": 1}),
        ("c", "pch_stack", "PCHB"),
        ("g", "clk_late", ("Xpch_nb", 1.35), None, {"jog": 1, "band": 0}),
        ("c", "VSS", None),
        ("g", "clk_late", ("Xpch_nb", 1.30), None, {"bar": 0}),
        ("c", "pch_stack", None),
        ("g", "clk_buffer", ("Xpch_na", 1.30), None, {"jog": -1, "band": 1}),
        ("c", "PCHB", None),
        ("c", "VSS", "VDD"),
        ("g", "PCHB", ("Xle_n", 1.5), ("Xle_p", 2.0), {"jog": -2, "band": 0}),
        ("c", "LE", "LE"),
        ("g", "PCHB", ("Xle_n", 1.5), ("Xle_p", 2.0), {"bar": 0}),
        ("c", "VSS", "VDD")]
    at["precharge"] = at["clock_end"] + 0.51
    at["precharge_end"] = upper.place(at["precharge"], precharge)

    # UPPER ROW: EVAL delay chain, EVAL NAND3 and driver, WEN NAND and driver
    evaluate = [
        ("c", "VSS", "VDD"),
        ("g", "clkb", ("Xevd1_n", 0.15), ("Xevd1_p", 0.3), {"l": 0.2, "jog": -1, "band": 1}),
        ("c", "evd1", "evd1"),
        ("c", "clkb_late", "clkb_late"),
        ("g", "evd1", ("Xevd2_n", 0.5), ("Xevd2_p", 1.0), {"jog": 1, "band": 1}),
        ("c", "VSS", "VDD"),
        ("g", "ce_q", ("Xevn_nc_a", 1.5), ("Xevn_pc", 1.5), {"jog": -1, "band": 0}),
        ("c", "~eval_s2a", "eval_n"),
        ("g", "clkb_late", ("Xevn_nb_a", 1.5), ("Xevn_pb", 1.5), {"jog": 1, "band": 0}),
        ("c", "~eval_s1a", "VDD"),
        ("g", "clkb", ("Xevn_na_a", 1.5), ("Xevn_pa", 1.5), {"jog": -1, "band": 1}),
        ("c", "eval_n", "eval_n"),
        ("g", "clkb", ("Xevn_na_b", 1.5), ("Xevn_pa", 1.5), {"bar": 1}),
        ("c", "~eval_s1b", "VDD"),
        ("g", "clkb_late", ("Xevn_nb_b", 1.5), ("Xevn_pb", 1.5), {"jog": -1, "band": 0}),
        ("c", "~eval_s2b", "eval_n"),
        ("g", "ce_q", ("Xevn_nc_b", 1.5), ("Xevn_pc", 1.5), {"jog": 1, "band": 0}),
        ("c", "VSS", "VDD"),
        ("g", "eval_n", ("Xev_n", 1.5), ("Xev_p", 2.0), {"jog": -3, "band": 1}),
        ("c", "EVAL", "EVAL"),
        ("g", "eval_n", ("Xev_n", 1.5), ("Xev_p", 2.0), {"bar": 1}),
        ("c", "VSS", "VDD"),
        ("g", "eval_n", ("Xev_n", 1.5), ("Xev_p", 2.0), {"bar": 1}),
        ("c", "EVAL", "EVAL"),
        ("g", "eval_n", ("Xev_n", 1.5), ("Xev_p", 2.0), {"bar": 1}),
        ("c", "VSS", "VDD"),
        ("c", "VSS", "wen_n"),
        ("g", "we_q", ("Xwen_nb", 1.0), ("Xwen_pb", 1.0), {"jog": -1, "band": 0}),
        ("c", "~wen_s", "VDD"),
        ("g", "EVAL", ("Xwen_na", 1.0), ("Xwen_pa", 1.0), {"jog": -6, "band": 1}),
        ("c", "wen_n", "wen_n"),
        ("c", "VSS", "VDD"),
        ("g", "wen_n", ("Xwen_n", 1.0), ("Xwen_p", 2.0), {"jog": -2, "band": 0}),
        ("c", "WEN", "WEN"),
        ("g", "wen_n", ("Xwen_n", 1.0), ("Xwen_p", 2.0), {"bar": 1}),
        ("c", "VSS", "VDD")]
    at["evaluate"] = at["precharge_end"] + 0.51
    at["evaluate_end"] = upper.place(at["evaluate"], evaluate)

    # LOWER ROW: CE and WE latches, LE complement, START driver and NAND3, A0 latch, column selects
    at["ce"] = 0.3
    at["ce_end"] = lower.place(at["ce"], latch_items("ce", "CE"))
    at["we"] = at["ce_end"] + 0.51
    at["we_end"] = lower.place(at["we"], latch_items("we", "WE"))
    start = [
        ("c", "leb", "leb"),
        ("g", "LE", ("Xleb_n", 0.5), ("Xleb_p", 1.0), long(jog=1, band=0)),
        ("c", "VSS", "VDD"),
        ("g", "start_n", ("Xst_n", 1.0), ("Xst_p", 0.55), {"jog": -1, "band": 1}),
        ("c", "START", "START"),
        ("g", "start_n", ("Xst_n", 1.0), ("Xst_p", 0.55), {"bar": 1}),
        ("c", "VSS", "VDD"),
        ("g", "we_xb", ("Xst_nc_a", 1.5), ("Xst_pc", 0.5), {"jog": -1, "band": 0}),
        ("c", "~start_s2a", "start_n"),
        ("g", "ce_q", ("Xst_nb_a", 1.5), ("Xst_pb", 0.5), {"jog": 1, "band": 0}),
        ("c", "~start_s1a", "VDD"),
        ("g", "clkb", ("Xst_na_a", 1.5), ("Xst_pa", 2.0), {"jog": -1, "band": 1}),
        ("c", "start_n", "start_n"),
        ("g", "clkb", ("Xst_na_b", 1.5), None, {"bar": 1, "band": 1}),
        ("c", "~start_s1b", None),
        ("g", "ce_q", ("Xst_nb_b", 1.5), None, {"jog": -1, "band": 0}),
        ("c", "~start_s2b", None),
        ("g", "we_xb", ("Xst_nc_b", 1.5), None, {"jog": 1, "band": 0}),
        ("c", "VSS", None)]
    at["start"] = START_X - 1.22
    at["start_end"] = lower.place(at["start"], start)
    assert abs(block.select("START", 0, lower.base)[0][0] - START_X) < 1e-6
    at["a0"] = at["start_end"] + 0.51
    at["a0_end"] = lower.place(at["a0"], latch_items("a0", "A0"))
    select = [
        ("c", "SEL0", "SEL0"),
        ("g", "a0_q", ("Xsel0_n", 1.0), ("Xsel0_p", 2.0), long(jog=1, band=0)),
        ("c", "VSS", "VDD"),
        ("g", "a0_xb", ("Xsel1_n", 1.0), ("Xsel1_p", 2.0), long(jog=-1, band=1)),
        ("c", "SEL1", "SEL1")]
    at["select"] = at["a0_end"] + 0.51
    at["select_end"] = lower.place(at["select"], select)

    wire_control(block, upper, lower)
    for row, labels in ((lower, ("VSS", "VDD")), (upper, (None, None))):
        row.rails(LEFT, RIGHT, *labels)
    return block, locals()


def wire_control(block, upper, lower):
    draw = block.draw

    def at(net, x):
        return [(px, py) for px, py in block.pins[net] if abs(px - x) < 0.01]

    def column(net, x, reach=()):
        block.join(net, at(net, x), reach=reach)

    def lanes(net, row):
        low, high = sorted((row.base, row.top))
        return [(x, y) for x, y in block.pins[net] if low <= y <= high]

    def line(net, row, track, pins, reach=()):
        y = row.y(track)
        block.wire(net, y, pins, reach=reach)
        return y

    def riser(x, row_from, track_from, row_to, track_to):
        block.riser(x, row_from.y(track_from), row_to.y(track_to))

    def edge_port(layer, net, x, y, side):
        if side == "left":
            box = (LEFT, y - WIRE / 2, LEFT + 0.4, y + WIRE / 2)
        elif side == "right":
            box = (RIGHT - 0.4, y - WIRE / 2, RIGHT, y + WIRE / 2)
        elif side == "top":
            box = (x - WIRE / 2, y - 0.4, x + WIRE / 2, y)
        else:
            box = (x - WIRE / 2, y, x + WIRE / 2, y + 0.4)
        block.port(layer, net, box)

    def columns(net, row):
        low, high = sorted((row.base, row.top))
        xs = {round(x, 4) for x, y in block.pins[net] if low <= y <= high}
        return sorted(x for x in xs if len([p for p in at(net, x) if low <= p[1] <= high]) > 1)

    top_edge = upper.top + RAIL / 2
    bottom_edge = lower.top - RAIL / 2
    X = {net: columns(net, upper)[0] for net in ("clkb", "clk_buffer", "clk_late", "LE", "evd1", "clkb_late",
                                                  "wen_n", "WEN")}
    X.update({net: columns(net, lower)[0] for net in ("leb", "START")})
    X["pchb_lane"] = columns("PCHB", upper)[0]
    X["eval_n"] = columns("eval_n", upper)
    X["EVAL"] = columns("EVAL", upper)
    X["start_n"] = columns("start_n", lower)[0]
    X["le"] = X["LE"]

    # Risers between the rows, clear of each other and of the lanes they pass
    X["ce_q_riser"] = max(x for x, _ in lanes("ce_q", lower)) - 0.32
    X["we_q_riser"] = X["EVAL"][0] + 0.01
    block.X = X

    # INTERNAL COLUMNS, N and P drains of one net joined by Metal2
    for net in ("led1", "led2", "led3", "ce_xb", "we_xb", "a0_xb"):
        for x in sorted({round(x, 4) for x, _ in block.pins[net]}):
            if len(at(net, x)) > 1:
                column(net, x)

    # UPPER ROW
    y = line("CLK", upper, 1.83, lanes("CLK", upper), reach=(LEFT,))
    edge_port(METAL3, "CLK", 0, y, "left")
    column("clkb", X["clkb"])
    line("clkb", upper, 3.45, [p for p in lanes("clkb", upper) if p[1] > upper.band(0) + 0.1])
    column("clk_buffer", X["clk_buffer"])
    line("clk_buffer", upper, 3.86, [p for p in lanes("clk_buffer", upper) if p[1] > upper.band(0) + 0.1])
    column("clk_late", X["clk_late"])
    line("clk_late", upper, 1.83, [p for p in lanes("clk_late", upper) if p[1] < upper.band(1) - 0.1])
    column("PCHB", X["pchb_lane"])
    y = line("PCHB", upper, 4.27, [p for p in lanes("PCHB", upper) if abs(p[1] - upper.band(0)) > 0.1],
             reach=(RIGHT,))
    edge_port(METAL3, "PCHB", 0, y, "right")
    line("pch_stack", upper, 1.42, block.pins["pch_stack"])
    column("LE", X["le"])
    y = line("LE", upper, 0.19, at("LE", X["le"])[:1], reach=(RIGHT,))
    edge_port(METAL3, "LE", 0, y, "right")
    column("evd1", X["evd1"])
    line("evd1", upper, 4.68, [p for p in lanes("evd1", upper) if p[1] > upper.band(0) + 0.1])
    column("clkb_late", X["clkb_late"])
    line("clkb_late", upper, 1.42, [p for p in lanes("clkb_late", upper) if p[1] < upper.band(1) - 0.1])
    line("ce_q", upper, 1.01, lanes("ce_q", upper), reach=(X["ce_q_riser"],))
    for x in X["eval_n"]:
        if len(at("eval_n", x)) > 1:
            column("eval_n", x)
    line("eval_n", upper, 3.86, [p for p in lanes("eval_n", upper) if p[1] > upper.band(1) + 0.1])
    for x in X["EVAL"]:
        column("EVAL", x, reach=(top_edge,) if x == X["EVAL"][0] else ())
    line("EVAL", upper, 3.45, [p for p in lanes("EVAL", upper) if p[1] > upper.band(1) + 0.1])
    edge_port(METAL2, "EVAL", X["EVAL"][0], top_edge, "top")
    line("we_q", upper, 0.60, lanes("we_q", upper), reach=(X["we_q_riser"],))
    column("wen_n", X["wen_n"])
    line("wen_n", upper, 3.45, [p for p in lanes("wen_n", upper) if p[1] > upper.band(1) + 0.1])
    column("WEN", X["WEN"])
    y = line("WEN", upper, 3.86, [p for p in lanes("WEN", upper) if p[1] > upper.band(1) + 0.1], reach=(RIGHT,))
    edge_port(METAL3, "WEN", 0, y, "right")

    # LOWER ROW
    for name, data, track in (("ce", "CE", 4.68), ("we", "WE", 5.09), ("a0", "A0", 0.22)):
        x_column = min(x for x, _ in block.pins[f"{name}_x"] if len(at(f"{name}_x", x)) > 1)
        column(f"{name}_x", x_column)
        line(f"{name}_x", lower, 3.45, [p for p in block.pins[f"{name}_x"] if p[1] < lower.band(0) - 0.1 or
                                        abs(p[1] - lower.band(1)) < 0.01])
        column(f"{name}_q", min(x for x, _ in block.pins[f"{name}_q"]))
        column(data, block.pins[data][0][0])
        y = line(data, lower, track, at(data, block.pins[data][0][0])[:1], reach=(LEFT,))
        edge_port(METAL3, data, 0, y, "left")
    line("LE", lower, 1.86, lanes("LE", lower), reach=(X["le"],))
    riser(X["le"], upper, 0.19, lower, 1.86)
    column("leb", X["leb"])
    line("leb", lower, 3.86, [p for p in lanes("leb", lower) if p[1] < lower.band(0) + 0.1])
    line("ce_q", lower, 1.45, [p for p in lanes("ce_q", lower) if p[1] > lower.band(1) + 0.1],
         reach=(X["ce_q_riser"],))
    riser(X["ce_q_riser"], upper, 1.01, lower, 1.45)
    line("we_xb", lower, 1.04, [p for p in lanes("we_xb", lower) if p[1] > lower.band(1) + 0.1])
    line("we_q", lower, 0.63, [p for p in lanes("we_q", lower) if p[1] > lower.band(1) + 0.1],
         reach=(X["we_q_riser"],))
    riser(X["we_q_riser"], upper, 0.60, lower, 0.63)
    column("start_n", X["start_n"])
    line("start_n", lower, 3.45, [p for p in lanes("start_n", lower) if p[1] < lower.band(0) - 0.1])

    # START CLOCK, clkb from the upper row down to the START NAND
    x = lanes("clkb", lower)[0][0] - 0.5
    line("clkb", lower, 4.27, lanes("clkb", lower), reach=(x,))
    riser(x, upper, 3.45, lower, 4.27)

    column("START", X["START"], reach=(bottom_edge,))
    edge_port(METAL2, "START", X["START"], bottom_edge, "bottom")
    line("a0_q", lower, 1.45, [p for p in lanes("a0_q", lower) if p[1] > lower.band(1) + 0.1])
    line("a0_xb", lower, 4.27, [p for p in lanes("a0_xb", lower) if p[1] < lower.band(0) - 0.1 or
                                abs(p[1] - lower.band(1)) < 0.01])
    for net, track in (("SEL0", 1.04), ("SEL1", 0.63)):
        x = block.pins[net][0][0]
        column(net, x)
        y = line(net, lower, track, [p for p in at(net, x) if p[1] > lower.band(1)], reach=(RIGHT,))
        edge_port(METAL3, net, 0, y, "right")

    # SUPPLY STRAP, joining the two VDD rails at the left edge
    x = LEFT + 0.2
    block.stub(METAL2, x, lower.top, upper.top)
    for y in (lower.top, upper.top):
        draw.via(VIA1, x, y)


if __name__ == "__main__":
    draw_leaf("control", "Draw the control block.", lambda layout: draw_control(layout))
