* typed out by scripts/gen_row_decoder.py
.subckt row_decoder A4 A3 A2 A1 LE EVAL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* LOCAL LE COMPLEMENT
Xleb_p leb LE VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ four latches, long
Xleb_n leb LE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.2125p ad=0.2125p ps=1.85u pd=1.85u  $ four latches

* A4 LATCH
Xa4t_n A4 LE a4_x VSS sg13_lv_nmos w=0.5u l=0.13u as=0.127p ad=0.225p ps=1.05u pd=1.9u  $ pass gate
Xa4t_p A4 leb a4_x VDD sg13_lv_pmos w=0.5u l=0.3u as=0.102p ad=0.1825p ps=0.9u pd=1.73u  $ pass gate, long
Xa4f_p a4_xb a4_x VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ forward inverter, two NAND inputs, long
Xa4f_n a4_xb a4_x VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.2125p ad=0.2125p ps=1.85u pd=1.85u  $ forward inverter
Xa4k_p1 a4_kp a4_xb VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.1675p ad=0.027p ps=1.3u pd=0.48u  $ feedback, weak, long
Xa4k_p2 a4_x LE a4_kp VDD sg13_lv_pmos w=0.3u l=0.3u as=0.027p ad=0.102p ps=0.48u pd=0.9u  $ feedback off while open, long
Xa4k_n2 a4_x leb a4_kn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.026p ad=0.127p ps=0.5u pd=1.05u  $ feedback off while open
Xa4k_n1 a4_kn a4_xb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.17p ad=0.026p ps=1.2u pd=0.5u  $ feedback, weak
Xa4q_p a4_q a4_xb VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.1675p ad=0.34p ps=1.3u pd=2.68u  $ true output, two NAND inputs, long
Xa4q_n a4_q a4_xb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.2125p ps=1.2u pd=1.85u  $ true output

* A3 LATCH
Xa3t_n A3 LE a3_x VSS sg13_lv_nmos w=0.5u l=0.13u as=0.127p ad=0.225p ps=1.05u pd=1.9u  $ pass gate
Xa3t_p A3 leb a3_x VDD sg13_lv_pmos w=0.5u l=0.3u as=0.102p ad=0.1825p ps=0.9u pd=1.73u  $ pass gate, long
Xa3f_p a3_xb a3_x VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ forward inverter, two NAND inputs, long
Xa3f_n a3_xb a3_x VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.2125p ad=0.2125p ps=1.85u pd=1.85u  $ forward inverter
Xa3k_p1 a3_kp a3_xb VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.1675p ad=0.027p ps=1.3u pd=0.48u  $ feedback, weak, long
Xa3k_p2 a3_x LE a3_kp VDD sg13_lv_pmos w=0.3u l=0.3u as=0.027p ad=0.102p ps=0.48u pd=0.9u  $ feedback off while open, long
Xa3k_n2 a3_x leb a3_kn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.026p ad=0.127p ps=0.5u pd=1.05u  $ feedback off while open
Xa3k_n1 a3_kn a3_xb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.17p ad=0.026p ps=1.2u pd=0.5u  $ feedback, weak
Xa3q_p a3_q a3_xb VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.1675p ad=0.34p ps=1.3u pd=2.68u  $ true output, two NAND inputs, long
Xa3q_n a3_q a3_xb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.2125p ps=1.2u pd=1.85u  $ true output

* A2 LATCH
Xa2t_n A2 LE a2_x VSS sg13_lv_nmos w=0.5u l=0.13u as=0.127p ad=0.225p ps=1.05u pd=1.9u  $ pass gate
Xa2t_p A2 leb a2_x VDD sg13_lv_pmos w=0.5u l=0.3u as=0.102p ad=0.1825p ps=0.9u pd=1.73u  $ pass gate, long
Xa2f_p a2_xb a2_x VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ forward inverter, two NAND inputs, long
Xa2f_n a2_xb a2_x VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.2125p ad=0.2125p ps=1.85u pd=1.85u  $ forward inverter
Xa2k_p1 a2_kp a2_xb VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.1675p ad=0.027p ps=1.3u pd=0.48u  $ feedback, weak, long
Xa2k_p2 a2_x LE a2_kp VDD sg13_lv_pmos w=0.3u l=0.3u as=0.027p ad=0.102p ps=0.48u pd=0.9u  $ feedback off while open, long
Xa2k_n2 a2_x leb a2_kn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.026p ad=0.127p ps=0.5u pd=1.05u  $ feedback off while open
Xa2k_n1 a2_kn a2_xb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.17p ad=0.026p ps=1.2u pd=0.5u  $ feedback, weak
Xa2q_p a2_q a2_xb VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.1675p ad=0.34p ps=1.3u pd=2.68u  $ true output, two NAND inputs, long
Xa2q_n a2_q a2_xb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.2125p ps=1.2u pd=1.85u  $ true output

* A1 LATCH
Xa1t_n A1 LE a1_x VSS sg13_lv_nmos w=0.5u l=0.13u as=0.127p ad=0.225p ps=1.05u pd=1.9u  $ pass gate
Xa1t_p A1 leb a1_x VDD sg13_lv_pmos w=0.5u l=0.3u as=0.102p ad=0.1825p ps=0.9u pd=1.73u  $ pass gate, long
Xa1f_p a1_xb a1_x VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ forward inverter, two NAND inputs, long
Xa1f_n a1_xb a1_x VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.2125p ad=0.2125p ps=1.85u pd=1.85u  $ forward inverter
Xa1k_p1 a1_kp a1_xb VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.1675p ad=0.027p ps=1.3u pd=0.48u  $ feedback, weak, long
Xa1k_p2 a1_x LE a1_kp VDD sg13_lv_pmos w=0.3u l=0.3u as=0.027p ad=0.102p ps=0.48u pd=0.9u  $ feedback off while open, long
Xa1k_n2 a1_x leb a1_kn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.026p ad=0.127p ps=0.5u pd=1.05u  $ feedback off while open
Xa1k_n1 a1_kn a1_xb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.17p ad=0.026p ps=1.2u pd=0.5u  $ feedback, weak
Xa1q_p a1_q a1_xb VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.1675p ad=0.34p ps=1.3u pd=2.68u  $ true output, two NAND inputs, long
Xa1q_n a1_q a1_xb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.2125p ps=1.2u pd=1.85u  $ true output

* LOW PREDECODER (A2 A1)
Xlow0_pa low0_n a2_xb VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.114p ps=1.88u pd=0.98u  $ NAND2 pull-up, long
Xlow0_pb low0_n a1_xb VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.191p ad=0.114p ps=1.2u pd=0.98u  $ NAND2 pull-up, long
Xlow0_na low0_n a2_xb low0_s VSS sg13_lv_nmos w=1u l=0.13u as=0.275p ad=0.34p ps=1.55u pd=2.68u  $ 2-stack, 2x unit
Xlow0_nb low0_s a1_xb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.275p ps=1.58u pd=1.55u  $ 2-stack, 2x unit
Xlow0_i_p low0 low0_n VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.531p ad=0.38p ps=3.88u pd=2.76u  $ 4 row gates and the drawn line up the decoder, long
Xlow0_i_n low0 low0_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.425p ps=1.58u pd=2.85u  $ pulls the line down ahead of EVAL
Xlow1_pa low1_n a2_xb VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.114p ps=1.88u pd=0.98u  $ NAND2 pull-up, long
Xlow1_pb low1_n a1_q VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.191p ad=0.114p ps=1.2u pd=0.98u  $ NAND2 pull-up, long
Xlow1_na low1_n a2_xb low1_s VSS sg13_lv_nmos w=1u l=0.13u as=0.275p ad=0.34p ps=1.55u pd=2.68u  $ 2-stack, 2x unit
Xlow1_nb low1_s a1_q VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.275p ps=1.58u pd=1.55u  $ 2-stack, 2x unit
Xlow1_i_p low1 low1_n VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.531p ad=0.38p ps=3.88u pd=2.76u  $ 4 row gates and the drawn line up the decoder, long
Xlow1_i_n low1 low1_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.425p ps=1.58u pd=2.85u  $ pulls the line down ahead of EVAL
Xlow2_pa low2_n a2_q VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.114p ps=1.88u pd=0.98u  $ NAND2 pull-up, long
Xlow2_pb low2_n a1_xb VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.191p ad=0.114p ps=1.2u pd=0.98u  $ NAND2 pull-up, long
Xlow2_na low2_n a2_q low2_s VSS sg13_lv_nmos w=1u l=0.13u as=0.275p ad=0.34p ps=1.55u pd=2.68u  $ 2-stack, 2x unit
Xlow2_nb low2_s a1_xb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.275p ps=1.58u pd=1.55u  $ 2-stack, 2x unit
Xlow2_i_p low2 low2_n VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.531p ad=0.38p ps=3.88u pd=2.76u  $ 4 row gates and the drawn line up the decoder, long
Xlow2_i_n low2 low2_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.425p ps=1.58u pd=2.85u  $ pulls the line down ahead of EVAL
Xlow3_pa low3_n a2_q VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.114p ps=1.88u pd=0.98u  $ NAND2 pull-up, long
Xlow3_pb low3_n a1_q VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.191p ad=0.114p ps=1.2u pd=0.98u  $ NAND2 pull-up, long
Xlow3_na low3_n a2_q low3_s VSS sg13_lv_nmos w=1u l=0.13u as=0.275p ad=0.34p ps=1.55u pd=2.68u  $ 2-stack, 2x unit
Xlow3_nb low3_s a1_q VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.275p ps=1.58u pd=1.55u  $ 2-stack, 2x unit
Xlow3_i_p low3 low3_n VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.531p ad=0.38p ps=3.88u pd=2.76u  $ 4 row gates and the drawn line up the decoder, long
Xlow3_i_n low3 low3_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.425p ps=1.58u pd=2.85u  $ pulls the line down ahead of EVAL

* HIGH PREDECODER (A4 A3)
Xhigh0_pa high0_n a4_xb VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.114p ps=1.88u pd=0.98u  $ NAND2 pull-up, long
Xhigh0_pb high0_n a3_xb VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.191p ad=0.114p ps=1.2u pd=0.98u  $ NAND2 pull-up, long
Xhigh0_na high0_n a4_xb high0_s VSS sg13_lv_nmos w=1u l=0.13u as=0.275p ad=0.34p ps=1.55u pd=2.68u  $ 2-stack, 2x unit
Xhigh0_nb high0_s a3_xb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.275p ps=1.58u pd=1.55u  $ 2-stack, 2x unit
Xhigh0_i_p high0 high0_n VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.531p ad=0.38p ps=3.88u pd=2.76u  $ 4 row gates and the drawn line up the decoder, long
Xhigh0_i_n high0 high0_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.425p ps=1.58u pd=2.85u  $ pulls the line down ahead of EVAL
Xhigh1_pa high1_n a4_xb VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.114p ps=1.88u pd=0.98u  $ NAND2 pull-up, long
Xhigh1_pb high1_n a3_q VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.191p ad=0.114p ps=1.2u pd=0.98u  $ NAND2 pull-up, long
Xhigh1_na high1_n a4_xb high1_s VSS sg13_lv_nmos w=1u l=0.13u as=0.275p ad=0.34p ps=1.55u pd=2.68u  $ 2-stack, 2x unit
Xhigh1_nb high1_s a3_q VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.275p ps=1.58u pd=1.55u  $ 2-stack, 2x unit
Xhigh1_i_p high1 high1_n VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.531p ad=0.38p ps=3.88u pd=2.76u  $ 4 row gates and the drawn line up the decoder, long
Xhigh1_i_n high1 high1_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.425p ps=1.58u pd=2.85u  $ pulls the line down ahead of EVAL
Xhigh2_pa high2_n a4_q VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.114p ps=1.88u pd=0.98u  $ NAND2 pull-up, long
Xhigh2_pb high2_n a3_xb VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.191p ad=0.114p ps=1.2u pd=0.98u  $ NAND2 pull-up, long
Xhigh2_na high2_n a4_q high2_s VSS sg13_lv_nmos w=1u l=0.13u as=0.275p ad=0.34p ps=1.55u pd=2.68u  $ 2-stack, 2x unit
Xhigh2_nb high2_s a3_xb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.275p ps=1.58u pd=1.55u  $ 2-stack, 2x unit
Xhigh2_i_p high2 high2_n VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.531p ad=0.38p ps=3.88u pd=2.76u  $ 4 row gates and the drawn line up the decoder, long
Xhigh2_i_n high2 high2_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.425p ps=1.58u pd=2.85u  $ pulls the line down ahead of EVAL
Xhigh3_pa high3_n a4_q VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.114p ps=1.88u pd=0.98u  $ NAND2 pull-up, long
Xhigh3_pb high3_n a3_q VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.191p ad=0.114p ps=1.2u pd=0.98u  $ NAND2 pull-up, long
Xhigh3_na high3_n a4_q high3_s VSS sg13_lv_nmos w=1u l=0.13u as=0.275p ad=0.34p ps=1.55u pd=2.68u  $ 2-stack, 2x unit
Xhigh3_nb high3_s a3_q VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.275p ps=1.58u pd=1.55u  $ 2-stack, 2x unit
Xhigh3_i_p high3 high3_n VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.531p ad=0.38p ps=3.88u pd=2.76u  $ 4 row gates and the drawn line up the decoder, long
Xhigh3_i_n high3 high3_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.425p ps=1.58u pd=2.85u  $ pulls the line down ahead of EVAL

* ROW 0
Xr0_pre dyn0 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr0_keep dyn0 WL0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr0_nl dyn0 low0 r0_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr0_nh r0_s1 high0 r0_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr0_foot r0_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr0_drv_p WL0 dyn0 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr0_drv_n WL0 dyn0 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

* ROW 1
Xr1_pre dyn1 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr1_keep dyn1 WL1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr1_nl dyn1 low1 r1_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr1_nh r1_s1 high0 r1_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr1_foot r1_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr1_drv_p WL1 dyn1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr1_drv_n WL1 dyn1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

* ROW 2
Xr2_pre dyn2 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr2_keep dyn2 WL2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr2_nl dyn2 low2 r2_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr2_nh r2_s1 high0 r2_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr2_foot r2_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr2_drv_p WL2 dyn2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr2_drv_n WL2 dyn2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

* ROW 3
Xr3_pre dyn3 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr3_keep dyn3 WL3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr3_nl dyn3 low3 r3_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr3_nh r3_s1 high0 r3_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr3_foot r3_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr3_drv_p WL3 dyn3 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr3_drv_n WL3 dyn3 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

* ROW 4
Xr4_pre dyn4 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr4_keep dyn4 WL4 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr4_nl dyn4 low0 r4_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr4_nh r4_s1 high1 r4_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr4_foot r4_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr4_drv_p WL4 dyn4 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr4_drv_n WL4 dyn4 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

* ROW 5
Xr5_pre dyn5 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr5_keep dyn5 WL5 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr5_nl dyn5 low1 r5_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr5_nh r5_s1 high1 r5_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr5_foot r5_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr5_drv_p WL5 dyn5 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr5_drv_n WL5 dyn5 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

* ROW 6
Xr6_pre dyn6 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr6_keep dyn6 WL6 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr6_nl dyn6 low2 r6_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr6_nh r6_s1 high1 r6_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr6_foot r6_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr6_drv_p WL6 dyn6 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr6_drv_n WL6 dyn6 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

* ROW 7
Xr7_pre dyn7 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr7_keep dyn7 WL7 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr7_nl dyn7 low3 r7_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr7_nh r7_s1 high1 r7_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr7_foot r7_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr7_drv_p WL7 dyn7 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr7_drv_n WL7 dyn7 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

* ROW 8
Xr8_pre dyn8 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr8_keep dyn8 WL8 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr8_nl dyn8 low0 r8_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr8_nh r8_s1 high2 r8_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr8_foot r8_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr8_drv_p WL8 dyn8 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr8_drv_n WL8 dyn8 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

* ROW 9
Xr9_pre dyn9 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr9_keep dyn9 WL9 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr9_nl dyn9 low1 r9_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr9_nh r9_s1 high2 r9_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr9_foot r9_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr9_drv_p WL9 dyn9 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr9_drv_n WL9 dyn9 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

* ROW 10
Xr10_pre dyn10 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr10_keep dyn10 WL10 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr10_nl dyn10 low2 r10_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr10_nh r10_s1 high2 r10_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr10_foot r10_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr10_drv_p WL10 dyn10 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr10_drv_n WL10 dyn10 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

* ROW 11
Xr11_pre dyn11 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr11_keep dyn11 WL11 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr11_nl dyn11 low3 r11_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr11_nh r11_s1 high2 r11_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr11_foot r11_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr11_drv_p WL11 dyn11 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr11_drv_n WL11 dyn11 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

* ROW 12
Xr12_pre dyn12 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr12_keep dyn12 WL12 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr12_nl dyn12 low0 r12_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr12_nh r12_s1 high3 r12_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr12_foot r12_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr12_drv_p WL12 dyn12 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr12_drv_n WL12 dyn12 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

* ROW 13
Xr13_pre dyn13 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr13_keep dyn13 WL13 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr13_nl dyn13 low1 r13_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr13_nh r13_s1 high3 r13_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr13_foot r13_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr13_drv_p WL13 dyn13 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr13_drv_n WL13 dyn13 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

* ROW 14
Xr14_pre dyn14 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr14_keep dyn14 WL14 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr14_nl dyn14 low2 r14_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr14_nh r14_s1 high3 r14_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr14_foot r14_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr14_drv_p WL14 dyn14 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr14_drv_n WL14 dyn14 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

* ROW 15
Xr15_pre dyn15 EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.28p ad=0.245p ps=3.12u pd=1.98u  $ precharge while EVAL low
Xr15_keep dyn15 WL15 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.056p ad=0.1p ps=1.04u pd=1.34u  $ weak keeper, holds the node against stack leakage
Xr15_nl dyn15 low3 r15_s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.34p ps=1.18u pd=2.68u  $ 3-stack, 3x unit
Xr15_nh r15_s1 high3 r15_s2 VSS sg13_lv_nmos w=1u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u  $ 3-stack, 3x unit
Xr15_foot r15_s2 EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.09p ps=2.68u pd=1.18u  $ EVAL footer, 3-stack
Xr15_drv_p WL15 dyn15 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.45p ps=5.2u pd=2.9u  $ wordline driver, 16 access gates and the array's wordline
Xr15_drv_n WL15 dyn15 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.225p ps=3.2u pd=1.9u  $ wordline driver, pull-down

.ends row_decoder
