sram32x4 power bench: read 1, read 0, write 1 and write 0 at 100 MHz
.include $ROOT/cells/sram32x4.sp
.include $ROOT/benches/power_stimulus.inc
.include $ROOT/benches/checkerboard_ic.inc
.param trim_code=3  $ the code the search picks at every corner: first error-free code 1 and two guard codes
.include $ROOT/benches/trim_pins.inc
.include $ROOT/benches/macro_harness.inc

.save i(VDD)
.tran 50p {stop_ns*1e-9}

* ENERGY PER CYCLE
* Each measured cycle changes the stored word or the output; only VDD is counted.
.meas tran charge_read1 integ i(VDD) from={read1_from} to={read1_to}
.meas tran charge_read0 integ i(VDD) from={read0_from} to={read0_to}
.meas tran charge_write1 integ i(VDD) from={write1_from} to={write1_to}
.meas tran charge_write0 integ i(VDD) from={write0_from} to={write0_to}
.meas tran read1_uw param='-1e6*vdd*charge_read1/10e-9'
.meas tran read0_uw param='-1e6*vdd*charge_read0/10e-9'
.meas tran write1_uw param='-1e6*vdd*charge_write1/10e-9'
.meas tran write0_uw param='-1e6*vdd*charge_write0/10e-9'
.meas tran average_uw param='(read1_uw+read0_uw+write1_uw+write0_uw)/4'

* DESELECTED
* A CE-low cycle after a CE-low cycle, with the clock running: no access and no restore.
.meas tran charge_deselected integ i(VDD) from={deselected_from} to={deselected_to}
.meas tran deselected_pj param='-1e12*vdd*charge_deselected'
.meas tran deselected_uw param='-1e6*vdd*charge_deselected/10e-9'

.end
