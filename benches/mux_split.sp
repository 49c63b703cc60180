Column mux: select change, then the read split passed to each bit's data lines

.csparam supply = {vdd}

* SUPPLY
Vsupply vdd 0 {vdd}

* COLUMN MUX
xmux bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 sel0 sel1
+ dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 vdd 0 column_mux

* BITLINES
* Each line carries the extracted array bitline (10.2 fF of wire) and sixteen access drains,
* and a precharge pull-up typed as a kit device at the precharge's size.
.subckt line BL PCHB VDD
Cline BL 0 12f
Xpull BL PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends line
xline0 bl0 pchb vdd line
xline1 bl1 pchb vdd line
xline2 bl2 pchb vdd line
xline3 bl3 pchb vdd line
xline4 bl4 pchb vdd line
xline5 bl5 pchb vdd line
xline6 bl6 pchb vdd line
xline7 bl7 pchb vdd line
xlineb0 blb0 pchb vdd line
xlineb1 blb1 pchb vdd line
xlineb2 blb2 pchb vdd line
xlineb3 blb3 pchb vdd line
xlineb4 blb4 pchb vdd line
xlineb5 blb5 pchb vdd line
xlineb6 blb6 pchb vdd line
xlineb7 blb7 pchb vdd line

* READ CELLS
* The access device and pull-down of a cell storing 0 on that line, at the bitcell's sizes, on
* the even columns: bits 0 and 2 discharge BL, bits 1 and 3 BLB.
.subckt reader BL WL VDD
Xaccess BL WL node 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpulldown node VDD 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends reader
xread0 bl0 wl vdd reader
xread1 blb2 wl vdd reader
xread2 bl4 wl vdd reader
xread3 blb6 wl vdd reader

* DATA LINES
* Wire to the next block, sense amplifier and write driver inputs.
Cdl0 dl0 0 17.6f
Cdl1 dl1 0 17.6f
Cdl2 dl2 0 17.6f
Cdl3 dl3 0 17.6f
Cdlb0 dlb0 0 17.6f
Cdlb1 dlb1 0 17.6f
Cdlb2 dlb2 0 17.6f
Cdlb3 dlb3 0 17.6f

* CONTROLS
* The odd columns are selected at first; A0 changes while the precharge is on, the precharge
* ends and the wordline rises.
Vsel0 sel0_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
Rsel0 sel0_source sel0 200
Vsel1 sel1_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
Rsel1 sel1_source sel1 200
Vprecharge pchb_source 0 pwl(0 0 1.9n 0 2n {vdd})
Rprecharge pchb_source pchb 200
Vwordline wl_source 0 pwl(0 0 2.1n 0 2.2n {vdd})
Rwordline wl_source wl 200

.control
tran 2p 3.5n
let half = supply / 2
let split0 = v(blb0) - v(bl0)
let split1 = v(bl2) - v(blb2)
let split2 = v(blb4) - v(bl4)
let split3 = v(bl6) - v(blb6)
let passed0 = v(dlb0) - v(dl0)
let passed1 = v(dl1) - v(dlb1)
let passed2 = v(dlb2) - v(dl2)
let passed3 = v(dl3) - v(dlb3)
meas tran wordline_up when v(wl) = half rise=1
let sample = wordline_up + 300p
meas tran data0 find passed0 at=sample
meas tran data1 find passed1 at=sample
meas tran data2 find passed2 at=sample
meas tran data3 find passed3 at=sample
meas tran line0 find split0 at=sample
meas tran line1 find split1 at=sample
meas tran line2 find split2 at=sample
meas tran line3 find split3 at=sample
let passed_split_mv = min(min(data0, data1), min(data2, data3)) * 1e3
let passed_spread_mv = max(max(data0, data1), max(data2, data3)) * 1e3 - passed_split_mv
let bitline_split_mv = min(min(line0, line1), min(line2, line3)) * 1e3
let passed_share_pct = passed_split_mv / bitline_split_mv * 100
echo "passed_split_mv = $&passed_split_mv"
echo "passed_share_pct = $&passed_share_pct"
echo "bitline_split_mv = $&bitline_split_mv"
echo "passed_spread_mv = $&passed_spread_mv"

* Select edges, from SEL at half VDD to the complement at 10 % and 90 % of VDD
meas tran sel0_change when v(sel0) = half rise=1
meas tran sel1_change when v(sel1) = half fall=1
meas tran sel0b_low when v(xmux.sel0b) = 'vdd*0.1' fall=1
meas tran sel1b_high when v(xmux.sel1b) = 'vdd*0.9' rise=1
let select_fall_ns = (sel0b_low - sel0_change) * 1e9
let select_rise_ns = (sel1b_high - sel1_change) * 1e9
echo "select_fall_ns = $&select_fall_ns"
echo "select_rise_ns = $&select_rise_ns"
.endc
.end
