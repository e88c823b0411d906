.subckt comp_coarse inp inn refp refn clk out vdd vss
* Deliberate test stub: latch outputs that never leave vdd.
Bop op vss V = v(vdd)
Bon on vss V = v(vdd)
Rout out vss 1k
.ends comp_coarse
