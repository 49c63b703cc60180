Read butterfly of one bitcell with the loop cut

* SUPPLY AND READ BIAS
Vsupply vdd 0 {vdd}
Vbitline bl 0 {vdd}
Vbitline_bar blb 0 {vdd}
Vwordline wl 0 {vdd}

xcell bl blb wl vdd 0 bitcell

* LOOP CUT
* Each storage node is tied through a resistor to a swept source. One resistor is 1 ohm and
* forces its node, the other is 1 Tohm and leaves its node to the cell, and alter swaps them
* between the two sweeps so that both curves come from the same mismatch draw.
Vsweep sweep 0 0
Eforce force 0 sweep 0 {vdd}
Rforce_q force xcell.q 1e12
Rforce_qb force xcell.qb 1

.control
dc vsweep 0 1 0.002
wrdata curve_q v(xcell.qb) v(xcell.q)
alter rforce_qb 1e12
alter rforce_q 1
dc vsweep 0 1 0.002
wrdata curve_qb v(xcell.q) v(xcell.qb)
.endc
.end
