sampler droop over a listen-mode conversion
.param vdd=1.2 vrefp=0.8

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Rrp vrp_src vrefp 50

* INPUT
* Both sides track 0 V, then vinp steps to 0.8 V 5 ns after the sampling edge, so
* topp holds near 0 V against 0.8 V on its open switch, the worst leakage, while
* topn holds 0 V against 0 V.
Vinp vinp_src 0 PWL(0 0 315n 0 316n 0.8)
Vinn vinn_src 0 0
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100

* SAMPLE CLOCK
* 300 ns of tracking, as at 500 kS/s, through a kit buffer; the sampling edge is at 310 ns
Vs s_src 0 PWL(0 0 10n 0 10.5n {vdd} 309.5n {vdd} 310n 0)
Rs s_src s_pad 50
Xs sample s_pad vdd 0 sg13g2_buf_1

* SAMPLERS
Xsp vinp topp holdp sample vdd 0 sampler
Xsn vinn topn holdn sample vdd 0 sampler

* ARRAY FIXTURE
* as in sampler_sine
XCap topp botp cap_cmim w=23.2u l=23.2u
XCan topn botn cap_cmim w=23.2u l=23.2u
XMdp botp 0 vrefp vrefp sg13_lv_pmos w=8u l=0.13u ng=8
XMdn botn 0 vrefp vrefp sg13_lv_pmos w=8u l=0.13u ng=8
XMfp 0 topp 0 vdd sg13_lv_pmos w=3u l=0.3u ng=1
XMfn 0 topn 0 vdd sg13_lv_pmos w=3u l=0.3u ng=1

* FLASH FIXTURE
* as in sampler_sine
Xlinep holdp 0 cparasitic c=43.4f
Xlinen holdn 0 cparasitic c=43.4f
XMcp 0 holdp 0 vdd sg13_lv_pmos w=1.5u l=0.8u ng=1 m=6
XMcn 0 holdn 0 vdd sg13_lv_pmos w=1.5u l=0.8u ng=1 m=6
XMkp vdd holdp vdd vdd sg13_lv_pmos w=0.62u l=0.8u ng=1 m=6
XMkn vdd holdn vdd vdd sg13_lv_pmos w=0.62u l=0.8u ng=1 m=6

.save v(topp) v(topn)
.tran 1n 2350n
.control
run

* DROOP OVER 2 US
* from 20 ns after the sampling edge, once vinp has settled, to 2 us later
meas tran vp_start find v(topp) at=330n
meas tran vn_start find v(topn) at=330n
meas tran vp_end find v(topp) at=2330n
meas tran vn_end find v(topn) at=2330n
let droop_lsb = abs((vp_end - vn_end) - (vp_start - vn_start)) / 6.25e-3
let top_held_mv = vp_start * 1e3
echo "droop_lsb = $&droop_lsb"
echo "top_held_mv = $&top_held_mv"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
