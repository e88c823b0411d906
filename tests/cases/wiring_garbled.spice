* sampler, extracted by Magic
.subckt sampler vin top hold sample vdd vss
X0 top boost vin vss sg13_lv_nmos w=0.42u l=0.13u
Cw0 top vss 3e-16
Cw1 vin top 1.5e-1x6
.ends sampler
