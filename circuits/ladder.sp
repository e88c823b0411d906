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
XRf16 f16 f15 vss rhigh w=2u l=7.1u b=0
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
* 16 units of 20 kOhm, four times the fast string
XSlt l16 enlb vrefp vdd sg13_lv_pmos w=5u l=0.13u ng=1              ; 240 Ohm, 0.1% of the string
XRl16 l16 l15 vss rhigh w=1u l=14u b=0
XRl15 l15 l14 vss rhigh w=1u l=14u b=0
XRl14 l14 l13 vss rhigh w=1u l=14u b=0
XRl13 l13 l12 vss rhigh w=1u l=14u b=0
XRl12 l12 l11 vss rhigh w=1u l=14u b=0
XRl11 l11 l10 vss rhigh w=1u l=14u b=0
XRl10 l10 l9 vss rhigh w=1u l=14u b=0
XRl9 l9 l8 vss rhigh w=1u l=14u b=0
XRl8 l8 l7 vss rhigh w=1u l=14u b=0
XRl7 l7 l6 vss rhigh w=1u l=14u b=0
XRl6 l6 l5 vss rhigh w=1u l=14u b=0
XRl5 l5 l4 vss rhigh w=1u l=14u b=0
XRl4 l4 l3 vss rhigh w=1u l=14u b=0
XRl3 l3 l2 vss rhigh w=1u l=14u b=0
XRl2 l2 l1 vss rhigh w=1u l=14u b=0
XRl1 l1 l0 vss rhigh w=1u l=14u b=0
XSlb l0 enl vrefn vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* TAP SELECT
* CMOS pass gates: taps sit at 0.15 to 0.65 V, out of reach of one device type at 1.08 V
XTfn15 f3 enf t15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTfp15 f3 enfb t15 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTln15 l3 enl t15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTlp15 l3 enlb t15 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTfn25 f5 enf t25 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTfp25 f5 enfb t25 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTln25 l5 enl t25 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTlp25 l5 enlb t25 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTfn35 f7 enf t35 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTfp35 f7 enfb t35 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTln35 l7 enl t35 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTlp35 l7 enlb t35 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTfn45 f9 enf t45 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTfp45 f9 enfb t45 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTln45 l9 enl t45 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTlp45 l9 enlb t45 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTfn55 f11 enf t55 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTfp55 f11 enfb t55 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTln55 l11 enl t55 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTlp55 l11 enlb t55 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTfn65 f13 enf t65 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTfp65 f13 enfb t65 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTln65 l13 enl t65 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTlp65 l13 enlb t65 vdd sg13_lv_pmos w=1u l=0.13u ng=1

* TAP DECOUPLING
* 0.33 pF is a third of the 1 pF hold: a hold node carries six comparator inputs, a tap two,
* so the comparator kick moves taps and holds alike and the hold-to-tap common mode stays put
XCt15 t15 vss cap_cmim w=14.9u l=14.9u
XCw15 t15 vss cparasitic c=8f                                  ; tap line past six comparators
XCt25 t25 vss cap_cmim w=14.9u l=14.9u
XCw25 t25 vss cparasitic c=8f                                  ; tap line past six comparators
XCt35 t35 vss cap_cmim w=14.9u l=14.9u
XCw35 t35 vss cparasitic c=8f                                  ; tap line past six comparators
XCt45 t45 vss cap_cmim w=14.9u l=14.9u
XCw45 t45 vss cparasitic c=8f                                  ; tap line past six comparators
XCt55 t55 vss cap_cmim w=14.9u l=14.9u
XCw55 t55 vss cparasitic c=8f                                  ; tap line past six comparators
XCt65 t65 vss cap_cmim w=14.9u l=14.9u
XCw65 t65 vss cparasitic c=8f                                  ; tap line past six comparators
.ends ladder
