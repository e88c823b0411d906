.subckt bias pd_core vbias vdd vss

* PD BUFFER
Xpdb pdb pd_core vdd vss sg13g2_inv_1

* REFERENCE BRANCH
* about 1 uA at tt: 0.7 MOhm across vdd minus one Vsg
XMd vbias vbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1            ; long channel for mirror accuracy
XR1 vbias nr vss rhigh w=0.5u l=240u b=0                       ; 0.7 MOhm, about 520 squares
XMsw nr pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1             ; opens the string in power-down
XCw1 nr vss cparasitic c=2f

* POWER-DOWN CLAMP
* vbias goes to vdd in power-down so that every mirror is off
XMpu vbias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* DECOUPLING
* to vdd, so that supply steps leave Vsg alone; 0.4 pF keeps RC under 0.4 us at 0.7 MOhm
XCd vdd vbias cap_cmim w=16.3u l=16.3u
XCw vbias vss cparasitic c=5f
.ends bias
