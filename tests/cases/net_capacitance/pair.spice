* two cells with the same net names; only the named one counts
.subckt other A node nodeb VSS
C0 node VSS 100f
C1 nodeb VSS 1p
.ends other
.subckt amp DL DLB node nodeb VDD VSS
X0 node nodeb tail VSS sg13_lv_nmos w=0.6u l=0.3u
Cw0 node VSS 1.5f
Cw1 node nodeb 2e-15
Cw2 nodeb VDD
+ 0.25f
Cw3 nodeb VSS 0.001p
Cw4 DL node 500a
Cw5 DLB VSS 0.3fF
.ends amp
.include pair_extra.spice
