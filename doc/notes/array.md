# Bitcell, array and precharge

## Design

The bitcell is a 6T cell on sg13_lv devices, all at L = 0.13 um.

| Device | W (um) | Reason |
|---|---|---|
| Access (2) | 0.3 | read current; wordline load other blocks assume |
| Pull-down (2) | 0.6 | twice the access width, for read stability |
| Pull-up (2) | 0.15 | minimum, weaker than the access device, for writes |

We assume a cell pitch of 2.8 um along the wordline and 3.0 um along the bitline (8.4 um2 a cell, 1075 um2 for the 128 cells), which is what a 6T cell needs under the ordinary logic rules of the kit. The array netlist is typed out by its generator script. Each cell pitch of a bitline carries one R and C segment on Metal2 (7.6 ohm, 0.51 fF), and each pitch of a wordline one segment on Metal3 (4.3 ohm, 0.51 fF), from the per-micron values of the kit's OpenROAD RC file. Bitline ports are at the row 0 end and wordline ports at the column 0 end.

The precharge has per column two 1.2 um PMOS pull-ups and a 0.6 um PMOS equaliser, all gated by PCHB. The PCHB net therefore loads its driver with 24 um of PMOS gate. The pull-ups are wider than the array alone needs, because the selected column also restores its data line through the column mux after a write.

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

## Open points

- Cell leakage at ff, 1.32 V, 125 C is about 7 nA from VDD and 2 nA from the precharged BLB (a copy of the write run with a cell holding 1). That is far above the 0.8 nA a cell allotted to standby, so the stretch row on standby current will need longer devices or a lower cell supply.
- The write bench has no row, so its mismatch figures come from a copy of the run outside the sign-off tool. The data line and mux were not in the write bench.
