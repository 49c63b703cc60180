* typed out by scripts/gen_stimulus.py from measure/pattern.py; do not edit
* retention sequence: 34 cycles, ends at 20340.0 ns
VCLK CLK_drive 0 PWL(
+ 0.000n {vdd} 5.000n {vdd} 5.100n 0 10.000n 0 10.100n {vdd} 15.000n {vdd}
+ 15.100n 0 20020.000n 0 20020.100n {vdd} 20025.000n {vdd} 20025.100n 0 20030.000n 0
+ 20030.100n {vdd} 20035.000n {vdd} 20035.100n 0 20040.000n 0 20040.100n {vdd} 20045.000n {vdd}
+ 20045.100n 0 20050.000n 0 20050.100n {vdd} 20055.000n {vdd} 20055.100n 0 20060.000n 0
+ 20060.100n {vdd} 20065.000n {vdd} 20065.100n 0 20070.000n 0 20070.100n {vdd} 20075.000n {vdd}
+ 20075.100n 0 20080.000n 0 20080.100n {vdd} 20085.000n {vdd} 20085.100n 0 20090.000n 0
+ 20090.100n {vdd} 20095.000n {vdd} 20095.100n 0 20100.000n 0 20100.100n {vdd} 20105.000n {vdd}
+ 20105.100n 0 20110.000n 0 20110.100n {vdd} 20115.000n {vdd} 20115.100n 0 20120.000n 0
+ 20120.100n {vdd} 20125.000n {vdd} 20125.100n 0 20130.000n 0 20130.100n {vdd} 20135.000n {vdd}
+ 20135.100n 0 20140.000n 0 20140.100n {vdd} 20145.000n {vdd} 20145.100n 0 20150.000n 0
+ 20150.100n {vdd} 20155.000n {vdd} 20155.100n 0 20160.000n 0 20160.100n {vdd} 20165.000n {vdd}
+ 20165.100n 0 20170.000n 0 20170.100n {vdd} 20175.000n {vdd} 20175.100n 0 20180.000n 0
+ 20180.100n {vdd} 20185.000n {vdd} 20185.100n 0 20190.000n 0 20190.100n {vdd} 20195.000n {vdd}
+ 20195.100n 0 20200.000n 0 20200.100n {vdd} 20205.000n {vdd} 20205.100n 0 20210.000n 0
+ 20210.100n {vdd} 20215.000n {vdd} 20215.100n 0 20220.000n 0 20220.100n {vdd} 20225.000n {vdd}
+ 20225.100n 0 20230.000n 0 20230.100n {vdd} 20235.000n {vdd} 20235.100n 0 20240.000n 0
+ 20240.100n {vdd} 20245.000n {vdd} 20245.100n 0 20250.000n 0 20250.100n {vdd} 20255.000n {vdd}
+ 20255.100n 0 20260.000n 0 20260.100n {vdd} 20265.000n {vdd} 20265.100n 0 20270.000n 0
+ 20270.100n {vdd} 20275.000n {vdd} 20275.100n 0 20280.000n 0 20280.100n {vdd} 20285.000n {vdd}
+ 20285.100n 0 20290.000n 0 20290.100n {vdd} 20295.000n {vdd} 20295.100n 0 20300.000n 0
+ 20300.100n {vdd} 20305.000n {vdd} 20305.100n 0 20310.000n 0 20310.100n {vdd} 20315.000n {vdd}
+ 20315.100n 0 20320.000n 0 20320.100n {vdd} 20325.000n {vdd} 20325.100n 0 20330.000n 0
+ 20330.100n {vdd} 20335.000n {vdd} 20335.100n 0
+ )
RCLK CLK_drive CLK 200
VCE CE_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd}
+ )
RCE CE_drive CE 200
VWE WE_drive 0 PWL(
+ 0.000n {vdd} 10.000n {vdd} 10.100n 0
+ )
RWE WE_drive WE 200
VA0 A0_drive 0 PWL(
+ 0.000n 0 20030.000n 0 20030.100n {vdd} 20040.000n {vdd} 20040.100n 0 20050.000n 0
+ 20050.100n {vdd} 20060.000n {vdd} 20060.100n 0 20070.000n 0 20070.100n {vdd} 20080.000n {vdd}
+ 20080.100n 0 20090.000n 0 20090.100n {vdd} 20100.000n {vdd} 20100.100n 0 20110.000n 0
+ 20110.100n {vdd} 20120.000n {vdd} 20120.100n 0 20130.000n 0 20130.100n {vdd} 20140.000n {vdd}
+ 20140.100n 0 20150.000n 0 20150.100n {vdd} 20160.000n {vdd} 20160.100n 0 20170.000n 0
+ 20170.100n {vdd} 20180.000n {vdd} 20180.100n 0 20190.000n 0 20190.100n {vdd} 20200.000n {vdd}
+ 20200.100n 0 20210.000n 0 20210.100n {vdd} 20220.000n {vdd} 20220.100n 0 20230.000n 0
+ 20230.100n {vdd} 20240.000n {vdd} 20240.100n 0 20250.000n 0 20250.100n {vdd} 20260.000n {vdd}
+ 20260.100n 0 20270.000n 0 20270.100n {vdd} 20280.000n {vdd} 20280.100n 0 20290.000n 0
+ 20290.100n {vdd} 20300.000n {vdd} 20300.100n 0 20310.000n 0 20310.100n {vdd} 20320.000n {vdd}
+ 20320.100n 0 20330.000n 0 20330.100n {vdd}
+ )
RA0 A0_drive A0 200
VA1 A1_drive 0 PWL(
+ 0.000n 0 20040.000n 0 20040.100n {vdd} 20060.000n {vdd} 20060.100n 0 20080.000n 0
+ 20080.100n {vdd} 20100.000n {vdd} 20100.100n 0 20120.000n 0 20120.100n {vdd} 20140.000n {vdd}
+ 20140.100n 0 20160.000n 0 20160.100n {vdd} 20180.000n {vdd} 20180.100n 0 20200.000n 0
+ 20200.100n {vdd} 20220.000n {vdd} 20220.100n 0 20240.000n 0 20240.100n {vdd} 20260.000n {vdd}
+ 20260.100n 0 20280.000n 0 20280.100n {vdd} 20300.000n {vdd} 20300.100n 0 20320.000n 0
+ 20320.100n {vdd}
+ )
RA1 A1_drive A1 200
VA2 A2_drive 0 PWL(
+ 0.000n 0 20060.000n 0 20060.100n {vdd} 20100.000n {vdd} 20100.100n 0 20140.000n 0
+ 20140.100n {vdd} 20180.000n {vdd} 20180.100n 0 20220.000n 0 20220.100n {vdd} 20260.000n {vdd}
+ 20260.100n 0 20300.000n 0 20300.100n {vdd}
+ )
RA2 A2_drive A2 200
VA3 A3_drive 0 PWL(
+ 0.000n 0 20100.000n 0 20100.100n {vdd} 20180.000n {vdd} 20180.100n 0 20260.000n 0
+ 20260.100n {vdd}
+ )
RA3 A3_drive A3 200
VA4 A4_drive 0 PWL(
+ 0.000n 0 20180.000n 0 20180.100n {vdd}
+ )
RA4 A4_drive A4 200
VD0 D0_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 20030.000n {vdd} 20030.100n 0 20050.000n 0
+ 20050.100n {vdd} 20070.000n {vdd} 20070.100n 0 20090.000n 0 20090.100n {vdd} 20110.000n {vdd}
+ 20110.100n 0 20130.000n 0 20130.100n {vdd} 20150.000n {vdd} 20150.100n 0 20170.000n 0
+ 20170.100n {vdd} 20190.000n {vdd} 20190.100n 0 20210.000n 0 20210.100n {vdd} 20230.000n {vdd}
+ 20230.100n 0 20250.000n 0 20250.100n {vdd} 20270.000n {vdd} 20270.100n 0 20290.000n 0
+ 20290.100n {vdd} 20310.000n {vdd} 20310.100n 0 20330.000n 0 20330.100n {vdd}
+ )
RD0 D0_drive D0 200
VD1 D1_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 20030.000n {vdd} 20030.100n 0 20050.000n 0
+ 20050.100n {vdd} 20070.000n {vdd} 20070.100n 0 20090.000n 0 20090.100n {vdd} 20110.000n {vdd}
+ 20110.100n 0 20130.000n 0 20130.100n {vdd} 20150.000n {vdd} 20150.100n 0 20170.000n 0
+ 20170.100n {vdd} 20190.000n {vdd} 20190.100n 0 20210.000n 0 20210.100n {vdd} 20230.000n {vdd}
+ 20230.100n 0 20250.000n 0 20250.100n {vdd} 20270.000n {vdd} 20270.100n 0 20290.000n 0
+ 20290.100n {vdd} 20310.000n {vdd} 20310.100n 0 20330.000n 0 20330.100n {vdd}
+ )
RD1 D1_drive D1 200
VD2 D2_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 20030.000n {vdd} 20030.100n 0 20050.000n 0
+ 20050.100n {vdd} 20070.000n {vdd} 20070.100n 0 20090.000n 0 20090.100n {vdd} 20110.000n {vdd}
+ 20110.100n 0 20130.000n 0 20130.100n {vdd} 20150.000n {vdd} 20150.100n 0 20170.000n 0
+ 20170.100n {vdd} 20190.000n {vdd} 20190.100n 0 20210.000n 0 20210.100n {vdd} 20230.000n {vdd}
+ 20230.100n 0 20250.000n 0 20250.100n {vdd} 20270.000n {vdd} 20270.100n 0 20290.000n 0
+ 20290.100n {vdd} 20310.000n {vdd} 20310.100n 0 20330.000n 0 20330.100n {vdd}
+ )
RD2 D2_drive D2 200
VD3 D3_drive 0 PWL(
+ 0.000n 0 10.000n 0 10.100n {vdd} 20030.000n {vdd} 20030.100n 0 20050.000n 0
+ 20050.100n {vdd} 20070.000n {vdd} 20070.100n 0 20090.000n 0 20090.100n {vdd} 20110.000n {vdd}
+ 20110.100n 0 20130.000n 0 20130.100n {vdd} 20150.000n {vdd} 20150.100n 0 20170.000n 0
+ 20170.100n {vdd} 20190.000n {vdd} 20190.100n 0 20210.000n 0 20210.100n {vdd} 20230.000n {vdd}
+ 20230.100n 0 20250.000n 0 20250.100n {vdd} 20270.000n {vdd} 20270.100n 0 20290.000n 0
+ 20290.100n {vdd} 20310.000n {vdd} 20310.100n 0 20330.000n 0 20330.100n {vdd}
+ )
RD3 D3_drive D3 200
.param stop_ns=20340.0
