.subckt comp_fine inp inn clk vbias out vdd vss
* Deliberate test stub: a comparator whose output never leaves 0.
Rdead out vss 1k
.ends comp_fine
