coarse comparator 5 trip point in the bank, at the +208 LSB tap pair
.param vdd=1.2
.param x=0

.include $ROOT/benches/lib/bank_tb.sp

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
let late = vector(3)
let k = 0
while k < 3
  let xnow = xs[k]
  alterparam x = $&xnow
  reset
  tran 0.1n 5n
  let middle = (v(xdut.xc5.op) + v(xdut.xc5.on)) / 2
  let latch = v(xdut.xc5.op) - v(xdut.xc5.on)
  if k eq 0
    let level85 = 0.85 * v(vdd)[0]
    meas tran onset when middle=$&level85 fall=1
    meas tran reading85 find latch at=$&onset
    let xs[1] = -reading85 / 4
  else
    let level50 = 0.5 * v(vdd)[0]
    meas tran settled when middle=$&level50 fall=1
    meas tran reading50 find latch at=$&settled
    let late[k] = reading50
  end
  destroy all
  if k eq 0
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
