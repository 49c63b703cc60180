# sram32x4

sram32x4 is a 128-bit SRAM hard macro, 32 words of 4 bits, on IHP SG13G2 sg13_lv devices. It holds the calibration constants of an energy-metering microcontroller and works from -40 to 125 C at 1.08 to 1.32 V with a 100 MHz clock. The sense-enable timing is set by a 3-bit trim code on pins, so a production march test can pick the shortest code that still reads right and add two guard codes.

Every block is a hand-written SPICE subcircuit. The 16 by 8 bitcell array and the five column leaves under it (precharge, column mux, write driver, sense amplifier and output buffer) are drawn by klayout.db scripts under layout/ (doc/array_layout.png, doc/column_periphery.png, doc/sense_amp_quad.png). Each drawn leaf is checked by the kit's DRC and by LVS in a configuration of its own, with rows on the leaf alone, and every macro bench simulates its extracted capacitance. The row decoder, control and sae_delay are simulated on their schematics, and the wires between blocks are typed in the top level at the kit's per-micron values. A timed real-number SystemVerilog model of the macro (model/sram32x4.sv) takes its parameters from macro simulations at the same corner, and the trim search (rtl/trim_search.sv) runs on it in Icarus to pick the code that the transistor macro is then run at. The datasheet is doc/datasheet.md.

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

The macro runs at the code the trim search picks on the model at each corner, which is code 3 at every corner (code 1 is the first that reads without error, and two guard codes are added). The power, retention and standby decks hold code 3. Every macro-level bench simulates the capacitance extracted from the drawn array and the five drawn column leaves, with the row decoder, control and sae_delay on their schematics, so a figure marked extracted below is from the macro with those six leaves extracted, and a figure marked model is from the SystemVerilog model with parameters from trim_read at the same corner. Figures are from the CI run of commit 7bbf964 (`.ci/run` on a fresh clone with shared/ beside it and an empty HOME, 2026-12-26) unless another run is named; the CI runs of commits 360a3a4 and 071404a printed the same values on the macro's configuration. Sampled rows use 50 mismatch samples with fixed seeds. The datasheet (doc/datasheet.md) holds the same table with the read margin, the production trim sweep and the chosen-code spread over 1,000 model parts a corner.

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| function_tt, function, function_ss_hot: errors | 0 bits | 0 at every corner and at ss, 125 C | all five, ss at 125 C | extracted |
| access_cold | 4.0 ns (stretch 3.0) | 1.970 ns | ss, -40 C | extracted |
| access_hot | 4.0 ns (stretch 3.0) | 1.943 ns | ss, 125 C | extracted |
| bitline_split, least | 90 mV | 200.3 mV at sf (tt 230.0) | all five | extracted |
| bitline_split_ss_hot | 90 mV | 197.1 mV | ss, 125 C | extracted |
| sa_offset, sigma of 50 | 15 mV | 7.56 mV at tt, worst of five corners (7.22 to 7.56) | all five | extracted sense amplifier and output latch |
| read_snm, least of 50 | 100 mV | 151.6 mV at fs, worst of five corners | all five | schematic bitcell |
| power, average | 250 uW | 186.3 uW | tt | extracted |
| standby_stretch | 0.5 uA (stretch) | 4.38 uA, missed (array 1.16 uA, run close3-standby-ff) | ff | extracted |
| model_access | 10 % | 1.46 % at ss, worst of five corners (0.21 to 1.46) | all five | model against extracted |
| model_access_macro_ss_hot (project) | 10 % | 1.52 % | ss, 125 C | model against extracted |
| logic_bench, logic_reset | 0 | 0 failed checks, 0 unknown outputs | | logic on the model |
| flow_violations | 0 | 0 | | flow |
| setup and hold slack, slow and fast | 0 ns | 1.075 and 0.293 ns slow, 1.038 and 0.124 ns fast | flow's own corners | flow |
| first_code (project) | 1 to 5 | 1 at every corner | all five | model |
| guard_split (project) | 90 mV | 180.0 mV at sf (tt 206.6) | all five | model |
| trim_code0_split (project) | within 5 mV | -0.35 to -0.47 mV | all five | extracted |
| trim_step_split (project) | 45 mV | 57.4 mV at ss (tt 86.6) | all five | extracted |
| production_errors, production_split (project) | 0 bits, 90 mV | 0 bits, 169.5 mV | sf, 1.08 V, 125 C | extracted |
| wordline_overlap (project) | 10 % | 2.31 % at ff | tt, ss, ff | extracted |
| retention_ff (project) | 0 bits | 0 | ff, fs | extracted |
| sae_monotonic (project) | 1 | 1 | all five | schematic |
| precharge_restore (project) | 2.0 ns | 0.213 ns at ss | all five | extracted |
| decoder_rows (project) | 0 cycles | 0 | all five | schematic |
| latch_gap (project) | 0.05 ns | 0.099 ns at ff | all five | schematic |
| offset_repeat (project) | 0.1 mV | 0 in every sample | all five | extracted sense amplifier |

Each drawn leaf also has a configuration of its own with the kit's DRC, LVS and its rows on its extraction at tt, ss and ff (block notes, Column periphery and Sense path and SAE delay):

| Leaf | Row | Limit | Worst (tt / ss / ff) | Run |
|---|---|---|---|---|
| sram_array | array_split, wordline to a 100 mV split | 300 ps | 91.1 ps at ss (42.3 to 91.1) | CI run of commit 7bbf964 |
| precharge | restore of a written bitline and data line | 2.0 ns | 0.727 ns at ss (0.529 / 0.727 / 0.402) | CI run of commit 7bbf964 |
| column_mux | least data-line split 0.3 ns after the wordline | 90 mV | 233.1 mV at ss (427.6 / 233.1 / 663.8) | CI run of commit 7bbf964 |
| write_driver | WEN to the written bitline at 10 % of VDD | 0.5 ns | 0.223 ns at ss (0.148 / 0.223 / 0.116) | CI run of commit 7bbf964 |
| sense_amp | node against nodeb, extracted wiring | 0.05 fF | 0.0094 fF | CI run of commit 7bbf964 |
| sense_amp | systematic offset, worse latch state | 1 mV | -0.757 mV at ss (-0.171 / -0.757 / -0.269) | CI run of commit 7bbf964 |
| output_buffer | SAE to Q into the kit inverter | 1000 ps | 832 ps at ss (528 / 832 / 406) | CI run of commit 7bbf964 |

Drawn area, from signoff's LVS area figure of each leaf (datasheet, Layout):

| Block | Drawn (um) | Area (um2) | Placed |
|---|---|---|---|
| sram_array | 30.3 by 22.0 with its buses | 815.18 | once |
| precharge | 30.40 by 3.09 | 93.94 | once |
| column_mux | 33.79 by 6.60 | 223.01 | once |
| write_driver | 7.58 by 10.24 | 77.62 | four times |
| sense_amp | 7.58 by 13.25 | 100.44 | four times |
| output_buffer | 7.58 by 11.10 | 84.14 | four times |

The column periphery is 1,496 um2 in outline (33.79 by 44.28 um) against 850 um2 in the plan's floorplan budget, and with the array the drawn leaves take 2,181 um2 against 1,665 um2 for the same two parts of the budget and 3,500 um2 for the whole macro. The row decoder, control and sae_delay are not drawn yet.

signoff prints a row as met "on the schematic" when any cell listed for its bench has no layout. The row decoder, control and sae_delay have none yet, so the rows of the macro, model and production commands and of the power, standby and retention decks carry the label, although those benches simulate the array and the five column leaves extracted, which is the source the table gives. The bitcell has a layout of its own from the array's drawing script and the kit inverter load is simulated from the kit's layout, extracted, so the label goes once the three row-side leaves are drawn. Until then the row stays open in signoff/pending.

At ss, -40 C the slowest read goes 0.468 ns to EVAL, 0.685 ns to the wordline, 1.021 ns to SAE, 1.195 ns to the first SA output and 1.970 ns to Q (run close-macro-ss, design notes, Macro at the five corners). On the macro, code 0 fires SAE 39 to 96 ps before the data-line split begins (96 ps at ss; model commands of the CI run of commit 7bbf964), and each code above adds at least 57.4 mV of split. The model's access is within 1.6 % of the whole macro run at every corner. Every drawn leaf passes the kit's DRC and LVS, and the kit rule script measures the latch-up tie distance and the wide-metal spacing on each. Of the six planted faults, the sae_delay unit fault is caught by trim_step_split and, in its second entry, by the model's guard_split, the START fault by first_code, the array spacing fault by the array's DRC, the sense amplifier's quad gate fault by its LVS and the one-guard-code fault by logic_bench. The bitcell fault is not caught and is listed in signoff/pending with its figures. Rows and items of the specification that are not met are listed there with their reasons.

## Set-up and tests

The project needs ngspice, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` and the sign-off tool `signoff`, which are on the design machine, plus the Python packages in requirements.txt. Two commands do all the set-up and the work:

```
make macro    # the typical macro run at the searched code: prints errors, access_ns, split_mv, the chosen code and the model's access
make test     # netlist check, pytest cases, kit rule script, signoff run on every configuration, partition script
```

Other targets: `make gds` draws every drawn leaf into build/gds, `make kit-lvs` runs the kit's own KLayout LVS deck on each (`make kit-lvs-LEAF` on one), `make layout_png` redraws the layout pictures, `make rules` measures the kit's latch-up and wide-metal rules on every drawn leaf, and `make crossings` runs the short benches at the crossings of the supply, temperature and wire corners. `make logic` runs the trim search's testbench and reset test on the model, `make flow` takes the trim search through the kit's OpenROAD flow, and `make model-params` types out the model's typical parameter file (model/params/tt.params) from a typical model bench run. The crossings, the production trim sweep and the chosen-code spread are never run by CI; their targets are listed in the datasheet.

`make test` runs `signoff run` on signoff/sram32x4.toml and on the configuration of each drawn leaf (signoff/sram_array.toml, precharge.toml, column_mux.toml, write_driver.toml, sense_amp.toml and output_buffer.toml). The last line of each is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. CI runs `.ci/run`, which installs what it needs, runs `make test` and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a block; sram_array and row_decoder are typed out by the scripts in scripts, and their first line says so |
| scripts | the netlist and stimulus generators and the crossings runner |
| layout | one klayout.db drawing script a drawn leaf, their shared layer table, and the kit rule script |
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
