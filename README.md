# sram32x4

sram32x4 is a 128-bit SRAM hard macro, 32 words of 4 bits, on IHP SG13G2 sg13_lv devices. It holds the calibration constants of an energy-metering microcontroller and works from -40 to 125 C at 1.08 to 1.32 V with a 100 MHz clock. The sense-enable timing is set by a 3-bit trim code on pins, so a production march test can pick the shortest code that still reads right and add two guard codes.

This revision is a first cut in transistors. Every block is a hand-written SPICE subcircuit, simulated on its schematic netlist with estimated wire loads. The array is not drawn yet, and the timed model and the trim search logic are not built.

## Block diagram

```
                 CLK CE WE A0                      A4..A1
                      |                              |
                 +----v-----+  LE, EVAL      +-------v-------+   WL15..WL0   +-------------------+
                 | control  |--------------->|  row_decoder  |-------------->|  sram_array       |
                 |          |                +---------------+               |  16 rows x 8 cols |
                 |          |  PCHB  +-----------+                           |  6T bitcells      |
                 |          |------->| precharge |===========================|                   |
                 |          |        +-----------+      BL7..0, BLB7..0      +---------+---------+
                 |          |  SEL1, SEL0                                              |
                 |          |------------------------------------------------> column_mux
                 |          |  WEN         +--------------+   DL3..0, DLB3..0         |
                 |          |------------->| write_driver |<-------------------------+  D3..D0
                 |          |  START       +--------------+                          |
                 |          |----+         +--------------+   SAO, SAOB  +---------------+
                 +----------+    |         |  sense_amp   |------------->| output_buffer |--> Q3..Q0
                                 v         +------^-------+              +-------^-------+
      TRIM2..TRIM0 --------> sae_delay ---------- SAE ----------------------------+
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

Every figure below comes from `signoff sim signoff/sram32x4.toml BENCH --corner CORNER` on 2026-12-25, on the schematic netlists with estimated wire loads, at the fixed trim code 0. Sampled rows use 50 mismatch samples with fixed seeds. None of these is from extracted layout or from the model. The block notes in doc/notes hold the figures of the block benches at every corner.

RESULTS_TABLE

Rows of the specification that are not met or not built yet are listed in signoff/pending with their reasons. Trim code 0 was chosen from the sae_delay bench at typical. It is the shortest delay, and at tt it still gives a split far above 90 mV, because the SAE chain's base delay is about 0.3 ns longer than the replica wordline path. The trim therefore has no read limit to find yet (see the design review, case C5).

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
