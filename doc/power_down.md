# Power-down current

The stretch row powerdown_current holds the vdd and vrefp current with pd high and the clock stopped under 150 nA at the fast corner (ff, 1.32 V, 85 C). The converter in the project gives 641 nA there (power_down, fast, in the clean-clone run; 646 nA before the array was drawn), nearly all of it leakage of blocks that stay powered in power-down (doc/mousa_core.md, section Power-down current). The row is printed as missed and gates nothing.

We tried a supply gate: a PMOS header from vdd, opened by pd_core, feeding a rail vdd_gated for the blocks that leak most, with a small NMOS that holds the rail at vss in power-down and a decoupling capacitor to carry the comparators' current at a clock edge. The comparators and the array keep their sizes and topology. Attempts 1 and 2 were run on a copy of the converter with the gate wired in, attempt 3 on the project itself with the gate as its own block. The gate is not in the project, because a listen-mode flash run at the fast corner stops on a time step with it (attempt 3). The figures below come from the project's benches.

## Attempt 1

- Header 100 um / 0.3 um, 2 pF cap_cmim, feeding the six coarse comparators, the fine comparator and the array's input buffers. The samplers stayed on vdd.
- power_down: 177.6 nA at fast and 3.08 nA at tt. Missed.
- Cause: a split of the 177.6 nA by supply (a scratch deck) gave 47.2 nA for the gate itself, 35.5 nA for the samplers, 11.9 nA for the ladder, 6.9 nA for the bias, 12.4 nA from vrefp and 63.7 nA for the bench's eleven interface cells on vdd (the pin buffers and the controller's input cells), which stay powered in power-down.

## Attempt 2

- The samplers move onto the gated rail too. The header shrinks to 60 um / 0.3 um (83 ohm at slow, about 24 nA off at fast), because 0.3 um gave about the least off current for a given on-resistance in a sweep of one device, and the decoupling grows to a 4 pF cap_cmim.
- power_down: 125.2 nA at fast and 2.14 nA at tt. Met.
- Other rows on the same copy: fine_resolve 3.98 ns at slow, coarse_offset 0.26 mV nominal at slow, wrong_groups 0 at tt, and the wake run at slow with wake_error_lsb 0. The gated rail wakes in 6 ns at slow and drops by up to 44 mV for a moment at r3, where the six comparators precharge and the MSB buffers switch, 12.5 ns before the first fine decision.
- conv_typ at tt did not go through. Its sixteen-input run stopped on a time step 1.4 ns after an fclk edge, and its retry with chgtol=1e-16 passed the bench's time-out. Two scratch runs of the same deck place the cause. Without the gate, and with the gate but an ideal 4 pF capacitor in place of the cap_cmim, both ran past the stall. The kit's cap_cmim puts 55 mOhm in series with 4 pF, a time constant of 0.2 ps, which gear cannot step past at that edge. The retry deck, run alone outside the bench, went through in 47 CPU minutes with all sixteen codes on the endpoint line and 18.67 uW, so the gated converter converts, but at that cost a converter run would no longer fit CI.

## Attempt 3

The gate was its own block, circuits/supply_gate.sp, listed as a cell in signoff/mousa.toml and benches/blocks.toml, and the first instance of mousa_flash, so that the flash runs (benches/lib/flash_tb.sp) and the converter runs draw the same mismatch numbers. mousa_flash passed the rail out through a port vdd_gated to the array's input buffers and the fine comparator. The samplers and the six coarse comparators sat on it inside mousa_flash. The block and its wiring are out of the project again, and the branch history keeps them in the commit "Supply gate as its own block, wired into the converter for the third power-down attempt".

| device | size | reason |
|---|---|---|
| header, sg13_lv_pmos | 60 um / 0.3 um, 6 fingers | as in attempt 2 |
| hold, sg13_lv_nmos | 0.5 um / 0.13 um | holds the rail at vss in power-down |
| decoupling, cap_cmim | 52 um / 52 um, 4.06 pF | as in attempt 2 |
| series resistor, rsil | 4 um / 2 um, 5.7 ohm at typ | 23 ps with the cap_cmim, against the 0.2 ps of the cap_cmim alone |

We did not take a MOS capacitor. An AC run of sg13_lv_nmos with its gate on the rail and the rest on vss, at fast, gave the same 0.2 ps as the cap_cmim at every size we tried (10 and 300 um wide, 1 to 8 um long, 1 and 10 um fingers), because its series resistance falls as its area grows. It also draws 1.35 uA of gate leakage at fast for 3.9 pF while the rail is up.

| bench, corner | figure | result |
|---|---|---|
| power_down, fast | idd_na | 118.2 nA, met (65 CPU s) |
| power_down, tt | idd_na | 2.02 nA |
| conv_typ, tt | error_lsb, model_diff_lsb, model_trip_err_lsb | 0, 1 and 0.14 LSB, tight_runs 0 |
| conv_typ, tt | power_uw, cpu_s | 19.11 uW, 652.5 s (19.2 uW and 716 s without the gate) |
| conv_corner, fast, listen 0 | error_lsb, model_trip_err_lsb | 0 and 0.05 LSB, 28.30 uW, tight_runs 0, 353.7 CPU s |
| conv_corner, fast, listen 1 | | failed, see below |
| dac_steps, tt | wrong_groups | 0 |
| fine_resolve, slow | resolve_ns | 3.95 ns |
| wake, slow (benches/blocks.toml) | wake_error_lsb | 0, tight_runs 0, 14.40 uW, 294.8 CPU s |
| model_sndr, fast, two samples | sndr_db | 48.12 and 48.31 dB, 48.29 dB nominal |

Each row is one `signoff sim` run of the bench at its corner (signoff/mousa.toml unless named). conv_typ gave the same sixteen codes and model codes as the clean-clone run without the gate, with no retry. The conv_corner runs were nominal. fine_resolve runs the fine comparator alone on its own supply, so it does not see the gate. The samples of model_sndr draw other numbers than before, because the gate's devices are drawn first; they gave 48.12 and 48.32 dB in the clean-clone run. model_sndr at fast also prints model_fine_noise_typ as missed (0.81 mV), a row of the tt corner alone. Its figure comes from the fine comparator's noise deck alone, and the clean-clone run's two fast samples gave the same 0.8092 and 0.8078 mV.

A scratch copy of the power_down deck at tt and at slow, cut to its first 400 ns with the rail saved, placed the rail's behaviour. The rail reaches 99% in 2.5 ns at tt and 2.6 ns at slow after pd_core falls. It drops by 29 mV at tt and 20 mV at slow at 188 ns, as the six comparators precharge and the MSB buffers switch, 12 ns before the first fine decision.

conv_corner at fast in listen mode did not go through. Its first flash search run stopped on a time step (1.25e-20 s, trouble at vrefp) at 1.7 us, on the rising cclk edge of its second decision, and its retry with chgtol=1e-16 stopped at the same point. Scratch runs of the same deck place the cause.

| deck | result |
|---|---|
| without the gate | through |
| gate as built | stops at 1.7 us |
| ideal 5.7 ohm in place of the rsil | stops at 1.7 us |
| ideal 5.7 ohm and ideal 4 pF | stops at 1.7 us |
| gate without decoupling | stops at 1.7 us |
| ideal 30 ohm in place of the header and the hold, ideal 5.7 ohm and 4 pF | stops at 1.7 us |
| gate as built, largest step 5 ns | through |
| gate as built, largest step 1 ns | through |

So the decoupling no longer stalls the converter runs, but an ideal 30 ohm in the comparators' supply is enough to stop this flash run at its 10 ns largest step, whatever the decoupling. The 10 ns step is the listen-mode flash runs' own setting in benches/lib/converter.tcl (doc/mousa_core.md, Convergence of the converter runs), which halved their CPU against 1 ns.

## Next

The flash runs in listen mode at a largest step of 5 ns, as the listen-mode converter runs already take, then conv_corner at every corner and both modes with the gate of attempt 3 wired in again, which would be the fourth attempt. The deck of the stopped search run went through at 5 ns with the gate, but the trips and the CPU of a whole search at 5 ns have not been compared with 10 ns. Until it is made, powerdown_current stays at 641 nA, missed.
