# Ladder

The ladder gives the six coarse thresholds as tap pairs around 0.4 V. Two rhigh strings run from vrefp to vrefn: the fast string of 16 units of 5 kOhm (80 kOhm, 10 uA) and the listen string of 16 units of 20 kOhm, four times the resistance. Taps t15 to t65 are taken every two units from the third, so they sit at 0.15 to 0.65 V in 100 mV steps, and comparator j reads the pair whose difference is its threshold. A CMOS pass gate from each string selects the taps of the string in use, and each string has a switch at both ends, so the unused string and both strings in power-down carry no current. Every tap carries 0.33 pF of cap_cmim and the estimated load of its line past six comparators.

## Ports

| port | direction | description |
|---|---|---|
| vrefp, vrefn | input | 0.8 V and 0 V references |
| listen_core | input | selects the listen string, buffered inside |
| pd_core | input | opens both strings, buffered inside |
| t15, t25, t35, t45, t55, t65 | output | taps at 0.15 to 0.65 V |
| vdd, vss | supply | 1.2 V and ground |

## Sizes

| device | size | reason |
|---|---|---|
| fast string unit | rhigh 2 um x 7.1 um | 5 kOhm with its contacts; all units alike, so the taps follow the ratio |
| listen string unit | rhigh 1 um x 14 um | 20 kOhm |
| fast string switches | PMOS 20 um at vrefp, NMOS 6 um at vrefn | about 60 Ohm each, so the string stays centred on 0.4 V |
| listen string switches | PMOS 5 um, NMOS 1.5 um | about 240 Ohm against 320 kOhm |
| tap pass gates | NMOS 0.5 um, PMOS 1 um | taps between 0.15 and 0.65 V need both types at 1.08 V |
| tap decoupling | cap_cmim 14.9 um square, 0.33 pF | a third of the 1 pF hold: a hold node carries six comparator inputs and a tap two, so the kick moves both alike |

## Results

Bench ladder_taps (benches/blocks.toml) runs the fast string, then the listen string, then power-down, with the references through 50 ohm.

| figure | tt | slow | fast |
|---|---|---|---|
| tap common mode against 0.4 V, fast / listen string (mV) | -0.68 / -0.64 | -0.65 / -0.60 | -0.64 / -0.59 |
| t65 - t15 against 0.5 V, fast / listen (mV) | -2.77 / -2.30 | -2.28 / -1.97 | -3.72 / -3.02 |
| t45 - t35 against 0.1 V, fast / listen (mV) | -0.55 / -0.46 | -0.46 / -0.39 | -0.74 / -0.60 |
| power from vrefp, fast / listen (uW) | 7.79 / 1.91 | 5.38 / 1.32 | 11.8 / 2.90 |
| power-down current (nA) | 0.27 | 0.05 | 14.6 |

The outer span is 0.44 LSB short at tt and 0.6 LSB at fast, within the 1 LSB of the coarse budget for ladder ratio, kick and injection. The span loses to the two 50 ohm reference resistors of the bench and the end switches.
