# Sampler

The sampler is a bootstrapped NMOS switch with two outputs. One boosted gate (boost) drives the array switch from vin to the array top plate (top) and the hold switch from vin to the flash hold capacitor (hold), so the flash and the array are sampled by the same falling edge. Two instances are used, one a side. The hold capacitor is inside the block and the array is outside it.

## Ports

| port | direction | description |
|---|---|---|
| vin | input | analog input of one side, 0 to 0.8 V, from 100 ohm |
| top | output | array top plate of the same side |
| hold | output | flash hold node, 1 pF to vss inside the block |
| sample | input | 1.2 V logic from the controller, high to track, buffered inside |
| vdd | supply | 1.2 V |
| vss | supply | ground |

## Design

We use the classic bootstrap with a PMOS gate connect. While sample is low, the bootstrap capacitor (bt to bb) is charged to vdd, and boost is pulled to vss through a vdd-gated cascode. When sample rises, Xm_gn_start pulls gn low, Xm_connect joins bt to boost, and Xm_input lifts bb to vin, so boost rides about 0.8 vdd above vin. A weak keeper (Xm_gn_hold, gated by boost) then holds gn at bb for the rest of tracking. When sample falls, sb discharges boost and both switches open together.

- Array switch 0.42 um / 0.13 um. Its width is set by leakage, not by speed. At the fast corner an lv NMOS at zero gate-source voltage with 0.8 V across leaks 1.24 nA per um into a top plate near 0 V, and 0.25 LSB over 2 us on 0.82 pF allows 0.64 nA. A longer channel does not help, because the halo implant makes it leak more (1.5 times at 0.15 um and 3.2 times at 0.2 um in an operating point of lone devices at fast). At 0.42 um the time constant is 3.5 ns at the slow corner against the 5.5 ns that tracking to 0.1 LSB in 55 ns needs, and the switch puts about 0.4 fF on the top plate.
- Hold switch 0.5 um, about the ratio of the hold to the array side, trimmed so that the two records of sampler_sine sample the same instant within 0.1 ns at the slow corner. A 0.25 um dummy gated by sb sits on hold to take back the hold switch's channel charge.
- Hold capacitor 1 pF (cap_cmim 25.8 um square), so that the kick of six comparators moves it little against the ladder taps.
- Bootstrap capacitor 80 fF (7.3 um square). The measured boost is 0.97 V above vin at tt, 0.88 V at slow and 1.05 V at fast on the schematic with its estimated wire loads, and 1.04, 0.95 and 1.11 V without them (sampler_track).
- The discharge path (1 um, with its 1 um cascode) is stronger than Xm_charge and Xm_connect in series, and Xm_gn_start (1 um) is stronger than Xm_gn_off (0.3 um). Both ratios are needed at the slow corner (see failures below).
- sample is buffered by sg13g2_buf_1, and sb comes from sg13g2_inv_1.
- The drawing replaced the estimated wire loads (cparasitic) that the schematic carried on boost, bt, bb, top and hold (2, 3, 2, 0.5 and 2 fF). The extracted figures are under Layout.

Once tracking has settled, no gate sees more than about vdd across gate and channel, by hand analysis of the bias; no bench probes these voltages. At the start of tracking, while a top plate or hold still sits near 0 V from the previous conversion and vin is near 0.8 V, Xm_top and Xm_hold see boost against that node, which at the fast corner with a full-scale input exceeds the 1.6 V safe-operating level of the kit's sg13_lv model cards for the first few ns of tracking. As in every bootstrapped switch, boost reaches vin + vdd against the p-substrate, so the gate-to-bulk voltage of Xm_top, Xm_hold and Xm_input is up to 2 V while their channels are on. The cascode keeps the discharge device under vdd.

## Results

### Schematic

Bench benches/sampler_track.sp on the schematic with estimated wire loads, before the drawing, with the first switch sizes (array 0.5 um, hold 0.6 um, dummy 0.3 um). Two samplers are driven from a 100 ohm differential source, each top is loaded by 0.81 pF of cap_cmim plus 24 fF of cparasitic, and sample comes from a kit buffer with 0.5 ns edges and 40 MHz timing (62.5 ns of tracking). The time constants come from the 10% to 90% rise of topp and holdp for a 0 to 0.8 V step. The droop is read on topp near 0 V with vinp at 0.8 V for 2 us. power_uw is both samplers from vdd over one 250 ns period. Each run was made with `signoff sim benches/blocks.toml sampler_track --corner CORNER`.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| tau_top_ns | 2.24 | 3.58 | 1.72 | 5.5 or less |
| tau_hold_ns | 2.19 | 3.46 | 1.69 | |
| skew_ns | 0.06 | 0.12 | 0.03 | within 1 |
| settle_err_lsb (after 55 ns) | 0.00002 | 0.002 | 0.0008 | 0.1 or less |
| boost_v (boost above vin at 0.8 V) | 0.97 | 0.88 | 1.05 | |
| sw_cap_ff (switch on the top plate) | 1.00 | 0.96 | 1.06 | 4 or less |
| droop_lsb (2 us, top at 11 mV) | 0.002 | 0.00001 | 0.19 | 0.25 at fast |
| power_uw (two samplers, 4 MS/s) | 0.57 | 0.58 | 0.79 | 3 |

At the slow corner the bench's DC operating point still fails gmin and source stepping, and ngspice falls back to a transient operating point. The first tracking window at 10 ns sets every node before any figure is read, so the figures stand. A converter bench that starts with sample low will meet the same fallback.

The same bench on the schematic as drawn, without wire loads (array 0.42 um, hold 0.5 um, dummy 0.25 um), one run a corner, `signoff sim benches/blocks.toml sampler_track --corner CORNER`:

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| tau_top_ns | 2.36 | 3.54 | 1.88 | 5.5 or less |
| tau_hold_ns | 2.33 | 3.46 | 1.87 | |
| settle_err_lsb (after 55 ns) | 0.00002 | 0.0007 | 0.0007 | 0.1 or less |
| boost_v (boost above vin at 0.8 V) | 1.04 | 0.95 | 1.11 | |
| sw_cap_ff (switch on the top plate) | 0.42 | 0.39 | 0.47 | 4 or less |
| droop_lsb (2 us, top at 11 mV) | 0.002 | 0.00001 | 0.16 | 0.25 at fast |
| power_uw (two samplers, 4 MS/s) | 0.55 | 0.63 | 0.76 | 3 |

### Held error on a tone

The first version of bench sampler_sine, on the schematic with estimated wire loads and the first switch sizes, drove both samplers, loaded by the real array and the fine comparator's gates, with 63 cycles of a -1 dBFS tone in 128 samples at 4 MS/s (1.97 MHz), and read each held top-plate and hold difference 30 ns after the sample pin falls. benches/sine_post.tcl takes the SNDR of each record over all bins but DC and the skew of the hold against the array from the phase of the tone bin. That deck set chgtol=1e-16, because the run stalled on vrefp at 14 us with the default. The hold carried no bank load.

| figure (schematic, first sizes, real array) | tt | slow | fast | run |
|---|---|---|---|---|
| sndr_top_db | 77.29 | 63.73 | 94.71 | sampler_sine (benches/blocks.toml) |
| sndr_hold_db | 77.77 | 64.00 | 94.26 | sampler_sine |
| skew_ns, hold later than array | 0.364 | 0.564 | 0.243 | sampler_sine |

## Layout

layout/sampler.tcl draws the cell in Magic from the kit's device and cap_cmim generators and the kit's standard-cell GDS, and `make layout` writes build/sampler.gds. The cell is 27.65 by 37 um (1023 um2, signoff figure sampler.area_um2).

![sampler layout](plots/sampler_layout.png)

The figure comes from `$PYTHON_EXE doc/plots/layout_plot.py sampler 560 750` after `make layout`.

| part | where |
|---|---|
| hold capacitor | the upper 27 um square of the cell, top plate (TopMetal1) on vss, bottom plate (Metal5) on hold |
| bootstrap capacitor | lower left, 8.5 um square, top plate on bt, bottom plate on bb |
| NMOS row | along the bottom from x 10.3 to 20.4 um: bottom-plate switch, gate start, discharge pair (cascode and switch on one shared diffusion), keeper, input switch, hold dummy, hold switch and top switch |
| boost strap | Metal2 at 3.2 um above the bottom edge, joining the gate pads of the keeper, the input, hold and top switches and the charge and gate-off PMOS, and the drains of the connect PMOS and the discharge cascode, 5.9 um long |
| PMOS row | charge, connect and gate-off devices on one n-well at bt just above the strap, the gate pads of charge and gate-off merged with those of the input and hold switches below them, with the well tap at the right end |
| standard cells | sg13g2_buf_1 and sg13g2_inv_1 above the left end of the NMOS row, vss rail facing it |
| shield | a vss Metal3 plate over the strap, tied to the hold capacitor's top plate |

- The top and hold switches sit side by side on the strap, 1.2 um apart, so one boost edge opens both.
- Every device on boost has its gate pad on the strap, so boost is one 5.9 um Metal2 line with short Metal1 stubs. vin, top, hold and bb leave the switches downward on Metal1 to their own tracks below the row, away from the strap, and the Metal3 shield keeps the hold riser and the bt bar off it.
- top drops straight from the top switch's source through a via stack to a TopMetal1 pad at the bottom edge. The pad is the exit, so that the array's top-plate mesh below can take it at any x of the half.
- hold rises on Metal5 from the hold switch into the capacitor's bottom plate, and leaves on Metal4 at the top edge towards the bank's hold lines above.
- bt runs on Metal3 across the PMOS row and on Metal4 to the bootstrap capacitor, bb on a Metal2 track below the row.
- The keeper (0.15 um / 0.3 um) is drawn with its gate pad 0.05 um higher than the generator puts it, because the generator leaves that pad 0.145 um from the contacts' Metal1 (see Failures met).

| port | metal | where it leaves |
|---|---|---|
| vin | Metal2 | left edge, 0.45 um above the bottom |
| sample | Metal2 | left edge, 7.4 um above the bottom |
| top | TopMetal1 | bottom edge, 1.64 um wide, at x 19.4 to 21.0 um |
| hold | Metal4 | top edge at x 18.5 um |
| vdd | Metal1 | standard cells' rail, 8.6 um above the bottom |
| vss | Metal1 | rail along the bottom edge from x 9.8 um |

### Extracted wiring

Wiring capacitance from the extracted netlist (`signoff extract signoff/mousa_sampler.toml sampler`, Magic, parasitics "c"), the sum of every wiring capacitor on the net as benches/node_wiring.tcl reads it.

| net | wiring (fF) | largest parts | schematic estimate (fF) |
|---|---|---|---|
| top | 0.857 | 0.591 to vss, 0.195 to vin, 0.036 to boost | 0.5 |
| boost | 2.885 | 0.864 to vss, 0.596 to bt, 0.425 to gn, 0.159 to vin, 0.117 to hold, 0.036 to top | 2 |
| bt | 4.632 | 2.159 to vss, 0.709 to bb | 3 |
| bb | 5.924 | 2.132 to vss, 1.373 to vin | 2 |
| hold | 12.091 | 10.853 to vss, mostly the capacitor's bottom plate | 2 |

top's 0.857 fF is the row top_wiring (1 fF at most), with its TopMetal1 exit. Of boost's couplings, those to vin, hold and top add up to 0.31 fF, against 0.86 fF to vss.

## Sign-off

signoff/mousa_sampler.toml includes the locked limits and simulates the extracted sampler. Both decks load each sampler as in the converter with fixtures of kit devices, because every cell that a deck holds must be drawn.

- Each top carries a cap_cmim of one array side (23.2 um square, 0.81 pF, the 128 units of 2 um), its bottom plate pulled to vrefp by an 8 um PMOS (the array's drivers give 1 um to every 16 units), and the fine comparator's input device (3 um / 0.3 um PMOS) in reset.
- Each hold carries the bank's extracted hold line (43.4 fF of cparasitic) and, for the six coarse comparators in reset, their input devices (1.5 um / 0.8 um) and kick-cancelling devices (0.62 um / 0.8 um).
- With the hold left bare, this fixture gives the schematic the figures of the real array at slow (sndr_top_db 63.67 against 63.73, skew_ns 0.57 against 0.564), so it stands in for the array. A cap_cmim alone, without the driver, read the skew 1 ns lower.

| row | bench | figure | limit | corners |
|---|---|---|---|---|
| sampler_sndr_drawn (locked) | sampler_sine | sndr_db, the lower of the top-plate and hold records | 60 dB or more | slow |
| sampler_skew | sampler_sine | skew_ns, hold against top, positive when hold samples later | -0.7 to 0.7 ns | slow |
| sampler_droop | sampler_droop | droop_lsb, the held differential top plate over 2 us | 0.25 LSB or less | fast |
| top_wiring | top_wiring (`tclsh benches/node_wiring.tcl top`) | wiring_ff on top | 1 fF or less | once, the netlist has no corner |

sampler_droop tracks 0 V on both sides for 300 ns through a kit buffer, as at 500 kS/s, then steps vinp to 0.8 V 5 ns after the sampling edge and reads topp minus topn from 20 ns after the edge to 2 us later. topp holds near 0 V against 0.8 V on its open switch, the worst case for leakage, and topn holds 0 V against 0 V. node_wiring.tcl fails on a netlist without the node, without the cell, with a garbled value or with no wiring capacitor on the node, so a missing extraction never reads zero (tests/node_wiring_test.tcl). sine_post.tcl fails on a missing, repeated or garbled sample (tests/sine_post_test.tcl).

### Results

`signoff run signoff/mousa_sampler.toml` on the extracted sampler, every row at its corners, beside the same benches on the schematic as drawn without wire loads (`signoff sim signoff/mousa_sampler.toml BENCH --corner CORNER --schematic`). The tt and fast tone runs are single runs of `signoff sim` on the extracted sampler, outside the rows.

| figure | corner | extracted | schematic | limit | run |
|---|---|---|---|---|---|
| sndr_db | slow | 62.96 | 70.31 | 60 or more | signoff run |
| sndr_top_db / sndr_hold_db | slow | 62.96 / 63.04 | 71.54 / 70.31 | | signoff run |
| skew_ns | slow | 0.067 | 0.186 | -0.7 to 0.7 | signoff run |
| droop_lsb | fast | 0.224 | 0.226 | 0.25 or less | signoff run |
| top wiring (fF) | none | 0.857 | | 1 or less | signoff run |
| sndr_db (top / hold) | tt | 76.81 (76.93 / 76.81) | | | signoff sim |
| skew_ns | tt | 0.052 | | | signoff sim |
| sndr_db (top / hold) | fast | 87.29 (88.88 / 87.29) | | | signoff sim |
| skew_ns | fast | -0.017 | | | signoff sim |
| cpu_s, sampler_sine at slow | | 33.4 | 32.7 | 180 | signoff run |
| cpu_s, sampler_droop at fast | | 1.7 | 1.4 | | signoff run |

- The drawing costs 7.4 dB of held SNDR at slow against the bare schematic, and leaves 3 dB above the row. The schematic with its estimated wire loads read 61.89 dB at slow with the same sizes (sampler_sine, before the loads were removed), so the SNDR follows the capacitance on boost and bt, which divides the 80 fF capacitor's lift and makes the switch's gate drive follow vin.
- The droop is the array switch's leakage, which the drawing does not change. The extracted top plate, 0.86 fF heavier, droops 1% less.
- The run's benches took 35.1 CPU s in all (33.4, 1.7 and 0.0 s).

### Open

Not run yet: the 500 kS/s power (budget 0.4 uW, which the 4 MS/s energy of the schematic scaled by 1/8 meets), the injection on hold and the hold-to-tap common mode with the comparators attached, and mismatch samples. The converter benches still simulate the schematic sampler until signoff/mousa.toml gives the sampler its layout key.

## Failures met

| case | cause | fix |
|---|---|---|
| Operating point failed (NaN) with vin at 0.8 V and sample low, gear with reltol 1e-4 | cap_cmim has a 55 mOhm resistor in series with its PLUS terminal, and on the floating hold node that ill-conditioned the matrix | the hold capacitor is turned round, PLUS on vss and MINUS on hold |
| Slow corner: 4.1 uW, with about 0.9 pC a cycle taken from vdd just after sample fell | the keeper Xm_gn_hold (0.3 um) held gn low while boost was half-way, so Xm_connect stayed on and Xm_charge fed the discharge path for some 25 ns | keeper cut to 0.15 um / 0.3 um, discharge path and cascode raised to 1 um |
| Slow corner, after that fix: boost never rose | Xm_gn_off, raised to 0.5 um, beat Xm_gn_start (0.5 um) when sample rose | Xm_gn_off back to 0.3 um, Xm_gn_start 1 um |
| Fixture of the tone bench: skew -0.49 ns at slow, against +0.56 ns with the real array | a cap_cmim with its bottom plate straight on vrefp has none of the drivers' resistance, so the top plate tracked 1 ns early | an 8 um PMOS pulls the fixture's bottom plate to vrefp, and the cap is the 0.81 pF of 128 units; with the hold bare it reads 0.57 ns |
| Droop 0.268 LSB at fast with the 0.5 um array switch (sampler_droop, schematic), over the 0.25 LSB line | the open switch leaks 0.62 nA from vin at 0.8 V into a top plate near -0.8 mV, and a longer channel leaks more | array switch 0.42 um and hold switch 0.5 um: 0.226 LSB on the schematic, 0.224 extracted, 61.9 dB at slow with the estimated wire loads |
| DRC M1.b at the keeper, 0.145 um between its gate pad and its contacts' Metal1 | the generator's pad for a 0.15 um / 0.3 um device | the pad and its contact lifted 0.05 um in the device cell, the poly stretched down to the gate |
| DRC M1.b notches under many vias | a 0.3 um via box ending under 0.18 um from a contact's Metal1 leaves a notch | each via either abuts the contact's Metal1 or keeps clear of it |
