* typed out by scripts/gen_stimulus.py from measure/pattern.py; do not edit
* xarrayonly preset to the physical checkerboard
.ic v(xarrayonly.xcell_r0_c0.q)=0 v(xarrayonly.xcell_r0_c0.qb)={vdd} v(xarrayonly.xcell_r0_c1.q)={vdd} v(xarrayonly.xcell_r0_c1.qb)=0 v(xarrayonly.xcell_r0_c2.q)=0 v(xarrayonly.xcell_r0_c2.qb)={vdd} v(xarrayonly.xcell_r0_c3.q)={vdd} v(xarrayonly.xcell_r0_c3.qb)=0 v(xarrayonly.xcell_r0_c4.q)=0 v(xarrayonly.xcell_r0_c4.qb)={vdd} v(xarrayonly.xcell_r0_c5.q)={vdd} v(xarrayonly.xcell_r0_c5.qb)=0 v(xarrayonly.xcell_r0_c6.q)=0 v(xarrayonly.xcell_r0_c6.qb)={vdd} v(xarrayonly.xcell_r0_c7.q)={vdd} v(xarrayonly.xcell_r0_c7.qb)=0
.ic v(xarrayonly.xcell_r1_c0.q)={vdd} v(xarrayonly.xcell_r1_c0.qb)=0 v(xarrayonly.xcell_r1_c1.q)=0 v(xarrayonly.xcell_r1_c1.qb)={vdd} v(xarrayonly.xcell_r1_c2.q)={vdd} v(xarrayonly.xcell_r1_c2.qb)=0 v(xarrayonly.xcell_r1_c3.q)=0 v(xarrayonly.xcell_r1_c3.qb)={vdd} v(xarrayonly.xcell_r1_c4.q)={vdd} v(xarrayonly.xcell_r1_c4.qb)=0 v(xarrayonly.xcell_r1_c5.q)=0 v(xarrayonly.xcell_r1_c5.qb)={vdd} v(xarrayonly.xcell_r1_c6.q)={vdd} v(xarrayonly.xcell_r1_c6.qb)=0 v(xarrayonly.xcell_r1_c7.q)=0 v(xarrayonly.xcell_r1_c7.qb)={vdd}
.ic v(xarrayonly.xcell_r2_c0.q)=0 v(xarrayonly.xcell_r2_c0.qb)={vdd} v(xarrayonly.xcell_r2_c1.q)={vdd} v(xarrayonly.xcell_r2_c1.qb)=0 v(xarrayonly.xcell_r2_c2.q)=0 v(xarrayonly.xcell_r2_c2.qb)={vdd} v(xarrayonly.xcell_r2_c3.q)={vdd} v(xarrayonly.xcell_r2_c3.qb)=0 v(xarrayonly.xcell_r2_c4.q)=0 v(xarrayonly.xcell_r2_c4.qb)={vdd} v(xarrayonly.xcell_r2_c5.q)={vdd} v(xarrayonly.xcell_r2_c5.qb)=0 v(xarrayonly.xcell_r2_c6.q)=0 v(xarrayonly.xcell_r2_c6.qb)={vdd} v(xarrayonly.xcell_r2_c7.q)={vdd} v(xarrayonly.xcell_r2_c7.qb)=0
.ic v(xarrayonly.xcell_r3_c0.q)={vdd} v(xarrayonly.xcell_r3_c0.qb)=0 v(xarrayonly.xcell_r3_c1.q)=0 v(xarrayonly.xcell_r3_c1.qb)={vdd} v(xarrayonly.xcell_r3_c2.q)={vdd} v(xarrayonly.xcell_r3_c2.qb)=0 v(xarrayonly.xcell_r3_c3.q)=0 v(xarrayonly.xcell_r3_c3.qb)={vdd} v(xarrayonly.xcell_r3_c4.q)={vdd} v(xarrayonly.xcell_r3_c4.qb)=0 v(xarrayonly.xcell_r3_c5.q)=0 v(xarrayonly.xcell_r3_c5.qb)={vdd} v(xarrayonly.xcell_r3_c6.q)={vdd} v(xarrayonly.xcell_r3_c6.qb)=0 v(xarrayonly.xcell_r3_c7.q)=0 v(xarrayonly.xcell_r3_c7.qb)={vdd}
.ic v(xarrayonly.xcell_r4_c0.q)=0 v(xarrayonly.xcell_r4_c0.qb)={vdd} v(xarrayonly.xcell_r4_c1.q)={vdd} v(xarrayonly.xcell_r4_c1.qb)=0 v(xarrayonly.xcell_r4_c2.q)=0 v(xarrayonly.xcell_r4_c2.qb)={vdd} v(xarrayonly.xcell_r4_c3.q)={vdd} v(xarrayonly.xcell_r4_c3.qb)=0 v(xarrayonly.xcell_r4_c4.q)=0 v(xarrayonly.xcell_r4_c4.qb)={vdd} v(xarrayonly.xcell_r4_c5.q)={vdd} v(xarrayonly.xcell_r4_c5.qb)=0 v(xarrayonly.xcell_r4_c6.q)=0 v(xarrayonly.xcell_r4_c6.qb)={vdd} v(xarrayonly.xcell_r4_c7.q)={vdd} v(xarrayonly.xcell_r4_c7.qb)=0
.ic v(xarrayonly.xcell_r5_c0.q)={vdd} v(xarrayonly.xcell_r5_c0.qb)=0 v(xarrayonly.xcell_r5_c1.q)=0 v(xarrayonly.xcell_r5_c1.qb)={vdd} v(xarrayonly.xcell_r5_c2.q)={vdd} v(xarrayonly.xcell_r5_c2.qb)=0 v(xarrayonly.xcell_r5_c3.q)=0 v(xarrayonly.xcell_r5_c3.qb)={vdd} v(xarrayonly.xcell_r5_c4.q)={vdd} v(xarrayonly.xcell_r5_c4.qb)=0 v(xarrayonly.xcell_r5_c5.q)=0 v(xarrayonly.xcell_r5_c5.qb)={vdd} v(xarrayonly.xcell_r5_c6.q)={vdd} v(xarrayonly.xcell_r5_c6.qb)=0 v(xarrayonly.xcell_r5_c7.q)=0 v(xarrayonly.xcell_r5_c7.qb)={vdd}
.ic v(xarrayonly.xcell_r6_c0.q)=0 v(xarrayonly.xcell_r6_c0.qb)={vdd} v(xarrayonly.xcell_r6_c1.q)={vdd} v(xarrayonly.xcell_r6_c1.qb)=0 v(xarrayonly.xcell_r6_c2.q)=0 v(xarrayonly.xcell_r6_c2.qb)={vdd} v(xarrayonly.xcell_r6_c3.q)={vdd} v(xarrayonly.xcell_r6_c3.qb)=0 v(xarrayonly.xcell_r6_c4.q)=0 v(xarrayonly.xcell_r6_c4.qb)={vdd} v(xarrayonly.xcell_r6_c5.q)={vdd} v(xarrayonly.xcell_r6_c5.qb)=0 v(xarrayonly.xcell_r6_c6.q)=0 v(xarrayonly.xcell_r6_c6.qb)={vdd} v(xarrayonly.xcell_r6_c7.q)={vdd} v(xarrayonly.xcell_r6_c7.qb)=0
.ic v(xarrayonly.xcell_r7_c0.q)={vdd} v(xarrayonly.xcell_r7_c0.qb)=0 v(xarrayonly.xcell_r7_c1.q)=0 v(xarrayonly.xcell_r7_c1.qb)={vdd} v(xarrayonly.xcell_r7_c2.q)={vdd} v(xarrayonly.xcell_r7_c2.qb)=0 v(xarrayonly.xcell_r7_c3.q)=0 v(xarrayonly.xcell_r7_c3.qb)={vdd} v(xarrayonly.xcell_r7_c4.q)={vdd} v(xarrayonly.xcell_r7_c4.qb)=0 v(xarrayonly.xcell_r7_c5.q)=0 v(xarrayonly.xcell_r7_c5.qb)={vdd} v(xarrayonly.xcell_r7_c6.q)={vdd} v(xarrayonly.xcell_r7_c6.qb)=0 v(xarrayonly.xcell_r7_c7.q)=0 v(xarrayonly.xcell_r7_c7.qb)={vdd}
.ic v(xarrayonly.xcell_r8_c0.q)=0 v(xarrayonly.xcell_r8_c0.qb)={vdd} v(xarrayonly.xcell_r8_c1.q)={vdd} v(xarrayonly.xcell_r8_c1.qb)=0 v(xarrayonly.xcell_r8_c2.q)=0 v(xarrayonly.xcell_r8_c2.qb)={vdd} v(xarrayonly.xcell_r8_c3.q)={vdd} v(xarrayonly.xcell_r8_c3.qb)=0 v(xarrayonly.xcell_r8_c4.q)=0 v(xarrayonly.xcell_r8_c4.qb)={vdd} v(xarrayonly.xcell_r8_c5.q)={vdd} v(xarrayonly.xcell_r8_c5.qb)=0 v(xarrayonly.xcell_r8_c6.q)=0 v(xarrayonly.xcell_r8_c6.qb)={vdd} v(xarrayonly.xcell_r8_c7.q)={vdd} v(xarrayonly.xcell_r8_c7.qb)=0
.ic v(xarrayonly.xcell_r9_c0.q)={vdd} v(xarrayonly.xcell_r9_c0.qb)=0 v(xarrayonly.xcell_r9_c1.q)=0 v(xarrayonly.xcell_r9_c1.qb)={vdd} v(xarrayonly.xcell_r9_c2.q)={vdd} v(xarrayonly.xcell_r9_c2.qb)=0 v(xarrayonly.xcell_r9_c3.q)=0 v(xarrayonly.xcell_r9_c3.qb)={vdd} v(xarrayonly.xcell_r9_c4.q)={vdd} v(xarrayonly.xcell_r9_c4.qb)=0 v(xarrayonly.xcell_r9_c5.q)=0 v(xarrayonly.xcell_r9_c5.qb)={vdd} v(xarrayonly.xcell_r9_c6.q)={vdd} v(xarrayonly.xcell_r9_c6.qb)=0 v(xarrayonly.xcell_r9_c7.q)=0 v(xarrayonly.xcell_r9_c7.qb)={vdd}
.ic v(xarrayonly.xcell_r10_c0.q)=0 v(xarrayonly.xcell_r10_c0.qb)={vdd} v(xarrayonly.xcell_r10_c1.q)={vdd} v(xarrayonly.xcell_r10_c1.qb)=0 v(xarrayonly.xcell_r10_c2.q)=0 v(xarrayonly.xcell_r10_c2.qb)={vdd} v(xarrayonly.xcell_r10_c3.q)={vdd} v(xarrayonly.xcell_r10_c3.qb)=0 v(xarrayonly.xcell_r10_c4.q)=0 v(xarrayonly.xcell_r10_c4.qb)={vdd} v(xarrayonly.xcell_r10_c5.q)={vdd} v(xarrayonly.xcell_r10_c5.qb)=0 v(xarrayonly.xcell_r10_c6.q)=0 v(xarrayonly.xcell_r10_c6.qb)={vdd} v(xarrayonly.xcell_r10_c7.q)={vdd} v(xarrayonly.xcell_r10_c7.qb)=0
.ic v(xarrayonly.xcell_r11_c0.q)={vdd} v(xarrayonly.xcell_r11_c0.qb)=0 v(xarrayonly.xcell_r11_c1.q)=0 v(xarrayonly.xcell_r11_c1.qb)={vdd} v(xarrayonly.xcell_r11_c2.q)={vdd} v(xarrayonly.xcell_r11_c2.qb)=0 v(xarrayonly.xcell_r11_c3.q)=0 v(xarrayonly.xcell_r11_c3.qb)={vdd} v(xarrayonly.xcell_r11_c4.q)={vdd} v(xarrayonly.xcell_r11_c4.qb)=0 v(xarrayonly.xcell_r11_c5.q)=0 v(xarrayonly.xcell_r11_c5.qb)={vdd} v(xarrayonly.xcell_r11_c6.q)={vdd} v(xarrayonly.xcell_r11_c6.qb)=0 v(xarrayonly.xcell_r11_c7.q)=0 v(xarrayonly.xcell_r11_c7.qb)={vdd}
.ic v(xarrayonly.xcell_r12_c0.q)=0 v(xarrayonly.xcell_r12_c0.qb)={vdd} v(xarrayonly.xcell_r12_c1.q)={vdd} v(xarrayonly.xcell_r12_c1.qb)=0 v(xarrayonly.xcell_r12_c2.q)=0 v(xarrayonly.xcell_r12_c2.qb)={vdd} v(xarrayonly.xcell_r12_c3.q)={vdd} v(xarrayonly.xcell_r12_c3.qb)=0 v(xarrayonly.xcell_r12_c4.q)=0 v(xarrayonly.xcell_r12_c4.qb)={vdd} v(xarrayonly.xcell_r12_c5.q)={vdd} v(xarrayonly.xcell_r12_c5.qb)=0 v(xarrayonly.xcell_r12_c6.q)=0 v(xarrayonly.xcell_r12_c6.qb)={vdd} v(xarrayonly.xcell_r12_c7.q)={vdd} v(xarrayonly.xcell_r12_c7.qb)=0
.ic v(xarrayonly.xcell_r13_c0.q)={vdd} v(xarrayonly.xcell_r13_c0.qb)=0 v(xarrayonly.xcell_r13_c1.q)=0 v(xarrayonly.xcell_r13_c1.qb)={vdd} v(xarrayonly.xcell_r13_c2.q)={vdd} v(xarrayonly.xcell_r13_c2.qb)=0 v(xarrayonly.xcell_r13_c3.q)=0 v(xarrayonly.xcell_r13_c3.qb)={vdd} v(xarrayonly.xcell_r13_c4.q)={vdd} v(xarrayonly.xcell_r13_c4.qb)=0 v(xarrayonly.xcell_r13_c5.q)=0 v(xarrayonly.xcell_r13_c5.qb)={vdd} v(xarrayonly.xcell_r13_c6.q)={vdd} v(xarrayonly.xcell_r13_c6.qb)=0 v(xarrayonly.xcell_r13_c7.q)=0 v(xarrayonly.xcell_r13_c7.qb)={vdd}
.ic v(xarrayonly.xcell_r14_c0.q)=0 v(xarrayonly.xcell_r14_c0.qb)={vdd} v(xarrayonly.xcell_r14_c1.q)={vdd} v(xarrayonly.xcell_r14_c1.qb)=0 v(xarrayonly.xcell_r14_c2.q)=0 v(xarrayonly.xcell_r14_c2.qb)={vdd} v(xarrayonly.xcell_r14_c3.q)={vdd} v(xarrayonly.xcell_r14_c3.qb)=0 v(xarrayonly.xcell_r14_c4.q)=0 v(xarrayonly.xcell_r14_c4.qb)={vdd} v(xarrayonly.xcell_r14_c5.q)={vdd} v(xarrayonly.xcell_r14_c5.qb)=0 v(xarrayonly.xcell_r14_c6.q)=0 v(xarrayonly.xcell_r14_c6.qb)={vdd} v(xarrayonly.xcell_r14_c7.q)={vdd} v(xarrayonly.xcell_r14_c7.qb)=0
.ic v(xarrayonly.xcell_r15_c0.q)={vdd} v(xarrayonly.xcell_r15_c0.qb)=0 v(xarrayonly.xcell_r15_c1.q)=0 v(xarrayonly.xcell_r15_c1.qb)={vdd} v(xarrayonly.xcell_r15_c2.q)={vdd} v(xarrayonly.xcell_r15_c2.qb)=0 v(xarrayonly.xcell_r15_c3.q)=0 v(xarrayonly.xcell_r15_c3.qb)={vdd} v(xarrayonly.xcell_r15_c4.q)={vdd} v(xarrayonly.xcell_r15_c4.qb)=0 v(xarrayonly.xcell_r15_c5.q)=0 v(xarrayonly.xcell_r15_c5.qb)={vdd} v(xarrayonly.xcell_r15_c6.q)={vdd} v(xarrayonly.xcell_r15_c6.qb)=0 v(xarrayonly.xcell_r15_c7.q)=0 v(xarrayonly.xcell_r15_c7.qb)={vdd}
