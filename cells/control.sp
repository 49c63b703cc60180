.subckt control CLK CE WE A0 LE PCHB EVAL SEL0 SEL1 WEN START VDD VSS

* CLOCK BUFFER
Xclkb_p clkb CLK VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.06p ad=0.76p ps=5.06u pd=0.76u  $ drives NAND3, delay chain and clock buffer
Xclkb_n clkb CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.53p ad=0.38p ps=3.06u pd=0.76u  $ balanced with 4u PMOS
Xclk_p clk_buffer clkb VDD VDD sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=0.76u pd=0.76u  $ drives the PCHB NAND and delay chain
Xclk_n clk_buffer clkb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=0.76u pd=0.76u  $ balanced with 4u PMOS

* LE DELAY CHAIN
* Long-channel stages hold LE back until the wordlines are down, so the latches cannot open under a live row.
Xled1_p led1 clk_buffer VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.321p ad=0.111p ps=0.44u pd=1.34u  $ long channel, delay stage
Xled1_n led1 clk_buffer VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.1605p ad=0.1005p ps=0.44u pd=1.34u  $ long channel, delay stage
Xled2_p led2 led1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.066p ad=0.111p ps=0.44u pd=1.34u  $ long channel, delay stage
Xled2_n led2 led1 VSS VSS sg13_lv_nmos w=0.15u l=0.2u as=0.0555p ad=0.1005p ps=0.44u pd=1.34u  $ long channel, delay stage
Xled3_p led3 led2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.066p ad=0.111p ps=0.44u pd=1.34u  $ long channel, delay stage
Xled3_n led3 led2 VSS VSS sg13_lv_nmos w=0.15u l=0.2u as=0.0555p ad=0.1005p ps=0.44u pd=1.34u  $ long channel, delay stage
Xled4_p clk_late led3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives 8u NAND input
Xled4_n clk_late led3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 8u NAND input

* PCHB AND LE
* The NAND drives PCHB itself, so PCHB rises two stages after CLK falls and well before EVAL.
Xpch_pa PCHB clk_buffer VDD VDD sg13_lv_pmos w=4u l=0.13u as=0.76p ad=1.06p ps=0.76u pd=5.06u  $ 24 precharge gates plus wire, about 45 fF
Xpch_pb PCHB clk_late VDD VDD sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.335p ps=1.68u pd=0.44u  $ 24 precharge gates plus wire, about 45 fF
Xpch_na PCHB clk_buffer pch_stack VSS sg13_lv_nmos w=4u l=0.13u as=0.76p ad=0.955p ps=1.14u pd=4.04u  $ clock nearest output
Xpch_nb pch_stack clk_late VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.009p ad=0.8005p ps=4.2u pd=1.2u  $ 2-stack, late edge sets the fall
Xle_p LE PCHB VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ 11 latches plus the wire to the decoder and write drivers
Xle_n LE PCHB VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=0.57p ps=7.36u pd=0.76u  $ skewed strong, latches close at once

* LOCAL LE COMPLEMENT
Xleb_p leb LE VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.19p ad=0.34p ps=0.38u pd=2.68u  $ three latches
Xleb_n leb LE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=0.38u pd=1.68u  $ three latches

* CE LATCH
Xcet_n CE LE ce_x VSS sg13_lv_nmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.38u pd=1.68u  $ pass gate
Xcet_p CE leb ce_x VDD sg13_lv_pmos w=0.5u l=0.3u as=0.095p ad=0.17p ps=0.38u pd=1.68u  $ pass gate
Xcef_p ce_xb ce_x VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ forward inverter
Xcef_n ce_xb ce_x VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ forward inverter
Xcek_p1 ce_kp ce_xb VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.171p ad=0.057p ps=0.44u pd=0.38u  $ feedback, weak
Xcek_p2 ce_x LE ce_kp VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.096p ps=0.38u pd=0.44u  $ feedback off while open
Xcek_n2 ce_x leb ce_kn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0855p ps=0.38u pd=0.44u  $ feedback off while open
Xcek_n1 ce_kn ce_xb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0855p ad=0.0285p ps=0.44u pd=0.38u  $ feedback, weak
Xceq_p ce_q ce_xb VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.19p ad=0.34p ps=0.38u pd=2.68u  $ drives NAND3 input, static
Xceq_n ce_q ce_xb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.38u pd=1.68u  $ drives NAND3 input

* WE LATCH
Xwet_n WE LE we_x VSS sg13_lv_nmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.38u pd=1.68u  $ pass gate
Xwet_p WE leb we_x VDD sg13_lv_pmos w=0.5u l=0.3u as=0.095p ad=0.17p ps=0.38u pd=1.68u  $ pass gate
Xwef_p we_xb we_x VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ forward inverter
Xwef_n we_xb we_x VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ forward inverter
Xwek_p1 we_kp we_xb VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.171p ad=0.057p ps=0.44u pd=0.38u  $ feedback, weak
Xwek_p2 we_x LE we_kp VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.096p ps=0.38u pd=0.44u  $ feedback off while open
Xwek_n2 we_x leb we_kn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0855p ps=0.38u pd=0.44u  $ feedback off while open
Xwek_n1 we_kn we_xb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0855p ad=0.0285p ps=0.44u pd=0.38u  $ feedback, weak
Xweq_p we_q we_xb VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.19p ad=0.34p ps=0.38u pd=2.68u  $ drives WEN NAND
Xweq_n we_q we_xb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.38u pd=1.68u  $ drives WEN NAND

* A0 LATCH
Xa0t_n A0 LE a0_x VSS sg13_lv_nmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.38u pd=1.68u  $ pass gate
Xa0t_p A0 leb a0_x VDD sg13_lv_pmos w=0.5u l=0.3u as=0.095p ad=0.17p ps=0.38u pd=1.68u  $ pass gate
Xa0f_p a0_xb a0_x VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ forward inverter
Xa0f_n a0_xb a0_x VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ forward inverter
Xa0k_p1 a0_kp a0_xb VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.171p ad=0.057p ps=0.44u pd=0.38u  $ feedback, weak
Xa0k_p2 a0_x LE a0_kp VDD sg13_lv_pmos w=0.3u l=0.3u as=0.057p ad=0.096p ps=0.38u pd=0.44u  $ feedback off while open
Xa0k_n2 a0_x leb a0_kn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0855p ps=0.38u pd=0.44u  $ feedback off while open
Xa0k_n1 a0_kn a0_xb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0855p ad=0.0285p ps=0.44u pd=0.38u  $ feedback, weak
Xa0q_p a0_q a0_xb VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.19p ad=0.34p ps=0.38u pd=2.68u  $ drives SEL0 driver
Xa0q_n a0_q a0_xb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.38u pd=1.68u  $ drives SEL0 driver

* COLUMN SELECT
Xsel0_p SEL0 a0_q VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.38p ad=0.68p ps=0.38u pd=4.68u  $ 8 pass NMOS and the complement inverter plus the wire across the mux
Xsel0_n SEL0 a0_q VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.34p ps=0.38u pd=2.68u  $ balanced with 2u PMOS
Xsel1_p SEL1 a0_xb VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.38p ad=0.68p ps=0.38u pd=4.68u  $ 8 pass NMOS and the complement inverter plus the wire across the mux
Xsel1_n SEL1 a0_xb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.34p ps=0.38u pd=2.68u  $ balanced with 2u PMOS

* EVAL DELAY CHAIN
* Holds EVAL back past latch close and predecode, so a late address edge cannot discharge a second row.
Xevd1_p evd1 clkb VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.111p ad=0.111p ps=1.34u pd=1.34u  $ long channel, delay stage
Xevd1_n evd1 clkb VSS VSS sg13_lv_nmos w=0.15u l=0.2u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u  $ long channel, delay stage
Xevd2_p clkb_late evd1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.295p ad=0.34p ps=0.44u pd=2.68u  $ drives 6u NAND3 input
Xevd2_n clkb_late evd1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.26p ad=0.17p ps=0.44u pd=1.68u  $ drives 6u NAND3 input

* EVAL
Xevn_pa eval_n clkb VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=0.76u pd=0.76u  $ NAND3 pull-up, drives 14u gate
Xevn_pb eval_n clkb_late VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=0.76u pd=0.76u  $ NAND3 pull-up
Xevn_pc eval_n ce_q VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.69p ad=0.57p ps=0.82u pd=0.76u  $ NAND3 pull-up
* The NMOS stack is drawn as two stacks of 1.5u side by side on the output column.
Xevn_na_a eval_n clkb eval_s1a VSS sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=0.38u pd=0.38u  $ clkb nearest output
Xevn_nb_a eval_s1a clkb_late eval_s2a VSS sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=0.38u pd=0.38u  $ 3-stack, 3x unit in two
Xevn_nc_a eval_s2a ce_q VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=0.38u pd=0.38u  $ 3-stack, 3x unit in two
Xevn_na_b eval_n clkb eval_s1b VSS sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=0.38u pd=0.38u  $ clkb nearest output
Xevn_nb_b eval_s1b clkb_late eval_s2b VSS sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=0.38u pd=0.38u  $ 3-stack, 3x unit in two
Xevn_nc_b eval_s2b ce_q VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.33p ad=0.285p ps=0.44u pd=0.38u  $ 3-stack, 3x unit in two
Xev_p EVAL eval_n VDD VDD sg13_lv_pmos w=8u l=0.13u as=1.82p ad=1.52p ps=5.82u pd=1.52u  $ 16 footers, 16 precharge gates and the wire up the decoder
Xev_n EVAL eval_n VSS VSS sg13_lv_nmos w=6u l=0.13u as=1.365p ad=1.14p ps=4.82u pd=1.52u  $ skewed strong, fast fall ends every wordline

* WRITE ENABLE
Xwen_pa wen_n EVAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.34p ps=0.38u pd=2.68u  $ NAND2 pull-up
Xwen_pb wen_n we_q VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.34p ps=0.38u pd=2.68u  $ NAND2 pull-up
Xwen_na wen_n EVAL wen_s VSS sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.34p ps=0.38u pd=2.68u  $ EVAL nearest output, WEN falls at once
Xwen_nb wen_s we_q VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=0.38u  $ 2-stack, 2x unit
Xwen_p WEN wen_n VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ 4 write drivers plus the wire across them
Xwen_n WEN wen_n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.38p ps=5.36u pd=0.76u  $ balanced with 4u PMOS

* SENSE START
* START skips the EVAL hold delay and rises two gates after clkb, so the SAE chain has the
* replica and the trim units left to time. The latched CE and WE it reads have been steady since
* the latches opened in the high phase, because the host drives every input on the rising edge.
Xst_pa start_n clkb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.68p ps=0.38u pd=4.68u  $ START falls at once with CLK
Xst_pb start_n ce_q VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.335p ad=0.095p ps=0.44u pd=0.38u  $ static input
Xst_pc start_n we_xb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.1175p ad=0.095p ps=0.44u pd=0.38u  $ static input
* The NMOS stack is drawn as two stacks of 1.5u side by side on the output column.
Xst_na_a start_n clkb start_s1a VSS sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=0.38u pd=0.38u  $ clkb nearest output
Xst_nb_a start_s1a ce_q start_s2a VSS sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.33p ps=0.38u pd=0.44u  $ 3-stack, timed edge
Xst_nc_a start_s2a we_xb VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.33p ad=0.285p ps=0.44u pd=0.38u  $ low on a write or with CE low
Xst_na_b start_n clkb start_s1b VSS sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=0.38u pd=0.38u  $ clkb nearest output
Xst_nb_b start_s1b ce_q start_s2b VSS sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=0.38u pd=0.38u  $ 3-stack, timed edge
Xst_nc_b start_s2b we_xb VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.285p ps=3.68u pd=0.38u  $ low on a write or with CE low
Xst_p START start_n VDD VDD sg13_lv_pmos w=1.1u l=0.13u as=0.3095p ad=0.209p ps=0.88u pd=0.76u  $ sized for the code-0 lead on the split onset, about 30 ps at tt with control and sae_delay drawn
Xst_n START start_n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.515p ad=0.38p ps=0.88u pd=0.76u  $ START falls at once with CLK

.ends control
