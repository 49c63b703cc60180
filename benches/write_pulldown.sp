Write driver: a 1 and then a 0 latched and driven onto the selected bitline pair

.csparam supply = {vdd}

* SUPPLY
Vsupply vdd 0 {vdd}

* WRITE DRIVER
xwrite d le wen dl dlb vdd 0 write_driver

* COLUMN LOAD
* The selected column behind the mux, typed as kit devices at the mux and precharge sizes. Each
* bitline carries the extracted array line and sixteen access drains, each data line its wire
* and the sense amplifier input.
.subckt column DL BL PCHB VDD
Xnpass BL VDD DL 0 sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xppass BL 0 DL VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpull BL PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Cline BL 0 12f
Cdata DL 0 8f
.ends column
xcolumn dl bl pchb vdd column
xcolumnb dlb blb pchb vdd column

* CONTROLS
* LE is open for D = 1, the precharge ends and WEN rises; then the same for D = 0.
Vdata d_source 0 pwl(0 {vdd} 3.9n {vdd} 4n 0)
Rdata d_source d 200
Vle le_source 0 pwl(0 {vdd} 0.9n {vdd} 1n 0 4n 0 4.1n {vdd} 4.9n {vdd} 5n 0)
Rle le_source le 200
Vprecharge pchb_source 0 pwl(0 0 1n 0 1.1n {vdd} 2.9n {vdd} 3n 0 5n 0 5.1n {vdd} 6.9n {vdd} 7n 0)
Rprecharge pchb_source pchb 200
Vwen wen_source 0 pwl(0 0 1.4n 0 1.5n {vdd} 2.4n {vdd} 2.5n 0 5.4n 0 5.5n {vdd} 6.4n {vdd} 6.5n 0)
Rwen wen_source wen 200

.control
tran 2p 7.5n
let half = supply / 2
let low = supply / 10
meas tran wen_one when v(wen) = half rise=1
meas tran wen_zero when v(wen) = half rise=2
meas tran blb_low when v(blb) = low fall=1
meas tran bl_low when v(bl) = low fall=1
meas tran bl_held min v(bl) from=1.4n to=2.5n
meas tran blb_held min v(blb) from=5.4n to=6.5n
let one_ns = (blb_low - wen_one) * 1e9
let zero_ns = (bl_low - wen_zero) * 1e9
let pulldown_ns = max(one_ns, zero_ns)
let held_pct = min(bl_held, blb_held) / supply * 100
echo "one_ns = $&one_ns"
echo "zero_ns = $&zero_ns"
echo "pulldown_ns = $&pulldown_ns"
echo "held_pct = $&held_pct"
.endc
.end
