* typed out by scripts/gen_stimulus.py from measure/pattern.py; do not edit
* trim_read sequence: 21 cycles, ends at 210.0 ns
VCLK CLK_drive 0 PWL(
+ 0.000n {vdd} 5.000n {vdd} 5.100n 0 10.000n 0 10.100n {vdd} 15.000n {vdd}
+ 15.100n 0 20.000n 0 20.100n {vdd} 25.000n {vdd} 25.100n 0 30.000n 0
+ 30.100n {vdd} 35.000n {vdd} 35.100n 0 40.000n 0 40.100n {vdd} 45.000n {vdd}
+ 45.100n 0 50.000n 0 50.100n {vdd} 55.000n {vdd} 55.100n 0 60.000n 0
+ 60.100n {vdd} 65.000n {vdd} 65.100n 0 70.000n 0 70.100n {vdd} 75.000n {vdd}
+ 75.100n 0 80.000n 0 80.100n {vdd} 85.000n {vdd} 85.100n 0 90.000n 0
+ 90.100n {vdd} 95.000n {vdd} 95.100n 0 100.000n 0 100.100n {vdd} 105.000n {vdd}
+ 105.100n 0 110.000n 0 110.100n {vdd} 115.000n {vdd} 115.100n 0 120.000n 0
+ 120.100n {vdd} 125.000n {vdd} 125.100n 0 130.000n 0 130.100n {vdd} 135.000n {vdd}
+ 135.100n 0 140.000n 0 140.100n {vdd} 145.000n {vdd} 145.100n 0 150.000n 0
+ 150.100n {vdd} 155.000n {vdd} 155.100n 0 160.000n 0 160.100n {vdd} 165.000n {vdd}
+ 165.100n 0 170.000n 0 170.100n {vdd} 175.000n {vdd} 175.100n 0 180.000n 0
+ 180.100n {vdd} 185.000n {vdd} 185.100n 0 190.000n 0 190.100n {vdd} 195.000n {vdd}
+ 195.100n 0 200.000n 0 200.100n {vdd} 205.000n {vdd} 205.100n 0
+ )
RCLK CLK_drive CLK 200
VCE CE_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 190.000n {vdd} 190.100n 0
+ )
RCE CE_drive CE 200
VWE WE_drive 0 PWL(
+ 0.000n {vdd} 30.000n {vdd} 30.100n 0 190.000n 0 190.100n {vdd}
+ )
RWE WE_drive WE 200
VA0 A0_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 20.000n {vdd} 20.100n 0 30.000n 0
+ 30.100n {vdd} 40.000n {vdd} 40.100n 0 50.000n 0 50.100n {vdd} 60.000n {vdd}
+ 60.100n 0 70.000n 0 70.100n {vdd} 80.000n {vdd} 80.100n 0 90.000n 0
+ 90.100n {vdd} 100.000n {vdd} 100.100n 0 110.000n 0 110.100n {vdd} 120.000n {vdd}
+ 120.100n 0 130.000n 0 130.100n {vdd} 140.000n {vdd} 140.100n 0 150.000n 0
+ 150.100n {vdd} 160.000n {vdd} 160.100n 0 170.000n 0 170.100n {vdd} 180.000n {vdd}
+ 180.100n 0
+ )
RA0 A0_drive A0 200
VA1 A1_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 190.000n {vdd} 190.100n 0
+ )
RA1 A1_drive A1 200
VA2 A2_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 190.000n {vdd} 190.100n 0
+ )
RA2 A2_drive A2 200
VA3 A3_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 190.000n {vdd} 190.100n 0
+ )
RA3 A3_drive A3 200
VA4 A4_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 190.000n {vdd} 190.100n 0
+ )
RA4 A4_drive A4 200
VD0 D0_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 20.000n {vdd} 20.100n 0 40.000n 0
+ 40.100n {vdd} 50.000n {vdd} 50.100n 0 60.000n 0 60.100n {vdd} 70.000n {vdd}
+ 70.100n 0 80.000n 0 80.100n {vdd} 90.000n {vdd} 90.100n 0 100.000n 0
+ 100.100n {vdd} 110.000n {vdd} 110.100n 0 120.000n 0 120.100n {vdd} 130.000n {vdd}
+ 130.100n 0 140.000n 0 140.100n {vdd} 150.000n {vdd} 150.100n 0 160.000n 0
+ 160.100n {vdd} 170.000n {vdd} 170.100n 0 180.000n 0 180.100n {vdd} 190.000n {vdd}
+ 190.100n 0
+ )
RD0 D0_drive D0 200
VD1 D1_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 20.000n {vdd} 20.100n 0 40.000n 0
+ 40.100n {vdd} 50.000n {vdd} 50.100n 0 60.000n 0 60.100n {vdd} 70.000n {vdd}
+ 70.100n 0 80.000n 0 80.100n {vdd} 90.000n {vdd} 90.100n 0 100.000n 0
+ 100.100n {vdd} 110.000n {vdd} 110.100n 0 120.000n 0 120.100n {vdd} 130.000n {vdd}
+ 130.100n 0 140.000n 0 140.100n {vdd} 150.000n {vdd} 150.100n 0 160.000n 0
+ 160.100n {vdd} 170.000n {vdd} 170.100n 0 180.000n 0 180.100n {vdd} 190.000n {vdd}
+ 190.100n 0
+ )
RD1 D1_drive D1 200
VD2 D2_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 20.000n {vdd} 20.100n 0 40.000n 0
+ 40.100n {vdd} 50.000n {vdd} 50.100n 0 60.000n 0 60.100n {vdd} 70.000n {vdd}
+ 70.100n 0 80.000n 0 80.100n {vdd} 90.000n {vdd} 90.100n 0 100.000n 0
+ 100.100n {vdd} 110.000n {vdd} 110.100n 0 120.000n 0 120.100n {vdd} 130.000n {vdd}
+ 130.100n 0 140.000n 0 140.100n {vdd} 150.000n {vdd} 150.100n 0 160.000n 0
+ 160.100n {vdd} 170.000n {vdd} 170.100n 0 180.000n 0 180.100n {vdd} 190.000n {vdd}
+ 190.100n 0
+ )
RD2 D2_drive D2 200
VD3 D3_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 20.000n {vdd} 20.100n 0 40.000n 0
+ 40.100n {vdd} 50.000n {vdd} 50.100n 0 60.000n 0 60.100n {vdd} 70.000n {vdd}
+ 70.100n 0 80.000n 0 80.100n {vdd} 90.000n {vdd} 90.100n 0 100.000n 0
+ 100.100n {vdd} 110.000n {vdd} 110.100n 0 120.000n 0 120.100n {vdd} 130.000n {vdd}
+ 130.100n 0 140.000n 0 140.100n {vdd} 150.000n {vdd} 150.100n 0 160.000n 0
+ 160.100n {vdd} 170.000n {vdd} 170.100n 0 180.000n 0 180.100n {vdd} 190.000n {vdd}
+ 190.100n 0
+ )
RD3 D3_drive D3 200
.param stop_ns=210.0
VTRIM0 TRIM0_drive 0 PWL(
+ 0.000n 0 51.000n 0 51.100n {vdd} 71.000n {vdd} 71.100n 0 91.000n 0
+ 91.100n {vdd} 111.000n {vdd} 111.100n 0 131.000n 0 131.100n {vdd} 151.000n {vdd}
+ 151.100n 0 171.000n 0 171.100n {vdd} 191.000n {vdd} 191.100n 0
+ )
RTRIM0 TRIM0_drive TRIM0 200
VTRIM1 TRIM1_drive 0 PWL(
+ 0.000n 0 71.000n 0 71.100n {vdd} 111.000n {vdd} 111.100n 0 151.000n 0
+ 151.100n {vdd} 191.000n {vdd} 191.100n 0
+ )
RTRIM1 TRIM1_drive TRIM1 200
VTRIM2 TRIM2_drive 0 PWL(
+ 0.000n 0 111.000n 0 111.100n {vdd} 191.000n {vdd} 191.100n 0
+ )
RTRIM2 TRIM2_drive TRIM2 200
