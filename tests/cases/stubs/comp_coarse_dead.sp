.subckt comp_coarse inp inn refp refn clk out vdd vss
* Deliberate test stub: a comparator whose output never leaves 0.
Rdead out vss 1k
.ends comp_coarse
