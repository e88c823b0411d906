# Power-down current

The stretch row powerdown_current holds the vdd and vrefp current with pd high and the clock stopped under 150 nA at the fast corner (ff, 1.32 V, 85 C). The converter in the project gives 641 nA there (power_down, fast, in the clean-clone run; 646 nA before the array was drawn), nearly all of it leakage of blocks that stay powered in power-down (doc/mousa_core.md, section Power-down current). The row is printed as missed and gates nothing.

We tried a supply gate: a PMOS header from vdd, opened by pd_core, feeding a rail vdd_gated for the blocks that leak most, with a small NMOS that holds the rail at vss in power-down and a cap_cmim to carry the comparators' current at a clock edge. The comparators and the array keep their sizes and topology. The attempts were run on a copy of the converter with the gate wired in. The gate is not in the project, because the converter run on it has not gone through (attempt 2). The figures below come from the project's benches on that copy.

## Attempt 1

- Header 100 um / 0.3 um, 2 pF cap_cmim, feeding the six coarse comparators, the fine comparator and the array's input buffers. The samplers stayed on vdd.
- power_down: 177.6 nA at fast and 3.08 nA at tt. Missed.
- Cause: a split of the 177.6 nA by supply (a scratch deck) gave 47.2 nA for the gate itself, 35.5 nA for the samplers, 11.9 nA for the ladder, 6.9 nA for the bias, 12.4 nA from vrefp and 63.7 nA for the bench's eleven interface cells on vdd (the pin buffers and the controller's input cells), which stay powered in power-down.

## Attempt 2

- The samplers move onto the gated rail too. The header shrinks to 60 um / 0.3 um (83 ohm at slow, about 24 nA off at fast), because 0.3 um gave about the least off current for a given on-resistance in a sweep of one device, and the decoupling grows to a 4 pF cap_cmim.
- power_down: 125.2 nA at fast and 2.14 nA at tt. Met.
- Other rows on the same copy: fine_resolve 3.98 ns at slow, coarse_offset 0.26 mV nominal at slow, wrong_groups 0 at tt, and the wake run at slow with wake_error_lsb 0. The gated rail wakes in 6 ns at slow and drops by up to 44 mV for a moment at r3, where the six comparators precharge and the MSB buffers switch, 12.5 ns before the first fine decision.
- conv_typ at tt did not go through. Its sixteen-input run stopped on a time step 1.4 ns after an fclk edge, and its retry with chgtol=1e-16 passed the bench's time-out. Two scratch runs of the same deck place the cause. Without the gate, and with the gate but an ideal 4 pF capacitor in place of the cap_cmim, both ran past the stall. The kit's cap_cmim puts 55 mOhm in series with 4 pF, a time constant of 0.2 ps, which gear cannot step past at that edge. The retry deck, run alone outside the bench, went through in 47 CPU minutes with all sixteen codes on the endpoint line and 18.67 uW, so the gated converter converts, but at that cost a converter run would no longer fit CI.

## Next

A decoupling that does not stall gear (a MOS capacitor, or the cap_cmim split with a resistor of the kit in series), then conv_typ, conv_corner and the wake run on the gated converter, which is the third attempt. Until it is made, powerdown_current stays at 641 nA, missed.
