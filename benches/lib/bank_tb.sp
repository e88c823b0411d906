* SUPPLIES
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* CLOCK
Vck ckg 0 pulse(0 {vdd} 1n 0.5n 0.5n 12n 25n)
Rck ckg ckr 50
Xckb cclk ckr vddb 0 sg13g2_buf_1

* TAPS
* the ladder's taps through 50 ohm, each with its 0.33 pF decoupling
Vt15 s15 0 0.15
Vt25 s25 0 0.25
Vt35 s35 0 0.35
Vt45 s45 0 0.45
Vt55 s55 0 0.55
Vt65 s65 0 0.65
Rt15 s15 t15 50
Rt25 s25 t25 50
Rt35 s35 t35 50
Rt45 s45 t45 50
Rt55 s55 t55 50
Rt65 s65 t65 50
XCt15 t15 0 cap_cmim w=14.8u l=14.8u
XCt25 t25 0 cap_cmim w=14.8u l=14.8u
XCt35 t35 0 cap_cmim w=14.8u l=14.8u
XCt45 t45 0 cap_cmim w=14.8u l=14.8u
XCt55 t55 0 cap_cmim w=14.8u l=14.8u
XCt65 t65 0 cap_cmim w=14.8u l=14.8u

* HELD INPUTS
* x moves the differential input from the 0.5 V threshold of comparator 5
Vp sp 0 {0.4+(0.5+x)/2}
Vn sn 0 {0.4-(0.5+x)/2}
Rp sp holdp 100
Rn sn holdn 100
XChp holdp 0 cap_cmim w=25.8u l=25.8u                      ; 1 pF flash hold
XChn holdn 0 cap_cmim w=25.8u l=25.8u

* BANK AND LOADS
Xdut holdp holdn t15 t25 t35 t45 t55 t65 cclk c0 c1 c2 c3 c4 c5 vdd 0 comp_bank
Xl0 nl0 c0 vddb 0 sg13g2_buf_1
Xl1 nl1 c1 vddb 0 sg13g2_buf_1
Xl2 nl2 c2 vddb 0 sg13g2_buf_1
Xl3 nl3 c3 vddb 0 sg13g2_buf_1
Xl4 nl4 c4 vddb 0 sg13g2_buf_1
Xl5 nl5 c5 vddb 0 sg13g2_buf_1
