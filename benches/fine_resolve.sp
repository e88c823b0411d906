fine comparator resolution at 1 mV
.param vdd=1.2
.param od=1m

* SUPPLIES
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* BIAS
* The bias block's first reference branch and decoupling (one 240 um rhigh body) as a
* fixture of kit devices, so the comparator is signed off alone. mousa_bias holds the
* drawn bias's current at slow at or above this fixture's.
XMd vbias vbias vddb vddb sg13_lv_pmos w=2u l=2u ng=1
XRb vbias 0 0 rhigh w=0.5u l=240u b=0
XCd vddb vbias cap_cmim w=16.3u l=16.3u

* CLOCK
Vck ckg 0 pulse(0 {vdd} 5n 0.5n 0.5n 12n 25n)
Rck ckg ckr 50
Xckb clkc ckr vddb 0 sg13g2_buf_1

* INPUTS
* decisions at 5, 30, 55 ns (cm 0.4 V: -od, +od, -od), 80, 105 ns (cm 0.1 V: +od, -od) and 130, 155 ns (cm 0.02 V: +od, -od)
Vp sp 0 pwl(0 {0.4-od/2} 20n {0.4-od/2} 21n {0.4+od/2} 45n {0.4+od/2} 46n {0.4-od/2}
+ 70n {0.4-od/2} 71n {0.1+od/2} 95n {0.1+od/2} 96n {0.1-od/2}
+ 120n {0.1-od/2} 121n {0.02+od/2} 145n {0.02+od/2} 146n {0.02-od/2})
Vn sn 0 pwl(0 {0.4+od/2} 20n {0.4+od/2} 21n {0.4-od/2} 45n {0.4-od/2} 46n {0.4+od/2}
+ 70n {0.4+od/2} 71n {0.1-od/2} 95n {0.1-od/2} 96n {0.1+od/2}
+ 120n {0.1+od/2} 121n {0.02-od/2} 145n {0.02-od/2} 146n {0.02+od/2})
Rp sp tp 100
Rn sn tn 100
XCp tp 0 cap_cmim w=22.6u l=22.6u                          ; 0.77 pF array side
XCn tn 0 cap_cmim w=22.6u l=22.6u

* COMPARATOR AND LOAD
Xdut tp tn clkc vbias out vdd 0 comp_fine
Xload nl out vddb 0 sg13g2_inv_1

.save i(vdd) v(vdd) v(clkc) v(out)
.tran 10p 170n
.control
run
meas tran supply find v(vdd) at=10n
let half = supply / 2

* DECISIONS
* Each window closes before the next edge, so a wrong decision leaves its measure failed.
meas tran tck1 when v(clkc)=$&half rise=1 from=29n to=33n
meas tran tck2 when v(clkc)=$&half rise=1 from=54n to=58n
meas tran tck3 when v(clkc)=$&half rise=1 from=79n to=83n
meas tran tck4 when v(clkc)=$&half rise=1 from=104n to=108n
meas tran tck5 when v(clkc)=$&half rise=1 from=129n to=133n
meas tran tck6 when v(clkc)=$&half rise=1 from=154n to=158n
meas tran tout1 when v(out)=$&half rise=1 from=29n to=42n
meas tran tout2 when v(out)=$&half fall=1 from=54n to=67n
meas tran tout3 when v(out)=$&half rise=1 from=79n to=92n
meas tran tout4 when v(out)=$&half fall=1 from=104n to=117n
meas tran tout5 when v(out)=$&half rise=1 from=129n to=142n
meas tran tout6 when v(out)=$&half fall=1 from=154n to=167n

* ENERGY
* one decision cycle from vdd, which feeds the comparator alone; six decisions a conversion at 4 MS/s
meas tran qdec integ i(vdd) from=29n to=54n
meas tran ileak avg i(vdd) from=50n to=54n

* SLOWER POLARITY
* .meas param lines fail once a control section runs, so the figures are worked out here
let lateness = vector(3)
let lateness[0] = tout1 - tck1
if tout2 - tck2 gt lateness[0]
  let lateness[0] = tout2 - tck2
end
let lateness[1] = tout3 - tck3
if tout4 - tck4 gt lateness[1]
  let lateness[1] = tout4 - tck4
end
let lateness[2] = tout5 - tck5
if tout6 - tck6 gt lateness[2]
  let lateness[2] = tout6 - tck6
end
let resolve_ns = lateness[0] * 1e9
let resolve_cm100_ns = lateness[1] * 1e9
let resolve_cm20_ns = lateness[2] * 1e9
let fine_energy_fj = -qdec * supply * 1e15
let fine_power_uw = -(qdec * 24e6 + ileak * 0.4) * supply * 1e6
echo "resolve_ns = $&resolve_ns"
echo "resolve_cm100_ns = $&resolve_cm100_ns"
echo "resolve_cm20_ns = $&resolve_cm20_ns"
echo "fine_energy_fj = $&fine_energy_fj"
echo "fine_power_uw = $&fine_power_uw"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
