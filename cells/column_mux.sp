.subckt column_mux BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 SEL0 SEL1 DL0 DL1 DL2 DL3 DLB0 DLB1 DLB2 DLB3 VDD VSS

* SELECT COMPLEMENTS
Xpsel0 sel0b SEL0 VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.53p ad=0.38p ps=4.06u pd=2.76u  $ two fingers; long, because it switches only while CLK is high and leaks in standby
Xnsel0 sel0b SEL0 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.35p ad=0.275p ps=2.9u pd=2.1u  $ two fingers, half the PMOS
Xpsel1 sel1b SEL1 VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.53p ad=0.38p ps=4.06u pd=2.76u  $ two fingers; long, because it switches only while CLK is high and leaks in standby
Xnsel1 sel1b SEL1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.35p ad=0.275p ps=2.9u pd=2.1u  $ two fingers, half the PMOS

* BIT 0
Xnbl0 BL0 SEL0 DL0 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl0 BL0 sel0b DL0 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnbl1 BL1 SEL1 DL0 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl1 BL1 sel1b DL0 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb0 BLB0 SEL0 DLB0 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb0 BLB0 sel0b DLB0 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb1 BLB1 SEL1 DLB0 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb1 BLB1 sel1b DLB0 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD

* BIT 1
Xnbl2 BL2 SEL0 DL1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl2 BL2 sel0b DL1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnbl3 BL3 SEL1 DL1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl3 BL3 sel1b DL1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb2 BLB2 SEL0 DLB1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb2 BLB2 sel0b DLB1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb3 BLB3 SEL1 DLB1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb3 BLB3 sel1b DLB1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD

* BIT 2
Xnbl4 BL4 SEL0 DL2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl4 BL4 sel0b DL2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnbl5 BL5 SEL1 DL2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl5 BL5 sel1b DL2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb4 BLB4 SEL0 DLB2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb4 BLB4 sel0b DLB2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb5 BLB5 SEL1 DLB2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb5 BLB5 sel1b DLB2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD

* BIT 3
Xnbl6 BL6 SEL0 DL3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl6 BL6 sel0b DL3 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnbl7 BL7 SEL1 DL3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl7 BL7 sel1b DL3 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb6 BLB6 SEL0 DLB3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb6 BLB6 sel0b DLB3 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb7 BLB7 SEL1 DLB3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb7 BLB7 sel1b DLB3 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD

.ends
