.subckt comp_fine inp inn clk vbias out vdd vss

* CLOCK BUFFERS
Xckn ckn clk vdd vss sg13g2_inv_1
Xck ck ckn vdd vss sg13g2_inv_1

* PREAMPLIFIER
* The bias device sits above the tail switch, so the pair's Vsg follows its current and not the common mode.
XMb nb vbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4          ; about 20x the 2u/2u bias diode
XMt s ckn nb vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; tail switch
XM1 dp inp s vdd sg13_lv_pmos w=3u l=0.3u ng=1             ; near weak inversion for gain, 11.5 fF on the top plate
XM2 dn inn s vdd sg13_lv_pmos w=3u l=0.3u ng=1

* DRAIN RESET
XMr1 dp ckn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMr2 dn ckn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XCip dp vss cap_cmim w=3.5u l=3.5u                         ; about 18 fF, sets the noise
XCin dn vss cap_cmim w=3.5u l=3.5u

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
.ends comp_fine
