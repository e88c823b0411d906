.subckt ladder vrefp vrefn listen_core pd_core t15 t25 t35 t45 t55 t65 vdd vss

* MODE DECODE
Xlb listenb listen_core vdd vss sg13g2_inv_1
Xef enf pd_core listen_core vdd vss sg13g2_nor2_1
Xel enl pd_core listenb vdd vss sg13g2_nor2_1
Xefb enfb enf vdd vss sg13g2_inv_1
Xelb enlb enl vdd vss sg13g2_inv_1

* FAST STRING
* 16 units of 5 kOhm, 10 uA from 0.8 V; taps every two units from the third
XSft f16 enfb vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4             ; 0.8 V Vsg, about 60 Ohm
XRf16 f16 f15 vss rhigh w=2u l=7.1u b=0                       ; one unit, 5 kOhm
XRf15 f15 f14 vss rhigh w=2u l=7.1u b=0
XRf14 f14 f13 vss rhigh w=2u l=7.1u b=0
XRf13 f13 f12 vss rhigh w=2u l=7.1u b=0
XRf12 f12 f11 vss rhigh w=2u l=7.1u b=0
XRf11 f11 f10 vss rhigh w=2u l=7.1u b=0
XRf10 f10 f9 vss rhigh w=2u l=7.1u b=0
XRf9 f9 f8 vss rhigh w=2u l=7.1u b=0
XRf8 f8 f7 vss rhigh w=2u l=7.1u b=0
XRf7 f7 f6 vss rhigh w=2u l=7.1u b=0
XRf6 f6 f5 vss rhigh w=2u l=7.1u b=0
XRf5 f5 f4 vss rhigh w=2u l=7.1u b=0
XRf4 f4 f3 vss rhigh w=2u l=7.1u b=0
XRf3 f3 f2 vss rhigh w=2u l=7.1u b=0
XRf2 f2 f1 vss rhigh w=2u l=7.1u b=0
XRf1 f1 f0 vss rhigh w=2u l=7.1u b=0
XSfb f0 enf vrefn vss sg13_lv_nmos w=6u l=0.13u ng=2           ; matches the top switch

* LISTEN STRING
* four units in series for each unit of the fast string, 64 units of 5 kOhm
XSlt l16 enlb vrefp vdd sg13_lv_pmos w=5u l=0.13u ng=1              ; 240 Ohm, 0.1% of the string
XRl16_1 l16 l16_1 vss rhigh w=2u l=7.1u b=0
XRl16_2 l16_1 l16_2 vss rhigh w=2u l=7.1u b=0
XRl16_3 l16_2 l16_3 vss rhigh w=2u l=7.1u b=0
XRl16_4 l16_3 l15 vss rhigh w=2u l=7.1u b=0
XRl15_1 l15 l15_1 vss rhigh w=2u l=7.1u b=0
XRl15_2 l15_1 l15_2 vss rhigh w=2u l=7.1u b=0
XRl15_3 l15_2 l15_3 vss rhigh w=2u l=7.1u b=0
XRl15_4 l15_3 l14 vss rhigh w=2u l=7.1u b=0
XRl14_1 l14 l14_1 vss rhigh w=2u l=7.1u b=0
XRl14_2 l14_1 l14_2 vss rhigh w=2u l=7.1u b=0
XRl14_3 l14_2 l14_3 vss rhigh w=2u l=7.1u b=0
XRl14_4 l14_3 l13 vss rhigh w=2u l=7.1u b=0
XRl13_1 l13 l13_1 vss rhigh w=2u l=7.1u b=0
XRl13_2 l13_1 l13_2 vss rhigh w=2u l=7.1u b=0
XRl13_3 l13_2 l13_3 vss rhigh w=2u l=7.1u b=0
XRl13_4 l13_3 l12 vss rhigh w=2u l=7.1u b=0
XRl12_1 l12 l12_1 vss rhigh w=2u l=7.1u b=0
XRl12_2 l12_1 l12_2 vss rhigh w=2u l=7.1u b=0
XRl12_3 l12_2 l12_3 vss rhigh w=2u l=7.1u b=0
XRl12_4 l12_3 l11 vss rhigh w=2u l=7.1u b=0
XRl11_1 l11 l11_1 vss rhigh w=2u l=7.1u b=0
XRl11_2 l11_1 l11_2 vss rhigh w=2u l=7.1u b=0
XRl11_3 l11_2 l11_3 vss rhigh w=2u l=7.1u b=0
XRl11_4 l11_3 l10 vss rhigh w=2u l=7.1u b=0
XRl10_1 l10 l10_1 vss rhigh w=2u l=7.1u b=0
XRl10_2 l10_1 l10_2 vss rhigh w=2u l=7.1u b=0
XRl10_3 l10_2 l10_3 vss rhigh w=2u l=7.1u b=0
XRl10_4 l10_3 l9 vss rhigh w=2u l=7.1u b=0
XRl9_1 l9 l9_1 vss rhigh w=2u l=7.1u b=0
XRl9_2 l9_1 l9_2 vss rhigh w=2u l=7.1u b=0
XRl9_3 l9_2 l9_3 vss rhigh w=2u l=7.1u b=0
XRl9_4 l9_3 l8 vss rhigh w=2u l=7.1u b=0
XRl8_1 l8 l8_1 vss rhigh w=2u l=7.1u b=0
XRl8_2 l8_1 l8_2 vss rhigh w=2u l=7.1u b=0
XRl8_3 l8_2 l8_3 vss rhigh w=2u l=7.1u b=0
XRl8_4 l8_3 l7 vss rhigh w=2u l=7.1u b=0
XRl7_1 l7 l7_1 vss rhigh w=2u l=7.1u b=0
XRl7_2 l7_1 l7_2 vss rhigh w=2u l=7.1u b=0
XRl7_3 l7_2 l7_3 vss rhigh w=2u l=7.1u b=0
XRl7_4 l7_3 l6 vss rhigh w=2u l=7.1u b=0
XRl6_1 l6 l6_1 vss rhigh w=2u l=7.1u b=0
XRl6_2 l6_1 l6_2 vss rhigh w=2u l=7.1u b=0
XRl6_3 l6_2 l6_3 vss rhigh w=2u l=7.1u b=0
XRl6_4 l6_3 l5 vss rhigh w=2u l=7.1u b=0
XRl5_1 l5 l5_1 vss rhigh w=2u l=7.1u b=0
XRl5_2 l5_1 l5_2 vss rhigh w=2u l=7.1u b=0
XRl5_3 l5_2 l5_3 vss rhigh w=2u l=7.1u b=0
XRl5_4 l5_3 l4 vss rhigh w=2u l=7.1u b=0
XRl4_1 l4 l4_1 vss rhigh w=2u l=7.1u b=0
XRl4_2 l4_1 l4_2 vss rhigh w=2u l=7.1u b=0
XRl4_3 l4_2 l4_3 vss rhigh w=2u l=7.1u b=0
XRl4_4 l4_3 l3 vss rhigh w=2u l=7.1u b=0
XRl3_1 l3 l3_1 vss rhigh w=2u l=7.1u b=0
XRl3_2 l3_1 l3_2 vss rhigh w=2u l=7.1u b=0
XRl3_3 l3_2 l3_3 vss rhigh w=2u l=7.1u b=0
XRl3_4 l3_3 l2 vss rhigh w=2u l=7.1u b=0
XRl2_1 l2 l2_1 vss rhigh w=2u l=7.1u b=0
XRl2_2 l2_1 l2_2 vss rhigh w=2u l=7.1u b=0
XRl2_3 l2_2 l2_3 vss rhigh w=2u l=7.1u b=0
XRl2_4 l2_3 l1 vss rhigh w=2u l=7.1u b=0
XRl1_1 l1 l1_1 vss rhigh w=2u l=7.1u b=0
XRl1_2 l1_1 l1_2 vss rhigh w=2u l=7.1u b=0
XRl1_3 l1_2 l1_3 vss rhigh w=2u l=7.1u b=0
XRl1_4 l1_3 l0 vss rhigh w=2u l=7.1u b=0
XSlb l0 enl vrefn vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* DUMMY UNITS
* a row of five below and above both strings, heads on vss
XDlow0 vss vss vss rhigh w=2u l=7.1u b=0
XDlow1 vss vss vss rhigh w=2u l=7.1u b=0
XDlow2 vss vss vss rhigh w=2u l=7.1u b=0
XDlow3 vss vss vss rhigh w=2u l=7.1u b=0
XDlow4 vss vss vss rhigh w=2u l=7.1u b=0
XDhigh0 vss vss vss rhigh w=2u l=7.1u b=0
XDhigh1 vss vss vss rhigh w=2u l=7.1u b=0
XDhigh2 vss vss vss rhigh w=2u l=7.1u b=0
XDhigh3 vss vss vss rhigh w=2u l=7.1u b=0
XDhigh4 vss vss vss rhigh w=2u l=7.1u b=0

* TAP SELECT
* CMOS pass gates: taps sit at 0.15 to 0.65 V, out of reach of one device type at 1.08 V.
* Near 0.55 V at the slow corner neither device is well on, so both are wide: t55 settles
* in 34 ns on the listen string there, against 150 ns with 0.5 and 1 um devices.
XTfn15 f3 enf t15 vss sg13_lv_nmos w=4u l=0.13u ng=2
XTfp15 f3 enfb t15 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XTln15 l3 enl t15 vss sg13_lv_nmos w=4u l=0.13u ng=2
XTlp15 l3 enlb t15 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XTfn25 f5 enf t25 vss sg13_lv_nmos w=4u l=0.13u ng=2
XTfp25 f5 enfb t25 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XTln25 l5 enl t25 vss sg13_lv_nmos w=4u l=0.13u ng=2
XTlp25 l5 enlb t25 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XTfn35 f7 enf t35 vss sg13_lv_nmos w=4u l=0.13u ng=2
XTfp35 f7 enfb t35 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XTln35 l7 enl t35 vss sg13_lv_nmos w=4u l=0.13u ng=2
XTlp35 l7 enlb t35 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XTfn45 f9 enf t45 vss sg13_lv_nmos w=4u l=0.13u ng=2
XTfp45 f9 enfb t45 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XTln45 l9 enl t45 vss sg13_lv_nmos w=4u l=0.13u ng=2
XTlp45 l9 enlb t45 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XTfn55 f11 enf t55 vss sg13_lv_nmos w=4u l=0.13u ng=2
XTfp55 f11 enfb t55 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XTln55 l11 enl t55 vss sg13_lv_nmos w=4u l=0.13u ng=2
XTlp55 l11 enlb t55 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XTfn65 f13 enf t65 vss sg13_lv_nmos w=4u l=0.13u ng=2
XTfp65 f13 enfb t65 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XTln65 l13 enl t65 vss sg13_lv_nmos w=4u l=0.13u ng=2
XTlp65 l13 enlb t65 vdd sg13_lv_pmos w=8u l=0.13u ng=4

* TAP DECOUPLING
* 0.33 pF is a third of the 1 pF hold: a hold node carries six comparator inputs, a tap two,
* so the comparator kick moves taps and holds alike and the hold-to-tap common mode stays put
XCt15 t15 vss cap_cmim w=14.9u l=14.9u
XCt25 t25 vss cap_cmim w=14.9u l=14.9u
XCt35 t35 vss cap_cmim w=14.9u l=14.9u
XCt45 t45 vss cap_cmim w=14.9u l=14.9u
XCt55 t55 vss cap_cmim w=14.9u l=14.9u
XCt65 t65 vss cap_cmim w=14.9u l=14.9u
.ends ladder
