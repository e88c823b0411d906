* array_weights: differential top-plate step of each group of the drawn array

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vrp vrp_src 0 {vrefp}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 0
Rrn vrn_src vrefn 50

* TOP-PLATE PRESET
* the gate idles at -0.4 V so the bench switch stays off below 0 V
Vcm vcm_src 0 0.4
Rcm vcm_src vcm 100
Vpre pre_src 0 PWL(0 {vdd} 20n {vdd} 20.5n -0.4)
Rpre pre_src pre 50
Xpre_p topp pre vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1
Xpre_n topn pre vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1

* FINE COMPARATOR INPUT PAIR
* idle as between decisions: tail switch off, drains held at 0 by the reset devices
Xin_p 0 topp tail vdd sg13_lv_pmos w=3u l=0.3u ng=1
Xin_n 0 topn tail vdd sg13_lv_pmos w=3u l=0.3u ng=1
Xtail tail vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Ctail tail 0 1f

* CONTROLS
* group i: P side up at 30 + 26 i ns, N side 6 ns later, both back 6 ns after that;
* the PMOS return to vrefp is the slow edge, so it gets 14 ns before the next group
Vmsbp0 msbp0_src 0 PWL(0 0 30n 0 30.5n {vdd} 42n {vdd} 42.5n 0)
Vmsbp1 msbp1_src 0 PWL(0 0 56n 0 56.5n {vdd} 68n {vdd} 68.5n 0)
Vmsbp2 msbp2_src 0 PWL(0 0 82n 0 82.5n {vdd} 94n {vdd} 94.5n 0)
Vmsbp3 msbp3_src 0 PWL(0 0 108n 0 108.5n {vdd} 120n {vdd} 120.5n 0)
Vmsbp4 msbp4_src 0 PWL(0 0 134n 0 134.5n {vdd} 146n {vdd} 146.5n 0)
Vmsbp5 msbp5_src 0 PWL(0 0 160n 0 160.5n {vdd} 172n {vdd} 172.5n 0)
Vlsbp4 lsbp4_src 0 PWL(0 0 186n 0 186.5n {vdd} 198n {vdd} 198.5n 0)
Vlsbp3 lsbp3_src 0 PWL(0 0 212n 0 212.5n {vdd} 224n {vdd} 224.5n 0)
Vlsbp2 lsbp2_src 0 PWL(0 0 238n 0 238.5n {vdd} 250n {vdd} 250.5n 0)
Vlsbp1 lsbp1_src 0 PWL(0 0 264n 0 264.5n {vdd} 276n {vdd} 276.5n 0)
Vlsbp0 lsbp0_src 0 PWL(0 0 290n 0 290.5n {vdd} 302n {vdd} 302.5n 0)
Vmsbn0 msbn0_src 0 PWL(0 0 36n 0 36.5n {vdd} 42n {vdd} 42.5n 0)
Vmsbn1 msbn1_src 0 PWL(0 0 62n 0 62.5n {vdd} 68n {vdd} 68.5n 0)
Vmsbn2 msbn2_src 0 PWL(0 0 88n 0 88.5n {vdd} 94n {vdd} 94.5n 0)
Vmsbn3 msbn3_src 0 PWL(0 0 114n 0 114.5n {vdd} 120n {vdd} 120.5n 0)
Vmsbn4 msbn4_src 0 PWL(0 0 140n 0 140.5n {vdd} 146n {vdd} 146.5n 0)
Vmsbn5 msbn5_src 0 PWL(0 0 166n 0 166.5n {vdd} 172n {vdd} 172.5n 0)
Vlsbn4 lsbn4_src 0 PWL(0 0 192n 0 192.5n {vdd} 198n {vdd} 198.5n 0)
Vlsbn3 lsbn3_src 0 PWL(0 0 218n 0 218.5n {vdd} 224n {vdd} 224.5n 0)
Vlsbn2 lsbn2_src 0 PWL(0 0 244n 0 244.5n {vdd} 250n {vdd} 250.5n 0)
Vlsbn1 lsbn1_src 0 PWL(0 0 270n 0 270.5n {vdd} 276n {vdd} 276.5n 0)
Vlsbn0 lsbn0_src 0 PWL(0 0 296n 0 296.5n {vdd} 302n {vdd} 302.5n 0)
Xbmsbp0 msbp0 msbp0_src vddb 0 sg13g2_buf_1
Xbmsbp1 msbp1 msbp1_src vddb 0 sg13g2_buf_1
Xbmsbp2 msbp2 msbp2_src vddb 0 sg13g2_buf_1
Xbmsbp3 msbp3 msbp3_src vddb 0 sg13g2_buf_1
Xbmsbp4 msbp4 msbp4_src vddb 0 sg13g2_buf_1
Xbmsbp5 msbp5 msbp5_src vddb 0 sg13g2_buf_1
Xblsbp4 lsbp4 lsbp4_src vddb 0 sg13g2_buf_1
Xblsbp3 lsbp3 lsbp3_src vddb 0 sg13g2_buf_1
Xblsbp2 lsbp2 lsbp2_src vddb 0 sg13g2_buf_1
Xblsbp1 lsbp1 lsbp1_src vddb 0 sg13g2_buf_1
Xblsbp0 lsbp0 lsbp0_src vddb 0 sg13g2_buf_1
Xbmsbn0 msbn0 msbn0_src vddb 0 sg13g2_buf_1
Xbmsbn1 msbn1 msbn1_src vddb 0 sg13g2_buf_1
Xbmsbn2 msbn2 msbn2_src vddb 0 sg13g2_buf_1
Xbmsbn3 msbn3 msbn3_src vddb 0 sg13g2_buf_1
Xbmsbn4 msbn4 msbn4_src vddb 0 sg13g2_buf_1
Xbmsbn5 msbn5 msbn5_src vddb 0 sg13g2_buf_1
Xblsbn4 lsbn4 lsbn4_src vddb 0 sg13g2_buf_1
Xblsbn3 lsbn3 lsbn3_src vddb 0 sg13g2_buf_1
Xblsbn2 lsbn2 lsbn2_src vddb 0 sg13g2_buf_1
Xblsbn1 lsbn1 lsbn1_src vddb 0 sg13g2_buf_1
Xblsbn0 lsbn0 lsbn0_src vddb 0 sg13g2_buf_1

* ARRAY
Xdac topp topn msbp0 msbp1 msbp2 msbp3 msbp4 msbp5 msbn0 msbn1 msbn2 msbn3 msbn4 msbn5
+ lsbp0 lsbp1 lsbp2 lsbp3 lsbp4 lsbn0 lsbn1 lsbn2 lsbn3 lsbn4 vrefp vrefn vdd 0 cdac

.tran 0.1n 316n 0 0.5n

.control
set num_threads=1
save v(topp) v(topn)
run
let diff = v(topp) - v(topn)

* STEPS
* read 0.5 ns before each edge and 5.5 ns after it; P steps come out negative
meas tran a_m0 find diff at=29.5n
meas tran b_m0 find diff at=35.5n
meas tran c_m0 find diff at=41.5n
let wp_m0 = (b_m0 - a_m0) / 6.25e-3
let wn_m0 = (c_m0 - b_m0) / 6.25e-3
meas tran a_m1 find diff at=55.5n
meas tran b_m1 find diff at=61.5n
meas tran c_m1 find diff at=67.5n
let wp_m1 = (b_m1 - a_m1) / 6.25e-3
let wn_m1 = (c_m1 - b_m1) / 6.25e-3
meas tran a_m2 find diff at=81.5n
meas tran b_m2 find diff at=87.5n
meas tran c_m2 find diff at=93.5n
let wp_m2 = (b_m2 - a_m2) / 6.25e-3
let wn_m2 = (c_m2 - b_m2) / 6.25e-3
meas tran a_m3 find diff at=107.5n
meas tran b_m3 find diff at=113.5n
meas tran c_m3 find diff at=119.5n
let wp_m3 = (b_m3 - a_m3) / 6.25e-3
let wn_m3 = (c_m3 - b_m3) / 6.25e-3
meas tran a_m4 find diff at=133.5n
meas tran b_m4 find diff at=139.5n
meas tran c_m4 find diff at=145.5n
let wp_m4 = (b_m4 - a_m4) / 6.25e-3
let wn_m4 = (c_m4 - b_m4) / 6.25e-3
meas tran a_m5 find diff at=159.5n
meas tran b_m5 find diff at=165.5n
meas tran c_m5 find diff at=171.5n
let wp_m5 = (b_m5 - a_m5) / 6.25e-3
let wn_m5 = (c_m5 - b_m5) / 6.25e-3
meas tran a_l4 find diff at=185.5n
meas tran b_l4 find diff at=191.5n
meas tran c_l4 find diff at=197.5n
let wp_l4 = (b_l4 - a_l4) / 6.25e-3
let wn_l4 = (c_l4 - b_l4) / 6.25e-3
meas tran a_l3 find diff at=211.5n
meas tran b_l3 find diff at=217.5n
meas tran c_l3 find diff at=223.5n
let wp_l3 = (b_l3 - a_l3) / 6.25e-3
let wn_l3 = (c_l3 - b_l3) / 6.25e-3
meas tran a_l2 find diff at=237.5n
meas tran b_l2 find diff at=243.5n
meas tran c_l2 find diff at=249.5n
let wp_l2 = (b_l2 - a_l2) / 6.25e-3
let wn_l2 = (c_l2 - b_l2) / 6.25e-3
meas tran a_l1 find diff at=263.5n
meas tran b_l1 find diff at=269.5n
meas tran c_l1 find diff at=275.5n
let wp_l1 = (b_l1 - a_l1) / 6.25e-3
let wn_l1 = (c_l1 - b_l1) / 6.25e-3
meas tran a_l0 find diff at=289.5n
meas tran b_l0 find diff at=295.5n
meas tran c_l0 find diff at=301.5n
let wp_l0 = (b_l0 - a_l0) / 6.25e-3
let wn_l0 = (c_l0 - b_l0) / 6.25e-3
echo "wp_m0 = $&wp_m0"
echo "wp_m1 = $&wp_m1"
echo "wp_m2 = $&wp_m2"
echo "wp_m3 = $&wp_m3"
echo "wp_m4 = $&wp_m4"
echo "wp_m5 = $&wp_m5"
echo "wp_l4 = $&wp_l4"
echo "wp_l3 = $&wp_l3"
echo "wp_l2 = $&wp_l2"
echo "wp_l1 = $&wp_l1"
echo "wp_l0 = $&wp_l0"
echo "wn_m0 = $&wn_m0"
echo "wn_m1 = $&wn_m1"
echo "wn_m2 = $&wn_m2"
echo "wn_m3 = $&wn_m3"
echo "wn_m4 = $&wn_m4"
echo "wn_m5 = $&wn_m5"
echo "wn_l4 = $&wn_l4"
echo "wn_l3 = $&wn_l3"
echo "wn_l2 = $&wn_l2"
echo "wn_l1 = $&wn_l1"
echo "wn_l0 = $&wn_l0"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc

.end
