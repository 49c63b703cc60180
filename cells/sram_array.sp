* typed out by scripts/gen_array.py
.subckt sram_array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

xcell_r0_c0 BL0 BLB0 WL0 VDD VSS bitcell
xcell_r0_c1 BL1 BLB1 WL0 VDD VSS bitcell
xcell_r0_c2 BL2 BLB2 WL0 VDD VSS bitcell
xcell_r0_c3 BL3 BLB3 WL0 VDD VSS bitcell
xcell_r0_c4 BL4 BLB4 WL0 VDD VSS bitcell
xcell_r0_c5 BL5 BLB5 WL0 VDD VSS bitcell
xcell_r0_c6 BL6 BLB6 WL0 VDD VSS bitcell
xcell_r0_c7 BL7 BLB7 WL0 VDD VSS bitcell
xcell_r1_c0 BL0 BLB0 WL1 VDD VSS bitcell
xcell_r1_c1 BL1 BLB1 WL1 VDD VSS bitcell
xcell_r1_c2 BL2 BLB2 WL1 VDD VSS bitcell
xcell_r1_c3 BL3 BLB3 WL1 VDD VSS bitcell
xcell_r1_c4 BL4 BLB4 WL1 VDD VSS bitcell
xcell_r1_c5 BL5 BLB5 WL1 VDD VSS bitcell
xcell_r1_c6 BL6 BLB6 WL1 VDD VSS bitcell
xcell_r1_c7 BL7 BLB7 WL1 VDD VSS bitcell
xcell_r2_c0 BL0 BLB0 WL2 VDD VSS bitcell
xcell_r2_c1 BL1 BLB1 WL2 VDD VSS bitcell
xcell_r2_c2 BL2 BLB2 WL2 VDD VSS bitcell
xcell_r2_c3 BL3 BLB3 WL2 VDD VSS bitcell
xcell_r2_c4 BL4 BLB4 WL2 VDD VSS bitcell
xcell_r2_c5 BL5 BLB5 WL2 VDD VSS bitcell
xcell_r2_c6 BL6 BLB6 WL2 VDD VSS bitcell
xcell_r2_c7 BL7 BLB7 WL2 VDD VSS bitcell
xcell_r3_c0 BL0 BLB0 WL3 VDD VSS bitcell
xcell_r3_c1 BL1 BLB1 WL3 VDD VSS bitcell
xcell_r3_c2 BL2 BLB2 WL3 VDD VSS bitcell
xcell_r3_c3 BL3 BLB3 WL3 VDD VSS bitcell
xcell_r3_c4 BL4 BLB4 WL3 VDD VSS bitcell
xcell_r3_c5 BL5 BLB5 WL3 VDD VSS bitcell
xcell_r3_c6 BL6 BLB6 WL3 VDD VSS bitcell
xcell_r3_c7 BL7 BLB7 WL3 VDD VSS bitcell
xcell_r4_c0 BL0 BLB0 WL4 VDD VSS bitcell
xcell_r4_c1 BL1 BLB1 WL4 VDD VSS bitcell
xcell_r4_c2 BL2 BLB2 WL4 VDD VSS bitcell
xcell_r4_c3 BL3 BLB3 WL4 VDD VSS bitcell
xcell_r4_c4 BL4 BLB4 WL4 VDD VSS bitcell
xcell_r4_c5 BL5 BLB5 WL4 VDD VSS bitcell
xcell_r4_c6 BL6 BLB6 WL4 VDD VSS bitcell
xcell_r4_c7 BL7 BLB7 WL4 VDD VSS bitcell
xcell_r5_c0 BL0 BLB0 WL5 VDD VSS bitcell
xcell_r5_c1 BL1 BLB1 WL5 VDD VSS bitcell
xcell_r5_c2 BL2 BLB2 WL5 VDD VSS bitcell
xcell_r5_c3 BL3 BLB3 WL5 VDD VSS bitcell
xcell_r5_c4 BL4 BLB4 WL5 VDD VSS bitcell
xcell_r5_c5 BL5 BLB5 WL5 VDD VSS bitcell
xcell_r5_c6 BL6 BLB6 WL5 VDD VSS bitcell
xcell_r5_c7 BL7 BLB7 WL5 VDD VSS bitcell
xcell_r6_c0 BL0 BLB0 WL6 VDD VSS bitcell
xcell_r6_c1 BL1 BLB1 WL6 VDD VSS bitcell
xcell_r6_c2 BL2 BLB2 WL6 VDD VSS bitcell
xcell_r6_c3 BL3 BLB3 WL6 VDD VSS bitcell
xcell_r6_c4 BL4 BLB4 WL6 VDD VSS bitcell
xcell_r6_c5 BL5 BLB5 WL6 VDD VSS bitcell
xcell_r6_c6 BL6 BLB6 WL6 VDD VSS bitcell
xcell_r6_c7 BL7 BLB7 WL6 VDD VSS bitcell
xcell_r7_c0 BL0 BLB0 WL7 VDD VSS bitcell
xcell_r7_c1 BL1 BLB1 WL7 VDD VSS bitcell
xcell_r7_c2 BL2 BLB2 WL7 VDD VSS bitcell
xcell_r7_c3 BL3 BLB3 WL7 VDD VSS bitcell
xcell_r7_c4 BL4 BLB4 WL7 VDD VSS bitcell
xcell_r7_c5 BL5 BLB5 WL7 VDD VSS bitcell
xcell_r7_c6 BL6 BLB6 WL7 VDD VSS bitcell
xcell_r7_c7 BL7 BLB7 WL7 VDD VSS bitcell
xcell_r8_c0 BL0 BLB0 WL8 VDD VSS bitcell
xcell_r8_c1 BL1 BLB1 WL8 VDD VSS bitcell
xcell_r8_c2 BL2 BLB2 WL8 VDD VSS bitcell
xcell_r8_c3 BL3 BLB3 WL8 VDD VSS bitcell
xcell_r8_c4 BL4 BLB4 WL8 VDD VSS bitcell
xcell_r8_c5 BL5 BLB5 WL8 VDD VSS bitcell
xcell_r8_c6 BL6 BLB6 WL8 VDD VSS bitcell
xcell_r8_c7 BL7 BLB7 WL8 VDD VSS bitcell
xcell_r9_c0 BL0 BLB0 WL9 VDD VSS bitcell
xcell_r9_c1 BL1 BLB1 WL9 VDD VSS bitcell
xcell_r9_c2 BL2 BLB2 WL9 VDD VSS bitcell
xcell_r9_c3 BL3 BLB3 WL9 VDD VSS bitcell
xcell_r9_c4 BL4 BLB4 WL9 VDD VSS bitcell
xcell_r9_c5 BL5 BLB5 WL9 VDD VSS bitcell
xcell_r9_c6 BL6 BLB6 WL9 VDD VSS bitcell
xcell_r9_c7 BL7 BLB7 WL9 VDD VSS bitcell
xcell_r10_c0 BL0 BLB0 WL10 VDD VSS bitcell
xcell_r10_c1 BL1 BLB1 WL10 VDD VSS bitcell
xcell_r10_c2 BL2 BLB2 WL10 VDD VSS bitcell
xcell_r10_c3 BL3 BLB3 WL10 VDD VSS bitcell
xcell_r10_c4 BL4 BLB4 WL10 VDD VSS bitcell
xcell_r10_c5 BL5 BLB5 WL10 VDD VSS bitcell
xcell_r10_c6 BL6 BLB6 WL10 VDD VSS bitcell
xcell_r10_c7 BL7 BLB7 WL10 VDD VSS bitcell
xcell_r11_c0 BL0 BLB0 WL11 VDD VSS bitcell
xcell_r11_c1 BL1 BLB1 WL11 VDD VSS bitcell
xcell_r11_c2 BL2 BLB2 WL11 VDD VSS bitcell
xcell_r11_c3 BL3 BLB3 WL11 VDD VSS bitcell
xcell_r11_c4 BL4 BLB4 WL11 VDD VSS bitcell
xcell_r11_c5 BL5 BLB5 WL11 VDD VSS bitcell
xcell_r11_c6 BL6 BLB6 WL11 VDD VSS bitcell
xcell_r11_c7 BL7 BLB7 WL11 VDD VSS bitcell
xcell_r12_c0 BL0 BLB0 WL12 VDD VSS bitcell
xcell_r12_c1 BL1 BLB1 WL12 VDD VSS bitcell
xcell_r12_c2 BL2 BLB2 WL12 VDD VSS bitcell
xcell_r12_c3 BL3 BLB3 WL12 VDD VSS bitcell
xcell_r12_c4 BL4 BLB4 WL12 VDD VSS bitcell
xcell_r12_c5 BL5 BLB5 WL12 VDD VSS bitcell
xcell_r12_c6 BL6 BLB6 WL12 VDD VSS bitcell
xcell_r12_c7 BL7 BLB7 WL12 VDD VSS bitcell
xcell_r13_c0 BL0 BLB0 WL13 VDD VSS bitcell
xcell_r13_c1 BL1 BLB1 WL13 VDD VSS bitcell
xcell_r13_c2 BL2 BLB2 WL13 VDD VSS bitcell
xcell_r13_c3 BL3 BLB3 WL13 VDD VSS bitcell
xcell_r13_c4 BL4 BLB4 WL13 VDD VSS bitcell
xcell_r13_c5 BL5 BLB5 WL13 VDD VSS bitcell
xcell_r13_c6 BL6 BLB6 WL13 VDD VSS bitcell
xcell_r13_c7 BL7 BLB7 WL13 VDD VSS bitcell
xcell_r14_c0 BL0 BLB0 WL14 VDD VSS bitcell
xcell_r14_c1 BL1 BLB1 WL14 VDD VSS bitcell
xcell_r14_c2 BL2 BLB2 WL14 VDD VSS bitcell
xcell_r14_c3 BL3 BLB3 WL14 VDD VSS bitcell
xcell_r14_c4 BL4 BLB4 WL14 VDD VSS bitcell
xcell_r14_c5 BL5 BLB5 WL14 VDD VSS bitcell
xcell_r14_c6 BL6 BLB6 WL14 VDD VSS bitcell
xcell_r14_c7 BL7 BLB7 WL14 VDD VSS bitcell
xcell_r15_c0 BL0 BLB0 WL15 VDD VSS bitcell
xcell_r15_c1 BL1 BLB1 WL15 VDD VSS bitcell
xcell_r15_c2 BL2 BLB2 WL15 VDD VSS bitcell
xcell_r15_c3 BL3 BLB3 WL15 VDD VSS bitcell
xcell_r15_c4 BL4 BLB4 WL15 VDD VSS bitcell
xcell_r15_c5 BL5 BLB5 WL15 VDD VSS bitcell
xcell_r15_c6 BL6 BLB6 WL15 VDD VSS bitcell
xcell_r15_c7 BL7 BLB7 WL15 VDD VSS bitcell

.ends sram_array
