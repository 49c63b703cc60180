Bitline restore after a full discharge, array load

* SUPPLY
Vsupply vdd 0 {vdd}

* ARRAY AND PRECHARGE
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 sram_array
xprecharge bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 pchb vdd precharge

* WORDLINES HELD LOW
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
Rwordline15 wl15 0 200

* PRECHARGE CLOCK
* Precharge is on for the operating point, off while BL0 is pulled to ground, then on again at 3 ns.
Vprecharge pchb_source 0 pwl(0 0 0.1n 0 0.2n {vdd} 2.9n {vdd} 3n 0)
Rprecharge pchb_source pchb 200

* DISCHARGE OF BL0
* A wide NMOS at the row 0 end stands in for a write driver pulling the line to ground.
Vdischarge discharge_source 0 pwl(0 0 0.3n 0 0.4n {vdd} 2.5n {vdd} 2.6n 0)
Rdischarge discharge_source discharge 200
Xdischarge bl0 discharge 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
* The extraction carries capacitance only, so the bitline is one node and is read at its port.
tran 5p 6n
let gap = v(vdd) - v(bl0)
meas tran start when v(pchb) = 'vdd/2' fall=1
meas tran lowest find v(bl0) at=2.9n
meas tran restored when gap = 0.01 fall=1
let restore_ns = (restored - start) * 1e9
let lowest_mv = lowest * 1e3
echo "restore_ns = $&restore_ns"
echo "discharged_mv = $&lowest_mv"
.endc
.end
