# Sense path and SAE delay

## Design

The read path of each bit runs from the selected bitline pair through the column mux onto the data lines DL and DLB, into the sense amplifier, and through the output latch to Q. The write driver sits on the same data lines. The SAE delay times the sense amplifier from START.

**Column mux.** Each bitline reaches its data line through a transmission gate, NMOS 1.5u and PMOS 1u. The PMOS carries the read split and the precharge near VDD, and the NMOS carries the write to 0 V. Two inverters inside the block make the select complements. Each data line carries its 15 um of Metal2 (37.5 ohm, 2.55 fF) as a pi section, with the port at the far end where the sense amplifier and write driver sit.

**Write driver.** D is held by a transmission-gate latch that is transparent while LE is high. While WEN is high, a NAND and an inverter turn on a 3u NMOS on DLB (to write 1) or on DL (to write 0). With WEN low both pull-downs are off, so the precharge through the mux restores the data lines.

**Sense amplifier.** The latch nodes reach DL and DLB only through two PMOS isolation devices (1u) that are on while SAE is low, so the nodes follow the data lines and nothing in the block precharges them. When SAE rises the isolation turns off and the NMOS tail (2u) fires the cross-coupled pair. The NMOS pair is 2.4u/0.3u and the PMOS pair 1.2u/0.3u, sized for offset (about 3.9 mV um over the square root of W L a device, so 6.5 mV of pair difference from the NMOS). Two inverters buffer the nodes to SAO and SAOB. Both outputs are low while SAE is low and the data lines sit near VDD.

**Output latch.** EN is SAE and a copy of SAE delayed by four minimum inverters, so the latch opens late and closes as soon as SAE falls. While EN is high, SAO pulls one side of a cross-coupled hold latch low through a three-NMOS stack and SAOB the other. The third device of each stack is gated by the inverse of the other SA output, so the losing output cannot half-open its own stack while it is still up, which it is at fs (finding F6 of the design review). Because SAO and SAOB are both low whenever SAE is low, a write or an idle cycle can reach neither stack, and Q holds. Q is driven by a 2u/1u inverter.

**SAE delay.** START is a NAND of the buffered clock, latched CE and latched read in the control block, so it rises about 95 ps after CLKB, ahead of EVAL's hold delay, and stays low on a write or with CE low. START drives a copy of the row driver (a NAND with one input tied high, then a 2u/1u inverter) into a replica wordline of 16 access gates (0.3u/0.13u) and 20 um of Metal2. Seven equal units follow in one line. A unit is an inverter whose pull-down passes through a starving NMOS with its gate on VDD (0.7u/0.13u, beside a 2u switch), followed by a 3u restoring PMOS. A static decoder of TRIM picks the tap after k units for code k through a tap NAND and two 4-input merge NANDs, so TRIM0, TRIM1 and TRIM2 switch in 1, 2 and 4 units and each code adds exactly one unit. No multiplexer sits on the code-0 path. SAE is the merge output gated with START into a 10u/4u driver, so SAE falls with START. The block owns 30 um of Metal2 on the SAE net (75 ohm, 5.1 fF).

## Figures

Every run below was made on 2026-12-25 with `signoff sim signoff/sram32x4.toml BENCH --corner C -j 1`, with its logs in the folder named in the last column (under build/signoff/).

SAE delay from START to SAE, both at 50%, with the chain alone (`signoff sim signoff/sram32x4.toml sae_delay --corner C -j 1`, runs x-sae_delay-C on 2026-12-25):

| Corner | Code 0 to 7 (ps) | Step min, max (ps) | SAE fall (ps) | Monotonic |
|---|---|---|---|---|
| tt | 248.8, 321.9, 381.8, 441.6, 499.0, 559.3, 619.5, 683.2 | 57.5, 73.0 | 110 | 1 |
| ss | 384.4, 503.7, 602.0, 700.0, 795.1, 893.7, 992.3, 1095.6 | 95.1, 119.4 | 155 | 1 |
| ff | 184.8, 239.5, 283.6, 327.5, 370.0, 414.4, 458.7, 506.0 | 42.5, 54.7 | 84 | 1 |
| sf | 309.9, 409.6, 490.5, 571.3, 650.2, 731.4, 812.6, 897.7 | 78.9, 99.7 | 125 | 1 |
| fs | 314.4, 407.6, 483.8, 559.9, 632.7, 709.5, 786.1, 867.4 | 72.8, 93.2 | 134 | 1 |

The step from code 0 to code 1 is the longest at every corner, because the code-0 tap drives the merge through a wider device. The split each code gives is read on the real path by the trim_read bench, on the macro with the extracted array (`signoff sim signoff/sram32x4.toml trim_read --corner C -j 1`, runs x-trim_read-C on 2026-12-25). It reads the far word (row 15, column 7) as 0000 and 1111 at every code. The least split of the two words is given, and the least step leaves out the step from code 0, which measures the split's onset rather than a unit.

| Corner | Split at code 0 to 7 (mV) | Errors at code 0 | Least step above code 0 (mV) | Step from code 0 (mV) | Code-0 lead on the onset (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | -0.3, 11.8, 84.0, 187.7, 282.7, 381.7, 463.0, 631.1 | 4 | 72.2 | 12.1 | 58.6 | 268 |
| ss | -0.3, 8.7, 86.7, 177.5, 255.3, 317.4, 368.8, 514.3 | 4 | 51.4 | 9.0 | 104.8 | 299 |
| ff | -0.2, 9.8, 75.7, 172.0, 267.9, 362.4, 460.6, 577.7 | 4 | 65.9 | 10.0 | 46.4 | 290 |
| sf | -0.3, 8.3, 83.1, 171.5, 253.9, 325.1, 378.4, 452.5 | 4 | 53.3 | 8.5 | 93.9 | 276 |
| fs | -0.3, 18.0, 92.3, 183.8, 266.8, 351.6, 469.4, 602.5 | 4 | 74.3 | 18.2 | 59.5 | 275 |

Sense amplifier offset, 50 mismatch samples at each corner. The second bisection of every sample gave exactly the first (offset_repeat_mv = 0).

| Corner | Sigma (mV) | Range (mV) | Folder |
|---|---|---|---|
| tt | 7.11 | -16.1 to 13.8 | offset_tt |
| ss | 6.32 | -13.9 to 14.1 | offset_ss |
| ff | 7.73 | -17.9 to 12.1 | offset_ff |
| sf | 6.66 | -14.0 to 15.3 | sram32x4.sim.offset |
| fs | 6.97 | -15.6 to 12.5 | offset_fs |

One bit of read and write, after the output latch change (runs me-sense3-C, 2026-12-25):

| Corner | SA resolve (ps) | SAE to Q (ps) | Loser peak (mV) | Loser's stack while open (mV) | Split at SAE (mV) |
|---|---|---|---|---|---|
| tt | 155 | 422 | 126 | 53 | 151 |
| ss | 334 | 682 | 75 | 75 | 79 |
| ff | 139 | 309 | 207 | 64 | 220 |
| sf | 216 | 534 | 88 | 88 | 91 |
| fs | 305 | 542 | 320 | 212 | 110 |

Q held through every write and idle cycle at every corner (q_hold_ok = 1).

The sense bench times the control outputs as sources (EVAL 0.25 ns after CLK falls, the wordline 0.2 ns later, SAE 0.1 ns after the wordline) at every corner, so its write time counts only the sense path's own delays beyond the typical control timing. The write is measured from CLK falling to the stand-in cell's node crossing VDD/2. The bitcell there is a stand-in of our own (access 0.3u, pull-down 0.6u, pull-up 0.15u, all L = 0.13u) at the far end of a 16-row bitline with 15 unselected access devices.

## Open points

- The step from code 0 to code 1 is the longest of the chain, because the code-0 tap is wider. It lands on the split's onset, so it is not counted as a unit step.
- The sense bench still times SAE from a fixed source 0.1 ns after the wordline, so its split at SAE is not the macro's. The macro bench prints SAE to Q inside the macro.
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
