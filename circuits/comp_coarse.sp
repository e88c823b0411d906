.subckt comp_coarse inp inn refp refn clk out vdd vss

* CLOCK BUFFERS
Xckn ckn clk vdd vss sg13g2_inv_1
Xck ck ckn vdd vss sg13g2_inv_1

* TAIL TIMING
* The tail opens once the latch has decided. Left on, it would pull the tail node to vdd and
* fill the input channels, kicking the shared hold before slower comparators decide.
Xdone undecided opb onb vdd vss sg13g2_nor2_1
Xtail tg ck undecided vdd vss sg13g2_nand2_1

* PREAMPLIFIER
* A long tail switch limits the current, so the tail node moves little at the edge and the holds see less kick.
XMt s tg vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1           ; starved tail switch
XM1 dp inp s vdd sg13_lv_pmos w=1.5u l=0.8u ng=1           ; sized for offset
XM3 dp refn s vdd sg13_lv_pmos w=1.5u l=0.8u ng=1
XM2 dn inn s vdd sg13_lv_pmos w=1.5u l=0.8u ng=1
XM4 dn refp s vdd sg13_lv_pmos w=1.5u l=0.8u ng=1

* KICK CANCELLATION
* Each input also sees a MOS capacitor to ckn. Its channel empties as ckn falls at the edge and takes
* back about the charge that the input device draws as its channel fills. Tuned at the +208 LSB pair.
XMk1 ckn inp ckn vdd sg13_lv_pmos w=0.62u l=0.8u ng=1      ; about 40% of the input device
XMk3 ckn refn ckn vdd sg13_lv_pmos w=0.62u l=0.8u ng=1
XMk2 ckn inn ckn vdd sg13_lv_pmos w=0.62u l=0.8u ng=1
XMk4 ckn refp ckn vdd sg13_lv_pmos w=0.62u l=0.8u ng=1

* DRAIN RESET
XMr1 dp ckn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMr2 dn ckn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* LATCH
XM11 xp dp vss vss sg13_lv_nmos w=1u l=0.5u ng=1           ; offset divided by the preamp gain
XM12 xn dn vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XM9 op on xp vss sg13_lv_nmos w=1u l=0.2u ng=1
XM10 on op xn vss sg13_lv_nmos w=1u l=0.2u ng=1
XM7 op on vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1
XM8 on op vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1
XMp1 op ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; output precharge
XMp2 on ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* SR LATCH
* Equal inverters keep the two latch outputs equally loaded.
Xip opb op vdd vss sg13g2_inv_1
Xin onb on vdd vss sg13g2_inv_1
Xq q opb qb vdd vss sg13g2_nor2_1
Xqb qb onb q vdd vss sg13g2_nor2_1
Xout out qb vdd vss sg13g2_inv_1
.ends comp_coarse
