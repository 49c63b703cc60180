* typed out by scripts/gen_array.py
.subckt sram_array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* CELLS
xcell_r0_c0 bl0_r0 blb0_r0 wl0_c0 VDD VSS bitcell
xcell_r0_c1 bl1_r0 blb1_r0 wl0_c1 VDD VSS bitcell
xcell_r0_c2 bl2_r0 blb2_r0 wl0_c2 VDD VSS bitcell
xcell_r0_c3 bl3_r0 blb3_r0 wl0_c3 VDD VSS bitcell
xcell_r0_c4 bl4_r0 blb4_r0 wl0_c4 VDD VSS bitcell
xcell_r0_c5 bl5_r0 blb5_r0 wl0_c5 VDD VSS bitcell
xcell_r0_c6 bl6_r0 blb6_r0 wl0_c6 VDD VSS bitcell
xcell_r0_c7 bl7_r0 blb7_r0 wl0_c7 VDD VSS bitcell
xcell_r1_c0 bl0_r1 blb0_r1 wl1_c0 VDD VSS bitcell
xcell_r1_c1 bl1_r1 blb1_r1 wl1_c1 VDD VSS bitcell
xcell_r1_c2 bl2_r1 blb2_r1 wl1_c2 VDD VSS bitcell
xcell_r1_c3 bl3_r1 blb3_r1 wl1_c3 VDD VSS bitcell
xcell_r1_c4 bl4_r1 blb4_r1 wl1_c4 VDD VSS bitcell
xcell_r1_c5 bl5_r1 blb5_r1 wl1_c5 VDD VSS bitcell
xcell_r1_c6 bl6_r1 blb6_r1 wl1_c6 VDD VSS bitcell
xcell_r1_c7 bl7_r1 blb7_r1 wl1_c7 VDD VSS bitcell
xcell_r2_c0 bl0_r2 blb0_r2 wl2_c0 VDD VSS bitcell
xcell_r2_c1 bl1_r2 blb1_r2 wl2_c1 VDD VSS bitcell
xcell_r2_c2 bl2_r2 blb2_r2 wl2_c2 VDD VSS bitcell
xcell_r2_c3 bl3_r2 blb3_r2 wl2_c3 VDD VSS bitcell
xcell_r2_c4 bl4_r2 blb4_r2 wl2_c4 VDD VSS bitcell
xcell_r2_c5 bl5_r2 blb5_r2 wl2_c5 VDD VSS bitcell
xcell_r2_c6 bl6_r2 blb6_r2 wl2_c6 VDD VSS bitcell
xcell_r2_c7 bl7_r2 blb7_r2 wl2_c7 VDD VSS bitcell
xcell_r3_c0 bl0_r3 blb0_r3 wl3_c0 VDD VSS bitcell
xcell_r3_c1 bl1_r3 blb1_r3 wl3_c1 VDD VSS bitcell
xcell_r3_c2 bl2_r3 blb2_r3 wl3_c2 VDD VSS bitcell
xcell_r3_c3 bl3_r3 blb3_r3 wl3_c3 VDD VSS bitcell
xcell_r3_c4 bl4_r3 blb4_r3 wl3_c4 VDD VSS bitcell
xcell_r3_c5 bl5_r3 blb5_r3 wl3_c5 VDD VSS bitcell
xcell_r3_c6 bl6_r3 blb6_r3 wl3_c6 VDD VSS bitcell
xcell_r3_c7 bl7_r3 blb7_r3 wl3_c7 VDD VSS bitcell
xcell_r4_c0 bl0_r4 blb0_r4 wl4_c0 VDD VSS bitcell
xcell_r4_c1 bl1_r4 blb1_r4 wl4_c1 VDD VSS bitcell
xcell_r4_c2 bl2_r4 blb2_r4 wl4_c2 VDD VSS bitcell
xcell_r4_c3 bl3_r4 blb3_r4 wl4_c3 VDD VSS bitcell
xcell_r4_c4 bl4_r4 blb4_r4 wl4_c4 VDD VSS bitcell
xcell_r4_c5 bl5_r4 blb5_r4 wl4_c5 VDD VSS bitcell
xcell_r4_c6 bl6_r4 blb6_r4 wl4_c6 VDD VSS bitcell
xcell_r4_c7 bl7_r4 blb7_r4 wl4_c7 VDD VSS bitcell
xcell_r5_c0 bl0_r5 blb0_r5 wl5_c0 VDD VSS bitcell
xcell_r5_c1 bl1_r5 blb1_r5 wl5_c1 VDD VSS bitcell
xcell_r5_c2 bl2_r5 blb2_r5 wl5_c2 VDD VSS bitcell
xcell_r5_c3 bl3_r5 blb3_r5 wl5_c3 VDD VSS bitcell
xcell_r5_c4 bl4_r5 blb4_r5 wl5_c4 VDD VSS bitcell
xcell_r5_c5 bl5_r5 blb5_r5 wl5_c5 VDD VSS bitcell
xcell_r5_c6 bl6_r5 blb6_r5 wl5_c6 VDD VSS bitcell
xcell_r5_c7 bl7_r5 blb7_r5 wl5_c7 VDD VSS bitcell
xcell_r6_c0 bl0_r6 blb0_r6 wl6_c0 VDD VSS bitcell
xcell_r6_c1 bl1_r6 blb1_r6 wl6_c1 VDD VSS bitcell
xcell_r6_c2 bl2_r6 blb2_r6 wl6_c2 VDD VSS bitcell
xcell_r6_c3 bl3_r6 blb3_r6 wl6_c3 VDD VSS bitcell
xcell_r6_c4 bl4_r6 blb4_r6 wl6_c4 VDD VSS bitcell
xcell_r6_c5 bl5_r6 blb5_r6 wl6_c5 VDD VSS bitcell
xcell_r6_c6 bl6_r6 blb6_r6 wl6_c6 VDD VSS bitcell
xcell_r6_c7 bl7_r6 blb7_r6 wl6_c7 VDD VSS bitcell
xcell_r7_c0 bl0_r7 blb0_r7 wl7_c0 VDD VSS bitcell
xcell_r7_c1 bl1_r7 blb1_r7 wl7_c1 VDD VSS bitcell
xcell_r7_c2 bl2_r7 blb2_r7 wl7_c2 VDD VSS bitcell
xcell_r7_c3 bl3_r7 blb3_r7 wl7_c3 VDD VSS bitcell
xcell_r7_c4 bl4_r7 blb4_r7 wl7_c4 VDD VSS bitcell
xcell_r7_c5 bl5_r7 blb5_r7 wl7_c5 VDD VSS bitcell
xcell_r7_c6 bl6_r7 blb6_r7 wl7_c6 VDD VSS bitcell
xcell_r7_c7 bl7_r7 blb7_r7 wl7_c7 VDD VSS bitcell
xcell_r8_c0 bl0_r8 blb0_r8 wl8_c0 VDD VSS bitcell
xcell_r8_c1 bl1_r8 blb1_r8 wl8_c1 VDD VSS bitcell
xcell_r8_c2 bl2_r8 blb2_r8 wl8_c2 VDD VSS bitcell
xcell_r8_c3 bl3_r8 blb3_r8 wl8_c3 VDD VSS bitcell
xcell_r8_c4 bl4_r8 blb4_r8 wl8_c4 VDD VSS bitcell
xcell_r8_c5 bl5_r8 blb5_r8 wl8_c5 VDD VSS bitcell
xcell_r8_c6 bl6_r8 blb6_r8 wl8_c6 VDD VSS bitcell
xcell_r8_c7 bl7_r8 blb7_r8 wl8_c7 VDD VSS bitcell
xcell_r9_c0 bl0_r9 blb0_r9 wl9_c0 VDD VSS bitcell
xcell_r9_c1 bl1_r9 blb1_r9 wl9_c1 VDD VSS bitcell
xcell_r9_c2 bl2_r9 blb2_r9 wl9_c2 VDD VSS bitcell
xcell_r9_c3 bl3_r9 blb3_r9 wl9_c3 VDD VSS bitcell
xcell_r9_c4 bl4_r9 blb4_r9 wl9_c4 VDD VSS bitcell
xcell_r9_c5 bl5_r9 blb5_r9 wl9_c5 VDD VSS bitcell
xcell_r9_c6 bl6_r9 blb6_r9 wl9_c6 VDD VSS bitcell
xcell_r9_c7 bl7_r9 blb7_r9 wl9_c7 VDD VSS bitcell
xcell_r10_c0 bl0_r10 blb0_r10 wl10_c0 VDD VSS bitcell
xcell_r10_c1 bl1_r10 blb1_r10 wl10_c1 VDD VSS bitcell
xcell_r10_c2 bl2_r10 blb2_r10 wl10_c2 VDD VSS bitcell
xcell_r10_c3 bl3_r10 blb3_r10 wl10_c3 VDD VSS bitcell
xcell_r10_c4 bl4_r10 blb4_r10 wl10_c4 VDD VSS bitcell
xcell_r10_c5 bl5_r10 blb5_r10 wl10_c5 VDD VSS bitcell
xcell_r10_c6 bl6_r10 blb6_r10 wl10_c6 VDD VSS bitcell
xcell_r10_c7 bl7_r10 blb7_r10 wl10_c7 VDD VSS bitcell
xcell_r11_c0 bl0_r11 blb0_r11 wl11_c0 VDD VSS bitcell
xcell_r11_c1 bl1_r11 blb1_r11 wl11_c1 VDD VSS bitcell
xcell_r11_c2 bl2_r11 blb2_r11 wl11_c2 VDD VSS bitcell
xcell_r11_c3 bl3_r11 blb3_r11 wl11_c3 VDD VSS bitcell
xcell_r11_c4 bl4_r11 blb4_r11 wl11_c4 VDD VSS bitcell
xcell_r11_c5 bl5_r11 blb5_r11 wl11_c5 VDD VSS bitcell
xcell_r11_c6 bl6_r11 blb6_r11 wl11_c6 VDD VSS bitcell
xcell_r11_c7 bl7_r11 blb7_r11 wl11_c7 VDD VSS bitcell
xcell_r12_c0 bl0_r12 blb0_r12 wl12_c0 VDD VSS bitcell
xcell_r12_c1 bl1_r12 blb1_r12 wl12_c1 VDD VSS bitcell
xcell_r12_c2 bl2_r12 blb2_r12 wl12_c2 VDD VSS bitcell
xcell_r12_c3 bl3_r12 blb3_r12 wl12_c3 VDD VSS bitcell
xcell_r12_c4 bl4_r12 blb4_r12 wl12_c4 VDD VSS bitcell
xcell_r12_c5 bl5_r12 blb5_r12 wl12_c5 VDD VSS bitcell
xcell_r12_c6 bl6_r12 blb6_r12 wl12_c6 VDD VSS bitcell
xcell_r12_c7 bl7_r12 blb7_r12 wl12_c7 VDD VSS bitcell
xcell_r13_c0 bl0_r13 blb0_r13 wl13_c0 VDD VSS bitcell
xcell_r13_c1 bl1_r13 blb1_r13 wl13_c1 VDD VSS bitcell
xcell_r13_c2 bl2_r13 blb2_r13 wl13_c2 VDD VSS bitcell
xcell_r13_c3 bl3_r13 blb3_r13 wl13_c3 VDD VSS bitcell
xcell_r13_c4 bl4_r13 blb4_r13 wl13_c4 VDD VSS bitcell
xcell_r13_c5 bl5_r13 blb5_r13 wl13_c5 VDD VSS bitcell
xcell_r13_c6 bl6_r13 blb6_r13 wl13_c6 VDD VSS bitcell
xcell_r13_c7 bl7_r13 blb7_r13 wl13_c7 VDD VSS bitcell
xcell_r14_c0 bl0_r14 blb0_r14 wl14_c0 VDD VSS bitcell
xcell_r14_c1 bl1_r14 blb1_r14 wl14_c1 VDD VSS bitcell
xcell_r14_c2 bl2_r14 blb2_r14 wl14_c2 VDD VSS bitcell
xcell_r14_c3 bl3_r14 blb3_r14 wl14_c3 VDD VSS bitcell
xcell_r14_c4 bl4_r14 blb4_r14 wl14_c4 VDD VSS bitcell
xcell_r14_c5 bl5_r14 blb5_r14 wl14_c5 VDD VSS bitcell
xcell_r14_c6 bl6_r14 blb6_r14 wl14_c6 VDD VSS bitcell
xcell_r14_c7 bl7_r14 blb7_r14 wl14_c7 VDD VSS bitcell
xcell_r15_c0 bl0_r15 blb0_r15 wl15_c0 VDD VSS bitcell
xcell_r15_c1 bl1_r15 blb1_r15 wl15_c1 VDD VSS bitcell
xcell_r15_c2 bl2_r15 blb2_r15 wl15_c2 VDD VSS bitcell
xcell_r15_c3 bl3_r15 blb3_r15 wl15_c3 VDD VSS bitcell
xcell_r15_c4 bl4_r15 blb4_r15 wl15_c4 VDD VSS bitcell
xcell_r15_c5 bl5_r15 blb5_r15 wl15_c5 VDD VSS bitcell
xcell_r15_c6 bl6_r15 blb6_r15 wl15_c6 VDD VSS bitcell
xcell_r15_c7 bl7_r15 blb7_r15 wl15_c7 VDD VSS bitcell

* BITLINES, 7.606 ohm and 0.5074 fF a cell
Rbl0_r0 BL0 bl0_r0 7.606
Cbl0_r0 bl0_r0 VSS 0.5074f
Rbl0_r1 bl0_r0 bl0_r1 7.606
Cbl0_r1 bl0_r1 VSS 0.5074f
Rbl0_r2 bl0_r1 bl0_r2 7.606
Cbl0_r2 bl0_r2 VSS 0.5074f
Rbl0_r3 bl0_r2 bl0_r3 7.606
Cbl0_r3 bl0_r3 VSS 0.5074f
Rbl0_r4 bl0_r3 bl0_r4 7.606
Cbl0_r4 bl0_r4 VSS 0.5074f
Rbl0_r5 bl0_r4 bl0_r5 7.606
Cbl0_r5 bl0_r5 VSS 0.5074f
Rbl0_r6 bl0_r5 bl0_r6 7.606
Cbl0_r6 bl0_r6 VSS 0.5074f
Rbl0_r7 bl0_r6 bl0_r7 7.606
Cbl0_r7 bl0_r7 VSS 0.5074f
Rbl0_r8 bl0_r7 bl0_r8 7.606
Cbl0_r8 bl0_r8 VSS 0.5074f
Rbl0_r9 bl0_r8 bl0_r9 7.606
Cbl0_r9 bl0_r9 VSS 0.5074f
Rbl0_r10 bl0_r9 bl0_r10 7.606
Cbl0_r10 bl0_r10 VSS 0.5074f
Rbl0_r11 bl0_r10 bl0_r11 7.606
Cbl0_r11 bl0_r11 VSS 0.5074f
Rbl0_r12 bl0_r11 bl0_r12 7.606
Cbl0_r12 bl0_r12 VSS 0.5074f
Rbl0_r13 bl0_r12 bl0_r13 7.606
Cbl0_r13 bl0_r13 VSS 0.5074f
Rbl0_r14 bl0_r13 bl0_r14 7.606
Cbl0_r14 bl0_r14 VSS 0.5074f
Rbl0_r15 bl0_r14 bl0_r15 7.606
Cbl0_r15 bl0_r15 VSS 0.5074f
Rblb0_r0 BLB0 blb0_r0 7.606
Cblb0_r0 blb0_r0 VSS 0.5074f
Rblb0_r1 blb0_r0 blb0_r1 7.606
Cblb0_r1 blb0_r1 VSS 0.5074f
Rblb0_r2 blb0_r1 blb0_r2 7.606
Cblb0_r2 blb0_r2 VSS 0.5074f
Rblb0_r3 blb0_r2 blb0_r3 7.606
Cblb0_r3 blb0_r3 VSS 0.5074f
Rblb0_r4 blb0_r3 blb0_r4 7.606
Cblb0_r4 blb0_r4 VSS 0.5074f
Rblb0_r5 blb0_r4 blb0_r5 7.606
Cblb0_r5 blb0_r5 VSS 0.5074f
Rblb0_r6 blb0_r5 blb0_r6 7.606
Cblb0_r6 blb0_r6 VSS 0.5074f
Rblb0_r7 blb0_r6 blb0_r7 7.606
Cblb0_r7 blb0_r7 VSS 0.5074f
Rblb0_r8 blb0_r7 blb0_r8 7.606
Cblb0_r8 blb0_r8 VSS 0.5074f
Rblb0_r9 blb0_r8 blb0_r9 7.606
Cblb0_r9 blb0_r9 VSS 0.5074f
Rblb0_r10 blb0_r9 blb0_r10 7.606
Cblb0_r10 blb0_r10 VSS 0.5074f
Rblb0_r11 blb0_r10 blb0_r11 7.606
Cblb0_r11 blb0_r11 VSS 0.5074f
Rblb0_r12 blb0_r11 blb0_r12 7.606
Cblb0_r12 blb0_r12 VSS 0.5074f
Rblb0_r13 blb0_r12 blb0_r13 7.606
Cblb0_r13 blb0_r13 VSS 0.5074f
Rblb0_r14 blb0_r13 blb0_r14 7.606
Cblb0_r14 blb0_r14 VSS 0.5074f
Rblb0_r15 blb0_r14 blb0_r15 7.606
Cblb0_r15 blb0_r15 VSS 0.5074f
Rbl1_r0 BL1 bl1_r0 7.606
Cbl1_r0 bl1_r0 VSS 0.5074f
Rbl1_r1 bl1_r0 bl1_r1 7.606
Cbl1_r1 bl1_r1 VSS 0.5074f
Rbl1_r2 bl1_r1 bl1_r2 7.606
Cbl1_r2 bl1_r2 VSS 0.5074f
Rbl1_r3 bl1_r2 bl1_r3 7.606
Cbl1_r3 bl1_r3 VSS 0.5074f
Rbl1_r4 bl1_r3 bl1_r4 7.606
Cbl1_r4 bl1_r4 VSS 0.5074f
Rbl1_r5 bl1_r4 bl1_r5 7.606
Cbl1_r5 bl1_r5 VSS 0.5074f
Rbl1_r6 bl1_r5 bl1_r6 7.606
Cbl1_r6 bl1_r6 VSS 0.5074f
Rbl1_r7 bl1_r6 bl1_r7 7.606
Cbl1_r7 bl1_r7 VSS 0.5074f
Rbl1_r8 bl1_r7 bl1_r8 7.606
Cbl1_r8 bl1_r8 VSS 0.5074f
Rbl1_r9 bl1_r8 bl1_r9 7.606
Cbl1_r9 bl1_r9 VSS 0.5074f
Rbl1_r10 bl1_r9 bl1_r10 7.606
Cbl1_r10 bl1_r10 VSS 0.5074f
Rbl1_r11 bl1_r10 bl1_r11 7.606
Cbl1_r11 bl1_r11 VSS 0.5074f
Rbl1_r12 bl1_r11 bl1_r12 7.606
Cbl1_r12 bl1_r12 VSS 0.5074f
Rbl1_r13 bl1_r12 bl1_r13 7.606
Cbl1_r13 bl1_r13 VSS 0.5074f
Rbl1_r14 bl1_r13 bl1_r14 7.606
Cbl1_r14 bl1_r14 VSS 0.5074f
Rbl1_r15 bl1_r14 bl1_r15 7.606
Cbl1_r15 bl1_r15 VSS 0.5074f
Rblb1_r0 BLB1 blb1_r0 7.606
Cblb1_r0 blb1_r0 VSS 0.5074f
Rblb1_r1 blb1_r0 blb1_r1 7.606
Cblb1_r1 blb1_r1 VSS 0.5074f
Rblb1_r2 blb1_r1 blb1_r2 7.606
Cblb1_r2 blb1_r2 VSS 0.5074f
Rblb1_r3 blb1_r2 blb1_r3 7.606
Cblb1_r3 blb1_r3 VSS 0.5074f
Rblb1_r4 blb1_r3 blb1_r4 7.606
Cblb1_r4 blb1_r4 VSS 0.5074f
Rblb1_r5 blb1_r4 blb1_r5 7.606
Cblb1_r5 blb1_r5 VSS 0.5074f
Rblb1_r6 blb1_r5 blb1_r6 7.606
Cblb1_r6 blb1_r6 VSS 0.5074f
Rblb1_r7 blb1_r6 blb1_r7 7.606
Cblb1_r7 blb1_r7 VSS 0.5074f
Rblb1_r8 blb1_r7 blb1_r8 7.606
Cblb1_r8 blb1_r8 VSS 0.5074f
Rblb1_r9 blb1_r8 blb1_r9 7.606
Cblb1_r9 blb1_r9 VSS 0.5074f
Rblb1_r10 blb1_r9 blb1_r10 7.606
Cblb1_r10 blb1_r10 VSS 0.5074f
Rblb1_r11 blb1_r10 blb1_r11 7.606
Cblb1_r11 blb1_r11 VSS 0.5074f
Rblb1_r12 blb1_r11 blb1_r12 7.606
Cblb1_r12 blb1_r12 VSS 0.5074f
Rblb1_r13 blb1_r12 blb1_r13 7.606
Cblb1_r13 blb1_r13 VSS 0.5074f
Rblb1_r14 blb1_r13 blb1_r14 7.606
Cblb1_r14 blb1_r14 VSS 0.5074f
Rblb1_r15 blb1_r14 blb1_r15 7.606
Cblb1_r15 blb1_r15 VSS 0.5074f
Rbl2_r0 BL2 bl2_r0 7.606
Cbl2_r0 bl2_r0 VSS 0.5074f
Rbl2_r1 bl2_r0 bl2_r1 7.606
Cbl2_r1 bl2_r1 VSS 0.5074f
Rbl2_r2 bl2_r1 bl2_r2 7.606
Cbl2_r2 bl2_r2 VSS 0.5074f
Rbl2_r3 bl2_r2 bl2_r3 7.606
Cbl2_r3 bl2_r3 VSS 0.5074f
Rbl2_r4 bl2_r3 bl2_r4 7.606
Cbl2_r4 bl2_r4 VSS 0.5074f
Rbl2_r5 bl2_r4 bl2_r5 7.606
Cbl2_r5 bl2_r5 VSS 0.5074f
Rbl2_r6 bl2_r5 bl2_r6 7.606
Cbl2_r6 bl2_r6 VSS 0.5074f
Rbl2_r7 bl2_r6 bl2_r7 7.606
Cbl2_r7 bl2_r7 VSS 0.5074f
Rbl2_r8 bl2_r7 bl2_r8 7.606
Cbl2_r8 bl2_r8 VSS 0.5074f
Rbl2_r9 bl2_r8 bl2_r9 7.606
Cbl2_r9 bl2_r9 VSS 0.5074f
Rbl2_r10 bl2_r9 bl2_r10 7.606
Cbl2_r10 bl2_r10 VSS 0.5074f
Rbl2_r11 bl2_r10 bl2_r11 7.606
Cbl2_r11 bl2_r11 VSS 0.5074f
Rbl2_r12 bl2_r11 bl2_r12 7.606
Cbl2_r12 bl2_r12 VSS 0.5074f
Rbl2_r13 bl2_r12 bl2_r13 7.606
Cbl2_r13 bl2_r13 VSS 0.5074f
Rbl2_r14 bl2_r13 bl2_r14 7.606
Cbl2_r14 bl2_r14 VSS 0.5074f
Rbl2_r15 bl2_r14 bl2_r15 7.606
Cbl2_r15 bl2_r15 VSS 0.5074f
Rblb2_r0 BLB2 blb2_r0 7.606
Cblb2_r0 blb2_r0 VSS 0.5074f
Rblb2_r1 blb2_r0 blb2_r1 7.606
Cblb2_r1 blb2_r1 VSS 0.5074f
Rblb2_r2 blb2_r1 blb2_r2 7.606
Cblb2_r2 blb2_r2 VSS 0.5074f
Rblb2_r3 blb2_r2 blb2_r3 7.606
Cblb2_r3 blb2_r3 VSS 0.5074f
Rblb2_r4 blb2_r3 blb2_r4 7.606
Cblb2_r4 blb2_r4 VSS 0.5074f
Rblb2_r5 blb2_r4 blb2_r5 7.606
Cblb2_r5 blb2_r5 VSS 0.5074f
Rblb2_r6 blb2_r5 blb2_r6 7.606
Cblb2_r6 blb2_r6 VSS 0.5074f
Rblb2_r7 blb2_r6 blb2_r7 7.606
Cblb2_r7 blb2_r7 VSS 0.5074f
Rblb2_r8 blb2_r7 blb2_r8 7.606
Cblb2_r8 blb2_r8 VSS 0.5074f
Rblb2_r9 blb2_r8 blb2_r9 7.606
Cblb2_r9 blb2_r9 VSS 0.5074f
Rblb2_r10 blb2_r9 blb2_r10 7.606
Cblb2_r10 blb2_r10 VSS 0.5074f
Rblb2_r11 blb2_r10 blb2_r11 7.606
Cblb2_r11 blb2_r11 VSS 0.5074f
Rblb2_r12 blb2_r11 blb2_r12 7.606
Cblb2_r12 blb2_r12 VSS 0.5074f
Rblb2_r13 blb2_r12 blb2_r13 7.606
Cblb2_r13 blb2_r13 VSS 0.5074f
Rblb2_r14 blb2_r13 blb2_r14 7.606
Cblb2_r14 blb2_r14 VSS 0.5074f
Rblb2_r15 blb2_r14 blb2_r15 7.606
Cblb2_r15 blb2_r15 VSS 0.5074f
Rbl3_r0 BL3 bl3_r0 7.606
Cbl3_r0 bl3_r0 VSS 0.5074f
Rbl3_r1 bl3_r0 bl3_r1 7.606
Cbl3_r1 bl3_r1 VSS 0.5074f
Rbl3_r2 bl3_r1 bl3_r2 7.606
Cbl3_r2 bl3_r2 VSS 0.5074f
Rbl3_r3 bl3_r2 bl3_r3 7.606
Cbl3_r3 bl3_r3 VSS 0.5074f
Rbl3_r4 bl3_r3 bl3_r4 7.606
Cbl3_r4 bl3_r4 VSS 0.5074f
Rbl3_r5 bl3_r4 bl3_r5 7.606
Cbl3_r5 bl3_r5 VSS 0.5074f
Rbl3_r6 bl3_r5 bl3_r6 7.606
Cbl3_r6 bl3_r6 VSS 0.5074f
Rbl3_r7 bl3_r6 bl3_r7 7.606
Cbl3_r7 bl3_r7 VSS 0.5074f
Rbl3_r8 bl3_r7 bl3_r8 7.606
Cbl3_r8 bl3_r8 VSS 0.5074f
Rbl3_r9 bl3_r8 bl3_r9 7.606
Cbl3_r9 bl3_r9 VSS 0.5074f
Rbl3_r10 bl3_r9 bl3_r10 7.606
Cbl3_r10 bl3_r10 VSS 0.5074f
Rbl3_r11 bl3_r10 bl3_r11 7.606
Cbl3_r11 bl3_r11 VSS 0.5074f
Rbl3_r12 bl3_r11 bl3_r12 7.606
Cbl3_r12 bl3_r12 VSS 0.5074f
Rbl3_r13 bl3_r12 bl3_r13 7.606
Cbl3_r13 bl3_r13 VSS 0.5074f
Rbl3_r14 bl3_r13 bl3_r14 7.606
Cbl3_r14 bl3_r14 VSS 0.5074f
Rbl3_r15 bl3_r14 bl3_r15 7.606
Cbl3_r15 bl3_r15 VSS 0.5074f
Rblb3_r0 BLB3 blb3_r0 7.606
Cblb3_r0 blb3_r0 VSS 0.5074f
Rblb3_r1 blb3_r0 blb3_r1 7.606
Cblb3_r1 blb3_r1 VSS 0.5074f
Rblb3_r2 blb3_r1 blb3_r2 7.606
Cblb3_r2 blb3_r2 VSS 0.5074f
Rblb3_r3 blb3_r2 blb3_r3 7.606
Cblb3_r3 blb3_r3 VSS 0.5074f
Rblb3_r4 blb3_r3 blb3_r4 7.606
Cblb3_r4 blb3_r4 VSS 0.5074f
Rblb3_r5 blb3_r4 blb3_r5 7.606
Cblb3_r5 blb3_r5 VSS 0.5074f
Rblb3_r6 blb3_r5 blb3_r6 7.606
Cblb3_r6 blb3_r6 VSS 0.5074f
Rblb3_r7 blb3_r6 blb3_r7 7.606
Cblb3_r7 blb3_r7 VSS 0.5074f
Rblb3_r8 blb3_r7 blb3_r8 7.606
Cblb3_r8 blb3_r8 VSS 0.5074f
Rblb3_r9 blb3_r8 blb3_r9 7.606
Cblb3_r9 blb3_r9 VSS 0.5074f
Rblb3_r10 blb3_r9 blb3_r10 7.606
Cblb3_r10 blb3_r10 VSS 0.5074f
Rblb3_r11 blb3_r10 blb3_r11 7.606
Cblb3_r11 blb3_r11 VSS 0.5074f
Rblb3_r12 blb3_r11 blb3_r12 7.606
Cblb3_r12 blb3_r12 VSS 0.5074f
Rblb3_r13 blb3_r12 blb3_r13 7.606
Cblb3_r13 blb3_r13 VSS 0.5074f
Rblb3_r14 blb3_r13 blb3_r14 7.606
Cblb3_r14 blb3_r14 VSS 0.5074f
Rblb3_r15 blb3_r14 blb3_r15 7.606
Cblb3_r15 blb3_r15 VSS 0.5074f
Rbl4_r0 BL4 bl4_r0 7.606
Cbl4_r0 bl4_r0 VSS 0.5074f
Rbl4_r1 bl4_r0 bl4_r1 7.606
Cbl4_r1 bl4_r1 VSS 0.5074f
Rbl4_r2 bl4_r1 bl4_r2 7.606
Cbl4_r2 bl4_r2 VSS 0.5074f
Rbl4_r3 bl4_r2 bl4_r3 7.606
Cbl4_r3 bl4_r3 VSS 0.5074f
Rbl4_r4 bl4_r3 bl4_r4 7.606
Cbl4_r4 bl4_r4 VSS 0.5074f
Rbl4_r5 bl4_r4 bl4_r5 7.606
Cbl4_r5 bl4_r5 VSS 0.5074f
Rbl4_r6 bl4_r5 bl4_r6 7.606
Cbl4_r6 bl4_r6 VSS 0.5074f
Rbl4_r7 bl4_r6 bl4_r7 7.606
Cbl4_r7 bl4_r7 VSS 0.5074f
Rbl4_r8 bl4_r7 bl4_r8 7.606
Cbl4_r8 bl4_r8 VSS 0.5074f
Rbl4_r9 bl4_r8 bl4_r9 7.606
Cbl4_r9 bl4_r9 VSS 0.5074f
Rbl4_r10 bl4_r9 bl4_r10 7.606
Cbl4_r10 bl4_r10 VSS 0.5074f
Rbl4_r11 bl4_r10 bl4_r11 7.606
Cbl4_r11 bl4_r11 VSS 0.5074f
Rbl4_r12 bl4_r11 bl4_r12 7.606
Cbl4_r12 bl4_r12 VSS 0.5074f
Rbl4_r13 bl4_r12 bl4_r13 7.606
Cbl4_r13 bl4_r13 VSS 0.5074f
Rbl4_r14 bl4_r13 bl4_r14 7.606
Cbl4_r14 bl4_r14 VSS 0.5074f
Rbl4_r15 bl4_r14 bl4_r15 7.606
Cbl4_r15 bl4_r15 VSS 0.5074f
Rblb4_r0 BLB4 blb4_r0 7.606
Cblb4_r0 blb4_r0 VSS 0.5074f
Rblb4_r1 blb4_r0 blb4_r1 7.606
Cblb4_r1 blb4_r1 VSS 0.5074f
Rblb4_r2 blb4_r1 blb4_r2 7.606
Cblb4_r2 blb4_r2 VSS 0.5074f
Rblb4_r3 blb4_r2 blb4_r3 7.606
Cblb4_r3 blb4_r3 VSS 0.5074f
Rblb4_r4 blb4_r3 blb4_r4 7.606
Cblb4_r4 blb4_r4 VSS 0.5074f
Rblb4_r5 blb4_r4 blb4_r5 7.606
Cblb4_r5 blb4_r5 VSS 0.5074f
Rblb4_r6 blb4_r5 blb4_r6 7.606
Cblb4_r6 blb4_r6 VSS 0.5074f
Rblb4_r7 blb4_r6 blb4_r7 7.606
Cblb4_r7 blb4_r7 VSS 0.5074f
Rblb4_r8 blb4_r7 blb4_r8 7.606
Cblb4_r8 blb4_r8 VSS 0.5074f
Rblb4_r9 blb4_r8 blb4_r9 7.606
Cblb4_r9 blb4_r9 VSS 0.5074f
Rblb4_r10 blb4_r9 blb4_r10 7.606
Cblb4_r10 blb4_r10 VSS 0.5074f
Rblb4_r11 blb4_r10 blb4_r11 7.606
Cblb4_r11 blb4_r11 VSS 0.5074f
Rblb4_r12 blb4_r11 blb4_r12 7.606
Cblb4_r12 blb4_r12 VSS 0.5074f
Rblb4_r13 blb4_r12 blb4_r13 7.606
Cblb4_r13 blb4_r13 VSS 0.5074f
Rblb4_r14 blb4_r13 blb4_r14 7.606
Cblb4_r14 blb4_r14 VSS 0.5074f
Rblb4_r15 blb4_r14 blb4_r15 7.606
Cblb4_r15 blb4_r15 VSS 0.5074f
Rbl5_r0 BL5 bl5_r0 7.606
Cbl5_r0 bl5_r0 VSS 0.5074f
Rbl5_r1 bl5_r0 bl5_r1 7.606
Cbl5_r1 bl5_r1 VSS 0.5074f
Rbl5_r2 bl5_r1 bl5_r2 7.606
Cbl5_r2 bl5_r2 VSS 0.5074f
Rbl5_r3 bl5_r2 bl5_r3 7.606
Cbl5_r3 bl5_r3 VSS 0.5074f
Rbl5_r4 bl5_r3 bl5_r4 7.606
Cbl5_r4 bl5_r4 VSS 0.5074f
Rbl5_r5 bl5_r4 bl5_r5 7.606
Cbl5_r5 bl5_r5 VSS 0.5074f
Rbl5_r6 bl5_r5 bl5_r6 7.606
Cbl5_r6 bl5_r6 VSS 0.5074f
Rbl5_r7 bl5_r6 bl5_r7 7.606
Cbl5_r7 bl5_r7 VSS 0.5074f
Rbl5_r8 bl5_r7 bl5_r8 7.606
Cbl5_r8 bl5_r8 VSS 0.5074f
Rbl5_r9 bl5_r8 bl5_r9 7.606
Cbl5_r9 bl5_r9 VSS 0.5074f
Rbl5_r10 bl5_r9 bl5_r10 7.606
Cbl5_r10 bl5_r10 VSS 0.5074f
Rbl5_r11 bl5_r10 bl5_r11 7.606
Cbl5_r11 bl5_r11 VSS 0.5074f
Rbl5_r12 bl5_r11 bl5_r12 7.606
Cbl5_r12 bl5_r12 VSS 0.5074f
Rbl5_r13 bl5_r12 bl5_r13 7.606
Cbl5_r13 bl5_r13 VSS 0.5074f
Rbl5_r14 bl5_r13 bl5_r14 7.606
Cbl5_r14 bl5_r14 VSS 0.5074f
Rbl5_r15 bl5_r14 bl5_r15 7.606
Cbl5_r15 bl5_r15 VSS 0.5074f
Rblb5_r0 BLB5 blb5_r0 7.606
Cblb5_r0 blb5_r0 VSS 0.5074f
Rblb5_r1 blb5_r0 blb5_r1 7.606
Cblb5_r1 blb5_r1 VSS 0.5074f
Rblb5_r2 blb5_r1 blb5_r2 7.606
Cblb5_r2 blb5_r2 VSS 0.5074f
Rblb5_r3 blb5_r2 blb5_r3 7.606
Cblb5_r3 blb5_r3 VSS 0.5074f
Rblb5_r4 blb5_r3 blb5_r4 7.606
Cblb5_r4 blb5_r4 VSS 0.5074f
Rblb5_r5 blb5_r4 blb5_r5 7.606
Cblb5_r5 blb5_r5 VSS 0.5074f
Rblb5_r6 blb5_r5 blb5_r6 7.606
Cblb5_r6 blb5_r6 VSS 0.5074f
Rblb5_r7 blb5_r6 blb5_r7 7.606
Cblb5_r7 blb5_r7 VSS 0.5074f
Rblb5_r8 blb5_r7 blb5_r8 7.606
Cblb5_r8 blb5_r8 VSS 0.5074f
Rblb5_r9 blb5_r8 blb5_r9 7.606
Cblb5_r9 blb5_r9 VSS 0.5074f
Rblb5_r10 blb5_r9 blb5_r10 7.606
Cblb5_r10 blb5_r10 VSS 0.5074f
Rblb5_r11 blb5_r10 blb5_r11 7.606
Cblb5_r11 blb5_r11 VSS 0.5074f
Rblb5_r12 blb5_r11 blb5_r12 7.606
Cblb5_r12 blb5_r12 VSS 0.5074f
Rblb5_r13 blb5_r12 blb5_r13 7.606
Cblb5_r13 blb5_r13 VSS 0.5074f
Rblb5_r14 blb5_r13 blb5_r14 7.606
Cblb5_r14 blb5_r14 VSS 0.5074f
Rblb5_r15 blb5_r14 blb5_r15 7.606
Cblb5_r15 blb5_r15 VSS 0.5074f
Rbl6_r0 BL6 bl6_r0 7.606
Cbl6_r0 bl6_r0 VSS 0.5074f
Rbl6_r1 bl6_r0 bl6_r1 7.606
Cbl6_r1 bl6_r1 VSS 0.5074f
Rbl6_r2 bl6_r1 bl6_r2 7.606
Cbl6_r2 bl6_r2 VSS 0.5074f
Rbl6_r3 bl6_r2 bl6_r3 7.606
Cbl6_r3 bl6_r3 VSS 0.5074f
Rbl6_r4 bl6_r3 bl6_r4 7.606
Cbl6_r4 bl6_r4 VSS 0.5074f
Rbl6_r5 bl6_r4 bl6_r5 7.606
Cbl6_r5 bl6_r5 VSS 0.5074f
Rbl6_r6 bl6_r5 bl6_r6 7.606
Cbl6_r6 bl6_r6 VSS 0.5074f
Rbl6_r7 bl6_r6 bl6_r7 7.606
Cbl6_r7 bl6_r7 VSS 0.5074f
Rbl6_r8 bl6_r7 bl6_r8 7.606
Cbl6_r8 bl6_r8 VSS 0.5074f
Rbl6_r9 bl6_r8 bl6_r9 7.606
Cbl6_r9 bl6_r9 VSS 0.5074f
Rbl6_r10 bl6_r9 bl6_r10 7.606
Cbl6_r10 bl6_r10 VSS 0.5074f
Rbl6_r11 bl6_r10 bl6_r11 7.606
Cbl6_r11 bl6_r11 VSS 0.5074f
Rbl6_r12 bl6_r11 bl6_r12 7.606
Cbl6_r12 bl6_r12 VSS 0.5074f
Rbl6_r13 bl6_r12 bl6_r13 7.606
Cbl6_r13 bl6_r13 VSS 0.5074f
Rbl6_r14 bl6_r13 bl6_r14 7.606
Cbl6_r14 bl6_r14 VSS 0.5074f
Rbl6_r15 bl6_r14 bl6_r15 7.606
Cbl6_r15 bl6_r15 VSS 0.5074f
Rblb6_r0 BLB6 blb6_r0 7.606
Cblb6_r0 blb6_r0 VSS 0.5074f
Rblb6_r1 blb6_r0 blb6_r1 7.606
Cblb6_r1 blb6_r1 VSS 0.5074f
Rblb6_r2 blb6_r1 blb6_r2 7.606
Cblb6_r2 blb6_r2 VSS 0.5074f
Rblb6_r3 blb6_r2 blb6_r3 7.606
Cblb6_r3 blb6_r3 VSS 0.5074f
Rblb6_r4 blb6_r3 blb6_r4 7.606
Cblb6_r4 blb6_r4 VSS 0.5074f
Rblb6_r5 blb6_r4 blb6_r5 7.606
Cblb6_r5 blb6_r5 VSS 0.5074f
Rblb6_r6 blb6_r5 blb6_r6 7.606
Cblb6_r6 blb6_r6 VSS 0.5074f
Rblb6_r7 blb6_r6 blb6_r7 7.606
Cblb6_r7 blb6_r7 VSS 0.5074f
Rblb6_r8 blb6_r7 blb6_r8 7.606
Cblb6_r8 blb6_r8 VSS 0.5074f
Rblb6_r9 blb6_r8 blb6_r9 7.606
Cblb6_r9 blb6_r9 VSS 0.5074f
Rblb6_r10 blb6_r9 blb6_r10 7.606
Cblb6_r10 blb6_r10 VSS 0.5074f
Rblb6_r11 blb6_r10 blb6_r11 7.606
Cblb6_r11 blb6_r11 VSS 0.5074f
Rblb6_r12 blb6_r11 blb6_r12 7.606
Cblb6_r12 blb6_r12 VSS 0.5074f
Rblb6_r13 blb6_r12 blb6_r13 7.606
Cblb6_r13 blb6_r13 VSS 0.5074f
Rblb6_r14 blb6_r13 blb6_r14 7.606
Cblb6_r14 blb6_r14 VSS 0.5074f
Rblb6_r15 blb6_r14 blb6_r15 7.606
Cblb6_r15 blb6_r15 VSS 0.5074f
Rbl7_r0 BL7 bl7_r0 7.606
Cbl7_r0 bl7_r0 VSS 0.5074f
Rbl7_r1 bl7_r0 bl7_r1 7.606
Cbl7_r1 bl7_r1 VSS 0.5074f
Rbl7_r2 bl7_r1 bl7_r2 7.606
Cbl7_r2 bl7_r2 VSS 0.5074f
Rbl7_r3 bl7_r2 bl7_r3 7.606
Cbl7_r3 bl7_r3 VSS 0.5074f
Rbl7_r4 bl7_r3 bl7_r4 7.606
Cbl7_r4 bl7_r4 VSS 0.5074f
Rbl7_r5 bl7_r4 bl7_r5 7.606
Cbl7_r5 bl7_r5 VSS 0.5074f
Rbl7_r6 bl7_r5 bl7_r6 7.606
Cbl7_r6 bl7_r6 VSS 0.5074f
Rbl7_r7 bl7_r6 bl7_r7 7.606
Cbl7_r7 bl7_r7 VSS 0.5074f
Rbl7_r8 bl7_r7 bl7_r8 7.606
Cbl7_r8 bl7_r8 VSS 0.5074f
Rbl7_r9 bl7_r8 bl7_r9 7.606
Cbl7_r9 bl7_r9 VSS 0.5074f
Rbl7_r10 bl7_r9 bl7_r10 7.606
Cbl7_r10 bl7_r10 VSS 0.5074f
Rbl7_r11 bl7_r10 bl7_r11 7.606
Cbl7_r11 bl7_r11 VSS 0.5074f
Rbl7_r12 bl7_r11 bl7_r12 7.606
Cbl7_r12 bl7_r12 VSS 0.5074f
Rbl7_r13 bl7_r12 bl7_r13 7.606
Cbl7_r13 bl7_r13 VSS 0.5074f
Rbl7_r14 bl7_r13 bl7_r14 7.606
Cbl7_r14 bl7_r14 VSS 0.5074f
Rbl7_r15 bl7_r14 bl7_r15 7.606
Cbl7_r15 bl7_r15 VSS 0.5074f
Rblb7_r0 BLB7 blb7_r0 7.606
Cblb7_r0 blb7_r0 VSS 0.5074f
Rblb7_r1 blb7_r0 blb7_r1 7.606
Cblb7_r1 blb7_r1 VSS 0.5074f
Rblb7_r2 blb7_r1 blb7_r2 7.606
Cblb7_r2 blb7_r2 VSS 0.5074f
Rblb7_r3 blb7_r2 blb7_r3 7.606
Cblb7_r3 blb7_r3 VSS 0.5074f
Rblb7_r4 blb7_r3 blb7_r4 7.606
Cblb7_r4 blb7_r4 VSS 0.5074f
Rblb7_r5 blb7_r4 blb7_r5 7.606
Cblb7_r5 blb7_r5 VSS 0.5074f
Rblb7_r6 blb7_r5 blb7_r6 7.606
Cblb7_r6 blb7_r6 VSS 0.5074f
Rblb7_r7 blb7_r6 blb7_r7 7.606
Cblb7_r7 blb7_r7 VSS 0.5074f
Rblb7_r8 blb7_r7 blb7_r8 7.606
Cblb7_r8 blb7_r8 VSS 0.5074f
Rblb7_r9 blb7_r8 blb7_r9 7.606
Cblb7_r9 blb7_r9 VSS 0.5074f
Rblb7_r10 blb7_r9 blb7_r10 7.606
Cblb7_r10 blb7_r10 VSS 0.5074f
Rblb7_r11 blb7_r10 blb7_r11 7.606
Cblb7_r11 blb7_r11 VSS 0.5074f
Rblb7_r12 blb7_r11 blb7_r12 7.606
Cblb7_r12 blb7_r12 VSS 0.5074f
Rblb7_r13 blb7_r12 blb7_r13 7.606
Cblb7_r13 blb7_r13 VSS 0.5074f
Rblb7_r14 blb7_r13 blb7_r14 7.606
Cblb7_r14 blb7_r14 VSS 0.5074f
Rblb7_r15 blb7_r14 blb7_r15 7.606
Cblb7_r15 blb7_r15 VSS 0.5074f

* WORDLINES, 4.321 ohm and 0.5119 fF a cell
Rwl0_c0 WL0 wl0_c0 4.321
Cwl0_c0 wl0_c0 VSS 0.5119f
Rwl0_c1 wl0_c0 wl0_c1 4.321
Cwl0_c1 wl0_c1 VSS 0.5119f
Rwl0_c2 wl0_c1 wl0_c2 4.321
Cwl0_c2 wl0_c2 VSS 0.5119f
Rwl0_c3 wl0_c2 wl0_c3 4.321
Cwl0_c3 wl0_c3 VSS 0.5119f
Rwl0_c4 wl0_c3 wl0_c4 4.321
Cwl0_c4 wl0_c4 VSS 0.5119f
Rwl0_c5 wl0_c4 wl0_c5 4.321
Cwl0_c5 wl0_c5 VSS 0.5119f
Rwl0_c6 wl0_c5 wl0_c6 4.321
Cwl0_c6 wl0_c6 VSS 0.5119f
Rwl0_c7 wl0_c6 wl0_c7 4.321
Cwl0_c7 wl0_c7 VSS 0.5119f
Rwl1_c0 WL1 wl1_c0 4.321
Cwl1_c0 wl1_c0 VSS 0.5119f
Rwl1_c1 wl1_c0 wl1_c1 4.321
Cwl1_c1 wl1_c1 VSS 0.5119f
Rwl1_c2 wl1_c1 wl1_c2 4.321
Cwl1_c2 wl1_c2 VSS 0.5119f
Rwl1_c3 wl1_c2 wl1_c3 4.321
Cwl1_c3 wl1_c3 VSS 0.5119f
Rwl1_c4 wl1_c3 wl1_c4 4.321
Cwl1_c4 wl1_c4 VSS 0.5119f
Rwl1_c5 wl1_c4 wl1_c5 4.321
Cwl1_c5 wl1_c5 VSS 0.5119f
Rwl1_c6 wl1_c5 wl1_c6 4.321
Cwl1_c6 wl1_c6 VSS 0.5119f
Rwl1_c7 wl1_c6 wl1_c7 4.321
Cwl1_c7 wl1_c7 VSS 0.5119f
Rwl2_c0 WL2 wl2_c0 4.321
Cwl2_c0 wl2_c0 VSS 0.5119f
Rwl2_c1 wl2_c0 wl2_c1 4.321
Cwl2_c1 wl2_c1 VSS 0.5119f
Rwl2_c2 wl2_c1 wl2_c2 4.321
Cwl2_c2 wl2_c2 VSS 0.5119f
Rwl2_c3 wl2_c2 wl2_c3 4.321
Cwl2_c3 wl2_c3 VSS 0.5119f
Rwl2_c4 wl2_c3 wl2_c4 4.321
Cwl2_c4 wl2_c4 VSS 0.5119f
Rwl2_c5 wl2_c4 wl2_c5 4.321
Cwl2_c5 wl2_c5 VSS 0.5119f
Rwl2_c6 wl2_c5 wl2_c6 4.321
Cwl2_c6 wl2_c6 VSS 0.5119f
Rwl2_c7 wl2_c6 wl2_c7 4.321
Cwl2_c7 wl2_c7 VSS 0.5119f
Rwl3_c0 WL3 wl3_c0 4.321
Cwl3_c0 wl3_c0 VSS 0.5119f
Rwl3_c1 wl3_c0 wl3_c1 4.321
Cwl3_c1 wl3_c1 VSS 0.5119f
Rwl3_c2 wl3_c1 wl3_c2 4.321
Cwl3_c2 wl3_c2 VSS 0.5119f
Rwl3_c3 wl3_c2 wl3_c3 4.321
Cwl3_c3 wl3_c3 VSS 0.5119f
Rwl3_c4 wl3_c3 wl3_c4 4.321
Cwl3_c4 wl3_c4 VSS 0.5119f
Rwl3_c5 wl3_c4 wl3_c5 4.321
Cwl3_c5 wl3_c5 VSS 0.5119f
Rwl3_c6 wl3_c5 wl3_c6 4.321
Cwl3_c6 wl3_c6 VSS 0.5119f
Rwl3_c7 wl3_c6 wl3_c7 4.321
Cwl3_c7 wl3_c7 VSS 0.5119f
Rwl4_c0 WL4 wl4_c0 4.321
Cwl4_c0 wl4_c0 VSS 0.5119f
Rwl4_c1 wl4_c0 wl4_c1 4.321
Cwl4_c1 wl4_c1 VSS 0.5119f
Rwl4_c2 wl4_c1 wl4_c2 4.321
Cwl4_c2 wl4_c2 VSS 0.5119f
Rwl4_c3 wl4_c2 wl4_c3 4.321
Cwl4_c3 wl4_c3 VSS 0.5119f
Rwl4_c4 wl4_c3 wl4_c4 4.321
Cwl4_c4 wl4_c4 VSS 0.5119f
Rwl4_c5 wl4_c4 wl4_c5 4.321
Cwl4_c5 wl4_c5 VSS 0.5119f
Rwl4_c6 wl4_c5 wl4_c6 4.321
Cwl4_c6 wl4_c6 VSS 0.5119f
Rwl4_c7 wl4_c6 wl4_c7 4.321
Cwl4_c7 wl4_c7 VSS 0.5119f
Rwl5_c0 WL5 wl5_c0 4.321
Cwl5_c0 wl5_c0 VSS 0.5119f
Rwl5_c1 wl5_c0 wl5_c1 4.321
Cwl5_c1 wl5_c1 VSS 0.5119f
Rwl5_c2 wl5_c1 wl5_c2 4.321
Cwl5_c2 wl5_c2 VSS 0.5119f
Rwl5_c3 wl5_c2 wl5_c3 4.321
Cwl5_c3 wl5_c3 VSS 0.5119f
Rwl5_c4 wl5_c3 wl5_c4 4.321
Cwl5_c4 wl5_c4 VSS 0.5119f
Rwl5_c5 wl5_c4 wl5_c5 4.321
Cwl5_c5 wl5_c5 VSS 0.5119f
Rwl5_c6 wl5_c5 wl5_c6 4.321
Cwl5_c6 wl5_c6 VSS 0.5119f
Rwl5_c7 wl5_c6 wl5_c7 4.321
Cwl5_c7 wl5_c7 VSS 0.5119f
Rwl6_c0 WL6 wl6_c0 4.321
Cwl6_c0 wl6_c0 VSS 0.5119f
Rwl6_c1 wl6_c0 wl6_c1 4.321
Cwl6_c1 wl6_c1 VSS 0.5119f
Rwl6_c2 wl6_c1 wl6_c2 4.321
Cwl6_c2 wl6_c2 VSS 0.5119f
Rwl6_c3 wl6_c2 wl6_c3 4.321
Cwl6_c3 wl6_c3 VSS 0.5119f
Rwl6_c4 wl6_c3 wl6_c4 4.321
Cwl6_c4 wl6_c4 VSS 0.5119f
Rwl6_c5 wl6_c4 wl6_c5 4.321
Cwl6_c5 wl6_c5 VSS 0.5119f
Rwl6_c6 wl6_c5 wl6_c6 4.321
Cwl6_c6 wl6_c6 VSS 0.5119f
Rwl6_c7 wl6_c6 wl6_c7 4.321
Cwl6_c7 wl6_c7 VSS 0.5119f
Rwl7_c0 WL7 wl7_c0 4.321
Cwl7_c0 wl7_c0 VSS 0.5119f
Rwl7_c1 wl7_c0 wl7_c1 4.321
Cwl7_c1 wl7_c1 VSS 0.5119f
Rwl7_c2 wl7_c1 wl7_c2 4.321
Cwl7_c2 wl7_c2 VSS 0.5119f
Rwl7_c3 wl7_c2 wl7_c3 4.321
Cwl7_c3 wl7_c3 VSS 0.5119f
Rwl7_c4 wl7_c3 wl7_c4 4.321
Cwl7_c4 wl7_c4 VSS 0.5119f
Rwl7_c5 wl7_c4 wl7_c5 4.321
Cwl7_c5 wl7_c5 VSS 0.5119f
Rwl7_c6 wl7_c5 wl7_c6 4.321
Cwl7_c6 wl7_c6 VSS 0.5119f
Rwl7_c7 wl7_c6 wl7_c7 4.321
Cwl7_c7 wl7_c7 VSS 0.5119f
Rwl8_c0 WL8 wl8_c0 4.321
Cwl8_c0 wl8_c0 VSS 0.5119f
Rwl8_c1 wl8_c0 wl8_c1 4.321
Cwl8_c1 wl8_c1 VSS 0.5119f
Rwl8_c2 wl8_c1 wl8_c2 4.321
Cwl8_c2 wl8_c2 VSS 0.5119f
Rwl8_c3 wl8_c2 wl8_c3 4.321
Cwl8_c3 wl8_c3 VSS 0.5119f
Rwl8_c4 wl8_c3 wl8_c4 4.321
Cwl8_c4 wl8_c4 VSS 0.5119f
Rwl8_c5 wl8_c4 wl8_c5 4.321
Cwl8_c5 wl8_c5 VSS 0.5119f
Rwl8_c6 wl8_c5 wl8_c6 4.321
Cwl8_c6 wl8_c6 VSS 0.5119f
Rwl8_c7 wl8_c6 wl8_c7 4.321
Cwl8_c7 wl8_c7 VSS 0.5119f
Rwl9_c0 WL9 wl9_c0 4.321
Cwl9_c0 wl9_c0 VSS 0.5119f
Rwl9_c1 wl9_c0 wl9_c1 4.321
Cwl9_c1 wl9_c1 VSS 0.5119f
Rwl9_c2 wl9_c1 wl9_c2 4.321
Cwl9_c2 wl9_c2 VSS 0.5119f
Rwl9_c3 wl9_c2 wl9_c3 4.321
Cwl9_c3 wl9_c3 VSS 0.5119f
Rwl9_c4 wl9_c3 wl9_c4 4.321
Cwl9_c4 wl9_c4 VSS 0.5119f
Rwl9_c5 wl9_c4 wl9_c5 4.321
Cwl9_c5 wl9_c5 VSS 0.5119f
Rwl9_c6 wl9_c5 wl9_c6 4.321
Cwl9_c6 wl9_c6 VSS 0.5119f
Rwl9_c7 wl9_c6 wl9_c7 4.321
Cwl9_c7 wl9_c7 VSS 0.5119f
Rwl10_c0 WL10 wl10_c0 4.321
Cwl10_c0 wl10_c0 VSS 0.5119f
Rwl10_c1 wl10_c0 wl10_c1 4.321
Cwl10_c1 wl10_c1 VSS 0.5119f
Rwl10_c2 wl10_c1 wl10_c2 4.321
Cwl10_c2 wl10_c2 VSS 0.5119f
Rwl10_c3 wl10_c2 wl10_c3 4.321
Cwl10_c3 wl10_c3 VSS 0.5119f
Rwl10_c4 wl10_c3 wl10_c4 4.321
Cwl10_c4 wl10_c4 VSS 0.5119f
Rwl10_c5 wl10_c4 wl10_c5 4.321
Cwl10_c5 wl10_c5 VSS 0.5119f
Rwl10_c6 wl10_c5 wl10_c6 4.321
Cwl10_c6 wl10_c6 VSS 0.5119f
Rwl10_c7 wl10_c6 wl10_c7 4.321
Cwl10_c7 wl10_c7 VSS 0.5119f
Rwl11_c0 WL11 wl11_c0 4.321
Cwl11_c0 wl11_c0 VSS 0.5119f
Rwl11_c1 wl11_c0 wl11_c1 4.321
Cwl11_c1 wl11_c1 VSS 0.5119f
Rwl11_c2 wl11_c1 wl11_c2 4.321
Cwl11_c2 wl11_c2 VSS 0.5119f
Rwl11_c3 wl11_c2 wl11_c3 4.321
Cwl11_c3 wl11_c3 VSS 0.5119f
Rwl11_c4 wl11_c3 wl11_c4 4.321
Cwl11_c4 wl11_c4 VSS 0.5119f
Rwl11_c5 wl11_c4 wl11_c5 4.321
Cwl11_c5 wl11_c5 VSS 0.5119f
Rwl11_c6 wl11_c5 wl11_c6 4.321
Cwl11_c6 wl11_c6 VSS 0.5119f
Rwl11_c7 wl11_c6 wl11_c7 4.321
Cwl11_c7 wl11_c7 VSS 0.5119f
Rwl12_c0 WL12 wl12_c0 4.321
Cwl12_c0 wl12_c0 VSS 0.5119f
Rwl12_c1 wl12_c0 wl12_c1 4.321
Cwl12_c1 wl12_c1 VSS 0.5119f
Rwl12_c2 wl12_c1 wl12_c2 4.321
Cwl12_c2 wl12_c2 VSS 0.5119f
Rwl12_c3 wl12_c2 wl12_c3 4.321
Cwl12_c3 wl12_c3 VSS 0.5119f
Rwl12_c4 wl12_c3 wl12_c4 4.321
Cwl12_c4 wl12_c4 VSS 0.5119f
Rwl12_c5 wl12_c4 wl12_c5 4.321
Cwl12_c5 wl12_c5 VSS 0.5119f
Rwl12_c6 wl12_c5 wl12_c6 4.321
Cwl12_c6 wl12_c6 VSS 0.5119f
Rwl12_c7 wl12_c6 wl12_c7 4.321
Cwl12_c7 wl12_c7 VSS 0.5119f
Rwl13_c0 WL13 wl13_c0 4.321
Cwl13_c0 wl13_c0 VSS 0.5119f
Rwl13_c1 wl13_c0 wl13_c1 4.321
Cwl13_c1 wl13_c1 VSS 0.5119f
Rwl13_c2 wl13_c1 wl13_c2 4.321
Cwl13_c2 wl13_c2 VSS 0.5119f
Rwl13_c3 wl13_c2 wl13_c3 4.321
Cwl13_c3 wl13_c3 VSS 0.5119f
Rwl13_c4 wl13_c3 wl13_c4 4.321
Cwl13_c4 wl13_c4 VSS 0.5119f
Rwl13_c5 wl13_c4 wl13_c5 4.321
Cwl13_c5 wl13_c5 VSS 0.5119f
Rwl13_c6 wl13_c5 wl13_c6 4.321
Cwl13_c6 wl13_c6 VSS 0.5119f
Rwl13_c7 wl13_c6 wl13_c7 4.321
Cwl13_c7 wl13_c7 VSS 0.5119f
Rwl14_c0 WL14 wl14_c0 4.321
Cwl14_c0 wl14_c0 VSS 0.5119f
Rwl14_c1 wl14_c0 wl14_c1 4.321
Cwl14_c1 wl14_c1 VSS 0.5119f
Rwl14_c2 wl14_c1 wl14_c2 4.321
Cwl14_c2 wl14_c2 VSS 0.5119f
Rwl14_c3 wl14_c2 wl14_c3 4.321
Cwl14_c3 wl14_c3 VSS 0.5119f
Rwl14_c4 wl14_c3 wl14_c4 4.321
Cwl14_c4 wl14_c4 VSS 0.5119f
Rwl14_c5 wl14_c4 wl14_c5 4.321
Cwl14_c5 wl14_c5 VSS 0.5119f
Rwl14_c6 wl14_c5 wl14_c6 4.321
Cwl14_c6 wl14_c6 VSS 0.5119f
Rwl14_c7 wl14_c6 wl14_c7 4.321
Cwl14_c7 wl14_c7 VSS 0.5119f
Rwl15_c0 WL15 wl15_c0 4.321
Cwl15_c0 wl15_c0 VSS 0.5119f
Rwl15_c1 wl15_c0 wl15_c1 4.321
Cwl15_c1 wl15_c1 VSS 0.5119f
Rwl15_c2 wl15_c1 wl15_c2 4.321
Cwl15_c2 wl15_c2 VSS 0.5119f
Rwl15_c3 wl15_c2 wl15_c3 4.321
Cwl15_c3 wl15_c3 VSS 0.5119f
Rwl15_c4 wl15_c3 wl15_c4 4.321
Cwl15_c4 wl15_c4 VSS 0.5119f
Rwl15_c5 wl15_c4 wl15_c5 4.321
Cwl15_c5 wl15_c5 VSS 0.5119f
Rwl15_c6 wl15_c5 wl15_c6 4.321
Cwl15_c6 wl15_c6 VSS 0.5119f
Rwl15_c7 wl15_c6 wl15_c7 4.321
Cwl15_c7 wl15_c7 VSS 0.5119f

.ends sram_array
