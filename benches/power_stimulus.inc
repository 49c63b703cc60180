* typed out by scripts/gen_stimulus.py from measure/pattern.py; do not edit
* power sequence: 8 cycles, ends at 80.0 ns
VCLK CLK_drive 0 PWL(
+ 0.000n {vdd} 5.000n {vdd} 5.100n 0 10.000n 0 10.100n {vdd} 15.000n {vdd}
+ 15.100n 0 20.000n 0 20.100n {vdd} 25.000n {vdd} 25.100n 0 30.000n 0
+ 30.100n {vdd} 35.000n {vdd} 35.100n 0 40.000n 0 40.100n {vdd} 45.000n {vdd}
+ 45.100n 0 50.000n 0 50.100n {vdd} 55.000n {vdd} 55.100n 0 60.000n 0
+ 60.100n {vdd} 65.000n {vdd} 65.100n 0 70.000n 0 70.100n {vdd} 75.000n {vdd}
+ 75.100n 0
+ )
RCLK CLK_drive CLK 200
VCE CE_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 60.000n {vdd} 60.100n 0
+ )
RCE CE_drive CE 200
VWE WE_drive 0 PWL(
+ 0.000n {vdd} 10.000n {vdd} 10.100n 0 40.000n 0 40.100n {vdd}
+ )
RWE WE_drive WE 200
VA0 A0_drive 0 PWL(
+ 0.000n 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0
+ 40.100n {vdd} 50.000n {vdd} 50.100n 0
+ )
RA0 A0_drive A0 200
VA1 A1_drive 0 PWL(
+ 0.000n 0 40.000n 0 40.100n {vdd} 60.000n {vdd} 60.100n 0
+ )
RA1 A1_drive A1 200
VA2 A2_drive 0 PWL(
+ 0.000n 0
+ )
RA2 A2_drive A2 200
VA3 A3_drive 0 PWL(
+ 0.000n 0
+ )
RA3 A3_drive A3 200
VA4 A4_drive 0 PWL(
+ 0.000n 0
+ )
RA4 A4_drive A4 200
VD0 D0_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 20.000n {vdd} 20.100n 0 30.000n 0
+ 30.100n {vdd} 50.000n {vdd} 50.100n 0
+ )
RD0 D0_drive D0 200
VD1 D1_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 20.000n {vdd} 20.100n 0 30.000n 0
+ 30.100n {vdd} 50.000n {vdd} 50.100n 0
+ )
RD1 D1_drive D1 200
VD2 D2_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 20.000n {vdd} 20.100n 0 30.000n 0
+ 30.100n {vdd} 50.000n {vdd} 50.100n 0
+ )
RD2 D2_drive D2 200
VD3 D3_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 20.000n {vdd} 20.100n 0 30.000n 0
+ 30.100n {vdd} 50.000n {vdd} 50.100n 0
+ )
RD3 D3_drive D3 200
.param stop_ns=80.0
.param read1_from=20.0n read1_to=30.0n
.param read0_from=30.0n read0_to=40.0n
.param write1_from=40.0n write1_to=50.0n
.param write0_from=50.0n write0_to=60.0n
.param deselected_from=70.0n deselected_to=80.0n
