lone coarse comparator at the +208 LSB tap pair: trip, delay, energy and kick
.param vdd=1.2
.param x=0 od=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* CLOCK
Vck ckg 0 pulse(0 {vdd} 3n 0.5n 0.5n 12n 25n)
Rck ckg ckr 50
Xckb clkc ckr vddb 0 sg13g2_buf_1

* REFERENCES
Vrp srp 0 0.65
Vrn srn 0 0.15
Rrp srp refp 50
Rrn srn refn 50
XCrp refp 0 cap_cmim w=36.5u l=36.5u                       ; 2 pF tap decoupling
XCrn refn 0 cap_cmim w=36.5u l=36.5u

* HELD INPUTS
* x moves the differential input from the 0.5 V threshold, od steps it around x between the decisions at 3, 28 and 53 ns
Vp sp 0 pwl(0 {0.4+(0.5+x-od)/2} 18n {0.4+(0.5+x-od)/2} 19n {0.4+(0.5+x+od)/2} 43n {0.4+(0.5+x+od)/2} 44n {0.4+(0.5+x-od)/2})
Vn sn 0 pwl(0 {0.4-(0.5+x-od)/2} 18n {0.4-(0.5+x-od)/2} 19n {0.4-(0.5+x+od)/2} 43n {0.4-(0.5+x+od)/2} 44n {0.4-(0.5+x-od)/2})
Rp sp hp 100
Rn sn hn 100
XChp hp 0 cap_cmim w=25.8u l=25.8u                         ; 1 pF flash hold
XChn hn 0 cap_cmim w=25.8u l=25.8u

* COMPARATOR AND LOAD
Xdut hp hn refp refn clkc out vdd 0 comp_coarse
Xload nl out vddb 0 sg13g2_inv_1

.control
set num_threads=1
save v(out) v(clkc) i(vdd) i(vp) i(vn) i(vrn)

* TRIP SEARCH
* One decision a run, read before the clock falls. The range is 15 sigma of the offset target.
let lo = -0.06
let hi = 0.06
let k = 0
while k < 11
  let mid = (lo + hi) / 2
  alterparam x = $&mid
  reset
  tran 20p 14n
  let vo = v(out)
  let half = v(vdd)[0] / 2
  if vo[length(vo) - 1] > half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let trip = (lo + hi) / 2
let offset = trip * 1000
echo "offset_mv = $&offset"

* DELAY AND ENERGY
* Decisions at trip -1 LSB, +1 LSB and -1 LSB, so the second rises and the third falls.
alterparam x = $&trip
alterparam od = 6.25m
reset
tran 20p 78n
let half = v(vdd)[0] / 2
meas tran tck2 when v(clkc)=$&half rise=2
meas tran tck3 when v(clkc)=$&half rise=3
meas tran tout2 when v(out)=$&half rise=1 from=28n to=40n
meas tran tout3 when v(out)=$&half fall=1 from=53n to=65n
let trise = (tout2 - tck2) * 1e9
let tfall = (tout3 - tck3) * 1e9
let delay = max(trise, tfall)
echo "coarse_delay_ns = $&delay"
meas tran qdec integ i(vdd) from=27n to=52n
meas tran ileak avg i(vdd) from=74n to=77n
let edec = -qdec * v(vdd)[0] * 1e15
let pwr = (-qdec * 4e6 - ileak * (1 - 25e-9 * 4e6)) * v(vdd)[0] * 1e6
echo "coarse_energy_fj = $&edec"
echo "coarse_power_uw = $&pwr"

* KICK
* Charge that the sources return to the holds and the refn tap from the second edge to its decision.
meas tran qkp integ i(vp) from=27n to=$&tout2
meas tran qkn integ i(vn) from=27n to=$&tout2
meas tran qkr integ i(vrn) from=27n to=$&tout2
let kickp = qkp * 1e15
let kickn = qkn * 1e15
let kickr = qkr * 1e15
echo "kick_inp_fc = $&kickp"
echo "kick_inn_fc = $&kickn"
echo "kick_refn_fc = $&kickr"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
