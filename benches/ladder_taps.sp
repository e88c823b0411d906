ladder taps in both modes, their time constants, the wake from power-down and the power-down current
.param vdd=1.2 vrefp=0.8

* SUPPLIES AND REFERENCES
* vddb feeds the bench's buffers and vddf the tap fixtures, so that neither counts in the ladder's figures
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddf vddf 0 {vdd}
Vrp vrp 0 {vrefp}
Rrp vrp vrefp 50
Rrn vrefn 0 50

* MODES
* power-down to 0.1 us, the fast string to 5 us, the listen string to 10.1 us, then power-down
Vl listen_src 0 PWL(0 0 5u 0 5.0005u {vdd})
Vp pd_src 0 PWL(0 {vdd} 0.1u {vdd} 0.1005u 0 10.1u 0 10.1005u {vdd})
Xlb listen listen_src vddb 0 sg13g2_buf_1
Xpb pd pd_src vddb 0 sg13g2_buf_1

* TAPS DRIFTED IN POWER-DOWN
* After 10 ms of power-down the floating taps sit near 12 mV.
.ic v(t15)=12m v(t25)=12m v(t35)=12m v(t45)=12m v(t55)=12m v(t65)=12m

Xl vrefp vrefn listen pd t15 t25 t35 t45 t55 t65 vdd 0 ladder

* TAP LOADS
* Each tap drives the refp input of one coarse comparator and the refn input of another.
* Each input stands as its input device and kick capacitor with their channels on, their
* largest gate capacitance, and the tap carries the bank's extracted tap line.
.subckt tap_load t vddf
XM1 vddf t vddf vddf sg13_lv_pmos w=1.5u l=0.8u ng=1
XM2 vddf t vddf vddf sg13_lv_pmos w=1.5u l=0.8u ng=1
XMk1 vddf t vddf vddf sg13_lv_pmos w=0.62u l=0.8u ng=1
XMk2 vddf t vddf vddf sg13_lv_pmos w=0.62u l=0.8u ng=1
XCw t 0 cparasitic c=32.7f
.ends tap_load
Xf15 t15 vddf tap_load
Xf25 t25 vddf tap_load
Xf35 t35 vddf tap_load
Xf45 t45 vddf tap_load
Xf55 t55 vddf tap_load
Xf65 t65 vddf tap_load

* KICKS
* About 1 mV through 0.4 fF from a buffer, one tap at a time and 0.5 us apart, upward on
* the fast string and downward on the listen string.
Vk15 k15_src 0 PWL(0 0 2u 0 2.0005u {vdd} 7.1u {vdd} 7.1005u 0)
Vk25 k25_src 0 PWL(0 0 2.5u 0 2.5005u {vdd} 7.6u {vdd} 7.6005u 0)
Vk35 k35_src 0 PWL(0 0 3u 0 3.0005u {vdd} 8.1u {vdd} 8.1005u 0)
Vk45 k45_src 0 PWL(0 0 3.5u 0 3.5005u {vdd} 8.6u {vdd} 8.6005u 0)
Vk55 k55_src 0 PWL(0 0 4u 0 4.0005u {vdd} 9.1u {vdd} 9.1005u 0)
Vk65 k65_src 0 PWL(0 0 4.5u 0 4.5005u {vdd} 9.6u {vdd} 9.6005u 0)
Xkb15 k15 k15_src vddb 0 sg13g2_buf_1
Xkb25 k25 k25_src vddb 0 sg13g2_buf_1
Xkb35 k35 k35_src vddb 0 sg13g2_buf_1
Xkb45 k45 k45_src vddb 0 sg13g2_buf_1
Xkb55 k55 k55_src vddb 0 sg13g2_buf_1
Xkb65 k65 k65_src vddb 0 sg13g2_buf_1
XCk15 k15 t15 cparasitic c=0.4f
XCk25 k25 t25 cparasitic c=0.4f
XCk35 k35 t35 cparasitic c=0.4f
XCk45 k45 t45 cparasitic c=0.4f
XCk55 k55 t55 cparasitic c=0.4f
XCk65 k65 t65 cparasitic c=0.4f

.save v(t15) v(t25) v(t35) v(t45) v(t55) v(t65) v(vrp) i(Vrp) i(Vdd)
.tran 1n 12.1u 0 1n
.control
run

* SPANS AND COMMON MODE
* each string settled, before its kicks. A value whose measure failed keeps 1e9, and a
* worst that misses one of its values is left unprinted.
let lsb = 6.25m
let span_worst = 0
let cm_worst = 0
let counted = 0
let at = 1.9u
foreach mode fast listen
  foreach tap 15 25 35 45 55 65
    meas tran $mode$tap find v(t$tap) at=$&at
  end
  meas tran i_$mode find i(Vrp) at=$&at
  let outer = 1e9
  let middle = 1e9
  let inner = 1e9
  let cm_outer = 1e9
  let cm_middle = 1e9
  let cm_inner = 1e9
  let power = 1e9
  let outer = ({$mode}65 - {$mode}15 - 0.5) * 1000
  let middle = ({$mode}55 - {$mode}25 - 0.3) * 1000
  let inner = ({$mode}45 - {$mode}35 - 0.1) * 1000
  let cm_outer = (({$mode}15 + {$mode}65) / 2 - 0.4) * 1000
  let cm_middle = (({$mode}25 + {$mode}55) / 2 - 0.4) * 1000
  let cm_inner = (({$mode}35 + {$mode}45) / 2 - 0.4) * 1000
  let power = -i_$mode * v(vrp)[0] * 1e6
  echo "cm_{$mode}_mv = $&cm_outer"
  echo "outer_err_{$mode}_mv = $&outer"
  echo "middle_err_{$mode}_mv = $&middle"
  echo "inner_err_{$mode}_mv = $&inner"
  echo "power_{$mode}_uw = $&power"
  let span_worst = max(span_worst, max(abs(outer), max(abs(middle), abs(inner))))
  let cm_worst = max(cm_worst, max(abs(cm_outer), max(abs(cm_middle), abs(cm_inner))))
  let counted = counted + 1 + 0 * ({$mode}15 + {$mode}25 + {$mode}35 + {$mode}45 + {$mode}55 + {$mode}65)
  let at = 7u
end
if counted = 2
  let span_err_lsb = span_worst / 1000 / lsb
  echo "span_err_lsb = $&span_err_lsb"
  echo "cm_err_mv = $&cm_worst"
end

* WAKE
* the worst tap against its settled value at the first flash decision, 612 ns after pd falls
let wake_worst = 0
let counted = 0
foreach tap 15 25 35 45 55 65
  meas tran wake$tap find v(t$tap) at=0.7125u
  let error = 1e9
  let error = abs(wake$tap - fast$tap) * 1000
  let wake_worst = max(wake_worst, error)
  let counted = counted + 1 + 0 * (wake$tap + fast$tap)
end
if counted = 6
  echo "wake_mv = $&wake_worst"
end

* TIME CONSTANTS
* from each kick's peak to 1/e of it
let tau_worst = 0
let counted = 0
let sign = 1
foreach mode fast listen
  if sign > 0
    let kick = 2u
  else
    let kick = 7.1u
  end
  foreach tap 15 25 35 45 55 65
    let before = kick - 1n
    let window = kick + 5n
    meas tran base_$mode$tap find v(t$tap) at=$&before
    if sign > 0
      meas tran peak_$mode$tap max v(t$tap) from=$&kick to=$&window
      meas tran when_$mode$tap max_at v(t$tap) from=$&kick to=$&window
    else
      meas tran peak_$mode$tap min v(t$tap) from=$&kick to=$&window
      meas tran when_$mode$tap min_at v(t$tap) from=$&kick to=$&window
    end
    let level = 1e9
    let start = 1e9
    let tau = 1e9
    let kick_mv = 1e9
    let level = base_$mode$tap + (peak_$mode$tap - base_$mode$tap) / exp(1)
    let start = when_$mode$tap
    meas tran decay_$mode$tap when v(t$tap)=$&level td=$&start cross=1
    let tau = (decay_$mode$tap - when_$mode$tap) * 1e9
    let kick_mv = abs(peak_$mode$tap - base_$mode$tap) * 1000
    echo "tau_{$mode}_t{$tap}_ns = $&tau"
    echo "kick_{$mode}_t{$tap}_mv = $&kick_mv"
    let tau_worst = max(tau_worst, tau)
    let counted = counted + 1 + 0 * decay_$mode$tap
    let kick = kick + 0.5u
  end
  let sign = -1
end
if counted = 12
  echo "tau_ns = $&tau_worst"
end

* POWER-DOWN
meas tran ipd avg i(Vrp) from=11.6u to=12.1u
meas tran iddpd avg i(Vdd) from=11.6u to=12.1u
let pd_na = -(ipd + iddpd) * 1e9
echo "pd_na = $&pd_na"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
