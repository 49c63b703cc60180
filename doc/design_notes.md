# Design notes

These notes hold the macro-level runs and every design failure met while bringing the macro up. The block notes (Bitcell, array and precharge; Row decoder and control; Sense path and SAE delay) hold each block's own sizing runs and failures.

## Macro runs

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

The CI run of commit 241a921 on 2026-12-25 (`.ci/run` on a fresh clone with an empty HOME, eight cores) took 1605 s from start to end, of which `signoff run` took 1600 s. Its verdict was SIGNOFF OPEN with every failure on the open list. After the Q loads moved to their own supply, the CI run of commit 07ca527 took 1694 s with the same verdict, and changed only the power (159.9 uW), the standby current at ff (4.13 uA) and the least split (344.9 mV at sf). The table gives the sum over each bench's runs in the sign-off run of commit 241a921, each run taken from its deck to its log on one ngspice thread.

| Bench | Runs | Sum of run times (s) |
|---|---|---|
| macro | 6 (tt, ss, ss at 125 C, ff, sf, fs) | 5831 |
| offset | 250 (50 samples at five corners) | 2225 |
| sae_delay | 5 | 1887 |
| retention | 2 (ff, fs) | 1099 |
| decoder | 5 | 338 |
| precharge | 5 | 224 |
| power | 1 (tt) | 50 |
| snm | 250 (50 samples at five corners) | 44 |
| standby | 1 (ff) | 38 |
| sense, write | none, no row uses them | |

That is 11,736 s, or about 196 CPU-minutes, for one sign-off run. A macro run takes 16 to 20 minutes on its own, so a machine with two cores would need well over an hour and a half. The sae_delay bench took 57 s at tt before it gained the array column for the split rate, and about 340 to 400 s a corner after, because the 128 cells are evaluated in each of its eight transients. In the separate `signoff sim` runs, the sense bench took 20 s and the write bench 2 s at tt.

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
- Fix: open. The base delay must come down until code 0 fails and the first error-free code lies between 1 and 5. This is listed as pending and in the design review (C5).
- Run: macro at tt, 2026-12-25.
