sram32x4 standby bench: clock stopped high, CE low, array and periphery apart
.include $ROOT/cells/sram32x4.sp
.include $ROOT/benches/standby_stimulus.inc
.include $ROOT/benches/checkerboard_ic.inc
.include $ROOT/benches/array_checkerboard_ic.inc
.param trim_code=3  $ the code the search picks at every corner: first error-free code 1 and two guard codes
.include $ROOT/benches/trim_pins.inc
.include $ROOT/benches/macro_harness.inc

* ARRAY ALONE
* A second array on its own supply, bitlines held at VDD and wordlines low as in standby,
* gives the cells' share; the periphery is the macro's current less that share.
VDDA VDDA 0 {vdd}
xarrayonly VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDDA 0 sram_array

.save i(VDD) i(VDDA)
.tran 1n 400n

* CURRENTS AFTER SETTLING
.meas tran macro_a avg i(VDD) from=300n to=400n
.meas tran array_a avg i(VDDA) from=300n to=400n
.meas tran idd_ua param='-1e6*macro_a'
.meas tran idd_array_ua param='-1e6*array_a'
.meas tran idd_periphery_ua param='-1e6*(macro_a-array_a)'

.end
