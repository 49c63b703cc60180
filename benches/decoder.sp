Row decoder and control: ascending rows, CE-low, write, read, then clock parked low

* The macro's wires between blocks come from its top level.
.include $ROOT/cells/sram32x4.sp

* SUPPLY
Vdd VDD 0 {vdd}
Vss VSS 0 0

* INPUTS, 200 ohm source, 100 ps edges
* Address and control change on the rising clock, so the latches see every edge while a row may still be open.
Vclk clk_source 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0 120n 0 120.1n {vdd} 125n {vdd} 125.1n 0 130n 0 130.1n {vdd} 135n {vdd} 135.1n 0 140n 0 140.1n {vdd} 145n {vdd} 145.1n 0 150n 0 150.1n {vdd} 155n {vdd} 155.1n 0 160n 0 160.1n {vdd} 165n {vdd} 165.1n 0 170n 0 170.1n {vdd} 175n {vdd} 175.1n 0 180n 0 180.1n {vdd} 185n {vdd} 185.1n 0)
Rclk clk_source CLK 200
Vce ce_source 0 PWL(0 {vdd} 160n {vdd} 160.1n 0 170n 0 170.1n {vdd})
Rce ce_source CE 200
Vwe we_source 0 PWL(0 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0)
Rwe we_source WE 200
Va0 a0_source 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0)
Ra0 a0_source A0 200
Va1 a1_source 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0 150.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd})
Ra1 a1_source A1 200
Va2 a2_source 0 PWL(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n {vdd} 180n {vdd} 180.1n 0)
Ra2 a2_source A2 200
Va3 a3_source 0 PWL(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 120n 0 120.1n {vdd} 160n {vdd} 160.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0)
Ra3 a3_source A3 200
Va4 a4_source 0 PWL(0 0 80n 0 80.1n {vdd} 160n {vdd} 160.1n 0 180n 0 180.1n {vdd})
Ra4 a4_source A4 200

* DEVICES UNDER TEST
Xcontrol CLK CE WE A0 le_drive pchb_drive eval_drive sel0_drive sel1_drive wen_drive start_drive VDD VSS control
Xdecoder A4 A3 A2 A1 LE EVAL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder

* WIRES TO THE OTHER BLOCKS
* As in the macro, every probed net is the receiving end; WEN is read at the write driver row.
Xle_wire le_drive LE le_write VSS wire_le
Xwen_wire wen_drive WEN VSS wire_wen
Xeval_wire eval_drive EVAL VSS wire_eval
Xpchb_wire pchb_drive PCHB VSS wire_pchb
Xsel0_wire sel0_drive SEL0 VSS wire_sel
Xsel1_wire sel1_drive SEL1 VSS wire_sel
Xstart_wire start_drive START VSS wire_start

* WORDLINE LOADS
* Each row carries 20 um of Metal2 in two sections, and each section ends in one gate of 8 access widths (8 x 0.3u) in place of 8 cells.
.subckt wordline_load WL VSS
Rnear WL near 25
Cnear near VSS 1.7f
Xnear VSS near VSS VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ 8 access gates of 0.3u
Rfar near far 25
Cfar far VSS 1.7f
Xfar VSS far VSS VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ 8 access gates of 0.3u
.ends wordline_load
Xload0 WL0 VSS wordline_load
Xload1 WL1 VSS wordline_load
Xload2 WL2 VSS wordline_load
Xload3 WL3 VSS wordline_load
Xload4 WL4 VSS wordline_load
Xload5 WL5 VSS wordline_load
Xload6 WL6 VSS wordline_load
Xload7 WL7 VSS wordline_load
Xload8 WL8 VSS wordline_load
Xload9 WL9 VSS wordline_load
Xload10 WL10 VSS wordline_load
Xload11 WL11 VSS wordline_load
Xload12 WL12 VSS wordline_load
Xload13 WL13 VSS wordline_load
Xload14 WL14 VSS wordline_load
Xload15 WL15 VSS wordline_load

* COLUMN LOADS
* The drawn precharge, column mux and write drivers load PCHB, the selects, LE and WEN with
* their own gates and wires. Their bitlines and data lines sit at VDD, the data lines through
* a resistor so a write's pull-down has something to pull against.
Xprecharge VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD PCHB VDD precharge
Xmux VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD SEL0 SEL1 dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 VDD VSS column_mux
Xwrite0 VSS le_write WEN dl0 dlb0 VDD VSS write_driver
Xwrite1 VSS le_write WEN dl1 dlb1 VDD VSS write_driver
Xwrite2 VSS le_write WEN dl2 dlb2 VDD VSS write_driver
Xwrite3 VSS le_write WEN dl3 dlb3 VDD VSS write_driver
Rdl0 dl0 VDD 2k
Rdl1 dl1 VDD 2k
Rdl2 dl2 VDD 2k
Rdl3 dl3 VDD 2k
Rdlb0 dlb0 VDD 2k
Rdlb1 dlb1 VDD 2k
Rdlb2 dlb2 VDD 2k
Rdlb3 dlb3 VDD 2k

* SENSE START LOAD
Xstart_load_p start_replica START VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ replica wordline driver, P as in the decoder
Xstart_load_n start_replica START VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ replica wordline driver, N as in the decoder
Cstart_replica start_replica VSS 15f

* ANALYSIS
.control
save v(CLK) v(CE) v(WE) v(A0) v(A1) v(A2) v(A3) v(A4) v(LE) v(EVAL) v(PCHB) v(SEL0) v(SEL1) v(WEN) v(START) v(VDD) v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15)
tran 10p 20.185u 0 1n
set wr_singlescale
set wr_vecnames
wrdata decoder.dat v(CLK) v(CE) v(WE) v(A0) v(A1) v(A2) v(A3) v(A4) v(LE) v(EVAL) v(PCHB) v(SEL0) v(SEL1) v(WEN) v(START) v(VDD) v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15)
.endc

.end
