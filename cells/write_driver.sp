.subckt write_driver D LE WEN DL DLB VDD VSS

* DATA LATCH
Xple leb LE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives two small gates
Xnle leb LE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ half the PMOS
Xnpass D LE stored VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ input gate, open while LE high
Xppass D leb stored VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ input gate, full swing high
Xpstore storedb stored VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ latch inverter
Xnstore storedb stored VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ latch inverter
Xpkeep keep storedb VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ feedback inverter, minimum
Xnkeep keep storedb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ feedback inverter, minimum
Xnhold keep leb stored VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ feedback closes while LE low
Xphold keep LE stored VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ feedback closes while LE low

* DLB PULL-DOWN
Xpnand_dlb_d dlb_nand stored VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ NAND pull-up
Xpnand_dlb_w dlb_nand WEN VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ NAND pull-up
Xnnand_dlb_w dlb_nand WEN dlb_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two in series, matches the pull-up
Xnnand_dlb_d dlb_stack stored VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two in series, matches the pull-up
Xpgate_dlb dlb_pull dlb_nand VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ drives the 3u pull-down gate
Xngate_dlb dlb_pull dlb_nand VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ releases the line promptly
Xnpull_dlb DLB dlb_pull VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ flips a cell through the mux at sf, 1.08 V, -40 C

* DL PULL-DOWN
Xpnand_dl_d dl_nand storedb VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ NAND pull-up
Xpnand_dl_w dl_nand WEN VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ NAND pull-up
Xnnand_dl_w dl_nand WEN dl_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two in series, matches the pull-up
Xnnand_dl_d dl_stack storedb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two in series, matches the pull-up
Xpgate_dl dl_pull dl_nand VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ drives the 3u pull-down gate
Xngate_dl dl_pull dl_nand VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ releases the line promptly
Xnpull_dl DL dl_pull VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ flips a cell through the mux at sf, 1.08 V, -40 C

.ends
