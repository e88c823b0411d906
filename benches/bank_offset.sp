coarse comparator 5 trip point in the bank, at the +208 LSB tap pair
.param vdd=1.2
.param x=0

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

.control
set num_threads=1
save v(vdd) v(xdut.xc5.op) v(xdut.xc5.on)

* TRIP FROM THE LATCH
* Each run makes one decision from the operating point and reads the latch's
* differential output as its common mode falls: at 85% of the supply, early and nearly
* linear in the overdrive, and at 50%, where the SR latch is set and the reading's zero
* lies within about 1 mV of the trip. Past about 15 mV of overdrive the common mode
* never falls to 50%. The first run, at the nominal threshold, aims the second within a
* few mV of the trip through a typical slope of 4 mV/mV at 85%, the second aims the
* third through a typical 24 mV/mV at 50%, and the line through the last two 50%
* readings gives the trip.
let xs = vector(3)
let early = vector(3)
let late = vector(3)
let k = 0
while k < 3
  let xnow = xs[k]
  alterparam x = $&xnow
  reset
  tran 0.1n 5n
  let middle = (v(xdut.xc5.op) + v(xdut.xc5.on)) / 2
  let latch = v(xdut.xc5.op) - v(xdut.xc5.on)
  let level85 = 0.85 * v(vdd)[0]
  meas tran onset when middle=$&level85 fall=1
  meas tran reading85 find latch at=$&onset
  let early[k] = reading85
  if k > 0
    let level50 = 0.5 * v(vdd)[0]
    meas tran settled when middle=$&level50 fall=1
    meas tran reading50 find latch at=$&settled
    let late[k] = reading50
  end
  destroy all
  if k eq 0
    let xs[1] = -early[0] / 4
    if xs[1] > 0.06
      let xs[1] = 0.06
    end
    if xs[1] < -0.06
      let xs[1] = -0.06
    end
  end
  if k eq 1
    let step = -late[1] / 24
    if step > 0.004
      let step = 0.004
    end
    if step < -0.004
      let step = -0.004
    end
    if abs(step) < 0.0005
      let step = 0.0005
    end
    let xs[2] = xs[1] + step
  end
  let k = k + 1
end

* A trip far from the last two decisions, or a reading that falls with the overdrive,
* is no trip.
let slope = (late[2] - late[1]) / (xs[2] - xs[1])
let trip = xs[1] - late[1] / slope
if slope < 1 or abs(trip - xs[2]) > 0.008
  echo "offset_mv = failed"
else
  let offset = trip * 1000
  echo "offset_mv = $&offset"
end
let gain = slope
echo "latch_gain = $&gain"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
