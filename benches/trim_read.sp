sram32x4 trim_read bench: the far word and its pair neighbour, holding inverse data, read at every trim code
.include $ROOT/cells/sram32x4.sp
.include $ROOT/benches/trim_read_stimulus.inc
.include $ROOT/benches/checkerboard_ic.inc
.include $ROOT/benches/macro_harness.inc

* Same node shunt as the macro bench, for the same stall at ff.
.option rshunt=1e12

.save i(VDD) v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(xmem.SAE) v(xmem.START) v(xmem.WL15) v(xmem.DL0) v(xmem.DL1) v(xmem.DL2) v(xmem.DL3) v(xmem.DLB0) v(xmem.DLB1) v(xmem.DLB2) v(xmem.DLB3)
* At ss the operating point of this deck took over 20 CPU-minutes of gmin stepping, so the run
* starts from the preset instead. The first idle cycle settles every node before the write.
.tran 50p {stop_ns*1e-9} uic

.control
set filetype=binary
run
rusage all
write trim_read.raw i(VDD) v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(xmem.SAE) v(xmem.START) v(xmem.WL15) v(xmem.DL0) v(xmem.DL1) v(xmem.DL2) v(xmem.DL3) v(xmem.DLB0) v(xmem.DLB1) v(xmem.DLB2) v(xmem.DLB3)
.endc
.end
