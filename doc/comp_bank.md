# Comparator bank

The bank holds the six coarse comparators of the flash in one row. One comp_coarse cell is drawn once and placed six times at a pitch of 16.32 um, which is 34 standard-cell sites, so the cells' supply rails and the clock line run unbroken from one comparator to the next. The hold lines and the six ladder taps run along the row above the comparators on Metal4, and each comparator reaches down to them through the same four stubs.

![comp_bank layout](plots/comp_bank_layout.png)

The picture comes from `$PYTHON_EXE doc/plots/layout_plot.py comp_bank 1400 520` after `make layout`.

## Ports

| port | direction | description |
|---|---|---|
| holdp, holdn | input | flash hold capacitors, Metal4 lines along the whole row |
| t15, t25, t35, t45, t55, t65 | input | ladder taps, Metal4 lines beside the hold lines |
| cclk | input | coarse clock, Metal3 line across the cell channel of every comparator |
| c0 to c5 | output | decision of comparator j, Metal2 at the bottom edge of its cell |
| vdd | supply | Metal1 rail at the bottom of the standard-cell row |
| vss | supply | Metal1 rail at the top of the standard-cell row, and the band's shields |

Every port is labelled on metal in the top cell, the line ports and the rails at the left end of the row. The comparator cell carries labels of its own ports too (inp, inn, refp and refn at the top of its Metal3 risers, clk, out and the rails), so that signoff/mousa.toml extracts it alone from build/comp_bank.gds for the model's lone-comparator runs and the coarse noise estimate.

## Design

layout/comp_bank.tcl draws the bank in Magic from the kit's device generators (sg13g2::sg13_lv_pmos_draw, sg13g2::sg13_lv_nmos_draw) and the kit's standard-cell GDS. `make layout` writes build/comp_bank.gds.

### Floorplan of one comparator

From the top of the cell down, with the cell's vertical axis as the axis of symmetry:

| part | contents | height, about |
|---|---|---|
| input quad | four input PMOS in two columns, a kick capacitor above and below each column, a column of dummies on each side, well taps | 7.3 um |
| well tap rail | vdd, under the quad | 0.4 um |
| first channel | op and on from the latch PMOS drains | 1.2 um |
| latch PMOS row | precharge, latch PMOS, tail switch, latch PMOS, precharge, upside down | 1.6 um |
| gate channel | eight Metal3 tracks | 4.8 um |
| latch NMOS row | reset, latch input, latch, latch, latch input, reset | 1.6 um |
| cell channel | eight Metal3 tracks | 4.8 um |
| standard cells | nine kit cells and two fill cells, upside down so that the vss rail faces the NMOS | 3.8 um |

The cell is 16.32 by 28.4 um. The band of hold and tap lines adds 8.6 um above the row, so the bank is 99.9 by 37.2 um.

- Device terminals come from each generated device's own geometry (its poly contact and diffusion contacts), so the script follows the generator.
- Wiring is one Metal3 track a net in each channel, joined to the pins by Metal2 stubs and Via1 and Via2. Before it writes the GDS, the script checks every pair of Metal2 and Metal3 shapes of different nets for the 0.21 um space and stops on a violation.
- The reset devices sit upside down at the ends of the NMOS row, so that dp and dn stay in the gate channel, and their sources reach the vss rail on Metal1 beside them.
- vdd runs on a Metal2 strip centred on each cell edge, from the well tap rail to the cells' vdd rail. The two neighbours draw the same strip, so it is shared.
- Wells and substrate are tied inside each comparator: the quad's well taps and the rail under it, and the taps of the kit cells' rails.

### Input quad and dummies

The four input devices (1.5u / 0.8u) form a 2 by 2 quad. M1 (inp) is above M3 (refn) in the left column, M2 (inn) above M4 (refp) in the right. The devices that decide an outer threshold sit on a diagonal: inn and refn at +208 LSB, inp and refp at 48 LSB. Each of these pairs has the quad's centre as its centroid, as have the left and right columns that weigh each other at the inner thresholds.

- The two devices of a column share their drain and source contacts on Metal1: dp (dn) on the outer side, the tail node s on the inner side, joined across the axis and taken down the axis to the tail switch.
- Each input device and its kick capacitor (0.62u / 0.8u) face each other with their gate contacts, joined in poly and Metal1. Mk1 (inp) sits above M1 and Mk3 (refn) below M3, mirrored on the right, so the capacitors are mirrored about the same axis as the inputs.
- Both diffusions of the kick capacitors are on ckn, through a Metal1 bar above and below the quad and a vertical on each side.
- A column of dummies on each side repeats the input devices and the kick capacitors. Every terminal is on vdd through one Metal1 plate tied to the well tap, so LVS drops them and the schematic needs none.
- The latch, the precharge and latch PMOS and the latch input and reset NMOS are mirrored about the same axis. The tail switch is the one device off the axis (0.44 um), so that its drain lies under the tail node's riser.

### Hold and tap lines

The band above the row holds twelve Metal4 lines at a 0.7 um pitch, from the bottom: vss, holdp, vss, holdn, vss, t15, t25, t35, t45, t55, t65, vss.

- holdp and holdn run the whole length of the row, each between two vss shields, so they have the same length and the same neighbours at every comparator. The shields join on Metal5 past the right end and drop on Metal3 to the vss rail.
- Each comparator sends four Metal3 stubs up through the band to the last tap line: inp and inn outside, refp and refn inside. Every stub crosses the same lines and lands on its own with one Via3, so the six comparators differ only in which tap line carries the Via3 of refp and refn.
- Comparator j takes refp from t(15 + 10j) and refn from t(65 - 10j), so refp and refn land on lines placed symmetrically in the tap group.

### Channels

The gate channel carries, from the top, ckn, dp and dn, ck, vdd, op, on, vdd and tg. op and on lie between the two vdd shields, so each has the other and one shield as neighbours. ck and ckn are two tracks apart. The tg track reaches as far right of the axis as left of it, so that the latch gate stubs of both halves cross it.

The cell channel carries xp and xn, op and on, opb and onb, ckn, q, qb, undecided and cclk. op and on reach the cell channel through the gap between each latch device and its latch input device, next to the axis, so their trunks there are short and cross no clock riser.

## Results

All figures are from `signoff run signoff/mousa_bank.toml` unless a command is given, on the extracted bank (Magic, parasitics "c").

| check | result |
|---|---|
| DRC (kit KLayout deck) | 0 errors |
| LVS | match |
| area (comp_bank.area_um2) | 3,719 um2 |
| wiring (comp_bank.wiring_fF, all nets) | 593 fF |
| fault bank_taps_crossed (comparator 5's tap pair crossed) | caught by LVS |
| verdict | SIGNOFF PASS |

### Wiring capacitance

From build/extracted/comp_bank.spice, total capacitance of each line to every other net:

| net | wiring (fF) | of which to vss |
|---|---|---|
| holdp | 43.40 | 27.78 |
| holdn | 43.40 | 27.78 |
| t15, t65 | 32.70, 32.64 | 13.24, 13.26 |
| t25, t35, t45, t55 | 32.69 to 32.70 | 1.00 |
| cclk | 20.15 | 4.62 |

The two hold lines agree to 0.01 fF. The tap lines carry the same total, but only the two outer ones have a shield as a neighbour.

### Offset

The row bank_offset_nominal holds the input-referred offset of comparator 5 at the +208 LSB tap pair within ±15 mV, without mismatch (benches/bank_offset.sp).

| corner | extracted bank (mV) | schematic (mV) |
|---|---|---|
| tt | -6.67 | 4.94 |
| slow | -4.63 | 3.43 |
| fast | -8.88 | 6.49 |

The extracted figures come from `signoff run signoff/mousa_bank.toml`, the schematic ones from `signoff sim signoff/mousa_bank.toml bank_offset --corner CORNER --schematic`, both with the three-decision deck below. The drawing moves the offset by 10 to 15 mV. The figures of the failures below were taken with the first deck, which read the latch at 85% alone and gave -7.81, -5.17 and -11.10 mV for this drawing.

### Offset with mismatch

The locked row coarse_offset_sigma runs benches/bank_offset.sp on the extracted bank inside the converter's configuration (signoff/mousa.toml), over 40 mismatch samples at slow. A bisection of eight decisions costs 45 to 53 CPU s a sample on the bank, so the deck reads the trip from the latch in three decisions instead.

- Each decision starts from the operating point. The latch's differential output is read as its common mode falls to 85% of the supply, where it is nearly linear in the overdrive, and to 50%, where the SR latch is set.
- The first decision, at the nominal threshold, aims the second at the 85% reading's zero through a typical slope of 4 mV/mV. The second aims the third through a typical 24 mV/mV at 50%, and the line through the last two 50% readings gives the trip.
- Beyond about 15 mV of overdrive the common mode never falls to 50%, and a trip more than 8 mV from the last decision, or a reading that falls with the overdrive, prints no figure, so the row fails rather than reads low.
- The 85% reading alone missed the trip by up to 3 mV on the extracted bank, because the latch's regeneration after it still moves the decision.

We checked the reading against bench bank_offset_bisect (benches/blocks.toml, eight steps over ±64 mV, resolution ±0.25 mV) on the same first eight samples at slow.

| sample | bisection (mV) | latch reading (mV) |
|---|---|---|
| 1 | -8.75 | -9.09 |
| 2 | -15.25 | -14.98 |
| 3 | -6.75 | -6.60 |
| 4 | 1.75 | 2.29 |
| 5 | -9.25 | -9.40 |
| 6 | -20.25 | -20.12 |
| 7 | 4.75 | 4.66 |
| 8 | 9.25 | 8.56 |

Every sample agrees within 0.7 mV. Over the 40 samples the extracted bank gives a sigma of 7.76 mV about a mean of -5.0 mV, which is the bank's own offset at slow. The runs took 14 to 19 CPU s a sample, 683 s for the 40, eight at a time on one machine (`signoff sim signoff/mousa.toml coarse_offset --corner slow` and `signoff sim benches/blocks.toml bank_offset_bisect --corner slow --samples 8`).

### CPU

One bank_offset run each at slow, one after the other on the same machine (8-core Xeon at 2.0 GHz), cpu_s as the bench prints it, with the two-decision deck of the first drawing:

| netlist | cpu_s |
|---|---|
| extracted bank (1,016 capacitors) | 9.4 |
| schematic | 7.1 |

The extracted bank costs about a third more than the schematic in this bench.

## Failures met

- First extraction, LVS. op and on did not match in any comparator. The riser that brings on from the first channel stopped on the op track of the gate channel instead of its own. We corrected the track number.
- First DRC. Via1 spacing between the vdd strips of two neighbouring comparators, each at its own edge, and the Metal2 area of the shields' tie to vss. The vdd strip is now centred on the cell edge and drawn the same by both neighbours, and the tie has a larger Metal2 pad.
- First offset, -42.0 mV at slow against 3.6 mV on the schematic. Without the wiring capacitors the extracted bank gave 3.6 mV, so the wiring was the cause. ck lay next to op and ckn next to on in the gate channel, and op took 1.71 fF from ck against 0.55 fF for on, while on took 2.33 fF from ckn against 0.88 fF for op. We put op and on between two vdd shields and turned the reset devices over, so that op and on reach the cell channel next to the axis. That gave 8.6, 12.6 and 16.0 mV at slow, tt and fast.
- At fast, 16.0 mV was over the limit. Removing the wiring of ck, ckn or tg in turn from comparator 5 moved the offset to 4.7, -4.4 and 35.5 mV, so it follows the timing of the clock edges against the kick cancellation more than any remaining mismatch of coupling. We shortened ckn in the gate channel to one drop on the axis (its trunk had run the cell's width to reach a riser at the edge) and moved ck two tracks away from ckn. That gave -5.2, -7.8 and -11.1 mV.
- Magic gives one kick capacitor of each comparator, whose source and drain are both ckn, the whole Metal1 area of ckn as its source junction (as = 8.89p, ps = 63.8u), and the others none. Setting it to zero in a copy of the netlist moved the offset by 0.2 mV, so we left it.

## Open

- The hold and tap lines carry 43 fF and 33 fF of wiring. The decision time at 1 LSB and the power of the drawn bank were not run.
- The bank's offset without mismatch reaches -8.9 mV at fast against the ±15 mV row, and follows the clock lines' load (the last two notes above). Turning the latch over so that ck and ckn reach it without crossing the op and on channel was not tried.
- The sigma with mismatch was run at slow only, as the row sets it.
