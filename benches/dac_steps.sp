MOUSA array steps through the controller
* Conversion 1 holds the top of the range, so the controller switches every P group,
* conversion 2 the bottom, so every N group. Each step of the differential top plate
* is checked against the group that the timing table switches on that edge, which
* catches a d_cosim vector read in the wrong order.
.include $ROOT/circuits/mousa_core.sp
.include $ROOT/benches/lib/pins_tb.sp
.include $ROOT/benches/lib/mousa_tb.sp
.param vdd=1.2 vrefp=0.8
.param tclk=25n

* STIMULUS
Vclk clk_src 0 PULSE(0 {vdd} {tclk/2-0.25n} 0.5n 0.5n {tclk/2-0.5n} {tclk})
Vrst rst_src 0 PWL(0 0 {1.25*tclk} 0 {1.25*tclk+0.5n} {vdd})
Vpd pd_src 0 0
Vlisten listen_src 0 0
Vinp vinp_src 0 PWL(0 0.4 187.5n 0.4 188.5n 0.8 437.5n 0.8 438.5n 0.0015625)
Vinn vinn_src 0 PWL(0 0.4 187.5n 0.4 188.5n 0.0 437.5n 0.0 438.5n 0.7984375)

.save v(xcore.topp) v(xcore.topn)
.tran 1n 837.5n
.control
run
let lsb = 1.6/256
let wrong = 0
meas tran ap2 find v(xcore.topp) at=424.00n
meas tran bp2 find v(xcore.topn) at=424.00n
meas tran ap3 find v(xcore.topp) at=449.00n
meas tran bp3 find v(xcore.topn) at=449.00n
meas tran ap4 find v(xcore.topp) at=474.00n
meas tran bp4 find v(xcore.topn) at=474.00n
meas tran ap5 find v(xcore.topp) at=499.00n
meas tran bp5 find v(xcore.topn) at=499.00n
meas tran ap6 find v(xcore.topp) at=524.00n
meas tran bp6 find v(xcore.topn) at=524.00n
meas tran ap7 find v(xcore.topp) at=549.00n
meas tran bp7 find v(xcore.topn) at=549.00n
meas tran ap8 find v(xcore.topp) at=574.00n
meas tran bp8 find v(xcore.topn) at=574.00n
let w = -1*((ap3 - bp3) - (ap2 - bp2))/lsb
if w < 72.0 | w > 120.0
  let wrong = wrong + 1
end
echo "w_msbp = $&w"
let atten = 100*(1 - w/96)
echo "attenp_pct = $&atten"
let w = -1*((ap4 - bp4) - (ap3 - bp3))/lsb
if w < 12.0 | w > 20.0
  let wrong = wrong + 1
end
echo "w_lsb4p = $&w"
let w = -1*((ap5 - bp5) - (ap4 - bp4))/lsb
if w < 6.0 | w > 10.0
  let wrong = wrong + 1
end
echo "w_lsb3p = $&w"
let w = -1*((ap6 - bp6) - (ap5 - bp5))/lsb
if w < 3.0 | w > 5.0
  let wrong = wrong + 1
end
echo "w_lsb2p = $&w"
let w = -1*((ap7 - bp7) - (ap6 - bp6))/lsb
if w < 1.5 | w > 2.5
  let wrong = wrong + 1
end
echo "w_lsb1p = $&w"
let w = -1*((ap8 - bp8) - (ap7 - bp7))/lsb
if w < 0.75 | w > 1.25
  let wrong = wrong + 1
end
echo "w_lsb0p = $&w"
meas tran an2 find v(xcore.topp) at=674.00n
meas tran bn2 find v(xcore.topn) at=674.00n
meas tran an3 find v(xcore.topp) at=699.00n
meas tran bn3 find v(xcore.topn) at=699.00n
meas tran an4 find v(xcore.topp) at=724.00n
meas tran bn4 find v(xcore.topn) at=724.00n
meas tran an5 find v(xcore.topp) at=749.00n
meas tran bn5 find v(xcore.topn) at=749.00n
meas tran an6 find v(xcore.topp) at=774.00n
meas tran bn6 find v(xcore.topn) at=774.00n
meas tran an7 find v(xcore.topp) at=799.00n
meas tran bn7 find v(xcore.topn) at=799.00n
meas tran an8 find v(xcore.topp) at=824.00n
meas tran bn8 find v(xcore.topn) at=824.00n
let w = 1*((an3 - bn3) - (an2 - bn2))/lsb
if w < 72.0 | w > 120.0
  let wrong = wrong + 1
end
echo "w_msbn = $&w"
let atten = 100*(1 - w/96)
echo "attenn_pct = $&atten"
let w = 1*((an4 - bn4) - (an3 - bn3))/lsb
if w < 12.0 | w > 20.0
  let wrong = wrong + 1
end
echo "w_lsb4n = $&w"
let w = 1*((an5 - bn5) - (an4 - bn4))/lsb
if w < 6.0 | w > 10.0
  let wrong = wrong + 1
end
echo "w_lsb3n = $&w"
let w = 1*((an6 - bn6) - (an5 - bn5))/lsb
if w < 3.0 | w > 5.0
  let wrong = wrong + 1
end
echo "w_lsb2n = $&w"
let w = 1*((an7 - bn7) - (an6 - bn6))/lsb
if w < 1.5 | w > 2.5
  let wrong = wrong + 1
end
echo "w_lsb1n = $&w"
let w = 1*((an8 - bn8) - (an7 - bn7))/lsb
if w < 0.75 | w > 1.25
  let wrong = wrong + 1
end
echo "w_lsb0n = $&w"
echo "wrong_groups = $&wrong"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
