Bitcell write through its access device

* SUPPLY
Vsupply vdd 0 {vdd}

* STEP WRITE
* BL is held at ground and the wordline rises at 1 ns on a cell that stores 1.
xstep bl_step blb_step wl vdd 0 bitcell
Vbitline_step bl_step 0 0
Rbitline_bar_step vdd blb_step 200
Vwordline wordline_source 0 pwl(0 0 1n 0 1.1n {vdd})
Rwordline wordline_source wl 200

* WRITE TRIP
* With the wordline high from the start, BL falls slowly from VDD, and the BL level at
* which the cell flips is the write margin.
xtrip bl_trip blb_trip vdd vdd 0 bitcell
Vbitline_trip bitline_trip_source 0 pwl(0 {vdd} 1n {vdd} 21n 0)
Rbitline_trip bitline_trip_source bl_trip 200
Rbitline_bar_trip vdd blb_trip 200

.ic v(xstep.q)={vdd} v(xstep.qb)=0 v(xtrip.q)={vdd} v(xtrip.qb)=0

.control
tran 2p 22n
let step_gap = v(xstep.q) - v(xstep.qb)
let trip_gap = v(xtrip.q) - v(xtrip.qb)
meas tran wordline_up when v(wl) = 'vdd/2' rise=1
meas tran flipped when step_gap = 0 fall=1
meas tran trip_time when trip_gap = 0 fall=1
meas tran trip_level find v(bl_trip) at=trip_time
meas tran q_end find v(xstep.q) at=22n
let write_flip_ps = (flipped - wordline_up) * 1e12
let write_trip_mv = trip_level * 1e3
let q_end_mv = q_end * 1e3
echo "write_flip_ps = $&write_flip_ps"
echo "write_trip_mv = $&write_trip_mv"
echo "q_end_mv = $&q_end_mv"
.endc
.end
