sram32x4 macro bench: checkerboard, inverse and hold cases at 100 MHz
.include $ROOT/cells/sram32x4.sp
.include $ROOT/benches/macro_stimulus.inc
* The trim code comes from the search on the model, which the macro command sets as trim_code.
.include $ROOT/benches/trim_pins.inc
.include $ROOT/benches/macro_harness.inc

* The ff run stalled at 2.6 ns with timestep too small on the clock input. A 1 Tohm shunt
* on every node lets the solver through; this bench measures no supply current.
.option rshunt=1e12


.save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(xmem.SAE) v(xmem.DL0) v(xmem.DL1) v(xmem.DL2) v(xmem.DL3) v(xmem.DLB0) v(xmem.DLB1) v(xmem.DLB2) v(xmem.DLB3) v(xmem.WL0) v(xmem.WL1) v(xmem.WL2) v(xmem.WL3) v(xmem.WL4) v(xmem.WL5) v(xmem.WL6) v(xmem.WL7) v(xmem.WL8) v(xmem.WL9) v(xmem.WL10) v(xmem.WL11) v(xmem.WL12) v(xmem.WL13) v(xmem.WL14) v(xmem.WL15) v(xmem.EVAL) v(xmem.SAO0) v(xmem.SAO1) v(xmem.SAO2) v(xmem.SAO3) v(xmem.SAOB0) v(xmem.SAOB1) v(xmem.SAOB2) v(xmem.SAOB3)
* The largest internal step is 0.2 ns, so the quiet half of each cycle is not walked in
* 50 ps steps; 0.5 ns stopped the deck at ss, -40 C on a read's SAE edge once all nine leaves
* were extracted. The run starts from zero (uic) because the operating point found by gmin
* stepping at the cold corners stopped the transient within the first clock cycle. The first
* cycle is idle and every word is written before it is read.
.tran 50p {stop_ns*1e-9} 0 0.2n uic

.control
set filetype=binary
run
rusage all
write macro.raw v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(xmem.SAE) v(xmem.DL0) v(xmem.DL1) v(xmem.DL2) v(xmem.DL3) v(xmem.DLB0) v(xmem.DLB1) v(xmem.DLB2) v(xmem.DLB3) v(xmem.WL0) v(xmem.WL1) v(xmem.WL2) v(xmem.WL3) v(xmem.WL4) v(xmem.WL5) v(xmem.WL6) v(xmem.WL7) v(xmem.WL8) v(xmem.WL9) v(xmem.WL10) v(xmem.WL11) v(xmem.WL12) v(xmem.WL13) v(xmem.WL14) v(xmem.WL15) v(xmem.EVAL) v(xmem.SAO0) v(xmem.SAO1) v(xmem.SAO2) v(xmem.SAO3) v(xmem.SAOB0) v(xmem.SAOB1) v(xmem.SAOB2) v(xmem.SAOB3)
.endc
.end
