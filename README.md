# sram32x4

sram32x4 is a 128-bit SRAM hard macro, 32 words of 4 bits, on IHP SG13G2 sg13_lv devices. It holds the calibration constants of an energy-metering microcontroller and works from -40 to 125 C at 1.08 to 1.32 V with a 100 MHz clock. The sense-enable timing is set by a 3-bit trim code on pins, so a production march test can pick the shortest code that still reads right and add two guard codes.

Every block is a hand-written SPICE subcircuit, and all nine leaves are drawn by klayout.db scripts under layout/: the 16 by 8 bitcell array, the five column leaves under it (precharge, column mux, write driver, sense amplifier and output buffer) and the three leaves of the row side (row decoder, control and sae_delay). doc/floorplan.png shows them placed on the floorplan, and doc/array_layout.png, doc/column_periphery.png and doc/sense_amp_quad.png show the array, the column periphery and the sense amplifier's quads. Each drawn leaf is checked by the kit's DRC and by LVS in a configuration of its own, with a row on the leaf alone, and every macro bench simulates the capacitance extracted from all nine. The wires between blocks are typed in the top level at the kit's per-micron values, port to port on the floorplan. The leaves are not yet assembled into one layout with a ring, pins and a LEF. A timed real-number SystemVerilog model of the macro (model/sram32x4.sv) takes its parameters from macro simulations at the same corner, and the trim search (rtl/trim_search.sv) runs on it in Icarus to pick the code that the transistor macro is then run at. The datasheet is doc/datasheet.md.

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

The macro runs at the code the trim search picks on the model at each corner, which is code 3 at every corner (code 1 is the first that reads without error, and two guard codes are added). The power, retention and standby decks hold code 3. Every macro-level bench simulates the capacitance extracted from all nine drawn leaves, so a figure marked extracted below is from the macro with the array, the five column leaves and the row decoder, control and sae_delay extracted, and a figure marked model is from the SystemVerilog model with parameters from trim_read at the same corner. Every cell that a macro bench lists has a layout, so signoff prints no row as met "on the schematic". Figures are from the CI run of commit 3106ed7 (`.ci/run` on a fresh clone with shared/ beside it and an empty HOME, 2026-12-26) unless another run is named. Sampled rows use 50 mismatch samples with fixed seeds. The datasheet (doc/datasheet.md) holds the same table with the read margin, the production trim sweep and the chosen-code spread over 1,000 model parts a corner.

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| function_tt, function, function_ss_hot: errors | 0 bits | 0 at every corner and at ss, 125 C | all five, ss at 125 C | extracted |
| access_cold | 4.0 ns (stretch 3.0) | 2.180 ns | ss, -40 C | extracted |
| access_hot | 4.0 ns (stretch 3.0) | 2.084 ns | ss, 125 C | extracted |
| bitline_split, least | 90 mV | 253.7 mV at sf (tt 292.4) | all five | extracted |
| bitline_split_ss_hot | 90 mV | 247.1 mV | ss, 125 C | extracted |
| sa_offset, sigma of 50 | 15 mV | 7.56 mV at tt, worst of five corners (7.22 to 7.56) | all five | extracted sense amplifier and output latch |
| read_snm, least of 50 | 100 mV | 156.6 mV at fs, worst of five corners | all five | extracted lone bitcell |
| power, average | 250 uW | 195.9 uW | tt | extracted |
| standby_stretch | 0.5 uA (stretch) | 4.05 uA, missed (array 1.16 uA) | ff | extracted |
| model_access | 10 % | 2.59 % at ss, worst of five corners (0.14 to 2.59) | all five | model against extracted |
| model_access_macro_ss_hot (project) | 10 % | 0.24 % | ss, 125 C | model against extracted |
| logic_bench, logic_reset | 0 | 0 failed checks, 0 unknown outputs | | logic on the model |
| flow_violations | 0 | 0 | | flow |
| setup and hold slack, slow and fast | 0 ns | 1.075 and 0.293 ns slow, 1.038 and 0.124 ns fast | flow's own corners | flow |
| trim_code0_split (project) | within 5 mV | -0.49 to 0.21 mV | all five | extracted |
| trim_step_split (project) | 45 mV | 76.5 mV at ss (tt 85.3) | all five | extracted |
| first_code (project) | 1 to 5 | 1 at every corner | all five | model on extracted trim_read |
| guard_split (project) | 90 mV | 188.5 mV at ss (tt 214.8) | all five | model on extracted trim_read |
| model_step_split, model_guard_split, model_first_code (project) | 45 mV, 90 mV, 1 to 5 | 92.7 mV, 203.8 mV, 1 | fs | model on extracted trim_read |
| production_errors, production_split (project) | 0 bits, 90 mV | 0 bits, 224.6 mV | sf, 1.08 V, 125 C | extracted |
| wordline_overlap (project) | 10 % | 2.13 % at ff | tt, ss, ff | extracted |
| retention_ff (project) | 0 bits | 0 at ff and fs | ff, fs | extracted |
| sae_monotonic (project) | 1 | 1 | all five | extracted |
| precharge_restore (project) | 2.0 ns | 0.213 ns at ss | all five | extracted |
| decoder_rows (project) | 0 cycles | 0 | all five | extracted decoder, control and column leaves |
| latch_gap (project) | 0.05 ns | 0.244 ns at ff | all five | extracted decoder, control and column leaves |
| offset_repeat (project) | 0.1 mV | 0 in every sample | all five | extracted sense amplifier |

Each drawn leaf also has a configuration of its own with the kit's DRC, LVS and its row on its extraction at tt, ss and ff (block notes, Column periphery, Row decoder and control, and Sense path and SAE delay). The figures are from the CI run of commit 3106ed7; the six older leaves printed the same in the CI run of commit 7bbf964.

| Leaf | Row | Limit | Worst (tt / ss / ff) |
|---|---|---|---|
| sram_array | array_split, wordline to a 100 mV split | 300 ps | 91.1 ps at ss (42.3 to 91.1) |
| precharge | restore of a written bitline and data line | 2.0 ns | 0.727 ns at ss (0.529 / 0.727 / 0.402) |
| column_mux | least data-line split 0.3 ns after the wordline | 90 mV | 233.1 mV at ss (427.6 / 233.1 / 663.8) |
| write_driver | WEN to the written bitline at 10 % of VDD | 0.5 ns | 0.223 ns at ss (0.148 / 0.223 / 0.116) |
| sense_amp | node against nodeb, extracted wiring | 0.05 fF | 0.0094 fF |
| sense_amp | systematic offset, worse latch state | 1 mV | -0.757 mV at ss (-0.171 / -0.757 / -0.269) |
| output_buffer | SAE to Q into the kit inverter | 1000 ps | 832 ps at ss (528 / 832 / 406) |
| row_decoder | EVAL to the far end of wordline 15 | 0.30 ns | 0.204 ns at ss (0.127 / 0.204 / 0.091) |
| control | LE falling to EVAL rising at the decoder | 0.05 ns, least | 0.070 ns at ff (0.095 / 0.166 / 0.070) |
| sae_delay | least step between adjacent codes | 19.8 ps, least | 54.5 ps at ff (76.8 / 133.7 / 54.5) |

Drawn area, from signoff's LVS area figure of each leaf in the CI run of commit 3106ed7 (datasheet, Layout):

| Block | Drawn (um) | Area (um2) | Placed |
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

Placed on the floorplan (layout/floorplan.py, doc/floorplan.png), the nine leaves fill an outline of 56.41 by 73.56 um, 4,149 um2, of which the leaves take 3,837.5 um2, before the ring and the pins, against 4,300 um2 for the whole macro in the plan's budget. The column periphery takes 1,496 um2 in outline against its 850 um2, and the row side 1,656.6 um2 of leaves against its 1,500 um2. The assembly into one layout, with its ring, pins and LEF, is not built yet.

At ss, -40 C the slowest read goes 0.568 ns to EVAL, 0.771 ns to the wordline, 1.228 ns to SAE, 1.397 ns to the first SA output and 2.180 ns to Q (design notes, Row side drawn). On the macro, code 0 fires SAE 27 to 78 ps before the data-line split begins (78 ps at ss, 27 ps at ff; 39 to 96 ps with the row side on its schematics), and each code above adds at least 76.5 mV of split. The model's access is within 2.6 % of the whole macro run at every corner. Every drawn leaf passes the kit's DRC and LVS and the kit's own KLayout LVS deck, and the kit rule script measures the latch-up tie distance and the wide-metal spacing on each. Of the six planted faults, the sae_delay unit fault is caught by model_step_split (31.1 mV at fs) and, in its second entry, by model_guard_split (66.8 mV at fs), the START fault by model_first_code (first error-free code 0 at fs), the array spacing fault by the array's DRC, the sense amplifier's quad gate fault by its LVS and the one-guard-code fault by logic_bench. The unit fault and the START fault patch the drawing of their leaf as well as its schematic. The bitcell fault is not caught and is listed in signoff/pending with its figures. Rows and items of the specification that are not met are listed there with their reasons, and the CPU of CI against its budget is in the design notes (Run times).

## Set-up and tests

The project needs ngspice, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` and the sign-off tool `signoff`, which are on the design machine, plus the Python packages in requirements.txt. Two commands do all the set-up and the work:

```
make macro    # the typical macro run at the searched code: prints errors, access_ns, split_mv, the chosen code and the model's access
make test     # netlist check, pytest cases, kit rule script, signoff run on every configuration, partition script
```

Other targets: `make gds` draws every drawn leaf into build/gds, `make kit-lvs` runs the kit's own KLayout LVS deck on each (`make kit-lvs-LEAF` on one), `make layout_png` redraws the layout pictures, among them the nine leaves placed on the floorplan with their areas printed (layout/floorplan.py), `make rules` measures the kit's latch-up and wide-metal rules on every drawn leaf, and `make crossings` runs the short benches at the crossings of the supply, temperature and wire corners. `make logic` runs the trim search's testbench and reset test on the model, `make flow` takes the trim search through the kit's OpenROAD flow, and `make model-params` types out the model's typical parameter file (model/params/tt.params) from a typical model bench run. The crossings, the production trim sweep and the chosen-code spread are never run by CI; their targets are listed in the datasheet.

`make test` runs `signoff run` on signoff/sram32x4.toml and on the configuration of each drawn leaf (signoff/sram_array.toml, precharge.toml, column_mux.toml, write_driver.toml, sense_amp.toml, output_buffer.toml, row_decoder.toml, control.toml and sae_delay.toml). The last line of each is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. CI runs `.ci/run`, which installs what it needs, runs `make test` and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a block; sram_array and row_decoder are typed out by the scripts in scripts, and their first line says so |
| scripts | the netlist and stimulus generators and the crossings runner |
| layout | one klayout.db drawing script a drawn leaf, their shared layer table, the placement script of the floorplan picture, and the kit rule script |
| crossings | the crossings configuration, kept out of signoff so that CI never runs it |
| benches | ngspice decks, one a bench, and the stimulus files typed out by scripts/gen_stimulus.py |
| measure | post-processing of the macro, retention, trim_read, decoder and butterfly runs, and the net capacitance of an extracted netlist |
| model | the timed SystemVerilog model, its parameter extraction, the command that runs the model and macro benches, and the partition script, which redoes the delay equations of the reference paper for this kit |
| rtl, tb | the trim search and its testbench and reset test |
| flow | the trim search's configuration and script for the kit's OpenROAD flow |
| production | the production trim sweep's configuration, kept out of signoff like the crossings |
| signoff | the sign-off configuration of the macro, one configuration a drawn leaf, the copy of the locked limits and the pending list |
| tests | pytest cases, their inputs and the planted faults |
| doc | design review, design notes, block notes, datasheet and its plots, and the layout pictures |

No block is a feedback amplifier and none is self-biased. The starving devices of the SAE delay take their gates from the rails.
