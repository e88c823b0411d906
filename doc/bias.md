# Bias

The bias block gives vbias, the gate voltage of a diode-connected PMOS (2 um / 2 um) that carries the current of a 0.70 MOhm rhigh string to vss, about 1 uA at tt. The fine comparator mirrors it into its 20 um / 1 um bias device, so the input pair's current and gate-source voltage hold as the common mode falls. The current is set by a resistor from vdd, so the block has no start-up state and no feedback amplifier. A 0.4 pF cap_cmim (Cd) from vbias to vdd keeps supply steps out of the mirror's gate-source voltage.

pd_core high opens the string with an NMOS switch and clamps vbias to vdd with a small PMOS, which turns off every mirror. When pd falls, vbias has to come down from vdd by one Vsg, about 0.5 V. With Cd alone the string's current slews it down and the diode then settles it, which took 0.49 us at slow. We now keep a second 0.4 pF cap_cmim (Cr) charged to vdd in power-down, one plate on vdd and the other (node a) held at vss. When pd falls an NMOS joins a to vbias, the two capacitors share their charge, and vbias starts close to its settled value instead of at vdd. Cr stays on vbias while the block is awake, so it adds to the decoupling.

## Ports

| port | direction | description |
|---|---|---|
| pd_core | input | high opens the bias, buffered inside |
| vbias | output | gate bias of the fine comparator's current source |
| vdd, vss | supply | 1.2 V and ground |

## Devices

| device | size | reason |
|---|---|---|
| diode | sg13_lv_pmos 2u / 2u | long channel for mirror accuracy |
| string | 16 rhigh units of 0.5u / 14.8u in series, 0.705 MOhm at typ | about 1 uA at tt, units that fit under Cr |
| string switch | sg13_lv_nmos 1u / 0.13u, gate on pdb | opens the string in power-down |
| clamp | sg13_lv_pmos 0.5u / 0.13u, gate on pdb | vbias at vdd in power-down |
| Cd | cap_cmim 16.3u / 16.3u, top plate on vbias | decoupling to vdd |
| Cr | cap_cmim 16.3u / 16.3u, top plate on a | wake reservoir, the same unit as Cd |
| share switch | sg13_lv_nmos 1u / 0.13u, gate on pdb | joins a to vbias while awake |
| hold | sg13_lv_nmos 1u / 0.13u, gate on pdi | a at vss in power-down |
| pdb | sg13g2_nor2_1, both inputs on pd_core | inverted pd |
| pdi | sg13g2_nand2_1, both inputs on pdb | pd again, for the hold |

The two gates have their inputs tied, so their off devices form a stack of two. In power-down they leak 1.8 nA at fast, where two sg13g2_inv_1 leak 6.1 nA. That saving pays for the off leakage that the share switch adds with vdd across it, and the block's power-down current stays below the old figure.

The share switch is an NMOS on pdb, whose gate sits on vdd while the block is awake. A PMOS on pdi woke faster at slow (0.04 us) but put its channel capacitance from vbias to a gate on vss, which let more of a supply step through (Failures met).

Cr equal to Cd lands vbias a little low at tt and fast, where the diode pulls it back within 0.15 us, and close to its settled value at slow. We swept Cr from 15.3 um to 17.3 um on the schematic and every corner woke within 0.25 us, so the ratio has room for the wiring that the drawing adds.

The string is 0.7% shorter than the single 240 um body it replaces, heads included. The switch's drop and the sixteen pairs of heads would otherwise leave the current at slow just under that of the fixture with which the fine comparator is signed off (8.656 against 8.662 uA).

## Wake

Bench bias_wake holds the block in power-down for 1 us and then drops pd through a kit buffer. vbias drives a fixture of the fine comparator's bias device (sg13_lv_pmos 20u / 1u, four fingers) whose drain sits at 0.6 V through 50 ohm, within the 0.5 to 0.9 V that the comparator's tail node takes as the common mode falls. The deck writes the fixture's current to a file, and benches/bias_wake_post.tcl gives wake_us, the time from pd falling (at half the supply on the block's input) until the current stays within 10% of its value 2.9 us later. A run whose current still leaves that band in the second half of the window, or whose fixture was not off in power-down, gives no figure. tests/bias_wake_test.tcl checks the measurement on waveforms with known answers.

The deck also prints, from the same run:

- mirror_ua, the fixture's settled current.
- pd_na, the block's own current from vdd over the last 0.45 us of power-down.
- power_uw, the block's power from vdd once settled.
- step_pct, the share of a 50 mV step of vdd (0.5 ns edge, block and fixture together) that appears on the fixture's gate-source voltage 2 ns after the step starts.

Both designs on the same bench, schematic, one run at each corner:

| figure | old tt | old slow | old fast | new tt | new slow | new fast |
|---|---|---|---|---|---|---|
| wake_us (us) | 0.283 | 0.494 | 0.165 | 0.153 | 0.106 | 0.115 |
| mirror_ua (uA) | 16.37 | 8.656 | 30.30 | 16.48 | 8.726 | 30.46 |
| pd_na (nA) | 0.097 | 0.010 | 6.62 | 0.214 | 0.069 | 6.01 |
| step_pct (%) | 4.34 | 4.15 | 4.61 | 2.73 | 2.45 | 3.02 |

The old schematic carries its estimated wire loads (5 fF on vbias and 2 fF on the string's foot), the new one none. Part of the lower step_pct on the schematic comes from the rhigh model, which lumps a body's capacitance to the substrate at its heads. One 240 um body puts 11.4 fF on vbias at tt, one 14.8 um unit 0.75 fF (an AC run of each alone at 1 GHz).

At slow the wake falls from 0.49 to 0.11 us on the schematic, against the 0.4 us that a 20% margin on the 0.5 us of blanking allows. The block's power-down current at fast drops from 6.62 to 6.01 nA. At tt and slow it rises (0.21 against 0.10 nA at tt), which does not matter at these levels. The block's power at tt is 1.12 uW, within the 1.2 uW budget (1.11 uW before).

We did not simulate a power-on with pd low, where vbias rises with vdd through Cd and Cr. The row covers the wake after pd falls.

## Layout

layout/bias.tcl draws the block from the kit's generators and standard-cell GDS (`make layout` writes build/bias.gds). It is 40.75 um by 17.5 um. Cd is on the left and Cr on the right, both with their Metal5 bottom plates on vdd. Everything else lies under those plates.

- The standard cells, the diode, the clamp and the three NMOS sit under Cd, with a substrate tap along the cells' vss rail. The well of the PMOS joins the cells' well.
- The sixteen rhigh units sit under Cr at a 0.86 um pitch, joined on Metal1 alternately at the top and the bottom. vbias enters the bottom of the leftmost unit and nr leaves the bottom of the rightmost. Every unit is drawn with bar 0.
- The top plates leave on TopMetal1 to a Metal5 pad clear of the bottom plates. vbias comes down at the left edge, a in the 3.25 um gap between the capacitors. A Metal5 strip above the a pad joins the two bottom plates.
- vbias runs on Metal3 from its pad past the diode and the clamp to the string, and on Metal2 under the string to the share switch.

| port | metal | where |
|---|---|---|
| vbias | Metal2 | left edge, 8.75 um up, between two vdd lines on Metal2 0.65 um above and below it that rise onto Cd's bottom plate |
| pd_core | Metal2 | bottom edge, 3.52 um from the left |
| vdd | Metal1 | standard cells' vdd rail, 4.68 um up, and both bottom plates on Metal5 |
| vss | Metal1 | standard cells' vss rail, 0.9 um up |

In the floorplan the fine comparator sits to the left, so vbias runs from the left edge to the comparator's Metal2 vbias pin at the foot of its cell.

![bias layout](plots/bias_layout.png)

The picture comes from `$PYTHON_EXE doc/plots/layout_plot.py bias 800 344` after `make layout`.

The extracted netlist (`signoff extract signoff/mousa_bias.toml bias`, Magic, parasitics "c") gives vbias 11.5 fF of wiring, of which 5.0 fF go to vdd, 4.5 fF to vss, 1.1 fF to a (at vbias while awake) and 0.6 fF to pdb, pdi and nr. The whole block carries 66.1 fF (bias.wiring_fF). Magic also extracts each rhigh body as a node of its own, tied to the nets only by small capacitances. The rhigh model already holds the body's capacitance, so nothing is lost.

## Results

`signoff run signoff/mousa_bias.toml` gives zero DRC errors and an LVS match. The rows, on the extracted block, one bias_wake run at each corner, with the schematic's figures beside them:

| row or figure | limit | tt | slow | fast | schematic tt | schematic slow | schematic fast |
|---|---|---|---|---|---|---|---|
| bias_wake_drawn, wake_us (us) | 0.5 or less | 0.153 | 0.113 | 0.115 | 0.153 | 0.106 | 0.115 |
| bias_current_slow, mirror_ua (uA) | 8.662 or more at slow | 16.48 | 8.726 | 30.46 | 16.48 | 8.726 | 30.46 |
| pd_na (nA) | | 0.206 | 0.068 | 5.96 | 0.214 | 0.069 | 6.01 |
| power_uw (uW) | | 1.12 | 0.553 | 2.25 | | | |
| step_pct (%) | | 3.57 | 3.25 | 3.90 | 2.73 | 2.45 | 3.02 |
| cpu_s | | 0.7 | 0.7 | 0.7 | 0.6 | 0.6 | 0.6 |

The extracted block meets every figure that the old schematic set. The wake at slow is 0.113 us against the 0.4 us of the 20% margin, step_pct is at least 0.7 points under the old schematic's at every corner, and the power-down current at fast is 5.96 against 6.62 nA.

The 8.662 uA limit of bias_current_slow is the current of the same fixture in a copy of this deck with the reference branch of benches/fine_resolve.sp (2u / 2u diode, one rhigh body of 0.5u / 240u, 0.4 pF) in place of the block, at slow. That is the fixture with which mousa_fine signs off the fine comparator's resolve time.


## Failures met

| case | cause | fix |
|---|---|---|
| wake 0.49 us at slow against 0.5 us, schematic | vbias slews from vdd at the string's current into 0.4 pF and the mirror gates, then settles through the diode | Cr charged in power-down and shared onto vbias when pd falls |
| first reservoir drew 14.3 nA in power-down at fast against 6.62 nA | a transmission gate of 1u / 0.13u and a second inverter leak with vdd across them | tied-input nor2 and nand2 as the buffers, one NMOS share switch |
| wake 0.23 us at slow with a 0.5u NMOS and 0.3u / 0.5u PMOS share switch | the weak switch leaves a lagging vbias at slow, so the diode keeps feeding Cr for a long tail | a stronger switch, then the 1u / 0.13u NMOS |
| step_pct 4.51% at slow with a 2u / 0.5u PMOS share switch, against 4.15% | the PMOS's gate sits on vss while awake and loads vbias to vss | NMOS share switch with its gate on vdd while awake |
| Cr of 20 um woke in 0.43 us at slow | vbias lands far below its settled value, and the diode pulls it back slowly near the end | Cr equal to Cd |
| 16 EXTB.b errors with the generator's own row of units (0.98 um pitch) | the EXTBlock that `make layout` grows 0.18 um round each body leaves 0.12 um gaps | single units at a 0.86 um pitch, where the grown layers merge |
| M2.d errors on every resistor head | the generator's head vias leave Metal2 pads under the minimum area | heads without vias, Metal1 jumpers, vias only at the two ends |
| pSD.j errors at the three NMOS gates | the tap's pSD under the vss rail came within 0.3 um of the gates | NMOS row 0.4 um higher |
| M1.b errors at the small devices | Metal1 drawn half a width past a contact column reached the gate pad | Metal1 drawn to the column's end |
