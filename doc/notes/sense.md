# Sense path and SAE delay

## Design

The read path of each bit runs from the selected bitline pair through the column mux onto the data lines DL and DLB, into the sense amplifier, and through the output latch to Q. The write driver sits on the same data lines. The SAE delay times the sense amplifier from START.

**Column mux.** Each bitline reaches its data line through a transmission gate, NMOS 1.5u and PMOS 1u. The PMOS carries the read split and the precharge near VDD, and the NMOS carries the write to 0 V. Two inverters inside the block make the select complements. Each data line carries its 15 um of Metal2 (37.5 ohm, 2.55 fF) as a pi section, with the port at the far end where the sense amplifier and write driver sit.

**Write driver.** D is held by a transmission-gate latch that is transparent while LE is high. While WEN is high, a NAND and an inverter turn on a 3u NMOS on DLB (to write 1) or on DL (to write 0). With WEN low both pull-downs are off, so the precharge through the mux restores the data lines.

**Sense amplifier.** The latch nodes reach DL and DLB only through two PMOS isolation devices (1u) that are on while SAE is low, so the nodes follow the data lines and nothing in the block precharges them. When SAE rises the isolation turns off and the NMOS tail (2u) fires the cross-coupled pair. The NMOS pair is 2.4u/0.3u and the PMOS pair 1.2u/0.3u, sized for offset (about 3.9 mV um over the square root of W L a device, so 6.5 mV of pair difference from the NMOS). Two inverters buffer the nodes to SAO and SAOB. Both outputs are low while SAE is low and the data lines sit near VDD.

**Output latch.** EN is SAE and a copy of SAE delayed by four minimum inverters, so the latch opens late and closes as soon as SAE falls. While EN is high, SAO pulls one side of a cross-coupled hold latch low through a two-NMOS stack and SAOB the other. Because SAO and SAOB are both low whenever SAE is low, a write or an idle cycle can reach neither stack, and Q holds. Q is driven by a 2u/1u inverter.

**SAE delay.** START drives a copy of the row driver (a NAND with one input tied high, then a 2u/1u inverter) into a replica wordline of 16 access gates (0.3u/0.13u) and 20 um of Metal2. Three segments follow, with 1, 2 and 4 equal unit stages switched in by TRIM0, TRIM1 and TRIM2. Each segment is a NAND-NAND multiplexer between its unit chain and a bypass, with the same gates on both paths. A unit is an inverter whose pull-down passes through a starving NMOS with its gate on VDD (0.7u/0.13u, beside a 1u switch), followed by a restoring inverter. Only the rising edge is timed, so every stage is skewed for it. SAE is a NAND of the last segment and START into a 10u/4u driver, so SAE falls two stages after START. The block owns 30 um of Metal2 on the SAE net (75 ohm, 5.1 fF).

## Figures

Every run below was made on 2026-12-25 with `signoff sim signoff/sram32x4.toml BENCH --corner C -j 1`, with its logs in the folder named in the last column (under build/signoff/).

SAE delay from START to SAE, both at 50%, and the steps between codes:

| Corner | Code 0 to 7 (ps) | Step min, max (ps) | SAE fall (ps) | Monotonic | Folder |
|---|---|---|---|---|---|
| tt | 369.7, 412.3, 459.9, 502.8, 555.8, 598.5, 646.2, 689.1 | 42.6, 52.9 | 104 | 1 | sae_delay_tt |
| ss | 574.7, 644.4, 722.0, 792.1, 877.4, 947.3, 1025.0, 1095.1 | 69.8, 85.4 | 147 | 1 | sram32x4.sim.sae_delay |
| ff | 275.2, 307.1, 342.2, 374.4, 413.1, 445.1, 480.5, 512.6 | 31.9, 38.8 | 81 | 1 | sae_delay_ff |
| sf | 463.8, 521.7, 585.3, 643.4, 712.4, 770.4, 834.1, 892.2 | 57.9, 69.0 | 119 | 1 | sae_delay_sf |
| fs | 471.2, 525.5, 586.4, 641.1, 709.3, 763.7, 824.9, 879.7 | 54.3, 68.2 | 127 | 1 | sae_delay_fs |

The bench also reads one column of the array (row 15, the far end of the bitline) through the column mux onto a data line with its sense amplifier and write driver. The split rate is taken between 50 and 150 mV of data-line split, and each step's split is the step times that rate. These runs were made on 2026-12-25 with `signoff sim signoff/sram32x4.toml sae_delay --corner C`.

| Corner | Split rate (mV/ps) | Split a step, min and max (mV) |
|---|---|---|
| tt | 1.77 | 75.2, 93.5 |
| ss | 0.96 | 66.9, 81.9 |
| ff | 2.38 | 76.0, 92.4 |
| sf | 1.11 | 64.3, 76.7 |
| fs | 1.28 | 69.7, 87.6 |

Sense amplifier offset, 50 mismatch samples at each corner. The second bisection of every sample gave exactly the first (offset_repeat_mv = 0).

| Corner | Sigma (mV) | Range (mV) | Folder |
|---|---|---|---|
| tt | 7.11 | -16.1 to 13.8 | offset_tt |
| ss | 6.32 | -13.9 to 14.1 | offset_ss |
| ff | 7.73 | -17.9 to 12.1 | offset_ff |
| sf | 6.66 | -14.0 to 15.3 | sram32x4.sim.offset |
| fs | 6.97 | -15.6 to 12.5 | offset_fs |

One bit of read and write:

| Corner | SA resolve (ps) | SAE to Q (ps) | Write (ns) | Q held | Split at SAE (mV) | Folder |
|---|---|---|---|---|---|---|
| tt | 170 | 405 | 0.54 | 1 | 151 | sram32x4.sim.sense |
| ss | 307 | 651 | 0.59 | 1 | 79 | sense_ss |
| sf | 252 | 520 | 0.57 | 1 | 91 | sense_sf |

The sense bench times the control outputs as sources (EVAL 0.25 ns after CLK falls, the wordline 0.2 ns later, SAE 0.1 ns after the wordline) at every corner, so its write time counts only the sense path's own delays beyond the typical control timing. The write is measured from CLK falling to the stand-in cell's node crossing VDD/2. The bitcell there is a stand-in of our own (access 0.3u, pull-down 0.6u, pull-up 0.15u, all L = 0.13u) at the far end of a 16-row bitline with 15 unselected access devices.

## Open points

- The base delay is about 270 ps longer than the replica driver at tt, because the three multiplexers and the SAE gate add eight stages. Code 0 therefore gives a large split, not the small one the trim search expects. The decoder's own delay will set how much must go.
- The unit is 43 to 53 ps at tt, above the 30 to 40 ps aimed at. The step grows with the segment (about 43 ps for the first, 45 and 46 ps a unit for the others), because the bypass gates see slower edges than the unit chains. Every code is longer than the one before at tt and ss.
- The sense bench has not been run at ff or fs, and the write has not been tried against the project's own bitcell.
- The first 50-sample offset runs at tt and sf used signoff's default of several cores; the runs in the table after that used one.

## Design failures

| Symptom | Cause | Fix | Run |
|---|---|---|---|
| Unit 70 to 99 ps and base 540 ps | Multiplexer NANDs with 0.6u PMOS drove two inputs on the timed rising edge, and the units were symmetric | Stages skewed for the rising edge, unit switch 1u beside a 0.7u starving device; unit 43 to 53 ps, base 371 ps | sae_delay, tt, 2026-12-25 |
| Per-code measures printed as figures in seconds under names ending in _ps | The control-mode meas prints its result under its own name | Measures renamed to end in _s | sae_delay, tt, 2026-12-25 |
| Operating point failed at code 6, timestep too small | Series-stack nodes with both gates off and the undriven output latches leave the solver ill-conditioned at -40 C | Output latches set by .ic and a 1 Tohm shunt on every node (.option rshunt) in all three benches | sae_delay, ss, 2026-12-25 |
| Every offset sample failed with "no such vector as v(sao,saob)" | The control-mode find does not take a node pair | Two finds, one on each output | offset, tt, 50 samples, 2026-12-25 |
| SA resolve could not be read, the losing output rose to 0.17 V | Both latch nodes fall together when the tail fires, so both output inverters lift before the split | Resolve counted to the later of the winner at 90% and the loser back under 10% | sense, tt, 2026-12-25 |
| Q took 560 ps after SAE | Four delay inverters at L = 0.26u and 0.3u hold PMOS made the latch open late and rise slowly | Delay inverters at L = 0.13u and hold PMOS at 0.6u; 405 ps, measured with SAE also moved earlier (split 151 mV instead of 656 mV) | sense, tt, 2026-12-25 |
| Transmission-gate bypasses in place of the NAND multiplexers gave a step of -15 ps and a base of 410 ps | A bypass gate loads its driver with everything downstream, so each segment's delay depends on the others' codes | Not adopted | scratch deck at tt outside signoff, 2026-12-25 |
