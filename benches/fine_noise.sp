fine comparator input noise estimate
.param vdd=1.2 vck=0 vhold=0 vcm=0.4

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vpd pd 0 0
Xbias pd vbias vddb 0 bias

* CLOCK
Vck ckg 0 pulse({vck*vdd} {vdd} 2n 0.5n 0.5n 12n 25n)
Rck ckg ckr 50
Xckb clkc ckr vddb 0 sg13g2_buf_1

* INPUTS
Vp sp 0 dc {vcm} ac 1
Vn sn 0 {vcm}
Rp sp tp 100
Rn sn tn 100
XCp tp 0 cap_cmim w=22.6u l=22.6u                          ; 0.77 pF array side
XCn tn 0 cap_cmim w=22.6u l=22.6u

* COMPARATOR AND LOAD
Xdut tp tn clkc vbias out vdd 0 comp_fine
Xload nl out vddb 0 sg13g2_inv_1

* INTEGRATION PHASE HOLD
* The inductors set the preamplifier drains to a mid-integration level for the operating point and
* leave them free above a few kHz, where the drain capacitance integrates the pair's noise current.
Vh hold 0 {vhold}
Lhp hold xdut.dp 10
Lhn hold xdut.dn 10

.control
set num_threads=1
save v(clkc) v(xdut.dp) v(xdut.dn)

* INTEGRATION TIME
* Time for the drains to rise from 0.05 V to 0.4 V, where the latch stage takes over.
tran 10p 8n
let dm = (v(xdut.dp) + v(xdut.dn)) / 2
meas tran t1 when dm=0.05 rise=1
meas tran t2 when dm=0.4 rise=1
let tint = t2 - t1
set tint = "$&tint"

* PREAMPLIFIER NOISE
* Clock held high and the drains held at 0.2 V. ngspice has no periodic noise analysis,
* so the sampled noise is the input density over the integrator's bandwidth 1/(2 tint).
alterparam vck = 1
alterparam vhold = 0.2
reset
noise v(xdut.dp, xdut.dn) vp dec 10 1meg 1g
setplot noise1
let sin = inoise_spectrum[20]                ; 100 MHz
let noise = sqrt(sin * sin / (2 * $tint)) * 1e3
let density = sin * 1e9
let tint_ns = $tint * 1e9
echo "noise_density_nv = $&density"
echo "tint_ns = $&tint_ns"
echo "noise_mv = $&noise"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
