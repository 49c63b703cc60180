sense path bench, one bit read and write at typical

.csparam supply = {vdd}

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK PHASES
* The control block is not part of this bench, so its outputs are timed sources
* at the delays the cycle allows at typical: EVAL 0.25 ns after CLK falls, the
* wordline 0.2 ns later and SAE 0.1 ns after the wordline, which leaves a split
* near the 90 mV that the chosen trim code must give.
Vclk clk 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0 60n 0 60.1n {vdd})
Vpchb pchb_src 0 pwl(0 0 5n 0 5.1n {vdd} 10.3n {vdd} 10.4n 0 15n 0 15.1n {vdd} 20.3n {vdd} 20.4n 0 25n 0 25.1n {vdd} 30.3n {vdd} 30.4n 0 35n 0 35.1n {vdd} 40.3n {vdd} 40.4n 0 45n 0 45.1n {vdd} 50.3n {vdd} 50.4n 0 55n 0 55.1n {vdd} 60.3n {vdd} 60.4n 0)
Vle le_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10.3n 0 10.4n {vdd} 15n {vdd} 15.1n 0 20.3n 0 20.4n {vdd} 25n {vdd} 25.1n 0 30.3n 0 30.4n {vdd} 35n {vdd} 35.1n 0 40.3n 0 40.4n {vdd} 45n {vdd} 45.1n 0 50.3n 0 50.4n {vdd} 55n {vdd} 55.1n 0)
Vwl wl_src 0 pwl(0 0 5.45n 0 5.55n {vdd} 10n {vdd} 10.1n 0 15.45n 0 15.55n {vdd} 20n {vdd} 20.1n 0 35.45n 0 35.55n {vdd} 40n {vdd} 40.1n 0 45.45n 0 45.55n {vdd} 50n {vdd} 50.1n 0 55.45n 0 55.55n {vdd} 60n {vdd} 60.1n 0)
Vsae sae_src 0 pwl(0 0 5.55n 0 5.65n {vdd} 10n {vdd} 10.1n 0 35.55n 0 35.65n {vdd} 40n {vdd} 40.1n 0 55.55n 0 55.65n {vdd} 60n {vdd} 60.1n 0)
Vwen wen_src 0 pwl(0 0 15.25n 0 15.35n {vdd} 20n {vdd} 20.1n 0 45.25n 0 45.35n {vdd} 50n {vdd} 50.1n 0)
Vd d_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 40.2n {vdd} 40.3n 0)
Rpchb pchb_src pchb 200
Rle le_src le 200
Rwl wl_src wl 200
Rsae sae_src sae 200
Rwen wen_src wen 200
Rd d_src d 200
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0

* SEQUENCE
* read 0, write 1 (Q must hold 0), idle, read 1, write 0 (Q must hold 1), read 0

* PRECHARGE AND EQUALISE
Xpch_bl bl_top pchb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bench precharge
Xpch_blb blb_top pchb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bench precharge
Xpeq bl_top pchb blb_top vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ bench equaliser

* BITLINES, 16 ROWS, 40 UM METAL2 EACH
Rbl0 bl_top bl_1 25
Cbl0 bl_1 0 1.7f
Rbl1 bl_1 bl_2 25
Cbl1 bl_2 0 1.7f
Rbl2 bl_2 bl_3 25
Cbl2 bl_3 0 1.7f
Rbl3 bl_3 bl_far 25
Cbl3 bl_far 0 1.7f
Rblb0 blb_top blb_1 25
Cblb0 blb_1 0 1.7f
Rblb1 blb_1 blb_2 25
Cblb1 blb_2 0 1.7f
Rblb2 blb_2 blb_3 25
Cblb2 blb_3 0 1.7f
Rblb3 blb_3 blb_far 25
Cblb3 blb_far 0 1.7f

* FIFTEEN UNSELECTED CELLS, ACCESS DEVICES OFF
Xoff_bl0 bl_far 0 off_q 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_blb0 blb_far 0 off_qb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_bl1 bl_far 0 off_q 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_blb1 blb_far 0 off_qb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_bl2 bl_far 0 off_q 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_blb2 blb_far 0 off_qb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_bl3 bl_far 0 off_q 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_blb3 blb_far 0 off_qb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_bl4 bl_far 0 off_q 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_blb4 blb_far 0 off_qb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_bl5 bl_far 0 off_q 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_blb5 blb_far 0 off_qb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_bl6 bl_far 0 off_q 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_blb6 blb_far 0 off_qb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_bl7 bl_far 0 off_q 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_blb7 blb_far 0 off_qb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_bl8 bl_far 0 off_q 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_blb8 blb_far 0 off_qb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_bl9 bl_far 0 off_q 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_blb9 blb_far 0 off_qb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_bl10 bl_far 0 off_q 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_blb10 blb_far 0 off_qb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_bl11 bl_far 0 off_q 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_blb11 blb_far 0 off_qb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_bl12 bl_far 0 off_q 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_blb12 blb_far 0 off_qb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_bl13 bl_far 0 off_q 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_blb13 blb_far 0 off_qb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_bl14 bl_far 0 off_q 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Xoff_blb14 blb_far 0 off_qb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bitcell access, off
Voff_q off_q 0 0
Voff_qb off_qb 0 {vdd}

* SELECTED CELL STAND-IN, FAR END
Xcell_pass bl_far wl cq 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access as the bitcell
Xcell_passb blb_far wl cqb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access as the bitcell
Xcell_down cq cqb 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ pull-down twice the access
Xcell_downb cqb cq 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ pull-down twice the access
Xcell_up cq cqb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ pull-up weaker than the access
Xcell_upb cqb cq vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ pull-up weaker than the access

* The stand-in cell starts at 0 and the output latch at 1, so the first read must move Q.
.ic v(cq)=0 v(cqb)={vdd} v(xout.hold)={vdd} v(xout.holdb)=0

* SENSE PATH
* The mux, write driver and sense amplifier abut, so the data lines are wholly theirs.
Xmux bl_top vdd vdd vdd vdd vdd vdd vdd blb_top vdd vdd vdd vdd vdd vdd vdd sel0 sel1 dl dl1 dl2 dl3 dlb dlb1 dlb2 dlb3 vdd 0 column_mux
Xwrite d le wen dl dlb vdd 0 write_driver
Xsa dl dlb sae sao saob vdd 0 sense_amp
Xout sao saob sae q vdd 0 output_buffer
Xnext q_next q vdd 0 sg13g2_inv_1
Cq q 0 10f

* Gate-only nodes of the stacks float at the operating point at -40 C, so every node
* gets a 1 Tohm shunt to help the solver; it carries no measurable current.
.option rshunt=1e12

.control
save q sao saob sae dl dlb cq cqb clk xout.en xout.sao_n xout.saob_n
tran 5p 61n
let high = 0.9 * supply
let low = 0.1 * supply
let half = 0.5 * supply
let split = v(dl) - v(dlb)

* READ 1, FROM 35 NS
* Both SA outputs lift while the latch nodes fall together, so the split counts
* from the later of the winner at 90% and the loser back under 10%.
meas tran sae1_s when v(sae)=$&half rise=1 td=35n
meas tran win1_s when v(sao)=$&high rise=1 td=35.5n
meas tran loser1_v max v(saob) from=35.5n to=37n
let resolve1_s = win1_s - sae1_s
if loser1_v > low
  meas tran lose1_s when v(saob)=$&low fall=1 td=35.5n
  if lose1_s > win1_s
    let resolve1_s = lose1_s - sae1_s
  end
end
meas tran q1_s trig v(sae) val=$&half rise=1 td=35n targ v(q) val=$&half rise=1 td=35.5n
meas tran split1_v find split when v(sae)=$&half rise=1 td=35n

* READ 0, FROM 55 NS
meas tran sae0_s when v(sae)=$&half rise=1 td=55n
meas tran win0_s when v(saob)=$&high rise=1 td=55.5n
meas tran loser0_v max v(sao) from=55.5n to=57n
let resolve0_s = win0_s - sae0_s
if loser0_v > low
  meas tran lose0_s when v(sao)=$&low fall=1 td=55.5n
  if lose0_s > win0_s
    let resolve0_s = lose0_s - sae0_s
  end
end
meas tran q0_s trig v(sae) val=$&half rise=1 td=55n targ v(q) val=$&half fall=1 td=55.5n
meas tran split0_v find split when v(sae)=$&half rise=1 td=55n

* LOSING OUTPUT WHILE THE OUTPUT LATCH IS OPEN
* The loser gates one NMOS of the set or reset stack, so its level after the latch opens
* is what could glitch Q. The winner's inverse also gates that stack, so the lower of the two
* gates is the stack's figure.
meas tran open1_s when v(xout.en)=$&half rise=1 td=35n
meas tran close1_s when v(xout.en)=$&half fall=1 td=35.5n
meas tran loser_open1_v max v(saob) from=open1_s to=close1_s
let stack1 = (v(saob) + v(xout.sao_n) - abs(v(saob) - v(xout.sao_n))) / 2
meas tran guard_open1_v max stack1 from=open1_s to=close1_s
meas tran open0_s when v(xout.en)=$&half rise=1 td=55n
meas tran close0_s when v(xout.en)=$&half fall=1 td=55.5n
meas tran loser_open0_v max v(sao) from=open0_s to=close0_s
let stack0 = (v(sao) + v(xout.saob_n) - abs(v(sao) - v(xout.saob_n))) / 2
meas tran guard_open0_v max stack0 from=open0_s to=close0_s

* Q HOLDS THROUGH WRITES AND IDLE
meas tran first_q_v find v(q) at=9.9n
meas tran hold0_max_v max v(q) from=7n to=35.55n
meas tran hold1_min_v min v(q) from=38n to=55.55n

* WRITES, FROM CLK FALLING
meas tran write1_s trig v(clk) val=$&half fall=1 td=14n targ v(cq) val=$&half rise=1 td=15n
meas tran write0_s trig v(clk) val=$&half fall=1 td=44n targ v(cq) val=$&half fall=1 td=45n

* FIGURES
let resolve = resolve1_s * 1e12
if resolve0_s > resolve1_s
  let resolve = resolve0_s * 1e12
end
let out_delay = q1_s * 1e12
if q0_s > q1_s
  let out_delay = q0_s * 1e12
end
let hold_ok = 0
if hold0_max_v < low
  if hold1_min_v > high
    if first_q_v < low
      let hold_ok = 1
    end
  end
end
let write = write1_s * 1e9
if write0_s > write1_s
  let write = write0_s * 1e9
end
let split_mv = split1_v * 1000
if -split0_v < split1_v
  let split_mv = -split0_v * 1000
end
let loser_peak = loser1_v * 1000
if loser0_v > loser1_v
  let loser_peak = loser0_v * 1000
end
let loser_open = loser_open1_v * 1000
if loser_open0_v > loser_open1_v
  let loser_open = loser_open0_v * 1000
end
let guard_open = guard_open1_v * 1000
if guard_open0_v > guard_open1_v
  let guard_open = guard_open0_v * 1000
end
echo "loser_peak_mv = $&loser_peak"
echo "loser_stack_mv = $&guard_open"
echo "loser_open_mv = $&loser_open"
echo "sa_resolve_ps = $&resolve"
echo "out_delay_ps = $&out_delay"
echo "q_hold_ok = $&hold_ok"
echo "write_ns = $&write"
echo "split_at_sae_mv = $&split_mv"
.endc

.end
