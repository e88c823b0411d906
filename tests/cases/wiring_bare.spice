* sampler, schematic
.subckt sampler vin top hold sample vdd vss
X0 top boost vin vss sg13_lv_nmos w=0.42u l=0.13u
X1 vin boost hold vss sg13_lv_nmos w=0.5u l=0.13u
.ends sampler
