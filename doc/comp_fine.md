# Fine comparator

The fine comparator is a two-stage dynamic comparator with a p-input preamplifier and a current-source tail. out goes high when inp > inn.

A PMOS current source, mirrored from the bias block's vbias, sits above the clocked tail switch. The input pair's source therefore settles one Vsg above the input common mode, set by the current, and the pair keeps its gain as the array's common mode falls from 0.4 V to about 0.02 V during the conversion. While clk is low, the preamplifier drains are held at vss and the tail is off. When clk rises, the drains charge their integrating capacitors at rates set by the input pair. The drains drive the NMOS inputs of a StrongARM-type latch with precharged outputs. The latch outputs go through two equal inverters to a NOR SR latch, which holds the decision through the reset phase.

The latch stage has its own path to vss and does not sit below the input pair, so it keeps full supply headroom at every input common mode. The drains only have to pass the latch inputs' threshold, and they can rise to the tail node at Vcm + Vsg. The input pair's bulk is tied to vdd. The body effect raises Vsg to about 0.6 V with the common mode near 0 V (tt), which leaves the drains room above the latch inputs' threshold.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | array top plates, about 0.77 pF each |
| clk | input | high evaluates, low resets; buffered inside by sg13g2_inv_1 |
| vbias | input | gate bias from the bias block, about 1 uA in a 2u / 2u diode |
| out | output | 1.2 V logic, held by the SR latch until the next decision; drives one kit gate |
| vdd, vss | supply | 1.2 V nominal |

## Sizes

| device | size | reason |
|---|---|---|
| bias device Mb | 20u / 1u, 4 fingers | about 20x the bias diode, so the drains reach the latch threshold in 2 ns at slow |
| input pair M1, M2 | 3u / 0.3u | near weak inversion for gain; 11.5 fF on the top plate at evaluation, 3.8 fF in reset (tt) |
| integrating capacitors | cap_cmim 3.5u x 3.5u, about 18 fF | sets the noise |
| latch inputs M11, M12 | 1u / 0.5u NMOS | second-stage offset, divided by the preamplifier gain |
| latch M7 to M10 | 1u / 0.2u | regeneration speed |

## Results

The figures of this section are from the schematic with the estimated wire loads that it carried before the drawing replaced them, with vbias from the bias block. The drawn comparator's figures are under Layout. Bench fine_resolve drives the inputs through 100 ohm onto 0.77 pF cap_cmim loads and decides -1, +1 and -1 mV at 0.4 V common mode, then +1 and -1 mV at 0.1 V and at 0.02 V. The resolve time is from clk at vdd/2 to out at vdd/2 in the correct direction, on the slower polarity. A wrong decision leaves the measure failed, so no figure is printed. The energy is taken from the comparator's vdd over one 25 ns cycle whose decision flips the SR latch. The power is for six decisions a conversion at 4 MS/s.

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| resolve_ns, 1 mV at 0.4 V | 1.78 | 3.95 | 1.00 | fine_resolve, nominal |
| resolve_cm100_ns, 1 mV at 0.1 V | 1.59 | 3.35 | 0.92 | fine_resolve, nominal |
| resolve_cm20_ns, 1 mV at 0.02 V | 1.58 | 3.33 | 0.93 | fine_resolve, nominal |
| energy per decision (fJ) | 185 | 136 | 265 | fine_resolve, nominal |
| power at 4 MS/s (uW) | 4.45 | 3.28 | 6.39 | fine_resolve, nominal |
| noise_mv (estimate) | 0.54 | 0.35 | 0.81 | fine_noise, nominal |
| integration time (ns) | 0.85 | 2.01 | 0.35 | fine_noise, nominal |

The specification's row, 1 mV at 0.4 V common mode within 5 ns at the slow corner, was met at 3.95 ns on the schematic with its estimated wire loads. The drawn and extracted comparator meets it at 4.52 ns (Layout, below).

## Offset

Bench fine_offset (benches/blocks.toml) finds the input-referred offset by a binary search of the trip point, one decision a transient, at common modes of 0.4, 0.1 and 0.02 V. These are the common modes of the first fine decision, of the decisions after the flash and of the last one. The comparator has the same load and bias as in fine_resolve: 0.77 pF cap_cmim on each input through 100 ohm, vbias from the bias block, the clock through sg13g2_buf_1 with 0.5 ns edges, and one kit inverter on out. Each search takes 12 decisions over plus and minus 40 mV, which is 10 sigma of the design target, and ends within 0.02 mV of the trip. A search that never sees both decisions prints no figure, so a comparator that does not switch, or an offset beyond the range, leaves a missing figure and not a range edge. The offset is positive when the comparator needs inp above inn to switch.

The design target is 4 mV sigma at every common mode, the fine comparator's line of the coarse error budget (Architecture, Budgets). Rows fine_offset_sigma_cm400, fine_offset_sigma_cm100 and fine_offset_sigma_cm20 of benches/blocks.toml hold it. The run was `signoff sim benches/blocks.toml fine_offset --corner slow --samples 20`.

| common mode (V) | sigma (mV) | mean (mV) | range over 20 samples (mV) |
|---|---|---|---|
| 0.4 | 3.04 | 0.73 | -5.65 to 5.24 |
| 0.1 | 3.12 | 0.77 | -5.77 to 5.48 |
| 0.02 | 3.16 | 0.78 | -5.83 to 5.56 |

All three meet the 4 mV target. The sigma grows by 4% as the common mode falls from 0.4 V to 0.02 V, and the mean moves by 0.05 mV. At 0.02 V, 4 sigma is 12.6 mV, or 2.0 LSB against the 2.6 LSB of the budget. The run took 990 CPU seconds, about 50 s a sample. The nominal offset at tt is within the 0.02 mV resolution of the search (fine_offset, tt, no samples).

## Noise estimate

ngspice has no periodic noise analysis, so noise_mv is an estimate from .noise. Bench fine_noise first runs one transient decision and takes the integration time as the time for the mean drain voltage to rise from 0.05 V to 0.4 V. It then holds the clock high and sets both preamplifier drains to 0.2 V through 10 H inductors, which fix the operating point and leave the drains free at the analysis frequencies. The differential drain noise is referred to the input, and the density at 100 MHz (22 nV/rtHz at tt, nearly flat above 10 MHz) is taken over the integrator's noise bandwidth of 1/(2 tint). The run uses the default sparse solver, because KLU breaks .noise.

As a check against kT/C: each drain holds about 24 fF, so kT/C is 0.41 mV at 27 C. The pair's noise integrated over the window is about (4 gamma gm/I V_D) = 14 times kT/C for gm/I near 15 and a 0.35 V swing, so about 1.5 mV differential at the drains. The preamplifier gain at the end of the window is gm/I V_D, about 5, which refers this to about 0.3 mV at the input. The .noise estimate of 0.54 mV is within a factor of two of this, which fits a gm/I below 15 at 0.4 V common mode.

## Layout

layout/comp_fine.tcl draws the cell in Magic from the kit's device generators and standard-cell GDS, and `make layout` writes build/comp_fine.gds. The cell is mirrored about a vertical axis, with the dp side on the left and the dn side on the right.

![comp_fine layout](plots/comp_fine_layout.png)

The figure comes from `$PYTHON_EXE doc/plots/layout_plot.py comp_fine 400 660` after `make layout`.

| part | where |
|---|---|
| input pair | top row in the well, fingers A B and B A of 1.5 um (A on inp), the two halves mirror images, one dummy finger at each end with every terminal on vdd |
| tail switch | on the axis just below the pair, between the pair and the latch |
| bias device | on the axis at the bottom of the cell, below the standard cells' vdd rail, its four 5 um fingers with the gates at the bottom; nb runs up the axis on Metal5 to the tail |
| drain capacitors | cap_cmim over the standard cells, one each side, top plates on TopMetal1 down onto the foot of the dp and dn risers at 3.1 um from the axis |
| latch | directly below the tail; cross-coupled NMOS on the xp diffusion of the latch input, cross-coupled PMOS above them, reset and precharge devices outside, one copy each side |
| standard cells | one row below the latch, upside down so that its vss rail faces the latch, with the clock inverters on the axis, the SR latch inverters and NOR2 gates mirrored and the output inverter at the left end |
| taps | a vdd tap across the well and up both sides of the pair; the bias device's well joined to the standard cells' well and tapped by their rail; the substrate through the standard cells' vss rail |
| latch tracks | six Metal3 tracks between the NMOS and PMOS rows, from the bottom ckn, vdd, op, on, vdd, ck; Metal4 vdd shields at 1.8 um each side of the axis |
| cell | 13.8 by 23.15 um, 319.5 um2 (signoff figure comp_fine.area_um2) |

- Each drain of the pair has two end diffusions, so dp and dn see the same junction area. The gates share one centroid.
- inp joins the outer gates on Metal2 above the row, and inn the inner gates on Metal1 at the gate pads with a Metal2 pad above them. Both ports are labelled on that Metal2 at the top edge of the cell, so the array reaches them without crossing the comparator.
- The inn pad is drawn 1.9 um long so that the two inputs carry the same wiring. With a short pad inn was 0.13 fF lighter than inp.
- Below the pair, dn leaves the joined inner columns on Metal2 to the right, and dp joins the two outer columns on Metal3 to the left. s joins the middle columns on Metal1 and drops straight onto the tail switch. Each drain then runs 7 um down a Metal4 riser to the latch input gate, the reset drain and the top plate of its capacitor.
- dp's strap crosses the axis to the far column and dn's does not, and dp's outer columns face the dummies. dn's riser therefore runs on 3.6 um above its strap, which brings dn within 0.1 fF of dp.
- The dummies sit 0.4 um further out than contact spacing. At contact spacing they added 0.24 fF to dp alone.
- op and on cross on Metal3 between two vdd shield tracks, with ck and ckn one track further out, so neither latch output has a clock track beside it. The PMOS row sits 0.5 um higher than in the first drawing to make room for the six tracks.
- The clock risers run on Metal4 at 0.47 um each side of the axis, ckn on the dp side and ck on the dn side. A Metal4 vdd shield each side, between the clock riser and the drain riser, keeps each clock from coupling more to the nearer drain.
- Routing is Metal1 and Metal2 locally, Metal3 across the axis (op, on, ck, ckn) and for dp's strap, Metal4 for the drain risers and the clocks, and Metal5 for nb. Every port is labelled on metal in the top cell.
- LVS merges the parallel fingers and drops the dummies, so the schematic keeps its single devices.

### Results

Wiring from the extracted netlist (`signoff extract signoff/mousa_fine.toml`, Magic, parasitics "c"), the sum of every capacitor on the net. The resolve time and CPU are from one run each at slow on this machine, with vbias from the fixture of the bias block's reference branch in the resolve deck.

| figure | value | run |
|---|---|---|
| area | 319.5 um2 | `signoff run signoff/mousa_fine.toml` |
| inp wiring | 0.960 fF | extracted netlist |
| inn wiring | 0.913 fF | extracted netlist |
| of which inp to inn | 0.281 fF | extracted netlist |
| dp and dn wiring | 4.58 and 4.51 fF | extracted netlist |
| op and on to ck | 0.139 and 0.164 fF (0.185 and 0.552 before the shields) | extracted netlist |
| op and on to ckn | 0.155 and 0.172 fF (0.543 and 0.220 before) | extracted netlist |
| dp and dn to ck | 0.078 and 0.067 fF (0.109 and 0.162 before) | extracted netlist |
| dp and dn to ckn | 0.229 and 0.213 fF (0.372 and 0.274 before) | extracted netlist |
| resolve_ns, 1 mV at 0.4 V, tt, extracted | 2.02 | `signoff sim signoff/mousa_fine.toml fine_resolve --corner tt` |
| resolve_ns, 1 mV at 0.4 V, slow, extracted | 4.52 (4.42 before the shields) | `signoff sim signoff/mousa_fine.toml fine_resolve --corner slow` |
| resolve_ns, same, schematic without wire loads | 3.93 | the same with `--schematic` |
| cpu_s, fine_resolve at slow, extracted | 19.6 | the extracted resolve_ns run above |
| cpu_s, fine_resolve at slow, schematic | 20.9 | the schematic resolve_ns run above |

Nominal offset of the extracted comparator, without mismatch, from `signoff sim benches/blocks.toml fine_offset --corner CORNER --samples 0`, one run a corner. Before is the drawing without the shields.

| corner | 0.4 V before (mV) | 0.4 V after | 0.1 V after | 0.02 V after |
|---|---|---|---|---|
| tt | 1.75 | -0.24 | -0.28 | -0.30 |
| slow | 0.71 | -0.05 | -0.13 | -0.15 |
| fast | 4.40 | -0.40 | -0.46 | -0.52 |

- Before the shields, tt gave 2.26 and 2.55 mV at 0.1 and 0.02 V, and fast 6.98 mV at 0.02 V. The other before figures at 0.1 and 0.02 V were not run.
- Each input is under the 1.8 fF a side that the top-plate budget leaves, and the two differ by 0.047 fF. The array's six-group step with the extracted comparator and samplers loses 2.84% at fast (top_plate_atten, dac_steps, clean-clone run), against 3%.
- dp and dn differ by 0.06 fF, against 0.40 fF in the first drawing. Each latch output and each drain carries the same clock coupling as its twin within 0.03 fF.
- The extracted comparator resolves 0.59 ns slower than the schematic, and meets the 5 ns row with 0.48 ns to spare. The shields and the 0.5 um longer drain risers cost 0.10 ns at slow: op and on carry 0.6 fF more to vdd, dp and dn about 0.14 fF more. Energy per decision is 156 fJ at slow against 134 fJ on the schematic.
- Of each drain's wiring, 0.76 fF is Magic's extraction of the cap_cmim cell alone (its top plate to the bottom plate and the substrate), which no placement changes. dp's largest other terms are 1.1 fF to vss along the riser and straps, 1.10 fF to vdd (the well under the straps, the dummies and the Metal4 shield), 0.42 fF to s (the middle columns and the s bar under dp's strap), 0.41 fF to dn and 0.23 fF to ckn (the reset gate beside the reset drain).
- `signoff run signoff/mousa_fine.toml` gives zero DRC errors, an LVS match and the row fine_resolution_drawn met at 4.52 ns; it ends in SIGNOFF PASS.
- The fault patches fine_tail_phase and fine_pair_slipped both apply to this script. With each, `make layout` and `signoff extract signoff/mousa_fine.toml` match, and the extracted netlist carries the slip (the tail gate on ck; pair fingers of 0.15 um). With fine_tail_phase, fine_resolve at slow gives no figure.

The first drawing had the bias device and the drain capacitors between the pair and the latch. dp and dn then carried 5.60 and 5.20 fF, mostly along a 14 um Metal4 riser, and the extracted comparator resolved in 4.55 ns at slow (same deck and machine, 19.9 s of CPU). We moved the bias device to the bottom of the cell and the capacitors over the standard cells, which brought the pair down onto the tail and the latch.

## Failures met

| failure | cause | fix |
|---|---|---|
| +1 mV and -1 mV gave the same decision (tt) | the NAND SR latch loaded the two latch outputs unequally, and the preamplifier gain was low | equal inverters into a NOR SR latch, and a wider input pair (3u / 0.3u) nearer weak inversion |
| noise of 1.0 mV (tt) | about 6 fF on each drain gave a 0.6 ns integration window | 18 fF cap_cmim on each drain |
| resolve_ns of 4.86 ns at slow, too close to the limit | the larger drain capacitors with 10x the bias current | bias device 20u / 1u, about 20x |
| inp and inn shorted at the first extraction | the generator joins the gate pads of a two-finger device on Metal1 | the pair cell drawn with separate gate pads |
| dp shorted to on, and dn to op | the generator draws each gate pad as wide as its device, so the pads of the latch input and the cross-coupled NMOS touched on their shared xp diffusion | the two devices moved apart to two xp contact columns, joined by diffusion and Metal1 |
| DRC: Metal2 and Metal3 minimum area, Metal1 notches | lone via pads in the via stacks, and via pads just short of the generator's gate pads | 0.39 um pads on the metals inside a stack, and the vias moved clear of the gate pads or onto them |
| inp 0.890 fF against inn 0.758 fF | inp's strap spans the row, inn's bar only the middle | the inn Metal2 pad drawn 1.9 um long (0.957 and 0.902 fF) |
| dp 5.60 and dn 5.20 fF, resolve_ns 4.55 at slow extracted | bias device and drain capacitors between the pair and the latch, a 14 um riser | bias device below the standard cells, capacitors over them, pair just above the tail and latch (4.44 and 4.37 fF, 4.42 ns) |
| dp 0.6 fF above dn after the move | dp's strap crosses the axis, its outer columns face the dummies, and dp and dn ran side by side on Metal2 | dummies 0.4 um further out, dp's strap on Metal3, dn's riser run on 3.6 um past its strap |
| DRC: Act.b, pSD.e and Cnt.g1 at the dummies | the dummies moved out onto the well taps beside the pair | taps and well moved out by 0.4 um |
| nominal offset of 1.75 mV at tt and 4.40 mV at fast (0.4 V), +1 and -1 mV gave the same decision (tt), where the schematic is near zero | on Metal3, op ran beside the ckn track and on beside the ck track (op 0.54 and on 0.22 fF to ckn, op 0.19 and on 0.55 fF to ck); each clock riser, off the axis, coupled more to the near drain riser | six tracks ckn, vdd, op, on, vdd, ck, and a Metal4 vdd shield between each clock riser and drain riser; clock coupling equal within 0.03 fF, offset under 0.6 mV at every corner and common mode |

## Open

- The noise estimate is 0.81 mV at the fast corner, over the 0.6 mV budget, because the integration window there is only 0.35 ns. A bias current that tracks the corners less, or more drain capacitance with a faster latch, would close it.
- Power is 6.4 uW at the fast corner, against the 5 uW share taken at tt.
- The offset with mismatch was run at the slow corner only.
- The kick onto the top plates was not measured. It is mostly common mode and returns in the reset phase.
- The margin of the drawn comparator at slow is 0.48 ns. dp and dn still carry about 4.5 fF each, against about 2 fF that a shorter route would leave. The rest of the riser (7 um) goes if the latch is turned over, NMOS row up against the pair's well and PMOS row on the standard cells' vdd side, with a vss tap row between the two wells; that has not been drawn.
- The offset of the extracted comparator with mismatch was not run; its nominal offset is above.
