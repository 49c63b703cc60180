.subckt amp node nodeb VSS
Cw0 node VSS 1.5f
Cw1 nodeb VSS one.5f
.ends amp
