sae_delay bench, all eight trim codes

.csparam supply = {vdd}

* The SAE wire is the macro's own, from its top level.
.include $ROOT/cells/sram32x4.sp

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vstart start_src 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
Rstart start_src start 200
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Rtrim0 trim0_src trim0 200
Rtrim1 trim1_src trim1 200
Rtrim2 trim2_src trim2 200

* DEVICE UNDER TEST
Xdelay start trim2 trim1 trim0 sae_drive vdd 0 sae_delay

* SAE LOAD, FOUR BITS
* SAE is read at the sense amplifier row, as in the macro.
Xsae_wire sae_drive sae out 0 wire_sae
Vdata dl 0 {vdd-0.05}
Vdatab dlb 0 {vdd-0.1}
Xsa0 dl dlb sae sao0 saob0 vdd 0 sense_amp
Xsa1 dl dlb sae sao1 saob1 vdd 0 sense_amp
Xsa2 dl dlb sae sao2 saob2 vdd 0 sense_amp
Xsa3 dl dlb sae sao3 saob3 vdd 0 sense_amp
Xout0 sao0 saob0 out q0 vdd 0 output_buffer
Xout1 sao1 saob1 out q1 vdd 0 output_buffer
Xout2 sao2 saob2 out q2 vdd 0 output_buffer
Xout3 sao3 saob3 out q3 vdd 0 output_buffer
Cq0 q0 0 12f
Cq1 q1 0 12f
Cq2 q2 0 12f
Cq3 q3 0 12f

* The output latches have no drive at the operating point, so they start set.
.ic v(xout0.hold)=0 v(xout0.holdb)={vdd} v(xout1.hold)=0 v(xout1.holdb)={vdd}
.ic v(xout2.hold)=0 v(xout2.holdb)={vdd} v(xout3.hold)=0 v(xout3.holdb)={vdd}

* Gate-only nodes of the stacks float at the operating point at -40 C, so every node
* gets a 1 Tohm shunt to help the solver; it carries no measurable current.
.option rshunt=1e12

.control
save start sae
let delay = vector(8)
let fall = vector(8)
let code = 0
let failed = 0
while code < 8
  let bit2 = floor(code / 4)
  let bit1 = floor(code / 2) - 2 * bit2
  let bit0 = code - 2 * floor(code / 2)
  let level0 = bit0 * supply
  let level1 = bit1 * supply
  let level2 = bit2 * supply
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  tran 2p 5n
  let half = supply / 2
  let sae_rise_s = -1
  let sae_fall_s = -1
  meas tran sae_rise_s trig v(start) val=$&half rise=1 targ v(sae) val=$&half rise=1
  meas tran sae_fall_s trig v(start) val=$&half fall=1 targ v(sae) val=$&half fall=1
  if sae_rise_s < 0
    let failed = 1
  end
  if sae_fall_s < 0
    let failed = 1
  end
  let delay[code] = sae_rise_s * 1e12
  let fall[code] = sae_fall_s * 1e12
  destroy all
  let code = code + 1
end

* FIGURES
let step = vector(7)
let index = 0
let monotonic = 1
while index < 7
  let step[index] = delay[index + 1] - delay[index]
  if step[index] <= 0
    let monotonic = 0
  end
  let index = index + 1
end
if failed > 0
  let monotonic = 0
end
let step_min = vecmin(step)
let step_max = vecmax(step)
let fall_max = vecmax(fall)
let delay0 = delay[0]
let delay1 = delay[1]
let delay2 = delay[2]
let delay3 = delay[3]
let delay4 = delay[4]
let delay5 = delay[5]
let delay6 = delay[6]
let delay7 = delay[7]
echo "delay_code0_ps = $&delay0"
echo "delay_code1_ps = $&delay1"
echo "delay_code2_ps = $&delay2"
echo "delay_code3_ps = $&delay3"
echo "delay_code4_ps = $&delay4"
echo "delay_code5_ps = $&delay5"
echo "delay_code6_ps = $&delay6"
echo "delay_code7_ps = $&delay7"
echo "step_min_ps = $&step_min"
echo "step_max_ps = $&step_max"
echo "sae_fall_ps = $&fall_max"
echo "monotonic = $&monotonic"
.endc

.end
