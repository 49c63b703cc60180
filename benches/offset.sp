sense_amp input offset by bisection, one mismatch draw a run

.csparam supply = {vdd}
.csparam common = {vdd-0.05}

* SUPPLY AND DATA LINES
Vdd vdd 0 {vdd}
Vdl dl_src 0 dc {vdd-0.05}
Vdlb dlb_src 0 dc {vdd-0.05}
Rdl dl_src dl 1k
Rdlb dlb_src dlb 1k
Cdl dl 0 40f
Cdlb dlb 0 40f

* SENSE ENABLE
* Nothing moves before SAE rises, since each transient starts from the operating point of the
* levels under trial, so SAE rises 0.2 ns in and each transient ends 0.55 ns after its edge.
Vsae sae_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
Rsae sae_src sae 200

* DEVICE UNDER TEST
Xsa dl dlb sae sao saob vdd 0 sense_amp
Xout sao saob sae q vdd 0 output_buffer
Cq q 0 12f

* The output latch has no drive at the operating point, so it starts set.
.ic v(xout.hold)=0 v(xout.holdb)={vdd}

* Gate-only nodes of the stacks float at the operating point at -40 C, so every node
* gets a 1 Tohm shunt to help the solver; it carries no measurable current.
.option rshunt=1e12

.control
save sao saob
let bound = 0.1
let steps = 12
let result = vector(2)
let failed = 0

* BRACKET CHECK
* Both ends of the search must read the right way, or the bisection means nothing.
let side = 1
while side > -2
  let level = common + side * bound / 2
  let levelb = common - side * bound / 2
  alter vdl dc = $&level
  alter vdlb dc = $&levelb
  tran 2p 0.8n
  let sao_v = 0
  let saob_v = 0
  meas tran sao_v find v(sao) at=0.75n
  meas tran saob_v find v(saob) at=0.75n
  if (sao_v - saob_v) * side < 0.5 * supply
    let failed = 1
  end
  destroy all
  let side = side - 2
end

* TWO COMPLETE BISECTIONS
let pass = 0
while pass < 2
  let low = -bound
  let high = bound
  let step = 0
  while step < steps
    let trial = (low + high) / 2
    let level = common + trial / 2
    let levelb = common - trial / 2
    alter vdl dc = $&level
    alter vdlb dc = $&levelb
    tran 2p 0.8n
    let sao_v = 0
    let saob_v = 0
    meas tran sao_v find v(sao) at=0.75n
    meas tran saob_v find v(saob) at=0.75n
    if sao_v > saob_v
      let high = trial
    else
      let low = trial
    end
    destroy all
    let step = step + 1
  end
  let result[pass] = (low + high) / 2
  let pass = pass + 1
end

* FIGURES
let offset_mv = result[0] * 1000
let repeat_mv = abs(result[0] - result[1]) * 1000
if failed > 0
  let offset_mv = 1000
end
echo "offset_mv = $&offset_mv"
echo "offset_repeat_mv = $&repeat_mv"
.endc

.end
