# Power-down current

The stretch row powerdown_current holds the vdd and vrefp current with pd high and the clock stopped under 150 nA at the fast corner (ff, 1.32 V, 85 C). The converter in the project gives 641 nA there (power_down, fast, in the clean-clone run; 646 nA before the array was drawn), nearly all of it leakage of blocks that stay powered in power-down (doc/mousa_core.md, section Power-down current). The row is printed as missed and gates nothing.

We tried a supply gate: a PMOS header from vdd, opened by pd_core, feeding a rail vdd_gated for the blocks that leak most, with a small NMOS that holds the rail at vss in power-down and a decoupling capacitor to carry the comparators' current at a clock edge. The comparators and the array keep their sizes and topology. Attempts 1 and 2 were run on a copy of the converter with the gate wired in, attempts 3 and 4 on the project itself with the gate as its own block. The gate met the row in attempt 4 and passed every row of a clean-clone run, but with it the converter runs stopped on time steps so often that the run took 246 CPU minutes against 169, more than CI can give on 2 cores. So the gate is not in the project, and the branch history keeps it (commits "Supply gate as its own block, wired into the converter for the third power-down attempt" and "Supply gate in the converter (fourth power-down attempt)", both reverted). The figures below come from the project's benches.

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

## Attempt 4

The gate of attempt 3 is wired in again, the listen-mode flash runs take a largest step of 5 ns instead of 10 ns, as the listen-mode converter runs already do, and the model's flash run takes 5 ns in both modes.

- power_down: 118.2 nA at fast (single run). Met.
- conv_corner, nominal, both rates at tt, slow and fast (`signoff sim signoff/mousa.toml conv_corner --corner C --at listen=0,1`): every 4 MS/s run went through with no retry. At 500 kS/s the tt run stopped on a time step in one flash run of six, at the same cclk edge and node as in attempt 3, and its retry with chgtol=1e-16 stopped there too.
- With a retry that also goes back to a largest step of 1 ns, the step that 5 ns was checked against, every run went through. Over nine 500 kS/s runs (nominal and two samples at each corner), 21 of 63 flash and converter runs needed it, 0 to 5 in a bench run, and the bench runs took 374 to 584 CPU s, 906 s where a converter run was retried and 1,180 s at tt nominal, against 397 to 431 s without the gate. Every run held error_lsb within 1 LSB with no reversal, every pair split, and model_trip_err_lsb at most 0.59 LSB.
- A clean-clone run of `.ci/run` with the gate and that retry ended in SIGNOFF PASS on both configurations, with powerdown_current 118.2 nA at fast (met), conversion_corners 1 LSB, power_fast 19.1 uW, power_listen 4.36 uW, model_trips_corners 0.735 LSB and model_sndr 48.1 dB. Eight of the fourteen converter runs needed the retry at least once, four of them in the whole-converter run, and conv_corner took 10,365 CPU s against 6,451 in the clean-clone run before it. The whole run took 246 CPU minutes and 48 minutes of wall time on 8 cores, where the run without the gate took 169 and 28. On 2 cores it would need over two hours.
- Not adopted: the stretch row gates nothing, and CI's cost binds the benches. The retry at 1 ns is not kept either, since without the gate the runs go through at their own steps.

## Next

The stalls come with any series resistance in the comparators' supply at a cclk edge (attempt 3), not with the decoupling. A gate whose rail is held by a larger decoupling right at the comparators, or a solver setting that gets through the edge at 5 ns, checked on the codes of every conv_corner run as the 5 ns converter step was, would let the gate in without the retries. Until then powerdown_current stays at 641 nA, missed, with 118 nA as the best figure of a gated converter.
