# Row decoder and control

## Design

The control block buffers CLK into a complement (clkb) and a true copy (clk_buffer). Two short delay chains give late copies of each. The precharge select is a NAND2 of clk_buffer and its late copy, so PCHB falls only once the late copy arrives after CLK rises, and rises two stages after CLK falls. LE is PCHB's driver node inverted. EVAL is a NAND3 of clkb, the late clkb and latched CE, followed by one skewed inverter. It therefore falls three stages after CLK rises and rises only after the EVAL chain. CE, WE and A0 are held in transmission-gate latches with clocked feedback, transparent while LE is high. WEN and START are NAND2 gates of EVAL (taken at the far end of its wire) with latched WE and its complement. SEL0 and SEL1 are static buffers of the latched A0, so they move only after LE rises, once the wordlines are down.

The row decoder latches A[4:1] in the same latch, predecodes A[2:1] and A[4:3] into four lines each (NAND2 and a 2u/1u driver into 40 um of wire), and has one dynamic NAND per row. Each row has a PMOS precharge on EVAL, an NMOS stack of its low line, its high line and an EVAL footer, a keeper PMOS gated by the wordline, and the output inverter. The row netlist is typed out by a short script that is committed beside it.

Wire loads sit inside control as R and C in Metal2 values: LE 50 um, PCHB 25 um, EVAL 50 um, SEL0 and SEL1 20 um each, WEN 40 um, START 20 um. The predecode lines carry 40 um each inside the decoder. The wordline wire belongs to the array and is placed in the testbench.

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

## Design failures

- **Slow delay chains and clock paths.** The first typical run (decoder, tt) gave eval_delay_ns 0.89 and wl_fall_ns 0.41, with LE rising 0.77 ns after CLK. Four stages of 0.3/0.15 um inverters at L = 0.5 um took about 150 ps each, and EVAL fell five stages after CLK. We cut both chains to two stages, fed the EVAL NAND3 straight into the driver and let the PCHB NAND2 drive PCHB itself.
- **Internal clock node shorted to the CLK pin.** While probing the second typical run, ngspice found no vector xcontrol.clk. ngspice folds case, so the node clk inside control was the port CLK, and the clock buffer's second inverter drove the pin against the 200 ohm source. The node was renamed clk_buffer.
- **Latches opening too close to the wordline fall.** After the speed-up (decoder, tt) le_gap_ns was 0.040, because the LE chain had become as fast as the wordline fall path. A four-stage chain at L = 0.3 um gave 0.199 ns but opened LE 0.50 ns after CLK, later than needed. The final chain (one stage at L = 0.3 um, two at 0.2 um) gives 0.131 ns at tt, 0.106 ns at ff and 0.196 ns at ss.
- **Keeper needed at fs, not at ff.** With the 16 keepers deleted from a copy of the run's netlist (outside the committed bench, same deck), the ff run (1.32 V, 125 C) still held every unselected wordline below 0.08% of VDD during the 20 us park, because the off precharge PMOS leaks about as much as the stacked NMOS pair. That copy was taken before the LE driver was enlarged, which does not touch the rows. At fs (1.08 V, 125 C), on the final netlist, the copy without keepers let the unselected wordlines reach 99.997% of VDD (wrong_rows 1, hold_wl_max_pct 99.997), which is the failure of review finding R6. With the keepers fitted, fs holds at 0.075%. The ff run alone therefore does not show the keeper's need, and the fs case should be kept in the crossings run.

## Open points

- LE falls 0.21 ns after CLK falls at tt, about 90 ps before EVAL rises. Inputs change only on the rising edge, so no hold case is exposed, but a faster LE fall path would widen that margin.
- START falls 0.25 ns after CLK rises and LE rises at 0.43 ns, so the SAE reset in the SAE delay has about 0.18 ns at tt to finish before the latches open.
- ss at 125 C, sf and mismatch have not been run on this bench.
- The wordline load is lumped into two gates per row. The array's distributed wire should be checked once the decoder runs against the real array.
