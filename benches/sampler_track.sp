* sampler_track: tracking, skew, droop and power of the two samplers

.param vdd=1.2 vrefp=0.8

* SUPPLIES
Vdd vdd 0 {vdd}
* bench clock buffer on its own rail, so power_uw holds the samplers alone
Vddb vddb 0 {vdd}

* INPUT
* full-scale step at 100 ns, mid-scale at 350 ns, vinp back to 0.8 V at 620 ns for the droop
Vinp_src vinp_src 0 PWL(0 0 100n 0 101n 0.8 350n 0.8 351n 0.4 620n 0.4 621n 0.8)
Vinn_src vinn_src 0 PWL(0 0.8 100n 0.8 101n 0 350n 0 351n 0.4 620n 0.4 621n 0)
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100

* SAMPLE CLOCK
* tracking windows of 62.5 ns at 10, 260 and 510 ns, then held for 2 us
Vclk clk_src 0 PWL(0 0 10n 0 10.5n {vdd} 72.5n {vdd} 73n 0 260n 0 260.5n {vdd} 322.5n {vdd} 323n 0
+ 510n 0 510.5n {vdd} 572.5n {vdd} 573n 0)
Rclk clk_src clk_in 50
Xclkbuf sample clk_in vddb 0 sg13g2_buf_1

* SAMPLERS
Xsp vinp topp holdp sample vdd 0 sampler
Xsn vinn topn holdn sample vdd 0 sampler

* ARRAY STAND-IN
* 128 units of 2 um plus 3% for wiring and the fine comparator's gate
Vbot_src bot_src 0 PWL(0 {vrefp} 600n {vrefp} 601n 0.4)
Rbot bot_src bot 50
Xcap_p topp bot cap_cmim w=23.2u l=23.2u
Xpar_p topp 0 cparasitic c=24f
Xcap_n topn bot cap_cmim w=23.2u l=23.2u
Xpar_n topn 0 cparasitic c=24f
* same network with no switch, for the switch's share of the top plate
Xcap_r topr bot cap_cmim w=23.2u l=23.2u
Xpar_r topr 0 cparasitic c=24f
Rbleed_r topr 0 1T

.tran 20p 2700n

.control
set num_threads=1
save v(vdd) v(topp) v(topn) v(holdp) v(holdn) v(topr) v(vinp) v(xsp.boost) i(vdd)
run

* TRACKING TIME CONSTANTS
* topp and holdp rise from near 0 V toward 0.8 V from the 260 ns edge
meas tran v0_top find v(topp) at=259n
meas tran v0_hold find v(holdp) at=259n
let l10_top = v0_top + 0.1 * (0.8 - v0_top)
let l90_top = v0_top + 0.9 * (0.8 - v0_top)
let l10_hold = v0_hold + 0.1 * (0.8 - v0_hold)
let l90_hold = v0_hold + 0.9 * (0.8 - v0_hold)
meas tran t10_top when v(topp)=$&l10_top rise=1 from=259n
meas tran t90_top when v(topp)=$&l90_top rise=1 from=259n
meas tran t10_hold when v(holdp)=$&l10_hold rise=1 from=259n
meas tran t90_hold when v(holdp)=$&l90_hold rise=1 from=259n
let tau_top_ns = (t90_top - t10_top) / 2.1972 * 1e9
let tau_hold_ns = (t90_hold - t10_hold) / 2.1972 * 1e9
let skew_ns = tau_top_ns - tau_hold_ns

* SETTLING AFTER 55 NS
meas tran vp55 find v(topp) at=315n
meas tran vn55 find v(topn) at=315n
let err_p = abs(vp55 - 0.8) / 6.25e-3
let err_n = abs(vn55) / 6.25e-3
let settle_err_lsb = 0.5 * (err_p + err_n + abs(err_p - err_n))

* BOOSTED GATE
meas tran vg_boost find v(xsp.boost) at=320n
meas tran vs_boost find v(vinp) at=320n
let boost_v = vg_boost - vs_boost

* POWER AT 4 MS/S
* one 250 ns period from vdd, both samplers
meas tran idd_avg avg i(vdd) from=250n to=500n
meas tran vdd_avg avg v(vdd) from=250n to=500n
let power_uw = -idd_avg * vdd_avg * 1e6

* SWITCH CAPACITANCE
* bot falls 0.4 V at 600 ns; topr has no switch
meas tran vp_a find v(topp) at=598n
meas tran vp_b find v(topp) at=615n
meas tran vr_a find v(topr) at=598n
meas tran vr_b find v(topr) at=615n
let sw_cap_ff = 0.835e-12 * ((vr_a - vr_b) / (vp_a - vp_b) - 1) * 1e15

* DROOP OVER 2 US
* topp sits near 0 V while vinp is at 0.8 V
meas tran vd_a find v(topp) at=650n
meas tran vd_b find v(topp) at=2650n
let droop_lsb = abs(vd_b - vd_a) / 6.25e-3

echo "tau_top_ns = $&tau_top_ns"
echo "tau_hold_ns = $&tau_hold_ns"
echo "skew_ns = $&skew_ns"
echo "settle_err_lsb = $&settle_err_lsb"
echo "boost_v = $&boost_v"
echo "sw_cap_ff = $&sw_cap_ff"
echo "top_hold_v = $&vd_a"
echo "droop_lsb = $&droop_lsb"
echo "power_uw = $&power_uw"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc

.end
