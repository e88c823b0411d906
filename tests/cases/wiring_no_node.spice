* sampler, extracted by Magic
.subckt sampler vin hold sample vdd vss
X1 vin boost hold vss sg13_lv_nmos w=0.5u l=0.13u
Cw3 hold vss 1.2e-14
Cw5 vin boost 2e-16
.ends sampler
