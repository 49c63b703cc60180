# sram32x4 datasheet

sram32x4 is a 128-bit SRAM hard macro on IHP SG13G2 sg13_lv devices, organised as 32 words of 4 bits. It works from a 100 MHz clock over a core supply of 1.08 to 1.32 V and a temperature range of -40 to 125 C. Every access completes in the low half of the clock. The high half precharges and equalises the bitlines and opens the input latches once the wordlines are down, and the low half reads or writes.

The array holds 16 rows by 8 columns of 6T cells. Bit i of a word sits in columns 2i and 2i+1, A[0] selects one column of the pair through a 2:1 mux, and A[4:1] selects the row through a dynamic NAND decoder. Each bit has a cross-coupled latch sense amplifier and an output latch with a buffer. Sense enable (SAE) is timed by a chain of equal current-starved inverter stages, and the 3-bit code on TRIM switches in 1, 2 and 4 of them, so each code is one equal step later than the code below it. The code is found once per part by a march test at 1.2 V and 25 C and then serves the whole supply and temperature range.

Every figure in this datasheet comes from ngspice on the kit's device models, or from the timed SystemVerilog model of the macro in Icarus where it says so. All nine leaves (the array, the five column leaves precharge, column mux, write driver, sense amplifier and output buffer, and the row decoder, control and sae_delay) are simulated from the capacitance extracted from their drawn layouts, with the wires between blocks typed at the kit's per-micron values, port to port on the floorplan of the drawn leaves. The model takes its parameters from simulations of the macro at the same corner.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz clock. High precharges, low accesses |
| CE | in | Macro enable, latched at the falling edge of CLK. Low: no wordline, no SAE, Q holds |
| WE | in | 1 writes, 0 reads, latched at the falling edge |
| A[4:0] | in | Word address. A[4:1] selects the row, A[0] the column of the pair |
| D[3:0] | in | Write data, latched at the falling edge |
| TRIM[2:0] | in | SAE delay code, 0 shortest. May change only while CLK is high |
| Q[3:0] | out | Read data, buffered. Changes only during a read and holds through writes, CE-low cycles and standby |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 25 | 125 | C |
| CLK frequency | | 100 | 100 | MHz |
| Load on each Q | | kit inverter sg13g2_inv_1 behind 10 fF of wire | | |

The benches drive every input through 200 ohm with 0.1 ns edges.

## Timing

The host drives CE, WE, A, D and TRIM on the rising edge of CLK and samples Q on the next rising edge. The macro latches its inputs on the falling edge, so the access runs in the low half.

```
                        ____________________                      ______
  CLK     _____________|                    |____________________|
  inputs  =============X=========================================X======
  Q       ==============================================X===============
                                            |<- tACC -->|
                       ^                    ^           ^        ^
                       A                    B           C        D
```

| Point | Event |
|---|---|
| A | CLK rises. Wordlines fall, then the bitlines precharge and the input latches open. The host drives CE, WE, A, D and TRIM |
| B | CLK falls, 5 ns after A. The inputs are latched and the addressed row opens |
| C | On a read, SAE rises at the trimmed delay and Q is valid tACC after B (tables below) |
| D | The host samples Q at the next rising edge, 10 ns after A |

The clock may stop high or low. Stopped high, every wordline is low and the bitlines are precharged. Stopped low after a read, the selected row stays open on its own data and keepers hold every other row's decoder node.

## Production trim

Each part is trimmed once, at 1.2 V and 25 C, by the trim search logic (rtl/trim_search.sv) or by a tester running the same sequence on the pins:

1. Set TRIM to 0.
2. Write the physical checkerboard to all 32 words, read all 32 back, then write the inverse and read it back. Word w holds 1111 when (w>>1) + (w&1) is odd and 0000 otherwise, which places opposite data in every pair of neighbouring cells.
3. If any bit reads wrong, step TRIM up by one and repeat step 2.
4. The first code that reads without error is the first error-free code. The chosen code is that code plus two guard codes, and the host holds it on TRIM from then on.

One code of the search takes 130 clock cycles (1.3 us at 100 MHz), so a part whose first error-free code is 1 is trimmed in 261 cycles, about 2.6 us.

| Result | Chosen code | Flag |
|---|---|---|
| First error-free code 0 to 5 | first error-free code + 2 | none |
| First error-free code 6 or 7 | 7 | guard-short |
| No error-free code | 7 | failure |

Code 0 fires SAE before the split on the data lines begins, so every part fails it, and the first error-free code marks where the split first beats the worst offset of that part's four sense amplifiers. Each guard code adds at least 45 mV of split at every corner, so the two guard codes add at least 90 mV beyond that limit. A part with guard-short has fewer than two guard codes, and a part with failure reads wrong at every code. Neither is covered by the figures in this datasheet.

The search logic has these ports:

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | Same clock as the macro; active-low asynchronous reset |
| start | in | Starts a search while the logic is idle |
| mem_ce, mem_we, mem_addr, mem_d, mem_trim | out | Drive the macro's pins |
| mem_q | in | The macro's Q |
| busy, done | out | Search running, search finished |
| code, first_code | out | Chosen code and first error-free code |
| guard_short, failure | out | The flags of the table above |

## Specification rows

Each row is judged at every corner unless its corner column says otherwise. A run named sheet-model-C is `signoff sim signoff/sram32x4.toml model --corner C -j 1 --out build/runs/sheet-model-C`, one for each corner, and the other named runs are given with their plots below. The run CI 3106ed7 is `.ci/run` on a fresh clone of commit 3106ed7 with shared/ beside it and an empty HOME, on 2026-12-26. The corners are tt (1.2 V, 25 C), ss (1.08 V, -40 C), ff (1.32 V, 125 C), sf (1.08 V, -40 C) and fs (1.08 V, 125 C). The ss and ff corners also select the kit's wcs and bcs resistor and capacitor models, which none of the macro's devices or wire estimates uses. Extracted means the macro with all nine leaves extracted from their layouts (the array, the five column leaves, the row decoder, control and sae_delay), and model means the SystemVerilog model with its parameters from extracted trim_read at the same corner.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| function_tt, errors | 0 bits | 0 | tt | extracted | CI 3106ed7 |
| function, errors | 0 bits | 0 at every corner | all five | extracted | CI 3106ed7 |
| function_ss_hot, errors | 0 bits | 0 | ss, 125 C | extracted | CI 3106ed7 |
| access_cold | 4.0 ns | 2.180 ns | ss, -40 C | extracted | CI 3106ed7 |
| access_hot | 4.0 ns | 2.084 ns | ss, 125 C | extracted | CI 3106ed7 |
| access_stretch_cold, access_stretch_hot | 3.0 ns, stretch | 2.180 and 2.084 ns, met | ss, both ends | extracted | CI 3106ed7 |
| bitline_split, least | 90 mV | 253.7 mV at sf (292.4 at tt) | all five | extracted | CI 3106ed7 |
| bitline_split_ss_hot | 90 mV | 247.1 mV | ss, 125 C | extracted | CI 3106ed7 |
| sa_offset, sigma of 50 | 15 mV | 7.56 mV at tt, worst of five (7.22 to 7.56) | all five | extracted sense amplifier and output latch | CI 3106ed7; sheet-offset-tt |
| read_snm, least of 50 | 100 mV | 156.6 mV at fs, sample 14 | all five | extracted lone bitcell | CI 3106ed7; sheet-snm-fs |
| power, average | 250 uW | 195.9 uW | tt | extracted | CI 3106ed7 |
| standby_stretch | 0.5 uA, stretch | 4.05 uA, missed | ff | extracted | CI 3106ed7; row-standby-ff |
| model_access | 10 % | 2.59 % at ss (0.14 to 2.59) | all five | model against extracted | CI 3106ed7 |
| model_access_macro_ss_hot | 10 % | 0.24 % | ss, 125 C | model against extracted | CI 3106ed7 |
| logic_bench, failures | 0 | 0 | tt | model | CI 3106ed7 |
| logic_reset, unknown outputs | 0 | 0 | tt | logic | CI 3106ed7 |
| flow_violations | 0 | 0 | tt | flow | CI 3106ed7 |
| setup_slack_slow, hold_slack_slow | 0 ns | 1.075 and 0.293 ns | flow's slow corner | flow | CI 3106ed7 |
| setup_slack_fast, hold_slack_fast | 0 ns | 1.038 and 0.124 ns | flow's fast corner | flow | CI 3106ed7 |
| trim_code0_split (project) | within 5 mV | -0.49 to 0.21 mV | all five | extracted | CI 3106ed7 |
| trim_step_split (project) | 45 mV | 76.5 mV at ss (tt 85.3) | all five | extracted | CI 3106ed7 |
| first_code (project) | 1 to 5 | 1 at every corner | all five | model | CI 3106ed7 |
| guard_split (project) | 90 mV | 188.5 mV at ss (tt 214.8) | all five | model | CI 3106ed7 |
| model_step_split, model_guard_split, model_first_code (project) | 45 mV, 90 mV, 1 to 5 | 92.7 mV, 203.8 mV, 1 | fs | model | CI 3106ed7 |
| production_errors, production_split (project) | 0 errors, 90 mV | 0 errors, 224.6 mV | sf, 1.08 V, 125 C | extracted | CI 3106ed7 |
| sae_monotonic (project) | 1 | 1 | all five | extracted | CI 3106ed7 |
| wordline_overlap (project) | 10 % | 2.13 % at ff | tt, ss, ff | extracted | CI 3106ed7 |
| retention_ff (project) | 0 bits | 0 at ff and fs | ff, fs | extracted | CI 3106ed7 |
| precharge_restore (project) | 2.0 ns | 0.213 ns at ss | all five | extracted | CI 3106ed7 |
| decoder_rows (project) | 0 cycles | 0 | all five | extracted | CI 3106ed7 |
| latch_gap (project) | 0.05 ns | 0.244 ns at ff | all five | extracted | CI 3106ed7 |
| offset_repeat (project) | 0.1 mV | 0 in every sample | all five | extracted sense amplifier | CI 3106ed7 |

## Read margin

The read margin is the split on the data lines when SAE rises at the chosen code, set against the offset of the sense amplifiers. The split is the least over the four bits of the far word and its pair neighbour, which hold inverse data, on trim_read, the whole macro with all nine leaves extracted. The offset is the model's own 10-sample draw on the extracted sense amplifier at the same corner. The chosen code is the search's result on the model, with the four offsets of seed 1. The table is from runs sheet-model-C (`signoff sim signoff/sram32x4.toml model --corner C -j 1 --out build/runs/sheet-model-C`, 2026-12-26), printed by scripts/plot_trim.py.

| Corner | Chosen code | Split at the code (mV) | Offset sigma of 10 (mV) | 3 sigma (mV) | Worst of the 10 (mV) | Split less 3 sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 3 | 306.1 | 7.11 | 21.3 | 12.4 | 284.8 |
| ss | 3 | 273.6 | 6.83 | 20.5 | 12.9 | 253.1 |
| ff | 3 | 283.9 | 6.87 | 20.6 | 11.5 | 263.3 |
| sf | 3 | 263.2 | 7.00 | 21.0 | 12.8 | 242.2 |
| fs | 3 | 295.1 | 7.02 | 21.1 | 12.5 | 274.0 |

Code 0 leads the split's onset by 27 to 78 ps, and its split stays within 0.5 mV of zero. The split at code 1 is 72.2 to 91.3 mV, about ten sigma of the offset, so every part reads right there (see the spread below). At the chosen code the split is at least 242 mV above three sigma at every corner.

## Access, power and standby

Access runs from CLK falling to the last bit of Q at 90 % of its swing into the kit inverter. The model adds CLK to START, START to SAE at the code and SAE to Q, each measured on trim_read at the same corner (runs sheet-model-C), and the trim_read column is the slowest read of trim_read at the chosen code, which the model reproduces by construction. The access rows of the specification, and model_access, are judged on the whole macro run at the chosen code, the last column (CI 3106ed7). The model is within 2.6 % of the whole macro at every corner.

| Corner | Chosen code | CLK to START (ns) | CLK to SAE (ns) | Model access (ns) | trim_read access (ns) | Macro access (ns) | Model against the macro (%) |
|---|---|---|---|---|---|---|---|
| tt | 3 | 0.164 | 0.728 | 1.283 | 1.283 | 1.289 | 0.51 |
| ss | 3 | 0.247 | 1.200 | 2.123 | 2.123 | 2.180 | 2.59 |
| ss, 125 C | 3 | | | 2.079 | | 2.084 | 0.24 |
| ff | 3 | 0.120 | 0.511 | 0.917 | 0.917 | 0.916 | 0.14 |
| sf | 3 | 0.187 | 0.943 | 1.657 | 1.657 | 1.680 | 1.42 |
| fs | 3 | 0.212 | 0.932 | 1.653 | 1.653 | 1.646 | 0.44 |

Average power over read 1, read 0, write 1 and write 0 at 100 MHz is a row at tt only. The model's figure at the chosen code is given at every corner, from the supply energy of each operation on trim_read and the leakage in its last CE-low cycle (runs sheet-model-C), and the transistor figure is the power bench at code 3 (CI 3106ed7). Both are on all nine leaves extracted. The model's idle energy is taken from a CE-low cycle after a CE-low cycle, so the restore of a read's lines stays with the read.

| Corner | Read (pJ) | Write (pJ) | Idle (pJ) | Leakage term (uA) | Model power (uW) | Transistor power (uW) |
|---|---|---|---|---|---|---|
| tt | 2.17 | 1.50 | 0.41 | 0.10 | 183.4 | 195.9 |
| ss | 1.72 | 1.04 | 0.33 | 0.03 | 138.1 | |
| ff | 2.83 | 2.03 | 0.52 | 3.45 | 247.8 | |
| sf | 1.76 | 1.14 | 0.33 | 0.05 | 145.0 | |
| fs | 1.78 | 1.28 | 0.33 | 0.74 | 153.9 | |

A deselected macro with the clock running, CE low after a CE-low cycle, draws 40.9 uW at tt (0.409 pJ a cycle) on the power bench (CI 3106ed7). Its four operations there are read 1 220.4 uW, read 0 211.3 uW, write 1 185.4 uW and write 0 166.4 uW. The drawn row side added about 10 uW to the average and 11.5 uW to the deselected figure against the column leaves alone (186.3 and 29.4 uW, run close3-power-tt), most likely the wiring of the clock and LE nets inside the drawn control and decoder, which switch every cycle (design notes, Row side drawn).

Standby current with the clock stopped high and CE low, at ff, 1.32 V and 125 C, is a stretch row of 0.5 uA. It reads 4.05 uA with all nine leaves extracted, of which 1.16 uA flows in the array and 2.88 uA in the periphery (run row-standby-ff, 2026-12-26), so the stretch goal is missed by the array alone. Three attempts on the periphery brought it to 3.24 uA at best on copies of the design before the leaves were drawn. The long PMOS of the first attempt are in every drawn leaf that has nodes switching only while CLK is high or staying static (design notes, Standby stretch and Row side drawn).

## Production trim sweep

Each process corner was trimmed at 1.2 V and 25 C and then read at the code found there at both supply ends and both temperature ends. The sweep below was run before the row side was drawn, on the array and the five column leaves extracted with the row decoder, control and sae_delay on their schematics, and has not been run again on the nine drawn leaves; CI holds its worst end (sf, 1.08 V, 125 C) as the production rows on the drawn leaves, with the figure in Specification rows. The search at the trim point runs on the model made from trim_read and the 10-sample offset draw at 1.2 V and 25 C, and each end is a trim_read run of the whole macro with the extracted array and column leaves. The table gives the errors and the least split at the chosen code at each end. It comes from the runs production-C, `signoff sim production/production.toml sweep --corner C -j 1 --out build/runs/production-C` on 2026-12-26, and the notes Production trim sweep, written by `make production` (scripts/production_sweep.py), hold them point by point with the split at every code.

| Corner | First error-free code | Chosen code | 1.08 V, -40 C | 1.08 V, 125 C | 1.32 V, -40 C | 1.32 V, 125 C |
|---|---|---|---|---|---|---|
| tt | 1 | 3 | 0 errors, 227.2 mV | 0 errors, 189.8 mV | 0 errors, 261.0 mV | 0 errors, 216.9 mV |
| ss | 1 | 3 | 0 errors, 218.6 mV | 0 errors, 198.0 mV | 0 errors, 246.0 mV | 0 errors, 221.0 mV |
| ff | 1 | 3 | 0 errors, 241.8 mV | 0 errors, 196.7 mV | 0 errors, 271.8 mV | 0 errors, 219.8 mV |
| sf | 1 | 3 | 0 errors, 206.8 mV | 0 errors, 169.5 mV | 0 errors, 229.8 mV | 0 errors, 192.4 mV |
| fs | 1 | 3 | 0 errors, 242.4 mV | 0 errors, 223.4 mV | 0 errors, 284.9 mV | 0 errors, 240.6 mV |

Every one of the 20 points reads with zero errors. The least split is 169.5 mV, at sf, 1.08 V and 125 C, which is the point CI holds as the production rows. The five runs took 4,677 CPU-seconds.

## Chosen code over many parts

The chosen code of a part depends on the offsets of its own four sense amplifiers. The trim search was run on 1,000 model parts at each corner, seeds 1 to 1000, each with its own four offsets drawn from the corner's 10-sample sigma and mean, and with the corner's split and timing from the model run named in the table. The table and doc/code_spread.png are written by `make spread` (`python3 scripts/spread.py -j 1 build/runs/sheet-model-{tt,ss,ff,sf,fs}`), which took 52 CPU-seconds for the 5,000 parts (2026-12-26, on the runs sheet-model-C of all nine leaves extracted).

| Corner | Run | First error-free code (code: parts) | Chosen code (code: parts) | Guard-short | Failure | Least guard split (mV) |
|---|---|---|---|---|---|---|
| tt | sheet-model-tt | 1: 1000 | 3: 1000 | 0 | 0 | 214.8 |
| ss | sheet-model-ss | 1: 1000 | 3: 1000 | 0 | 0 | 188.5 |
| ff | sheet-model-ff | 1: 1000 | 3: 1000 | 0 | 0 | 211.7 |
| sf | sheet-model-sf | 1: 1000 | 3: 1000 | 0 | 0 | 190.5 |
| fs | sheet-model-fs | 1: 1000 | 3: 1000 | 0 | 0 | 203.8 |

No part passes code 0 and none needs a code above 1, so every part gets both guard codes and no part raises a flag. With all nine leaves extracted and the unit lengthened, code 1 gives 72 to 91 mV, and all 5,000 parts read right there. The search therefore brackets each part's read limit between codes 0 and 1, one unit wide, and the least split the two guard codes add is 188.5 mV, at ss.

## Plots

Each plot is a PNG under doc/, written by a committed script from the runs named below it.

![SAE delay against trim code](sae_delay.png)

CLK falling to SAE rising at every code and corner, from trim_read on the macro with all nine leaves extracted. A star marks the chosen code and a cross a code that read wrong. Written by `python3 scripts/plot_trim.py build/runs/sheet-model-{tt,ss,ff,sf,fs}` from those five model runs.

![Split against trim code](split.png)

Split on the data lines when SAE rises, least over the four bits of the far word and its pair neighbour, from the same runs and the same command. The dotted line is the 90 mV of the bitline_split row.

![Read butterfly at fs](butterfly.png)

Read butterfly of the extracted lone bitcell at fs for the worst of 50 mismatch samples (sample 14, 156.6 mV), with the other samples in grey. fs is the worst of the five corners (design notes, Read SNM moved with the extracted bitcell). Run sheet-snm-fs (2026-12-26) is `signoff sim signoff/sram32x4.toml snm --corner fs --samples 50 -j 1 --out build/runs/sheet-snm-fs`, and the plot is written by `python3 scripts/plot_butterfly.py build/runs/sheet-snm-fs`.

![SA offset histogram at tt](offset.png)

SA input offset of the extracted sense amplifier over 50 mismatch samples at tt: sigma 7.56 mV, mean -1.74 mV, worst -21.0 mV. Run sheet-offset-tt (2026-12-26) is `signoff sim signoff/sram32x4.toml offset --corner tt --samples 50 -j 2 --out build/runs/sheet-offset-tt`, and the plot is written by `python3 scripts/plot_offset.py build/runs/sheet-offset-tt`.

![Chosen-code spread](code_spread.png)

First error-free and chosen code of 1,000 model parts at each corner, written by scripts/spread.py (above).

![Array layout](array_layout.png)

The drawn 16 by 8 bitcell array, written by `make layout_png` (layout/sram_array.py).

![Floorplan of the nine drawn leaves](floorplan.png)

The nine drawn leaves placed on the floorplan in the array's frame: the array, the column periphery under it, the row decoder to its left with its foot beside the precharge and mux, control under the decoder's foot and sae_delay under control. Written by `make layout_png` (layout/floorplan.py), which places the leaves for the picture and the area only and joins nothing; the assembly with its ring, pins and LEF is not built yet.

![Column periphery](column_periphery.png)

The five column leaves placed edge to edge under the array: the precharge, the column mux with its select inverters left of column 0, and four bits each of write driver, sense amplifier and output buffer, from the same placement (layout/floorplan.py).

![Sense amplifier cross-quads](sense_amp_quad.png)

The sense amplifier's cross-coupled PMOS pair (top) and NMOS pair (bottom), each a two-row cross-quad with dummy poly at the row ends, written by `make layout_png` (layout/sense_amp.py).

## Layout

| Block | Drawn (um) | Area, signoff LVS (um2) | Placed |
|---|---|---|---|
| sram_array | 30.3 by 22.0 with its buses | 815.18 | once |
| precharge | 30.40 by 3.09 | 93.94 | once |
| column_mux | 33.79 by 6.60 | 223.01 | once |
| write_driver | 7.58 by 10.24 | 77.62 | four times |
| sense_amp | 7.58 by 13.25 | 100.44 | four times |
| output_buffer | 7.58 by 11.10 | 84.14 | four times |
| row_decoder | 22.05 by 35.57 | 784.32 | once |
| control | 23.90 by 12.30 | 293.97 | once |
| sae_delay | 23.76 by 24.35 | 578.32 | once |

The areas are signoff's LVS area figures in the CI run of commit 3106ed7. The nine leaves take 3,837.5 um2. Placed on the floorplan (layout/floorplan.py, `make layout_png`) they fill an outline of 56.41 by 73.56 um, 4,149 um2, before the ring and the pins, against 4,300 um2 for the whole macro in the plan's budget. The column periphery is 1,496 um2 in outline against 850 um2 in that budget, and the row side 1,656.6 um2 of leaves against 1,500 um2. Control and sae_delay stacked under the decoder's foot are 5.50 um taller than the column periphery, so the corner sets the macro's bottom edge. Every leaf passes the kit's DRC and LVS in a configuration of its own and the kit's own KLayout LVS deck, and the kit rule script measures the latch-up tie distance and the wide-metal spacing on each.
