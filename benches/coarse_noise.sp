coarse comparator input noise estimate
.param vdd=1.2 vck=0 vhold=0

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK
Vck ckg 0 pulse({vck*vdd} {vdd} 2n 0.1n 0.1n 12n 25n)
Rck ckg ck 50
XWck ck 0 cparasitic c=15f

* INPUTS
* At the +208 LSB threshold the holds sit at 0.65 V and 0.15 V against the same taps.
* The N side follows the P side mirrored about 0.4 V, so the one noise input moves the
* differential input by twice its own value.
Vp sp 0 dc 0.65 ac 1
Vmid mid 0 0.8
En sn mid sp 0 -1
Rp sp hp 100
Rn sn hn 100
XChp 0 hp cap_cmim w=25.8u l=25.8u                         ; 1 pF hold
XChn 0 hn cap_cmim w=25.8u l=25.8u
Vth th 0 0.65
Vtl tl 0 0.15

* COMPARATOR AND LOAD
Xdut hp hn th tl ck out vdd 0 comp_coarse
Xload nl out vdd 0 sg13g2_buf_1

* INTEGRATION PHASE HOLD
* as in the fine comparator's deck: the inductors hold the drains at a mid-integration
* level for the operating point and leave them free at the noise frequencies
Vh hold 0 {vhold}
Lhp hold xdut.dp 10
Lhn hold xdut.dn 10

.control
set num_threads=1
save v(ck) v(xdut.dp) v(xdut.dn)

* INTEGRATION TIME
tran 10p 6n
let dm = (v(xdut.dp) + v(xdut.dn)) / 2
meas tran t1 when dm=0.05 rise=1
meas tran t2 when dm=0.4 rise=1
let tint = t2 - t1
set tint = "$&tint"

* PREAMPLIFIER NOISE
* clock held high and the drains held at 0.2 V; the sampled noise is the input density
* over the integrator's bandwidth 1/(2 tint), as for the fine comparator, doubled for
* the differential input
alterparam vck = 1
alterparam vhold = 0.2
reset
noise v(xdut.dp, xdut.dn) vp dec 10 1meg 1g
setplot noise1
let sin = inoise_spectrum[20]                ; 100 MHz
let noise = 2 * sqrt(sin * sin / (2 * $tint)) * 1e3
let density = sin * 1e9
let tint_ns = $tint * 1e9
echo "noise_density_nv = $&density"
echo "tint_ns = $&tint_ns"
echo "noise_mv = $&noise"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
