.subckt sram32x4 CLK CE WE A4 A3 A2 A1 A0 D3 D2 D1 D0 TRIM2 TRIM1 TRIM0 Q3 Q2 Q1 Q0 VDD VSS

* TIMING AND DECODE
xcontrol CLK CE WE A0 le_drive pchb_drive eval_drive sel0_drive sel1_drive wen_drive start_drive VDD VSS control
xdecoder A4 A3 A2 A1 LE EVAL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder
xsaedelay START TRIM2 TRIM1 TRIM0 sae_drive VDD VSS sae_delay

* ARRAY AND COLUMNS
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS sram_array
xprecharge BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 PCHB VDD precharge
xmux BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 SEL0 SEL1 dl0_mux dl1_mux dl2_mux dl3_mux dlb0_mux dlb1_mux dlb2_mux dlb3_mux VDD VSS column_mux

* DATA PATH
xwrite0 D0 le_write0 wen_write0 dl0_write dlb0_write VDD VSS write_driver
xwrite1 D1 le_write1 wen_write1 dl1_write dlb1_write VDD VSS write_driver
xwrite2 D2 le_write2 wen_write2 dl2_write dlb2_write VDD VSS write_driver
xwrite3 D3 le_write3 wen_write3 dl3_write dlb3_write VDD VSS write_driver
xsense0 DL0 DLB0 sae_sense0 SAO0 SAOB0 VDD VSS sense_amp
xsense1 DL1 DLB1 sae_sense1 SAO1 SAOB1 VDD VSS sense_amp
xsense2 DL2 DLB2 sae_sense2 SAO2 SAOB2 VDD VSS sense_amp
xsense3 DL3 DLB3 SAE SAO3 SAOB3 VDD VSS sense_amp
xout0 SAO0 SAOB0 sae_out0 Q0 VDD VSS output_buffer
xout1 SAO1 SAOB1 sae_out1 Q1 VDD VSS output_buffer
xout2 SAO2 SAOB2 sae_out2 Q2 VDD VSS output_buffer
xout3 SAO3 SAOB3 sae_out3 Q3 VDD VSS output_buffer

* WIRES BETWEEN BLOCKS
* Each net keeps the name the benches probe at its receiving end: LE and EVAL at the row
* decoder, START at sae_delay, SAE at the sense amplifier of bit 3 (the far tap), PCHB at the
* precharge, SEL0 and SEL1 at the column mux, and DL and DLB at the sense amplifier. The
* predecode lines stay inside row_decoder until it is drawn, and the replica wordline stays
* inside sae_delay, of which it is a part.
xle_wire le_drive LE le_write0 le_write1 le_write2 le_write3 VSS wire_le
xwen_wire wen_drive wen_write0 wen_write1 wen_write2 wen_write3 VSS wire_wen
xeval_wire eval_drive EVAL VSS wire_eval
xpchb_wire pchb_drive PCHB VSS wire_across
xsel0_wire sel0_drive SEL0 VSS wire_across
xsel1_wire sel1_drive SEL1 VSS wire_across
xstart_wire start_drive START VSS wire_start
xsae_wire sae_drive sae_sense0 sae_sense1 sae_sense2 SAE sae_out0 sae_out1 sae_out2 sae_out3 VSS wire_sae
xdata0 dl0_mux dl0_write DL0 VSS wire_data
xdata_bar0 dlb0_mux dlb0_write DLB0 VSS wire_data
xdata1 dl1_mux dl1_write DL1 VSS wire_data
xdata_bar1 dlb1_mux dlb1_write DLB1 VSS wire_data
xdata2 dl2_mux dl2_write DL2 VSS wire_data
xdata_bar2 dlb2_mux dlb2_write DLB2 VSS wire_data
xdata3 dl3_mux dl3_write DL3 VSS wire_data
xdata_bar3 dlb3_mux dlb3_write DLB3 VSS wire_data

.ends sram32x4

* WIRE SEGMENTS
* Lengths follow the plan's floorplan: x from the array's column 0 edge, the column periphery
* under the array (precharge, mux, write drivers, sense amplifiers, output buffers, about 25 um
* in all), control over sae_delay in the corner to its left, and a bit tile every 7.58 um with
* its load tapped at the tile's middle. Runs across the periphery are Metal3 and runs along it
* Metal2, both 0.20 um wide: 0.44 ohm a um from the kit's typical 88 mohm/sq, and 0.169 fF
* (Metal2) or 0.183 fF (Metal3) a um from the OpenROAD platform's layer RC, which is correlated
* on routed designs and so includes the coupling to neighbours. Each segment is a pi section.

* LE, control to the decoder's latches and to the four write drivers
.subckt wire_le DRIVE DECODER WRITE0 WRITE1 WRITE2 WRITE3 VSS
Rdecoder DRIVE DECODER 5.28  $ Metal2, 12 um up the corner's edge to the decoder foot, 0.44 ohm and 0.169 fF a um
Cdecoder_near DRIVE VSS 1.014f
Cdecoder_far DECODER VSS 1.014f
Rwrite0 DRIVE WRITE0 1.668  $ Metal3, 3.79 um to the middle of bit 0, 0.44 ohm and 0.183 fF a um
Cwrite0_near DRIVE VSS 0.3468f
Cwrite0_far WRITE0 VSS 0.3468f
Rwrite1 WRITE0 WRITE1 3.335  $ Metal3, 7.58 um, 0.44 ohm and 0.183 fF a um
Cwrite1_near WRITE0 VSS 0.6936f
Cwrite1_far WRITE1 VSS 0.6936f
Rwrite2 WRITE1 WRITE2 3.335  $ Metal3, 7.58 um, 0.44 ohm and 0.183 fF a um
Cwrite2_near WRITE1 VSS 0.6936f
Cwrite2_far WRITE2 VSS 0.6936f
Rwrite3 WRITE2 WRITE3 3.335  $ Metal3, 7.58 um, 0.44 ohm and 0.183 fF a um
Cwrite3_near WRITE2 VSS 0.6936f
Cwrite3_far WRITE3 VSS 0.6936f
Rend WRITE3 tail 1.668  $ Metal3, 3.79 um on to the edge of bit 3, 0.44 ohm and 0.183 fF a um
Cend_near WRITE3 VSS 0.3468f
Cend_far tail VSS 0.3468f
.ends wire_le

* WEN, control to the four write drivers
.subckt wire_wen DRIVE WRITE0 WRITE1 WRITE2 WRITE3 VSS
Rwrite0 DRIVE WRITE0 1.668  $ Metal3, 3.79 um to the middle of bit 0, 0.44 ohm and 0.183 fF a um
Cwrite0_near DRIVE VSS 0.3468f
Cwrite0_far WRITE0 VSS 0.3468f
Rwrite1 WRITE0 WRITE1 3.335  $ Metal3, 7.58 um, 0.44 ohm and 0.183 fF a um
Cwrite1_near WRITE0 VSS 0.6936f
Cwrite1_far WRITE1 VSS 0.6936f
Rwrite2 WRITE1 WRITE2 3.335  $ Metal3, 7.58 um, 0.44 ohm and 0.183 fF a um
Cwrite2_near WRITE1 VSS 0.6936f
Cwrite2_far WRITE2 VSS 0.6936f
Rwrite3 WRITE2 WRITE3 3.335  $ Metal3, 7.58 um, 0.44 ohm and 0.183 fF a um
Cwrite3_near WRITE2 VSS 0.6936f
Cwrite3_far WRITE3 VSS 0.6936f
Rend WRITE3 tail 1.668  $ Metal3, 3.79 um on to the edge of bit 3, 0.44 ohm and 0.183 fF a um
Cend_near WRITE3 VSS 0.3468f
Cend_far tail VSS 0.3468f
.ends wire_wen

* EVAL, control up the decoder's 22 um, its 32 gates taken at the middle
.subckt wire_eval DRIVE DECODER VSS
Rnear DRIVE DECODER 4.84  $ Metal2, 11 um, 0.44 ohm and 0.169 fF a um
Cnear_near DRIVE VSS 0.9295f
Cnear_far DECODER VSS 0.9295f
Rfar DECODER tail 4.84  $ Metal2, 11 um, 0.44 ohm and 0.169 fF a um
Cfar_near DECODER VSS 0.9295f
Cfar_far tail VSS 0.9295f
.ends wire_eval

* PCHB, SEL0 and SEL1, from the corner across all eight columns, the block's gates taken at the middle
.subckt wire_across DRIVE BLOCK VSS
Rnear DRIVE BLOCK 6.67  $ Metal3, 15.16 um, 0.44 ohm and 0.183 fF a um
Cnear_near DRIVE VSS 1.387f
Cnear_far BLOCK VSS 1.387f
Rfar BLOCK tail 6.67  $ Metal3, 15.16 um, 0.44 ohm and 0.183 fF a um
Cfar_near BLOCK VSS 1.387f
Cfar_far tail VSS 1.387f
.ends wire_across

* START, control to sae_delay below it in the corner
.subckt wire_start DRIVE DELAY VSS
Rstart DRIVE DELAY 2.2  $ Metal2, 5 um, 0.44 ohm and 0.169 fF a um
Cstart_near DRIVE VSS 0.4225f
Cstart_far DELAY VSS 0.4225f
.ends wire_start

* SAE, sae_delay to the four sense amplifiers and down the corner's edge to the four output buffers
.subckt wire_sae DRIVE SENSE0 SENSE1 SENSE2 SENSE3 OUT0 OUT1 OUT2 OUT3 VSS
Rsense0 DRIVE SENSE0 1.668  $ Metal3, 3.79 um to the middle of bit 0, 0.44 ohm and 0.183 fF a um
Csense0_near DRIVE VSS 0.3468f
Csense0_far SENSE0 VSS 0.3468f
Rsense1 SENSE0 SENSE1 3.335  $ Metal3, 7.58 um, 0.44 ohm and 0.183 fF a um
Csense1_near SENSE0 VSS 0.6936f
Csense1_far SENSE1 VSS 0.6936f
Rsense2 SENSE1 SENSE2 3.335  $ Metal3, 7.58 um, 0.44 ohm and 0.183 fF a um
Csense2_near SENSE1 VSS 0.6936f
Csense2_far SENSE2 VSS 0.6936f
Rsense3 SENSE2 SENSE3 3.335  $ Metal3, 7.58 um, 0.44 ohm and 0.183 fF a um
Csense3_near SENSE2 VSS 0.6936f
Csense3_far SENSE3 VSS 0.6936f
Rsense_end SENSE3 sense_end 1.668  $ Metal3, 3.79 um on to the edge of bit 3, 0.44 ohm and 0.183 fF a um
Csense_end_near SENSE3 VSS 0.3468f
Csense_end_far sense_end VSS 0.3468f
Rdown DRIVE out_corner 2.42  $ Metal2, 5.5 um from the sense row to the output row, 0.44 ohm and 0.169 fF a um
Cdown_near DRIVE VSS 0.4648f
Cdown_far out_corner VSS 0.4648f
Rout0 out_corner OUT0 1.668  $ Metal3, 3.79 um to the middle of bit 0, 0.44 ohm and 0.183 fF a um
Cout0_near out_corner VSS 0.3468f
Cout0_far OUT0 VSS 0.3468f
Rout1 OUT0 OUT1 3.335  $ Metal3, 7.58 um, 0.44 ohm and 0.183 fF a um
Cout1_near OUT0 VSS 0.6936f
Cout1_far OUT1 VSS 0.6936f
Rout2 OUT1 OUT2 3.335  $ Metal3, 7.58 um, 0.44 ohm and 0.183 fF a um
Cout2_near OUT1 VSS 0.6936f
Cout2_far OUT2 VSS 0.6936f
Rout3 OUT2 OUT3 3.335  $ Metal3, 7.58 um, 0.44 ohm and 0.183 fF a um
Cout3_near OUT2 VSS 0.6936f
Cout3_far OUT3 VSS 0.6936f
Rout_end OUT3 out_end 1.668  $ Metal3, 3.79 um on to the edge of bit 3, 0.44 ohm and 0.183 fF a um
Cout_end_near OUT3 VSS 0.3468f
Cout_end_far out_end VSS 0.3468f
.ends wire_sae

* DL or DLB of one bit, from the mux's bottom edge across the write driver into the sense amplifier's top edge
.subckt wire_data MUX WRITE SENSE VSS
Rwrite MUX WRITE 1.1  $ Metal2, 2.5 um to the middle of the write driver, 0.44 ohm and 0.169 fF a um
Cwrite_near MUX VSS 0.2113f
Cwrite_far WRITE VSS 0.2113f
Rsense WRITE SENSE 1.1  $ Metal2, 2.5 um on to the sense amplifier, 0.44 ohm and 0.169 fF a um
Csense_near WRITE VSS 0.2113f
Csense_far SENSE VSS 0.2113f
.ends wire_data
