Row decoder alone: EVAL rising to the far end of wordline 15, address latched beforehand

.csparam supply = {vdd}

* SUPPLY
Vdd VDD 0 {vdd}
Vss VSS 0 0

* INPUTS, 200 ohm source, 100 ps edges
* LE is open while A4..A1 settle on row 15, closes at 1 ns, and EVAL rises at 2 ns, as in the cycle.
Vle le_source 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Rle le_source LE 200
Veval eval_source 0 PWL(0 0 2n 0 2.1n {vdd})
Reval eval_source EVAL 200
Va4 a4_source 0 {vdd}
Ra4 a4_source A4 200
Va3 a3_source 0 {vdd}
Ra3 a3_source A3 200
Va2 a2_source 0 {vdd}
Ra2 a2_source A2 200
Va1 a1_source 0 {vdd}
Ra1 a1_source A1 200

* DEVICE UNDER TEST
Xdecoder A4 A3 A2 A1 LE EVAL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder

* WORDLINE LOADS
* One section a column: the array's extracted wordline wire (8.6 fF and 13.6 ohm over 31 um of
* Metal3) and the column's two access gates, one beside a stored 1 and one beside a stored 0,
* with the bitlines precharged.
.subckt wordline_column IN OUT VDD VSS
Rwire IN OUT 1.7
Cwire OUT VSS 1.075f
Xaccess_one VDD OUT VDD VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xaccess_zero VDD OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
.ends wordline_column
.subckt wordline_load WL FAR VDD VSS
Xc0 WL n1 VDD VSS wordline_column
Xc1 n1 n2 VDD VSS wordline_column
Xc2 n2 n3 VDD VSS wordline_column
Xc3 n3 n4 VDD VSS wordline_column
Xc4 n4 n5 VDD VSS wordline_column
Xc5 n5 n6 VDD VSS wordline_column
Xc6 n6 n7 VDD VSS wordline_column
Xc7 n7 FAR VDD VSS wordline_column
.ends wordline_load
Xload0 WL0 far0 VDD VSS wordline_load
Xload1 WL1 far1 VDD VSS wordline_load
Xload2 WL2 far2 VDD VSS wordline_load
Xload3 WL3 far3 VDD VSS wordline_load
Xload4 WL4 far4 VDD VSS wordline_load
Xload5 WL5 far5 VDD VSS wordline_load
Xload6 WL6 far6 VDD VSS wordline_load
Xload7 WL7 far7 VDD VSS wordline_load
Xload8 WL8 far8 VDD VSS wordline_load
Xload9 WL9 far9 VDD VSS wordline_load
Xload10 WL10 far10 VDD VSS wordline_load
Xload11 WL11 far11 VDD VSS wordline_load
Xload12 WL12 far12 VDD VSS wordline_load
Xload13 WL13 far13 VDD VSS wordline_load
Xload14 WL14 far14 VDD VSS wordline_load
Xload15 WL15 far15 VDD VSS wordline_load

.control
tran 2p 3n
let half = supply / 2
meas tran eval_up when v(EVAL) = half rise=1
meas tran wl_up when v(far15) = half rise=1
* Rows one address bit away from row 15 must stay closed.
meas tran max14 max v(far14) from=2n to=3n
meas tran max13 max v(far13) from=2n to=3n
meas tran max11 max v(far11) from=2n to=3n
meas tran max7 max v(far7) from=2n to=3n
let eval_to_wl_ns = (wl_up - eval_up) * 1e9
let other_wl_pct = max(max(max14, max13), max(max11, max7)) / supply * 100
echo "eval_to_wl_ns = $&eval_to_wl_ns"
echo "other_wl_pct = $&other_wl_pct"
.endc
.end
