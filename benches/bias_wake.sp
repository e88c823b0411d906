bias current and wake-up from power-down
.param vdd=1.2

* SUPPLIES
Vdd vdd 0 {vdd}

* POWER-DOWN
* pd falls at 1 us after the bias has sat in power-down
Vpd pd_src 0 PWL(0 {vdd} 1u {vdd} 1.0005u 0)
Rpd pd_src pd 50

* BIAS AND ITS LOAD
* the fine comparator's 20u/1u bias device, drain held at 0.6 V
Xb pd vbias vdd 0 bias
XMm d vbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4
Vd d 0 0.6

.tran 1n 4u
.control
run
meas tran ibias find i(Vd) at=3.9u
meas tran vb find v(vbias) at=3.9u
meas tran t90 when v(vbias)='vb+0.1*(vdd-vb)' fall=1 from=1u
let mirror_ua = ibias * 1e6
let wake_us = (t90 - 1u) * 1e6
echo "mirror_ua = $&mirror_ua"
echo "vbias_v = $&vb"
echo "wake_us = $&wake_us"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
