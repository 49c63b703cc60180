.subckt sram32x4 CLK CE WE A4 A3 A2 A1 A0 D3 D2 D1 D0 TRIM2 TRIM1 TRIM0 Q3 Q2 Q1 Q0 VDD VSS

* TIMING AND DECODE
xcontrol CLK CE WE A0 le_drive pchb_drive eval_drive sel0_drive sel1_drive wen_drive start_drive VDD VSS control
xdecoder A4 A3 A2 A1 LE EVAL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder
xsaedelay START TRIM2 TRIM1 TRIM0 sae_drive VDD VSS sae_delay

* ARRAY AND COLUMNS
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS sram_array
xprecharge BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 PCHB VDD precharge
xmux BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 SEL0 SEL1 DL0 DL1 DL2 DL3 DLB0 DLB1 DLB2 DLB3 VDD VSS column_mux

* DATA PATH
xwrite0 d0_write le_write wen_write DL0 DLB0 VDD VSS write_driver
xwrite1 d1_write le_write wen_write DL1 DLB1 VDD VSS write_driver
xwrite2 d2_write le_write wen_write DL2 DLB2 VDD VSS write_driver
xwrite3 d3_write le_write wen_write DL3 DLB3 VDD VSS write_driver
xsense0 DL0 DLB0 SAE SAO0 SAOB0 VDD VSS sense_amp
xsense1 DL1 DLB1 SAE SAO1 SAOB1 VDD VSS sense_amp
xsense2 DL2 DLB2 SAE SAO2 SAOB2 VDD VSS sense_amp
xsense3 DL3 DLB3 SAE SAO3 SAOB3 VDD VSS sense_amp
xout0 SAO0 SAOB0 sae_out Q0 VDD VSS output_buffer
xout1 SAO1 SAOB1 sae_out Q1 VDD VSS output_buffer
xout2 SAO2 SAOB2 sae_out Q2 VDD VSS output_buffer
xout3 SAO3 SAOB3 sae_out Q3 VDD VSS output_buffer

* WIRES BETWEEN BLOCKS
* Each net keeps the name the benches probe at its receiving end: LE and EVAL at the row
* decoder, START at sae_delay, SAE at the sense amplifiers, PCHB at the precharge and SEL0 and
* SEL1 at the column mux. The column leaves abut, so DL and DLB run wholly inside the mux,
* the write driver and the sense amplifier, and the lines shared by a row of bit tiles (LE,
* WEN, SAE) cross the tiles inside them; EVAL runs up the decoder inside it, the predecode
* lines are the decoder's own and the replica wordline is sae_delay's. Their extractions carry
* those parts. What is typed here is the run from a port of control or sae_delay to the port
* of the leaf it drives, and the D lines up from the bottom edge.
xle_wire le_drive LE le_write VSS wire_le
xwen_wire wen_drive wen_write VSS wire_wen
xeval_wire eval_drive EVAL VSS wire_eval
xpchb_wire pchb_drive PCHB VSS wire_pchb
xsel0_wire sel0_drive SEL0 VSS wire_sel
xsel1_wire sel1_drive SEL1 VSS wire_sel
xstart_wire start_drive START VSS wire_start
xsae_wire sae_drive SAE sae_out VSS wire_sae
xdata_in0 D0 d0_write VSS wire_data_in
xdata_in1 D1 d1_write VSS wire_data_in
xdata_in2 D2 d2_write VSS wire_data_in
xdata_in3 D3 d3_write VSS wire_data_in

.ends sram32x4

* WIRE SEGMENTS
* Lengths are port to port on the floorplan of the drawn leaves (layout/floorplan.py), in the
* array's frame: the column periphery under the array (precharge to y = -3.09 um, mux to -9.69,
* write driver to -19.93, sense amplifier to -33.18, output buffer to -44.28, the mux reaching
* 3.43 um left of column 0), the row decoder left of the array down to y = -13.13, control under
* the decoder's foot (down to -25.43) and sae_delay under control, both with their right edge at
* x = -0.70, where their output ports sit (x = -1.05). A line up to the column leaves climbs in
* the 0.70 um gap between the corner and the column leaves at x = -0.35 and over the mux in
* Metal4. Runs across the periphery are Metal3, risers Metal2 and runs over the mux or the
* decoder's foot Metal4, all 0.20 um wide: 0.44 ohm a um from the kit's typical 88 mohm/sq, and
* 0.169 fF (Metal2), 0.183 fF (Metal3) or 0.166 fF (Metal4) a um from the OpenROAD platform's
* layer RC, which is correlated on routed designs and so includes the coupling to neighbours.
* Each segment is a pi section.

* LE, control's right edge (y = -19.09) up the gap to y = -13.13, then along the decoder's bottom
* edge to its latches and on up into the write driver row
.subckt wire_le DRIVE DECODER WRITE VSS
Rriser DRIVE join 2.93  $ Metal2, 0.70 um out and 5.96 um up the gap, 0.44 ohm and 0.169 fF a um
Criser_near DRIVE VSS 0.563f
Criser_far join VSS 0.563f
Rdecoder join DECODER 2.93  $ Metal4, 6.65 um left along the decoder's foot to its LE at x = -7.00, 0.44 ohm and 0.166 fF a um
Cdecoder_near join VSS 0.552f
Cdecoder_far DECODER VSS 0.552f
Rwrite join WRITE 0.46  $ Metal3, 0.51 um up and 0.55 um across to the write driver's LE at y = -12.62, 0.44 ohm and 0.183 fF a um
Cwrite_near join VSS 0.097f
Cwrite_far WRITE VSS 0.097f
.ends wire_le

* WEN, control's right edge (y = -15.42) down the gap to the write driver's WEN (y = -17.18)
.subckt wire_wen DRIVE LEAF VSS
Rleaf DRIVE LEAF 1.32  $ Metal3 0.70 um out and 0.55 um in, Metal2 1.76 um down, 3.0 um, 0.44 ohm and about 0.175 fF a um
Cleaf_near DRIVE VSS 0.263f
Cleaf_far LEAF VSS 0.263f
.ends wire_wen

* PCHB, control's right edge (y = -15.01) up the gap and over the mux to the precharge's PCHB at
* its left edge (y = -2.80)
.subckt wire_pchb DRIVE LEAF VSS
Rriser DRIVE over 2.65  $ Metal2, 0.70 um out and 5.32 um up the gap to the mux, 0.44 ohm and 0.169 fF a um
Criser_near DRIVE VSS 0.509f
Criser_far over VSS 0.509f
Rover over LEAF 3.26  $ Metal4, 6.89 um up over the mux and 0.51 um across, 0.44 ohm and 0.166 fF a um
Cover_near over VSS 0.614f
Cover_far LEAF VSS 0.614f
.ends wire_pchb

* SEL0 or SEL1, control's right edge (y = -20.32 or -19.91) up the gap and over the mux to its
* select inverters at its left end (x = -3.23, y = -3.97 or -3.53)
.subckt wire_sel DRIVE MUX VSS
Rriser DRIVE over 4.90  $ Metal2, 0.70 um out and 10.43 um (10.63 or 10.22) up the gap to the mux, 0.44 ohm and 0.169 fF a um
Criser_near DRIVE VSS 0.940f
Criser_far over VSS 0.940f
Rover over MUX 3.88  $ Metal4, 5.94 um up over the mux and Metal3 2.88 um across to its left end, 0.44 ohm and about 0.171 fF a um
Cover_near over VSS 0.757f
Cover_far MUX VSS 0.757f
.ends wire_sel

* EVAL, control's top edge to the decoder's EVAL at its bottom edge, 0.94 um apart in x; the
* run up the decoder's 32 gates is in its extraction
.subckt wire_eval DRIVE DECODER VSS
Rjog DRIVE DECODER 0.60  $ Metal2 0.41 um up and Metal4 0.94 um across, 1.35 um, 0.44 ohm and about 0.167 fF a um
Cjog_near DRIVE VSS 0.113f
Cjog_far DECODER VSS 0.113f
.ends wire_eval

* START, control's bottom edge straight down onto sae_delay's START port below it
.subckt wire_start DRIVE DELAY VSS
Rstart DRIVE DELAY 0.36  $ Metal2, 0.82 um, 0.44 ohm and 0.169 fF a um
Cstart_near DRIVE VSS 0.069f
Cstart_far DELAY VSS 0.069f
.ends wire_start

* SAE, sae_delay's right edge (y = -29.75) across the gap into the sense amplifier row's SAE line
* (y = -28.89), then down at the row's left edge to the output buffer row's
.subckt wire_sae DRIVE SENSE OUT VSS
Rsense DRIVE SENSE 0.84  $ Metal3 1.05 um across and Metal2 0.86 um up, 1.91 um, 0.44 ohm and about 0.176 fF a um
Csense_near DRIVE VSS 0.168f
Csense_far SENSE VSS 0.168f
Rdown SENSE OUT 4.86  $ Metal2, 11.05 um at the row's left edge, from the sense amplifier's SAE down to the output buffer's, 0.44 ohm and 0.169 fF a um
Cdown_near SENSE VSS 0.9337f
Cdown_far OUT VSS 0.9337f
.ends wire_sae

* D of one bit, from the pin at the bottom edge up over the output buffer and sense amplifier
.subckt wire_data_in PIN WRITE VSS
Rup PIN WRITE 13.6  $ Metal4, 31 um to the write driver's D at 6.87 um up its tile, 0.44 ohm and 0.166 fF a um
Cup_near PIN VSS 2.573f
Cup_far WRITE VSS 2.573f
.ends wire_data_in
