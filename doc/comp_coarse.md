# Coarse comparator

The coarse comparator is a two-stage dynamic comparator with four p-input devices. Six of them form the flash. Comparator j weighs the held input against the tap pair (refp, refn), and out goes high when (inp - inn) > (refp - refn).

The preamplifier has two input pairs sharing one tail. The inp and refn devices drive node dp, and the inn and refp devices drive node dn. While clk is low, both drains are held at vss and the tail is off. When clk rises, the tail opens and the drains charge at rates set by the four gate voltages. The side whose gates sit lower charges faster. The drains drive the NMOS inputs of a second stage, a StrongARM-type latch whose outputs are precharged to vdd. The side that rises first pulls its latch output down, and the cross-coupled pair regenerates. The latch outputs go through two equal inverters to a NOR SR latch, which holds the decision through the reset phase until the next rising edge.

At the outer thresholds only the devices whose gates sit near 0.15 V conduct. At the +208 LSB pair that is the inn device against the refn device, so the comparator weighs one hold against one tap, and every millivolt of pair offset moves the differential trip point by 2 mV.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | flash hold capacitors, 0 to 0.8 V each |
| refp, refn | input | ladder taps, 0.15 to 0.65 V |
| clk | input | high evaluates, low resets; buffered inside by sg13g2_inv_1 |
| out | output | 1.2 V logic, held by the SR latch until the next decision; drives one kit gate |
| vdd, vss | supply | 1.2 V nominal |

## Sizes

| device | size | reason |
|---|---|---|
| input devices M1 to M4 | 1.5u / 0.8u | offset; the pair alone gives about 2.8 mV sigma, 5.7 mV at the input |
| tail switch | 0.5u / 0.5u | limits the current, so the tail node and the channels move little at the edge |
| kick capacitors Mk1 to Mk4 | 0.62u / 0.8u PMOS to ckn | cancel most of the input kick at the +208 LSB pair |
| latch inputs M11, M12 | 1u / 0.5u NMOS | second-stage offset, divided by the preamplifier gain |
| latch M7 to M10 | 1u / 0.2u | regeneration speed |

## Kickback

Six comparators share each 1 pF hold, and the hold-to-tap common mode must stay within 1.5 mV at the decision. We reduced the kick in three steps:

- The tail switch is long, so the tail node rises by about 0.3 V at the edge instead of jumping to vdd.
- A NOR of the two latch inverter outputs and a NAND with the clock open the tail as soon as the latch has decided. Without this the tail node went to vdd after each decision and filled the input channels, and the kick grew to 6.4 fC a comparator (slow corner, 1.2 um² input devices) before the slower comparators had decided.
- Each input carries a PMOS capacitor to ckn, about 40% of the input device in width. Its channel empties as ckn falls at the clock edge and removes about the charge that the input device draws as its channel forms.

The kick is measured as the charge that the bench's sources return, from the clock edge to the decision, with the holds driven through 100 ohm. Without the kick capacitors it was 2.5 fC at the inn hold (slow, nominal, 1.2u / 0.7u inputs). With them it is under 0.5 fC on the conducting inputs at every corner, which is about 0.5 mV a comparator on 1 pF. The inp hold, whose device is off at this threshold, sees up to 1.5 fC of opposite sign at the fast corner, because the kick capacitor there still has a channel. The cancellation was tuned only at the +208 LSB pair. Inner thresholds, with gates near 0.4 V, were not checked.

## Results

The figures of this table are from the lone schematic comparator with the estimated wire loads that it carried before the bank was drawn (1 fF on the tail node and ckn, 0.5 fF on each drain). The drawing replaced those loads, and the drawn bank's figures are in doc/comp_bank.md. The deck, now benches/coarse_lone.sp (benches/blocks.toml), holds the comparator at refp 0.65 V and refn 0.15 V (50 ohm and 2 pF cap_cmim each), feeds 1 pF cap_cmim holds through 100 ohm, and finds the trip point by an 11-step binary search to 0.06 mV. The delay is from clk at vdd/2 to out at vdd/2, for 1 LSB beyond the found trip point, on the slower polarity. The energy is taken from the comparator's vdd over one 25 ns cycle whose decision flips the SR latch, which is the worst case. The power adds the reset-phase leakage for one decision every 250 ns.

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| offset sigma (mV) | | 7.22 (mean 0.47) | | coarse_lone, 40 mismatch samples |
| nominal offset (mV) | 0.38 | 0.26 | 0.56 | coarse_lone, nominal |
| coarse_delay_ns, 1 LSB | 1.38 | 1.90 | 1.13 | coarse_lone, nominal |
| energy per decision (fJ) | 147 | 109 | 213 | coarse_lone, nominal |
| power at 4 MS/s (uW) | 0.61 | 0.45 | 0.93 | coarse_lone, nominal |
| kick at inn, to the decision (fC) | 0.06 | 0.46 | -0.13 | coarse_lone, nominal |
| kick at refn, to the decision (fC) | -0.09 | 0.38 | -0.29 | coarse_lone, nominal |
| kick at inp, to the decision (fC) | -0.65 | 0.08 | -1.50 | coarse_lone, nominal |

On the lone schematic comparator the offset sigma of 7.2 mV meets the 8 mV design target and the specification's 15 mV limit at the slow corner. Six comparators take 3.6 uW at tt when every decision flips its latch, against 3 uW in the budget. A decision that leaves the latch as it was costs 112 fJ at tt (scratch run), so the six come to 2.8 uW when no output changes. The true figure lies between the two and depends on the input.

## Failures met

| failure | cause | fix |
|---|---|---|
| kick of 6.4 fC a comparator | the tail node went to vdd after the decision and filled the input channels | the tail opens once the latch has decided |
| kick of 2.5 fC at the decision | the input channels form at the clock edge | PMOS kick capacitors to ckn |
| offset sigma 8.4 mV with 1.2u / 0.7u inputs (slow, 40 samples) | input devices cut too far for the kick | back to 1.5u / 0.8u, 7.2 mV |

## Open

- The kick was measured on one comparator with driven holds. The hold-to-tap common mode of six comparators firing on floating holds comes from the flash bench.
- The kick capacitors were sized at the +208 LSB pair. Inner thresholds and the tap pairs of the other comparators were not run.
- The offset with mismatch was run at the slow corner only. The locked row coarse_offset_sigma now runs on comparator 5 of the extracted bank (doc/comp_bank.md).
- Power at tt is over the 3 uW share when outputs change often.
