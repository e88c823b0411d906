ladder taps in both modes and in power-down
.param vdd=1.2 vrefp=0.8

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrp vrp 0 {vrefp}
Rrp vrp vrefp 50
Rrn vrefn 0 50

* MODES
* fast string to 2 us, listen string to 4 us, then power-down
Vl listen_src 0 PWL(0 0 2u 0 2.001u {vdd})
Vp pd_src 0 PWL(0 0 4u 0 4.001u {vdd})
Rl listen_src listen 50
Rp pd_src pd 50

Xl vrefp vrefn listen pd t15 t25 t35 t45 t55 t65 vdd 0 ladder

.save v(t15) v(t25) v(t35) v(t45) v(t55) v(t65) i(Vrp) i(Vdd)
.tran 2n 6u
.control
run
meas tran fast15 find v(t15) at=1.9e-6
meas tran fast35 find v(t35) at=1.9e-6
meas tran fast45 find v(t45) at=1.9e-6
meas tran fast65 find v(t65) at=1.9e-6
meas tran fast_i find i(Vrp) at=1.9e-6
let cm = ((fast15 + fast65) / 2 - 0.4) * 1000
let outer = ((fast65 - fast15) - 0.5) * 1000
let inner = ((fast45 - fast35) - 0.1) * 1000
let power = -fast_i * 0.8 * 1e6
echo "cm_fast_mv = $&cm"
echo "outer_err_fast_mv = $&outer"
echo "inner_err_fast_mv = $&inner"
echo "power_fast_uw = $&power"
meas tran listen15 find v(t15) at=3.9e-6
meas tran listen35 find v(t35) at=3.9e-6
meas tran listen45 find v(t45) at=3.9e-6
meas tran listen65 find v(t65) at=3.9e-6
meas tran listen_i find i(Vrp) at=3.9e-6
let cm = ((listen15 + listen65) / 2 - 0.4) * 1000
let outer = ((listen65 - listen15) - 0.5) * 1000
let inner = ((listen45 - listen35) - 0.1) * 1000
let power = -listen_i * 0.8 * 1e6
echo "cm_listen_mv = $&cm"
echo "outer_err_listen_mv = $&outer"
echo "inner_err_listen_mv = $&inner"
echo "power_listen_uw = $&power"
meas tran ipd avg i(Vrp) from=5.5u to=6u
meas tran iddpd avg i(Vdd) from=5.5u to=6u
let pd_na = -(ipd + iddpd) * 1e9
echo "pd_na = $&pd_na"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
