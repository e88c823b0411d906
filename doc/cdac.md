# Capacitor DAC

The cdac holds both halves of the array with their bottom-plate drivers. Each side has 128 unit capacitors on one top plate: six MSB groups of 16 units, fine groups of 16, 8, 4, 2 and 1 units, and one dummy unit whose bottom plate is tied to vrefn. The top plates are sampled by the samplers with every bottom plate at vrefp, and a control input that goes high pulls its group's bottom plates to vrefn.

## Ports

| port | direction | description |
|---|---|---|
| topp, topn | inout | top plates of the P and N halves |
| msbp0 to msbp5 | input | MSB unit j, P group of 16 units, high pulls it to vrefn |
| msbn0 to msbn5 | input | MSB unit j, N group of 16 units |
| lsbp0 to lsbp4 | input | P fine group i of 2^i units |
| lsbn0 to lsbn4 | input | N fine group i of 2^i units |
| vrefp | supply | 0.8 V reference, source of the driver PMOS |
| vrefn | supply | 0 V reference, source of the driver NMOS |
| vdd | supply | 1.2 V for the input buffers |
| vss | supply | ground, NMOS bulk and wire loads |

## Design

- Unit: one cap_cmim of 2 um by 2 um, about 6.3 fF with its fringe, so a half is about 0.81 pF. Each unit is its own instance, so that every unit draws its own mismatch. PLUS (the top plate) goes to topp or topn.
- Every control input is buffered by sg13g2_buf_1 from vdd, which then drives an inverter whose PMOS source is vrefp and whose NMOS source is vrefn. The PMOS bulk is vrefp. With its gate at 1.2 V and its source at 0.8 V the PMOS is off with 0.4 V to spare at every corner.
- Driver widths (NMOS / PMOS, l = 0.13 um): 0.5 / 1 um for the 16-unit groups, 0.3 / 0.6 um for 8 units, 0.15 / 0.6 um for 4, 2 and 1 units. A 16-unit group sees about 100 fF, so the driver's time constant is near 0.1 ns and the settling is set by the buffer and the reference resistance. The PMOS pulls a group back to vrefp with only 0.8 V of gate drive, so no PMOS is under 0.6 um (see Failures met).
- The schematic has no wire loads. Every converter bench that lists the cdac with its layout simulates the extracted array instead.

## Layout

layout/cdac.tcl draws the whole cell in Magic from the kit's generators: `make layout` writes build/cdac.gds (Magic 8.3, batch). The figure shows the P half on the left, the N half on the right and the driver row below.

![cdac layout](plots/cdac_layout.png)

doc/plots/layout_plot.py makes the picture from build/cdac.gds (`$PYTHON_EXE doc/plots/layout_plot.py cdac`) with KLayout and the kit's layer colours.

### Floorplan

| part | where | size |
|---|---|---|
| P half | 16 by 8 units, a ring of 52 dummy units around it | 82.0 by 43.2 um with the ring |
| N half | mirror image of the P half about the shield | 82.0 by 43.2 um |
| shield | between the two rings, TopMetal1 and Metal5 on vss, with 27.2 um between the centres of the nearest P and N units | 12 by 43.2 um |
| bottom-plate buses | twelve Metal3 lines under each half, 0.7 um apart | 8 um high |
| driver row | 22 slices of buffer, NMOS and PMOS, 6.3 um apart | 10 um high |
| cell | 180.2 by 65.9 um | 11,875 um2 (signoff figure cdac.area_um2) |

- Unit: sg13g2::cap_cmim_draw with its defaults (w = l = 2 um), so a Metal5 bottom plate of 3.2 um square, the MIM, one Vmim and a TopMetal1 pad of 1.64 um square. The units sit on a 4 um pitch, with a 6.8 um channel added between columns 7 and 8 for the top-plate spine.
- Ring: the same unit, 6 um from the outer units, both plates on vss. Its Metal5 plates are joined into a band and its TopMetal1 pads into a loop, tied together by TopVia1. signoff's LVS drops the shorted ring units, so the schematic does not list them.
- Top plate: one TopMetal1 strip along each row through the pads, reaching half a pitch past the end units, and a spine in the channel that joins the rows and carries topp (topn) to the top edge. The ring's TopMetal1 keeps 4.4 um from the outer strips and 3.2 um from their ends.
- Bottom plates: a Via4 under each unit onto a Metal4 track of its group in its column. Each column has one track per group in it (two, or four in the central columns), all within 0.8 um of the column centre, so under the plates. The tracks run down past the ring to one Metal3 bus per group, which a Metal2 line joins to its driver's drain. The dummies' tracks go to a vrefn bus that drops to the vrefn rail at the left end.
- Driver row: each slice has a kit sg13g2_buf_1 (placed upside down, so that its vss rail faces the drivers), an NMOS from sg13g2::sg13_lv_nmos_draw and a PMOS from sg13g2::sg13_lv_pmos_draw, gates strapped on Metal1. The rails run on Metal1 across the row: vdd, vss, vrefn, and vrefp on a well tap strip that ties the PMOS well (vrefp), 3.8 um above the buffers' vdd well.
- Ports are labelled on metal in the top cell: controls on Metal2 at the bottom edge of each slice, supplies on the Metal1 rails at the left end, topp and topn on TopMetal1 at the top of each spine.

### Groups and centroid check

The group map in layout/cdac.tcl is one string a row. Each MSB group and the 16-unit fine group take half a column in two column pairs, the pair (c, 15 - c) holding one group in rows 4 to 7 of column c and rows 0 to 3 of column 15 - c, so every group is point symmetric about the half's centre. The central column pair holds the 8, 4, 2 and 1 unit groups and the dummy. The centre of the 16 by 8 half is a grid corner, so the 1-unit group (column 7, row 3) and the dummy (column 8, row 4) are two of the four units that touch it.

| group | units | columns (P half, 0 to 15) |
|---|---|---|
| m0 | 16 | 0, 15, 3, 12 |
| m1 | 16 | 0, 15, 4, 11 |
| m2 | 16 | 1, 14, 4, 11 |
| m3 | 16 | 1, 14, 5, 10 |
| m4 | 16 | 2, 13, 5, 10 |
| m5 | 16 | 2, 13, 6, 9 |
| l4 | 16 | 3, 12, 6, 9 |
| l3, l2, l1 | 8, 4, 2 | 7, 8 |
| l0, dummy | 1, 1 | 7 (row 3), 8 (row 4) |

Before drawing, the script counts each group's units and stops with an error if a count is wrong, if a group of two units or more has its centroid more than 1 nm from the centre, or if the 1-unit group or the dummy is not at the centre corner. `make layout` then fails, since no GDS is written. Each run prints the offset of every group (0.000 um for all of them now).

### Parasitics

From the extracted netlist that signoff simulates (Magic, parasitics = "c", `signoff extract signoff/mousa_cdac.toml cdac`):

| item | P half | N half |
|---|---|---|
| top plate to vss (strips, spine, ring and shield) | 14.49 fF | 14.49 fF |
| top plate to vrefn (the dummy's wiring) | 0.39 fF | 0.39 fF |
| top plate to the other top plate | none extracted | |
| top plate to a unit's own bottom plate, beyond the MIM (m2 to l4) | 0.318 fF a unit | 0.318 fF a unit |
| the same, end columns (m0, m1) | 0.311 fF a unit | 0.311 fF a unit |
| the same, central columns (l3, l2, l1, l0) | 0.391, 0.375, 0.402, 0.486 fF a unit | the same |
| all wiring of the cell (signoff figure cdac.wiring_fF) | 688 fF | |

The coupling to the bottom plates adds to the weights and not to the attenuation. The central columns read 0.06 to 0.17 fF a unit more than the rest, which makes the fine groups up to 1% heavy and sets most of the remaining INL. Widening the channel from 6.8 to 12.8 um took only 0.015 fF off it, and a row pitch of 3.5 um did not change it, so its cause is still open.

The top-plate parasitic, as a share of the array, comes out of array_weights as atten_pct, the shortfall of the mean MSB step against 16 LSB with the fine comparator's input pair on each top plate. The sampler's switch (1 fF, about 0.13%) is not in that bench.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| atten_pct, 8 samples | 2.38 to 2.41 | 2.19 to 2.22 | 2.62 to 2.65 | 3, switch included |

## Results

### Drawn array

Bench benches/array_weights.sp runs the extracted cdac alone. The controls come through kit buffers with 0.5 ns edges, the references through 50 ohm each, and each top plate carries one input device of the fine comparator (3u / 0.3u PMOS, tail switch off, drain at 0 as in reset). The top plates are preset to 0.4 V through a kit NMOS that then stays off. For each group in turn the P group goes down, 6 ns later the N group, and 6 ns after that both return, with 14 ns of quiet before the next group. The step of v(topp) - v(topn) across each down edge, read 0.5 ns before it and 5.5 ns after it, is the group's weight in LSB of 6.25 mV. The post script benches/array_weights_post.tcl builds the merged-switching transfer from these 22 weights (code 32k + f, MSB groups below k down on P and the rest on N, then each fine decision pulling the P or N fine group down) and prints inl_lsb, the worst transition of every k and f against the endpoint line through codes 1 and 255, in LSB of that line. tests/array_weights_test.tcl checks the arithmetic on known cases.

Figures from `signoff run signoff/mousa_cdac.toml` (24 runs, 8 mismatch samples at each corner):

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| inl_lsb, least to worst | 0.289 to 0.370 | 0.270 to 0.354 | 0.321 to 0.398 | 1 |
| worst codes | 31, 63, 193, 225 | 31, 63, 193, 225 | 31, 63, 193, 225 | |

The same run gives DRC 0 (the kit's KLayout deck), an LVS match, and the planted fault tests/faults/strapped_unit.patch caught by LVS. The worst codes are where the fine range starts or ends, so the fine weights set the figure rather than the mismatch. The spread over samples is under 0.1 LSB. The configuration's own [limits] cannot take the row to 0.5 LSB, since signoff accepts only its listed limits there, so the locked 1 LSB stands.

### Schematic

Bench benches/cdac_settle.sp runs the schematic, which has no wire loads now, with 12 fF standing in for the comparator gate on each top plate. Each top plate is preset to 0.4 V through a kit NMOS of 1 um, whose gate idles at -0.4 V once open so that it stays off while topp goes below 0 V. The references come through 50 ohm each and the controls through kit buffers with 0.5 ns edges. The bench first runs a mid-scale conversion at 4 MS/s timing (k = 3, then the five fine groups on alternate sides, then the return to vrefp), then the six P MSB groups at once, then each P group alone. Weights are the topp step 13 ns after each edge, in LSB of 6.25 mV. atten_pct is the shortfall of the mean MSB weight against 16 LSB. settle_ns is taken from the control pin's mid-swing to the last time topp is outside 0.1 LSB of its final value. power_uw is vdd and vrefp over the 250 ns of the mid-scale conversion. Each run was made with `signoff sim benches/blocks.toml cdac_settle --corner CORNER`, nominal, at the corner's own supply.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| w_msb0 to w_msb5 (LSB) | 15.748 to 15.749 | 15.769 to 15.770 | 15.722 to 15.723 | |
| w_lsb4 (LSB) | 15.749 | 15.770 | 15.723 | |
| w_lsb3 (LSB) | 7.874 | 7.885 | 7.861 | |
| w_lsb2 (LSB) | 3.937 | 3.942 | 3.931 | |
| w_lsb1 (LSB) | 1.969 | 1.971 | 1.965 | |
| w_lsb0 (LSB) | 0.984 | 0.986 | 0.983 | |
| atten_pct | 1.57 | 1.44 | 1.73 | 3 or less |
| six_step_lsb (six P groups) | 94.48 | 94.61 | 94.33 | |
| settle_ns (six-group step, 0.1 LSB) | 2.34 | 3.90 | 1.44 | 10 at slow |
| power_uw (4 MS/s, mid-scale) | 1.92 | 1.91 | 2.13 | 4 |
| vrefp_idle_na (six P groups low) | 0.20 | 0.07 | 8.6 | |

These weights have no mismatch and no wiring, so their ratios are exact and the attenuation holds only the 12 fF stand-in and the preset switch. The drawn array's figures are those of array_weights above. The leakage from vrefp at fast comes from the off NMOS of the groups still at vrefp, about 1 nA per um of width.

Not run yet: the worst-case code for power (all six MSB groups on one side), the 500 kS/s power, and settling on the extracted array (array_weights reads each step 5.5 ns after its edge and does not print a settling time).

## Failures met

- First full drawing, KLayout DRC. M1.d (area) on the diffusion contacts of the 0.15 and 0.3 um drivers, M1.b between the gate strap and the NMOS gate contact, Cnt.c at the ends of the well-tap strip, M2.d and M3.d at the stacked vss via, then pSD.e (PMOS p+ too near the vrefp tap) and M1.e (vss and vrefn rails 0.2 um apart). Fixed by Metal1 grown on the small devices' contacts away from their gate contact, the strap moved 0.27 um off the gate contact, the tap's active drawn beyond its contacts, Metal2 and Metal3 pads on the stacked via, the tap moved 0.3 um up and the rails 0.25 um apart. LVS matched from the first run.
- First array, inl_lsb 0.44 LSB (array_weights, slow, nominal). The end columns (m0, m1) read 0.1 LSB light, because the row strips stopped at their pads, and the fine groups next to a 2.8 um channel read heavy (l3 0.11 LSB). The strips now reach half a pitch past the end pads and the channel is 6.8 um, which gave 0.31 LSB. What is left in the central columns is open (see Parasitics).
- Top plate 18.6 fF to vss, mostly the ring's TopMetal1 2.36 um from the outer row strips (atten_pct 3.13 to 3.18% at fast). The ring now sits 6 um from the array, which gives 14.5 fF and 2.62 to 2.65%.
- One slow mismatch sample read inl_lsb 0.59 LSB. Its 4-unit group's 0.3 um PMOS had not brought the bottom plate back to vrefp 8 ns after the return (0.8 V of gate drive at -40 C), so the next group's step took the tail and wp_l1 read 1.37 LSB for 1.97. The 4, 2 and 1 unit groups now have 0.6 um PMOS, and the bench waits 14 ns after each return. The 24 runs then read 0.270 to 0.398 LSB.
- A deck's own `.param vdd=1.2` overrides the corner: signoff writes the corner's .param before the deck, and ngspice keeps the last one (checked with a two-line deck). cdac_settle ran every corner at 1.2 V, so its earlier slow and fast figures were at the wrong supply. It has no .param of its own now, and array_weights never had one.
