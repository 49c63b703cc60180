.subckt sae_delay START TRIM2 TRIM1 TRIM0 SAE VDD VSS

* REPLICA WORDLINE DRIVER
Xprep_a rep_nand START VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=0.38u  $ row NAND pull-up
Xprep_b rep_nand VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.095p ps=1.68u pd=0.38u  $ second input tied on, as the row NAND
Xnrep_a rep_nand START rep_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.34p ps=0.38u pd=2.68u  $ row NAND stack
Xnrep_b rep_stack VDD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=0.38u  $ row NAND stack, input tied on
Xprep_wl rwl rep_nand VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ copy of the wordline driver
Xnrep_wl rwl rep_nand VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ copy of the wordline driver

* REPLICA WORDLINE
* The wire is a drawn copy of a real wordline, 31 um of Metal3, and comes from the extraction.
Xnrwl0 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column
Xnrwl1 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column
Xnrwl2 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column
Xnrwl3 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column
Xnrwl4 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column
Xnrwl5 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column
Xnrwl6 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column
Xnrwl7 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column
Xnrwl8 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column
Xnrwl9 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column
Xnrwl10 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column
Xnrwl11 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column
Xnrwl12 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column
Xnrwl13 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column
Xnrwl14 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column
Xnrwl15 VSS rwl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ access gate, two a column

* TRIM COMPLEMENTS
Xptrim0 trim0b TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, long for standby leakage
Xntrim0 trim0b TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.096p ps=1.28u pd=1.28u  $ static, minimum
Xptrim1 trim1b TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, long for standby leakage
Xntrim1 trim1b TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.096p ps=1.28u pd=1.28u  $ static, minimum
Xptrim2 trim2b TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, long for standby leakage
Xntrim2 trim2b TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.096p ps=1.28u pd=1.28u  $ static, minimum

* Only the rising edge is timed. Every stage is skewed for it, and the weak
* devices only reset the chain while START is low.

* UNIT CHAIN
* Seven equal units run in one chain from the replica wordline, and the code picks the tap after
* its own number of units, so TRIM0, TRIM1 and TRIM2 switch in 1, 2 and 4 units. No bypass
* multiplexer sits on the code-0 path, which is three gates from the replica wordline to the SAE driver.
Xpu1a unit1_slow rwl VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnu1a unit1_slow rwl unit1_starve VSS sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.68p ps=0.38u pd=4.68u  $ switch, wide beside the starving device
Xnu1s unit1_starve VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.268p ps=1.48u pd=0.44u  $ starving device, sets the unit delay, narrow for the least step at ss
Xpu1b unit1_out unit1_slow VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=0.57p ps=7.36u pd=0.76u  $ restores the edge, wide so the bare gate delay is short beside the starved one
Xnu1b unit1_out unit1_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xpu2a unit2_slow unit1_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnu2a unit2_slow unit1_out unit2_starve VSS sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.68p ps=0.38u pd=4.68u  $ switch, wide beside the starving device
Xnu2s unit2_starve VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.268p ps=1.48u pd=0.44u  $ starving device, sets the unit delay, narrow for the least step at ss
Xpu2b unit2_out unit2_slow VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=0.57p ps=7.36u pd=0.76u  $ restores the edge, wide so the bare gate delay is short beside the starved one
Xnu2b unit2_out unit2_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xpu3a unit3_slow unit2_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnu3a unit3_slow unit2_out unit3_starve VSS sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.68p ps=0.38u pd=4.68u  $ switch, wide beside the starving device
Xnu3s unit3_starve VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.268p ps=1.48u pd=0.44u  $ starving device, sets the unit delay, narrow for the least step at ss
Xpu3b unit3_out unit3_slow VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=0.57p ps=7.36u pd=0.76u  $ restores the edge, wide so the bare gate delay is short beside the starved one
Xnu3b unit3_out unit3_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xpu4a unit4_slow unit3_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnu4a unit4_slow unit3_out unit4_starve VSS sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.68p ps=0.38u pd=4.68u  $ switch, wide beside the starving device
Xnu4s unit4_starve VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.268p ps=1.48u pd=0.44u  $ starving device, sets the unit delay, narrow for the least step at ss
Xpu4b unit4_out unit4_slow VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=0.57p ps=7.36u pd=0.76u  $ restores the edge, wide so the bare gate delay is short beside the starved one
Xnu4b unit4_out unit4_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xpu5a unit5_slow unit4_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnu5a unit5_slow unit4_out unit5_starve VSS sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.68p ps=0.38u pd=4.68u  $ switch, wide beside the starving device
Xnu5s unit5_starve VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.268p ps=1.48u pd=0.44u  $ starving device, sets the unit delay, narrow for the least step at ss
Xpu5b unit5_out unit5_slow VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=0.57p ps=7.36u pd=0.76u  $ restores the edge, wide so the bare gate delay is short beside the starved one
Xnu5b unit5_out unit5_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xpu6a unit6_slow unit5_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnu6a unit6_slow unit5_out unit6_starve VSS sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.68p ps=0.38u pd=4.68u  $ switch, wide beside the starving device
Xnu6s unit6_starve VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.268p ps=1.48u pd=0.44u  $ starving device, sets the unit delay, narrow for the least step at ss
Xpu6b unit6_out unit6_slow VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=0.57p ps=7.36u pd=0.76u  $ restores the edge, wide so the bare gate delay is short beside the starved one
Xnu6b unit6_out unit6_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xpu7a unit7_slow unit6_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xnu7a unit7_slow unit6_out unit7_starve VSS sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.68p ps=0.38u pd=4.68u  $ switch, wide beside the starving device
Xnu7s unit7_starve VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.268p ps=1.48u pd=0.44u  $ starving device, sets the unit delay, narrow for the least step at ss
Xpu7b unit7_out unit7_slow VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=0.57p ps=7.36u pd=0.76u  $ restores the edge, wide so the bare gate delay is short beside the starved one
Xnu7b unit7_out unit7_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
* Same load on the last unit as on the others
Xpu_dummy unit_dummy unit7_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ input of a next unit
Xnu_dummy unit_dummy unit7_out VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ input of a next unit

* TAP SELECT
* Static, so none of it is on the timed path.
Xpsel0_0 sel0b trim0b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ static, long for standby leakage
Xpsel0_1 sel0b trim1b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.057p ps=0.38u pd=0.38u  $ static, long for standby leakage
Xpsel0_2 sel0b trim2b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ static, long for standby leakage
Xnsel0_0 sel0b trim0b sel0_s1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.096p ps=0.38u pd=1.28u  $ static, minimum
Xnsel0_1 sel0_s1 trim1b sel0_s2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u  $ static, minimum
Xnsel0_2 sel0_s2 trim2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.0285p ps=1.28u pd=0.38u  $ static, minimum
Xpsel0 sel0 sel0b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, long for standby leakage
Xnsel0 sel0 sel0b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.096p ps=1.28u pd=1.28u  $ static, minimum
Xpsel1_0 sel1b TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ static, long for standby leakage
Xpsel1_1 sel1b trim1b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.057p ps=0.38u pd=0.38u  $ static, long for standby leakage
Xpsel1_2 sel1b trim2b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ static, long for standby leakage
Xnsel1_0 sel1b TRIM0 sel1_s1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.096p ps=0.38u pd=1.28u  $ static, minimum
Xnsel1_1 sel1_s1 trim1b sel1_s2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u  $ static, minimum
Xnsel1_2 sel1_s2 trim2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.0285p ps=1.28u pd=0.38u  $ static, minimum
Xpsel1 sel1 sel1b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, long for standby leakage
Xnsel1 sel1 sel1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.096p ps=1.28u pd=1.28u  $ static, minimum
Xpsel2_0 sel2b trim0b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ static, long for standby leakage
Xpsel2_1 sel2b TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.057p ps=0.38u pd=0.38u  $ static, long for standby leakage
Xpsel2_2 sel2b trim2b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ static, long for standby leakage
Xnsel2_0 sel2b trim0b sel2_s1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.096p ps=0.38u pd=1.28u  $ static, minimum
Xnsel2_1 sel2_s1 TRIM1 sel2_s2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u  $ static, minimum
Xnsel2_2 sel2_s2 trim2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.0285p ps=1.28u pd=0.38u  $ static, minimum
Xpsel2 sel2 sel2b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, long for standby leakage
Xnsel2 sel2 sel2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.096p ps=1.28u pd=1.28u  $ static, minimum
Xpsel3_0 sel3b TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ static, long for standby leakage
Xpsel3_1 sel3b TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.057p ps=0.38u pd=0.38u  $ static, long for standby leakage
Xpsel3_2 sel3b trim2b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ static, long for standby leakage
Xnsel3_0 sel3b TRIM0 sel3_s1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.096p ps=0.38u pd=1.28u  $ static, minimum
Xnsel3_1 sel3_s1 TRIM1 sel3_s2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u  $ static, minimum
Xnsel3_2 sel3_s2 trim2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.0285p ps=1.28u pd=0.38u  $ static, minimum
Xpsel3 sel3 sel3b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, long for standby leakage
Xnsel3 sel3 sel3b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.096p ps=1.28u pd=1.28u  $ static, minimum
Xpsel4_0 sel4b trim0b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ static, long for standby leakage
Xpsel4_1 sel4b trim1b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.057p ps=0.38u pd=0.38u  $ static, long for standby leakage
Xpsel4_2 sel4b TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ static, long for standby leakage
Xnsel4_0 sel4b trim0b sel4_s1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.096p ps=0.38u pd=1.28u  $ static, minimum
Xnsel4_1 sel4_s1 trim1b sel4_s2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u  $ static, minimum
Xnsel4_2 sel4_s2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.0285p ps=1.28u pd=0.38u  $ static, minimum
Xpsel4 sel4 sel4b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, long for standby leakage
Xnsel4 sel4 sel4b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.096p ps=1.28u pd=1.28u  $ static, minimum
Xpsel5_0 sel5b TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ static, long for standby leakage
Xpsel5_1 sel5b trim1b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.057p ps=0.38u pd=0.38u  $ static, long for standby leakage
Xpsel5_2 sel5b TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ static, long for standby leakage
Xnsel5_0 sel5b TRIM0 sel5_s1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.096p ps=0.38u pd=1.28u  $ static, minimum
Xnsel5_1 sel5_s1 trim1b sel5_s2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u  $ static, minimum
Xnsel5_2 sel5_s2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.0285p ps=1.28u pd=0.38u  $ static, minimum
Xpsel5 sel5 sel5b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, long for standby leakage
Xnsel5 sel5 sel5b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.096p ps=1.28u pd=1.28u  $ static, minimum
Xpsel6_0 sel6b trim0b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ static, long for standby leakage
Xpsel6_1 sel6b TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.057p ps=0.38u pd=0.38u  $ static, long for standby leakage
Xpsel6_2 sel6b TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ static, long for standby leakage
Xnsel6_0 sel6b trim0b sel6_s1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.096p ps=0.38u pd=1.28u  $ static, minimum
Xnsel6_1 sel6_s1 TRIM1 sel6_s2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u  $ static, minimum
Xnsel6_2 sel6_s2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.0285p ps=1.28u pd=0.38u  $ static, minimum
Xpsel6 sel6 sel6b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, long for standby leakage
Xnsel6 sel6 sel6b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.096p ps=1.28u pd=1.28u  $ static, minimum
Xpsel7_0 sel7b TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ static, long for standby leakage
Xpsel7_1 sel7b TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.057p ps=0.38u pd=0.38u  $ static, long for standby leakage
Xpsel7_2 sel7b TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ static, long for standby leakage
Xnsel7_0 sel7b TRIM0 sel7_s1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.096p ps=0.38u pd=1.28u  $ static, minimum
Xnsel7_1 sel7_s1 TRIM1 sel7_s2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u  $ static, minimum
Xnsel7_2 sel7_s2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.0285p ps=1.28u pd=0.38u  $ static, minimum
Xpsel7 sel7 sel7b VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, long for standby leakage
Xnsel7 sel7 sel7b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.096p ad=0.096p ps=1.28u pd=1.28u  $ static, minimum

* TAP GATES
Xptap0_t tap0b rwl VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xptap0_s tap0b sel0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xntap0_t tap0b rwl tap0_stack VSS sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.51p ps=0.38u pd=3.68u  $ code-0 path, loads the replica wordline and no unit
Xntap0_s tap0_stack sel0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.285p ps=3.68u pd=0.38u  $ NAND stack
Xptap1_t tap1b unit1_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xptap1_s tap1b sel1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xntap1_t tap1b unit1_out tap1_stack VSS sg13_lv_nmos w=0.7u l=0.13u as=0.133p ad=0.238p ps=0.38u pd=2.08u  $ tap nearest output, light load on the unit
Xntap1_s tap1_stack sel1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.133p ps=2.08u pd=0.38u  $ NAND stack, light load on the unit
Xptap2_t tap2b unit2_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xptap2_s tap2b sel2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xntap2_t tap2b unit2_out tap2_stack VSS sg13_lv_nmos w=0.7u l=0.13u as=0.133p ad=0.238p ps=0.38u pd=2.08u  $ tap nearest output, light load on the unit
Xntap2_s tap2_stack sel2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.133p ps=2.08u pd=0.38u  $ NAND stack, light load on the unit
Xptap3_t tap3b unit3_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xptap3_s tap3b sel3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xntap3_t tap3b unit3_out tap3_stack VSS sg13_lv_nmos w=0.7u l=0.13u as=0.133p ad=0.238p ps=0.38u pd=2.08u  $ tap nearest output, light load on the unit
Xntap3_s tap3_stack sel3 VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.133p ps=2.08u pd=0.38u  $ NAND stack, light load on the unit
Xptap4_t tap4b unit4_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xptap4_s tap4b sel4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xntap4_t tap4b unit4_out tap4_stack VSS sg13_lv_nmos w=0.7u l=0.13u as=0.133p ad=0.238p ps=0.38u pd=2.08u  $ tap nearest output, light load on the unit
Xntap4_s tap4_stack sel4 VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.133p ps=2.08u pd=0.38u  $ NAND stack, light load on the unit
Xptap5_t tap5b unit5_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xptap5_s tap5b sel5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xntap5_t tap5b unit5_out tap5_stack VSS sg13_lv_nmos w=0.7u l=0.13u as=0.133p ad=0.238p ps=0.38u pd=2.08u  $ tap nearest output, light load on the unit
Xntap5_s tap5_stack sel5 VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.133p ps=2.08u pd=0.38u  $ NAND stack, light load on the unit
Xptap6_t tap6b unit6_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xptap6_s tap6b sel6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xntap6_t tap6b unit6_out tap6_stack VSS sg13_lv_nmos w=0.7u l=0.13u as=0.133p ad=0.238p ps=0.38u pd=2.08u  $ tap nearest output, light load on the unit
Xntap6_s tap6_stack sel6 VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.133p ps=2.08u pd=0.38u  $ NAND stack, light load on the unit
Xptap7_t tap7b unit7_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xptap7_s tap7b sel7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xntap7_t tap7b unit7_out tap7_stack VSS sg13_lv_nmos w=0.7u l=0.13u as=0.133p ad=0.238p ps=0.38u pd=2.08u  $ tap nearest output, light load on the unit
Xntap7_s tap7_stack sel7 VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.133p ps=2.08u pd=0.38u  $ NAND stack, light load on the unit

* TAP MERGE
* Every NMOS but the selected tap's is on, so the pull-up also charges the stack nodes above that
* tap. Minimum stack devices keep this from lengthening the step between the two merges.
Xpmerge0 merge_low tap0b VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.555p ad=0.285p ps=3.74u pd=0.38u  $ timed edge
Xpmerge1 merge_low tap1b VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=0.38u pd=0.38u  $ timed edge
Xpmerge2 merge_low tap2b VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=0.38u pd=0.38u  $ timed edge
Xpmerge3 merge_low tap3b VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.555p ad=0.285p ps=3.74u pd=0.38u  $ timed edge
Xnmerge0 merge_low_s1 tap0b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.0285p ps=1.34u pd=0.38u  $ reset only, minimum so the stack adds little load
Xnmerge1 merge_low_s2 tap1b merge_low_s1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u  $ reset only, minimum so the stack adds little load
Xnmerge2 merge_low_s3 tap2b merge_low_s2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u  $ reset only, minimum so the stack adds little load
Xnmerge3 merge_low tap3b merge_low_s3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.1005p ps=0.38u pd=1.34u  $ reset only, minimum so the stack adds little load
Xpmerge4 merge_high tap4b VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.555p ad=0.285p ps=3.74u pd=0.38u  $ timed edge
Xpmerge5 merge_high tap5b VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=0.38u pd=0.38u  $ timed edge
Xpmerge6 merge_high tap6b VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=0.38u pd=0.38u  $ timed edge
Xpmerge7 merge_high tap7b VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.555p ad=0.285p ps=3.74u pd=0.38u  $ timed edge
Xnmerge4 merge_high tap4b merge_high_s1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.1005p ps=0.38u pd=1.34u  $ reset only, minimum so the stack adds little load
Xnmerge5 merge_high_s1 tap5b merge_high_s2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u  $ reset only, minimum so the stack adds little load
Xnmerge6 merge_high_s2 tap6b merge_high_s3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u  $ reset only, minimum so the stack adds little load
Xnmerge7 merge_high_s3 tap7b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.0285p ps=1.34u pd=0.38u  $ reset only, minimum so the stack adds little load

* SAE GATE
* SAE rises when either merge rises while START is high, and falls promptly with START.
Xpgate_s saeb START VDD VDD sg13_lv_pmos w=4u l=0.13u as=0.76p ad=1.36p ps=0.76u pd=9.36u  $ SAE falls promptly with START
Xpgate_l saeb merge_low gate_pstack VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ reset only
Xpgate_h gate_pstack merge_high VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ reset only
Xngate_l saeb merge_low gate_stack VSS sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.795p ps=0.76u pd=4.06u  $ timed edge
Xngate_h saeb merge_high gate_stack VSS sg13_lv_nmos w=3u l=0.13u as=0.57p ad=0.795p ps=0.76u pd=4.06u  $ timed edge
Xngate_s gate_stack START VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.57p ad=1.02p ps=0.76u pd=7.36u  $ 2-stack, timed edge
Xpsae SAE saeb VDD VDD sg13_lv_pmos w=10u l=0.13u as=2.2p ad=2.2p ps=6.2u pd=6.2u  $ drives 4 SAs, 4 output latches and wire
Xnsae SAE saeb VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.06p ad=0.76p ps=6.12u pd=1.52u  $ SAE falls promptly with START

.ends
