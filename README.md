# sram32x4

sram32x4 is a 128-bit SRAM hard macro, 32 words of 4 bits, on IHP SG13G2 sg13_lv devices. It holds the calibration constants of an energy-metering microcontroller and works from -40 to 125 C at 1.08 to 1.32 V with a 100 MHz clock. The sense-enable timing is set by a 3-bit trim code on pins, so a production march test can pick the shortest code that still reads right and add two guard codes.

This revision is a first cut in transistors. Every block is a hand-written SPICE subcircuit, simulated on its schematic netlist with estimated wire loads. The array is not drawn yet, and the timed model and the trim search logic are not built.

## Block diagram

```
  CLK CE WE A0                 A4..A1
       |                          |
  +----v----+  LE, EVAL   +-------v-------+  WL15..0   +--------------------+
  | control |------------>|  row_decoder  |----------->|     sram_array     |
  |         |             +---------------+            |  16 rows x 8 cols  |
  |         |  PCHB       +---------------+  BL, BLB   |                    |
  |         |------------>|   precharge   |============|                    |
  |         |             +---------------+            +---------+----------+
  |         |  SEL1, SEL0                                        | BL7..0, BLB7..0
  |         |------------------------------------------>+--------v---------+
  |         |                                           |    column_mux    |
  |         |  WEN        +---------------+  DL, DLB    +--------+---------+
  |         |------------>| write_driver  |<-------------------+ | DL3..0, DLB3..0
  |         |             +-------^-------+                    | |
  |         |                     D3..D0                 +-----v-v------+  SAO, SAOB  +---------------+
  |         |  START      +---------------+     SAE      |  sense_amp   |------------>| output_buffer |--> Q3..Q0
  |         |------------>|   sae_delay   |------------->|              |             |               |
  +---------+             +-------^-------+      |       +--------------+             +-------^-------+
                                  |              +----------------------------------------------+
                             TRIM2..TRIM0
```

The high half of the clock precharges the bitlines and opens the input latches once the wordlines are down. The low half reads or writes. On a read, one wordline opens the addressed row, the selected column of each bit pair reaches the sense amplifier through the column mux, and SAE fires after the trimmed delay. The output latch is transparent only while SAE is high, so Q holds through writes, idle cycles and standby.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz; high precharges, low accesses |
| CE | in | macro enable, latched at the falling edge |
| WE | in | 1 writes, 0 reads, latched at the falling edge |
| A[4:0] | in | word address; A[4:1] row, A[0] column of the pair |
| D[3:0] | in | write data, latched at the falling edge |
| TRIM[2:0] | in | SAE delay code, 0 shortest; changes only while CLK is high |
| Q[3:0] | out | read data, buffered |
| VDD, VSS | supply | 1.08 to 1.32 V |

The host drives inputs on the rising edge of CLK and samples Q on the next rising edge.

## Results

Every figure below comes from a run `signoff sim signoff/sram32x4.toml BENCH --corner CORNER` on 2026-12-25, named in the last column by bench and corner, on the schematic netlists with estimated wire loads, at the fixed trim code 0. Sampled rows use 50 mismatch samples with fixed seeds. None of these is from extracted layout or from the model. The block notes in doc/notes hold the figures of the block benches at every corner.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| function_tt, errors | 0 bits | 0 | tt | schematic | macro tt |
| function, errors | 0 bits | 0 at every corner | all five | schematic | macro at each corner |
| function_ss_hot, errors | 0 bits | 0 | ss, 125 C | schematic | macro ss |
| access_cold | 4.0 ns (stretch 3.0) | 1.922 ns | ss, -40 C | schematic | macro ss |
| access_hot | 4.0 ns (stretch 3.0) | 1.915 ns | ss, 125 C | schematic | macro ss |
| bitline_split, least | 90 mV | 344.9 mV (tt 426.8) | sf | schematic | CI run of commit 07ca527 |
| bitline_split_ss_hot | 90 mV | 357.5 mV | ss, 125 C | schematic | macro ss |
| sa_offset, sigma of 50 | 15 mV | 7.11 mV (worst 7.73 at ff) | tt | schematic | offset tt; other corners from the CI run |
| read_snm, least of 50 | 100 mV | 228.0 mV (worst 151.6 at fs) | tt | schematic | snm tt; other corners from the CI run |
| power, average | 250 uW | 159.9 uW | tt | schematic | power tt |
| standby_stretch | 0.5 uA (stretch) | 4.13 uA, missed (tt 0.0180) | ff | schematic | standby ff |
| model_access | 10 % | not built | | | |
| logic_bench, logic_reset, flow and slack rows | | not built | | | |
| wordline_overlap (project) | 10 % | 1.117 % (tt 0.857) | ff | schematic | macro tt, ss, ff |
| retention_ff (project) | 0 bits | 0 (tt also 0) | ff, fs | schematic | retention ff, fs |
| precharge_restore (project) | 2.0 ns | 0.159 ns (worst 0.211 at ss) | tt | schematic | precharge tt; other corners from the CI run |
| decoder_rows (project) | 0 cycles | 0 | tt | schematic | decoder tt |
| latch_gap (project) | 0.05 ns | 0.121 ns (worst 0.099 at ff) | tt | schematic | decoder tt; other corners from the CI run |
| sae_monotonic (project) | 1 | 1 | tt | schematic | sae_delay tt |
| offset_repeat (project) | 0.1 mV | 0 over 50 samples | tt | schematic | offset tt |
| trim_step_split (project) | 45 mV | 64.3 mV (tt 75.2) | sf | schematic | sae_delay at each corner |

The SAE delay at tt runs from 369.7 ps at code 0 to 689.1 ps at code 7, in steps of 42.6 to 53.0 ps. One column of the array read through the mux gives a split rate of 1.77 mV/ps at tt, so a step adds 75 to 94 mV of split. At tt the sense bench resolves the sense amplifier in 170 ps and drives Q 405 ps after SAE, and the write bench flips a cell in 61 ps from the wordline at half VDD. The retention bench at tt reads all 128 bits back after the 20 us park. From the typical macro run the partition script reads a wordline delay of 0.2 ps to the far column and a bitline delay of 87.4 ps to 100 mV of split, and its equations choose 32 columns by 4 rows for 128 bits.

The worst values at other corners come from the sign-off run in CI of commit 07ca527 on 2026-12-25, which reran every row of the configuration and gave the same value for each row the table shares with it. The least split there is 344.9 mV at sf, where the separate macro run at sf, made before the Q loads had a supply of their own, gave 343.9 mV. Rows of the specification that are not met or not built yet are listed in signoff/pending with their reasons. Trim code 0 was chosen from the sae_delay bench at typical. It is the shortest delay, and at tt it still gives a split far above 90 mV, because the SAE chain's base delay is about 0.3 ns longer than the replica wordline path. The trim therefore has no read limit to find yet (see the design review, case C5).

## Set-up and tests

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` and the sign-off tool `signoff`, which are on the design machine, plus the Python packages in requirements.txt. Two commands do all the set-up and the work:

```
make macro    # the typical macro run: prints errors, access_ns, split_mv and the run statistics
make test     # netlist check, pytest cases, signoff run on every configuration, partition script
```

`make test` runs `signoff run signoff/sram32x4.toml`, whose last line is the verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. CI runs `.ci/run`, which installs what it needs, runs `make test` and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a block; sram_array and row_decoder are typed out by the scripts in scripts, and their first line says so |
| benches | ngspice decks, one a bench, and the stimulus files typed out by scripts/gen_stimulus.py |
| measure | post-processing of the macro, retention, decoder and butterfly runs |
| model | the partition script, which redoes the delay equations of the reference paper for this kit |
| signoff | the sign-off configuration, the copy of the locked limits and the pending list |
| tests | pytest cases and their inputs |
| doc | design review, design notes and block notes |

No block is a feedback amplifier and none is self-biased. The starving devices of the SAE delay take their gates from the rails.
