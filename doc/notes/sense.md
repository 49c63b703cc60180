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

## Drawn sense amplifier and output latch

Both blocks are drawn one bit wide (7.58 um) by klayout.db scripts, `layout/sense_amp.py` and `layout/output_buffer.py` (`make gds`), and the column periphery steps each four times unmirrored. DL and DLB enter the sense amplifier's top edge at bit-local x 1.79 and 5.79. SAO and SAOB leave its bottom edge at 4.36 and 3.22, where the output latch takes them at its top edge, and Q leaves the latch's bottom edge at 1.12. SAE, VDD and VSS run the full width of both blocks. Metal4 and above are left free. Under the D wire of the level above (x < 1 um) the sense amplifier has only SAE, VDD and ties, and the output latch has its buffer, Q's inverter and the stub that takes sao_n to the left stack.

| Block | Width (um) | Height (um) | Area, signoff LVS (um2) | Devices drawn |
|---|---|---|---|---|
| sense_amp | 7.58 | 13.25 | 100.44 | 24 |
| output_buffer | 7.58 | 11.10 | 84.14 | 29 |

Four bits of both take 738 um2, against the 850 um2 that the plan gives the whole column periphery.

### Sense amplifier

- Each cross-coupled pair is a two-row cross-quad: four fingers a device (NMOS 0.6u, PMOS 0.3u, both L = 0.3u), two in each row about a drain of their own, with shared sources. The PMOS quad sits above the NMOS quad, and the inner two rows share their gate fingers across the well edge, so each side of the axis is an inverter there.
- A dummy poly finger (L = 0.3u) stands 0.07 um beside each row end, off the diffusion, and is tied to the row's source net (tail or VDD) in the gap between the rows. Being off the diffusion, the dummies are no devices, so neither the schematic nor the extracted netlist carries them.
- Each node has one Metal2 wire outside the quads (node at x 2.00, nodeb at 5.58) that takes its outer-row drains, the isolation device and the output inverter, and one near the axis (node at 4.26, nodeb at 3.32) that takes its outer-row gates and inner-row drains. Two Metal3 bars over the middle VDD rail join each node's halves, node's 0.6 um above nodeb's, and nodeb's runs 0.09 um past its via (see Offset). They are the only part of the block without a mirror image.
- The tail (two 1u fingers) is centred under the quads, with its gate contact on the axis under the SAE rail. The isolation devices sit above the PMOS quad, right under DL and DLB, and the output inverters below the tail.
- SAE and VDD each rise at both edges, so neither node sits nearer one of them.

### Output latch

The two 1.8u three-device stacks are drawn at the top with horizontal gates: EN across both, SAOB and SAO contacted on the inner side, the inverted outputs on the outer side. The row below holds the SA output inverters, the hold latch, the buffer and the dummy inverter, each in mirror image about the axis. The crossings of sao_n and saob_n, and of hold and holdb, are Metal3 bars at four heights over the stacks. Q's inverter, EN's inverter and the NAND share the next row, and the SAE delay chain sits in the bottom row.

### Checks

All figures below come from the extracted layouts on 2026-12-25 unless marked schematic.

| Check | Command | sense_amp | output_buffer |
|---|---|---|---|
| Kit DRC deck, LVS by netgen, all rows | `signoff run signoff/LEAF.toml -j 1` | SIGNOFF PASS, 66 CPU-s, 64 s | SIGNOFF PASS, 19 CPU-s, 18 s |
| Kit KLayout LVS deck | `make kit-lvs-LEAF` | PASS, 4.3 CPU-s | PASS, 4.4 CPU-s |
| LU.b and wide-metal spacing | `make rules` | 4.26 um to a tie, pass | 2.06 um to a tie, pass |
| Planted fault, one quad finger gated by nodeb | `signoff run signoff/sense_amp.toml` | caught by LVS | |

Extracted wiring capacitance (`signoff extract signoff/sense_amp.toml sense_amp output_buffer`, the balance bench of the sense amplifier's configuration):

| Nets | First (fF) | Second (fF) | Difference (fF) |
|---|---|---|---|
| node, nodeb | 5.5836 | 5.5743 | 0.0094 |
| SAO, SAOB in sense_amp | 0.5747 | 0.5747 | 0.0000 |
| SAO, SAOB in output_buffer | 1.3846 | 1.3827 | 0.0019 |

The wiring between node and nodeb is 1.92 fF of each node's total.

### Offset

The systematic offset is the offset of the extracted amplifier with no mismatch draw, loaded by the extracted output latch (`benches/offset_states.sp`, run by `signoff run signoff/sense_amp.toml`). The bench bisects two copies at once, one with the latch holding 0 and one holding 1, because the offset moves with the latch's state.

| Corner | Latch at 0 (mV) | Latch at 1 (mV) | Schematic, latch at 0 and 1 (mV) |
|---|---|---|---|
| tt | -0.024 | -0.171 | |
| ss | -0.757 | +0.757 | -0.317, +0.317 |
| ff | -0.024 | -0.269 | |

The schematic figures at ss are from run sa-offset-sch-ss and a copy of its deck with the latch preset to 1. At ss the offset follows the latch's state by ±0.76 mV, which uses most of the 1 mV budget. The layout's own asymmetry moves the mean of the two states, about 24 mV for each fF that node carries over nodeb at ss, so nodeb's crossing bar runs 0.09 um past its via and the mean at ss is zero (runs sa-trim0.0-ss, sa-trim0.15-ss and sa-trim-C). That leaves node 0.0094 fF over nodeb, inside the 0.05 fF of the balance row.

The sa_offset row on the extracted amplifier (`signoff sim signoff/sram32x4.toml offset --corner C --samples 50 -j 1`, runs sa-offset50-last-C):

| Corner | Sigma (mV) | Mean (mV) | Range (mV) | CPU (s) | Schematic sigma (mV) |
|---|---|---|---|---|---|
| tt | 7.56 | -1.74 | -21.0 to 11.9 | 724 | 7.11 |
| ss | 7.22 | -2.43 | -19.7 to 10.3 | 735 | 6.32 |

Both meet the specification's 15 mV. The extracted netlist has every finger as its own instance with its own mismatch draw, where the schematic has one device a side. An earlier drawing with dummy devices gave 5.94 and 5.53 mV on the same seeds (runs sa-offset50-final-C); the draws fall on other instances there, and 50 samples give a sigma only to about 10 %, so we read nothing into the difference. The other three corners were not run.

### Sense path and latch delay

One bit of read and write on the sense bench with both blocks extracted (`signoff sim signoff/sram32x4.toml sense --corner C -j 1`, runs sa-sense-last-C, about 23 CPU-s each), with the schematic figures of the table above in brackets:

| Corner | SA resolve (ps) | SAE to Q (ps) | Loser peak (mV) | Loser's stack while open (mV) | Split at SAE (mV) | Q held |
|---|---|---|---|---|---|---|
| tt | 180 (155) | 499 (422) | 112 (126) | 78 (53) | 150 (151) | yes |
| fs | 336 (305) | 645 (542) | 316 (320) | 304 (212) | 110 (110) | yes |

The drawn sense amplifier resolves 25 to 31 ps later, and the latch opens at the same delay after SAE, so the loser's stack gate stands higher while the latch is open: 304 mV at fs. Q held through every write and idle cycle and read right at both corners.

The output latch alone (`benches/output_latch.sp`, SAE at VDD/2 to Q at 90 % or 10 %, SA outputs lifting 0.15 ns after SAE through 2 kohm, the kit inverter and 10 fF on Q):

| Corner | Extracted (ps) | Schematic (ps) |
|---|---|---|
| tt | 528 | 451 |
| ss | 832 | 703 |
| ff | 406 | |

The extracted latch is 17 to 18 % slower, because the 0.6u hold PMOS charges 4.1 fF of wiring on hold. The row holds it to 1.0 ns, which keeps the access at ss near 2 ns.

### Probes of the extracted blocks

The extracted netlists keep the schematic's net names, so every probe of the two blocks still names a net: hold and holdb (the start state in the macro harness, the sense, offset and sae_delay benches), en, sao_n and saob_n (sense bench), and SAO, SAOB at the top level. The latch bench's Q at 0.9 ns (0 V, from the preset) and the two latch states of the offset bench show that the presets reach the extracted latch. The macro harness presets xmem.xout0.hold to xmem.xout3.holdb, which the extracted latches keep; the macro run at tt read with 0 errors from that start.

## Drawn SAE delay

The SAE delay is drawn by `layout/sae_delay.py` (`make gds`) as five rows of devices and a strip for the replica wordline, 23.76 by 24.35 um, which is the height of the sense amplifier and output buffer rows together. The rows are, from the bottom: the tap select decode of the even codes with the three TRIM inverters, the decode of the odd codes, the eight tap NAND gates, the seven units and the dummy load, the replica wordline, and the top row with the replica driver, tap 0, the two merges, the SAE gate and the SAE driver (tap 0 stood in the units' row in the first cut; Code-0 path redrawn, below). NMOS sit on the VSS side of each row and PMOS on the VDD side, rows share their rails, and a substrate tie runs under every VSS rail and a well tie under every VDD rail. Local wires are Metal2 up and down and Metal3 along the rows, and the risers from one row to another are Metal4.

- The seven units are one item list drawn at a pitch of 2.58 um, so every unit has the same devices, contacts and wires. Each unit's output runs straight down on Metal2 into its tap's gate and along one Metal3 line to the next unit, and its extracted wiring is 2.73 to 2.75 fF on all seven outputs.
- Each tap sits under its unit, and each tap's decoder output lane sits under the tap's select gate, so the select lines of the odd codes are single Metal2 wires and those of the even codes one Metal4 riser.
- The tap outputs from tap 1 to tap 7 rise to the merges on Metal4 and take the same Metal3 length in the top row (3.27 um), so the merge inputs differ only by their neighbours: 3.76 to 4.57 fF of wiring.
- The replica wordline is a drawn copy of a real one. It is 31.02 um of 0.20 um Metal3 (eight columns of 3.79 um and the 0.7 um port stub), folded once: 14.99 um from the driver along the upper line, 2.28 um down at the right and 13.72 um back along the lower line to the first unit. Eight poly pads sit on it at the array's column pitch, each with the two 0.30 um access diffusions, 0.13 um gates, contact, Metal1 pad, Via1, Metal2 and Via2 of an interior pad of the array, and the access diffusions are tied to VSS at both ends. The driver is the row NAND with its second input on VDD and the 2u/1u inverter, as in the decoder.
- Junction areas and perimeters in `cells/sae_delay.sp` are taken from the drawn diffusion of each device: a shared diffusion is split between its two gates, and a device of several fingers sums them.
- The PMOS of the TRIM inverters and of the tap select decode are at L = 0.3 um (attempt 1 of the standby stretch in the design notes). They are static while CLK is low, so no timed edge passes through them.

### Ports

The positions are given in the leaf's own frame and, with the leaf placed under control in the corner with its right edge at x = -0.70 um (layout/floorplan.py), in the array's frame.

| Port | Layer | Edge | Leaf (um) | Array frame (um) |
|---|---|---|---|---|
| START | Metal2 | top | x 11.55 | x -12.36, y -25.43, under control's START |
| SAE | Metal3 | right | y 19.70 | x -0.70, y -29.75, beside the sense amplifier row |
| TRIM0, TRIM1, TRIM2 | Metal2 | bottom | x 18.07, 19.26, 20.45 | x -5.84, -4.65, -3.46, y -49.78 |
| VSS | Metal1 rails, full width | left labels | y 0, 17.87 | y -49.45, -31.58 |
| VDD | Metal1 rails, full width | left labels | y 2.86, 23.63 | y -46.59, -25.82 |

From the right edge the sense amplifier row's SAE line is 1.9 um away, which is all the top level now types before the 11.05 um riser down to the output buffer row; START drops 0.82 um from control's bottom edge.

### Checks

| Check | Command | Result | CPU (s) |
|---|---|---|---|
| Kit DRC deck, LVS by netgen, the row on the leaf at tt, ss and ff | `signoff run signoff/sae_delay.toml -j 1` (run leaf-sae-1) | SIGNOFF PASS | 342 |
| Kit KLayout LVS deck | `make kit-lvs-sae_delay` | PASS, netlists match | 6.1 |
| LU.b and wide-metal spacing | `python3 layout/kit_rules.py build/gds/sae_delay.gds` | 2.33 um to a tie, least M1.e space 0.845 um, pass | 0.4 |
| Area, signoff LVS | | 578.32 um2 | |

The leaf's row is the least step between two adjacent codes, from the sae_delay bench (the chain with its SAE load of four sense amplifiers and output latches, START through 200 ohm). A step must add at least 45 mV of split on the data lines. The fastest split rate between codes above code 0 on trim_read, with the column leaves extracted and sae_delay on its schematic (runs before-model-C below, split at each code over SAE at each code), is 2.27 mV/ps at ff between codes 5 and 6 (2.25 at tt, 1.55 at fs, 1.76 at sf, 1.52 at ss). A step shorter than 45 / 2.27 = 19.8 ps therefore adds less than 45 mV at every corner, and 19.8 ps is the row's limit. The monotonic row stays on the macro's configuration.

| Corner | Code 0 to 7, extracted (ps) | Least step (ps) | Greatest step (ps) | SAE fall (ps) |
|---|---|---|---|---|
| tt | 271.0, 370.8, 441.1, 506.6, 584.0, 653.6, 724.1, 799.6 | 65.5 | 99.7 | 116 |
| ss | 426.4, 597.6, 717.4, 828.9, 961.1, 1079.6, 1199.6, 1327.1 | 111.5 | 171.1 | 169 |
| ff | 197.6, 270.6, 321.0, 368.0, 423.5, 473.5, 524.1, 578.8 | 47.0 | 72.9 | 87 |

On the schematic at tt (`signoff sim signoff/sram32x4.toml sae_delay --corner tt --schematic`, run sch-sae_delay-tt, 86 CPU-s) the chain gave 232.3 ps at code 0 and steps of 69.9 to 84.9 ps, so the extraction adds 38.8 ps to code 0 and lengthens the step from code 0 to code 1 from 84.9 to 99.7 ps. The same bench on the macro's configuration with the leaf extracted (`signoff sim signoff/sram32x4.toml sae_delay --corner tt -j 1`, run after-sae_delay-tt, 133 CPU-s) printed the same delays and met sae_monotonic.

### Extracted against estimated capacitance

Wiring capacitance of the extracted leaf (`python3 -m measure.net_capacitance` on the netlist of run leaf-sae-1):

| Net | Schematic | Extracted wiring (fF) |
|---|---|---|
| Replica wordline (rwl) | 3.4 fF, 20 um of Metal2 in two halves | 8.03 |
| START inside the leaf | none | 5.32 |
| SAE inside the leaf | none (the top level types 3.70 fF beyond it) | 3.45 |
| saeb, the SAE driver's gate | none | 7.48 |
| tap0b, tap1b to tap7b | none | 3.70, 3.76 to 4.57 |
| merge_low, merge_high | none | 3.11, 3.68 |
| rep_nand | none | 1.74 |
| unit1_out to unit7_out | none | 2.73 to 2.75 |

The replica wordline carries the 8 fF that the plan's review expected for a copy of a real one. Every other net on the code-0 path (rep_nand, tap0b, merge_low, saeb, SAE) had no wire on the schematic, and together they add about as much delay again.

### In the macro

The model bench with the five column leaves extracted, before (sae_delay on its schematic, runs before-model-C) and after (sae_delay extracted, runs after-model-C), `signoff sim signoff/sram32x4.toml model --corner C -j 1` on 2026-12-26, two runs at a time. Control and the row decoder are schematics in both.

| Corner | Split at code 0 to 7 (mV) | Least step (mV) | Code-0 lead (ps) | First error-free code | Guard split (mV) | Run, CPU (s) |
|---|---|---|---|---|---|---|
| tt | -0.5, 31.5, 137.3, 238.2, 324.8, 431.6, 604.7, 741.2 | 86.6 | 49.9 | 1 | 206.6 | before-model-tt, 251 |
| ss | -0.5, 27.6, 127.1, 218.6, 275.9, 342.5, 522.8, 733.0 | 57.4 | 96.5 | 1 | 190.9 | before-model-ss, 252 |
| ff | -0.4, 26.5, 111.2, 219.8, 314.8, 422.7, 539.6, 663.2 | 84.5 | 39.0 | 1 | 193.3 | before-model-ff, 252 |
| sf | -0.5, 26.8, 119.8, 206.8, 281.1, 340.3, 435.5, 624.0 | 58.6 | 76.5 | 1 | 180.0 | before-model-sf, 261 |
| fs | -0.4, 26.5, 117.3, 213.5, 294.0, 400.8, 540.4, 666.1 | 80.5 | 63.8 | 1 | 187.0 | before-model-fs, 233 |
| tt | 0.6, 71.9, 175.0, 256.0, 356.4, 473.6, 626.0, 770.0 | 81.0 | 25.8 | 1 | 184.1 | after-model-tt, 301 |
| ss | -0.2, 84.2, 186.2, 251.8, 308.7, 422.8, 640.0, 792.2 | 57.0 | 50.6 | 1 | 167.5 | after-model-ss, 274 |
| ff | -0.2, 59.3, 145.4, 246.0, 340.0, 443.7, 558.5, 661.1 | 85.1 | 27.1 | 1 | 186.6 | after-model-ff, 285 |
| sf | -0.5, 68.8, 154.6, 232.7, 305.5, 364.1, 470.6, 659.8 | 58.6 | 39.6 | 1 | 163.9 | after-model-sf, 272 |
| fs | 2.1, 72.3, 164.4, 251.1, 356.3, 471.1, 594.2, 706.5 | 86.7 | 16.8 | 1 | 178.8 | after-model-fs, 260 |

Every trim row holds at every corner with sae_delay extracted: the code-0 split stays within 2.1 mV of zero, the least step is 57.0 mV at ss, the first error-free code is 1 and the guard split at least 163.9 mV. Code 0 fires 42 to 47 ps later than on the schematic, so its lead on the split's onset falls from 39 to 96 ps to 17 to 51 ps, and at fs it is 16.8 ps with 2.1 mV of split at code 0. The step from code 0 to code 1 grows too, which lifts code 1 from 27 to 59 to 84 mV. The lead at fs is the smallest margin the extraction leaves, and it is the first point to mend (Open points).

### Planted unit fault on the drawing

The patch of the unit fault (every unit's switch on VSS past its starving device) now changes the layout script as well: the column between the starving device and the switch becomes a contacted VSS column, and the starving device keeps both ends on VSS in the patched schematic too. On a copy of the tree with the patch applied, `make gds` and `signoff extract signoff/sae_delay.toml sae_delay` matched the patched schematic (1.9 CPU-s). The model bench on that copy at fs (`signoff sim signoff/sram32x4.toml model --corner fs -j 1`, run fault-sae-model-fs, 295 CPU-s) gave a least step of 28.4 mV and a guard split of 66.8 mV, so trim_step_split and guard_split both miss there; the split at code 0 to 7 was -0.3, 26.0, 54.5, 92.7, 147.3, 188.1, 230.0 and 273.5 mV and the first error-free code stayed 1. At sf (run fault-sae-model-sf, 334 CPU-s) the least step was 27.7 mV, the guard split 80.0 mV and the first error-free code 2. The shrunk unit is still about 33 to 50 ps with the extracted wiring, so the least step falls less far than on the schematic chain (15.5 mV at ss).

### Code-0 path redrawn, control drawn and the unit narrowed

The first cut left code 0 16.8 ps ahead of the onset at fs (run after-model-fs). The code-0 path was then redrawn: tap 0 stands in the top row beside merge_low, the SAE gate and driver beside the two merges, and START and SAE leave the track beside the replica, which cuts the code-0 path's wiring. On a tree with the decoder still on its schematic, the model bench then gave a code-0 lead of 41.5 ps at tt and 37.8 ps at fs (runs a1-model-C, recorded while the leaf was redrawn). Control was drawn after it, and its START driver's PMOS was narrowed from 2.5 to 1.1 um, so that START does not rise earlier on the drawn control than the lead needs (block notes, Row decoder and control, Drawn control).

With all nine leaves extracted and the wires typed port to port, the least step at ss fell to 45.7 mV (run w9-model-ss), because codes 3 and 4 stood at the two ends of the stretch where the split grows slowly at ss (251 and 297 mV, 126 ps apart). The seven starving devices were narrowed from 0.5 to 0.4 um, in the schematic and in the unit's item list, which lengthens every unit. Two widths were tried on copies of the tree at ss and sf (runs try-w0.40-model-C and try-w0.43-model-C): 0.40 um gave least steps of 76.5 and 81.5 mV and 0.43 um 62.1 and 66.8 mV, with the code-0 lead unchanged (78.1 and 76.0 ps at 0.40 um). 0.4 um was taken. The unit fault's hunks were taken again for the new width.

The leaf's row on the final drawing (`signoff run signoff/sae_delay.toml -j 1 -v`, run row-leaf-sae, SIGNOFF PASS, DRC and LVS clean, 185 devices and 7 ports matched):

| Corner | Code 0 to 7, extracted (ps) | Least step (ps) | Greatest step (ps) | SAE fall (ps) |
|---|---|---|---|---|
| tt | 255.2, 372.1, 456.6, 533.4, 617.6, 698.7, 780.1, 861.5 | 76.8 | 116.9 | 112 |
| ss | 400.2, 602.0, 749.6, 883.3, 1028.9, 1169.9, 1310.8, 1450.9 | 133.7 | 201.7 | 163 |
| ff | 186.1, 271.3, 331.3, 385.9, 445.6, 503.3, 561.2, 619.5 | 54.5 | 85.2 | 84 |

The redrawn code-0 path and the shorter SAE wire of the top level (1.9 um to the sense amplifier row, against 10 um before) take 16 ps off code 0 at tt against the first cut (271.0 ps), and the longer unit adds 10 to 20 ps to every step. Wiring of the final leaf's critical nets (`python3 -m measure.net_capacitance` on the netlist of run row-leaf-sae): replica wordline 8.07 fF, START 5.16 fF, SAE 3.45 fF, saeb 5.50 fF, merge_low 2.52 fF, tap0b 1.78 fF, rep_nand 1.81 fF and unit1_out 2.74 fF. The macro at the five corners with all nine leaves is in the design notes (Row side drawn).

### Design failures of the drawing

| Symptom | Cause | Fix | Run |
|---|---|---|---|
| ContBar and Act.d errors at every unit boundary | The column shared by two units was drawn by both with different heights, so their contacts overlapped off centre, and the last unit's lone VSS pad was under the area rule | The first column of a unit carries only its NMOS side and the last only its PMOS side | `signoff run signoff/sae_delay.toml --only drc` |
| M1.d on every replica pad | The pad's Metal1 was drawn 0.38 um long, against the array's 0.43 um | The array's own pad size | the same |
| M2.b and M3.b between the two select rows | The area rule lengthened short wires to the select landings of both rows until they met across the shared rail | The decoders' internal net joins at its PMOS pin level, and the even rows' landings sit higher | the same |
| LVS: VDD open, three VDD nets | The rails of the three row pairs were joined by nothing | Metal2 supply straps at the left (VDD) and right (VSS) edges | `signoff run signoff/sae_delay.toml --only drc,lvs` |
| LVS: TRIM0 carried an extra gate and drain | TRIM0's landing for its riser overlapped the landing of sel6 on the same Metal3 level | TRIM0's landing moved to another level | the same |
| LVS: two decoders of the odd row without TRIM1 and TRIM2 | The odd row's lines ended at their last decoder and missed the risers from the TRIM inverters | Every line reaches its riser | the same |
| Code 0 fired 42 to 47 ps later in the macro and its lead at fs fell to 16.8 ps | The extraction puts 27 fF of wiring on the code-0 path, where the schematic carried only the replica's 3.4 fF | Tap 0, the SAE gate and the SAE driver redrawn beside the merges; 35.5 ps at fs with all nine leaves | after-model-C, sheet-model-fs |
| Least step at ss 45.7 mV with all nine leaves | Codes 3 and 4 at the two ends of the split's slow stretch at ss | Starving devices at 0.4 um; 76.5 mV | w9-model-ss, try-w0.40-model-ss, sheet-model-ss |

## Open points

- With all nine leaves extracted code 0 leads the split's onset by 27.2 ps at ff and 35.5 ps at fs (runs sheet-model-C), the least margins of the five corners. A faster START path in control would widen them, and the lead at ss (78.1 ps) with them.
- The step from code 0 to code 1 is the longest of the chain, because the code-0 tap is wider. It lands on the split's onset, so it is not counted as a unit step.
- The sense bench still times SAE from a fixed source 0.1 ns after the wordline, so its split at SAE is not the macro's. The macro bench prints SAE to Q inside the macro.
- The first 50-sample offset runs at tt and sf used signoff's default of several cores; the runs in the table after that used one.
- The drawn amplifier leaves the losing output's stack gate at 304 mV at fs while the output latch is open. A longer enable delay in the latch would restore the margin, at the cost of SAE to Q.
- The offset that follows the output latch's state is ±0.76 mV at ss. We think it comes from the middle nodes of the latch's stacks, which the last read leaves at different levels, so SAO and SAOB see different loads; that was not tested, and a fix would change the latch's schematic.
- The extracted output latch adds about 80 ps at tt and 130 ps at ss to SAE to Q on the latch bench. One macro run at tt on the drawn blocks (`signoff sim signoff/sram32x4.toml macro --corner tt -j 1`, run sa-macro-tt, on the drawing before the dummy poly and the bar trim) read with 0 errors at 25 and 125 C, access 1.175 and 1.217 ns, chosen code 3 (first error-free code 1), and the model within 0.57 % of the macro. The other corners of the macro were not run.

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
| SAE coupled 0.28 fF to node and 0.15 fF to nodeb in the first extraction | The SAE riser ran up one edge of the sense amplifier and the VDD riser up the other, and the extraction couples over that distance | SAE and VDD risers at both edges; 0.288 and 0.294 fF then | signoff extract signoff/sense_amp.toml, 2026-12-25 |
| Systematic offset -1.39 mV at ss with the latch holding 0 and +1.29 mV holding 1, under 0.4 mV at tt and ff | The offset follows the latch's state (±0.32 mV on the schematic at ss), and 4.3 fF of wiring between node and nodeb raised that: with only that capacitor removed from the extracted netlist the offset was -0.42 mV | Node wires spread across the bit, node to nodeb 2.06 fF; -0.85 and +0.71 mV at ss | sa-offset-v1-ss, sa-v4-ss and copies of their decks with the latch preset to 1, 2026-12-25 |
| A second pair of crossing bars in the well gap, meant to give both nodes' bars the same mean height, took the offset at ss to -2.17 mV | node gained 0.04 fF over nodeb, and its coupling to SAE grew | Not kept; one pair over the middle VDD rail | sa-offset-2pair-ss, 2026-12-25 |
| The balance row failed with "the command never read $SIGNOFF_HEADER" | A command that simulates nothing prints the same at every corner | no_corners on the balance bench | signoff run signoff/sense_amp.toml, 2026-12-25 |
| Kit LVS deck: netlists do not match on sense_amp | It keeps the NMOS dummy devices (gate, source and drain on tail, body on VSS) that netgen drops | First the four dummies in the schematic, then dummy poly off the diffusion (next row) | make kit-lvs-sense_amp, 2026-12-25 |
| 50 offset samples at tt took 813 CPU-s on the extracted amplifier against 567 s on the schematic, which over the five corners of sa_offset would add about 20 CPU-minutes to CI | The eight dummy devices at the row ends were 8 of the 61 devices of each offset run | Dummy poly beside the row ends, off the diffusion; 724 s (the runs shared the machine, so the seconds compare only roughly) | cpu-offset-ext, cpu-offset-sch, sa-offset50-last-tt, 2026-12-25 |
| With the dummies off the diffusion the offset at ss was -0.95 mV holding 0 and +0.66 mV holding 1 | node carried 0.016 fF more than nodeb, which moved the mean by -0.15 mV | Bars 0.6 um apart and nodeb's bar 0.09 um longer; ±0.76 mV | signoff run signoff/sense_amp.toml, sa-trim-ss, 2026-12-26 |
| pSD.i and pSD.j on the first drawing of both blocks | pSD 0.18 um past the PMOS gate ends, which need 0.30 um, and a tie's pSD 0.27 um from an NMOS gate | pSD 0.30 um past every PMOS gate end; the VSS tie row moved up | signoff run --only drc,lvs, 2026-12-25 |
| Gat.d on the 0.15 um devices of the output latch | Their contact pads came 0.04 um from the gate | Contact columns 0.285 um from those gates | signoff run --only drc,lvs, 2026-12-25 |
| Act.b between two islands of the latch's inverter row | A width test of 0.30 < 2 x 0.15 came out true in floating point and gave a 0.3 um device the narrow spacing | The test compares with 0.25 | signoff run --only drc,lvs, 2026-12-25 |
| Extracted output latch 17 % slower than its schematic (528 against 451 ps at tt) | 4.1 and 3.5 fF of wiring on hold and holdb, and 1.5 fF between them | hold and holdb bars moved apart, 851 to 832 ps at ss; the rest stays open | ob-latch-C, ob-latch-sch-C, ob-latch2-C, 2026-12-25 |
