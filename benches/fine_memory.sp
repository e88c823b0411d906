fine comparator trip after a previous decision and after the bias wakes
.param vdd=1.2
.param cm=0.02 x=0 xprev=0.03 tdec=3.5n tpd=10n

* SUPPLIES AND BIAS
* pd falls at tpd, so vbias wakes from its power-down clamp at vdd
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vpd pd_src 0 PWL(0 {vdd} {tpd} {vdd} {tpd+0.5n} 0)
Rpd pd_src pd 50
Xbias pd vbias vddb 0 bias

* CLOCK
* two decisions 175 ns apart, as the last fine decision of one conversion (f8) and
* the first of the next (f3), the second at tdec
Vck ckg 0 pulse(0 {vdd} {tdec-175n} 0.5n 0.5n 12n 175n)
Rck ckg ckr 50
Xckb clkc ckr vddb 0 sg13g2_buf_1

* INPUTS
* xprev at the first decision, x at the second, around the common mode cm of the last decision
Vp sp 0 PWL(0 {cm+xprev/2} {tdec-100n} {cm+xprev/2} {tdec-99n} {cm+x/2})
Vn sn 0 PWL(0 {cm-xprev/2} {tdec-100n} {cm-xprev/2} {tdec-99n} {cm-x/2})
Rp sp tp 100
Rn sn tn 100
XCp tp 0 cap_cmim w=22.6u l=22.6u                          ; 0.77 pF array side
XCn tn 0 cap_cmim w=22.6u l=22.6u

* COMPARATOR AND LOAD
Xdut tp tn clkc vbias out vdd 0 comp_fine
Xload nl out vddb 0 sg13g2_inv_1

.control
set num_threads=1
save v(out) v(vdd) v(vbias)

* TRIP SEARCHES
* 14 steps over ±20 mV leave each trip within 2.5 uV. A search that never saw both
* decisions prints no figure. Cases: previous decision high or low with vbias settled
* (the second decision 3 us after pd), then low with the second decision 0.65 us after
* pd, where vbias of the converter's first conversion after the blanking still is.
let prevs = vector(3)
let whens = vector(3)
let prevs[0] = 0.03
let prevs[1] = -0.03
let prevs[2] = -0.03
let whens[0] = 3.5u
let whens[1] = 3.5u
let whens[2] = 0.66u
let trips = vector(3)
let biases = vector(3)
let case = 0
while case < 3
  let prev = prevs[case]
  let when = whens[case]
  let stop = when + 11n
  alterparam xprev = $&prev
  alterparam tdec = $&when
  let lo = -0.02
  let hi = 0.02
  let highs = 0
  let lows = 0
  let k = 0
  while k < 14
    let mid = (lo + hi) / 2
    alterparam x = $&mid
    reset
    tran 0.5n $&stop
    let vo = v(out)
    let half = v(vdd)[0] / 2
    if vo[length(vo) - 1] > half
      let hi = mid
      let highs = highs + 1
    else
      let lo = mid
      let lows = lows + 1
    end
    if k = 13
      meas tran vbias_at find v(vbias) at=$&when
      let biases[case] = vbias_at
    end
    destroy all
    let k = k + 1
  end
  if highs > 0 and lows > 0
    let trips[case] = (lo + hi) / 2
  else
    echo "no trip found in case $&case"
    let trips[case] = 1
  end
  let case = case + 1
end
let trip_prev_high_mv = trips[0] * 1000
let trip_prev_low_mv = trips[1] * 1000
let trip_woken_mv = trips[2] * 1000
let reset_shift_mv = (trips[0] - trips[1]) * 1000
let wake_shift_mv = (trips[2] - trips[1]) * 1000
let vbias_v = biases[1]
let vbias_wake_mv = (biases[2] - biases[1]) * 1000
echo "trip_prev_high_mv = $&trip_prev_high_mv"
echo "trip_prev_low_mv = $&trip_prev_low_mv"
echo "trip_woken_mv = $&trip_woken_mv"
echo "reset_shift_mv = $&reset_shift_mv"
echo "wake_shift_mv = $&wake_shift_mv"
echo "vbias_v = $&vbias_v"
echo "vbias_wake_mv = $&vbias_wake_mv"
let comparator_memory_lsb = abs(reset_shift_mv) / 6.25
if abs(wake_shift_mv) > abs(reset_shift_mv)
  let comparator_memory_lsb = abs(wake_shift_mv) / 6.25
end
echo "comparator_memory_lsb = $&comparator_memory_lsb"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
