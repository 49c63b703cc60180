sram32x4 retention bench: checkerboard preset, one read, CLK parked low for 20 us, every word read
.include $ROOT/cells/sram32x4.sp
.include $ROOT/benches/retention_stimulus.inc
.include $ROOT/benches/checkerboard_ic.inc
.param trim_code=3  $ the code the search picks at every corner: first error-free code 1 and two guard codes
.include $ROOT/benches/trim_pins.inc
.include $ROOT/benches/macro_harness.inc

* The ff run stalled at 2.6 ns with timestep too small on the clock input. A 1 Tohm shunt
* on every node lets the solver through; this bench measures no supply current.
.option rshunt=1e12

* With all nine leaves extracted, the ff run stopped with timestep too small on the first read
* after the park, at a time that moved with the stop time but not with the largest step; the
* relative tolerance is tightened from 1e-3 to 5e-4, which ran through at ff and fs.
.option reltol=5e-4

.save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(xmem.SAE) v(xmem.DL0) v(xmem.DL1) v(xmem.DL2) v(xmem.DL3) v(xmem.DLB0) v(xmem.DLB1) v(xmem.DLB2) v(xmem.DLB3) v(xmem.WL0) v(xmem.WL1) v(xmem.WL2) v(xmem.WL3) v(xmem.WL4) v(xmem.WL5) v(xmem.WL6) v(xmem.WL7) v(xmem.WL8) v(xmem.WL9) v(xmem.WL10) v(xmem.WL11) v(xmem.WL12) v(xmem.WL13) v(xmem.WL14) v(xmem.WL15)
* The largest internal step of 5 ns lets the 20 us park go in long steps; the reads are still
* held to the clock's breakpoints and the truncation error.
.tran 50p {stop_ns*1e-9} 0 5n

.control
set filetype=binary
run
rusage all
write retention.raw v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(xmem.SAE) v(xmem.DL0) v(xmem.DL1) v(xmem.DL2) v(xmem.DL3) v(xmem.DLB0) v(xmem.DLB1) v(xmem.DLB2) v(xmem.DLB3) v(xmem.WL0) v(xmem.WL1) v(xmem.WL2) v(xmem.WL3) v(xmem.WL4) v(xmem.WL5) v(xmem.WL6) v(xmem.WL7) v(xmem.WL8) v(xmem.WL9) v(xmem.WL10) v(xmem.WL11) v(xmem.WL12) v(xmem.WL13) v(xmem.WL14) v(xmem.WL15)
.endc
.end
