.subckt write_driver D LE WEN DL DLB VDD VSS

* DATA LATCH
* Two clocked NMOS stacks set a cross-coupled pair while LE is high, so the latch has no split
* clock gates to cross in the 7.58 um tile. Its PMOS are long, because they switch only while
* CLK is high and leak in standby.
Xpdata datab D VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ input inverter, long
Xndata datab D VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1275p ad=0.1275p ps=1.45u pd=1.45u  $ input inverter
Xnset_le set_stack LE VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.152p ad=0.086p ps=1.18u pd=1.015u  $ stack of two overpowers the 0.6/0.3 PMOS twofold at sf
Xnset_d storedb D set_stack VSS sg13_lv_nmos w=0.8u l=0.13u as=0.086p ad=0.151p ps=1.015u pd=1.265u  $ stack of two overpowers the 0.6/0.3 PMOS twofold at sf
Xnreset_le reset_stack LE VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.152p ad=0.086p ps=1.18u pd=1.015u  $ stack of two overpowers the 0.6/0.3 PMOS twofold at sf
Xnreset_d stored datab reset_stack VSS sg13_lv_nmos w=0.8u l=0.13u as=0.086p ad=0.151p ps=1.015u pd=1.265u  $ stack of two overpowers the 0.6/0.3 PMOS twofold at sf
Xpstore storedb stored VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ cross-coupled pair, long and weak
Xnstore storedb stored VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.151p ps=1.28u pd=1.265u  $ cross-coupled pair
Xpkeep stored storedb VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ cross-coupled pair, long and weak
Xnkeep stored storedb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.151p ps=1.28u pd=1.265u  $ cross-coupled pair

* DLB PULL-DOWN
Xpnand_dlb_d dlb_nand stored VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.285p ad=0.1425p ps=1.92u pd=1.13u  $ NAND pull-up
Xpnand_dlb_w dlb_nand WEN VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.33p ad=0.1425p ps=2.38u pd=1.13u  $ NAND pull-up
Xnnand_dlb_w dlb_nand WEN dlb_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.44p ps=1.38u pd=2.88u  $ two in series, matches the pull-up
Xnnand_dlb_d dlb_stack stored VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.19875p ad=0.19p ps=1.42u pd=1.38u  $ two in series, matches the pull-up
Xpgate_dlb dlb_pull dlb_nand VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.51p ps=1.92u pd=3.68u  $ drives the 3u pull-down gate
Xngate_dlb dlb_pull dlb_nand VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.19875p ad=0.255p ps=1.42u pd=2.18u  $ releases the line promptly
Xnpull_dlb DLB dlb_pull VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ two fingers round the line's contact; flips a cell through the mux at sf, 1.08 V, -40 C

* DL PULL-DOWN
Xpnand_dl_d dl_nand storedb VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.285p ad=0.1425p ps=1.92u pd=1.13u  $ NAND pull-up
Xpnand_dl_w dl_nand WEN VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.33p ad=0.1425p ps=2.38u pd=1.13u  $ NAND pull-up
Xnnand_dl_w dl_nand WEN dl_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.44p ps=1.38u pd=2.88u  $ two in series, matches the pull-up
Xnnand_dl_d dl_stack storedb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.19875p ad=0.19p ps=1.42u pd=1.38u  $ two in series, matches the pull-up
Xpgate_dl dl_pull dl_nand VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.51p ps=1.92u pd=3.68u  $ drives the 3u pull-down gate
Xngate_dl dl_pull dl_nand VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.19875p ad=0.255p ps=1.42u pd=2.18u  $ releases the line promptly
Xnpull_dl DL dl_pull VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ two fingers round the line's contact; flips a cell through the mux at sf, 1.08 V, -40 C

.ends
