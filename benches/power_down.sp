MOUSA power-down current
* pd rises just after the r0 of the second conversion and the clock stops after
* two more rising edges (the 16th after reset is the last), the least that the datasheet allows.
.include $ROOT/circuits/mousa_core.sp
.include $ROOT/benches/lib/pins_tb.sp
.include $ROOT/benches/lib/mousa_tb.sp
.param vdd=1.2 vrefp=0.8
.param tclk=25n

* STIMULUS
* edges rise at tclk/2 + k tclk; conversion 1 starts at edge 14
* and pd follows 1 ns later
Vclk clk_src 0 PULSE(0 {vdd} {tclk/2-0.25n} 0.5n 0.5n {tclk/2-0.5n} {tclk} 17)
Vrst rst_src 0 PWL(0 0 {1.25*tclk} 0 {1.25*tclk+0.5n} {vdd})
Vpd pd_src 0 PWL(0 0 {14.5*tclk+1n} 0 {14.5*tclk+1.5n} {vdd})
Vlisten listen_src 0 0
Vinp vinp_src 0 0.5
Vinn vinn_src 0 0.3

.save i(Vdd) i(Vrp) v(pd_core) v(sample) v(cclk) v(fclk)
.tran 1n 3u
.control
run
meas tran pd_core_v find v(pd_core) at=2.9u
meas tran sample_v find v(sample) at=2.9u
meas tran idd avg i(Vdd) from=2.5u to=3u
meas tran iref avg i(Vrp) from=2.5u to=3u
let idd_na = -(idd + iref) * 1e9
echo "pd_core_v = $&pd_core_v"
echo "idd_na = $&idd_na"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
