Read of the far cell of the array, bitline split against the wordline

.csparam supply = {vdd}

* SUPPLY
Vsupply vdd 0 {vdd}

* ARRAY
xarrayonly bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 sram_array

* COLUMN LOAD
* The precharge and column mux devices are typed here as kit devices at the sizes of their
* blocks, because a block without a layout would leave the row on a schematic.
.subckt column_load BL BLB PCHB SEL SELB DL DLB VDD VSS
Xpull_bl BL PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ as the precharge pull-up
Xpull_blb BLB PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ as the precharge pull-up
Xequalise BL PCHB BLB VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ as the precharge equaliser
Xnbl BL SEL DL VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as the column mux NMOS
Xpbl BL SELB DL VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as the column mux PMOS
Xnblb BLB SEL DLB VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as the column mux NMOS
Xpblb BLB SELB DLB VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as the column mux PMOS
.ends column_load

xcolumn0 bl0 blb0 pchb sel0 sel0b dl0 dlb0 vdd 0 column_load
xcolumn1 bl1 blb1 pchb sel1 sel1b dl0 dlb0 vdd 0 column_load
xcolumn2 bl2 blb2 pchb sel0 sel0b dl1 dlb1 vdd 0 column_load
xcolumn3 bl3 blb3 pchb sel1 sel1b dl1 dlb1 vdd 0 column_load
xcolumn4 bl4 blb4 pchb sel0 sel0b dl2 dlb2 vdd 0 column_load
xcolumn5 bl5 blb5 pchb sel1 sel1b dl2 dlb2 vdd 0 column_load
xcolumn6 bl6 blb6 pchb sel0 sel0b dl3 dlb3 vdd 0 column_load
xcolumn7 bl7 blb7 pchb sel1 sel1b dl3 dlb3 vdd 0 column_load

* DATA LINES
* Each data line carries 0.85 fF of wire (the macro's 5 um of Metal2 from the mux to the sense
* amplifier) and 15.1 fF for its sense amplifier and write driver, which is their input
* capacitance at 1 MHz at tt with the line at 1.15 V and SAE and WEN low.
Cdata0 dl0 0 15.95f
Cdata_bar0 dlb0 0 15.95f
Cdata1 dl1 0 15.95f
Cdata_bar1 dlb1 0 15.95f
Cdata2 dl2 0 15.95f
Cdata_bar2 dlb2 0 15.95f
Cdata3 dl3 0 15.95f
Cdata_bar3 dlb3 0 15.95f

* CONTROLS
* Column 7 is selected onto DL3 and DLB3, and the precharge turns off before the wordline rises.
Vsel0 sel0_source 0 0
Rsel0 sel0_source sel0 200
Vsel0b sel0b_source 0 {vdd}
Rsel0b sel0b_source sel0b 200
Vsel1 sel1_source 0 {vdd}
Rsel1 sel1_source sel1 200
Vsel1b sel1b_source 0 0
Rsel1b sel1b_source sel1b 200
Vprecharge pchb_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
Rprecharge pchb_source pchb 200

* WORDLINES
* Row 15 is the far row from the bitline ports, and column 7 the far column from the wordline port.
Rwordline0 wl0 0 200
Rwordline1 wl1 0 200
Rwordline2 wl2 0 200
Rwordline3 wl3 0 200
Rwordline4 wl4 0 200
Rwordline5 wl5 0 200
Rwordline6 wl6 0 200
Rwordline7 wl7 0 200
Rwordline8 wl8 0 200
Rwordline9 wl9 0 200
Rwordline10 wl10 0 200
Rwordline11 wl11 0 200
Rwordline12 wl12 0 200
Rwordline13 wl13 0 200
Rwordline14 wl14 0 200
Vwordline wl15_source 0 pwl(0 0 0.8n 0 0.9n {vdd})
Rwordline15 wl15_source wl15 200

* CHECKERBOARD
* Row 15, column 7 stores 0, so BL7 falls.
.include $ROOT/benches/array_checkerboard_ic.inc

.control
save wl15 bl7 blb7 dl3 dlb3
tran 2p 2n
let half = supply / 2
let split = v(blb7) - v(bl7)
let data_split = v(dlb3) - v(dl3)
meas tran wordline_up when v(wl15) = half rise=1
meas tran split_100 when split = 0.1 rise=1
meas tran data_split_100 when data_split = 0.1 rise=1
let wordline_to_split_ps = (split_100 - wordline_up) * 1e12
let wordline_to_data_split_ps = (data_split_100 - wordline_up) * 1e12
echo "wordline_to_split_ps = $&wordline_to_split_ps"
echo "wordline_to_data_split_ps = $&wordline_to_data_split_ps"
.endc
.end
