# Design notes

These notes hold the macro-level runs and every design failure met while bringing the macro up. The block notes (Bitcell, array and precharge; Column periphery: precharge, column mux and write driver; Row decoder and control; Sense path and SAE delay) hold each block's own sizing runs, drawings and failures.

## Row side drawn

The row decoder, control and sae_delay are drawn, each by one klayout.db script under layout/, so all nine leaves are drawn and every macro bench simulates the extraction of each. The block notes (Row decoder and control; Sense path and SAE delay) hold each leaf's drawing, ports, checks, rows and failures. Each leaf has its own configuration of kind analog with the kit's DRC, LVS by netgen and one row on the leaf alone at tt, ss and ff, and the kit's own KLayout LVS deck (`make kit-lvs-LEAF`) and the kit rule script (`python3 layout/kit_rules.py build/gds/LEAF.gds`) were run on each (2026-12-26): the decoder's configuration on the tree of its merge (block notes), control's and sae_delay's on the final drawing (runs row-leaf-control and row-leaf-sae, `signoff run signoff/LEAF.toml -j 1 -v`), each SIGNOFF PASS.

| Leaf | Drawn (um) | Area, signoff LVS (um2) | Row on the leaf alone | tt / ss / ff | Kit LVS deck | LU.b, largest distance to a tie |
|---|---|---|---|---|---|---|
| row_decoder | 22.05 by 35.57 | 784.32 | eval_to_wordline, EVAL to the far end of wordline 15 (ns, at most 0.30) | 0.127 / 0.204 / 0.091 | PASS | 10.99 um |
| control | 23.90 by 12.30 | 293.97 | latch_hold, LE falling to EVAL rising at the decoder (ns, at least 0.05) | 0.095 / 0.166 / 0.070 | PASS | 1.83 um |
| sae_delay | 23.76 by 24.35 | 578.32 | sae_step, least step between adjacent codes (ps, at least 19.8) | 76.8 / 133.7 / 54.5 | PASS | 2.33 um |

The row side takes 1,656.6 um2 of leaves against the 1,500 um2 of the plan's budget (Beyond the specification, Floorplan and budgets), 157 um2 over. The decoder column holds about 250 um2 of predecode region with only its eight lines and the rows' Metal1 and Via1, and 41 um2 left of the rows that holds nothing (block notes, Row decoder and control).

### Floorplan of the nine leaves

layout/floorplan.py (`make layout_png`, doc/floorplan.png) places the nine leaves from their own GDS in the array's frame, with nothing joined between them: the column stack under the array as before, the row decoder left of the array as drawn, control under the decoder's foot with its right edge in line with the decoder's (x = -0.70 um), and sae_delay under control, so START drops 0.82 um straight onto sae_delay's START port and SAE leaves sae_delay at the height of the sense amplifier row. Control (12.30 um) and sae_delay (24.35 um) stacked are 36.65 um high against the 31.15 um between the decoder's foot (y = -13.13 um) and the column stack's bottom (y = -44.28 um), so the corner reaches 5.50 um below the stack. The outline is 56.41 by 73.56 um, 4,149 um2, of which the leaves take 3,837.5 um2, before the ring and the pins, against 4,300 um2 for the whole macro in the plan. The script prints each layer that two placed leaves both draw on at one spot: the sixteen bitlines and the well where the array meets the precharge, and one active shape where the decoder's spacer tie meets the array's tie row, all joins by design, and no other.

The wires between blocks in cells/sram32x4.sp are now typed port to port on this floorplan (design notes, Wires between blocks), and the block benches of control and the decoder take the same wires.

### Extracted against estimated capacitance

Wiring capacitance on the row side's critical nets: the estimate is what the schematic or the top level carried before the leaf was drawn, and the extracted figure is the leaf's own wiring (`python3 -m measure.net_capacitance` on each leaf's extracted netlist, runs ctl-cfg and row-leaf-sae, and the decoder's own table in the block notes) plus what the top level now types outside the leaves.

| Net | Estimate before the row side was drawn | Now: inside the leaves, plus the top level |
|---|---|---|
| EVAL | 3.72 fF, 22 um of Metal2 up the decoder | 3.30 fF in control, 13.5 fF in the decoder, 0.23 fF between them |
| LE | 3.86 fF, 12 um to the decoder's foot and 10 um to the write driver row | 15.97 fF in control, 13.2 fF in the decoder, 2.42 fF in the top level |
| PCHB | 1.83 fF, 10 um of Metal3 | 6.38 fF in control, 2.25 fF up the gap and over the mux |
| SEL0, SEL1 | 1.28 fF each, 7 um of Metal3 | 1.74 and 1.23 fF in control, 3.39 fF each up the gap and over the mux |
| WEN | 1.83 fF, 10 um of Metal3 | 1.66 fF in control, 0.53 fF in the top level |
| START | 0.85 fF, 5 um of Metal2 | 1.26 fF in control, 0.14 fF between the two leaves, 5.16 fF in sae_delay |
| SAE | 3.70 fF, 10 um to the sense amplifier row and 11.05 um down | 3.45 fF in sae_delay, 0.34 fF across and 1.87 fF down the row's edge |
| Predecode lines | 6.8 fF each, 40 um of Metal2 | 12.9 to 14.0 fF each, in the decoder |
| Replica wordline | 3.4 fF, 20 um of Metal2 | 8.07 fF, in sae_delay |

LE carries the most: control's three latches, its local complement and the long Metal3 tracks of its two rows take 16 fF, and the decoder's four latches 13 fF more, about eight times the estimate. It closes the latches at the falling clock, and latch_hold and latch_gap keep their margins (above and block notes). EVAL gained 13 fF inside the decoder, where it climbs the foot and runs up the tiles. The predecode lines and the replica wordline carry about twice their estimates.

### trim_read at ss after each leaf

The model bench at ss (`signoff sim signoff/sram32x4.toml model --corner ss -j 1`, 2026-12-26) as the row side was drawn, each row on the tree of its step. The first row is the five column leaves alone.

| Extracted beside the array and the column leaves | Split at code 0 to 7 (mV) | Least step (mV) | Code-0 lead (ps) | Run |
|---|---|---|---|---|
| none of the row side | -0.5, 27.6, 127.1, 218.6, 275.9, 342.5, 522.8, 733.0 | 57.4 | 96.5 | before-model-ss |
| sae_delay, first cut | -0.2, 84.2, 186.2, 251.8, 308.7, 422.8, 640.0, 792.2 | 57.0 | 50.6 | after-model-ss |
| and row_decoder | not kept; code 0 at 0.43 mV | 51.0 | 40.1 | m2-model-ss |
| and control, with sae_delay's code-0 path redrawn | -0.49, 75.2, 182.3, 249.9, 298.1, 398.1, 614.5, 771.2 | 48.3 | 74.9 | n9-model-ss |
| the same, wires typed port to port | -0.49, 74.9, 180.1, 250.9, 296.6, 399.3, 616.2, 772.0 | 45.7 | 77.8 | w9-model-ss |
| the same, starving devices at 0.4 um | -0.49, 85.1, 194.9, 273.6, 350.1, 575.0, 771.7, 876.9 | 76.5 | 78.1 | sheet-model-ss |

The least step fell with each leaf to 45.7 mV, 0.7 mV above trim_step_split, with the step from code 3 to code 4 inside the stretch where the split grows slowly at ss (design failure Least step at ss on the slow stretch, below). Narrowing the seven starving devices from 0.5 to 0.4 um lengthens the unit and moves the codes off that stretch, and the least step at ss is 76.5 mV.

### Code-0 lead at the five corners

The lead of code 0's SAE on the split's onset, from the model bench at each corner. Code 0 must stay ahead of the onset (trim_code0_split, within 5 mV), and the plan wants the spread across the corners no wider than on the schematic.

| Row side | tt | ss | ff | sf | fs | Runs |
|---|---|---|---|---|---|---|
| schematics | 49.9 | 96.5 | 39.0 | 76.5 | 63.8 | before-model-C |
| sae_delay's first cut extracted | 25.8 | 50.6 | 27.1 | 39.6 | 16.8 | after-model-C |
| all three extracted, first wires | 26.2 | 74.9 | 24.2 | 74.4 | 36.8 | n9-model-C |
| all three extracted, final | 40.1 | 78.1 | 27.2 | 76.0 | 35.5 | sheet-model-C |

The final lead is 27 to 78 ps, a spread of 51 ps against 57 ps on the schematics, and the split at code 0 stays within 0.5 mV of zero at every corner, with three or four wrong bits at code 0 on the transistor macro at each.

### Model bench at the five corners

The model bench on the final netlists with all nine leaves extracted (`signoff sim signoff/sram32x4.toml model --corner C -j 1 --out build/runs/sheet-model-C`, 2026-12-26, seven runs sharing the cores). The datasheet's plots and the chosen-code spread are made from these runs.

| Corner | Split at code 0 to 7 (mV) | Least step (mV) | Code-0 lead (ps) | First error-free code | Chosen code | Guard split (mV) |
|---|---|---|---|---|---|---|
| tt | -0.48, 91.3, 220.8, 306.1, 426.3, 585.8, 739.7, 860.1 | 85.3 | 40.1 | 1 | 3 | 214.8 |
| ss | -0.49, 85.1, 194.9, 273.6, 350.1, 575.0, 771.7, 876.9 | 76.5 | 78.1 | 1 | 3 | 188.5 |
| ff | -0.30, 72.2, 174.4, 283.9, 397.9, 512.1, 649.0, 745.3 | 96.1 | 27.2 | 1 | 3 | 211.7 |
| sf | -0.48, 72.7, 177.9, 263.2, 344.7, 452.1, 640.1, 778.9 | 81.5 | 76.0 | 1 | 3 | 190.5 |
| fs | 0.21, 91.3, 202.3, 295.1, 420.2, 568.1, 688.7, 784.5 | 92.7 | 35.5 | 1 | 3 | 203.8 |

### Macro at the five corners with nine leaves

The macro command with all nine leaves extracted, in CI (`.ci/run` on a fresh clone of commit 3106ed7 with shared/ beside it and an empty HOME, 2026-12-26; the same figures were printed by the run of commit 1fdc72b, whose retention deck stopped at ff). Each point runs trim_read, the offset draw and the search at the corner, then the macro deck at the code the search picks.

| Corner | Errors | access_ns | split_mv | wl_overlap_pct | Chosen code | Model access (ns) | Model error |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1.289 | 292.4 | 1.67 | 3 | 1.283 | 0.51 % |
| ss, -40 C | 0 | 2.180 | 259.7 | 1.56 | 3 | 2.123 | 2.59 % |
| ss, 125 C | 0 | 2.084 | 247.1 | 1.62 | 3 | 2.079 | 0.24 % |
| ff | 0 | 0.916 | 274.4 | 2.13 | 3 | 0.917 | 0.14 % |
| sf | 0 | 1.680 | 253.7 | 1.83 | 3 | 1.657 | 1.42 % |
| fs | 0 | 1.646 | 281.1 | 1.64 | 3 | 1.653 | 0.44 % |

Every locked row is met at every corner with the nine leaves extracted. The slowest read, at ss, -40 C, now goes 0.568 ns to EVAL, 0.771 ns to the wordline, 1.228 ns to SAE, 1.397 ns to the first SA output and 2.180 ns to Q, against 0.468, 0.685, 1.021, 1.195 and 1.970 ns with the column leaves alone (run close-macro-ss). EVAL comes 0.10 ns later, from the drawn control's EVAL path and the 13.5 fF that EVAL carries inside the drawn decoder, and SAE another 0.11 ns after that, most of it the longer unit at code 3 (three units of about 25 ps more each at ss, less what the redrawn code-0 path gained). The split at SAE grew from 197 to 247 mV at its least, because the unit is longer. The access stays under the 3.0 ns stretch at both ss ends. The same command on the tree before the macro deck's step went back to 0.2 ns (runs row-macro-C, 0.5 ns) printed the same access at tt, ff, sf, fs and ss at 125 C within 3 ps, and stopped at ss, -40 C (design failure Macro deck stopped at ss on a read with all nine leaves).


### Standby with the long PMOS in every leaf

Attempt 1 of the standby stretch is now in every drawn leaf that has nodes switching only while CLK is high or staying static: the decoder's address latches, LE complement and predecode (L = 0.3 um PMOS), control's three latches, select drivers and the PCHB NAND's untimed pull-up, and sae_delay's TRIM inverters and tap select decode. The standby bench at ff with all nine leaves extracted gives 4.045 uA, of which the array draws 1.164 uA and the periphery 2.882 uA (`signoff sim signoff/sram32x4.toml standby --corner ff -j 1`, run row-standby-ff, 2026-12-26), against 4.376 uA with only the column leaves drawn (close-standby-ff) and 4.188 uA with the decoder drawn too (rd-standby-ff). The stretch row stays missed, since the array alone draws more than its 0.5 uA (Standby stretch).

## Column periphery drawn

The five column leaves are drawn under the array at its column pitch, each by one klayout.db script under layout/, and every macro bench now simulates their extraction beside the array's. Only the row decoder, control and sae_delay are still schematics. The block notes (Column periphery: precharge, column mux and write driver; Sense path and SAE delay) hold each leaf's drawing, checks, rows and failures. Each leaf has its own configuration of kind analog, and each ended SIGNOFF PASS in `signoff run signoff/LEAF.toml -j 1` on commit ed6a511 (2026-12-26).

| Leaf | Drawn (um) | Area, signoff LVS (um2) | Placed | Row on the leaf alone | tt / ss / ff |
|---|---|---|---|---|---|
| precharge | 30.40 by 3.09 | 93.94 | once | restore of a written bitline and data line (ns) | 0.529 / 0.727 / 0.402 |
| column_mux | 33.79 by 6.60 | 223.01 | once | least data-line split 0.3 ns after the wordline (mV) | 427.6 / 233.1 / 663.8 |
| write_driver | 7.58 by 10.24 | 77.62 | four times | WEN to the written bitline at 10 % of VDD (ns) | 0.148 / 0.223 / 0.116 |
| sense_amp | 7.58 by 13.25 | 100.44 | four times | systematic offset, worse latch state (mV) | -0.171 / -0.757 / -0.269 |
| output_buffer | 7.58 by 11.10 | 84.14 | four times | SAE to Q into the kit inverter (ps) | 528 / 832 / 406 |

The sense amplifier's configuration also holds the node balance row: node carries 5.584 fF of extracted wiring and nodeb 5.574 fF, 0.0094 fF apart against the 0.05 fF allowed. Placed edge to edge under the array (`make layout_png`, layout/column_periphery.py), the column periphery is 33.79 um wide and 44.28 um high, 1,496 um2 in outline and 1,366 um2 of leaves, against the plan's 850 um2 and about 25 um. The sense amplifier and output buffer take 738 um2 of it, the write drivers 311 um2. The whole macro's budget of 3,500 um2 now leaves about 1,190 um2 for the row decoder, control, sae_delay, rails and pins, against the 1,800 um2 the plan gave them, so the row side must be drawn denser than the plan assumed or the budget will be missed.

### Extracted against estimated capacitance

| Net | Estimate on the schematic | Extracted |
|---|---|---|
| Data line, wiring | 2.55 fF in the mux (15 um of Metal2), then 0.85 fF in the top level (5 um) | 5.30 fF on DL0: 3.36 in the mux (0.70 of it to DLB, 0.78 to each of the bit's two bitlines), 1.60 in the write driver and 0.35 in the sense amplifier |
| DL against DLB in the mux | equal by construction | 0.010 to 0.019 fF apart over the four bits |
| Bitline, beyond the array | device junctions only | 0.9 fF of wiring in the precharge and 1.6 fF in the mux |
| Sense amplifier nodes | gate and junction terms only | 5.58 fF of wiring each, 1.92 fF of it between node and nodeb |
| SA outputs | none | 0.57 fF each in the sense amplifier and 1.38 fF each in the output buffer |

The data line gained about 4.5 fF and each bitline about 2.5 fF beside some 34 fF on the read path, more than the 2 to 3 fF the plan allowed for the whole periphery. The partition script, with the extracted data-line wiring in its periphery term, gives 58.4 ps from the wordline at half VDD to 100 mV at the sense amplifier, 112.7 ps with the wordline's rise, against 107.3 ps simulated in the typical closing run (close-macro-tt, below).

### trim_read at ss after each leaf

The model bench at ss (`signoff sim signoff/sram32x4.toml model --corner ss`, runs leafN-model-ss on 2026-12-26) was run on five copies of commit ed6a511, which carries the retyped wires, with the layout keys of the leaves added one at a time in drawing order. The first row is the re-centred unit on the first cut of the top-level wires, before any column leaf was drawn.

| Extracted, beside the array | Split at code 0 to 7 (mV) | Least step (mV) | Code-0 lead (ps) |
|---|---|---|---|
| none (a-model-ss) | -0.3, 29.4, 148.7, 256.5, 331.5, 421.6, 667.7, 856.2 | 69.7 | 98.3 |
| precharge (leaf1) | -0.29, 27.2, 150.7, 261.9, 332.9, 435.5, 705.1, 873.0 | 71.0 | 102.5 |
| and column_mux (leaf2) | -0.32, 21.3, 126.1, 224.1, 291.2, 363.9, 582.5, 780.4 | 67.1 | 107.3 |
| and write_driver (leaf3) | -0.57, 19.5, 115.7, 211.7, 280.7, 345.7, 525.5, 745.9 | 65.0 | 107.1 |
| and sense_amp (leaf4) | -0.46, 25.3, 124.1, 215.3, 273.6, 338.6, 516.5, 729.5 | 58.3 | 98.6 |
| and output_buffer (leaf5) | -0.46, 27.6, 127.1, 218.6, 275.9, 342.5, 522.8, 733.0 | 57.4 | 96.5 |

The mux and the write driver cost the most split, through the data line's extra wiring, and the sense amplifier's nodes cost the most step. With all five leaves the least step at ss is 57.4 mV, 7.4 mV above the 50 mV the unit was re-centred for, and code 0 still fires 96 ps ahead of the split's onset. The model bench with all five leaves at sf and tt (runs all-model-sf and all-model-tt) gave least steps of 58.6 and 86.6 mV, code-0 splits of -0.45 and -0.47 mV, first error-free code 1 and guard splits of 180.0 and 206.6 mV. Before the re-centre, the first three leaves alone took the least step at ss to 40.8 mV (block notes, Column periphery, run b-model-ss-after).

### Macro at the five corners

The closing runs of the macro command on commit ed6a511 with every column leaf extracted (`signoff sim signoff/sram32x4.toml macro --corner C`, runs close-macro-C on 2026-12-26, eight runs sharing the cores). The ss run at -40 C stopped at its start under Sparse (design failure Macro deck stopped at ss under Sparse), so its row is from the same deck under KLU, which is now the macro deck's solver. KLU gave the same figures as Sparse at the other five points.

| Corner | Errors | access_ns | split_mv | wl_overlap_pct | Chosen code | Model access (ns) | Model error |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1.214 | 230.0 | 1.75 | 3 | 1.208 | 0.43 % |
| ss, -40 C | 0 | 1.970 | 213.6 | 1.57 | 3 | 1.941 | 1.46 % |
| ss, 125 C | 0 | 1.943 | 197.1 | 1.72 | 3 | 1.913 | 1.52 % |
| ff | 0 | 0.876 | 211.4 | 2.31 | 3 | 0.878 | 0.21 % |
| sf | 0 | 1.543 | 200.3 | 1.93 | 3 | 1.534 | 0.61 % |
| fs | 0 | 1.553 | 212.2 | 1.76 | 3 | 1.543 | 0.58 % |

The slowest read at ss, -40 C now goes 0.468 ns to EVAL, 0.685 ns to the wordline, 1.021 ns to SAE, 1.195 ns to the first SA output and 1.970 ns to Q. Against the CI run of commit 36f74b5 (1.846 ns), the trim window is 21 ps shorter at code 3 than it was at code 4, and SAE to Q is 0.95 ns against 0.80 ns, because the drawn sense amplifier resolves later and the extracted output latch carries about 4 fF of wiring on its hold nodes (block notes, Sense path and SAE delay).

### Standby with the long PMOS in two leaves

Attempt 1 of the standby stretch (below) is taken into the two leaves drawn here: the mux's select complements and the write driver's data latch have their PMOS at L = 0.3 um. The standby bench at ff with every column leaf extracted gave 4.376 uA, of which the array draws 1.164 uA (run close-standby-ff, 2026-12-26), against 4.451 uA in the CI run of commit 36f74b5. The rest of attempt 1 (control's latches and select drivers, the predecode and the TRIM decode) waits until those blocks are drawn.

## Wires between blocks

The wires that join one block to another live in the top level (cells/sram32x4.sp), so a leaf that gets drawn holds no R or C of its own and its LVS sees no ideal element. Each line is a chain of pi sections with its loads tapped where the floorplan places them. The predecode lines are the row decoder's own and the replica wordline is sae_delay's, so their drawn wiring comes with those leaves' extractions.

Resistance is the kit's typical sheet resistance of Metal2 and Metal3 (88 mohm/sq) at the minimum width of 0.20 um, 0.44 ohm a um. Capacitance is the OpenROAD platform's layer figure for the kit, 0.169 fF a um on Metal2 and 0.183 fF on Metal3, which is correlated on routed designs and so holds the coupling to neighbours. The tech LEF's plate and fringe terms give about 0.093 fF a um for an isolated line, so the figure taken is the pessimistic one for the split rate. The wires used to carry 2.5 ohm a um, close to the platform's correlated Metal2 figure and about six times the sheet resistance of a 0.20 um line.

With all nine leaves drawn, the lengths are port to port on the floorplan of the drawn leaves (layout/floorplan.py, Row side drawn): the column stack under the array, the decoder left of it, control under the decoder's foot and sae_delay under control, both with their right edge at x = -0.70 um, where their outputs leave. A line up to a column leaf climbs the 0.70 um gap between the corner and the column leaves and crosses the mux in Metal4. Runs across the periphery are Metal3, risers Metal2, runs over the mux or along the decoder's foot Metal4 (0.166 fF a um) and the D lines Metal4. The column leaves abut, so the data lines run wholly inside the mux, the write driver and the sense amplifier, and LE, WEN and SAE cross each row of bit tiles inside the tiles; EVAL runs up the decoder inside it. Those parts come from the leaves' extractions.

| Line | First cut, in the top level | Second cut, from the corner's middle | Now, port to port | Loads |
|---|---|---|---|---|
| LE | control, 50 um inside the leaf, 8.5 fF | 12 um to the decoder's foot, 10 um to the write driver row, 3.86 fF | 6.66 um up the gap, 6.65 um of Metal4 along the decoder's foot, 1.06 um into the write driver row, 2.42 fF | decoder latches; the write driver row |
| WEN | control, 40 um, 6.8 fF | 10 um of Metal3, 1.83 fF | 3.0 um, 0.53 fF | the write driver row |
| PCHB | control, 25 um, 4.25 fF | 10 um of Metal3, 1.83 fF | 6.02 um up the gap, 7.40 um over the mux, 2.25 fF | the precharge |
| SEL0, SEL1 | control, 20 um each, 3.4 fF | 7 um of Metal3 each, 1.28 fF | 11.13 um up the gap, 8.82 um over the mux and across, 3.39 fF each | the mux's select inverters |
| EVAL | control, 50 um, 8.5 fF | 22 um of Metal2 up the decoder, 3.72 fF | 1.35 um from control's top edge to the decoder's EVAL, 0.23 fF; the run up the decoder is in its extraction (13.5 fF) | the decoder |
| START | control, 20 um, 3.4 fF | 5 um of Metal2, 0.85 fF | 0.82 um straight down, 0.14 fF | the replica driver |
| SAE | sae_delay, 30 um, 5.1 fF | 10 um of Metal3 to the sense amplifier row and 11.05 um down, 3.70 fF | 1.91 um to the sense amplifier row and the same 11.05 um down, 2.20 fF | the two rows of bit tiles |
| DL, DLB | column_mux, 15 um, 2.55 fF | none; the abutted leaves carry it | none | |
| D | none | 31 um of Metal4 over the output buffer and sense amplifier to the write driver's D, 5.15 fF | the same | the write driver's input |

Retyping the wires port to port moved the code-0 lead by -1.6 to +10.3 ps and the least step by -2.6 to +3.1 mV at the five corners (runs n9-model-C and w9-model-C, on the tree with all nine leaves drawn; Row side drawn).

Every probed net keeps its name at the receiving end: LE and EVAL at the decoder, START at sae_delay, SAE at the sense amplifier row, PCHB, SEL0 and SEL1 at their block, DL and DLB at the leaves they join. The benches that run a block without the top level use the same wire subcircuits from cells/sram32x4.sp (decoder, sae_delay), the decoder bench loads its lines with the drawn precharge, mux and write drivers, and the sense bench joins the mux, write driver and sense amplifier directly, as the macro does.

The first cut of the top-level wires was typed before the leaves were drawn, with guessed leaf heights and the whole run across the bit tiles and the data lines in the top level. Once the leaves were drawn their extractions carried those parts too, so the wires were retyped as above. The runs below marked "on the moved wires" used that first cut.

The moved wires left the split rate higher and the code-0 lead a little shorter. On trim_read, the least step at ss rose from 47.8 mV (sheet-model-ss) to 51.6 mV (a-j3-model-ss), most likely because the data line lost 1.7 fF. The code-0 lead at ff fell from 46.3 ps (sheet-model-ff) to 39.5 ps (a-j3-model-ff), most likely because the SAE line now carries 12.0 fF against 5.1 fF. Those runs are `signoff sim signoff/sram32x4.toml model --corner C -j 1 --out build/runs/a-j3-model-C` on 2026-12-25, before the unit was re-centred.

## Trim window

The trim window was moved so that code 0 fails at every corner (finding F1 of the design review). The trim_read bench runs the whole macro with the extracted array for 20 cycles, writes the far word (row 15, column 7) as 0000 and as 1111, and reads each at every code. The table is from `signoff sim signoff/sram32x4.toml trim_read --corner C -j 1`, runs x-trim_read-C on 2026-12-25. The split is the least over the four bits and both words, in the direction of the data.

| Corner | Split at code 0 to 7 (mV) | Errors at code 0 | Least step above code 0 (mV) | Step from code 0 (mV) | Code-0 lead on the onset (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | -0.3, 11.8, 84.0, 187.7, 282.7, 381.7, 463.0, 631.1 | 4 | 72.2 | 12.1 | 58.6 | 268 |
| ss | -0.3, 8.7, 86.7, 177.5, 255.3, 317.4, 368.8, 514.3 | 4 | 51.4 | 9.0 | 104.8 | 299 |
| ff | -0.2, 9.8, 75.7, 172.0, 267.9, 362.4, 460.6, 577.7 | 4 | 65.9 | 10.0 | 46.4 | 290 |
| sf | -0.3, 8.3, 83.1, 171.5, 253.9, 325.1, 378.4, 452.5 | 4 | 53.3 | 8.5 | 93.9 | 276 |
| fs | -0.3, 18.0, 92.3, 183.8, 266.8, 351.6, 469.4, 602.5 | 4 | 74.3 | 18.2 | 59.5 | 275 |

Code 0 fires SAE before the split begins at every corner, 46 to 105 ps ahead of its onset, and its split stays under 0.4 mV. On the array without wire loads the lead was 29 to 68 ps (trim-trim_read runs), so the extracted bitlines and wordline moved the onset later by about 20 to 35 ps. Every step above code 0 adds at least 51 mV, and the least sits at ss and sf. The errors at code 0 are the four bits whose data matches the sign of the residual split, which is the same for both words.

At tt the split first passes three sigma of the SA offset at tt (3 x 7.11 = 21.3 mV) at code 2 (84.0 mV), so the macro, power, retention and standby benches ran at code 4 until the model's search could pick a code for each corner. The macro now runs at the code the search picks, which was 4 at every corner (below) and is 3 at every corner since the unit was re-centred (Unit re-centred for the drawn periphery), and the power, retention and standby decks keep code 4. On the schematic array without wire loads the same rule gave code 3 (trim-trim_read-tt), which is why the first runs of the macro at code 3 were stopped and made again at code 4.

The planted fault (each unit's switch on VSS past its starving device) gave a least step of 14.7 mV at ss on the extracted array (copy of the project with the patch, run fault-ss), so trim_step_split fails there.

### Unit re-centred for the drawn periphery

Drawing the column periphery will add capacitance to the read path, about 2 to 3 fF on some 34 fF, and trim_step_split had 2.8 mV of margin at ss. While sae_delay is still a schematic, the seven starving devices were narrowed from 0.7 to 0.5 um, which lengthens the unit from about 106 to 131 ps at ss. The code-0 path runs through no unit, so code 0 keeps its place ahead of the split's onset. trim_read at ss, on the moved wires, before and after:

| Run | Starving device | Split at code 0 to 7 (mV) | Least step (mV) | Code-0 lead (ps) | First error-free code | Chosen code | Guard split (mV) |
|---|---|---|---|---|---|---|---|
| a-j3-model-ss | 0.7 um | -0.3, 17.3, 99.9, 192.1, 271.1, 331.9, 383.5, 565.4 | 51.6 | 97.0 | 2 | 4 | 171.2 |
| a-model-ss | 0.5 um | -0.3, 29.4, 148.7, 256.5, 331.5, 421.6, 667.7, 856.2 | 69.7 | 98.3 | 1 | 3 | 227.2 |

The width was chosen from four copies at ss (runs try-w0.6, try-w0.55, try-w0.5 and try-w0.45, the same bench on a copy of the tree): 0.6 um gave a least step of 49.1 mV, 0.55 um 65.4 mV, 0.5 um 69.9 mV and 0.45 um 67.3 mV. The least step at ss does not follow the unit's length (see the design failure Least step fell with a longer unit), so 0.5 um was taken for its margin on both sides.

The model bench on the final netlists at the five corners (`signoff sim signoff/sram32x4.toml model --corner C -j 1`, 2026-12-25, runs a-model-C, and model-params for tt, made by `make model-params`):

| Corner | Split at code 0 to 7 (mV) | Least step (mV) | Code-0 lead (ps) | First error-free code | Chosen code | Guard split (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | -0.3, 32.4, 161.0, 283.0, 390.6, 504.6, 722.9, 859.2 | 107.6 | 53.6 | 1 | 3 | 250.6 | 281 |
| ss | -0.3, 29.4, 148.7, 256.5, 331.5, 421.6, 667.7, 856.2 | 69.7 | 98.3 | 1 | 3 | 227.2 | 285 |
| ff | -0.2, 24.3, 129.8, 255.8, 371.4, 499.1, 626.1, 746.7 | 104.6 | 39.1 | 1 | 3 | 231.5 | 276 |
| sf | -0.3, 27.9, 129.9, 248.2, 341.3, 403.9, 535.9, 746.7 | 62.5 | 83.8 | 1 | 3 | 220.2 | 318 |
| fs | -0.2, 40.5, 152.1, 265.3, 370.1, 511.1, 656.7, 772.3 | 104.8 | 54.4 | 1 | 3 | 224.9 | 302 |

Code 0 still fails at every corner, within 0.31 mV of zero and 39 to 98 ps ahead of the onset. The least step is 62.5 mV at sf, 17.5 mV above the row's limit. Code 1 now gives 24 to 41 mV, which beats the four offsets of seed 1 at every corner, so the search settles on code 1 and picks code 3 everywhere. The split at code 3 is 248 to 283 mV, about what code 4 gave before. The sae_delay bench keeps sae_monotonic met (below, Run times).

## Timed model and trim search

The model (model/sram32x4.sv) times a read as CLK falling to START, START to SAE at the code on TRIM, and SAE to Q at 90 %. Each of its four sense amplifiers draws one offset from a fixed seed, and a bit reads right only when the split at SAE beats that offset in the data's direction. Energy is counted per read, write and idle cycle, with the supply current of a settled idle cycle as leakage. Every term comes from the model command (`python3 -m model.bench`), which runs trim_read on the whole macro with the extracted array and a 10-sample offset draw at the corner of the run, writes the parameter file, and runs the search on the model in Icarus. The control and decoder path is read from the same trim_read run (CLK to START), and SAE to Q is timed inside the macro, with the real SAE driver, four sense amplifiers and the kit inverter on Q (finding G1).

trim_read now writes the far word (row 15, column 7) and its pair neighbour (column 6) with the inverse of the checkerboard and reads them back to back at every code. The two hold inverse data, so Q changes on every read that is right and SAE to Q can be timed at each code. A code whose reads are wrong borrows SAE to Q from the next code above that has a clean read.

Before the model was folded into the macro command we checked that its terms add up to the macro's access.

| Corner | CLK to START | START to SAE, code 4 | SAE to Q, code 4 | Sum (ns) | trim_read far word (ns) | Whole macro run (ns) | Error |
|---|---|---|---|---|---|---|---|
| tt | 0.138 | 0.510 | 0.497 | 1.145 | 1.142 | 1.158 (CI run of commit 8dd879a) | -1.1 % |
| ss, -40 C | 0.201 | 0.838 | 0.789 | 1.828 | 1.824 | 1.846 (m-macro-ss) | -0.9 % |
| ss, 125 C | | | | 1.803 | | 1.848 (m-macro-ss) | -2.4 % |

The tt terms are from run m-model-tt and the ss terms from m-macro-ss (`signoff sim signoff/sram32x4.toml model --corner tt` and `... macro --corner ss -j 2`, 2026-12-25). The model is a few per cent fast at ss, 125 C, because the slowest read of the whole run is not the far word.

The model bench at the five corners (runs sheet-model-C, `signoff sim signoff/sram32x4.toml model --corner C -j 1`, 2026-12-25) gives the following. Offsets are the 10-sample draw of that run, and the search draws its four offsets from seed 1.

| Corner | Split at code 0 (mV) | Code-0 lead on the onset (ps) | Least step (mV) | Offset mean, sigma (mV) | First error-free code | Chosen code | Guard split (mV) | Model access (ns) | Error against trim_read |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.32 | 59.0 | 74.1 | -1.2, 8.3 | 2 | 4 | 192.6 | 1.145 | 0.26 % |
| ss | -0.33 | 98.9 | 47.8 | -1.8, 7.2 | 2 | 4 | 171.3 | 1.828 | 0.22 % |
| ff | -0.23 | 46.3 | 64.7 | -1.0, 9.1 | 2 | 4 | 190.3 | 0.836 | 0.01 % |
| sf | -0.28 | 94.5 | 53.3 | -1.9, 7.7 | 2 | 4 | 169.4 | 1.456 | 0.01 % |
| fs | -0.26 | 60.1 | 73.3 | -1.2, 8.1 | 2 | 4 | 173.0 | 1.459 | 0.01 % |

Code 0 fails at every corner and code 1, with 8 to 11 mV of split, fails against the part's offsets at every corner, so the search settles on code 2 and picks code 4 everywhere. That is also the fixed code the macro ran at before the model existed. The least step at ss fell from 51.4 to 47.8 mV with the new sequence, because the least is now taken over two columns.

The model's access row (model_access) takes its figure from the macro command: the model's access at the chosen code against the worst read of the whole macro run at that code (macro.access_error_pct), at every corner, and at ss, 125 C in the project row model_access_macro_ss_hot. The model bench still prints the model against the far word's reads of the trim_read run its terms come from, as terms_error_pct. That figure agrees by construction (0.01 to 0.26 % in the table above), so it only checks that the terms add up, and no row holds it.

### Idle energy and deselected power

The model's idle energy used to come from the CE-low cycle after the last read of trim_read, whose precharge restores that read's bitlines and data lines. It read 1.21 pJ at tt, 64 % of a read, although a deselected macro with its clock running does no such restore. trim_read now ends with two CE-low cycles, and the model takes its idle energy from the second, a CE-low cycle after a CE-low cycle. The restore stays with the read, because the reads of trim_read run back to back and each read cycle's precharge restores the read before it. The leakage term is read in the same cycle, 0.5 to 1.5 ns before its end.

The power bench adds the same two CE-low cycles after its four measured operations and prints the second one's energy and power. Run a-power-tt (`signoff sim signoff/sram32x4.toml power --corner tt -j 1`, 2026-12-25, 62 CPU-seconds) on the final netlists at code 4, schematic periphery and extracted array:

| Cycle | Power at 100 MHz (uW) | Energy (pJ) |
|---|---|---|
| Read 1 | 192.0 | 1.920 |
| Read 0 | 180.9 | 1.809 |
| Write 1 | 163.4 | 1.634 |
| Write 0 | 142.3 | 1.423 |
| Average of the four (power row) | 169.7 | 1.697 |
| Deselected, a CE-low cycle after a CE-low cycle | 31.7 | 0.317 |

The model's idle energy at tt is now 0.319 pJ with 0.131 uA of leakage (run model-params), which agrees with the bench's deselected cycle, against 1.21 pJ and 0.249 uA before. The model's power at the chosen code, which averages the same four operations, is 156.1 uW at tt against 158.0 uW before.

### Production trim sweep

`make production` (runs production-C, 2026-12-26, 4,677 CPU-seconds, on the tree with the five column leaves extracted) searched each process corner at 1.2 V and 25 C, where it chose code 3 at every corner, and read trim_read at that code at 1.08 and 1.32 V, each at -40 and 125 C. All 20 points read with zero errors. The least split is 169.5 mV, at sf, 1.08 V and 125 C, and a part trimmed to code 2 would keep 87.8 mV there. No point failed. Every point with the split at every code is in the notes Production trim sweep, and the CI rows production_errors and production_split hold the sf point (0 bits and 169.5 mV in the CI run of commit 7bbf964). An earlier sweep on the schematic column periphery (2026-12-25, 4,642 CPU-seconds) chose code 4 at every corner and gave 211.3 mV there.

### Trim search through the flow

The trim search goes through the kit's stock OpenROAD flow with both Liberty corners for repair and a 10 ns clock, with Q allowed the specification's 4.0 ns after CLK falls. After routing, one OpenROAD session a corner times it with a 5 % derate on a nominal extraction from the flow's own rules file, since the flow has no per-corner wire model. Run m-flow (`signoff sim signoff/sram32x4.toml flow --corner tt -j 1`, 2026-12-25, 78 CPU-seconds) and the CI run of commit 36f74b5 gave 0 violations, setup and hold slack of 1.075 and 0.293 ns at slow_1p08V_125C and 1.038 and 0.124 ns at fast_1p32V_m40C.

### Planted sae_delay fault on the model

With every unit's switch on VSS past its starving device, the first error-free code moves from 2 to 3 and the guard split falls from 192.6 to 111.3 mV at tt, from 171.3 to 103.8 mV at ss and from 190.3 to 101.9 mV at ff (runs fault-model-C on a copy with the patch). trim_read's least step falls to 12.7, 14.6 and 6.1 mV, so trim_step_split catches the fault at every one of those corners, but the guard split stays above 90 mV. The shrunk unit is still 30 to 55 ps at these corners, and two of them sit on the steep part of the discharge, so the guard split the model adds does not fall as far as finding G4 expected. The design was not weakened and the limit not eased, so the second fault entry stayed in and was listed in signoff/pending as a miss, until the drawn column leaves (below).

The patch was taken again against the re-centred unit and checked at ss on a copy of the final tree (run fault-sae-ss, `signoff sim signoff/sram32x4.toml model --corner ss -j 1` with the patch applied, 2026-12-25, 311 CPU-seconds). trim_read's least step falls from 69.7 to 15.5 mV, so trim_step_split still catches it. The first error-free code moves from 1 to 3 and the guard split falls from 227.2 to 101.3 mV, still above 90 mV, so the model entry stayed a miss.

With the five column leaves drawn and extracted, the entry catches the fault. In the CI run of commit 360a3a4 (2026-12-26) the patched copy's first error-free code is 3 and its chosen code 5 at tt, ss, ff and sf, and the guard split falls to 99.4 mV at tt, 86.2 mV at ss, 95.3 mV at ff and 80.3 mV at sf, below 90 mV at ss and sf; trim_read's least step falls to 16.0, 15.3, 10.1 and 9.4 mV. signoff stopped the entry before the fs run finished, once the row had failed. The CI run of commit 7bbf964 (2026-12-26) gave the same four figures and finished fs too, with first error-free code 2 and 79.4 mV. The drawn leaves load the data lines and the sense amplifier's nodes (Column periphery drawn), so the split rises more slowly and the shrunk unit's 30 to 55 ps add less of it than on the schematic periphery. The pending row of the miss is removed, and the CI run failed on it because signoff fails a pending row under which nothing fails.

### Planted START fault

The second circuit fault takes START from EVAL, after its hold delay, instead of from the early clock NAND, which is how the first circuit made it. START stays qualified by the latched CE and read, so a write never fires SAE. The patch (tests/faults/start_from_eval.patch) changes the clock input of the START NAND to EVAL, and its entry expects first_code to fail. It was checked on a copy of the final tree with the patch applied, by `signoff sim signoff/sram32x4.toml model --corner C -j 1` at the five corners (runs fault-start-C, 2026-12-25).

| Corner | CLK to START, clean and with the fault (ns) | Split at code 0 (mV) | Errors at code 0 | First error-free code | first_code row | trim_code0_split row | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.134, 0.390 | 314.8 | 0 | 0 | fails | fails | 276 |
| ss | 0.194, 0.596 | 266.5 | 0 | 0 | fails | fails | 285 |
| ff | 0.101, 0.297 | 322.3 | 0 | 0 | fails | fails | 343 |
| sf | 0.155, 0.472 | 240.8 | 0 | 0 | fails | fails | 338 |
| fs | 0.169, 0.499 | 297.1 | 0 | 0 | fails | fails | 299 |

SAE comes 196 to 402 ps later, code 0 reads right with 241 to 322 mV of split, and the search's first error-free code becomes 0 at every corner, so the row catches the fault everywhere with no listed miss. The guard split stays at 182 to 300 mV, so guard_split alone would not have seen it. With the column leaves drawn, the CI run of commit 7bbf964 gave first error-free code 0 at every corner with the patch, and guard splits of 146.6 to 253.1 mV. The entry then reran the model bench at five corners, about 26 CPU-minutes; since K1 it runs it at fs alone (Both circuit faults on the drawn row side).

### Both circuit faults on the drawn row side

Since the fault entries were aimed at one-corner rows (K1 of the design review), each circuit fault is tried on the model bench at fs alone: the unit fault on model_step_split and, in its second entry, model_guard_split, and the START fault on model_first_code. Each patch now changes the layout script of its drawn leaf as well as its schematic (layout/sae_delay.py and layout/control.py), with build = "make gds", so the patched leaf is drawn again and extracted. On copies of the final tree with each patch applied, `make gds` and `signoff run signoff/LEAF.toml --only lvs` matched the patched leaf to its patched schematic, and the model bench at fs (`signoff sim signoff/sram32x4.toml model --corner fs -j 1`, runs fault-sae_unit_switch_to_vss-model-fs and fault-start_from_eval-model-fs, 2026-12-26) gave:

| Fault | Split at code 0 to 7 (mV) | Least step (mV) | Guard split (mV) | First error-free code | Rows it fails |
|---|---|---|---|---|---|
| none (sheet-model-fs) | 0.2, 91.3, 202.3, 295.1, 420.2, 568.1, 688.7, 784.5 | 92.7 | 203.8 | 1 | |
| unit switch on VSS | -0.2, 25.8, 61.4, 92.5, 135.3, 178.0, 220.3, 256.7 | 31.1 | 66.8 | 1 | model_step_split, model_guard_split |
| START from EVAL | 315.2, 541.8, 682.3, 774.3, 847.1, 893.3, 923.2, 947.1 | 23.0 | 367.1 | 0 | model_first_code, model_step_split |

The unit fault's guard split is 23.2 mV below its limit at fs, against 10.6 mV before sae_delay was drawn (run k1-fault-model-fs), so the guard entry stays aimed at fs. The START fault reads code 0 right with 315 mV of split and is the fault that moves a model figure, the first error-free code. The entries in CI are in Run times.

## Macro runs on the extracted array

Each run is `signoff sim signoff/sram32x4.toml macro --corner C -j 2` on 2026-12-25 at trim code 4 with the extracted array, runs x-macro-C, with ten runs sharing the eight cores, from the operating point and with a 0.2 ns largest step. The sf run at -40 C stopped at the first clock edge (below) and the ss run at -40 C was stopped before it finished. The deck now starts from zero, so the CI run holds the figures of the final deck at every corner. The last five time columns are the slowest read's path from CLK falling, in ns: EVAL up, the wordline up, SAE up, the first SA output resolved and Q at 90 %.

| Run | Errors | access_ns | split_mv | wl_overlap_pct | EVAL | wordline | SAE | sense | Q | Iterations | Timepoints | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.158 | 277.1 | 1.69 | 0.317 | 0.451 | 0.661 | 0.742 | 1.158 | 79,720 | 19,968 | 1680 |
| tt_temp_125 | 0 | 1.181 | 246.4 | 1.86 | 0.329 | 0.471 | 0.666 | 0.758 | 1.181 | 78,484 | 19,783 | 1846 |
| ss_temp_125 | 0 | 1.848 | 236.0 | 1.67 | 0.488 | 0.705 | 1.033 | 1.178 | 1.848 | 77,451 | 18,565 | 1672 |
| ff | 0 | 0.839 | 256.2 | 2.22 | 0.244 | 0.342 | 0.476 | 0.540 | 0.839 | 78,821 | 20,477 | 1423 |
| ff_temp_125 | 0 | 0.839 | 256.2 | 2.22 | 0.244 | 0.342 | 0.476 | 0.540 | 0.839 | 78,821 | 20,477 | 1420 |
| sf_temp_125 | 0 | 1.431 | 200.4 | 2.04 | 0.388 | 0.563 | 0.810 | 0.924 | 1.431 | 75,087 | 18,690 | 1509 |
| fs | 0 | 1.468 | 260.5 | 1.72 | 0.399 | 0.574 | 0.831 | 0.945 | 1.468 | 73,897 | 18,151 | 1338 |
| fs_temp_125 | 0 | 1.468 | 260.5 | 1.72 | 0.399 | 0.574 | 0.831 | 0.945 | 1.468 | 73,897 | 18,151 | 1368 |

The CI run of commit 8dd879a made the same six runs with the final deck (from zero, 0.2 ns largest step), read here with the wordline overlap taken after the start-up cycle:

| Run | Errors | access_ns | split_mv | wl_overlap_pct | EVAL | wordline | SAE | sense | Q | Iterations | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.158 | 277.1 | 1.69 | 0.317 | 0.451 | 0.661 | 0.742 | 1.158 | 79,822 | 1027 |
| ss | 0 | 1.845 | 258.1 | 1.51 | 0.475 | 0.690 | 1.043 | 1.176 | 1.845 | 83,798 | 1063 |
| ss at 125 C | 0 | 1.848 | 236.0 | 1.67 | 0.488 | 0.705 | 1.033 | 1.178 | 1.848 | 77,649 | 985 |
| ff | 0 | 0.839 | 256.2 | 2.22 | 0.243 | 0.342 | 0.476 | 0.541 | 0.839 | 78,874 | 1032 |
| sf | 0 | 1.459 | 246.3 | 1.86 | 0.383 | 0.566 | 0.835 | 0.940 | 1.459 | 84,437 | 1053 |
| fs | 0 | 1.468 | 260.5 | 1.72 | 0.399 | 0.574 | 0.831 | 0.945 | 1.468 | 73,957 | 956 |

### Macro at ss on the moved wires

The macro command at ss on the final netlists (`signoff sim signoff/sram32x4.toml macro --corner ss -j 1 --out build/runs/a-macro-ss`, 2026-12-25) ran the search, which chose code 3 at both temperatures, and then the macro deck at that code. Every row of the run was met.

| Run | Errors | access_ns | split_mv | Model access (ns) | access_error_pct | wl_overlap_pct | EVAL | wordline | SAE | sense | Q | Macro deck CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C | 0 | 1.803 | 252.6 | 1.791 | 0.66 | 1.52 | 0.469 | 0.684 | 1.008 | 1.141 | 1.803 | 1007 |
| ss, 125 C | 0 | 1.800 | 229.8 | 1.771 | 1.64 | 1.72 | 0.484 | 0.702 | 0.994 | 1.147 | 1.800 | 821 |

Against the CI run of commit 36f74b5 at code 4, the access fell from 1.846 to 1.803 ns at -40 C and from 1.848 to 1.800 ns at 125 C. EVAL and the wordline come 6 and 8 ps earlier on the lighter EVAL wire (0.475 and 0.692 ns in that run), and SAE 34 ps earlier at code 3 with the longer unit than at code 4 with the old one. The whole command took 2,389 CPU-seconds for both temperatures.

### Where the access goes at ss

The slowest read of the ss run at 125 C (run x-macro-ss, ss_temp_125, the same as in the CI run) took 1.848 ns from CLK falling to Q at 90 %, against the access goal of 1.5 ns. It splits as follows.

| Step | Time (ns) | Share |
|---|---|---|
| CLK falling to EVAL up (clock buffer, latch close, hold delay) | 0.488 | 26 % |
| EVAL to the wordline up (predecode, row gate, driver) | 0.217 | 12 % |
| Wordline to SAE up (replica, four units at code 4, SAE driver) | 0.328 | 18 % |
| SAE to the first SA output resolved | 0.145 | 8 % |
| SA output to Q at 90 % (output latch, buffer, kit inverter load) | 0.670 | 36 % |

The output stage and the EVAL hold delay take 62 % of the time, and the trim window only 18 %. The goal of 1.5 ns needs about 0.35 ns from the output latch and buffer or from the hold delay, because the chosen code cannot come down by more than a unit or two. At -40 C the CI run gives 1.845 ns, split the same way within 25 ps a step.

## Standby stretch

The standby stretch row (0.5 uA at ff, 1.32 V, 125 C, clock stopped high, CE low) read 4.45 uA on the tree of commit a96974f, before the column leaves were drawn, and read 4.38 uA with them drawn and extracted (Column periphery drawn, Standby with the long PMOS in two leaves); with all nine leaves drawn it reads 4.05 uA (Row side drawn, Standby with the long PMOS in every leaf). Each block was given its own supply source in a copy of the standby deck, and each device's current was taken from its terminal currents, on the tree of commit a96974f at code 4 with Q, A, D and WE at 0 (about 98 CPU-seconds a run). The block currents add up to the measured 4.451 uA.

| Block | Current (nA) | Largest parts |
|---|---|---|
| Array | 1164 | about 9.1 nA a cell |
| sae_delay | 832 | seven unit restoring PMOS (275), eight merge PMOS (170), unit switches (130), SAE driver PMOS (121), TRIM decode (75) |
| row_decoder | 820 | sixteen wordline-driver PMOS (437), predecode drivers (181), address latches (83), predecode NAND2s (72) |
| control | 548 | EVAL driver PMOS (98), PCHB NAND PMOS (102), WEN driver (51), clock buffer (51), latch outputs (45), START driver (33) |
| write drivers | 496 | data-line pull-downs on precharged lines (215), their gate drivers (170) |
| output buffers | 369 | Q driver PMOS with Q at 0 (109), hold latch and dummy (97), enable driver (77), delayed-SAE chain (61) |
| sense amplifiers | 185 | output PMOS (122), tails (57) |
| column mux and precharge | 39 | |

At ff, 125 C and 1.32 V, a 1 um PMOS at zero gate voltage leaks 15.1 nA at 0.13 um, 8.4 at 0.15, 4.2 at 0.2 and 2.4 at 0.3 um, while its current at ss halves from 0.13 to 0.3 um. An NMOS leaks more as it gets longer (7.1 nA at 0.13 um, 21 at 0.2, 37 at 0.3, 46.5 at 0.5), from the reverse short-channel effect, so only stacking helps the NMOS. Two devices in series leak 1.57 nA (NMOS) and 4.58 nA (PMOS).

Three attempts were made on copies of the tree of commit a96974f, each building on the one before.

| Attempt | Change | Standby, array, periphery (uA) | Binding rows run |
|---|---|---|---|
| base | | 4.451, 1.164, 3.288 | |
| 1 | PMOS at 0.3 um on nodes that switch only while CLK is high or stay static (latches, select drivers, LE complements, predecode, mux select complements, write data latch, TRIM decode); the PCHB NAND's untimed pull-up cut to 0.5 by 0.3 um | 3.976, 1.164, 2.812 | decoder at ss and ff met (latch_gap 0.156 and 0.088 ns); trim_read at ss met (least step 49.9 mV) |
| 2 | plus a 16 um header gated by LE on the sixteen wordline-driver PMOS | 3.597, 1.164, 2.433 | trim_read at ss missed trim_step_split (43.0 mV), because the wordline came about 9 ps later |
| 3 | plus an 8 um header gated by START on the seven unit pull-ups, longer units, and a 3 um header gated by LE on each write driver's gate drivers | 3.244, 1.164, 2.081 | trim_read met at all five corners (least step 50.2 mV at ss); sense at ss, retention at ff and the macro at ss met (access 1.886 and 1.892 ns against 1.845 and 1.848); power at tt 182.5 uW against 170.9 |

None of the three reaches the stretch goal, because the array alone draws 1.16 uA against 0.5 uA, and the cell is not changed for a stretch row. The best figure, 3.24 uA, is from attempt 3 on a copy (runs sb-a3b-C). It is not taken into the design: its idle unit-header rail floats up to 1.39 V at ss, -40 C, about 0.3 V above VDD, it adds 41 ps of access at ss and 11.5 uW at tt, the sae_delay fault's least step rises from 14.7 to 35.9 mV at ss, and each attempt would need the whole corner set run again. Attempt 1 alone gains 0.48 uA with the fewest side effects and is the one to take up when the periphery is next changed. The row stays printed with the committed design's figure, and signoff/pending holds it with the best figure.

## Crossings

The short benches ran once at the crossings of the specification's ranges (slow and cold at 1.32 V, fast and hot at 1.08 V, slow with best-case wires and fast with worst-case wires) with `make crossings`, outside CI. The crossings notes hold every figure and failure. In short:

- Every row met at every crossing where it ran: read_snm, sa_offset, offset_repeat, decoder_rows, latch_gap, precharge_restore, sae_monotonic, trim_code0_split and trim_step_split (least 51.5 mV at slow_bcs), retention at fast_hot_low at code 4, and power at fast_wcs at code 4 (237.0 uW). The decoder, sense and write runs were made before the START and output latch changes and were not run again. The sae_delay, trim_read, precharge, retention and power runs are of the final circuit.
- Failures met on the way: the precharge probe lost with the wire segments, the preset lost on the extracted array, retention at code 0 after the trim window moved, and a cold operating point at slow_bcs that needed source stepping. Each was mended or explained there.
- The standby stretch goal is missed at fast_hot_low (3.60 uA) and fast_wcs (4.24 uA), as at ff.
- Finding F5: the macro deck cut to 30 ns and the retention deck ran through without the 1 Tohm shunt at fast_hot_low and ff. The 27 nodes that the shunt moves at the cold crossing are stack nodes that drive no gate. The shunt stays in the macro and retention benches with that reason.

## Macro runs of the first circuit

Each run below is `signoff sim signoff/sram32x4.toml macro --corner CORNER` on 2026-12-25, on the schematic netlists at trim code 0, with the node shunt in place. Every corner also ran at 125 C, which is the same point for ff and fs. The CPU times were taken with eight runs sharing the machine's eight cores.

| Corner | Errors | access_ns | split_mv | wl_overlap_pct | Iterations | Timepoints | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 0 | 1.220 | 426.8 | 0.857 | 107,770 | 34,967 | 1156 |
| tt, 1.2 V, 125 C | 0 | 1.253 | 404.0 | 0.936 | 104,090 | 34,579 | 1128 |
| ss, 1.08 V, -40 C | 0 | 1.922 | 349.1 | 0.772 | 106,120 | 33,230 | 1168 |
| ss, 1.08 V, 125 C | 0 | 1.915 | 357.5 | 0.834 | 101,190 | 32,381 | 1076 |
| ff, 1.32 V, 125 C | 0 | 0.886 | 413.0 | 1.117 | 106,380 | 35,614 | 1193 |
| sf, 1.08 V, -40 C | 0 | 1.540 | 343.9 | 0.950 | 108,470 | 34,292 | 1168 |
| sf, 1.08 V, 125 C | 0 | 1.507 | 327.8 | 1.018 | 97,969 | 32,732 | 1113 |
| fs, 1.08 V, 125 C | 0 | 1.554 | 426.4 | 0.862 | 100,500 | 32,844 | 1050 |

The typical run of review finding R8 took 107,770 transient iterations and 34,967 timepoints in 1156 s of CPU, within the bench's 45-minute limit. An earlier typical run without the shunt gave 107,670 iterations, 34,964 timepoints and 1063 s with the same figures.

The retention bench (`signoff sim signoff/sram32x4.toml retention --corner CORNER`, 2026-12-25) read all 128 bits back after the 20 us park with no error at tt, ff and fs (retention ff: 58,011 iterations, 640 s of CPU). With the Q loads on their own supply, the power bench at tt (`signoff sim signoff/sram32x4.toml power --corner tt`, 2026-12-25) gave 176.8 uW for read 1, 166.5 for read 0, 155.8 for write 1 and 140.7 for write 0, 159.9 uW on average. The standby bench gave 0.0180 uA at tt (array 0.0047, periphery 0.0133) and 4.13 uA at ff (array 1.17, periphery 2.96), so the standby stretch goal of 0.5 uA is missed at ff by the array alone. The macro and retention runs above were made with the loads on VDD, which those benches do not measure.

The partition script, run on the typical macro run above, prints the wordline delay to the far column as 0.2 ps and the bitline delay to a 100 mV split as 87.4 ps. Its equations give 0.05 ps and 15 ps for the built 16 by 8 array and choose 32 columns by 4 rows for 128 bits. The bitline figure of the equations is low, because they take the full read current into the bitline capacitance alone. The simulated delay runs from the wordline at half VDD, so it also holds the rest of the wordline's rise, and the split is read at the sense amplifier behind the column mux and the data line.

## Run times

Three CI runs carry the column leaves, each `.ci/run` on a fresh clone with shared/ beside it and an empty HOME on eight cores, on 2026-12-26; the runs of commits 071404a and 7bbf964 were timed with `time`. They printed the same 584 values on the macro's configuration.

| CI run of commit | Wall (s) | CPU-minutes (user and system) | Spec group (s) | Faults (s) | End |
|---|---|---|---|---|---|
| 360a3a4 | 3551, the landing's CI | not recorded | 1857, a run here on a fresh clone | 1580, the landing's CI | SIGNOFF FAIL on sram32x4, a pending row whose fault was caught; sram_array and write_driver not run |
| 071404a | 3857 | 331.6 (329.3 and 2.2) | 2065 | 1691 | every configuration PASS or OPEN |
| 7bbf964, offset decks on the shorter timeline | 3077 | 270.2 (268.2 and 2.0) | 1739 | 1262 | every configuration PASS or OPEN |

In the run of commit 7bbf964 each macro command took 965 to 1083 s from its folder's first to last file, of which the macro deck 695 to 805 s; each model command 243 to 262 s, the production command 407 s, the retention runs 278 and 261 s, power 65 s and standby 27 s of ngspice analysis, and the 250 offset samples 9.2 s each. The three fault entries on the model bench ran their 15 model commands at once, 316 to 727 s each in the run of commit 071404a. The macro commands are faster than in the run of commit 36f74b5 (1354 to 1491 s) since the deck runs KLU. The whole of CI is still over its budget of 220 CPU-minutes and its aim of 30 minutes on 8 cores, and the row ci_cpu_budget stays open with these figures. Against the run of commit 36f74b5 below, CI has gained the START fault's entry (about 26 CPU-minutes) and the drawn leaves, which add about 13 % on the same benches (CPU of the drawn column leaves); the offset decks' shorter timeline took 61 CPU-minutes off between the runs of 071404a and 7bbf964.

### CI runs with the row side drawn

Two CI runs carry all nine leaves, each `.ci/run` on a fresh clone with shared/ beside it and an empty HOME on eight cores, on 2026-12-26, timed with `/usr/bin/time -f '%U %S %e'` around `.ci/run`.

| CI run of commit | Wall (s) | CPU-minutes (user and system) | Spec group of sram32x4 (s) | Faults (s) | End |
|---|---|---|---|---|---|
| 1fdc72b | 2301 | 216.0 (214.0 and 2.0) | 1727 | 276 | SIGNOFF FAIL on sram32x4: the retention deck stopped at ff (design failure Retention deck stopped at ff on the first read after the park); the partition script not run |
| 3106ed7 | 2345 | 228.0 (226.0 and 2.0) | 1775 | 269 | every configuration PASS or OPEN; sram32x4 OPEN on the bitcell fault's listed miss |

The faults group fell from 1262 s to about 276 s, because each circuit fault now reruns one model command at fs (K1), and the three entries run side by side. The spec group is about as long as before (1739 s for commit 7bbf964): the macro commands grew with the row side's extraction and the 0.2 ns step, and the fifteen model commands of the old aiming are gone.

### CPU a run and runs in CI

The macro command prints and judges the trim rows (trim_code0_split, trim_step_split, first_code and guard_split) at the five corners, from the trim_read run, offset draw and search it makes before its macro deck. The model bench keeps three rows at fs alone (model_step_split, model_guard_split and model_first_code) with the same figures and limits, and the three circuit fault entries are aimed at them, so the clean run makes one model command and each entry one more. signoff runs a bench only where a row uses it, so the sense and write benches are not run in CI.

The table is from the final CI run (commit 3106ed7). signoff records only wall times, so each item's seconds are the span of its run folder in that run, first to last file (for a fault, its copy's folder), with eight runs sharing the eight cores; such a span equals the CPU only while each run has a core to itself. Where a command was also timed with `/usr/bin/time` on 2026-12-26 (user and system time of that one command, one ngspice thread, while other runs shared the cores), that figure is given beside it. The CPU of CI as a whole is the figure `/usr/bin/time` measured around `.ci/run`.

| Item | Runs in CI | Span in CI, each (s) | Timed with /usr/bin/time (s) | In CI (min) |
|---|---|---|---|---|
| macro command (trim_read, 10-sample offset draw, search, macro deck at 0.2 ns) | 6: five corners and ss at 125 C | 1038 to 1121 | 2016.6 for tt and tt at 125 C with the 0.5 ns step (run cpu-macro-tt) | 109.5 |
| model command (trim_read, offset draw, search) | 1: fs | 248 | 253.9 (run cpu-model-fs) | 4.1 |
| production command | 1: sf at 125 C | 418 | | 7.0 |
| offset, a sample | 250: 50 at each corner | 8 to 12, 9.2 on average | | 38.2 |
| snm, a sample | 250 | 0 to 1, 0.5 on average | | 2.0 |
| retention | 2: ff, fs | 323, 324 | | 10.8 |
| decoder | 5 | 149 to 160 | | 12.7 |
| sae_delay | 5 | 102 to 124 | | 9.4 |
| power | 1: tt | 76 | | 1.3 |
| standby | 1: ff | 37 | | 0.6 |
| precharge | 5 | 13 to 16 | | 1.2 |
| flow | 1 | 82 | | 1.4 |
| logic | 1 | 0.4 | | 0.0 |
| fault bitcell_pulldown_access_width: `make gds`, then read_snm | 1 gds and 250 snm samples | 146 | | 2.4 |
| fault sae_unit_switch_to_vss: `make gds`, model_step_split | 1 model command at fs | 262 | | 4.4 |
| fault sae_unit_switch_to_vss_model: `make gds`, model_guard_split | 1 model command at fs | 266 | | 4.4 |
| fault start_from_eval: `make gds`, model_first_code | 1 model command at fs | 268 | | 4.5 |
| fault trim_search_one_guard: logic_bench | 1 logic run | 1 | | 0.0 |
| leaf configurations, each with DRC, LVS and its rows at tt, ss and ff (sum of signoff's check times) | sram_array with its fault 39.1, precharge 7.5, column_mux 9.9, write_driver 10.1, sense_amp with its fault 26.3, output_buffer 9.5, row_decoder 18.2, control 74.6, sae_delay 132.3 | | 169.2 for control (run cpu-leaf-control) | 5.5 |
| pytest, rules, partition, netlist check, `make gds` | 1 each | under 10 each | | 0.5 |
| Total | | | | 219.9 of span |

The items add up to 219.9 minutes of span against 228.0 CPU-minutes measured for the whole run; the spans leave out signoff's own work between runs (netlisting, extraction of each copy, reading the results), which the measured figure holds. CI is 8.0 CPU-minutes over its budget of 220, so the row ci_cpu_budget stays pending with the measured figure. The macro commands take almost half (109.5 minutes for six points, each a trim_read, an offset draw and a macro deck) and the 250 offset samples 38.2; against the plan's expectation of about 218 with the row side extracted, the extraction made the decoder bench about twice as long (139 to 153 s a corner against 69 to 76 s), the 0.2 ns step of the macro deck added about 7 minutes (each macro deck's own time, a wall figure, was 744 to 831 s in CI against 666 to 758 s at 0.5 ns in runs row-macro-C), the tighter tolerance of the retention deck about 1.5 minutes (323 and 324 s against 281 s at fs in the CI run of commit 1fdc72b), and the new leaf configurations of the row side 3.8 minutes. On a 2-core machine the measured figure would take at best about 114 minutes of wall time, if both cores were busy with CI all through, which leaves almost nothing of CI's 120-minute limit. The run took 39 minutes on 8 cores against CI's aim of 30.

signoff records no CPU. A run's output folder (build/signoff/NAME/, and build/signoff/NAME/faults/FAULT/run/ for each fault copy) holds only wall times, which equal the CPU only while each run has a core to itself:

- The seconds of each check, from report.json: `python3 -c 'import json; r = json.load(open("build/signoff/sram32x4/report.json")); print({name: check["seconds"] for name, check in r["checks"].items()})'`.
- ngspice's own times in each run's log: `grep -rH "Total elapsed time\|Total analysis time" --include=run.log build/signoff/sram32x4/spec`. Only the decks with `rusage all` (macro, trim_read, retention) or without a control section (power, standby) print them. On this machine's ngspice both lines are wall time: a sense deck pinned to one core beside a busy loop took 19.3 s of user time and printed 38.69 s elapsed and 37.85 s of analysis, against 38.7 s of wall time. The macro command's tran_cpu_s is the same wall figure.
- The span of a run folder, first to last file: `find build/signoff/sram32x4/spec/model/fs -type f -printf '%T@\n' | sort -n | sed -n '1p;$p'`.

The CPU of CI as a whole is therefore taken with `/usr/bin/time -f '%U %S %e'` around `.ci/run`, and the CPU of one item with the same around its `signoff sim` or `signoff run` command.

### CI run of commit 36f74b5

The CI run of commit 36f74b5 on 2026-12-25 (`.ci/run` on a fresh clone with shared/ beside it and an empty HOME, eight cores, timed with `time`) took 2876 s from start to end and 237.1 CPU-minutes (235.5 user and 1.6 system). It ended SIGNOFF OPEN on sram32x4, with only the two listed fault misses open, and SIGNOFF PASS on the array. Two ngspice runs of a standby study shared the cores for its first 20 minutes. The spec group took 2131 s and the faults 710 s. The table gives each run's wall time from its folder's first and last file, and the macro deck's own elapsed time.

| Bench | Runs | Wall a run (s) | Of which the macro deck (s) |
|---|---|---|---|
| macro (trim_read, offset draw, search, macro deck) | 6 | 1354 to 1491 | 1064 to 1179 |
| model (trim_read, offset draw, search) | 5 | 265 to 290 | |
| production (trim_read and offset draw at 1.2 V, 25 C, search, trim_read at the end) | 1 | 363 | |
| retention | 2 (ff, fs) | 271 and 262 (ngspice analysis) | |
| power | 1 (tt) | 64 (ngspice analysis) | |
| standby | 1 (ff) | 27 (ngspice analysis) | |

The longest run, the macro command at ss, took 24.9 minutes, under the 30 minutes a run. The whole of CI is over its budget of 220 CPU-minutes by about 17 minutes. The six macro commands take about 140 of the 237 CPU-minutes, and the two entries of the sae_delay fault rerun the model bench at five corners each, about 47 more. The retention runs fell from 1,180 to about 270 s each with the 5 ns largest step. What was tried on the macro deck is in the table below (Solver options for the CPU budget). The next step is the macro deck itself, because a macro command at 0.2 ns or 0.5 ns still costs 17 to 19 CPU-minutes under load.

### CPU of the drawn column leaves

The CPU the five column leaves add was measured on two clones of commit 071404a on 2026-12-26, one as committed (A) and one with the five leaves' layout keys taken out of signoff/sram32x4.toml (B), so that B simulates their schematics with the same top-level wires. Each run is `signoff sim signoff/sram32x4.toml BENCH --corner tt -j 1 --out build/runs/ab-BENCH-tt` under `/usr/bin/time`, with at most five runs sharing the eight cores; the CPU is user and system time of the whole command. A third clone (C) holds the offset deck with the shorter timeline below.

| Bench at tt | A, leaves extracted (CPU-s) | B, leaves on schematics (CPU-s) | Added by the leaves | C, shorter offset timeline (CPU-s) |
|---|---|---|---|---|
| macro command, 25 and 125 C (trim_read, offset draw, search, macro deck at each) | 1906.5 | 1799.8 | 5.9 % | |
| model command (trim_read, 10-sample offset draw, search) | 320.7 | 268.1 | 19.6 % | |
| offset, 50 samples | 699.2 | 514.4 | 35.9 % | 424.8 |

The macro deck itself costs 661 s against 658 s, and trim_read 161 s against 155 s, so the leaves cost little where the array dominates. The offset deck pays most: a sample's 26 transients each hold the extracted sense amplifier and output latch, 14.0 s a sample against 10.3 s. Over CI's 250 offset samples, 27 ten-sample draws inside the macro, model and production commands, and the trim_read runs, the leaves add about 39 CPU-minutes, some 13 % of CI.

Each offset transient held SAE low for its first 1 ns with a 2 ps step, although nothing moves before SAE rises, because every transient starts from the operating point of the levels under trial. SAE now rises 0.2 ns in and the transient ends 0.55 ns after the edge, as before. On clone C the 50 samples at tt gave the same offset in every sample as A, to the printed digit (sigma 7.557 mV), in 39 % less CPU, and the sense amplifier's two-state deck gave the same systematic offset at tt (-0.171 mV, run states-short-tt). Over CI that saves about 48 CPU-minutes, more than the leaves add.

### Runs of the wire move and the re-centred unit

Each run below is `signoff sim CONFIG BENCH --corner C -j 1 --out build/runs/NAME` on 2026-12-25, one ngspice thread each, at most three at a time while other work shared the machine. The CPU is that of the signoff process and its children, and the runs marked wall had no CPU count, so their wall time is given. The rows each run judges were all met, except where a planted fault was meant to fail them.

| Runs | Tree | Figures | CPU a run (s) |
|---|---|---|---|
| a-j3-model-tt, -ss, -ff | wires moved, unit at 0.7 um | table in Unit re-centred | 265, 273, 260 (wall) |
| a-j3-sae_delay-tt, a-j3-decoder-tt, a-j3-sense-tt | same | sae_monotonic, decoder rows | 84, 78, 18 (wall) |
| try-w0.6, -w0.55, -w0.5, -w0.45 model at ss; try-w0.5, -w0.55 model at sf | copies with the unit's width changed | table in Unit re-centred | 280, 276, 282, 245; 246, 250 |
| model-params (tt), a-model-ss, -ff, -sf, -fs | final | table in Unit re-centred | 281, 285, 276, 318, 302 |
| fault-start-tt, -ss, -ff, -sf, -fs | final with the START fault | Planted START fault | 276, 285, 343, 338, 299 |
| fault-sae-ss | final with the unit fault | trim_step_split 15.5 mV, guard_split 101.3 mV | 310 |
| a-macro-ss | final | Macro at ss on the moved wires | 2389 for both temperatures |
| a-power-tt, a-standby-ff | final | 169.7 uW, 31.7 uW deselected; 4.45 uA | 62, 32 |
| a-sae_delay-tt, -ss, -ff, -sf, -fs | final | sae_monotonic met, least step 70.6, 119.9, 51.4, 99.0, 88.6 ps | 90, 96, 79, 82, 77 |
| a-decoder-tt, -ss, -ff, -sf, -fs | final | decoder_rows 0, latch_gap least 0.111 ns at ff | 69, 72, 72, 76, 74 |
| a-sense-ss, -fs | final | loser peak 68 and 290 mV | 21, 23 |
| a-production-sf | final | production rows at sf, 125 C: code 3, 0 errors, 198.6 mV | 419 |
| a-retention-ff | final | retention_ff: 0 errors | 254 |
| a-array_read-ss (signoff/sram_array.toml) | final | array_split 91.1 ps | 17 |

The START fault's entry adds about 26 CPU-minutes to CI, and trim_read grows from 20 to 21 cycles with its second CE-low cycle at the end. The macro command at ss, the longest run, took 1,007 and 821 s in its two macro decks against 1,064 to 1,179 s in the CI run of commit 36f74b5.

### Earlier runs

The CI run of commit 8dd879a on 2026-12-25 (`.ci/run` on a fresh clone with an empty HOME, eight cores) took 3193 s from start to end and 224.7 CPU-minutes of user time, with the extracted array in every macro run. It ended with SIGNOFF FAIL, on the wordline overlap read during the start from zero and on the bitcell fault (design failures below), and did not reach the array's own configuration. The table gives the sum of ngspice's elapsed time over each bench's runs in that run, where the deck prints it. The benches without a figure print no run statistics, and their share is the rest of the 224.7 minutes (about 50 CPU-minutes, mostly the 250 offset samples).

| Bench | Runs | Sum of run times (s) |
|---|---|---|
| macro | 6 (tt, ss, ss at 125 C, ff, sf, fs) | 6136 |
| retention | 2 (ff, fs) | 2361 |
| planted fault on the sae_delay units (trim_read) | 5 | 1008 |
| trim_read | 5 | 940 |
| power | 1 (tt) | 184 |
| standby | 1 (ff) | 55 |
| offset, snm, sae_delay, precharge, decoder, bitcell fault (snm) | 250, 250, 5, 5, 5, 250 | not printed |

Against the first circuit's 196 CPU-minutes and 28 minutes, the sae_delay bench fell from 1887 s to about 72 s a corner, and trim_read and its fault added about 33 CPU-minutes. The macro runs cost 1,000 to 1,060 s each against 1,050 to 1,190 s before, so the extracted array did not lengthen them by more than a fifth, but the retention runs grew from 1,099 to 2,361 s. CI is over its budget of 180 CPU-minutes and 30 minutes on 8 cores, which signoff/pending records.

### Largest internal step of the macro run

ngspice takes the .tran step as its largest internal step, so `.tran 50p STOP` walks the quiet half of every cycle in 50 ps steps. We ran the full macro deck at tt with the largest step raised to 0.5 ns (`.tran 50p STOP 0 0.5n`), on the schematic netlists at code 0 of the first circuit, with `signoff sim signoff/sram32x4.toml macro --corner tt -j 1` on 2026-12-25 while six other runs shared the cores. The figures held, so the macro deck keeps the larger step.

| Run | Errors | access_ns | split_mv | wl_overlap_pct | Iterations | Timepoints | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, 50 ps step (table above) | 0 | 1.220 | 426.8 | 0.857 | 107,770 | 34,967 | 1156 |
| tt, 0.5 ns step | 0 | 1.215 | 425.4 | 0.862 | 73,089 | 16,567 | 773 |
| tt at 125 C, 50 ps step | 0 | 1.253 | 404.0 | 0.936 | 104,090 | 34,579 | 1128 |
| tt at 125 C, 0.5 ns step | 0 | 1.252 | 400.5 | 0.935 | 66,757 | 15,379 | 765 |

The iterations fell to 0.64 to 0.68 of the 50 ps run, access moved by 5 ps or less and the split by 3.5 mV or less. The trim_read bench keeps the 50 ps step, because it reads splits of a few millivolts at code 0.

With the new SAE chain and the extracted array, the 0.5 ns step stopped the macro run at tt and at ss, 125 C (see Macro run stopped at the first clock edge, below), so the macro deck now takes 0.2 ns and starts from zero. On the first 30 ns of the macro deck at tt, 0.2 ns took 1,243 iterations and 321 timepoints against 2,184 and 710 with the 50 ps step (runs conv-d-tt and conv-b, copies of the macro deck cut to 30 ns, from the operating point).

### Solver options for the CPU budget

The macro deck of the CI run of commit 8dd879a at tt, on the extracted array at code 4, was cut to its first 300 ns (writes only) and to its first 700 ns (the 32 writes and 18 reads), and run with other options. The runs were plain ngspice in /tmp on 2026-12-25 while other runs shared the cores, so the CPU seconds compare only within a column. The last three columns are from the 700 ns runs: the worst access of the reads, the least split at SAE and the latest SAE after CLK falls.

| Options | 300 ns: iterations | CPU (s) | 700 ns: iterations | CPU (s) | Access (ns) | Split (mV) | SAE (ps) |
|---|---|---|---|---|---|---|---|
| gear, 0.2 ns, Sparse 1.3 (the deck as it was) | 14,399 | 176 | 36,496 | 515 | 1.158 | 282.0 | 661.0 |
| gear, 0.2 ns, KLU | 14,399 | 135 | | | | | |
| trap, 0.2 ns, Sparse | 12,319 | 149 | | | | | |
| gear, 0.2 ns, abstol 1e-10, vntol 1e-5 | 13,928 | 164 | | | | | |
| gear, 0.2 ns, trtol 20 | 11,466 | 140 | | | | | |
| gear, 0.5 ns, KLU | 12,936 | 123 | 33,664 | 363 | 1.148 | 282.0 | 659.2 |
| gear, 0.5 ns, KLU, trtol 20 | 10,513 | 105 | 27,071 | 298 | 1.114 | 237.6 | 626.9 |
| trap, 0.5 ns, KLU | 10,718 | 103 | 27,922 | 300 | 1.210 | 341.0 | 687.5 |
| trap, 0.5 ns, KLU, trtol 20 | 9,464 | 94 | lost a clock edge | | | | |

KLU takes the same iterations as Sparse in about three quarters of the time. The 0.5 ns step moves access by 10 ps and SAE by 2 ps. A looser truncation error and the trapezoidal rule each move SAE by 25 to 35 ps and the split by 45 to 60 mV, so neither was kept. The configuration now gives KLU to every deck, the macro deck takes 0.5 ns (and Sparse, see Macro deck stopped at sf under KLU; since all nine leaves were drawn it takes 0.2 ns again, see Macro deck stopped at ss on a read with all nine leaves), and the retention deck takes 5 ns as its largest step, so its 20 us park goes in long steps. The retention deck at ff with KLU and 5 ns read all 128 bits back in 27,159 iterations and 319 s, against 58,647 iterations in the CI run of commit 8dd879a (run R2 in /tmp). With the model in the macro command, each macro run also carries trim_read and the offset draw, about 280 CPU-seconds.

## Design failures

### Macro run too slow at tight tolerance

- Symptom: a 13-cycle copy of the macro deck at tt took 178 s of CPU with gear integration and reltol = 1e-4, so the full 141-cycle run would have needed about 32 CPU-minutes.
- Cause: the tight relative tolerance roughly doubles the Newton iterations a timepoint without changing any figure the bench reads.
- Fix: gear integration at ngspice's default tolerance for every run, which took 113 s for the same copy. Trapezoidal integration took 98.5 s, and gear was kept because it had carried the block benches through their timestep stops. The full typical run then took 1063 s of CPU.
- Run: 13-cycle copies of the macro deck at tt, outside signoff, 2026-12-25.

### Macro run stalled at ff

- Symptom: `signoff sim signoff/sram32x4.toml macro --corner ff` stopped at 2.6 ns with "timestep too small, trouble with node clk", at both ff temperatures, after 64 accepted timepoints.
- Cause: not isolated. The stop came in the first cycle, before the first clock edge, and the sense benches had met the same stop at -40 C, where series-stack nodes with both gates off float.
- Fix: a 1 Tohm shunt on every node (`.option rshunt=1e12`) in the macro and retention benches. An 8 ns copy of the ff deck ran through with either the shunt or reltol = 1e-4, and the shunt was chosen because it keeps the run time of the default tolerance. The two benches measure no supply current, and the shunt adds at most 1.3 pA a node. The power and standby benches do not carry it.
- Run: macro at ff, 2026-12-25, and 8 ns copies of its deck.

### Standby current from metastable output latches

- Symptom: the first standby run gave idd_ua = 235 at tt and 887 at ff, against the stretch limit of 0.5 uA.
- Cause: the operating point left both nodes of every output hold latch at mid-rail. The transient never read the macro before the measurement window, so the latches stayed balanced and their inverters conducted crowbar current.
- Fix: every macro-level bench starts the output latches at Q = 0 by .ic on the hold nodes. A real part reaches a definite state within its first read or from noise at power-up. Standby at tt then gave 0.0181 uA (array 0.0047, periphery 0.0134).
- Run: standby at tt and ff, 2026-12-25.

### Power measures failing with a control section

- Symptom: the power run was voided because its .meas param lines failed.
- Cause: with a .control section that calls run, ngspice evaluates the deck's .meas lines twice, and the param measures the second time refer to measures that are not yet set.
- Fix: the power and standby benches have no .control section. The transient runs from the .tran line and the measures are evaluated once.
- Run: power at tt, 2026-12-25.

### Partition test too loose to fail

- Symptom: the test that feeds the reference paper's figures to the partition script passed with a bitline capacitance 2.5 times the paper's.
- Cause: pytest's approx has a default absolute tolerance of 1e-12, and every capacitance in farads is far below it, so any value compared equal.
- Fix: the comparisons use a relative tolerance with abs = 0. The test then showed that the paper's bitline capacitance equation prints 9.83 fF while its own terms give 24.5 fF, the value its delay equation goes on to use. The script follows the terms, and the test gets the paper's choice of 4 columns.
- Run: pytest, tests of the partition script, 2026-12-25.

### SAE chain started two gates late

- Symptom: in the first integrated run, START rose two gate delays after EVAL had crossed the far end of its wire, so the SAE delay's base was longer than its replica wordline path by that much more.
- Cause: START was a NAND of the EVAL wire and latched WE, followed by a driver.
- Fix: START is a NOR of the EVAL NAND3 output and latched WE, in parallel with the EVAL driver, so the SAE chain starts with EVAL.
- Run: decoder at tt, 2026-12-25.

### Q loads counted as macro current

- Symptom: on reading the benches again, the power and standby figures were found to include the four kit inverters that load Q, because they sat on the same VDD source as the macro. Power at tt read 160.2 uW and standby at ff 4.15 uA.
- Cause: the shared harness placed the load inverters on VDD, so their switching and leakage were integrated with the macro's.
- Fix: the load inverters have their own supply, VDDQ. Power at tt is now 159.9 uW, and standby is 4.13 uA at ff and 0.0180 uA at tt. The energy to charge the load's gate through the Q driver still comes from VDD and is counted.
- Run: power at tt, standby at tt and ff, 2026-12-25.

### Code 0 leaves no read margin to find

- Symptom: at trim code 0 the macro run at tt gave split_mv = 427, far above the 90 mV the trim is meant to leave, so no code can fail.
- Cause: the SAE delay adds three multiplexers and its output gate to the replica wordline driver, about 0.3 ns more than the decoder's wordline path at tt.
- Fix: START is now a NAND of the buffered clock, latched CE and latched read, which rises about 95 ps after CLKB instead of after EVAL's hold delay. The chain is one line of seven equal current-starved units after the replica wordline driver and replica wordline, and a static decoder of TRIM picks the tap after k units for code k, so TRIM0, TRIM1 and TRIM2 switch in 1, 2 and 4 units and the delay rises by one unit a code by construction. Code 0 passes three gates from the replica wordline to the SAE driver (a tap NAND, a 4-input merge NAND and the output gate with START). The trim_read bench measures the result on the real path (Trim window, below).
- Run: macro at tt, 2026-12-25, and trim_read tt on the first circuit's chain (run trim-trim_read-tt-base): code-0 split 648 mV, SAE 271 ps after the split's onset.

### Pass-gate multiplexers in the SAE chain

- Symptom: with pass gates in place of the NAND multiplexers of each segment, the replica wordline to SAE time stayed at 289 ps against 283 ps (5 ps fine-step trace of the chain).
- Cause: each pass gate drove two junctions and a unit, about 50 ps a segment, and the slow ramp made the SAE gate take 81 ps.
- Fix: the tap chain above, with no multiplexer on the code-0 path.

### Short step from code 3 to code 4

- Symptom: the first tap chain gave an SAE step of 49 ps from code 3 to 4 at tt against 56 to 61 ps elsewhere, and 49 to 74 mV of split at ss against 97 to 133 mV.
- Cause: the merge NAND's pull-up also charges the stack nodes above the selected tap.
- Fix: minimum-width stack devices in the merge. The 3 to 4 step is still the least at ss (78 mV on the schematic array).

### Chain-alone traces and the trim_read bench disagree

- Symptom: the code-0 lead on the split's onset read about 20 ps smaller in trim_read (50 ps step) than in the chain-alone traces (5 ps step), 11 against 32 ps at tt in one pair of runs, and one trim_read run had fs at 2.3 ps of lead and 4.4 mV of code-0 split.
- Cause: the chain-alone deck has an ideal START and no data-line load, and the wordline of the real path rises later than the replica assumes.
- Fix: the final sizing was judged on trim_read at every corner only.

### Unit too close to a plain gate delay

- Symptom: with a 1 um switch and a 1.5 um restoring PMOS the bare gate pair was 40 ps of a 56 ps unit, and the planted fault (each switch on VSS past its starving device) still gave 69 mV a step at tt, so trim_step_split passed with the fault in.
- Cause: the starved part of the unit was too small a share of its delay.
- Fix: 2 um switch, 3 um restoring PMOS and 0.7 um tap NMOS, which give a bare pair of 31 ps in a 60 ps unit. The fault then gives 40.0 mV at ss and fails the row there. At tt it still gives 56.3 mV, because the data-line split rises about 2 mV/ps there, so any two-gate delay adds more than 45 mV. Review finding G4 holds only at the slow corners, which is where the row catches it.

### Checkerboard preset lost on the extracted array

- Symptom: with the array's layout named in the macro configuration, every bench that presets the array (power, retention, standby, trim_read) stopped with ".ic syntax error" once the preset named the extracted nodes, and a test deck showed that ngspice drops an .ic on a missing node with only a warning when another node of the line exists.
- Cause: the extraction is flat, so a cell's storage node is xcell_r0_c0_q, not the schematic's xcell_r0_c0.q.
- Fix: the preset names the extracted nodes only, so a run on the cell netlist stops instead of running unpreset. The power bench at tt then gave 177.1 uW on the extracted array, still at code 0 (run me-power-tt).

### Precharge bench probe lost with the wire segments

- Symptom: the precharge bench gave no figure on the array without wire segments (crossings runs cross1-precharge).
- Cause: it read the bitline at the row 15 end, a node of the old R and C segments.
- Fix: the extraction carries capacitance only, so the bench reads the bitline at its port.

### Losing SA output still high when the output latch opens

- Symptom: the sense bench (`signoff sim signoff/sram32x4.toml sense --corner C`, run me-sense at every corner on 2026-12-25) showed the losing SA output at up to 415 mV while the output latch was open at fs, and 133 mV at ff. The latch opened 75 ps before the loser fell back under 10 % of VDD at fs, so its set or reset stack was half open against the winner's (finding F6 of the design review).
- Cause: the output latch opens a fixed four inverters after SAE. At fs the NMOS latch of the SA pulls both outputs up before the slow PMOS lets the loser fall, so the loser's bump lasts longer than the fixed delay.
- Fix: each stack of the output latch takes a third device gated by the inverse of the other SA output, so the loser's stack is held off once the winner passes mid-rail. The stack devices went from 1.2 to 1.8 um to keep the set time. The sense bench now prints the loser's peak, its peak while the latch is open, and the lower of the two gates of the loser's stack while the latch is open (loser_stack_mv).

| Corner | Loser peak (mV) | Loser while open (mV) | Loser's stack, lower gate while open (mV) | SAE to Q before (ps) | SAE to Q after (ps) |
|---|---|---|---|---|---|
| tt | 126 | 53 | 53 | 405 | 422 |
| ss | 75 | 75 | 75 | 651 | 682 |
| ff | 207 | 105 | 64 | 297 | 309 |
| sf | 88 | 88 | 88 | 520 | 534 |
| fs | 320 | 294 | 212 | 516 | 542 |

The figures after the fix are from runs me-sense3 (tt, ss, ff, sf, fs). The fix costs 12 to 31 ps of SAE to Q on the sense bench.

### Macro run stopped at the first clock edge

- Symptom: with the largest internal step at 0.5 ns, the macro run on the extracted array at code 4 stopped with "Timestep too small, trouble with node clk" at 5.39 ns at tt and at 5.88 ns at ss, 125 C (runs x-macro-tt and x-macro-ss, 2026-12-25). With 0.2 ns the sf run at -40 C stopped the same way at 5.53 ns (run x-macro-sf). Cut to 30 ns at sf, the deck stopped at 5.53 ns with a 0.2 ns step and at 1.10 ns with 0.1 ns, and ran through with the 50 ps step and with 0.2 ns and reltol = 1e-4 (runs conv-b-sf, conv-d-sf, conv-e-sf, conv-f-sf).
- Cause: the operating point. At the cold corners dynamic gmin stepping fails and true gmin stepping leaves the stack nodes that only leakage holds (see the crossings notes) where the transient cannot follow them, and the first large step then fails. A stop at 1.1 ns, before any input moves, is not an edge problem. The trim_read deck at ss spent over 20 CPU-minutes in the same gmin stepping.
- Fix: the macro and trim_read decks start from zero (uic). The first cycle is idle, the macro writes every word before it reads it, and trim_read writes its word before its reads. Cut to 30 ns, the macro deck with uic ran through at tt, sf and ss at 125 C with both 0.2 ns (1,368, 1,581 and 1,330 iterations) and 0.5 ns (1,240, 1,430 and 1,244) as largest step (runs conv-g-C and conv-h-C). The deck keeps 0.2 ns. The full runs at every corner are those of the CI run (Run times).

### Wordline overlap read during the start from zero

- Symptom: the CI run of commit 8dd879a failed wordline_overlap at tt, ss and ff with 36.4 to 38.1 % of VDD, against 1.7 to 2.2 % in the runs from the operating point.
- Cause: the macro deck now starts from zero, so every wordline moves while the supply settles in the first cycle, and the measure took the whole run.
- Fix: the overlap is taken after the first cycle, which is idle. Read again from the raw files of that CI run, it gives 1.69 % at tt, 1.51 % at ss and 2.22 % at ff, and errors, access and split are unchanged.

### Bitcell fault not caught by read_snm

- Symptom: the CI run of commit 8dd879a failed the planted fault bitcell_pulldown_access_width: no read_snm item went from pass to fail.
- Cause: with the pull-down at the access width (cell ratio 1) the read SNM falls only to 104.3 mV, worst of 50 samples at fs, and 175.5 mV at tt (runs fb-fs and fb-tt, signoff sim of the snm bench on a copy with the patch), against 228.0 and 151.6 mV without it. The minimum pull-up and the 0.3 um access device keep the cell stable, so the 100 mV limit is not crossed.
- Fix: none. The cell is not made weaker and the limit is not eased, so the fault stays in and is listed in signoff/pending as a miss until a row that can see it is built.

### trim_read at ss stalled in its operating point

- Symptom: the trim_read run at ss on the extracted array had not finished after 30 minutes and gave no figure (run x-trim_read-ss, the first of that name), while the other four corners took 150 to 300 CPU-seconds. A copy of the run was still going after 18 CPU-minutes (run conv-tr-ss), as was one with a 0.2 ns largest step (conv-trd-ss). Cut to 6, 24 and 35 ns, the same deck was still in gmin stepping after 2 CPU-minutes, with and without the checkerboard preset.
- Cause: the operating point at -40 C (see Macro run stopped at the first clock edge).
- Fix: the deck starts from zero (uic). The full ss run then took 200 s (probe deck u.sp) and 299 s in run x-trim_read-ss, with a code-0 split of -0.26 mV and a least step of 51.4 mV.

### Crossing runs removed each other's project copies

- Symptom: the retention run at fast_hot_low stopped after 1 s with a Python FileNotFoundError from signoff (run cross-retention-fast_hot_low, first of that name).
- Cause: two crossings runners were started at once, and each rebuilds the scaled project copies under build/crossings, so one removed the tree the other was using.
- Fix: one runner at a time. The retention run made again alone read all 128 bits back (crossings notes).

### Wrong-bit count of the model off by a factor

- Symptom: a short Icarus test of the model read 3 wrong bits in one read and counted 12.
- Cause: Icarus 13 gives a wrong result for `wrong_bits += $countones(value ^ stored)` on an int.
- Fix: the bits are compared one at a time in a loop. The same test then counted 3.
- Run: Icarus test of model/sram32x4.sv with a hand parameter file, 2026-12-25.

### Parameter names not matched in the model

- Symptom: the model stopped at time 0 on a valid parameter file, and vvp printed operand width mismatches for every name.
- Cause: Icarus 13 does not compare string variables in a case statement.
- Fix: the parameter names are matched with an if chain on string equality.
- Run: the same Icarus test, 2026-12-25.

### Macro deck stopped at sf under KLU

- Symptom: with KLU in the configuration's options, the macro deck at sf, -40 C stopped at 0.33 ns with "Timestep too small, trouble with node clk" (run m-macro-sf). The same deck with Sparse 1.3 ran through, with both 0.5 and 0.2 ns as its largest step, and KLU stopped at the same time with either step. An initial condition on CLK did not help (30 ns copies of that deck, /tmp runs a to f).
- Cause: the start from zero at -40 C. The two solvers pivot differently, and the first large step from the all-zero state fails under KLU. trim_read starts from zero too, and ran through under KLU at all five corners (runs sheet-model-C).
- Fix: the macro deck sets `.option sparse` after the configuration's options. The other decks keep KLU. This was undone when the column leaves were drawn (Macro deck stopped at ss under Sparse).

### Macro deck stopped at ss under Sparse

- Symptom: with the five column leaves extracted, the macro deck at ss, -40 C stopped at 1.09 ns with "Timestep too small, trouble with node clk", before any input moved (run close-macro-ss, 2026-12-26). ss at 125 C and the other four corners ran through.
- Cause: the start from zero at -40 C again (Macro deck stopped at sf under KLU), now under Sparse 1.3 on the larger netlist. Cut to 12 ns, the deck stopped the same way with a 0.2 ns largest step, and ran through under KLU and under Sparse with reltol = 1e-4 (/tmp runs a to e, copies of that run's deck).
- Fix: the macro deck takes the configuration's KLU again. On the whole deck KLU ran through at all six points with the same iterations and the same figures as Sparse at the five that Sparse finished, in about 30 % less CPU (for example 720 against 1068 s at tt, copies of the close-macro-C decks in /tmp). Sparse with reltol = 1e-4 had not finished ss after 20 minutes and was stopped.

### Power grid rings did not fit the trim search block

- Symptom: the flow stopped in the power grid with PDN-0351 (rings 6.4 by 5.9 um too big) with a core margin of 10 um.
- Cause: the platform's ring needs the margin it was set up with.
- Fix: the platform's margin of 17.5 um.
- Run: the first flow run of the trim search on a copy of the tree in /tmp, 2026-12-25; its log was not kept in the project.

### Flow slacks read as zero

- Symptom: the first timing script printed all four slacks as 0.0000, which would have met the slack rows whose limit is 0.
- Cause: OpenSTA's worst slack is in seconds and was printed with four decimals.
- Fix: the slack is scaled to ns, and the figure script refuses a slack that is not finite or above 100 ns, since an unconstrained design reports infinite slack. OpenSTA here has no -corner on report_worst_slack, so each timing session loads one corner, and its fanout violation count crashed unless report_check_types ran first.
- Run: the first timing script on the routed trim search in a copy of the tree in /tmp, 2026-12-25; tests/test_flow_figures.py now holds the refusals.

### Trim search compared Q in its own cycle

- Symptom: with Q allowed 2.5 ns after CLK falls, the slow corner's setup slack was 0.984 ns with 1.65 ns of compare logic after Q, so the specification's access of 4 ns would have left about -0.5 ns (by hand from that run).
- Cause: Q came straight into the compare logic.
- Fix: Q is captured in a flop with nothing in front of it and compared one cycle later. Each code then takes 130 cycles.
- Run: the flow on the first RTL in a copy of the tree in /tmp, 2026-12-25, with Q allowed 2.5 ns; the -0.5 ns at 4.0 ns is arithmetic on that run, not a run of its own.

### Reset test saw unknown flops before the first clock

- Symptom: the reset test counted unknown outputs after reset on a design whose flops all have an asynchronous reset.
- Cause: an initial value of 0 on rst_n in its declaration gives no falling edge, so the flops stayed unknown until the first clock edge.
- Fix: the test drives rst_n from x to 0 at 0.2 ns. With one register's reset removed on a copy, the test then counted 13 unknown outputs, and 0 on the committed RTL.
- Run: the reset test in Icarus (tb/trim_search_reset_tb.sv) on 2026-12-25.

### Wordline-driver header cost the step split at ss

- Symptom: with a header gated by LE on the wordline-driver PMOS (standby attempt 2), trim_read at ss gave a least step of 42.9 mV, then 43.0 mV with the header widened from 8 to 16 um (runs sb-a2-trim_read-ss on a copy).
- Cause: the wordline rose about 9 ps later, so the split's onset moved against SAE, and the least step (codes 5 to 6) falls where the split rate sags at ss. About 8 mV of step was lost.
- Fix: none within attempt 2. Attempt 3 lengthened the units and met the row again, but was not taken into the design (Standby stretch).

### Unit header on the code-0 path

- Symptom: with the merge pull-ups also behind the unit header (first version of standby attempt 3), code 0 fired SAE 40 ps later at ss, a lead of 74.5 ps (run sb-a3-trim_read-ss on a copy).
- Cause: the code-0 path runs through a merge pull-up.
- Fix: the merges were put back on VDD, which gave 371.9 ps at code 0 against 371.8 on a chain-only deck.

### Least step fell with a longer unit

- Symptom: narrowing the seven starving devices from 0.7 to 0.6 um lengthened the unit at ss, yet trim_read's least step at ss fell from 51.6 to 49.1 mV (runs a-j3-model-ss and try-w0.6-model-ss). At 0.5 um the least step at sf was 68.1 mV with the old junction areas on the starving devices and 62.5 mV once they were typed for 0.5 um (runs try-w0.5-model-sf and a-model-sf).
- Cause: at ss and sf the split on the data lines grows slowly between about 300 and 400 mV and fast again above it (ss at 0.7 um: 271, 332, 384 and then 565 mV at codes 4 to 7). The least step is whichever step falls inside that stretch, so it moves with the alignment of the codes as much as with the unit. The stretch is most likely where the column mux's PMOS has lost its drive and its NMOS has not yet turned on, but this was not isolated.
- Fix: 0.5 um (69.9 mV at ss), whose neighbours of 0.55 and 0.45 um gave 65.4 and 67.3 mV, so a small shift of the stretch either way still leaves more than 54 mV. The trial copies kept the junction areas of 0.7 um. On the final netlists the least step over the five corners is 62.5 mV at sf.
- Run: model bench at ss on copies of the tree, runs try-w0.6, try-w0.55, try-w0.5 and try-w0.45, 2026-12-25.

### Partition test lost the data-line wire

- Symptom: after the wires moved to the top level, tests/test_partition.py failed with "Cdl0_near not found in cells/column_mux.sp".
- Cause: the partition script adds the data line's wire capacitance to the bitline's load and read it from the column mux.
- Fix: the script reads the four capacitors of the data-line wire from cells/sram32x4.sp.
- Run: pytest, 2026-12-25.

### Pending row of a fault that is now caught

- Symptom: the CI run of commit 360a3a4 ended SIGNOFF FAIL on sram32x4 with "nothing fails under the pending row sram32x4:faults:sae_unit_switch_to_vss_model: remove the row", after 3551 s, and the sram_array and write_driver configurations were never run.
- Cause: the drawn column leaves lowered the guard split of the patched copy below 90 mV at ss and sf (Planted sae_delay fault on the model), so the entry listed as a miss was caught; the model runs at ss, sf and tt before that commit were made without the patch. The Makefile's signoff loop stopped at the first configuration that failed.
- Fix: the row is removed from signoff/pending, and the signoff target runs every configuration and fails at the end if any failed.
- Run: CI run of commit 360a3a4, 2026-12-26.

### Lone bitcell without ties did not match

- Symptom: `signoff extract signoff/sram32x4.toml bitcell` on the bitcell cell written alone failed with 10 nets in the layout against 7, the PMOS bodies on an untied well, the NMOS bodies on an untied substrate, and one pull-down source on a net of its own.
- Cause: the cell carries no tie, because the array's ties sit in its tie row, and its second VSS wire (the mirror of the first) is joined to the first only by the array's Metal3 bus above the rows.
- Fix: the lone bitcell GDS holds the array's cell on one tile of the array's tie row, as row 8 sits in the array, with a Metal3 strap across the tie that joins the two VSS wires as the array's bus does, and the ports labelled in its top cell. With the tie alone the two wires met only through the substrate, which `signoff extract` in the macro's configuration accepted but the LVS of a kind analog configuration refused ("reaches the rest of its net only through the well or substrate"). With the strap the match passes in both, with the schematic's six devices and net names, the kit's DRC passes on the tile (a scratch configuration of kind analog), and the array's GDS is unchanged (XOR against the GDS before the change, no difference on any layer).
- Run: `signoff extract signoff/sram32x4.toml bitcell` and `signoff run --only drc,lvs` on the scratch configuration, 2026-12-26, before and after the tie tile and the strap.

### Read SNM moved with the extracted bitcell

- Symptom: read_snm at fs, worst of 50, read 156.6 mV on the extracted lone bitcell (run l1-snm-fs) against 151.6 mV on the schematic cell (run l1-snm-fs-sch50, the same as the CI run of commit 7bbf964). Without mismatch both gave 181.68 mV (runs l1-snm-fs-ext0 and l1-snm-fs-sch0).
- Cause: the extracted netlist lists the six devices in another order (access, pull-up, pull-down of the other node, and so on), so each sample's seeded draw lands on other devices. The schematic with its lines in the extracted order gave 156.63 mV at sample 14 and the same spread, 156.63 to 193.11 mV, as the extracted cell (run l1-snm-fs-order, a scratch copy of the configuration).
- Fix: none needed, since both are draws of the same cell. The row now holds the extracted cell, worst at fs of the five corners (tt 232.6, ss 239.3, ff 178.7, sf 251.1 mV, runs l1-snm-C). The bitcell fault gives 107.5 mV at fs on the extracted cell (run l1-fault-snm-fs on a patched copy), still above 100 mV.
- Run: `signoff sim signoff/sram32x4.toml snm --corner C -j 1`, 2026-12-26.

### Least step at ss on the slow stretch

- Symptom: with all nine leaves extracted and the wires typed port to port, the least step at ss was 45.7 mV, 0.7 mV above trim_step_split (run w9-model-ss), against 57.4 mV with the column leaves alone.
- Cause: at ss the split on the data lines grows slowly between about 250 and 300 mV and fast again above it (Least step fell with a longer unit). Codes 3 and 4 stood at the two ends of that stretch, 126 ps apart, so their step held the whole stretch and nothing of the fast parts beside it.
- Fix: the seven starving devices narrowed from 0.5 to 0.4 um in the schematic and the drawing, which lengthens every unit and moves codes 3 and 4 to either side of the stretch's middle. On copies at ss and sf, 0.40 um gave 76.5 and 81.5 mV and 0.43 um 62.1 and 66.8 mV (runs try-w0.40-model-C and try-w0.43-model-C); 0.4 um was taken, and its least step over the five corners is 76.5 mV at ss (runs sheet-model-C). The code-0 lead does not change, since code 0 runs through no unit.
- Run: model bench at ss and sf, 2026-12-26.

### Macro deck stopped at ss on a read with all nine leaves

- Symptom: with all nine leaves extracted, the macro deck at ss, -40 C stopped at 1156.3 ns of its 1410 ns with "Timestep too small, trouble with node clk" (run row-macro-ss, 2026-12-26), 1.2 ns after CLK fell on a read of row 9, with SAE at 0.64 V on its way up, the data lines 280 mV apart and the amplifiers not yet resolved. The other four corners and ss at 125 C ran through (runs row-macro-C).
- Cause: not isolated beyond the solver's step. Copies of that run's deck in /tmp, each run alone to the end: Sparse in place of KLU and a limit of 100 Newton iterations a timepoint (itl4) stopped at the same time; a largest internal step of 0.2 ns in place of 0.5 ns ran through.
- Fix: the macro deck takes 0.2 ns as its largest step again (Largest internal step of the macro run), at every corner. The ss copy with 0.2 ns took 803 s of analysis against 614 s to the stop with 0.5 ns.
- Run: row-macro-ss, copies a to d of its deck in /tmp, and row2-macro-ss on the mended deck.

### Retention deck stopped at ff on the first read after the park

- Symptom: in the CI run of commit 1fdc72b, with all nine leaves extracted, the retention deck at ff stopped at 20025.6 ns with "Timestep too small, trouble with node clk", 0.45 ns after CLK fell on the first read after the 20 us park, while wordline 0 rose. fs ran through.
- Cause: not isolated; the stop depends on the solver's path, not on one event of the circuit. Copies of the deck in /tmp, each run alone: a largest step of 2 ns or 1 ns, Sparse, maxord = 2 and gmin = 1e-11 all stopped at the same time, but the same deck with its stop time moved to 20025.6 ns ran past it. The decoder's LE complement swings about 0.2 V beyond each rail in the 25 ns before the stop (copy h, every node saved), which may be what shortens the step there; that was not tested.
- Fix: the retention deck's relative tolerance is 5e-4 in place of 1e-3. The ff copy then read all 128 bits back with no error (330.8 s of analysis, 8,770 timepoints), and 1e-4 also ran through (481.1 s, 13,524 timepoints).
- Run: CI run of commit 1fdc72b, copies a to k of its ff and fs decks in /tmp, 2026-12-26.
