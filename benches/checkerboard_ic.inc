* typed out by scripts/gen_stimulus.py from measure/pattern.py; do not edit
* xmem.xarray preset to the physical checkerboard
* Storage nodes are named as in the extracted array, which every sign-off run simulates.
* ngspice stops on an .ic line that names no node it has, so a run on the cell netlist fails.
.ic v(xmem.xarray.xcell_r0_c0_q)=0 v(xmem.xarray.xcell_r0_c0_qb)={vdd} v(xmem.xarray.xcell_r0_c1_q)={vdd} v(xmem.xarray.xcell_r0_c1_qb)=0 v(xmem.xarray.xcell_r0_c2_q)=0 v(xmem.xarray.xcell_r0_c2_qb)={vdd} v(xmem.xarray.xcell_r0_c3_q)={vdd} v(xmem.xarray.xcell_r0_c3_qb)=0 v(xmem.xarray.xcell_r0_c4_q)=0 v(xmem.xarray.xcell_r0_c4_qb)={vdd} v(xmem.xarray.xcell_r0_c5_q)={vdd} v(xmem.xarray.xcell_r0_c5_qb)=0 v(xmem.xarray.xcell_r0_c6_q)=0 v(xmem.xarray.xcell_r0_c6_qb)={vdd} v(xmem.xarray.xcell_r0_c7_q)={vdd} v(xmem.xarray.xcell_r0_c7_qb)=0
.ic v(xmem.xarray.xcell_r1_c0_q)={vdd} v(xmem.xarray.xcell_r1_c0_qb)=0 v(xmem.xarray.xcell_r1_c1_q)=0 v(xmem.xarray.xcell_r1_c1_qb)={vdd} v(xmem.xarray.xcell_r1_c2_q)={vdd} v(xmem.xarray.xcell_r1_c2_qb)=0 v(xmem.xarray.xcell_r1_c3_q)=0 v(xmem.xarray.xcell_r1_c3_qb)={vdd} v(xmem.xarray.xcell_r1_c4_q)={vdd} v(xmem.xarray.xcell_r1_c4_qb)=0 v(xmem.xarray.xcell_r1_c5_q)=0 v(xmem.xarray.xcell_r1_c5_qb)={vdd} v(xmem.xarray.xcell_r1_c6_q)={vdd} v(xmem.xarray.xcell_r1_c6_qb)=0 v(xmem.xarray.xcell_r1_c7_q)=0 v(xmem.xarray.xcell_r1_c7_qb)={vdd}
.ic v(xmem.xarray.xcell_r2_c0_q)=0 v(xmem.xarray.xcell_r2_c0_qb)={vdd} v(xmem.xarray.xcell_r2_c1_q)={vdd} v(xmem.xarray.xcell_r2_c1_qb)=0 v(xmem.xarray.xcell_r2_c2_q)=0 v(xmem.xarray.xcell_r2_c2_qb)={vdd} v(xmem.xarray.xcell_r2_c3_q)={vdd} v(xmem.xarray.xcell_r2_c3_qb)=0 v(xmem.xarray.xcell_r2_c4_q)=0 v(xmem.xarray.xcell_r2_c4_qb)={vdd} v(xmem.xarray.xcell_r2_c5_q)={vdd} v(xmem.xarray.xcell_r2_c5_qb)=0 v(xmem.xarray.xcell_r2_c6_q)=0 v(xmem.xarray.xcell_r2_c6_qb)={vdd} v(xmem.xarray.xcell_r2_c7_q)={vdd} v(xmem.xarray.xcell_r2_c7_qb)=0
.ic v(xmem.xarray.xcell_r3_c0_q)={vdd} v(xmem.xarray.xcell_r3_c0_qb)=0 v(xmem.xarray.xcell_r3_c1_q)=0 v(xmem.xarray.xcell_r3_c1_qb)={vdd} v(xmem.xarray.xcell_r3_c2_q)={vdd} v(xmem.xarray.xcell_r3_c2_qb)=0 v(xmem.xarray.xcell_r3_c3_q)=0 v(xmem.xarray.xcell_r3_c3_qb)={vdd} v(xmem.xarray.xcell_r3_c4_q)={vdd} v(xmem.xarray.xcell_r3_c4_qb)=0 v(xmem.xarray.xcell_r3_c5_q)=0 v(xmem.xarray.xcell_r3_c5_qb)={vdd} v(xmem.xarray.xcell_r3_c6_q)={vdd} v(xmem.xarray.xcell_r3_c6_qb)=0 v(xmem.xarray.xcell_r3_c7_q)=0 v(xmem.xarray.xcell_r3_c7_qb)={vdd}
.ic v(xmem.xarray.xcell_r4_c0_q)=0 v(xmem.xarray.xcell_r4_c0_qb)={vdd} v(xmem.xarray.xcell_r4_c1_q)={vdd} v(xmem.xarray.xcell_r4_c1_qb)=0 v(xmem.xarray.xcell_r4_c2_q)=0 v(xmem.xarray.xcell_r4_c2_qb)={vdd} v(xmem.xarray.xcell_r4_c3_q)={vdd} v(xmem.xarray.xcell_r4_c3_qb)=0 v(xmem.xarray.xcell_r4_c4_q)=0 v(xmem.xarray.xcell_r4_c4_qb)={vdd} v(xmem.xarray.xcell_r4_c5_q)={vdd} v(xmem.xarray.xcell_r4_c5_qb)=0 v(xmem.xarray.xcell_r4_c6_q)=0 v(xmem.xarray.xcell_r4_c6_qb)={vdd} v(xmem.xarray.xcell_r4_c7_q)={vdd} v(xmem.xarray.xcell_r4_c7_qb)=0
.ic v(xmem.xarray.xcell_r5_c0_q)={vdd} v(xmem.xarray.xcell_r5_c0_qb)=0 v(xmem.xarray.xcell_r5_c1_q)=0 v(xmem.xarray.xcell_r5_c1_qb)={vdd} v(xmem.xarray.xcell_r5_c2_q)={vdd} v(xmem.xarray.xcell_r5_c2_qb)=0 v(xmem.xarray.xcell_r5_c3_q)=0 v(xmem.xarray.xcell_r5_c3_qb)={vdd} v(xmem.xarray.xcell_r5_c4_q)={vdd} v(xmem.xarray.xcell_r5_c4_qb)=0 v(xmem.xarray.xcell_r5_c5_q)=0 v(xmem.xarray.xcell_r5_c5_qb)={vdd} v(xmem.xarray.xcell_r5_c6_q)={vdd} v(xmem.xarray.xcell_r5_c6_qb)=0 v(xmem.xarray.xcell_r5_c7_q)=0 v(xmem.xarray.xcell_r5_c7_qb)={vdd}
.ic v(xmem.xarray.xcell_r6_c0_q)=0 v(xmem.xarray.xcell_r6_c0_qb)={vdd} v(xmem.xarray.xcell_r6_c1_q)={vdd} v(xmem.xarray.xcell_r6_c1_qb)=0 v(xmem.xarray.xcell_r6_c2_q)=0 v(xmem.xarray.xcell_r6_c2_qb)={vdd} v(xmem.xarray.xcell_r6_c3_q)={vdd} v(xmem.xarray.xcell_r6_c3_qb)=0 v(xmem.xarray.xcell_r6_c4_q)=0 v(xmem.xarray.xcell_r6_c4_qb)={vdd} v(xmem.xarray.xcell_r6_c5_q)={vdd} v(xmem.xarray.xcell_r6_c5_qb)=0 v(xmem.xarray.xcell_r6_c6_q)=0 v(xmem.xarray.xcell_r6_c6_qb)={vdd} v(xmem.xarray.xcell_r6_c7_q)={vdd} v(xmem.xarray.xcell_r6_c7_qb)=0
.ic v(xmem.xarray.xcell_r7_c0_q)={vdd} v(xmem.xarray.xcell_r7_c0_qb)=0 v(xmem.xarray.xcell_r7_c1_q)=0 v(xmem.xarray.xcell_r7_c1_qb)={vdd} v(xmem.xarray.xcell_r7_c2_q)={vdd} v(xmem.xarray.xcell_r7_c2_qb)=0 v(xmem.xarray.xcell_r7_c3_q)=0 v(xmem.xarray.xcell_r7_c3_qb)={vdd} v(xmem.xarray.xcell_r7_c4_q)={vdd} v(xmem.xarray.xcell_r7_c4_qb)=0 v(xmem.xarray.xcell_r7_c5_q)=0 v(xmem.xarray.xcell_r7_c5_qb)={vdd} v(xmem.xarray.xcell_r7_c6_q)={vdd} v(xmem.xarray.xcell_r7_c6_qb)=0 v(xmem.xarray.xcell_r7_c7_q)=0 v(xmem.xarray.xcell_r7_c7_qb)={vdd}
.ic v(xmem.xarray.xcell_r8_c0_q)=0 v(xmem.xarray.xcell_r8_c0_qb)={vdd} v(xmem.xarray.xcell_r8_c1_q)={vdd} v(xmem.xarray.xcell_r8_c1_qb)=0 v(xmem.xarray.xcell_r8_c2_q)=0 v(xmem.xarray.xcell_r8_c2_qb)={vdd} v(xmem.xarray.xcell_r8_c3_q)={vdd} v(xmem.xarray.xcell_r8_c3_qb)=0 v(xmem.xarray.xcell_r8_c4_q)=0 v(xmem.xarray.xcell_r8_c4_qb)={vdd} v(xmem.xarray.xcell_r8_c5_q)={vdd} v(xmem.xarray.xcell_r8_c5_qb)=0 v(xmem.xarray.xcell_r8_c6_q)=0 v(xmem.xarray.xcell_r8_c6_qb)={vdd} v(xmem.xarray.xcell_r8_c7_q)={vdd} v(xmem.xarray.xcell_r8_c7_qb)=0
.ic v(xmem.xarray.xcell_r9_c0_q)={vdd} v(xmem.xarray.xcell_r9_c0_qb)=0 v(xmem.xarray.xcell_r9_c1_q)=0 v(xmem.xarray.xcell_r9_c1_qb)={vdd} v(xmem.xarray.xcell_r9_c2_q)={vdd} v(xmem.xarray.xcell_r9_c2_qb)=0 v(xmem.xarray.xcell_r9_c3_q)=0 v(xmem.xarray.xcell_r9_c3_qb)={vdd} v(xmem.xarray.xcell_r9_c4_q)={vdd} v(xmem.xarray.xcell_r9_c4_qb)=0 v(xmem.xarray.xcell_r9_c5_q)=0 v(xmem.xarray.xcell_r9_c5_qb)={vdd} v(xmem.xarray.xcell_r9_c6_q)={vdd} v(xmem.xarray.xcell_r9_c6_qb)=0 v(xmem.xarray.xcell_r9_c7_q)=0 v(xmem.xarray.xcell_r9_c7_qb)={vdd}
.ic v(xmem.xarray.xcell_r10_c0_q)=0 v(xmem.xarray.xcell_r10_c0_qb)={vdd} v(xmem.xarray.xcell_r10_c1_q)={vdd} v(xmem.xarray.xcell_r10_c1_qb)=0 v(xmem.xarray.xcell_r10_c2_q)=0 v(xmem.xarray.xcell_r10_c2_qb)={vdd} v(xmem.xarray.xcell_r10_c3_q)={vdd} v(xmem.xarray.xcell_r10_c3_qb)=0 v(xmem.xarray.xcell_r10_c4_q)=0 v(xmem.xarray.xcell_r10_c4_qb)={vdd} v(xmem.xarray.xcell_r10_c5_q)={vdd} v(xmem.xarray.xcell_r10_c5_qb)=0 v(xmem.xarray.xcell_r10_c6_q)=0 v(xmem.xarray.xcell_r10_c6_qb)={vdd} v(xmem.xarray.xcell_r10_c7_q)={vdd} v(xmem.xarray.xcell_r10_c7_qb)=0
.ic v(xmem.xarray.xcell_r11_c0_q)={vdd} v(xmem.xarray.xcell_r11_c0_qb)=0 v(xmem.xarray.xcell_r11_c1_q)=0 v(xmem.xarray.xcell_r11_c1_qb)={vdd} v(xmem.xarray.xcell_r11_c2_q)={vdd} v(xmem.xarray.xcell_r11_c2_qb)=0 v(xmem.xarray.xcell_r11_c3_q)=0 v(xmem.xarray.xcell_r11_c3_qb)={vdd} v(xmem.xarray.xcell_r11_c4_q)={vdd} v(xmem.xarray.xcell_r11_c4_qb)=0 v(xmem.xarray.xcell_r11_c5_q)=0 v(xmem.xarray.xcell_r11_c5_qb)={vdd} v(xmem.xarray.xcell_r11_c6_q)={vdd} v(xmem.xarray.xcell_r11_c6_qb)=0 v(xmem.xarray.xcell_r11_c7_q)=0 v(xmem.xarray.xcell_r11_c7_qb)={vdd}
.ic v(xmem.xarray.xcell_r12_c0_q)=0 v(xmem.xarray.xcell_r12_c0_qb)={vdd} v(xmem.xarray.xcell_r12_c1_q)={vdd} v(xmem.xarray.xcell_r12_c1_qb)=0 v(xmem.xarray.xcell_r12_c2_q)=0 v(xmem.xarray.xcell_r12_c2_qb)={vdd} v(xmem.xarray.xcell_r12_c3_q)={vdd} v(xmem.xarray.xcell_r12_c3_qb)=0 v(xmem.xarray.xcell_r12_c4_q)=0 v(xmem.xarray.xcell_r12_c4_qb)={vdd} v(xmem.xarray.xcell_r12_c5_q)={vdd} v(xmem.xarray.xcell_r12_c5_qb)=0 v(xmem.xarray.xcell_r12_c6_q)=0 v(xmem.xarray.xcell_r12_c6_qb)={vdd} v(xmem.xarray.xcell_r12_c7_q)={vdd} v(xmem.xarray.xcell_r12_c7_qb)=0
.ic v(xmem.xarray.xcell_r13_c0_q)={vdd} v(xmem.xarray.xcell_r13_c0_qb)=0 v(xmem.xarray.xcell_r13_c1_q)=0 v(xmem.xarray.xcell_r13_c1_qb)={vdd} v(xmem.xarray.xcell_r13_c2_q)={vdd} v(xmem.xarray.xcell_r13_c2_qb)=0 v(xmem.xarray.xcell_r13_c3_q)=0 v(xmem.xarray.xcell_r13_c3_qb)={vdd} v(xmem.xarray.xcell_r13_c4_q)={vdd} v(xmem.xarray.xcell_r13_c4_qb)=0 v(xmem.xarray.xcell_r13_c5_q)=0 v(xmem.xarray.xcell_r13_c5_qb)={vdd} v(xmem.xarray.xcell_r13_c6_q)={vdd} v(xmem.xarray.xcell_r13_c6_qb)=0 v(xmem.xarray.xcell_r13_c7_q)=0 v(xmem.xarray.xcell_r13_c7_qb)={vdd}
.ic v(xmem.xarray.xcell_r14_c0_q)=0 v(xmem.xarray.xcell_r14_c0_qb)={vdd} v(xmem.xarray.xcell_r14_c1_q)={vdd} v(xmem.xarray.xcell_r14_c1_qb)=0 v(xmem.xarray.xcell_r14_c2_q)=0 v(xmem.xarray.xcell_r14_c2_qb)={vdd} v(xmem.xarray.xcell_r14_c3_q)={vdd} v(xmem.xarray.xcell_r14_c3_qb)=0 v(xmem.xarray.xcell_r14_c4_q)=0 v(xmem.xarray.xcell_r14_c4_qb)={vdd} v(xmem.xarray.xcell_r14_c5_q)={vdd} v(xmem.xarray.xcell_r14_c5_qb)=0 v(xmem.xarray.xcell_r14_c6_q)=0 v(xmem.xarray.xcell_r14_c6_qb)={vdd} v(xmem.xarray.xcell_r14_c7_q)={vdd} v(xmem.xarray.xcell_r14_c7_qb)=0
.ic v(xmem.xarray.xcell_r15_c0_q)={vdd} v(xmem.xarray.xcell_r15_c0_qb)=0 v(xmem.xarray.xcell_r15_c1_q)=0 v(xmem.xarray.xcell_r15_c1_qb)={vdd} v(xmem.xarray.xcell_r15_c2_q)={vdd} v(xmem.xarray.xcell_r15_c2_qb)=0 v(xmem.xarray.xcell_r15_c3_q)=0 v(xmem.xarray.xcell_r15_c3_qb)={vdd} v(xmem.xarray.xcell_r15_c4_q)={vdd} v(xmem.xarray.xcell_r15_c4_qb)=0 v(xmem.xarray.xcell_r15_c5_q)=0 v(xmem.xarray.xcell_r15_c5_qb)={vdd} v(xmem.xarray.xcell_r15_c6_q)={vdd} v(xmem.xarray.xcell_r15_c6_qb)=0 v(xmem.xarray.xcell_r15_c7_q)=0 v(xmem.xarray.xcell_r15_c7_qb)={vdd}
