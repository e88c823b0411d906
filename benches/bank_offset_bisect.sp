coarse comparator 5 trip point in the bank by bisection, at the +208 LSB tap pair
.param vdd=1.2
.param x=0

.include $ROOT/benches/lib/bank_tb.sp

.control
set num_threads=1
save v(c5) v(vdd)

* TRIP SEARCH
* One decision a run, from the operating point, read 6.5 ns after the edge. Eight steps
* over ±64 mV, about 9 sigma of the offset target, leave the trip within 0.25 mV.
let lo = -0.064
let hi = 0.064
let k = 0
while k < 8
  let mid = (lo + hi) / 2
  alterparam x = $&mid
  reset
  tran 0.1n 8n
  let vo = v(c5)
  let half = v(vdd)[0] / 2
  if vo[length(vo) - 1] > half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end

* A trip at either end of the window is no trip.
if lo < -0.0635
  echo "offset_mv = failed"
else
  if hi > 0.0635
    echo "offset_mv = failed"
  else
    let offset = (lo + hi) / 2 * 1000
    echo "offset_mv = $&offset"
  end
end
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
