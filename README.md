# sram32x4

sram32x4 is a 128-bit SRAM hard macro, 32 words of 4 bits, on IHP SG13G2 sg13_lv devices. It holds the calibration constants of an energy-metering microcontroller and works from -40 to 125 C at 1.08 to 1.32 V with a 100 MHz clock. The sense-enable timing is set by a 3-bit trim code on pins, so a production march test can pick the shortest code that still reads right and add two guard codes.

Every block is a hand-written SPICE subcircuit. The 16 by 8 bitcell array is drawn by a klayout.db script (doc/array_layout.png), checked by the kit's DRC and by LVS, and every macro bench simulates its extracted capacitance. The other blocks are simulated on their schematics. A timed real-number SystemVerilog model of the macro (model/sram32x4.sv) takes its parameters from macro simulations at the same corner, and the trim search (rtl/trim_search.sv) runs on it in Icarus to pick the code that the transistor macro is then run at. The datasheet is doc/datasheet.md.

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

The macro, power, retention and standby benches run at the fixed trim code 4 until the model's search picks a code for each corner. Code 2 is the first whose split at tt beats three sigma of the SA offset at tt (21.3 mV), and two guard codes are added. Every macro bench simulates the capacitance extracted from the drawn array, and every other block its schematic, so a figure marked extracted below is from the macro with the extracted array. The runs named below are `signoff sim signoff/sram32x4.toml BENCH --corner C -j 1` (or `-j 2`) on 2026-12-25, and the sign-off run in CI of the commit that carries this table, whose figures are in the design notes (Run times). Sampled rows use 50 mismatch samples with fixed seeds. None of these is from the model.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| function_tt, errors | 0 bits | 0 | tt | extracted | x-macro-tt |
| function, errors | 0 bits | 0 at every corner | all five | extracted | CI run of commit 8dd879a |
| function_ss_hot, errors | 0 bits | 0 | ss, 125 C | extracted | x-macro-ss |
| access_cold | 4.0 ns (stretch 3.0) | 1.845 ns | ss, -40 C | extracted | CI run of commit 8dd879a |
| access_hot | 4.0 ns (stretch 3.0) | 1.848 ns | ss, 125 C | extracted | CI run of commit 8dd879a |
| bitline_split, least | 90 mV | 246.3 mV at sf (tt 277.1) | all five | extracted | CI run of commit 8dd879a |
| bitline_split_ss_hot | 90 mV | 236.0 mV | ss, 125 C | extracted | CI run of commit 8dd879a |
| sa_offset, sigma of 50 | 15 mV | 7.68 mV, worst of five corners (tt 7.11 in the block notes) | all five | schematic | CI run of commit 8dd879a |
| read_snm, least of 50 | 100 mV | 151.6 mV, worst of five corners (tt 228.0 in the block notes) | all five | schematic | CI run of commit 8dd879a |
| power, average | 250 uW | 170.9 uW | tt | extracted | CI run of commit 8dd879a |
| standby_stretch | 0.5 uA (stretch) | 4.45 uA, missed | ff | extracted | CI run of commit 8dd879a |
| model_access | 10 % | not built | | | |
| logic_bench, logic_reset, flow and slack rows | | not built | | | |
| wordline_overlap (project) | 10 % | 2.22 % at ff (tt 1.69) | tt, ss, ff | extracted | raw files of the CI run of commit 8dd879a, read after the start-up cycle |
| trim_code0_split (project) | within 5 mV | -0.19 to -0.26 mV | all five | extracted | x-trim_read-C |
| trim_step_split (project) | 45 mV | 51.4 mV at ss (tt 72.2) | all five | extracted | x-trim_read-C |
| sae_monotonic (project) | 1 | 1 | all five | schematic | x-sae_delay-C |
| retention_ff (project) | 0 bits | 0 | ff, fs | extracted | CI run of commit 8dd879a |
| precharge_restore (project) | 2.0 ns | 0.212 ns, worst of five corners | all five | extracted | CI run of commit 8dd879a |
| decoder_rows (project) | 0 cycles | 0 | all five | schematic | CI run of commit 8dd879a |
| latch_gap (project) | 0.05 ns | 0.102 ns, worst of five corners | all five | schematic | CI run of commit 8dd879a |
| offset_repeat (project) | 0.1 mV | 0 in every sample | all five | schematic | CI run of commit 8dd879a |
| array_split (array alone) | 300 ps | 92.0 ps at ss (tt 56.7) | tt, ss, ff | extracted | signoff run of the array configuration, block notes |

At tt the SAE chain alone runs from 248.8 ps at code 0 to 683.2 ps at code 7, in steps of 57.5 to 73.0 ps. On the macro, code 0 fires SAE 46 to 105 ps before the data-line split begins, and each code above adds 51 to 177 mV of split (trim_read, design notes). At tt the slowest read splits into 0.317 ns to EVAL, 0.451 ns to the wordline, 0.661 ns to SAE, 0.742 ns to the first SA output and 1.158 ns to Q. The drawn array passes the kit's DRC and LVS, and the kit's own KLayout LVS deck matches it too (block notes, Bitcell, array and precharge). The extracted bitlines carry 9.6 to 10.2 fF and the wordlines 8.0 to 8.6 fF of wiring. The kit rule script gives 11.0 um as the largest distance from N+ to a substrate tie (LU.b, 20 um) and 1.055 um as the least space beside a wide Metal3 line (0.24 um), and the array holds no line wide enough for the other wide-metal rules. Rows of the specification that are not met or not built yet are listed in signoff/pending with their reasons.

## Set-up and tests

The project needs ngspice, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` and the sign-off tool `signoff`, which are on the design machine, plus the Python packages in requirements.txt. Two commands do all the set-up and the work:

```
make macro    # the typical macro run: prints errors, access_ns, split_mv and the run statistics
make test     # netlist check, pytest cases, kit rule script, signoff run on every configuration, partition script
```

Other targets: `make gds` draws the array into build/gds, `make array_lvs` runs the kit's own KLayout LVS deck on it, `make array_png` redraws doc/array_layout.png, `make rules` measures the kit's latch-up and wide-metal rules on the drawn array, and `make crossings` runs the short benches at the crossings of the supply, temperature and wire corners. `make logic` runs the trim search's testbench and reset test on the model, `make flow` takes the trim search through the kit's OpenROAD flow, and `make model-params` types out the model's typical parameter file (model/params/tt.params) from a typical model bench run. The crossings, the production trim sweep and the chosen-code spread are never run by CI; their targets are listed in the datasheet.

`make test` runs `signoff run` on signoff/sram32x4.toml and on signoff/sram_array.toml, the array alone. The last line of each is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. CI runs `.ci/run`, which installs what it needs, runs `make test` and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a block; sram_array and row_decoder are typed out by the scripts in scripts, and their first line says so |
| scripts | the netlist and stimulus generators, the array drawing, the kit rule script and the crossings runner |
| crossings | the crossings configuration, kept out of signoff so that CI never runs it |
| benches | ngspice decks, one a bench, and the stimulus files typed out by scripts/gen_stimulus.py |
| measure | post-processing of the macro, retention, trim_read, decoder and butterfly runs |
| model | the timed SystemVerilog model, its parameter extraction, the command that runs the model and macro benches, and the partition script, which redoes the delay equations of the reference paper for this kit |
| rtl, tb | the trim search and its testbench and reset test |
| flow | the trim search's configuration and script for the kit's OpenROAD flow |
| production | the production trim sweep's configuration, kept out of signoff like the crossings |
| signoff | the sign-off configuration, the copy of the locked limits and the pending list |
| tests | pytest cases, their inputs and the planted faults |
| doc | design review, design notes, block notes and the array layout plot |

No block is a feedback amplifier and none is self-biased. The starving devices of the SAE delay take their gates from the rails.
