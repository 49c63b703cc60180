# Bitcell, array and precharge

## Design

The bitcell is a 6T cell on sg13_lv devices, all at L = 0.13 um.

| Device | W (um) | Reason |
|---|---|---|
| Access (2) | 0.3 | read current; wordline load other blocks assume |
| Pull-down (2) | 0.6 | twice the access width, for read stability |
| Pull-up (2) | 0.15 | minimum, weaker than the access device, for writes |

The array is drawn by `layout/sram_array.py` with klayout.db under the kit's ordinary logic rules. The bitcell is one cell, point-symmetric about its centre, and is stepped 16 by 8 with rows mirrored about their shared edges and columns about theirs, so every contact on a cell edge and every well is shared with the neighbour. The drawing writes `build/gds/sram_array.gds` (`make gds`), and `doc/array_layout.png` is made by the same script (`make layout_png`).

| Item | Drawn |
|---|---|
| Cell | 3.79 um along the wordline, 1.31 um along the bitline (4.96 um2) |
| Array | 30.3 um by 22.0 um, 815.18 um2 with the supply buses and port stubs |
| Bitlines | Metal2, 0.20 um, each beside a VSS wire, with a VDD wire in the cell's middle |
| Wordlines | Metal3, 0.20 um, over the cell's middle, landing on the poly at both cell edges |
| Ties | one row of substrate and well ties between rows 7 and 8, 1.02 um high |
| Supplies | VSS wires to a Metal3 bus above row 15, VDD wires to a Metal2 bus above that |

The pull-down width is the constant `PULLDOWN_W`, and the n-well edge does not move with it, so a narrower pull-down keeps the frame. The tie row keeps every N+ area within about 11 um of a substrate tie, against 20 um in LU.b. Bitline ports are at the row 0 end and wordline ports at the column 0 end, all labelled on metal in the top cell.

The array netlist (`scripts/gen_array.py`) now holds the 128 cells alone. The wire loads come from the extraction of the drawn array, which every bench that names the array's layout simulates in place of the schematic.

The precharge has per column two 1.2 um PMOS pull-ups and a 0.6 um PMOS equaliser, all gated by PCHB. The PCHB net therefore loads its driver with 24 um of PMOS gate. The pull-ups are wider than the array alone needs, because the selected column also restores its data line through the column mux after a write.

## Layout checks

| Check | Command | Result |
|---|---|---|
| Kit DRC deck (signoff) | `signoff run signoff/sram_array.toml` | no violation |
| LVS by Magic and netgen (signoff) | same run | 768 devices and 34 ports match |
| Kit KLayout LVS deck | `make kit-lvs-sram_array` | PASS in deep mode, netlists match, 4.6 s of CPU |
| Array read, tt / ss / ff | same run, array_read bench | 56.7 / 92.0 / 42.6 ps to 100 mV of split (limit 300 ps) |
| Planted fault, Metal2 space 10 nm short | same run, faults | caught by M2.b |

The array_read bench types the precharge and column mux devices as kit devices, because a block without a layout would leave the row judged on a schematic.

## Extracted wire loads

Magic's capacitance extraction (`signoff extract signoff/sram_array.toml sram_array`) gives 342.9 fF of wiring in the array. Per line, against the estimates that the schematic carried before the array was drawn (kit RC file per micron at a 2.8 by 3.0 um pitch):

| Line | Estimate, a cell | Estimate, a line | Extracted, a line | Extracted, a cell |
|---|---|---|---|---|
| BL (Metal2) | 0.5074 fF | 8.12 fF | 9.58 to 10.05 fF | 0.60 to 0.63 fF |
| BLB (Metal2) | 0.5074 fF | 8.12 fF | 10.23 fF | 0.64 fF |
| WL (Metal3) | 0.5119 fF | 4.10 fF | 8.00 to 8.58 fF | 1.00 to 1.07 fF |

The bitlines come out 18 to 26 % above the estimate although the drawn bitline is shorter (1.31 um a cell against 3.0 um), because the extracted figure includes the coupling to the 16 crossing wordlines (about 0.2 fF each) and to the VSS wire beside it. The wordline is twice the estimate, because the drawn cell is 3.79 um wide rather than 2.8 um, and each cell adds two via stacks and the poly run to the access gates. The extraction is of capacitance only, so the wire resistance is estimated below.

The drawn wordline is 31.0 um of Metal3 at 0.20 um (155 squares), 13.6 ohm at the kit's typical 88 mohm/sq and 16.0 ohm at the high-corner 103 mohm/sq. With the extracted 8.6 fF of wire and 16 access gates of about 0.6 fF each, a distributed line gives R C / 2 = 0.15 ps at the far end at the high corner, and the partition model's 0.38 R C n^2 gives 0.08 ps with the kit's typical values (`make partition`). That is under 1 % of one trim unit (about 45 mV of split, 30 to 50 ps), so no wordline resistor is kept. The bitline is 22 um of Metal2 (110 squares, 11.3 ohm at the high corner), which is also negligible.

With the array's layout named in the macro configuration, the power bench at tt gave 179.1 uW on average (read 1 at 213.7 uW) against 165.4 uW with the array netlist alone, which carries no wire load. The two runs took 83 and 85 s of CPU. The standby bench at tt gave 0.0183 uA against 0.0185 uA, in 101 and 56 s of CPU, with the machine shared by other runs.

## Measurement methods

- The read butterfly uses one cell instance with BL, BLB and WL at VDD. Each storage node is tied to one swept source through a resistor, 1 ohm for the forced node and 1 Tohm for the other, and `alter` swaps the two between the two DC sweeps, so both curves come from one mismatch draw. A repeat of the first sweep after the swap gave an identical file. The post turns the butterfly by 45 degrees and takes each lobe's square between the metastable crossing and the next stable crossing, so the slivers beyond the stable points are not counted.
- The restore bench pulls BL0 to ground with a 1 um NMOS at the row 0 end while PCHB is high, then releases it and lowers PCHB. restore_ns runs from PCHB at VDD/2 to the row 15 end of BL0 within 10 mV of VDD.
- The write bench holds BL at ground and raises the wordline on a cell that stores 1 (write_flip_ps, wordline at VDD/2 to Q = QB). A second cell with its wordline high sees BL fall slowly from VDD, and write_trip_mv is the BL level at which it flips.

## Figures

| Figure | Bench | Corner | Samples | Value | Date |
|---|---|---|---|---|---|
| read_snm_mv, least | snm | tt | 50 | 227.96 | 2026-12-25 |
| read_snm_mv, least | snm | ss | 50 | 232.44 | 2026-12-25 |
| read_snm_mv, least | snm | ff | 50 | 174.50 | 2026-12-25 |
| read_snm_mv, least | snm | sf | 50 | 242.10 | 2026-12-25 |
| read_snm_mv, least | snm | fs | 50 | 151.58 | 2026-12-25 |
| restore_ns | precharge | tt | 0 | 0.159 | 2026-12-25 |
| restore_ns | precharge | ss | 0 | 0.211 | 2026-12-25 |
| write_flip_ps | write | sf | 0 | 80.1 | 2026-12-25 |
| write_trip_mv | write | sf | 0 | 218 | 2026-12-25 |
| write_trip_mv | write | tt | 0 | 351 | 2026-12-25 |
| write_trip_mv, least | write, copy with mismatch models | sf | 50 | 172 | 2026-12-25 |
| write_flip_ps, most | write, copy with mismatch models | sf | 50 | 91.1 | 2026-12-25 |

The write rows with samples come from a copy of the sf run with the mismatch model section and seeds 1 to 50, because the write bench has no row of its own. The SNM sigma was 8.8 to 9.8 mV at every corner. The least samples were 26 (tt, ss, sf) and 17 (ff, fs).

## Design failures

- The first snm run at tt failed 50 of 50 samples with "No module named measure.butterfly" because the post did not exist yet. We wrote the measure module and its tests before the next run.
- The precharge bench at tt showed BL0 at -100 mV before restore. The 4 um discharge NMOS coupled its falling gate into the line, so we cut it to 1 um, which leaves -42 mV at tt and ss. The undershoot only makes the restore harder, so it was kept.
- With 0.6 um pull-ups and 0.3 um equalisers, restore_ns was 0.36 at ss (precharge bench, ss). A copy of that run with 50 fF added on BL0 for a data line gave 1.36 ns, too close to 2 ns. We widened the pull-ups to 1.2 um and the equalisers to 0.6 um, which gave 0.72 ns with the added 50 fF and 0.21 ns with the array alone (precharge bench, ss). The mux resistance in series with that load was not modelled.
- The same copy with 1.6 um pull-ups did not finish within 100 s and was stopped. The 1.6 um run of the bench itself finished normally (restore_ns 0.175 at ss), so the cause was not pursued.
- A test that swapped the two curve files expected a wrong answer. Swapping them mirrors the butterfly about the diagonal, which keeps both squares and exchanges the lobes, so the test now checks that the lobes change places.
- The kit's KLayout LVS deck first reported a mismatch with an empty schematic. Its reader takes a `$` comment as part of the line and does not read MOSFETs called as X, so `make kit-lvs-sram_array` cuts the comments and turns the kit devices into M lines in the netlist it gives the deck. The deck's script also exits 0 on a mismatch, so the target checks its summary line.
- In flat mode the same deck did not finish its compare of the 128 cells in more than 10 CPU-minutes and was stopped. Deep mode, which keeps the bitcell as a cell, passed in 5 s.

## Open points

- Cell leakage at ff, 1.32 V, 125 C is about 7 nA from VDD and 2 nA from the precharged BLB (a copy of the write run with a cell holding 1). That is far above the 0.8 nA a cell allotted to standby, so the stretch row on standby current will need longer devices or a lower cell supply.
- The write bench has no row, so its mismatch figures come from a copy of the run outside the sign-off tool. The data line and mux were not in the write bench.
