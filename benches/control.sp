Control alone: LE falling to EVAL rising over read and write cycles, outputs into their next stages

.csparam supply = {vdd}

* The wires to the other blocks are the macro's own, from its top level.
.include $ROOT/cells/sram32x4.sp

* SUPPLY
Vdd VDD 0 {vdd}
Vss VSS 0 0

* INPUTS, 200 ohm source, 100 ps edges, 100 MHz
* Read, write, read, read; WE and A0 change on the rising clock.
Vclk clk_source 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd})
Rclk clk_source CLK 200
Vce ce_source 0 {vdd}
Rce ce_source CE 200
Vwe we_source 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
Rwe we_source WE 200
Va0 a0_source 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
Ra0 a0_source A0 200

* DEVICE UNDER TEST
Xcontrol CLK CE WE A0 le_drive pchb_drive eval_drive sel0_drive sel1_drive wen_drive start_drive VDD VSS control

* WIRES TO THE OTHER BLOCKS
* Every probed net is the receiving end: LE and EVAL at the row decoder, WEN at the write drivers.
Xle_wire le_drive LE le_write VSS wire_le
Xwen_wire wen_drive WEN VSS wire_wen
Xeval_wire eval_drive EVAL VSS wire_eval
Xpchb_wire pchb_drive PCHB VSS wire_pchb
Xsel0_wire sel0_drive SEL0 VSS wire_sel
Xsel1_wire sel1_drive SEL1 VSS wire_sel
Xstart_wire start_drive START VSS wire_start

* ROW DECODER LOAD, as the decoder's gates on EVAL and LE
* Sixteen row precharge PMOS and sixteen EVAL footers, and the decoder's LE complement and four
* address latches (pass NMOS and feedback PMOS on LE).
Xeval_pre VDD EVAL VDD VDD sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xeval_foot VSS EVAL VSS VSS sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xle_leb_p VDD LE VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xle_leb_n VSS LE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xle_pass VSS LE VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xle_hold VDD LE VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* COLUMN LOADS
* The drawn precharge, column mux and write drivers on PCHB, the selects, LE and WEN. Their
* bitlines sit at VDD and the data lines reach VDD through a resistor.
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

* SENSE START LOAD, the drawn SAE delay at code 0
Xdelay START VSS VSS VSS sae VDD VSS sae_delay

.control
save CLK LE EVAL START PCHB
tran 5p 40n
let half = supply / 2
let tenth = supply / 10
let gap = vector(4)
let failed = 0
let cycle = 0
while cycle < 4
  let edge = cycle + 1
  let le_fall = -1
  let eval_rise = -1
  meas tran le_fall when v(LE)=$&half fall=$&edge
  meas tran eval_rise when v(EVAL)=$&tenth rise=$&edge
  if le_fall < 0
    let failed = 1
  end
  if eval_rise < 0
    let failed = 1
  end
  let gap[cycle] = (eval_rise - le_fall) * 1e9
  let cycle = cycle + 1
end
meas tran clk_fall when v(CLK)=$&half fall=1
meas tran le_fall_first when v(LE)=$&half fall=1
meas tran eval_rise_first when v(EVAL)=$&half rise=1
meas tran start_rise_first when v(START)=$&half rise=1
let le_delay_ns = (le_fall_first - clk_fall) * 1e9
let eval_delay_ns = (eval_rise_first - clk_fall) * 1e9
let start_delay_ns = (start_rise_first - clk_fall) * 1e9
let hold_gap_ns = vecmin(gap)
if failed > 0
  let hold_gap_ns = -1
end
echo "le_delay_ns = $&le_delay_ns"
echo "eval_delay_ns = $&eval_delay_ns"
echo "start_delay_ns = $&start_delay_ns"
echo "hold_gap_ns = $&hold_gap_ns"
.endc

.end
