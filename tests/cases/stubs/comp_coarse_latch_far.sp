.subckt comp_coarse inp inn refp refn clk out vdd vss
* Deliberate test stub: latch outputs that fall together from vdd as the clock rises,
* apart by five times the overdrive past a trip 90 mV above the tap difference, past the search.
Bmid mid vss V = v(vdd) - 0.6 * v(clk)
Bop op vss V = v(mid) + 2.5 * (v(inp) - v(inn) - v(refp) + v(refn) - (90m))
Bon on vss V = v(mid) - 2.5 * (v(inp) - v(inn) - v(refp) + v(refn) - (90m))
Rout out vss 1k
.ends comp_coarse
