sampler held error on a near-Nyquist tone
.param vdd=1.2 vrefp=0.8
.param fin=1.96875e6 amp=0.3564

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vrefp}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 0
Rrn vrn_src vrefn 50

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

* SAMPLERS, ARRAY AND FINE COMPARATOR GATES
* every array control low, so each bottom plate sits at vrefp as it does while tracking
Xsp vinp topp holdp sample vdd 0 sampler
Xsn vinn topn holdn sample vdd 0 sampler
Xdac topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vdd 0 cdac
Xbias 0 vbias vdd 0 bias
Xf topp topn 0 vbias f vdd 0 comp_fine

* a time step stalls on vrefp with the default chgtol of 1e-14 C
.option chgtol=1e-16
.save v(topp) v(topn) v(holdp) v(holdn) v(sample)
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
