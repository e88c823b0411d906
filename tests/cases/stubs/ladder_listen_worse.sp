.subckt ladder vrefp vrefn listen_core pd_core t15 t25 t35 t45 t55 t65 vdd vss
* Deliberate test stub: the listen string's t65 sits 3 mV high and t45 settles through 15 kOhm,
* the fast string's t35 sits 2 mV low and t25 settles through 20 kOhm.
* Each tap follows its mode's voltage through its mode's resistance into 2 pF, and floats in power-down.
Bt15 vss t15 I = v(pd_core) > 0.6 ? 0 : (v(listen_core) > 0.6 ? (0.15 - v(t15)) / 10k : (0.15 - v(t15)) / 10k)
Ct15 t15 vss 2p
Bt25 vss t25 I = v(pd_core) > 0.6 ? 0 : (v(listen_core) > 0.6 ? (0.25 - v(t25)) / 10k : (0.25 - v(t25)) / 20k)
Ct25 t25 vss 2p
Bt35 vss t35 I = v(pd_core) > 0.6 ? 0 : (v(listen_core) > 0.6 ? (0.35 - v(t35)) / 10k : (0.348 - v(t35)) / 10k)
Ct35 t35 vss 2p
Bt45 vss t45 I = v(pd_core) > 0.6 ? 0 : (v(listen_core) > 0.6 ? (0.45 - v(t45)) / 15k : (0.45 - v(t45)) / 10k)
Ct45 t45 vss 2p
Bt55 vss t55 I = v(pd_core) > 0.6 ? 0 : (v(listen_core) > 0.6 ? (0.55 - v(t55)) / 10k : (0.55 - v(t55)) / 10k)
Ct55 t55 vss 2p
Bt65 vss t65 I = v(pd_core) > 0.6 ? 0 : (v(listen_core) > 0.6 ? (0.653 - v(t65)) / 10k : (0.65 - v(t65)) / 10k)
Ct65 t65 vss 2p
Rstring vrefp vrefn 80k
.ends ladder
