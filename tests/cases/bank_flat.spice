.subckt comp_bank holdp holdn t15 t25 t35 t45 t55 t65 cclk c0 c1 c2 c3 c4 c5 vdd vss
X0 xc0_dp holdp xc0_s vdd sg13_lv_pmos w=1.5u l=0.8u
X1 xc0_op xc0_on xc0_xp vss sg13_lv_nmos w=1u l=0.2u
C0 xc0_op vss 0.5f
.ends comp_bank
