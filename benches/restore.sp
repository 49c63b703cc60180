Precharge restore of a written column pair, bitline and data line

* SUPPLY
Vsupply vdd 0 {vdd}

* PRECHARGE
xprecharge bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 pchb vdd precharge

* ARRAY LOAD
* Each line carries the extracted array bitline (10.2 fF of wire) and sixteen access drains.
Cbl0 bl0 0 12f
Cbl1 bl1 0 12f
Cbl2 bl2 0 12f
Cbl3 bl3 0 12f
Cbl4 bl4 0 12f
Cbl5 bl5 0 12f
Cbl6 bl6 0 12f
Cbl7 bl7 0 12f
Cblb0 blb0 0 12f
Cblb1 blb1 0 12f
Cblb2 blb2 0 12f
Cblb3 blb3 0 12f
Cblb4 blb4 0 12f
Cblb5 blb5 0 12f
Cblb6 blb6 0 12f
Cblb7 blb7 0 12f

* COLUMN MUX AND DATA LINES
* Column 0 is selected onto one data line pair, typed as kit devices at the mux's sizes. Each
* data line carries its wire and the sense amplifier and write driver inputs.
Xnbl0 bl0 sel0 dl0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpbl0 bl0 0 dl0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnblb0 blb0 sel0 dlb0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpblb0 blb0 0 dlb0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Rsel0 vdd sel0 200
Cdl0 dl0 0 17.6f
Cdlb0 dlb0 0 17.6f

* PRECHARGE CLOCK
* On for the operating point, off while DL0 is written to ground, on again at 3 ns.
Vprecharge pchb_source 0 pwl(0 0 0.1n 0 0.2n {vdd} 2.9n {vdd} 3n 0)
Rprecharge pchb_source pchb 200

* WRITE OF DL0
* A write driver pull-down takes the data line, and through the mux BL0, to ground.
Vwrite write_source 0 pwl(0 0 0.3n 0 0.4n {vdd} 2.5n {vdd} 2.6n 0)
Rwrite write_source write 200
Xwrite dl0 write 0 0 sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

.control
tran 5p 6n
let bl_gap = v(vdd) - v(bl0)
let dl_gap = v(vdd) - v(dl0)
meas tran start when v(pchb) = 'vdd/2' fall=1
meas tran bl_low find v(bl0) at=2.9n
meas tran dl_low find v(dl0) at=2.9n
meas tran bl_restored when bl_gap = 0.01 fall=1
meas tran dl_restored when dl_gap = 0.01 fall=1
let bl_restore_ns = (bl_restored - start) * 1e9
let dl_restore_ns = (dl_restored - start) * 1e9
let restore_ns = max(bl_restore_ns, dl_restore_ns)
let discharged_mv = max(bl_low, dl_low) * 1e3
echo "bl_restore_ns = $&bl_restore_ns"
echo "dl_restore_ns = $&dl_restore_ns"
echo "restore_ns = $&restore_ns"
echo "discharged_mv = $&discharged_mv"
.endc
.end
