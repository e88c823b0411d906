* cdac_settle: group weights, attenuation, MSB settling and power of the array

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
* bench control buffers on their own rail, so power_uw holds the cdac alone
Vddb vddb 0 {vdd}
Vrp vrp_src 0 {vrefp}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 0
Rrn vrn_src vrefn 50

* TOP-PLATE PRESET
* the gate idles at -0.4 V so the bench switch stays off while topp dips to -0.2 V
Vcm vcm_src 0 0.4
Rcm vcm_src vcm 100
Vpre pre_src 0 PWL(0 {vdd} 20n {vdd} 20.5n -0.4 280n -0.4 280.5n {vdd} 300n {vdd} 300.5n -0.4
+ 350n -0.4 350.5n {vdd} 370n {vdd} 370.5n -0.4 430n -0.4 430.5n {vdd} 450n {vdd} 450.5n -0.4
+ 510n -0.4 510.5n {vdd} 530n {vdd} 530.5n -0.4)
Rpre pre_src pre 50
Xpre_p topp pre vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1
Xpre_n topn pre vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1

* COMPARATOR GATE STAND-IN
Cgate_p topp 0 12f
Cgate_n topn 0 12f

* CONTROLS
* 30 ns: a mid-scale conversion (k = 3, then the fine groups in turn), all back to vrefp at 255 ns
* 310 ns: six P groups at once
* 380 to 600 ns: each P group alone, from a fresh preset every three groups
Vmsbp0 msbp0_src 0 PWL(0 0 30n 0 30.5n {vdd} 255n {vdd} 255.5n 0 310n 0 310.5n {vdd} 345n {vdd} 345.5n 0 380n 0 380.5n {vdd} 425n {vdd} 425.5n 0)
Vmsbp1 msbp1_src 0 PWL(0 0 30n 0 30.5n {vdd} 255n {vdd} 255.5n 0 310n 0 310.5n {vdd} 345n {vdd} 345.5n 0 395n 0 395.5n {vdd} 425n {vdd} 425.5n 0)
Vmsbp2 msbp2_src 0 PWL(0 0 30n 0 30.5n {vdd} 255n {vdd} 255.5n 0 310n 0 310.5n {vdd} 345n {vdd} 345.5n 0 410n 0 410.5n {vdd} 425n {vdd} 425.5n 0)
Vmsbp3 msbp3_src 0 PWL(0 0 310n 0 310.5n {vdd} 345n {vdd} 345.5n 0 460n 0 460.5n {vdd} 505n {vdd} 505.5n 0)
Vmsbp4 msbp4_src 0 PWL(0 0 310n 0 310.5n {vdd} 345n {vdd} 345.5n 0 475n 0 475.5n {vdd} 505n {vdd} 505.5n 0)
Vmsbp5 msbp5_src 0 PWL(0 0 310n 0 310.5n {vdd} 345n {vdd} 345.5n 0 490n 0 490.5n {vdd} 505n {vdd} 505.5n 0)
Vmsbn0 msbn0_src 0 0
Vmsbn1 msbn1_src 0 0
Vmsbn2 msbn2_src 0 0
Vmsbn3 msbn3_src 0 PWL(0 0 30n 0 30.5n {vdd} 255n {vdd} 255.5n 0)
Vmsbn4 msbn4_src 0 PWL(0 0 30n 0 30.5n {vdd} 255n {vdd} 255.5n 0)
Vmsbn5 msbn5_src 0 PWL(0 0 30n 0 30.5n {vdd} 255n {vdd} 255.5n 0)
Vlsbp0 lsbp0_src 0 PWL(0 0 155n 0 155.5n {vdd} 255n {vdd} 255.5n 0 600n 0 600.5n {vdd})
Vlsbp1 lsbp1_src 0 PWL(0 0 585n 0 585.5n {vdd})
Vlsbp2 lsbp2_src 0 PWL(0 0 105n 0 105.5n {vdd} 255n {vdd} 255.5n 0 570n 0 570.5n {vdd})
Vlsbp3 lsbp3_src 0 PWL(0 0 555n 0 555.5n {vdd})
Vlsbp4 lsbp4_src 0 PWL(0 0 55n 0 55.5n {vdd} 255n {vdd} 255.5n 0 540n 0 540.5n {vdd})
Vlsbn0 lsbn0_src 0 0
Vlsbn1 lsbn1_src 0 PWL(0 0 130n 0 130.5n {vdd} 255n {vdd} 255.5n 0)
Vlsbn2 lsbn2_src 0 0
Vlsbn3 lsbn3_src 0 PWL(0 0 80n 0 80.5n {vdd} 255n {vdd} 255.5n 0)
Vlsbn4 lsbn4_src 0 0
Xbmsbp0 msbp0 msbp0_src vddb 0 sg13g2_buf_1
Xbmsbp1 msbp1 msbp1_src vddb 0 sg13g2_buf_1
Xbmsbp2 msbp2 msbp2_src vddb 0 sg13g2_buf_1
Xbmsbp3 msbp3 msbp3_src vddb 0 sg13g2_buf_1
Xbmsbp4 msbp4 msbp4_src vddb 0 sg13g2_buf_1
Xbmsbp5 msbp5 msbp5_src vddb 0 sg13g2_buf_1
Xbmsbn0 msbn0 msbn0_src vddb 0 sg13g2_buf_1
Xbmsbn1 msbn1 msbn1_src vddb 0 sg13g2_buf_1
Xbmsbn2 msbn2 msbn2_src vddb 0 sg13g2_buf_1
Xbmsbn3 msbn3 msbn3_src vddb 0 sg13g2_buf_1
Xbmsbn4 msbn4 msbn4_src vddb 0 sg13g2_buf_1
Xbmsbn5 msbn5 msbn5_src vddb 0 sg13g2_buf_1
Xblsbp0 lsbp0 lsbp0_src vddb 0 sg13g2_buf_1
Xblsbp1 lsbp1 lsbp1_src vddb 0 sg13g2_buf_1
Xblsbp2 lsbp2 lsbp2_src vddb 0 sg13g2_buf_1
Xblsbp3 lsbp3 lsbp3_src vddb 0 sg13g2_buf_1
Xblsbp4 lsbp4 lsbp4_src vddb 0 sg13g2_buf_1
Xblsbn0 lsbn0 lsbn0_src vddb 0 sg13g2_buf_1
Xblsbn1 lsbn1 lsbn1_src vddb 0 sg13g2_buf_1
Xblsbn2 lsbn2 lsbn2_src vddb 0 sg13g2_buf_1
Xblsbn3 lsbn3 lsbn3_src vddb 0 sg13g2_buf_1
Xblsbn4 lsbn4 lsbn4_src vddb 0 sg13g2_buf_1

* ARRAY
Xdac topp topn msbp0 msbp1 msbp2 msbp3 msbp4 msbp5 msbn0 msbn1 msbn2 msbn3 msbn4 msbn5
+ lsbp0 lsbp1 lsbp2 lsbp3 lsbp4 lsbn0 lsbn1 lsbn2 lsbn3 lsbn4 vrefp vrefn vdd 0 cdac

.tran 20p 620n

.control
set num_threads=1
save v(topp) v(topn) v(msbp0) v(vdd) v(vrp_src) i(vdd) i(vrp)
run

* GROUP WEIGHTS
* each step read 0.5 ns before its edge and 13 ns after it
meas tran a0 find v(topp) at=379.5n
meas tran b0 find v(topp) at=393n
meas tran a1 find v(topp) at=394.5n
meas tran b1 find v(topp) at=408n
meas tran a2 find v(topp) at=409.5n
meas tran b2 find v(topp) at=423n
meas tran a3 find v(topp) at=459.5n
meas tran b3 find v(topp) at=473n
meas tran a4 find v(topp) at=474.5n
meas tran b4 find v(topp) at=488n
meas tran a5 find v(topp) at=489.5n
meas tran b5 find v(topp) at=503n
meas tran a14 find v(topp) at=539.5n
meas tran b14 find v(topp) at=553n
meas tran a13 find v(topp) at=554.5n
meas tran b13 find v(topp) at=568n
meas tran a12 find v(topp) at=569.5n
meas tran b12 find v(topp) at=583n
meas tran a11 find v(topp) at=584.5n
meas tran b11 find v(topp) at=598n
meas tran a10 find v(topp) at=599.5n
meas tran b10 find v(topp) at=613n
let w_msb0 = (a0 - b0) / 6.25e-3
let w_msb1 = (a1 - b1) / 6.25e-3
let w_msb2 = (a2 - b2) / 6.25e-3
let w_msb3 = (a3 - b3) / 6.25e-3
let w_msb4 = (a4 - b4) / 6.25e-3
let w_msb5 = (a5 - b5) / 6.25e-3
let w_lsb4 = (a14 - b14) / 6.25e-3
let w_lsb3 = (a13 - b13) / 6.25e-3
let w_lsb2 = (a12 - b12) / 6.25e-3
let w_lsb1 = (a11 - b11) / 6.25e-3
let w_lsb0 = (a10 - b10) / 6.25e-3
let w_msb_mean = (w_msb0 + w_msb1 + w_msb2 + w_msb3 + w_msb4 + w_msb5) / 6
let atten_pct = (1 - w_msb_mean / 16) * 100

* SIX-GROUP STEP
* settled value from 340 to 344 ns, time from the control pin's mid-swing
meas tran t_edge when v(msbp0)=0.6 rise=1 from=305n
meas tran v_start find v(topp) at=309.5n
meas tran v_final avg v(topp) from=340n to=344n
let six_step_lsb = (v_start - v_final) / 6.25e-3
let settle_err = abs(v(topp) - v_final)
meas tran t_settled when settle_err=0.625e-3 cross=LAST from=305n to=344n
let settle_ns = (t_settled - t_edge) * 1e9

* POWER AT 4 MS/S
* the mid-scale conversion and its reset, one 250 ns period
meas tran idd_avg avg i(vdd) from=25n to=275n
meas tran irp_avg avg i(vrp) from=25n to=275n
meas tran vdd_avg avg v(vdd) from=25n to=275n
meas tran vrp_avg avg v(vrp_src) from=25n to=275n
let power_uw = -(idd_avg * vdd_avg + irp_avg * vrp_avg) * 1e6

* DRIVER LEAKAGE FROM VREFP
* six P groups held at vrefn
meas tran irp_idle avg i(vrp) from=330n to=344n
let vrefp_idle_na = -irp_idle * 1e9

echo "w_msb0 = $&w_msb0"
echo "w_msb1 = $&w_msb1"
echo "w_msb2 = $&w_msb2"
echo "w_msb3 = $&w_msb3"
echo "w_msb4 = $&w_msb4"
echo "w_msb5 = $&w_msb5"
echo "w_lsb4 = $&w_lsb4"
echo "w_lsb3 = $&w_lsb3"
echo "w_lsb2 = $&w_lsb2"
echo "w_lsb1 = $&w_lsb1"
echo "w_lsb0 = $&w_lsb0"
echo "atten_pct = $&atten_pct"
echo "six_step_lsb = $&six_step_lsb"
echo "settle_ns = $&settle_ns"
echo "power_uw = $&power_uw"
echo "vrefp_idle_na = $&vrefp_idle_na"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc

.end
