# Row decoder and control

## Design

The control block buffers CLK into a complement (clkb) and a true copy (clk_buffer). Two short delay chains give late copies of each. The precharge select is a NAND2 of clk_buffer and its late copy, so PCHB falls only once the late copy arrives after CLK rises, and rises two stages after CLK falls. LE is PCHB's driver node inverted. EVAL is a NAND3 of clkb, the late clkb and latched CE, followed by one skewed inverter. It therefore falls three stages after CLK rises and rises only after the EVAL chain. CE, WE and A0 are held in transmission-gate latches with clocked feedback, transparent while LE is high. WEN and START are NAND2 gates of EVAL (taken at the far end of its wire) with latched WE and its complement. SEL0 and SEL1 are static buffers of the latched A0, so they move only after LE rises, once the wordlines are down.

The row decoder latches A[4:1] in the same latch, predecodes A[2:1] and A[4:3] into four lines each (NAND2 and a 2u/1u driver into the drawn line up the decoder), and has one dynamic NAND per row. Each row has a PMOS precharge on EVAL, an NMOS stack of its low line, its high line and an EVAL footer, a keeper PMOS gated by the wordline, and the output inverter. The row netlist is typed out by a short script that is committed beside it.

The wires between blocks are typed in the top level (design notes, Wires between blocks). The row decoder is drawn (Drawn row decoder, below), so its predecode lines and its own runs of EVAL and LE are its extraction. The wordline wire belongs to the array and is placed in the testbench.

## Sizes

| Device | W/L (um) | Reason |
|---|---|---|
| Wordline driver | P 2/0.13, N 1/0.13 | unchanged from the block interfaces, so the replica in the SAE delay still matches |
| Row precharge | P 1/0.13 | restores the node in about 60 ps at tt |
| Row stack and footer | N 1/0.13 each | 3-stack pulls the node down in about 75 ps against the keeper |
| Keeper | P 0.15/0.5 | microamps of hold current, a small fraction of the stack current |
| EVAL driver | P 8, N 6 | about 45 fF of footers, precharge gates and wire; the strong NMOS ends every wordline early |
| EVAL NAND3 | P 3, N 3 | drives the 14u driver gate |
| PCHB NAND2 | P 4, N 4 | drives the 24 precharge gates and wire directly |
| LE driver | P 4, N 3 | eleven latches plus wire; skewed so the latches close early |
| LE chain | 0.3/0.15 at L 0.3, two at L 0.2, then 1/0.5 | holds LE back about 0.13 ns past the last wordline at tt |
| EVAL chain | 0.3/0.15 at L 0.2, then 1/0.5 | EVAL rises about 0.3 ns after CLK falls at tt |

## Timing at tt

Edges are taken at 50% of VDD, from CLK at 50%, in one cycle of the decoder testbench.

| Edge | After CLK rise (ns) | After CLK fall (ns) |
|---|---|---|
| EVAL | 0.16 falls | 0.30 rises |
| START | 0.25 falls | 0.40 rises (read) |
| Wordline | 0.27 falls | 0.43 rises |
| PCHB | 0.36 falls | 0.16 rises |
| LE | 0.43 rises | 0.21 falls |

## Testbench

The decoder testbench drives control and row decoder together through 200 ohm with 100 ps edges at 100 MHz. Address and control pins change on the rising clock. The sequence reads rows 0 to 15 in ascending order with A0 toggling, runs one cycle with CE low, writes row 6 and reads row 9, then parks CLK low for 20 us. Each wordline is loaded by 20 um of Metal2 in two sections, each ending in one NMOS gate of 2.4 um width (8 access gates of 0.3 um). PCHB, SEL, WEN, START and LE carry gate loads of their next stages.

A post-processing step (the decoder measurement module) reads the saved waveforms and prints the figures below. wrong_rows counts the access windows (CLK low) whose set of wordlines above 50% of VDD is not exactly the addressed row, or not empty in a CE-low cycle. control_errors counts windows where WEN rises on anything but a write, START on anything but a read, or a select line leaves the level of the latched A0. wl_overlap_pct is the highest second-highest wordline over the run, and the hold figures are taken over the parked-clock window.

## Results

All runs were made on 2026-12-25 with `signoff sim signoff/sram32x4.toml decoder --corner CORNER`, schematic netlists, on the final netlists of this revision.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| eval_delay_ns | 0.305 | 0.458 | 0.236 | |
| wl_rise_ns | 0.437 | 0.678 | 0.332 | |
| wl_fall_ns | 0.303 | 0.446 | 0.238 | |
| le_gap_ns | 0.131 | 0.196 | 0.106 | above 0 |
| wl_overlap_pct | 0.147 | 0.157 | 0.147 | below 10 |
| wrong_rows | 0 | 0 | 0 | 0 |
| control_errors | 0 | 0 | 0 | 0 |
| hold_wl_max_pct | 0.083 | 0.101 | 0.075 | below 10 |
| hold_wl_selected_min_pct | 100 | 100 | 99.999 | |

At ss (1.08 V, -40 C) the wordline rises 0.678 ns after CLK falls, inside the 0.80 ns that the timing budget allows for clock buffer, EVAL, decoder and wordline together. EVAL alone takes 0.458 ns against its 0.25 ns line, so the decoder and wordline line makes up for it.

The fs corner (1.08 V, 125 C) was run once as well, with the same command: eval_delay_ns 0.387, wl_rise_ns 0.554, wl_fall_ns 0.380, le_gap_ns 0.172, wl_overlap_pct 0.148, wrong_rows 0, control_errors 0, hold_wl_max_pct 0.075.

After the table was taken, START was moved to a NOR of the EVAL NAND3 output and latched WE (see the design notes). The decoder bench at tt then gave eval_delay_ns 0.317, wl_rise_ns 0.454, wl_fall_ns 0.320 and le_gap_ns 0.121 (`signoff sim signoff/sram32x4.toml decoder --corner tt`, 2026-12-25). In the sign-off run in CI of commit 241a921, le_gap_ns ranged from 0.099 at ff to 0.182, and wrong_rows was 0 at every corner.

## Drawn row decoder

The decoder is drawn by layout/row_decoder.py (`make gds` writes build/gds/row_decoder.gds) in the array's frame, x = 0 at column 0's left edge, so its right edge meets the array's wordline stubs at x = -0.7. It has no wire element left in its netlist, and every macro bench now simulates its extraction.

### Netlist changes

- The predecode lines' 100 ohm and 6.8 fF estimates are gone, since the lines are drawn.
- Attempt 1 of the standby stretch (design notes) is taken in: the PMOS of the four address latches, of the LE complement and of the eight predecode NAND2s and drivers are at L = 0.3 um with their widths kept. These nodes switch only while CLK is high or stay static. The wordline drivers, row precharge, keepers and stacks are timed in the low phase and keep L = 0.13 um (0.5 um for the keeper).
- The schematic keeps one device per function. The row precharge is drawn as two 0.5 um fingers, the wordline driver as two fingers (1 um PMOS, 0.5 um NMOS) and each predecode driver PMOS as two 1 um fingers, and LVS merges them.
- Junction areas and perimeters come from the drawn diffusion (the table in scripts/gen_row_decoder.py). A region shared by two devices is split between them, and a row's edge regions are shared with the neighbouring row. The stack's inner nodes are uncontacted 0.18 um strips, 0.09 um2 a side against 0.34 um2 on the schematic before.

### Layout

**Row tiles.** One tile holds two rows at the array's pitch (2.62 um), row B the mirror image of row A about the tile's middle, and is stepped eight times with the spacer after row 7. From the right edge the tile holds the wordline drivers' NMOS, then in one well the drivers' PMOS, the keeper and the row precharge, then the two stacks, then the predecode region. The drivers and the precharge have horizontal gates and their VDD and VSS contacts on the row edges, shared with the neighbouring row, so each runs as one diffusion column through all rows. The wordline leaves the driver on Metal1 at the row's middle and turns up to Metal3 at x = -1.0, which reaches the right edge at exactly the array's wordline y. A 1 um stack with its two contacts is 1.43 um tall, more than a row, so the stacks of row A and row B stand in two columns (x = -7.36 to -6.36 and -8.86 to -7.86). Each stack overhangs its row by 0.06 um at both ends, and the other row's gate lines cross its column between the stacks. The stack's EVAL gate runs right into a vertical poly bar that also gates every precharge and is strapped once a tile to the EVAL line on Metal3. The low and high gates run left in poly through the other column, fan out to pads 0.63 um apart, and go on as Metal1 lines under the eight predecode lines. One Via1 a line picks the row's own predecode line, so all tiles are equal and only their Via1s differ.

**Spacer.** The 1.02 um spacer beside the array's tie row carries the decoder's well tie (under its PMOS rows) and two substrate ties, and continues the EVAL bar and the vertical lines. The right substrate tie runs to x = -0.73 with its pSD to the right edge, so it merges with the array's tie-row diffusion (from x = -0.94) and pSD (from x = -1.49) when the two abut.

**Foot.** Below y = 0 three cell rows share their rails: the low predecoders (flipped), the high predecoders with the LE complement, and the four address latches (flipped). Each predecoder's output Metal2 runs straight up as its predecode line, so the high cells sit 0.53 um right of the low cells and their lines pass between the low cells' pins. The latch outputs reach the predecoders' Metal3 tracks on Metal4 risers, and LE, EVAL and the supplies climb the foot on Metal4. Below y = -3.09 the foot keeps left of x = -3.67, clear of the column mux's select inverters (x >= -3.43), and its top rail runs on to x = -1.7 to join the drivers' VSS line.

| Part | x (um) | y (um) |
|---|---|---|
| Whole leaf | -22.75 to -0.70 | -13.13 to 22.44 |
| Rows and spacer | -20.97 to -0.70 | -0.46 to 22.44 |
| Foot | -22.75 to -3.67 (to -1.70 above y = -3.09) | -13.13 to -0.75 |

The leaf is 22.05 by 35.57 um, 784.32 um2 in signoff's LVS area figure, for the schematic's 202 devices (258 drawn, with the fingers). Left of the rows (x < -20.97) the column is empty, about 41 um2, and the predecode region between x = -20.97 and -9.95 holds only the eight lines and the rows' Metal1 and Via1.

### Ports

| Port | Layer | Position (array frame, um) |
|---|---|---|
| WL0 to WL15 | Metal3, 0.20 wide | right edge, x = -0.9 to -0.7, y = row_base(r) + 0.655 |
| A1, A2, A3, A4 | Metal2, 0.20 wide | bottom edge y = -13.13, x = -12.98, -8.36, -22.22, -17.60 |
| LE | Metal4, 0.20 wide | bottom edge y = -13.13, x = -7.00 |
| EVAL | Metal4, 0.20 wide | bottom edge y = -13.13, x = -5.95 |
| VDD | Metal3 rail | x = -5.15, y = -0.55 to 22.18 (labelled at y = 1.1) |
| VSS | Metal3 rails | x = -1.85 and -7.61, y = -0.9 to 22.18 (labelled on x = -1.85) |

### Checks

| Check | Result | Run |
|---|---|---|
| `signoff run signoff/row_decoder.toml -j 1` | SIGNOFF PASS: DRC clean, LVS match (netgen: circuits match uniquely), row met at tt, ss and ff | 2026-12-26, 51.2 CPU-s |
| `make kit-lvs-row_decoder` (the kit's KLayout LVS deck) | PASS, netlists match | 2026-12-26, 5.4 CPU-s |
| `python3 layout/kit_rules.py build/gds/row_decoder.gds` | LU.b 10.99 um at most from N+ to a substrate tie (20 allowed), pass; M2.e pass (no neighbour within 2.4 um of the 0.40 um EVAL strap pads over 1 um); no Metal1, Metal3 or Metal4 line wider than the rules' widths | 2026-12-26 |

### Figures

All runs are `signoff sim CONFIG BENCH --corner C -j 1 --out build/runs/NAME` on 2026-12-26, one ngspice thread each, with at most two at once. CPU is user seconds from `/usr/bin/time`.

The leaf's row, EVAL at VDD/2 to the far end of wordline 15 at VDD/2 on the extracted decoder alone (benches/eval_wordline.sp). The address is latched as row 15 before EVAL rises. Each wordline carries the array's extracted wire (8.6 fF, 13.6 ohm) in eight sections, each ending in a column's two access gates. The limit is the plan's timing budget line for the decoder, wordline and start of the split (0.30 ns at ss).

| Corner | eval_to_wl_ns | Rows one bit away (% of VDD) | Run | CPU (s) |
|---|---|---|---|---|
| tt | 0.127 | 0.14 | rd-eval-tt | 12.8 |
| ss | 0.204 | 0.12 | rd-eval-ss | 13.1 |
| ff | 0.091 | 0.19 | rd-eval-ff | 13.7 |

The decoder bench of the macro's configuration (control on its schematic, the decoder extracted, wordlines loaded as in Testbench above):

| Figure | tt | ss | ff | tt, decoder on its schematic |
|---|---|---|---|---|
| eval_delay_ns | 0.308 | 0.470 | 0.237 | 0.309 |
| wl_rise_ns | 0.432 | 0.679 | 0.327 | 0.443 |
| wl_fall_ns | 0.310 | 0.468 | 0.241 | 0.313 |
| le_gap_ns (latch_gap, at least 0.05) | 0.141 | 0.205 | 0.116 | 0.130 |
| wl_overlap_pct | 0.14 | 0.15 | 0.19 | 0.15 |
| wrong_rows (decoder_rows, 0) | 0 | 0 | 0 | 0 |
| control_errors | 0 | 0 | 0 | 0 |
| hold_wl_max_pct | 0.136 | 0.120 | 0.173 | 0.103 |
| Run | rd-decoder-tt | rd-decoder-ss | rd-decoder-ff | rd-decoder-schematic-tt |
| CPU (s) | 134.7 | 149.0 | 140.2 | 132.5 |

The schematic column is the same tree with the decoder's layout key taken out of the macro's configuration for one run. The extracted decoder raises the wordline 11 ps earlier at tt. Its devices carry the kit's post-layout switch (pre_layout=0), which takes out the gate overlap and length the pre-layout model adds to cover wiring, and that gain outweighs the 1.3 to 1.5 fF of drawn wiring on each dynamic node. The extraction costs the decoder bench no CPU to speak of (134.7 against 132.5 s).

The model bench at ss with the decoder extracted beside the array and the five column leaves (`signoff sim signoff/sram32x4.toml model --corner ss`, run rd-model-ss, 331.2 CPU-s):

| Split at code 0 to 7 (mV) | Least step (mV) | Code-0 lead (ps) | first_code | guard_split (mV) |
|---|---|---|---|---|
| -0.47, 36.7, 140.9, 226.4, 281.2, 356.8, 538.6, 748.1 | 54.8 | 76.7 | 1 | 189.7 |

Against the five column leaves alone (design notes, trim_read at ss after each leaf, run leaf5-model-ss: least step 57.4 mV, lead 96.5 ps) the wordline comes about 20 ps earlier, so code 0 leads the split's onset by 76.7 ps and the least step falls by 2.6 mV, still 9.8 mV above trim_step_split. Every row the benches feed holds: decoder_rows 0, latch_gap 0.116 ns at the least, trim_code0_split -0.47 mV, trim_step_split 54.8 mV, first_code 1 and guard_split 189.7 mV.

The same bench was run at tt and ff, and at ff once more with the decoder's layout key taken out:

| Run | Corner | Split at code 0 to 7 (mV) | Errors at code 0 | Least step (mV) | Code-0 lead (ps) | first_code | guard_split (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| rd-model-tt | tt | -0.47, 44.8, 154.1, 252.7, 338.7, 455.0, 627.9, 758.7 | 3 | 86.0 | 37.8 | 1 | 207.8 | 306.3 |
| rd-model-ff | ff | -0.38, 35.6, 137.8, 241.1, 336.0, 446.9, 564.2, 684.1 | 0 | 94.9 | 28.5 | 1 | 205.5 | 293.0 |
| rd-model-schematic-ff | ff, decoder on its schematic | -0.38, 29.5, 115.5, 225.1, 320.0, 428.6, 545.7, 668.4 | 1 | 86.0 | 36.1 | 1 | 195.5 | 283.5 |

At ff the extracted decoder takes 7.6 ps off the code-0 lead, and the transistor macro then reads code 0 with no error bit, against one on the schematic decoder. The split at SAE is still -0.38 mV, so the model's search still fails code 0 and first_code stays 1, but the split that grows while the amplifier resolves now sets every bit at ff. No row reads the transistor errors at code 0. The replica wordline in sae_delay is still a schematic under the kit's pre-layout model, so its extraction will most likely give some of the lead back.

The standby bench at ff with the decoder extracted gives 4.188 uA, of which the array draws 1.164 uA (run rd-standby-ff, 44.2 CPU-s), against 4.376 uA with only the column leaves drawn.

The rd-decoder and rd-model runs were made before the foot's VSS riser moved 0.13 um left. That move changes the extraction only in A3's capacitance to the rails (by 1 aF) and in VDD to VSS, and the leaf's own configuration was run again on the final layout.

### Extracted against estimated capacitance

Wiring capacitance inside the decoder, from its extraction (`signoff extract signoff/row_decoder.toml row_decoder`), against what the schematic or the top level typed for the same run:

| Net | Estimate | Extracted wiring |
|---|---|---|
| Predecode lines low0 to low3 | 6.8 fF each (40 um of Metal2 inside the decoder) | 13.2 to 14.0 fF |
| Predecode lines high0 to high3 | 6.8 fF each | 12.9 fF |
| EVAL, inside the decoder | none; the top level typed 3.72 fF (22 um of Metal2 up the decoder) | 13.5 fF |
| LE, inside the decoder | none; the top level types 2.03 fF (12 um of Metal2) to the foot | 13.2 fF |
| leb (LE complement) | none | 14.4 fF |
| Latch outputs a1_q, a1_xb, a2 and a3 pairs, a4_q, a4_xb | none | 3.8 to 7.3 fF |
| Wordline, inside the decoder | none | 1.15 fF each |
| Dynamic node | none | 1.3 to 1.5 fF |

A predecode line is about twice its estimate. It runs 24 um (low) or 30 um (high) of Metal2 from its driver to the top row, and each of its four rows adds an 11 um Metal1 personalization line and its poly gate run. The low lines carry a little more than the high lines although they are 6 um shorter, and the cause was not isolated. The predecode lines settle while CLK is high, and the decoder bench shows no wrong row at tt, ss or ff.

### EVAL, LE and the wordlines inside the decoder

EVAL enters at the foot's bottom edge (Metal4, x = -5.95, y = -13.13), climbs 12.7 um of Metal4 through the foot to y = -0.45, and runs 22.4 um of Metal3 up the tiles to the top row, strapped to the poly bar once a tile. The whole of the 22 um that the top level types as wire_eval ("up the decoder") now lies inside the extraction, with the foot's 12.7 um besides. What stays outside is only the run from control's EVAL driver to the port.

LE enters at the foot's bottom edge (Metal4, x = -7.00, y = -13.13), climbs 5.6 um of Metal4 to the LE complement, and feeds the latches on two Metal3 tracks of 14.9 um each. None of wire_le lies inside the extraction. Its decoder branch (12 um of Metal2 up the corner's edge to the decoder foot) now ends at a port on the foot's bottom edge, which faces control directly, so the top level's run is only control's driver to that port.

Each wordline leaves the decoder on a Metal3 stub from x = -1.45 to the right edge at x = -0.7, 0.20 um wide at the array's wordline y, where it meets the array's stub with no jog.

## Drawn control

Control is drawn by layout/control.py (`make gds` writes build/gds/control.gds) as two rows of devices that share the VSS rail in the middle, 23.90 by 12.30 um, 293.97 um2 in signoff's LVS area figure. The upper row holds the clock buffer, the LE delay chain, the PCHB NAND and LE driver, the EVAL delay chain, NAND3 and driver, and the WEN NAND and driver; the lower row holds the CE and WE latches, the LE complement, the START NAND3 and driver, the A0 latch and the two column select drivers. NMOS face the shared rail, so the N sides of the two rows are joined by Metal2 straight across it. Local wires are Metal2 up and down and Metal3 along the rows. A gate position may carry two nets, the NMOS poly rising to its pad in one band and the PMOS poly falling to its pad in the other, so a latch's transmission gate and its clocked feedback share one position.

It sits under the decoder's foot with its right edge in line with the decoder's (layout/floorplan.py), and has sae_delay's width and left edge, so START leaves its bottom edge straight over sae_delay's START port.

### Netlist changes

- Attempt 1 of the standby stretch (design notes) is taken in: the PMOS of the three input latches (pass gate, forward and feedback inverters, output inverter), of the LE complement and of the two column select drivers are at L = 0.3 um with their widths kept, and the PCHB NAND's untimed pull-up is 0.5 um at L = 0.3 um. These nodes switch only while CLK is high or stay static.
- The NMOS stacks of the EVAL and START NAND3s are drawn as two stacks of 1.5 um side by side on the output column, so the schematic has them as two stacks too.
- The START driver's PMOS is 1.1 um, against 2.5 um before control was drawn: with the drawn control and sae_delay, the wider device led the split's onset at code 0 by 145 ps at ss (runs b1-model-C, made while control was drawn, with the decoder still on its schematic), and the narrower device brings code 0 back towards the onset, 27 to 78 ps ahead at the five corners with all nine leaves (design notes, Row side drawn).
- Junction areas and perimeters come from the drawn diffusion.

### Ports

| Port | Layer | Edge | Leaf (um) | Array frame (um) |
|---|---|---|---|---|
| CLK, CE, WE, A0 | Metal3 | left | y 7.59, 1.08, 0.67, 5.54 | x -24.60 |
| PCHB, WEN, LE, SEL1, SEL0 | Metal3 | right | y 10.03, 9.62, 5.95, 5.13, 4.72 | x -0.70, y -15.01, -15.42, -19.09, -19.91, -20.32 |
| EVAL | Metal2 | top | x 17.02 | x -6.89, y -13.13, 0.94 um left of the decoder's EVAL |
| START | Metal2 | bottom | x 11.55 | x -12.36, y -25.43, over sae_delay's START |

The address pins A1 to A4 of the decoder's foot face control's top edge, so in the assembly they reach the foot over control on Metal4, which control leaves free.

### Checks

| Check | Result | Run |
|---|---|---|
| `signoff run signoff/control.toml -j 1 -v` | SIGNOFF PASS: DRC clean, LVS match, latch_hold met at tt, ss and ff | row-leaf-control, 2026-12-26 |
| `make kit-lvs-control` (the kit's KLayout LVS deck) | PASS, netlists match | 2026-12-26 |
| `python3 layout/kit_rules.py build/gds/control.gds` | LU.b 1.83 um at most from N+ to a substrate tie (20 allowed), pass; M1.e least space 2.045 um beside the wide Metal1 over a run above 1 um, pass; no Metal2 to Metal5 line wider than the rules' widths | 2026-12-26 |

### Figures

The leaf's row is latch_hold: LE falling at the decoder (50 %) to EVAL rising there (10 %), the least over four cycles (read, write, read, read), on the extracted control with the wires of the top level, the decoder's gates on EVAL and LE, and the drawn precharge, column mux, write drivers and sae_delay as its loads (benches/control.sp). The latches must close and settle before the rows evaluate; 0.05 ns is the margin the decoder's latch_gap row keeps at the other clock edge.

| Corner | CLK falling to LE falling (ns) | CLK falling to EVAL rising (ns) | CLK falling to START rising (ns) | latch_hold (ns) |
|---|---|---|---|---|
| tt | 0.225 | 0.356 | 0.159 | 0.095 |
| ss | 0.345 | 0.558 | 0.238 | 0.166 |
| ff | 0.164 | 0.266 | 0.118 | 0.070 |

From run row-leaf-control (`signoff run signoff/control.toml -j 1 -v`, SIGNOFF PASS, 86 devices and 13 ports matched, the spec group 165 s of wall time on one core). The least gap is 0.070 ns at ff, 0.020 ns above the row.

The bench loads EVAL with the decoder's 32 gates but not with the 13.5 fF of wiring that EVAL has inside the drawn decoder, so EVAL rises a little earlier here than in the macro, which shortens the hold gap: the row errs on the safe side.

Wiring inside the extracted control (`python3 -m measure.net_capacitance` on the netlist of run ctl-cfg): LE 15.97 fF, leb 10.96 fF, clkb 8.80 fF, PCHB 6.38 fF, clk_buffer 6.20 fF, eval_n 4.13 fF, start_n 3.57 fF, EVAL 3.30 fF, SEL0 1.74 fF, WEN 1.66 fF, START 1.26 fF and SEL1 1.23 fF. LE runs along both rows to the three latches and the complement, so it carries the most.

### Design failures

- **Code 0 far ahead of the onset with the drawn control.** With control drawn and its START driver at 2.5 um, code 0 led the split's onset by 145 ps at ss and the least step at ss was 46.3 mV (runs b1-model-C, decoder on its schematic). START rose earlier on the drawn control than on its schematic; the most likely cause is the one found in the decoder, the extracted devices' post-layout model switch (pre_layout=0), which was not isolated here. The START driver's PMOS was narrowed to 1.2 um (run b2: 25.4 ps at tt, 53.7 ps at ss) and then to 1.1 um, which was committed; the final leads are in the design notes.

## Design failures

- **Slow delay chains and clock paths.** The first typical run (decoder, tt) gave eval_delay_ns 0.89 and wl_fall_ns 0.41, with LE rising 0.77 ns after CLK. Four stages of 0.3/0.15 um inverters at L = 0.5 um took about 150 ps each, and EVAL fell five stages after CLK. We cut both chains to two stages, fed the EVAL NAND3 straight into the driver and let the PCHB NAND2 drive PCHB itself.
- **Internal clock node shorted to the CLK pin.** While probing the second typical run, ngspice found no vector xcontrol.clk. ngspice folds case, so the node clk inside control was the port CLK, and the clock buffer's second inverter drove the pin against the 200 ohm source. The node was renamed clk_buffer.
- **Latches opening too close to the wordline fall.** After the speed-up (decoder, tt) le_gap_ns was 0.040, because the LE chain had become as fast as the wordline fall path. A four-stage chain at L = 0.3 um gave 0.199 ns but opened LE 0.50 ns after CLK, later than needed. The final chain (one stage at L = 0.3 um, two at 0.2 um) gives 0.131 ns at tt, 0.106 ns at ff and 0.196 ns at ss.
- **Keeper needed at fs, not at ff.** With the 16 keepers deleted from a copy of the run's netlist (outside the committed bench, same deck), the ff run (1.32 V, 125 C) still held every unselected wordline below 0.08% of VDD during the 20 us park, because the off precharge PMOS leaks about as much as the stacked NMOS pair. That copy was taken before the LE driver was enlarged, which does not touch the rows. At fs (1.08 V, 125 C), on the final netlist, the copy without keepers let the unselected wordlines reach 99.997% of VDD (wrong_rows 1, hold_wl_max_pct 99.997), which is the failure of review finding R6. With the keepers fitted, fs holds at 0.075%. The ff run alone therefore does not show the keeper's need, and the fs case should be kept in the crossings run.
- **Stack taller than a row.** The first plan put each row's stack in its own row with horizontal gates. With a contact at each end a 1 um stack is 1.43 um tall against the row's 1.31 um, and with vertical gates the low gate's poly end crosses into the mirrored neighbour's, whose low line differs. The two rows of a tile got separate stack columns, so a stack can overhang its row where the other column's row has only gate lines. Found while planning, before any run.
- **First DRC of the drawn decoder.** `signoff run signoff/row_decoder.toml --only drc` on the first layout (2026-12-26) found nine rules broken. The latch's 1 um output PMOS had only 0.15 um of diffusion beside its gate before the step to the 0.3 um feedback PMOS (Act.c 0.23 um), so the right half of the latch moved 0.08 um right and the latch pitch went from 4.55 to 4.62 um. The spacer's substrate-tie pSD lay 0.22 um from the PMOS rows' pSD (pSD.b 0.31 um), and the ties were shortened. The VDD rails ended flush with their end contacts (M1.c1), the Metal3 lines ended on their last Via2 at the top row (M3.c1), a latch's leb stub was under the Metal2 area rule (M2.d), a latch's gate pad came 0.17 um from the xb pad (M1.b) and the foot's VSS riser and VDD riser stood too close to a latch's stub and output riser (M2.b, M4.b). Contacts spread along the ties at a computed pitch were off the 5 nm grid. Each was mended in the script, and the second run found only the rail and tie end caps and the risers' Via3 end caps (M1.c1, M4.c1), mended in the third.
- **Leaf bench figure printed as a vector.** The first leaf run (rd-eval-tt) printed other_wl_pct as a long vector, because the deck divided by {vdd} inside its control block. The deck now takes the supply as a csparam, as the write driver's bench does.
- **Extracted decoder faster than its schematic.** The decoder bench at tt raised the wordline 11 ps earlier with the decoder extracted than on its schematic (runs rd-decoder-tt and rd-decoder-schematic-tt), and trim_read at ss moved the code-0 lead from 96.5 to 76.7 ps (rd-model-ss). The extracted devices carry pre_layout=0, under which the kit's model drops the overlap and gate length it adds for wiring before layout, more than the drawn wiring adds back. No change was made, because every row still holds with margin.

## Open points

- On the retention deck at ff the decoder's LE complement (leb) swung to -0.30 V and 1.52 V in the 25 ns around the first read after the park (a copy of the deck with every node saved, design notes, Retention deck stopped at ff on the first read after the park). leb runs beside LE on the latches' Metal3 tracks and its driver's PMOS is at L = 0.3 um, so coupling from LE is the likely cause; it was not isolated, and no row reads it. The latches' pass devices see the excursion on their gates.
- LE falls 0.21 ns after CLK falls at tt, about 90 ps before EVAL rises. Inputs change only on the rising edge, so no hold case is exposed, but a faster LE fall path would widen that margin.
- START falls 0.25 ns after CLK rises and LE rises at 0.43 ns, so the SAE reset in the SAE delay has about 0.18 ns at tt to finish before the latches open.
- ss at 125 C, sf and mismatch have not been run on this bench.
- The wordline load is lumped into two gates per row. The array's distributed wire should be checked once the decoder runs against the real array.
- The predecode lines carry about twice their old estimate. They settle while CLK is high, but a longer line or a lower supply would eat into the time between LE falling and EVAL rising; the crossings run has not been made on the drawn decoder.
- Left of the rows the decoder column holds about 41 um2 of empty area, and the predecode region about 250 um2 of lines only, which the assembly of the row side could use.
- Code 0 read right on the transistor macro at ff with only the decoder drawn (rd-model-ff, 28.5 ps of lead). With all nine leaves extracted it reads three wrong bits at ff with 27.2 ps of lead (sheet-model-ff), and three or four at every other corner.
