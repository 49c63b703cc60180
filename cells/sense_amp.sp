.subckt sense_amp DL DLB SAE SAO SAOB VDD VSS

* ISOLATION
Xpiso DL SAE node VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ latch node follows DL while SAE low
Xpisob DLB SAE nodeb VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ latch node follows DLB while SAE low

* CROSS-COUPLED LATCH
Xnlatch node nodeb tail VSS sg13_lv_nmos w=2.4u l=0.3u as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ offset, 3.9 mV um / sqrt(0.72 um2) a device
Xnlatchb nodeb node tail VSS sg13_lv_nmos w=2.4u l=0.3u as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ offset, 3.9 mV um / sqrt(0.72 um2) a device
Xplatch node nodeb VDD VDD sg13_lv_pmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores the high side, offset second order
Xplatchb nodeb node VDD VDD sg13_lv_pmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores the high side, offset second order
Xntail tail SAE VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ fires the latch on SAE


* OUTPUT INVERTERS
Xpout SAO nodeb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives the output latch set stack
Xnout SAO nodeb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds SAO low while both nodes sit high
Xpoutb SAOB node VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same as SAO, equal latch loads
Xnoutb SAOB node VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ same as SAO, equal latch loads

.ends
