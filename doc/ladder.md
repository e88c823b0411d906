# Ladder

The ladder gives the six coarse thresholds as tap pairs around 0.4 V. Two rhigh strings run from vrefp to vrefn, both built of one unit, rhigh 2 um by 7.1 um (5 kOhm with its heads). The fast string has 16 units (80 kOhm, 10 uA) and the listen string four units in series for each of them, 64 units (320 kOhm). Taps t15 to t65 are taken every two units from the third, so they sit at 0.15 to 0.65 V in 100 mV steps, and comparator j reads the pair whose difference is its threshold. A CMOS pass gate from each string selects the taps of the string in use, and each string has a switch at both ends, so the unused string and both strings in power-down carry no current. Every tap carries 0.33 pF of cap_cmim. The bank's tap lines (32.7 fF each) are no longer estimated here, because the drawn bank carries them.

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
| string unit | rhigh 2 um x 7.1 um, 5 kOhm | one unit for both strings, so both follow the same ratio; listen units four in series |
| dummy units | the same rhigh, a row of five below and above the strings | every string unit sees a unit on each side along the string |
| fast string switches | PMOS 20 um at vrefp, NMOS 6 um at vrefn | about 60 Ohm each, so the string stays centred on 0.4 V |
| listen string switches | PMOS 5 um, NMOS 1.5 um | about 240 Ohm against 320 kOhm |
| tap pass gates | NMOS 4 um (two fingers), PMOS 8 um (four fingers), 0.13 um | time constant of 50 ns or less at slow near 0.55 V, see below |
| tap decoupling | cap_cmim 14.9 um square, 0.33 pF | a third of the 1 pF hold: a hold node carries six comparator inputs and a tap two, so the kick moves both alike |

## Tap selection

At the slow corner (1.08 V, -40 C) a tap near 0.55 V leaves neither pass device well on. With the earlier pass gates (NMOS 0.5 um, PMOS 1 um) t55 settled with a time constant of 134 ns on the fast string and 153 ns on the listen string, where the other taps took 7 to 48 ns (ladder_taps, slow, schematic). We widened both devices eight times. The listen string's taps now settle in 22 to 35 ns, t55 the slowest, and the fast string's in 6 to 19 ns (ladder_taps, slow, extracted). On the fast string, which 4 MS/s uses, t55's 19 ns leaves under 0.001% of a comparator kick at the next decision 250 ns later, against 15% with 134 ns before.

ladder_taps kicks one tap at a time by about 1 mV through 0.4 fF from a kit buffer, upward on the fast string and downward on the listen string, and takes the time from the kick's peak to 1/e of it. Each tap is loaded by a fixture of two comparator inputs (an input device of 1.5 um by 0.8 um and its 0.62 um kick capacitor each, channels on, their largest gate capacitance) and a cparasitic of 32.7 fF for the bank's tap line. A kick on all six taps at once, as the six comparators give, decays through the whole string and is not measured.

The wider pass gates add junction leakage. The power-down current at fast rose from 13.7 to 16.3 nA (ladder_taps, fast, schematic).

In power-down the taps float on their decoupling and drift to about 12 mV after 10 ms at fast. ladder_taps starts in power-down with every tap at 12 mV and reads the worst tap against its settled value 612 ns after pd_core falls, the first flash decision at 4 MS/s, on the fast string. At slow the earlier pass gates left 2.35 mV against the 1.2 mV needed (schematic, with the bank's tap-line and comparator loads). The wide pass gates leave 2 uV (extracted). The listen string's recovery was not rerun.

## Layout

layout/ladder.tcl draws the block from the kit's generators and standard cells, 96.8 um by 70.2 um. Units lie across the block in 18 rows at a pitch of 2.68 um, with the listen string in four columns and the fast string in a fifth on their right, at a column pitch of 8.64 um. Unit k of each string is in row k, so a gradient along the strings moves both alike and a gradient across them moves every unit of a string alike. Odd units run left to right and even units back, so every tap node lies on the right-hand heads. Rows 0 and 17 are dummies with their heads on the substrate tie rails.

To the right of the strings each tap has a group of four pass gates at the rows of its nodes. The fast node leaves on Metal2 from the fast unit's head and the listen node crosses the fast unit above it on Metal2, with the tap line between them. The six caps stand in two columns of three beside the pass gates. The taps rise on Metal3 between the cap columns, each cap joins its tap there through TopMetal1, and the taps leave on Metal4 under the second cap column. The mode decode is one row of five cells under the pass gates, and the string switches sit above and below the ends of the strings.

| port | layer | where it leaves (from the lower left corner) |
|---|---|---|
| t15 to t65 | Metal4 | right edge, y 33.6 to 37.1 um at 0.7 um, t15 lowest, as the bank's tap lines |
| vrefp | Metal2 | left edge, y 62.9 um |
| vrefn | Metal2 | left edge, y 7.75 um |
| listen_core, pd_core | Metal2 | bottom edge, x 46.15 and 47.62 um |
| vss, vdd | Metal1 | rails of the cell row, vss at y 5.6 um, vdd at y 9.38 um |

The extracted wiring adds 17.6 to 19.6 fF to each tap besides its cap (signoff extract), 396 fF on all nets. The enable lines couple 0.12 to 0.24 fF to each tap, which matters only when the mode changes. The picture comes from `$PYTHON_EXE doc/plots/layout_plot.py ladder 700 508` after `make layout`.

![ladder layout](plots/ladder_layout.png)

## Results

The configuration signoff/mousa_ladder.toml holds the locked span row and three rows of our own on the extracted ladder. The schematic's figures come from `signoff sim signoff/mousa_ladder.toml ladder_taps --schematic` at each corner.

| figure | row | tt extracted (schematic) | slow extracted (schematic) | fast extracted (schematic) |
|---|---|---|---|---|
| worst span error, both strings (LSB) | within 1.0 locked, 0.7 own | 0.443 (0.443) | 0.366 (0.366) | 0.598 (0.598) |
| worst tap pair mean against 0.4 V (mV) | within 1.0 | 0.680 (0.681) | 0.648 (0.648) | 0.624 (0.624) |
| slowest tap time constant (ns) | within 50 at slow | 14.6 (14.1) | 35.5 (34.0) | 8.8 (8.5) |
| worst tap 612 ns after pd falls (mV) | | 0.0001 (0.0001) | 0.002 (0.002) | 0.015 (0.029) |
| t65 - t15 against 0.5 V, fast / listen (mV) | | -2.77 / -2.36 | -2.28 / -2.01 | -3.74 / -3.12 |
| power from vrefp, fast / listen (uW) | | 7.79 / 1.95 | 5.38 / 1.34 | 11.8 / 2.95 |
| power-down current (nA) | | 0.35 (0.36) | 0.10 (0.08) | 16.0 (16.3) |

Every row holds at every corner. The drawing moves the span by less than 0.001 LSB, because the strings share one unit and the metal between units is negligible against 5 kOhm. The span still loses 0.6 LSB at fast to the bench's two 50 ohm reference resistors and the end switches.

The layout fault tests/faults/ladder_unit_halved.patch draws fast unit 4, from t15's node, at half its length. The locked row reads 1.90, 1.97 and 2.12 LSB at slow, tt and fast (signoff run, faults, extracted), so it catches the fault at every corner. LVS reports the same unit, since netgen merges the two units from t15 to t25 in series and compares their summed length (10.65 against 14.2 um).

The whole run took 179 CPU seconds of simulation, 29 to 30 s a ladder_taps run, three corners and three fault runs (signoff run, cpu_s of each run).

## Failures met

| case | cause | fix |
|---|---|---|
| t55 settled in 134 ns (fast string) and 153 ns (listen string) at slow | 0.5 and 1 um pass gates near 0.55 V at 1.08 V and -40 C | NMOS 4 um and PMOS 8 um, 35.5 ns extracted |
| 2.35 mV left on a tap 612 ns after pd at slow, against 1.2 mV | the same pass gates, with the bank's tap line and two comparator inputs on each tap | the same resize, 2 uV |
| 293 EXTBlock space errors between units | make layout grows EXTBlock by 0.18 um around each rhigh, which left 0.12 um gaps where units were 0.48 um apart | 0.68 um between units in both directions |
| TopVia1 at the caps produced no cut | a 0.42 um TopVia1 area is too small for Magic's cut | 0.62 um, on a 0.82 um Metal5 island |
| NWell enclosure of the pass gates' well tie, then 14 PMOS bodies on no port | the tie ran to the well's ends, and once shortened its Metal1 no longer met the vdd strap | tie diffusion 0.4 um short of the well's ends, Metal1 the full length |
| Metal1, Metal2 and Metal3 notches at the gate and track vias | via pads 0.17 um from a gate contact, Metal2 pads beside the next pin drop, enfb's bus 0.065 um from its own pin via | vias 0.5 um from the gate contacts, track vias without a Metal2 pad, a Metal3 bridge |
| a failed measure printed the previous tap's value | ngspice keeps a vector whose new value failed | each value starts at 1e9 and a worst is printed only when all its values were measured |
| the halved-unit fault also fails LVS | netgen merges the units between taps in series and compares their length | none needed, the row catches it (above) |
