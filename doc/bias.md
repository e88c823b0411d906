# Bias

The bias block gives vbias, the gate voltage of a diode-connected PMOS (2 um / 2 um) that carries the current of a 0.7 MOhm rhigh resistor to vss, about 1 uA at tt. The fine comparator mirrors it into its tail, so the pair's current and gate-source voltage hold as the input common mode falls. The resistor is set by vdd, so the block has no start-up state. pd_core opens the resistor with an NMOS switch and pulls vbias to vdd with a small PMOS, which turns off every mirror. A 0.4 pF cap_cmim from vbias to vdd keeps supply steps out of the mirror's gate-source voltage.

## Ports

| port | direction | description |
|---|---|---|
| pd_core | input | high opens the bias, buffered inside |
| vbias | output | gate bias of the fine comparator's current source |
| vdd, vss | supply | 1.2 V and ground |

## Results

Bench bias_wake (benches/blocks.toml) loads vbias with the fine comparator's 20 um / 1 um current source, holds the bias in power-down for 1 us and then releases it.

| figure | tt | slow | fast |
|---|---|---|---|
| vbias (V) | 0.722 | 0.575 | 0.858 |
| current of the 20 um / 1 um mirror (uA) | 16.4 | 8.66 | 30.3 |
| wake-up to within 10% of vbias after pd falls (us) | 0.19 | 0.34 | 0.12 |

The wake-up stays under the 0.5 us that valid is held low after pd falls at 4 MS/s. The current spreads by 3.5 times over the corners, mostly from rhigh and the PMOS threshold. The fine comparator is sized for the slow corner's current, and the fast corner's current sets its power (doc/comp_fine.md).
