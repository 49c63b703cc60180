# Column periphery: precharge, column mux and write driver

## Design

The three leaves sit under the array in this order and keep its column pitch (3.79 um), so the bitlines run straight on in Metal2. Positions below are in the array's own frame, x = 0 at the left edge of column 0.

**Precharge.** Each column has two 1.2u PMOS pull-ups and a 0.6u PMOS equaliser, all gated by PCHB, as before. The devices are unchanged by the drawing.

**Column mux.** Each bitline reaches its data line through a transmission gate (NMOS 1.5u, PMOS 1u). The data-line wire resistors and capacitors have left the block, since the wires between blocks now belong to the level above, and DL and DLB are the devices' own nodes. The two select complements drive eight 1u PMOS gates each. Their PMOS are 2u at L = 0.3 um, because they switch only while CLK is high and leak in standby (attempt 1 of the design notes' standby stretch). The longer device slows the rising complement at ss from 0.10 to 0.18 ns on the schematic (mux_split bench, runs b-mux-split-short-select and b-mux-split-long-select) and to 0.31 ns extracted, well inside the high half of the clock, so it was not widened.

**Write driver.** While WEN is high, a NAND and an inverter turn on a 3u NMOS on DLB (to write 1) or on DL (to write 0), as before. The data latch was redrawn as a clocked set-reset latch: an input inverter makes datab, and while LE is high a stack of two 0.8u NMOS (LE and D, or LE and datab) pulls one side of a cross-coupled pair low. The pair and the input inverter have 0.6u PMOS at L = 0.3 um. The transmission-gate latch it replaces has two gates whose NMOS and PMOS take opposite clocks, and those crossing clock pairs did not route in the 7.58 um tile without a third channel. The latch is transparent while LE is high and holds while LE is low, as before. The stacks overpower the long PMOS about twofold at sf, and D changes only while CLK is high, so the ratioed flip never meets WEN.

## Drawn layout

Each leaf is one klayout.db script under layout/, run by `make gds`, which writes build/gds/LEAF.gds. Each script also draws a picture of its leaf with `--png`, and `make layout_png` draws the column periphery under the array (doc/column_periphery.png, layout/column_periphery.py).

| Leaf | Drawn | Width x height (um) | signoff area (um2) |
|---|---|---|---|
| precharge | 8 columns, one row of PMOS; each column's equaliser on the column's centre | 30.40 x 3.09 | 93.94 |
| column_mux | 4 bits, NMOS row over PMOS row, select inverters left of column 0 | 33.79 x 6.60 | 223.01 |
| write_driver | 1 bit, stepped four times at 7.58 um | 7.58 x 10.24 | 77.62 |
| Total, write driver four times | | | 627.43 |

The precharge and mux reach 0.04 um past column 0 and column 7 with the well that encloses their outer diffusions. The mux's select inverters take x = -3.43 to 0. Every well lies at least 0.31 um inside a leaf's top and bottom edges, so two leaves abutted meet NW.b, and the precharge's well ends 0.40 um below its top edge, which leaves 0.64 um to the array's own well.

**Precharge.** The pull-up of each line sits under the line, its line contact on the line's x and its VDD contact toward the column's middle, so each column is symmetric and a mirrored column holds the same shapes. The equaliser sits on the column's centre between the two pull-ups and reaches the lines on short Metal2 straps, which cross the VDD wires on Metal1. The gates of a column meet in a poly bar under the row, contacted twice to the PCHB bus on Metal1. One N+ well tie runs under the VDD rail. The leaf has no NMOS and no VSS port, so it carries no substrate tie, and the rule script finds no N+ to measure.

**Column mux.** Each pass device sits under its own bitline with its output contact toward the column's middle, as in the precharge, so a bit's outputs lie at x0 + 0.93 and x0 + 6.65 (DL) and at x0 + 2.86 and x0 + 4.72 (DLB). Metal2 joins each NMOS output to the PMOS output below it. The DL and DLB joins are two Metal3 tracks of the same length (6.01 um) over the same span of the bit. DL runs over the NMOS row and DLB over the PMOS row, and each taps its Metal2 data line at x0 + 1.79 and x0 + 5.79. The DLB track's ends are its dummy stubs, and the DLB tap runs on up to the DL track as the DL tap does to the DLB track, so each line crosses the other's join once. The four select buses run on Metal1 from the left edge, SEL0 and SEL1 over the NMOS row and the complements under the PMOS row. A substrate tie and a well tie run the full width between the rows.

**Write driver.** The lower tier holds the two pull-down paths as mirror images about the bit's middle. Each pull-down is two 1.5u fingers around its data-line contact, just outside the line, and joins the line on a Metal2 jog. The upper tier holds the latch, symmetric about the middle but for the input inverter. The NAND inputs (storedb on the DL side, stored on the DLB side) run on up in poly through the middle well tie and become the cross-coupled pair's own gates, so the latch reaches the lower tier with no wire. Substrate ties run along both edges, and their two VSS rails meet on Metal2 at the right edge. A well tie runs under the shared VDD rail in the middle, broken where the two pair gates cross it.

### Ports

| Leaf | Port | Layer | Where |
|---|---|---|---|
| precharge | BL0-7, BLB0-7 | Metal2 | at the array's x, top edge to bottom edge |
| precharge | PCHB | Metal1 | bus under the row, from the left edge |
| precharge | VDD | Metal1 | rail along the top, full width |
| column_mux | BL0-7, BLB0-7 | Metal2 | top edge, at the array's x |
| column_mux | DL0-3, DLB0-3 | Metal2 | bottom edge, x0 + 1.79 and x0 + 5.79 |
| column_mux | SEL0, SEL1 | Metal1 | buses over the NMOS row, from the left edge |
| column_mux | VSS, VDD | Metal1 | rails between the rows, full width |
| write_driver | DL, DLB | Metal2 | 1.79 and 5.79, top edge to bottom edge |
| write_driver | D | Metal3 | landing at x = 0.5, y = 6.87, for a Via3 from the Metal4 D line |
| write_driver | LE, WEN | Metal3 | full width, y = 7.31 and 2.75 |
| write_driver | VDD | Metal1 | middle rail, y = 5.48, full width |
| write_driver | VSS | Metal1 | rails at y = 0.46 and 9.78, full width, joined inside |

## Checks

Each leaf has its own configuration of kind analog (signoff/LEAF.toml) with the kit's DRC deck, LVS by Magic and netgen, and one row on its extraction at tt, ss and ff. The runs below were made on 2026-12-25 with `signoff run signoff/LEAF.toml -j 2 --out build/runs/b-signoff-LEAF`, each ending SIGNOFF PASS. CPU is user plus system time of the whole command, DRC and LVS included.

| Leaf | DRC | LVS | Kit LVS deck (`make kit-lvs-LEAF`) | Rule script (`make rules`) | CPU (s) |
|---|---|---|---|---|---|
| precharge | no violation | 24 devices match | PASS, netlists match | LU.b: no N+ outside the well; wide metal pass | 15.8 |
| column_mux | no violation | 36 devices match, the select inverters as two fingers each | PASS, netlists match | LU.b 3.42 um; wide metal pass | 18.2 |
| write_driver | no violation | 24 devices match, the pull-downs as two fingers each | PASS, netlists match | LU.b 1.83 um; wide metal pass | 16.8 |

The three configurations add under one CPU-minute to CI.

## Figures

All figures in this section come from extracted layouts unless a row says otherwise.

### Leaf rows

| Row | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| precharge_restore_leaf, PCHB at VDD/2 to BL0 and DL0 within 10 mV of VDD (ns) | restore | 0.529 | 0.727 | 0.402 | at most 2.0 |
| mux_passed_split, least data-line split 0.3 ns after the wordline (mV) | mux_split | 427.6 | 233.1 | 663.8 | at least 90 |
| write_pulldown, WEN at VDD/2 to the written bitline at 10 % of VDD (ns) | write_pulldown | 0.148 | 0.223 | 0.116 | at most 0.5 |

The restore bench writes DL0 to ground through a 3u NMOS, which takes BL0 down through a typed mux device, and the data line is the later of the two to recover (BL0 0.647 ns at ss). The mux bench changes the select while the lines precharge, ends the precharge and reads four bits at once through stand-ins of the cell's access and pull-down devices, two on BL and two on BLB. At 0.3 ns after the wordline the data lines carry 65 % of the bitline split at tt and ss and 88 % at ff, and the four bits agree within 2.5 mV. The write bench latches a 1, drives it, latches a 0 and drives it, each through a typed mux onto a precharged bitline. The undriven line stays at or above VDD in both writes.

### Data-line capacitance

Extracted wiring capacitance of the mux's data lines (`signoff extract signoff/column_mux.toml column_mux`, then `python3 -m measure.net_capacitance column_mux DL0:DLB0 DL1:DLB1 DL2:DLB2 DL3:DLB3 --netlist build/extracted/column_mux.spice`), counting every capacitor on the net, to ground and to other nets:

| Bit | DL (fF) | DLB (fF) | DLB - DL (fF) |
|---|---|---|---|
| 0 | 3.356 | 3.366 | +0.010 |
| 1 | 3.350 | 3.364 | +0.014 |
| 2 | 3.350 | 3.364 | +0.014 |
| 3 | 3.350 | 3.369 | +0.019 |

Of each line's total, 0.70 fF couples DL to DLB, and 0.78 fF couples each data line to each of its two bitlines, mostly where the output wires run beside them. The pass devices' junctions are equal on the two lines by construction. In the write driver, DL carries 1.60 fF and DLB 1.64 fF of wiring over the tile's 10.24 um.

### Macro benches

Each pair of runs is `signoff sim signoff/sram32x4.toml BENCH --corner C -j 1` on 2026-12-25, first on the tree before these leaves were drawn (commit 6c20714, the sense and model runs in a copy of that commit, runs b-BENCH-C-before) and then on the tree with their layout keys (runs b-BENCH-C-after). Both trees have the extracted array. Note that the after tree has no data-line wire between the mux and the sense amplifier at all, because the wire left the mux and is not yet at the level above.

| Bench | Corner | Figure | Before | After |
|---|---|---|---|---|
| precharge | ss | restore_ns | 0.212 | 0.213 |
| write | sf | write_flip_ps, write_trip_mv (bitcell alone) | 80.1, 217.9 | 80.1, 217.9 |
| power | tt | average_uw | 170.94 | 181.97 |
| standby | ff | idd_ua | 4.451 | 4.374 |
| sense | tt | split_at_sae_mv | 150.8 | 144.5 |
| model | ss | step_split_min_mv (row trim_step_split, at least 45) | 47.79 | 40.79 |
| model | ss | split at code 2, 3, 4 (mV) | 90.2, 188.3, 261.4 | 74.9, 159.8, 227.8 |

The power rises by 11.0 uW at tt. With only one leaf extracted at a time and the new schematics elsewhere (runs b-power-only-precharge, b-power-only-mux, b-power-only-wd, against 173.55 uW for the new schematics alone in b-power-new-schematics), the mux takes 6.4 uW of it, mostly the 12 fF of wiring on each of its four select buses, which switch whenever A0 does. These runs had the mux's data-line joins still over its rails. The precharge adds none and the write driver 2.4 uW.

The least step split at ss falls by 7.0 mV and misses trim_step_split. Each bitline gains 0.9 fF in the precharge and 1.6 fF in the mux, each data line 3.4 fF in the mux and 1.6 fF in the write driver, and the pair couples by 0.7 fF. With the sense bench at tt, the mux alone extracted costs 21 mV of split and the write driver alone 10 mV (runs b-sense-only_column_mux and b-sense-only_write_driver, against b-sense-none, with the joins over the rails). Moving the joins over the rows gave back 2.1 mV (run b-sense-apart). That is more than the 2 to 3 fF that the plan allowed for the whole column periphery. These runs were made on the unit before its re-centre; with the re-centred unit and all five column leaves extracted the least step at ss is 57.4 mV (design notes, trim_read at ss after each leaf), and the top level no longer types any of the data line.

### Standby

The standby bench at ff (4.451 uA before, 4.374 uA after) moves by 78 nA. We also ran the write driver and mux alone on their schematics at ff, clock stopped high, D and SEL0 at 0, in a study deck outside the project (runs b-leak-old, b-leak-oldlong, b-leak-new):

| Design | Write driver, one bit (nA) | Column mux (nA) |
|---|---|---|
| Committed design | 124.0 | 34.7 |
| Transmission-gate latch with its PMOS at L = 0.3 um | 111.5 | 34.7 |
| As drawn: set-reset latch, long PMOS, long select PMOS | 118.6 | 11.8 |

Most of the write driver's current is the off 3u pull-downs on the precharged data lines. The set-reset latch leaks 7 nA a bit more than attempt 1's transmission-gate latch would, through the stack whose data device is off while LE holds the other one on.

## Design failures

### Partition script lost its data-line wire

- Symptom: `python3 -m model.partition` stopped with "Cdl0_near not found in cells/column_mux.sp", and tests/test_partition.py::test_periphery_gate_term_is_the_whole_gate failed.
- Cause: the script reads the data-line wire's capacitors by name from the mux, and they left the mux.
- Fix: the script's periphery term now takes the data line's wiring from the extractions of the mux, write driver and sense amplifier (3.36, 1.60 and 0.35 fF), because the abutted leaves carry the whole line and the top level types none of it.

### Transmission-gate latch would not route

- Symptom: the latch's pass and hold gates each need LE on one device and its complement on the other, in adjacent columns, and every arrangement we worked through needed a crossing of D and the keep node or a fourth channel level.
- Cause: a 7.58 um tile holds the latch in one row pair only with a single crossing, and the split clock gates add a second.
- Fix: the set-reset latch above, whose clocked devices are NMOS only. Its standby cost is in the table above.

### Diffusion steps too close to a gate

- Symptom: Act.c at (2.49, 1.565) and (3.10, 9.05) in the first write driver DRC (build/signoff/write_driver).
- Cause: the width steps between the inverter and the NAND and between the pair and the stacks sat 0.08 um from the next gate, short of the 0.23 um source extension.
- Fix: each step moved to the other side of its contact, at least 0.23 um from the wider device's gate and 0.07 um from the narrower device's poly.

### Long gates ended short

- Symptom: Gat.c at the ends of the 0.3 um gates of the pair and the input inverter.
- Cause: the long part ended 0.10 to 0.15 um past the diffusion and the 0.13 um continuation did not count as end cap.
- Fix: the long part runs 0.18 um past the diffusion at both ends.

### Via pads without an end cap

- Symptom: V1.c1, M1.d and M3.c1 at the WEN, LE and D landings and at the stored and storedb straps.
- Cause: the vias sat in square 0.26 um pads, which gives 0.035 um on every side, and V1.c1 wants 0.05 um on two opposite sides.
- Fix: the landings grew along one direction and their vias moved to the middle of the longer pad, with Via2 left on its Metal3 line.

### Mux well tie at the well's edge

- Symptom: NW.e at the right end of the mux.
- Cause: the well tie ran to the last column's edge, 0.04 um inside the well.
- Fix: both tie strips end 0.2 um inside the bits.

### Bench thresholds taken from a waveform

- Symptom: held_pct in the write bench printed a whole vector.
- Cause: the deck's `let` lines used vdd, which names the supply node's waveform in the control section, not the supply parameter.
- Fix: the mux and write benches read `.csparam supply = {vdd}`, as the array bench does. The timing figures did not change.

## Open points

- The write driver is 10.24 um high. The column periphery as drawn takes 1,496 um2 in outline against the plan's 850 um2 (design notes, Column periphery drawn).
- The mux's select buses cost about 6 uW at tt. Narrower buses or a select bus on Metal3 over the rows would cut that.
- The set-reset data latch leaks about 7 nA a bit more than attempt 1's transmission-gate latch would have.
