* SUPPLY AND MACRO
VDD VDD 0 {vdd}
xmem CLK CE WE A4 A3 A2 A1 A0 D3 D2 D1 D0 TRIM2 TRIM1 TRIM0 Q3 Q2 Q1 Q0 VDD 0 sram32x4

* Q LOADS
* Each output drives a kit inverter at the end of 10 fF of wire. The inverters have a supply of
* their own, so the power and standby benches count only the macro's current in VDD.
VDDQ VDDQ 0 {vdd}
xload0 QL0 Q0 VDDQ 0 sg13g2_inv_1
xload1 QL1 Q1 VDDQ 0 sg13g2_inv_1
xload2 QL2 Q2 VDDQ 0 sg13g2_inv_1
xload3 QL3 Q3 VDDQ 0 sg13g2_inv_1
CWQ0 Q0 0 10f
CWQ1 Q1 0 10f
CWQ2 Q2 0 10f
CWQ3 Q3 0 10f

* OUTPUT LATCH START STATE
* The operating point leaves the output latches balanced at mid-rail, which draws crowbar current
* until the first read; they start at Q = 0 instead.
.ic v(xmem.xout0.hold)=0 v(xmem.xout0.holdb)={vdd} v(xmem.xout1.hold)=0 v(xmem.xout1.holdb)={vdd}
.ic v(xmem.xout2.hold)=0 v(xmem.xout2.holdb)={vdd} v(xmem.xout3.hold)=0 v(xmem.xout3.holdb)={vdd}
