.subckt supply_gate vdd vss pd vdd_gated

* HEADER
* 83 ohm on at slow, about 24 nA off at fast; l=0.3u gave the least off current for its on-resistance
XMh vdd_gated pd vdd vdd sg13_lv_pmos w=60u l=0.3u ng=6

* HOLD
* keeps the gated blocks at 0 V in power-down, where they would otherwise float up on leakage
XMhold vdd_gated pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* DECOUPLING
* The 5.7 ohm rsil in series sets a 23 ps time constant with the 4 pF. The cap_cmim alone puts
* 55 mOhm in series with its plate (0.2 ps), on which gear stalled after an fclk edge, and an
* sg13_lv_nmos capacitor has the same 0.2 ps at any size and 1.4 uA of gate leakage at fast.
XRdec vdd_gated decap vss rsil w=4u l=2u
XCdec decap vss cap_cmim w=52u l=52u
.ends supply_gate
