sense_amp input offset by bisection with the output latch holding 0 and holding 1

.csparam supply = {vdd}
.csparam common = {vdd-0.05}

* SUPPLY
Vdd vdd 0 {vdd}

* DATA LINES, ONE PAIR FOR EACH COPY
Vdl0 dl0_src 0 dc {vdd-0.05}
Vdlb0 dlb0_src 0 dc {vdd-0.05}
Rdl0 dl0_src dl0 1k
Rdlb0 dlb0_src dlb0 1k
Cdl0 dl0 0 40f
Cdlb0 dlb0 0 40f
Vdl1 dl1_src 0 dc {vdd-0.05}
Vdlb1 dlb1_src 0 dc {vdd-0.05}
Rdl1 dl1_src dl1 1k
Rdlb1 dlb1_src dlb1 1k
Cdl1 dl1 0 40f
Cdlb1 dlb1 0 40f

* SENSE ENABLE
* Nothing moves before SAE rises, since each transient starts from the operating point of the
* levels under trial, so SAE rises 0.2 ns in and each transient ends 0.55 ns after its edge.
Vsae sae_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
Rsae0 sae_src sae0 200
Rsae1 sae_src sae1 200

* DEVICES UNDER TEST
* The latch's last read sets which SA output meets the charged stack node, so the amplifier
* is tested with the latch in both states.
Xsa0 dl0 dlb0 sae0 sao0 saob0 vdd 0 sense_amp
Xout0 sao0 saob0 sae0 q0 vdd 0 output_buffer
Cq0 q0 0 12f
Xsa1 dl1 dlb1 sae1 sao1 saob1 vdd 0 sense_amp
Xout1 sao1 saob1 sae1 q1 vdd 0 output_buffer
Cq1 q1 0 12f
.ic v(xout0.hold)=0 v(xout0.holdb)={vdd} v(xout1.hold)={vdd} v(xout1.holdb)=0
.option rshunt=1e12

.control
save sao0 saob0 sao1 saob1
let bound = 0.1
let steps = 12
let failed = 0

* BRACKET CHECK
* Both ends of the search must read the right way in both copies.
let side = 1
while side > -2
  let level = common + side * bound / 2
  let levelb = common - side * bound / 2
  alter vdl0 dc = $&level
  alter vdlb0 dc = $&levelb
  alter vdl1 dc = $&level
  alter vdlb1 dc = $&levelb
  tran 2p 0.8n
  let sao0_v = 0
  let saob0_v = 0
  let sao1_v = 0
  let saob1_v = 0
  meas tran sao0_v find v(sao0) at=0.75n
  meas tran saob0_v find v(saob0) at=0.75n
  meas tran sao1_v find v(sao1) at=0.75n
  meas tran saob1_v find v(saob1) at=0.75n
  if (sao0_v - saob0_v) * side < 0.5 * supply
    let failed = 1
  end
  if (sao1_v - saob1_v) * side < 0.5 * supply
    let failed = 1
  end
  destroy all
  let side = side - 2
end

* ONE BISECTION FOR EACH COPY, RUN TOGETHER
let low0 = -bound
let high0 = bound
let low1 = -bound
let high1 = bound
let step = 0
while step < steps
  let trial0 = (low0 + high0) / 2
  let trial1 = (low1 + high1) / 2
  let level = common + trial0 / 2
  let levelb = common - trial0 / 2
  alter vdl0 dc = $&level
  alter vdlb0 dc = $&levelb
  let level = common + trial1 / 2
  let levelb = common - trial1 / 2
  alter vdl1 dc = $&level
  alter vdlb1 dc = $&levelb
  tran 2p 0.8n
  let sao0_v = 0
  let saob0_v = 0
  let sao1_v = 0
  let saob1_v = 0
  meas tran sao0_v find v(sao0) at=0.75n
  meas tran saob0_v find v(saob0) at=0.75n
  meas tran sao1_v find v(sao1) at=0.75n
  meas tran saob1_v find v(saob1) at=0.75n
  if sao0_v > saob0_v
    let high0 = trial0
  else
    let low0 = trial0
  end
  if sao1_v > saob1_v
    let high1 = trial1
  else
    let low1 = trial1
  end
  destroy all
  let step = step + 1
end

* FIGURES
* offset_mv is the state with the larger offset, with its sign.
let offset0 = (low0 + high0) / 2 * 1000
let offset1 = (low1 + high1) / 2 * 1000
let offset = offset0
if abs(offset1) > abs(offset0)
  let offset = offset1
end
if failed > 0
  let offset = 1000
end
echo "offset_q0_mv = $&offset0"
echo "offset_q1_mv = $&offset1"
echo "offset_mv = $&offset"
.endc

.end
