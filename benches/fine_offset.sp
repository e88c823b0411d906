fine comparator offset at three common modes
.param vdd=1.2
.param cm=0.4 x=0

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vpd pd 0 0
Xbias pd vbias vddb 0 bias

* CLOCK
Vck ckg 0 pulse(0 {vdd} 3n 0.5n 0.5n 12n 25n)
Rck ckg ckr 50
Xckb clkc ckr vddb 0 sg13g2_buf_1

* INPUTS
* x is the differential input around the common mode cm
Vp sp 0 {cm+x/2}
Vn sn 0 {cm-x/2}
Rp sp tp 100
Rn sn tn 100
XCp tp 0 cap_cmim w=22.6u l=22.6u                          ; 0.77 pF array side
XCn tn 0 cap_cmim w=22.6u l=22.6u

* COMPARATOR AND LOAD
Xdut tp tn clkc vbias out vdd 0 comp_fine
Xload nl out vddb 0 sg13g2_inv_1

.control
set num_threads=1
save v(out) v(vdd)

* TRIP SEARCH
* One decision a run, read before the clock falls, 12 steps over 10 sigma of the 4 mV target.
* A search that never saw both decisions prints no figure, so a dead comparator fails.
foreach level 400 100 20
  let vcm = $level * 1e-3
  alterparam cm = $&vcm
  let lo = -0.04
  let hi = 0.04
  let highs = 0
  let lows = 0
  let k = 0
  while k < 12
    let mid = (lo + hi) / 2
    alterparam x = $&mid
    reset
    tran 20p 14n
    let vo = v(out)
    let half = v(vdd)[0] / 2
    if vo[length(vo) - 1] > half
      let hi = mid
      let highs = highs + 1
    else
      let lo = mid
      let lows = lows + 1
    end
    destroy all
    let k = k + 1
  end
  let offset = (lo + hi) / 2 * 1000
  set figure = offset_cm{$level}_mv
  if highs > 0 and lows > 0
    echo "$figure = $&offset"
  else
    echo "no trip found at $level mV common mode"
  end
end
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
