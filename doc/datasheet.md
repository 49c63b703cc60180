# sram32x4 datasheet

sram32x4 is a 128-bit SRAM hard macro on IHP SG13G2 sg13_lv devices, organised as 32 words of 4 bits. It works from a 100 MHz clock over a core supply of 1.08 to 1.32 V and a temperature range of -40 to 125 C. Every access completes in the low half of the clock. The high half precharges and equalises the bitlines and opens the input latches once the wordlines are down, and the low half reads or writes.

The array holds 16 rows by 8 columns of 6T cells. Bit i of a word sits in columns 2i and 2i+1, A[0] selects one column of the pair through a 2:1 mux, and A[4:1] selects the row through a dynamic NAND decoder. Each bit has a cross-coupled latch sense amplifier and an output latch with a buffer. Sense enable (SAE) is timed by a chain of equal current-starved inverter stages, and the 3-bit code on TRIM switches in 1, 2 and 4 of them, so each code is one equal step later than the code below it. The code is found once per part by a march test at 1.2 V and 25 C and then serves the whole supply and temperature range.

Every figure in this datasheet comes from ngspice on the kit's device models, or from the timed SystemVerilog model of the macro in Icarus where it says so. The array is simulated from the capacitance extracted from its drawn layout, and the other blocks from their schematics. The model takes its parameters from simulations of the macro at the same corner.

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

One code of the search takes 130 clock cycles (1.3 us at 100 MHz), so a part whose first error-free code is 2 is trimmed in 391 cycles, about 3.9 us.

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

Each row is judged at every corner unless its corner column says otherwise. A run named sheet-model-C is `signoff sim signoff/sram32x4.toml model --corner C -j 1 --out build/runs/sheet-model-C`, one for each corner, and the other named runs are given with their plots below. The run CI 36f74b5 is `.ci/run` on a fresh clone of commit 36f74b5 with shared/ beside it and an empty HOME, on 2026-12-25. The corners are tt (1.2 V, 25 C), ss (1.08 V, -40 C), ff (1.32 V, 125 C), sf (1.08 V, -40 C) and fs (1.08 V, 125 C). The ss and ff corners also select the kit's wcs and bcs resistor and capacitor models, which none of the macro's devices or wire estimates uses. Extracted means the macro with the extracted array, schematic means every block on its schematic, and model means the SystemVerilog model.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| function_tt, errors | 0 bits | 0 | tt | extracted | CI 36f74b5 |
| function, errors | 0 bits | 0 at every corner | all five | extracted | CI 36f74b5 |
| function_ss_hot, errors | 0 bits | 0 | ss, 125 C | extracted | CI 36f74b5 |
| access_cold | 4.0 ns | 1.846 ns | ss, -40 C | extracted | CI 36f74b5 |
| access_hot | 4.0 ns | 1.848 ns | ss, 125 C | extracted | CI 36f74b5 |
| access_stretch_cold, access_stretch_hot | 3.0 ns, stretch | 1.846 and 1.848 ns, met | ss, both ends | extracted | CI 36f74b5 |
| bitline_split, least | 90 mV | 244.6 mV at sf (274.5 at tt) | all five | extracted | CI 36f74b5 |
| bitline_split_ss_hot | 90 mV | 240.3 mV | ss, 125 C | extracted | CI 36f74b5 |
| sa_offset, sigma of 50 | 15 mV | 7.68 mV at ff, worst of five (6.30 to 7.68); 7.03 mV at tt | all five | schematic | CI 36f74b5; sheet-offset-tt |
| read_snm, least of 50 | 100 mV | 151.6 mV at fs, sample 17 | all five | schematic | CI 36f74b5; sheet-snm-fs |
| power, average | 250 uW | 170.9 uW | tt | extracted | CI 36f74b5 |
| standby_stretch | 0.5 uA, stretch | 4.45 uA, missed | ff | extracted | CI 36f74b5 |
| model_access | 10 % | 0.26 % at tt, 0.22 % at ss, under 0.02 % at ff, sf and fs | all five | model against extracted | sheet-model-C |
| model_access_macro | 10 % | 0.94 % at ss (0.24 to 0.94) | all five | model against extracted | CI 36f74b5 |
| model_access_macro_ss_hot | 10 % | 2.44 % | ss, 125 C | model against extracted | CI 36f74b5 |
| logic_bench, failures | 0 | 0 | tt | model | CI 36f74b5 |
| logic_reset, unknown outputs | 0 | 0 | tt | logic | CI 36f74b5 |
| flow_violations | 0 | 0 | tt | flow | CI 36f74b5 |
| setup_slack_slow, hold_slack_slow | 0 ns | 1.075 and 0.293 ns | flow's slow corner | flow | CI 36f74b5 |
| setup_slack_fast, hold_slack_fast | 0 ns | 1.038 and 0.124 ns | flow's fast corner | flow | CI 36f74b5 |
| trim_code0_split (project) | within 5 mV | -0.23 to -0.33 mV | all five | extracted | sheet-model-C |
| trim_step_split (project) | 45 mV | 47.8 mV at ss (tt 74.1) | all five | extracted | sheet-model-C |
| first_code (project) | 1 to 5 | 2 at every corner | all five | model | sheet-model-C |
| guard_split (project) | 90 mV | 169.4 mV at sf (tt 192.6) | all five | model | sheet-model-C |
| production_errors, production_split (project) | 0 errors, 90 mV | 0 errors, 211.3 mV | sf, 1.08 V, 125 C | extracted | CI 36f74b5; production-sf |
| sae_monotonic (project) | 1 | 1 | all five | schematic | CI 36f74b5 |
| wordline_overlap (project) | 10 % | 2.22 % at ff | tt, ss, ff | extracted | CI 36f74b5 |
| retention_ff (project) | 0 bits | 0 | ff, fs | extracted | CI 36f74b5 |
| precharge_restore (project) | 2.0 ns | 0.212 ns at ss | all five | extracted | CI 36f74b5 |
| decoder_rows (project) | 0 cycles | 0 | all five | schematic | CI 36f74b5 |
| latch_gap (project) | 0.05 ns | 0.102 ns at ff | all five | schematic | CI 36f74b5 |
| offset_repeat (project) | 0.1 mV | 0 in every sample | all five | schematic | CI 36f74b5 |

## Read margin

The read margin is the split on the data lines when SAE rises at the chosen code, set against the offset of the sense amplifiers. The split is the least over the four bits of the far word and its pair neighbour, which hold inverse data, on trim_read, the whole macro with the extracted array. The offset is the model's own 10-sample draw at the same corner. The chosen code is the search's result on the model, with the four offsets of seed 1.

| Corner | Chosen code | Split at the code (mV) | Offset sigma of 10 (mV) | 3 sigma (mV) | Worst of the 10 (mV) | Split less 3 sigma (mV) | Run |
|---|---|---|---|---|---|---|---|
| tt | 4 | 277.5 | 8.26 | 24.8 | 15.9 | 252.8 | sheet-model-tt |
| ss | 4 | 261.4 | 7.24 | 21.7 | 14.3 | 239.7 | sheet-model-ss |
| ff | 4 | 265.6 | 9.05 | 27.2 | 17.5 | 238.4 | sheet-model-ff |
| sf | 4 | 251.9 | 7.72 | 23.2 | 15.2 | 228.7 | sheet-model-sf |
| fs | 4 | 264.6 | 8.08 | 24.2 | 15.4 | 240.4 | sheet-model-fs |

The split at code 1 is 8.3 to 18.3 mV, one to two sigma of the offset, so parts divide between codes 1 and 2 (see the spread below). At the chosen code the split is at least 228 mV above three sigma at every corner. A part whose first error-free code is 1 is trimmed to code 3, where the split is 166.7 to 188.3 mV.

## Access, power and standby

Access runs from CLK falling to the last bit of Q at 90 % of its swing into the kit inverter. The model adds CLK to START, START to SAE at the code and SAE to Q, each measured on trim_read at the same corner (runs sheet-model-C), and the trim_read column is the slowest read of trim_read at the chosen code. The access rows of the specification are judged on the whole macro run at the chosen code, the last column (CI 36f74b5). The model is within 2.5 % of it at every corner.

| Corner | Chosen code | CLK to START (ns) | CLK to SAE (ns) | Model access (ns) | trim_read access (ns) | Model against trim_read (%) | Macro access (ns) |
|---|---|---|---|---|---|---|---|
| tt | 4 | 0.138 | 0.648 | 1.145 | 1.142 | 0.26 | 1.151 |
| ss | 4 | 0.201 | 1.040 | 1.828 | 1.824 | 0.22 | 1.846 |
| ss, 125 C | 4 | | | 1.803 | | | 1.848 |
| ff | 4 | 0.103 | 0.475 | 0.836 | 0.836 | 0.011 | 0.840 |
| sf | 4 | 0.158 | 0.835 | 1.456 | 1.456 | 0.007 | 1.459 |
| fs | 4 | 0.174 | 0.831 | 1.459 | 1.459 | 0.012 | 1.469 |

Average power over read 1, read 0, write 1 and write 0 at 100 MHz is a row at tt only. The model's figure at the chosen code is given at every corner, from the supply energy of each operation on trim_read and the leakage in its last CE-low cycle (runs a-model-C, and model-params at tt, 2026-12-25), and the transistor figure is the power bench at code 4 (run a-power-tt, 2026-12-25). Both are on the extracted array with the periphery as schematic. The model's idle energy is taken from a CE-low cycle after a CE-low cycle, so the restore of a read's lines stays with the read.

| Corner | Read (pJ) | Write (pJ) | Idle (pJ) | Leakage term (uA) | Model power (uW) | Transistor power (uW) |
|---|---|---|---|---|---|---|
| tt | 1.88 | 1.24 | 0.32 | 0.13 | 156.1 | 169.7 |
| ss | 1.45 | 0.84 | 0.25 | 0.06 | 114.9 | |
| ff | 2.54 | 1.73 | 0.43 | 3.70 | 218.4 | |
| sf | 1.50 | 0.92 | 0.26 | 0.07 | 121.1 | |
| fs | 1.55 | 1.07 | 0.26 | 0.79 | 131.9 | |

A deselected macro with the clock running, CE low after a CE-low cycle, draws 31.7 uW at tt (0.317 pJ a cycle) on the power bench (run a-power-tt, `signoff sim signoff/sram32x4.toml power --corner tt`, 2026-12-25). Its four operations there are read 1 192.0 uW, read 0 180.9 uW, write 1 163.4 uW and write 0 142.3 uW.

Standby current with the clock stopped high and CE low, at ff, 1.32 V and 125 C, is a stretch row of 0.5 uA. It reads 4.45 uA, of which 1.16 uA flows in the array and 3.29 uA in the periphery (CI 36f74b5, and the same to 0.01 uA in run a-standby-ff on the wires between blocks as they now stand), so the stretch goal is missed by the array alone. Three attempts on the periphery brought it to 3.24 uA at best on copies of the design, and none is taken into it (design notes, Standby stretch).

## Production trim sweep

Each process corner was trimmed at 1.2 V and 25 C and then read at the code found there at both supply ends and both temperature ends. The search at the trim point runs on the model made from trim_read and the 10-sample offset draw at 1.2 V and 25 C, and each end is a trim_read run of the whole macro with the extracted array. The table gives the errors and the least split at the chosen code at each end. It comes from the runs production-C, `signoff sim production/production.toml sweep --corner C -j 1 --out build/runs/production-C`, and the notes Production trim sweep, written by `make production` (scripts/production_sweep.py), hold them point by point with the split at every code.

| Corner | First error-free code | Chosen code | 1.08 V, -40 C | 1.08 V, 125 C | 1.32 V, -40 C | 1.32 V, 125 C |
|---|---|---|---|---|---|---|
| tt | 2 | 4 | 0 errors, 279.7 mV | 0 errors, 242.2 mV | 0 errors, 310.3 mV | 0 errors, 271.7 mV |
| ss | 2 | 4 | 0 errors, 261.4 mV | 0 errors, 242.5 mV | 0 errors, 302.0 mV | 0 errors, 252.2 mV |
| ff | 2 | 4 | 0 errors, 296.4 mV | 0 errors, 238.7 mV | 0 errors, 327.3 mV | 0 errors, 265.6 mV |
| sf | 2 | 4 | 0 errors, 251.9 mV | 0 errors, 211.3 mV | 0 errors, 280.7 mV | 0 errors, 231.8 mV |
| fs | 2 | 4 | 0 errors, 299.8 mV | 0 errors, 264.6 mV | 0 errors, 339.1 mV | 0 errors, 299.6 mV |

Every one of the 20 points reads with zero errors. The least split is 211.3 mV, at sf, 1.08 V and 125 C. A part whose first error-free code is 1 is trimmed to code 3, and the least split at code 3 over the same points is 136.9 mV, also at sf, 1.08 V and 125 C. The five runs took 4,642 CPU-seconds.

## Chosen code over many parts

The chosen code of a part depends on the offsets of its own four sense amplifiers. The trim search was run on 1,000 model parts at each corner, seeds 1 to 1000, each with its own four offsets drawn from the corner's 10-sample sigma and mean, and with the corner's split and timing from the model run named in the table. The table and doc/code_spread.png are written by `make spread` (`python3 scripts/spread.py -j 3 build/runs/sheet-model-{tt,ss,ff,sf,fs}`), which took 58 CPU-seconds for the 5,000 parts.

| Corner | Run | First error-free code (code: parts) | Chosen code (code: parts) | Guard-short | Failure | Least guard split (mV) |
|---|---|---|---|---|---|---|
| tt | sheet-model-tt | 1: 439, 2: 561 | 3: 439, 4: 561 | 0 | 0 | 172.9 |
| ss | sheet-model-ss | 1: 297, 2: 703 | 3: 297, 4: 703 | 0 | 0 | 171.3 |
| ff | sheet-model-ff | 1: 297, 2: 703 | 3: 297, 4: 703 | 0 | 0 | 160.3 |
| sf | sheet-model-sf | 1: 276, 2: 724 | 3: 276, 4: 724 | 0 | 0 | 158.2 |
| fs | sheet-model-fs | 1: 911, 2: 89 | 3: 911, 4: 89 | 0 | 0 | 163.9 |

No part passes code 0 and none needs a code above 2, so every part gets both guard codes and no part raises a flag. The least split the two guard codes add is 158.2 mV, at sf. The fs corner has the largest split at code 1 (18.3 mV), so most of its parts pass there.

## Plots

Each plot is a PNG under doc/, written by a committed script from the runs named below it.

![SAE delay against trim code](sae_delay.png)

CLK falling to SAE rising at every code and corner, from trim_read on the macro with the extracted array. A star marks the chosen code and a cross a code that read wrong. Written by `python3 scripts/plot_trim.py build/runs/sheet-model-{tt,ss,ff,sf,fs}` from those five model runs.

![Split against trim code](split.png)

Split on the data lines when SAE rises, least over the four bits of the far word and its pair neighbour, from the same runs and the same command. The dotted line is the 90 mV of the bitline_split row.

![Read butterfly at fs](butterfly.png)

Read butterfly of the bitcell at fs for the worst of 50 mismatch samples (sample 17, 151.6 mV), with the other samples in grey. The least read SNM over the five corners in the CI run of commit 8dd879a was the same 151.6 mV, so fs is the worst corner. Run sheet-snm-fs is `signoff sim signoff/sram32x4.toml snm --corner fs --samples 50 -j 1 --out build/runs/sheet-snm-fs`, and the plot is written by `python3 scripts/plot_butterfly.py build/runs/sheet-snm-fs`.

![SA offset histogram at tt](offset.png)

SA input offset over 50 mismatch samples at tt: sigma 7.03 mV, mean -1.14 mV, worst -15.9 mV. Run sheet-offset-tt is `signoff sim signoff/sram32x4.toml offset --corner tt --samples 50 -j 2 --out build/runs/sheet-offset-tt`, and the plot is written by `python3 scripts/plot_offset.py build/runs/sheet-offset-tt`.

![Chosen-code spread](code_spread.png)

First error-free and chosen code of 1,000 model parts at each corner, written by scripts/spread.py (above).

![Array layout](array_layout.png)

The drawn 16 by 8 bitcell array, written by `make layout_png` (layout/sram_array.py).
