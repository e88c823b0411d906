.subckt sampler vin top hold sample vdd vss

* SAMPLE BUFFER
Xbuf_s s sample vdd vss sg13g2_buf_1
Xinv_sb sb s vdd vss sg13g2_inv_1

* BOOTSTRAP CAPACITOR
* 80 fF lifts boost about 0.8 vdd above vin against some 20 fF on bt and boost
Xcb bt bb cap_cmim w=7.3u l=7.3u
Xm_charge bt boost vdd bt sg13_lv_pmos w=0.5u l=0.13u ng=1
Xm_bottom bb sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xm_input vin boost bb vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* GATE CONNECT
Xm_connect boost gn bt bt sg13_lv_pmos w=1u l=0.13u ng=1
* Xm_gn_start must overpower Xm_gn_off when sample rises at the slow corner
Xm_gn_off gn boost bt bt sg13_lv_pmos w=0.3u l=0.13u ng=1
Xm_gn_start gn s bb vss sg13_lv_nmos w=1u l=0.13u ng=1
* weak keeper of gn at vin, so that it loses to Xm_gn_off as boost falls
Xm_gn_hold gn boost bb vss sg13_lv_nmos w=0.15u l=0.3u ng=1

* GATE DISCHARGE
* the vdd-gated cascode keeps vds under vdd while boost sits at vin + vdd
Xm_off_cas boost vdd off_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
Xm_off off_mid sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* SWITCHES
* Width set by leakage: 1.24 nA/um at fast 85 C with 0.8 V across, against 0.64 nA
* for 0.25 LSB over 2 us on 0.82 pF. A longer channel leaks more (halo implant).
Xm_top vin boost top vss sg13_lv_nmos w=0.42u l=0.13u ng=1
* width in the ratio of the hold to the array capacitance
Xm_hold vin boost hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* half-size dummy takes back the hold switch's channel charge
Xm_dummy hold sb hold vss sg13_lv_nmos w=0.25u l=0.13u ng=1

* HOLD CAPACITOR
* 1 pF keeps the kick of six comparators small against the taps
* PLUS goes to vss because the kit's 55 mOhm plate resistor on the floating
* hold node stops the operating point with gear and reltol 1e-4
Xch vss hold cap_cmim w=25.8u l=25.8u

.ends sampler
