.subckt precharge BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 PCHB VDD

* COLUMN 0
Xpull_bl0 BL0 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xpull_blb0 BLB0 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xequalise0 BL0 PCHB BLB0 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ half a pull-up, evens the pair

* COLUMN 1
Xpull_bl1 BL1 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xpull_blb1 BLB1 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xequalise1 BL1 PCHB BLB1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ half a pull-up, evens the pair

* COLUMN 2
Xpull_bl2 BL2 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xpull_blb2 BLB2 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xequalise2 BL2 PCHB BLB2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ half a pull-up, evens the pair

* COLUMN 3
Xpull_bl3 BL3 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xpull_blb3 BLB3 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xequalise3 BL3 PCHB BLB3 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ half a pull-up, evens the pair

* COLUMN 4
Xpull_bl4 BL4 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xpull_blb4 BLB4 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xequalise4 BL4 PCHB BLB4 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ half a pull-up, evens the pair

* COLUMN 5
Xpull_bl5 BL5 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xpull_blb5 BLB5 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xequalise5 BL5 PCHB BLB5 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ half a pull-up, evens the pair

* COLUMN 6
Xpull_bl6 BL6 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xpull_blb6 BLB6 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xequalise6 BL6 PCHB BLB6 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ half a pull-up, evens the pair

* COLUMN 7
Xpull_bl7 BL7 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xpull_blb7 BLB7 PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ restores bitline and data line in 2 ns at ss
Xequalise7 BL7 PCHB BLB7 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ half a pull-up, evens the pair

.ends precharge
