* sampler, extracted by Magic
.subckt sampler vin top hold sample vdd vss
X0 top boost vin vss sg13_lv_nmos w=0.42u l=0.13u
X1 vin boost hold vss sg13_lv_nmos w=0.5u l=0.13u
Cw0 top vss 3e-16
Cw1 vin top 1.5e-16
Cw2 boost top 0.05f
Cw3 hold vss 1.2e-14
Cw4 top_stub vss 4e-16
Cw5 vin boost 2e-16
.ends sampler
* comp_fine, extracted by Magic
.subckt comp_fine inp inn top vss
Cw0 top vss 9e-15
.ends comp_fine
