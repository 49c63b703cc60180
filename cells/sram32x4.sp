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
* WEN, SAE) cross the tiles inside them; their extractions carry those parts. What is typed
* here is the run from the corner to each leaf and the D lines up from the bottom edge. The
* predecode lines stay inside row_decoder until it is drawn, and the replica wordline stays
* inside sae_delay, of which it is a part.
xle_wire le_drive LE le_write VSS wire_le
xwen_wire wen_drive wen_write VSS wire_into_column
xeval_wire eval_drive EVAL VSS wire_eval
xpchb_wire pchb_drive PCHB VSS wire_into_column
xsel0_wire sel0_drive SEL0 VSS wire_into_mux
xsel1_wire sel1_drive SEL1 VSS wire_into_mux
xstart_wire start_drive START VSS wire_start
xsae_wire sae_drive SAE sae_out VSS wire_sae
xdata_in0 D0 d0_write VSS wire_data_in
xdata_in1 D1 d1_write VSS wire_data_in
xdata_in2 D2 d2_write VSS wire_data_in
xdata_in3 D3 d3_write VSS wire_data_in

.ends sram32x4

* WIRE SEGMENTS
* Lengths follow the plan's floorplan with the drawn column leaves: x from the array's column 0
* edge, the column periphery under the array (precharge 3.09 um, mux 6.60 um reaching 3.43 um
* left of the array, write driver 10.24 um, sense amplifier 13.25 um, output buffer 11.10 um),
* and control over sae_delay in the corner to its left, whose drivers are taken at its middle,
* 10 um from a leaf's left edge and 7 um from the mux's. Runs across the periphery are Metal3,
* runs along it Metal2 and the D lines Metal4, all 0.20 um wide: 0.44 ohm a um from the kit's
* typical 88 mohm/sq, and 0.169 fF (Metal2), 0.183 fF (Metal3) or 0.166 fF (Metal4) a um from the
* OpenROAD platform's layer RC, which is correlated on routed designs and so includes the
* coupling to neighbours. Each segment is a pi section.

* LE, control to the decoder's latches and to the write driver row
.subckt wire_le DRIVE DECODER WRITE VSS
Rdecoder DRIVE DECODER 5.28  $ Metal2, 12 um up the corner's edge to the decoder foot, 0.44 ohm and 0.169 fF a um
Cdecoder_near DRIVE VSS 1.014f
Cdecoder_far DECODER VSS 1.014f
Rwrite DRIVE WRITE 4.4  $ Metal3, 10 um to the write driver row, 0.44 ohm and 0.183 fF a um
Cwrite_near DRIVE VSS 0.915f
Cwrite_far WRITE VSS 0.915f
.ends wire_le

* WEN or PCHB, control to the left edge of its column leaf
.subckt wire_into_column DRIVE LEAF VSS
Rleaf DRIVE LEAF 4.4  $ Metal3, 10 um, 0.44 ohm and 0.183 fF a um
Cleaf_near DRIVE VSS 0.915f
Cleaf_far LEAF VSS 0.915f
.ends wire_into_column

* SEL0 or SEL1, control to the mux's select inverters at its left end
.subckt wire_into_mux DRIVE MUX VSS
Rmux DRIVE MUX 3.08  $ Metal3, 7 um, 0.44 ohm and 0.183 fF a um
Cmux_near DRIVE VSS 0.6405f
Cmux_far MUX VSS 0.6405f
.ends wire_into_mux

* EVAL, control up the decoder's 22 um, its 32 gates taken at the middle
.subckt wire_eval DRIVE DECODER VSS
Rnear DRIVE DECODER 4.84  $ Metal2, 11 um, 0.44 ohm and 0.169 fF a um
Cnear_near DRIVE VSS 0.9295f
Cnear_far DECODER VSS 0.9295f
Rfar DECODER tail 4.84  $ Metal2, 11 um, 0.44 ohm and 0.169 fF a um
Cfar_near DECODER VSS 0.9295f
Cfar_far tail VSS 0.9295f
.ends wire_eval

* START, control to sae_delay below it in the corner
.subckt wire_start DRIVE DELAY VSS
Rstart DRIVE DELAY 2.2  $ Metal2, 5 um, 0.44 ohm and 0.169 fF a um
Cstart_near DRIVE VSS 0.4225f
Cstart_far DELAY VSS 0.4225f
.ends wire_start

* SAE, sae_delay to the sense amplifier row, then down to the output buffer row
.subckt wire_sae DRIVE SENSE OUT VSS
Rsense DRIVE SENSE 4.4  $ Metal3, 10 um to the sense amplifier row, 0.44 ohm and 0.183 fF a um
Csense_near DRIVE VSS 0.915f
Csense_far SENSE VSS 0.915f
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
