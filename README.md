# sram32x4

sram32x4 is a 128-bit SRAM hard macro, 32 words of 4 bits, on IHP SG13G2 sg13_lv devices. It holds the calibration constants of an energy-metering microcontroller and works from -40 to 125 C at 1.08 to 1.32 V with a 100 MHz clock. The sense-enable timing is set by a 3-bit trim code on pins, so a production march test can pick the shortest code that still reads right and add two guard codes.

Every block is a hand-written SPICE subcircuit. The 16 by 8 bitcell array and the five column leaves under it (precharge, column mux, write driver, sense amplifier and output buffer) are drawn by klayout.db scripts under layout/ (doc/array_layout.png, doc/column_periphery.png, doc/sense_amp_quad.png). Each drawn leaf is checked by the kit's DRC and by LVS in a configuration of its own, with one row on the leaf alone, and every macro bench simulates its extracted capacitance. The row decoder, control and sae_delay are simulated on their schematics, and the wires between blocks are typed in the top level at the kit's per-micron values. A timed real-number SystemVerilog model of the macro (model/sram32x4.sv) takes its parameters from macro simulations at the same corner, and the trim search (rtl/trim_search.sv) runs on it in Icarus to pick the code that the transistor macro is then run at. The datasheet is doc/datasheet.md.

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

The macro runs at the code the trim search picks on the model at each corner, which is code 4 at every corner (code 2 is the first that reads without error, and two guard codes are added). The power, retention and standby decks hold code 4. Every macro-level bench simulates the capacitance extracted from the drawn array and every other block its schematic, so a figure marked extracted below is from the macro with the extracted array, and a figure marked model is from the SystemVerilog model with parameters from trim_read at the same corner. Figures are from the CI run of commit 36f74b5 (`.ci/run` on a fresh clone with shared/ beside it and an empty HOME, 2026-12-25) unless another run is named. Sampled rows use 50 mismatch samples with fixed seeds. The datasheet (doc/datasheet.md) holds the same table with the read margin, the production trim sweep and the chosen-code spread over 1,000 model parts a corner.

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| function_tt, function, function_ss_hot: errors | 0 bits | 0 at every corner and at ss, 125 C | all five, ss at 125 C | extracted |
| access_cold | 4.0 ns (stretch 3.0) | 1.846 ns | ss, -40 C | extracted |
| access_hot | 4.0 ns (stretch 3.0) | 1.848 ns | ss, 125 C | extracted |
| bitline_split, least | 90 mV | 244.6 mV at sf (tt 274.5) | all five | extracted |
| bitline_split_ss_hot | 90 mV | 240.3 mV | ss, 125 C | extracted |
| sa_offset, sigma of 50 | 15 mV | 7.68 mV at ff, worst of five corners | all five | schematic |
| read_snm, least of 50 | 100 mV | 151.6 mV at fs, worst of five corners | all five | schematic |
| power, average | 250 uW | 170.9 uW | tt | extracted |
| standby_stretch | 0.5 uA (stretch) | 4.45 uA, missed (array 1.16 uA) | ff | extracted |
| model_access | 10 % | 0.26 % at tt, worst of five corners | all five | model against extracted |
| logic_bench, logic_reset | 0 | 0 failed checks, 0 unknown outputs | | logic on the model |
| flow_violations | 0 | 0 | | flow |
| setup and hold slack, slow and fast | 0 ns | 1.075 and 0.293 ns slow, 1.038 and 0.124 ns fast | flow's own corners | flow |
| model_access_macro (project) | 10 % | 0.94 % at ss, 2.44 % at ss, 125 C | all five, ss at 125 C | model against extracted |
| first_code (project) | 1 to 5 | 2 at every corner | all five | model |
| guard_split (project) | 90 mV | 169.4 mV at sf (tt 192.6) | all five | model |
| trim_code0_split (project) | within 5 mV | -0.23 to -0.33 mV | all five | extracted |
| trim_step_split (project) | 45 mV | 47.8 mV at ss (tt 74.1) | all five | extracted |
| production_errors, production_split (project) | 0 bits, 90 mV | 0 bits, 211.3 mV | sf, 1.08 V, 125 C | extracted |
| wordline_overlap (project) | 10 % | 2.22 % at ff | tt, ss, ff | extracted |
| retention_ff (project) | 0 bits | 0 | ff, fs | extracted |
| sae_monotonic (project) | 1 | 1 | all five | schematic |
| precharge_restore (project) | 2.0 ns | 0.212 ns at ss | all five | extracted |
| decoder_rows (project) | 0 cycles | 0 | all five | schematic |
| latch_gap (project) | 0.05 ns | 0.102 ns at ff | all five | schematic |
| offset_repeat (project) | 0.1 mV | 0 in every sample | all five | schematic |
| array_split (array alone) | 300 ps | 92.0 ps at ss (42.6 to 92.0) | tt, ss, ff | extracted |

signoff prints the rows of the macro, model and production commands as met "on the schematic", because it does not look into a command. Those commands simulate the netlist signoff writes for them, whose sram_array is the one extracted from the drawn array, so the table marks them extracted.

At ss the slowest read goes 0.475 ns to EVAL, 0.692 ns to the wordline, 1.042 ns to SAE, 1.176 ns to the first SA output and 1.846 ns to Q. On the macro, code 0 fires SAE 46 to 99 ps before the data-line split begins, and each code above adds at least 47.8 mV of split. The model's access is within 2.5 % of the whole macro run at every corner. The drawn array passes the kit's DRC and LVS, and the kit's own KLayout LVS deck matches it too (block notes, Bitcell, array and precharge). The kit rule script gives 11.0 um as the largest distance from N+ to a substrate tie (LU.b, 20 um) and 1.055 um as the least space beside a wide Metal3 line (0.24 um), and the array holds no line wide enough for the other wide-metal rules. Of the four planted faults, the sae_delay unit fault is caught by trim_step_split, the array spacing fault by the array's DRC and the one-guard-code fault by logic_bench. The bitcell fault and the sae_delay fault's second entry, aimed at the model's guard split, are not caught, and both are listed in signoff/pending with their figures. Rows and items of the specification that are not met are listed there with their reasons.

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
