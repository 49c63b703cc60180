output_buffer latch delay, SAE to Q, a read of 1 then a read of 0

.csparam supply = {vdd}

* SUPPLY
Vdd vdd 0 {vdd}

* SENSE ENABLE AND SA OUTPUTS
* Each SA output is an inverter of about 2 kohm that lifts 0.15 ns after SAE, near the
* resolve time of the amplifier at typical; the loser stays low.
Vsae sae_src 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0)
Vsao sao_src 0 pwl(0 0 1.15n 0 1.2n {vdd} 3.05n {vdd} 3.1n 0)
Vsaob saob_src 0 pwl(0 0 5.15n 0 5.2n {vdd} 7.05n {vdd} 7.1n 0)
Rsae sae_src sae 200
Rsao sao_src sao 2k
Rsaob saob_src saob 2k

* DEVICE UNDER TEST AND ITS LOAD
Xout sao saob sae q vdd 0 output_buffer
Xnext q_next q vdd 0 sg13g2_inv_1
Cq q 0 10f

* The latch has no drive at the operating point, so it starts at Q = 0.
.ic v(xout.hold)=0 v(xout.holdb)={vdd}
.option rshunt=1e12

.control
save q sae sao saob
tran 2p 8n
let high = 0.9 * supply
let low = 0.1 * supply
let half = 0.5 * supply
meas tran rise_s trig v(sae) val=$&half rise=1 targ v(q) val=$&high rise=1
meas tran fall_s trig v(sae) val=$&half rise=2 targ v(q) val=$&low fall=1
meas tran start_v find v(q) at=0.9n
meas tran held_v find v(q) at=4.9n
let rise = rise_s * 1e12
let fall = fall_s * 1e12
let latch = rise
if fall > rise
  let latch = fall
end

* Q must start low and hold its 1 between the reads, or the delays mean nothing.
if start_v > low
  let latch = 10000
end
if held_v < high
  let latch = 10000
end
echo "latch_delay_ps = $&latch"
echo "latch_rise_ps = $&rise"
echo "latch_fall_ps = $&fall"
.endc

.end
