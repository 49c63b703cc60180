# Crossings

## Corners

The sign-off corners hold each process corner at one end of the specification's ranges (1.08 to 1.32 V, -40 to 125 C). The crossings take the combinations they leave out: slow transistors cold at the high supply, fast transistors hot at the low supply, and the transistor corners against the opposite passives.

| Crossing | Process | VDD (V) | Temperature (C) | Wires |
|---|---|---|---|---|
| slow_cold | ss | 1.32 | -40 | worst case |
| fast_hot_low | ff | 1.08 | 125 | best case |
| slow_bcs | ss | 1.08 | -40 | best case |
| fast_wcs | ff | 1.32 | 125 | worst case |

The kit's res and cap corners reach only its own resistors and MIM capacitors, and the macro has none. We therefore copy the project into build/crossings for each passive corner and scale every R and C element of the cell netlists. The factors are the kit's OpenRCX min and max rules against nominal, for Metal2 and Metal3 at minimum width and space:

| Wires | Resistance | Capacitance |
|---|---|---|
| best case | 0.83 | 0.88 |
| worst case | 1.17 | 1.12 |

A drawn cell is extracted by signoff at nominal, so its wires stay nominal at every crossing.

## Running

`make crossings JOBS=2 SKIP="sae_delay trim_read"` runs each block's shortest bench once at every crossing, as `signoff sim crossings/crossings.toml BENCH --corner C -j 1 --out build/runs/cross-BENCH-C`, with 5 mismatch samples where a row takes samples. It writes build/runs/crossings.md with the exit code, CPU time, figures and rows of every crossing run so far. The crossing configuration includes the sign-off configuration and sits outside signoff/, so CI never runs it. The script also takes `--only` and `--corners` to rerun a few benches, and `--schematic` to simulate the schematics of drawn cells.

The benches are snm, precharge, decoder, sense, offset, write, sae_delay, trim_read, retention, power and standby. The macro bench is left out, because one run takes 16 to 20 CPU-minutes, and the retention bench runs the same macro at every crossing.

## Results

Every run below was made on 2026-12-25 from the working netlists of that day, with `python3 scripts/crossings.py -j 2 --skip sae_delay trim_read`. The benches without the array (snm, decoder, sense, offset, write) ran once. At that time the array netlist had already lost its estimated wire loads, ahead of the extracted array, so the benches that include the array (precharge, retention, power, standby) were run again with the array netlist that still carries the estimated loads, with `--schematic`. The tables give those second figures, and the first ones are listed under the failures where they differ. Retention is the exception, because its second run met the new SAE delay at trim code 0 (see the failures), so its row gives the first run.

Rows, judged by `signoff sim` at each crossing:

| Row | Limit | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| read_snm, least of 5 samples (mV) | at least 100 | 293.6 | 172.7 | 246.2 | 191.2 |
| sa_offset, sigma of 5 samples (mV) | at most 15 | 8.45 | 8.42 | 7.88 | 8.41 |
| offset_repeat (mV) | at most 0.1 | 0 | 0 | 0 | 0 |
| decoder_rows (cycles) | 0 | 0 | 0 | 0 | 0 |
| latch_gap (ns) | at least 0.05 | 0.119 | 0.130 | 0.182 | 0.098 |
| precharge_restore (ns), extracted array | at most 2.0 | 0.157 | 0.150 | 0.212 | 0.124 |
| retention_ff (bits), first run | 0 | 0 | 0 | 0 | 0 |
| retention_ff (bits), code 4, extracted array | 0 | | 0 | | |
| power (uW), first runs | at most 250 | 210.8 | 158.7 | 123.9 | **251.7** |
| power (uW), code 4, extracted array | at most 250 | | | | 237.0 |
| sae_monotonic | 1 | 1 | 1 | 1 | 1 |
| trim_code0_split (mV), extracted array | within 5 | -0.28 | -0.16 | -0.26 | -0.19 |
| trim_step_split (mV), extracted array | at least 45 | 68.7 | 60.8 | 51.5 | 65.3 |
| standby_stretch (uA) | at most 0.5, stretch | 0.0024 | **3.60** | 0.0020 | **4.24** |

The second set of runs, made later on 2026-12-25 after the trim window was mended and the array was drawn, reran sae_delay, trim_read and precharge at every crossing, power at fast_wcs and retention at fast_hot_low, on the extracted array and with power at trim code 4, with `python3 scripts/crossings.py --only BENCH` (runs cross-BENCH-CROSSING, overwritten in place). On the macro at every crossing, code 0 fires SAE 45 to 109 ps before the data-line split begins, code 1 reads every bit right, and each step above code 0 adds at least 51.5 mV. The chain alone is monotonic everywhere, with steps of 42.5 to 119.4 ps. Retention at fast_hot_low read all 128 bits back at code 4 (split 233.6 mV, 830 s of transient CPU), so the 64 errors of the second run came from code 0 alone.

Power is a row of the typical corner only, and standby a stretch goal at ff, so neither miss breaks a limit of the specification. The first power miss at fast_wcs was 1.7 uW, at code 0 with the estimated array wires. At code 4 on the extracted array, power at fast_wcs is 237.0 uW, under the 250 uW of the tt row. The standby misses are the one already open at ff (array 1.00 uA and periphery 2.60 uA at fast_hot_low, 1.17 uA and 3.07 uA at fast_wcs).

Figures of the benches without a row:

| Figure | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| decoder eval_delay_ns | 0.307 | 0.324 | 0.476 | 0.248 |
| decoder wl_rise_ns | 0.438 | 0.466 | 0.704 | 0.350 |
| sense split_at_sae_mv | 169.5 | 128.8 | 80.0 | 218.0 |
| sense sa_resolve_ps | 131 | 243 | 306 | 141 |
| sense out_delay_ps | 391 | 412 | 651 | 297 |
| sense losing SA output peak (mV) | 60 | 427 | 91 | 255 |
| sense q_hold_ok | 1 | 1 | 1 | 1 |
| sense write_ns | 0.538 | 0.539 | 0.588 | 0.521 |
| write write_flip_ps | 61.5 | 61.2 | 82.0 | 51.2 |
| write write_trip_mv | 369 | 341 | 248 | 466 |
| retention access_ns, first run | 1.16 | 1.21 | 1.95 | 0.89 |
| retention split_mv, first run | 693 | 485 | 556 | 565 |

The sense bench drives SAE from a timed source 0.1 ns after the wordline at every corner, so its split at SAE is not the macro's. Its 80 mV at slow_bcs says only that the slow corner needs a later trim code than that fixed timing. The losing SA output peaked at 427 mV at fast_hot_low in these runs, made before the output latch's stacks took the other output's inverse (design notes, Losing SA output still high when the output latch opens), and Q still held through every write and idle cycle there.

## Failures

### Precharge bench probes a node the array no longer has

- Symptom: the precharge bench gave no figure at any crossing on the working array netlist ("no such vector as v(xarray.bl0_r15)").
- Cause: the bench measures the far end of bitline 0 at an internal node of the array's estimated wire ladder, and that ladder left the array netlist with the drawn array. The extracted array names its nodes differently again.
- Fix: the extraction carries capacitance only, so the bench now reads the bitline at its port. On the extracted array it met its row at every crossing (table above).
- Runs: build/runs/cross1-precharge-CROSSING (no figure) and build/runs/cross-precharge-CROSSING (met).

### Macro benches refuse the extracted array

- Symptom: with the array's layout in the sign-off configuration, retention, power and standby stopped at once at fast_hot_low and fast_wcs with ".ic syntax error" on `v(xmem.xarray.xcell_r0_c0.q)`.
- Cause: the extracted array is flat, so the cell nodes that the checkerboard's initial conditions name do not exist.
- Fix: the initial conditions name the extracted storage nodes (xcell_r0_c0_q), so a run on the cell netlist stops instead.
- Runs: build/runs/cross2-retention-fast_hot_low, cross2-power-fast_hot_low, cross2-standby-fast_hot_low and the same at fast_wcs.

### Standby operating point at slow_bcs

- Symptom: on the array netlist without wire loads, the standby bench at slow_bcs stopped with "Transient op failed, timestep too small" and "trouble with node clk", after dynamic gmin, true gmin and source stepping had all failed. Every node voltage was NaN.
- Cause: at -40 C and 1.08 V a few stack nodes between two off devices carry only sub-picoampere leakage (see the next section). The standby bench carries no shunt, because the shunt adds about 1 nA to the standby current it measures (3.15 nA with the shunt against 0.76 nA without, at slow_bcs).
- Fix: none needed for the figure. With the estimated wire loads back in the array, the same crossing solved its operating point by source stepping after both gmin methods failed, and gave 2.04 nA. The margin is small, so a standby run at a slow cold corner should be read with this in mind.
- Runs: build/runs/cross1-standby-slow_bcs (stopped) and build/runs/cross-standby-slow_bcs (solved).

### Retention at trim code 0 with the new SAE delay

- Symptom: the second retention run at fast_hot_low gave 64 errors, an access of 4.95 ns and a split at SAE of 0 mV.
- Cause: the retention, power and standby benches still hold the trim pins at code 0, and the SAE delay of that day fires code 0 before the data-line split begins, as the trim window now requires. Every read then resolves on no split. The first run, with the earlier SAE delay, read every bit back at all four crossings, and so did the copy without the shunt at fast_hot_low.
- Fix: the retention, power and standby benches run at the macro's code 4. The first power and standby figures above were taken at code 0.
- Run: build/runs/cross-retention-fast_hot_low.

### First figures on the array without wire loads

The first run of the array benches, on the array netlist without wire loads, gave 0 retention errors at every crossing, power of 176.5, 133.0, 110.8 and 210.5 uW, and standby of 0.0023, 3.50 and 4.13 uA at slow_cold, fast_hot_low and fast_wcs. The second run, with the estimated array wires and the new SAE delay, gave 34 and 41 uW more at the 1.32 V crossings, which moves fast_wcs over 250 uW. Those runs are in build/runs/cross1-BENCH-CROSSING.

## Floating nodes and the 1 Tohm shunt

The macro and retention benches carry a 1 Tohm shunt on every node because the first circuit's macro run stopped at 2.6 ns at ff without it (finding F5 of the design review). We looked for the node at fast_hot_low, and at ff, with the shunt removed from a copy of the project. Those runs are kept in build/runs/cross-noshunt.

- The macro deck cut to 30 ns ran through at fast_hot_low and at ff without the shunt (668 and 688 accepted timepoints, no timestep stop). The ff stop of the first circuit did not come back.
- The power bench, which has never carried the shunt, ran at all four crossings.
- The retention bench without the shunt read all 128 bits back at fast_hot_low after the 20 us park, with the earlier SAE delay and the estimated array wires (56,584 iterations, 23,612 timepoints, 625 s of transient CPU). The first run with the shunt took 56,497 iterations and 531 s on the array without wires.

The solver trouble we did find was cold, in the standby case above. To find the nodes behind it, the standby deck at slow_bcs was solved at time zero with a shunt of 1 Tohm and again with 10 Gohm. Of 7,631 nodes, 27 moved by more than 10 mV between the two. All are internal nodes of series stacks, held only by the subthreshold leakage of off devices: the row stacks of the decoder (up to 230 mV), the START NAND stack in control (173 mV), the predecode stacks, the four SA tails (91 mV), the clocked keepers of the address, CE and WE latches (59 mV), an EVAL stack node and the SAE NAND stack node. None of them drives a gate, so none can leave a device undecided in silicon. The shunt stays in the macro and retention benches, which measure no supply current, and stays out of the power and standby benches, which do.

## Run times

CPU seconds of each run, from the crossing script's rusage. Every run shared the machine's eight cores with other simulations, so the times vary with its load. The standby runs at the slow crossings went through gmin and source stepping before their transient.

| Bench | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| snm (5 samples) | 2 | 3 | 3 | 2 |
| decoder | 63 | 68 | 71 | 64 |
| sense | 15 | 15 | 14 | 14 |
| offset (5 samples) | 40 | 39 | 43 | 37 |
| write | 2 | 2 | 2 | 2 |
| precharge | 198 | 15 | 202 | 16 |
| retention, first run | 671 | 545 | 834 | 609 |
| power | 141 | 59 | 189 | 154 |
| standby | 309 | 179 | 331 | 40 |
