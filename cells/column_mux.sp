.subckt column_mux BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 SEL0 SEL1 DL0 DL1 DL2 DL3 DLB0 DLB1 DLB2 DLB3 VDD VSS

* SELECT COMPLEMENTS
Xpsel0 sel0b SEL0 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives eight 1u PMOS gates
Xnsel0 sel0b SEL0 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half the PMOS, balanced edges
Xpsel1 sel1b SEL1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives eight 1u PMOS gates
Xnsel1 sel1b SEL1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half the PMOS, balanced edges

* BIT 0
Xnbl0 BL0 SEL0 dl0_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl0 BL0 sel0b dl0_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnbl1 BL1 SEL1 dl0_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl1 BL1 sel1b dl0_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb0 BLB0 SEL0 dlb0_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb0 BLB0 sel0b dlb0_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb1 BLB1 SEL1 dlb0_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb1 BLB1 sel1b dlb0_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Cdl0_near dl0_mux VSS 1.275f  $ 15 um Metal2, half at each end
Rdl0 dl0_mux DL0 37.5
Cdl0_far DL0 VSS 1.275f
Cdlb0_near dlb0_mux VSS 1.275f  $ 15 um Metal2, half at each end
Rdlb0 dlb0_mux DLB0 37.5
Cdlb0_far DLB0 VSS 1.275f

* BIT 1
Xnbl2 BL2 SEL0 dl1_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl2 BL2 sel0b dl1_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnbl3 BL3 SEL1 dl1_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl3 BL3 sel1b dl1_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb2 BLB2 SEL0 dlb1_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb2 BLB2 sel0b dlb1_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb3 BLB3 SEL1 dlb1_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb3 BLB3 sel1b dlb1_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Cdl1_near dl1_mux VSS 1.275f  $ 15 um Metal2, half at each end
Rdl1 dl1_mux DL1 37.5
Cdl1_far DL1 VSS 1.275f
Cdlb1_near dlb1_mux VSS 1.275f  $ 15 um Metal2, half at each end
Rdlb1 dlb1_mux DLB1 37.5
Cdlb1_far DLB1 VSS 1.275f

* BIT 2
Xnbl4 BL4 SEL0 dl2_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl4 BL4 sel0b dl2_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnbl5 BL5 SEL1 dl2_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl5 BL5 sel1b dl2_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb4 BLB4 SEL0 dlb2_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb4 BLB4 sel0b dlb2_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb5 BLB5 SEL1 dlb2_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb5 BLB5 sel1b dlb2_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Cdl2_near dl2_mux VSS 1.275f  $ 15 um Metal2, half at each end
Rdl2 dl2_mux DL2 37.5
Cdl2_far DL2 VSS 1.275f
Cdlb2_near dlb2_mux VSS 1.275f  $ 15 um Metal2, half at each end
Rdlb2 dlb2_mux DLB2 37.5
Cdlb2_far DLB2 VSS 1.275f

* BIT 3
Xnbl6 BL6 SEL0 dl3_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl6 BL6 sel0b dl3_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnbl7 BL7 SEL1 dl3_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpbl7 BL7 sel1b dl3_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb6 BLB6 SEL0 dlb3_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb6 BLB6 sel0b dlb3_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Xnblb7 BLB7 SEL1 dlb3_mux VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ write path, pulls the bitline to 0 V
Xpblb7 BLB7 sel1b dlb3_mux VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ read split and precharge near VDD
Cdl3_near dl3_mux VSS 1.275f  $ 15 um Metal2, half at each end
Rdl3 dl3_mux DL3 37.5
Cdl3_far DL3 VSS 1.275f
Cdlb3_near dlb3_mux VSS 1.275f  $ 15 um Metal2, half at each end
Rdlb3 dlb3_mux DLB3 37.5
Cdlb3_far DLB3 VSS 1.275f

.ends
