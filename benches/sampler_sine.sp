sampler held error on a near-Nyquist tone
.param vdd=1.2 vrefp=0.8
.param fin=1.96875e6 amp=0.3564

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Rrp vrp_src vrefp 50

* INPUT
* 63 cycles in 128 samples at 4 MS/s, -1 dBFS, through 100 ohm a side
Vinp vinp_src 0 SIN(0.4 {amp} {fin})
Vinn vinn_src 0 SIN(0.4 {-amp} {fin})
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100

* SAMPLE CLOCK
* 62.5 ns of tracking every 250 ns through a kit buffer, as the controller gives it
Vs s_src 0 PULSE(0 {vdd} 10n 0.5n 0.5n 62n 250n)
Rs s_src s_pad 50
Xs sample s_pad vdd 0 sg13g2_buf_1

* SAMPLERS
Xsp vinp topp holdp sample vdd 0 sampler
Xsn vinn topn holdn sample vdd 0 sampler

* ARRAY FIXTURE
* One side's 128 units of 2 um (0.81 pF) with the bottom plates pulled to vrefp, as
* while tracking, and the fine comparator's input device in reset (drain held at vss,
* tail off). The array's drivers give 1 um of PMOS to every 16 units, so 8 um here.
XCap topp botp cap_cmim w=23.2u l=23.2u
XCan topn botn cap_cmim w=23.2u l=23.2u
XMdp botp 0 vrefp vrefp sg13_lv_pmos w=8u l=0.13u ng=8
XMdn botn 0 vrefp vrefp sg13_lv_pmos w=8u l=0.13u ng=8
XMfp 0 topp 0 vdd sg13_lv_pmos w=3u l=0.3u ng=1
XMfn 0 topn 0 vdd sg13_lv_pmos w=3u l=0.3u ng=1

* FLASH FIXTURE
* The bank's extracted hold line and, for each of the six coarse comparators in
* reset, its input device (drain at vss, tail off) and its kick-cancelling device
* (channel on ckn, high in reset).
Xlinep holdp 0 cparasitic c=43.4f
Xlinen holdn 0 cparasitic c=43.4f
XMcp 0 holdp 0 vdd sg13_lv_pmos w=1.5u l=0.8u ng=1 m=6
XMcn 0 holdn 0 vdd sg13_lv_pmos w=1.5u l=0.8u ng=1 m=6
XMkp vdd holdp vdd vdd sg13_lv_pmos w=0.62u l=0.8u ng=1 m=6
XMkn vdd holdn vdd vdd sg13_lv_pmos w=0.62u l=0.8u ng=1 m=6

.save v(topp) v(topn) v(holdp) v(holdn)
.tran 1n 32.3u
.control
run
* each sample is read 30 ns after the sample pin falls
let k = 0
while k < 128
  let t = 73.25e-9 + k * 250e-9 + 30e-9
  meas tran tp find v(topp) at=$&t
  meas tran tn find v(topn) at=$&t
  meas tran hp find v(holdp) at=$&t
  meas tran hn find v(holdn) at=$&t
  let top = tp - tn
  let hold = hp - hn
  echo "held $&k $&top $&hold"
  let k = k + 1
end
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
