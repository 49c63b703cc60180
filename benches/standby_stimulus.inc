* typed out by scripts/gen_stimulus.py from measure/pattern.py; do not edit
* standby levels
VCLK CLK_drive 0 {vdd}
RCLK CLK_drive CLK 200
VCE CE_drive 0 0
RCE CE_drive CE 200
VWE WE_drive 0 0
RWE WE_drive WE 200
VA0 A0_drive 0 0
RA0 A0_drive A0 200
VA1 A1_drive 0 0
RA1 A1_drive A1 200
VA2 A2_drive 0 0
RA2 A2_drive A2 200
VA3 A3_drive 0 0
RA3 A3_drive A3 200
VA4 A4_drive 0 0
RA4 A4_drive A4 200
VD0 D0_drive 0 0
RD0 D0_drive D0 200
VD1 D1_drive 0 0
RD1 D1_drive D1 200
VD2 D2_drive 0 0
RD2 D2_drive D2 200
VD3 D3_drive 0 0
RD3 D3_drive D3 200
