.subckt bitcell BL BLB WL VDD VSS
Xaccess_q BL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access, sets the read current
Xaccess_qb BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access, sets the read current
Xpulldown_q Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x access, read stability
Xpulldown_qb QB Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x access, read stability
Xpullup_q Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, weaker than access for writes
Xpullup_qb QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, weaker than access for writes
.ends bitcell
