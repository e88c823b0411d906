bias current, wake from power-down and supply step
.param vdd=1.2

* SUPPLIES
* The block and the fixture have sources of their own, so that the block's current is
* read alone. Both take the same 50 mV step in 0.5 ns at 4 us.
Vdd vdd 0 PWL(0 {vdd} 4u {vdd} 4.0005u {vdd+0.05})
Vddf vddf 0 PWL(0 {vdd} 4u {vdd} 4.0005u {vdd+0.05})
Vddl vddl 0 {vdd}

* POWER-DOWN
* pd falls at 1 us, after the block has sat in power-down from the start
Vpd pd_src 0 PWL(0 {vdd} 1u {vdd} 1.0005u 0)
Rpd pd_src pd_in 50
Xpd pd pd_in vddl 0 sg13g2_buf_1

* BIAS AND FIXTURE
* The fixture is the fine comparator's 20u/1u bias device. Its drain sits at 0.6 V, within
* the 0.5 to 0.9 V that the comparator's tail node takes as the common mode falls.
Xb pd vbias vdd 0 bias
XMm d vbias vddf vddf sg13_lv_pmos w=20u l=1u ng=4
Rd d dd 50
Vd dd 0 0.6

.save v(vdd) v(vbias) v(pd) i(Vd) i(Vdd)
.tran 1n 4.2u 0 2n
.control
run
meas tran supply find v(vdd) at=0.5u
let half = supply / 2
meas tran pd_fall when v(pd)=$&half fall=1 from=0.9u
meas tran ipd avg i(Vdd) from=0.5u to=0.95u
meas tran isettled find i(Vd) at=3.9u
meas tran iawake avg i(Vdd) from=3u to=3.9u
meas tran vdd_before find v(vdd) at=3.99u
meas tran vbias_before find v(vbias) at=3.99u
meas tran vdd_after find v(vdd) at=4.002u
meas tran vbias_after find v(vbias) at=4.002u

* WAKE
* the post reads the fixture's current from wake.dat, from pd falling to settled_s
wrdata wake.dat i(Vd)
let settled_s = 3.9e-6
let mirror_ua = isettled * 1e6
let pd_na = -ipd * 1e9
let power_uw = -iawake * supply * 1e6
let step_pct = 100 * ((vdd_after - vbias_after) - (vdd_before - vbias_before)) / 0.05
echo "pd_fall_s = $&pd_fall"
echo "settled_s = $&settled_s"
echo "mirror_ua = $&mirror_ua"
echo "pd_na = $&pd_na"
echo "power_uw = $&power_uw"
echo "step_pct = $&step_pct"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
