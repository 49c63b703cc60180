.subckt output_buffer SAO SAOB SAE Q VDD VSS

* DELAYED SAE
Xpdelay1 sae_d1 SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, the latch opens after the SA splits
Xndelay1 sae_d1 SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, the latch opens after the SA splits
Xpdelay2 sae_d2 sae_d1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, the latch opens after the SA splits
Xndelay2 sae_d2 sae_d1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, the latch opens after the SA splits
Xpdelay3 sae_d3 sae_d2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, the latch opens after the SA splits
Xndelay3 sae_d3 sae_d2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, the latch opens after the SA splits
Xpdelay4 sae_d4 sae_d3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, the latch opens after the SA splits
Xndelay4 sae_d4 sae_d3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, the latch opens after the SA splits

* OPEN WHILE SAE AND DELAYED SAE
Xpen_a enb SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NAND pull-up
Xpen_b enb sae_d4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NAND pull-up
Xnen_a enb SAE en_stack VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ SAE on top, the latch closes at once
Xnen_b en_stack sae_d4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ NAND stack
Xpen en enb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives two set gates
Xnen en enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ half the PMOS

* RESOLVED OUTPUTS
* At fs the losing SA output still stands at about 0.42 V when the latch opens, enough to
* half-open its own stack. Each stack also takes the inverse of the other output, so the
* loser's stack is held off once the winner has passed mid-rail.
Xpsao_n sao_n SAO VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, light load on the SA
Xnsao_n sao_n SAO VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, light load on the SA
Xpsaob_n saob_n SAOB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, light load on the SA
Xnsaob_n saob_n SAOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, light load on the SA

* SET AND RESET
Xnset_en holdb en set_stack VSS sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.08u pd=4.08u  $ 3-stack, overpowers the hold pull-up
Xnset set_stack SAO set_stack2 VSS sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.08u pd=4.08u  $ 3-stack, overpowers the hold pull-up
Xnset_ok set_stack2 saob_n VSS VSS sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.08u pd=4.08u  $ off while SAOB is high
Xnreset_en hold en reset_stack VSS sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.08u pd=4.08u  $ 3-stack, overpowers the hold pull-up
Xnreset reset_stack SAOB reset_stack2 VSS sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.08u pd=4.08u  $ 3-stack, overpowers the hold pull-up
Xnreset_ok reset_stack2 sao_n VSS VSS sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.08u pd=4.08u  $ off while SAO is high

* HOLD LATCH
Xphold hold holdb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ raises Q promptly, yields to the reset stack
Xnhold hold holdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ holds Q low
Xpholdb holdb hold VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ same as the other side, yields to the set stack
Xnholdb holdb hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ holds Q high

* OUTPUT BUFFER
Xpbuf qb hold VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small load on the hold node
Xnbuf qb hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ small load on the hold node
Xpq Q qb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives an inv_1 and 10 fF of wire
Xnq Q qb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives an inv_1 and 10 fF of wire
Xpdummy dummy holdb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ balances the hold latch loads
Xndummy dummy holdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ balances the hold latch loads

.ends
