.subckt sae_delay START TRIM2 TRIM1 TRIM0 SAE VDD VSS

* REPLICA WORDLINE DRIVER
Xprep_a rep_nand START VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ row NAND pull-up
Xprep_b rep_nand VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ second input tied on, as the row NAND
Xnrep_a rep_nand START rep_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ row NAND stack
Xnrep_b rep_stack VDD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ row NAND stack, input tied on
Xprep_wl rwl_near rep_nand VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ copy of the wordline driver
Xnrep_wl rwl_near rep_nand VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ copy of the wordline driver

* REPLICA WORDLINE
Crwl_near rwl_near VSS 1.7f  $ 20 um Metal2, half at each end
Rrwl rwl_near rwl 50
Crwl_far rwl VSS 1.7f
Xnrwl0 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column
Xnrwl1 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column
Xnrwl2 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column
Xnrwl3 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column
Xnrwl4 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column
Xnrwl5 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column
Xnrwl6 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column
Xnrwl7 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column
Xnrwl8 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column
Xnrwl9 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column
Xnrwl10 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column
Xnrwl11 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column
Xnrwl12 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column
Xnrwl13 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column
Xnrwl14 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column
Xnrwl15 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one access gate a column

* TRIM COMPLEMENTS
Xptrim0 trim0b TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, minimum
Xntrim0 trim0b TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ static, minimum
Xptrim1 trim1b TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, minimum
Xntrim1 trim1b TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ static, minimum
Xptrim2 trim2b TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, minimum
Xntrim2 trim2b TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ static, minimum

* Only the rising edge is timed. Every stage is skewed for it, and the weak
* devices only reset the chain while START is low.

* SEGMENT 0, 1 UNIT
Xpu1a unit1_slow rwl VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnu1a unit1_slow rwl unit1_starve VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch, wide beside the starving device
Xnu1s unit1_starve VDD VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u  $ starving device, sets the unit delay
Xpu1b unit1_out unit1_slow VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ restores the edge
Xnu1b unit1_out unit1_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xpslow0_d seg0_slow unit1_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only, same input load as a unit
Xpslow0_t seg0_slow TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnslow0_d seg0_slow unit1_out seg0_slow_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same input load as a unit
Xnslow0_t seg0_slow_stack TRIM0 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND stack
Xpfast0_d seg0_fast rwl VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only, same as the delayed path
Xpfast0_t seg0_fast trim0b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnfast0_d seg0_fast rwl seg0_fast_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same as the delayed path
Xnfast0_t seg0_fast_stack trim0b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND stack
Xpmux0_s seg0_out seg0_slow VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ output NAND, timed edge
Xpmux0_f seg0_out seg0_fast VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ output NAND, timed edge
Xnmux0_s seg0_out seg0_slow seg0_mux_stack VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reset only
Xnmux0_f seg0_mux_stack seg0_fast VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reset only

* SEGMENT 1, 2 UNITS
Xpu2a unit2_slow seg0_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnu2a unit2_slow seg0_out unit2_starve VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch, wide beside the starving device
Xnu2s unit2_starve VDD VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u  $ starving device, sets the unit delay
Xpu2b unit2_out unit2_slow VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ restores the edge
Xnu2b unit2_out unit2_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xpu3a unit3_slow unit2_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnu3a unit3_slow unit2_out unit3_starve VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch, wide beside the starving device
Xnu3s unit3_starve VDD VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u  $ starving device, sets the unit delay
Xpu3b unit3_out unit3_slow VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ restores the edge
Xnu3b unit3_out unit3_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xpslow1_d seg1_slow unit3_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only, same input load as a unit
Xpslow1_t seg1_slow TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnslow1_d seg1_slow unit3_out seg1_slow_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same input load as a unit
Xnslow1_t seg1_slow_stack TRIM1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND stack
Xpfast1_d seg1_fast seg0_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only, same as the delayed path
Xpfast1_t seg1_fast trim1b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnfast1_d seg1_fast seg0_out seg1_fast_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same as the delayed path
Xnfast1_t seg1_fast_stack trim1b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND stack
Xpmux1_s seg1_out seg1_slow VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ output NAND, timed edge
Xpmux1_f seg1_out seg1_fast VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ output NAND, timed edge
Xnmux1_s seg1_out seg1_slow seg1_mux_stack VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reset only
Xnmux1_f seg1_mux_stack seg1_fast VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reset only

* SEGMENT 2, 4 UNITS
Xpu4a unit4_slow seg1_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnu4a unit4_slow seg1_out unit4_starve VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch, wide beside the starving device
Xnu4s unit4_starve VDD VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u  $ starving device, sets the unit delay
Xpu4b unit4_out unit4_slow VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ restores the edge
Xnu4b unit4_out unit4_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xpu5a unit5_slow unit4_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnu5a unit5_slow unit4_out unit5_starve VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch, wide beside the starving device
Xnu5s unit5_starve VDD VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u  $ starving device, sets the unit delay
Xpu5b unit5_out unit5_slow VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ restores the edge
Xnu5b unit5_out unit5_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xpu6a unit6_slow unit5_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnu6a unit6_slow unit5_out unit6_starve VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch, wide beside the starving device
Xnu6s unit6_starve VDD VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u  $ starving device, sets the unit delay
Xpu6b unit6_out unit6_slow VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ restores the edge
Xnu6b unit6_out unit6_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xpu7a unit7_slow unit6_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnu7a unit7_slow unit6_out unit7_starve VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch, wide beside the starving device
Xnu7s unit7_starve VDD VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u  $ starving device, sets the unit delay
Xpu7b unit7_out unit7_slow VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ restores the edge
Xnu7b unit7_out unit7_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xpslow2_d seg2_slow unit7_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only, same input load as a unit
Xpslow2_t seg2_slow TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnslow2_d seg2_slow unit7_out seg2_slow_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same input load as a unit
Xnslow2_t seg2_slow_stack TRIM2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND stack
Xpfast2_d seg2_fast seg1_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only, same as the delayed path
Xpfast2_t seg2_fast trim2b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnfast2_d seg2_fast seg1_out seg2_fast_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same as the delayed path
Xnfast2_t seg2_fast_stack trim2b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND stack
Xpmux2_s seg2_out seg2_slow VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ output NAND, timed edge
Xpmux2_f seg2_out seg2_fast VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ output NAND, timed edge
Xnmux2_s seg2_out seg2_slow seg2_mux_stack VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reset only
Xnmux2_f seg2_mux_stack seg2_fast VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reset only

* SAE FALLS WITH START
Xpgate_s saeb START VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ SAE falls promptly with START
Xpgate_d saeb seg2_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xngate_d saeb seg2_out gate_stack VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ NAND stack, timed edge
Xngate_s gate_stack START VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ NAND stack, timed edge
Xpsae sae_near saeb VDD VDD sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ drives 4 SAs, 4 output latches and wire
Xnsae sae_near saeb VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ SAE falls promptly with START

* SAE WIRE
Csae_near sae_near VSS 2.55f  $ 30 um Metal2 across four bits, half at each end
Rsae sae_near SAE 75
Csae_far SAE VSS 2.55f

.ends
