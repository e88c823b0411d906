# Crossed corners

The locked corners move process, passives, supply and temperature together. Slow is ss with slow passives at 1.08 V and -40 C, and fast is ff with fast passives at 1.32 V and 85 C. We add six crossings inside the ranges of the specification (1.08 to 1.32 V, -40 to 85 C) in benches/crossings.toml, with the blocks, options and row benches of the project, and run each analog block's shortest bench once at each of them without mismatch.

| corner | MOS | vdd (V) | temp (C) | res, cap, hbt | what it stresses |
|---|---|---|---|---|---|
| slow_cold_low | ss | 1.08 | -40 | bcs | slow transistors with the smallest array and the lowest ladder resistance |
| fast_hot_low | ff | 1.08 | 85 | wcs | switch leakage at low supply, against the largest capacitors and the highest rhigh |
| fast_cold_high | ff | 1.32 | -40 | bcs | the most bias and ladder current, the largest comparator kick, the array smallest against its parasitic |
| slow_hot_high | ss | 1.32 | 85 | wcs | slow hot transistors with the largest capacitors |
| slow_nmos_fast_pmos | sf | 1.2 | 27 | typical | NMOS switches and latch against PMOS pairs and drivers |
| fast_nmos_slow_pmos | fs | 1.2 | 27 | typical | the opposite skew |

The passives of fast_cold_high and slow_hot_high are our choice. We took fast passives at ff, -40 C and 1.32 V, because fast passives give the smallest array capacitance against a comparator gate that does not shrink (the attenuation budget), and the lowest rhigh, so the most ladder and bias current. We took slow passives at ss, 85 C and 1.32 V, because slow passives give the largest capacitors and the highest rhigh there, so the longest time constants and the least bias current that this supply and temperature allow.

## Results

Every figure is from the schematic with estimated wire loads, as it stood before the array and the comparators were drawn (benches/crossings.toml now takes the extracted array), and the coarse rows from the lone comparator's deck, then named coarse_offset and now coarse_lone, with no mismatch samples, from `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0` with BENCH and CORNER as given, each into its own run folder. The budgets are those of the architecture (Architecture, Budgets), except the 0.4 V fine decision, which is the specification's fine_resolution row. Rows of benches/crossings.toml hold each budget at every crossing. All 36 runs were made twice, before and after the rows were added, with the same figures, and every row printed met in the second pass.

| figure | bench | budget | slow_cold_low | fast_hot_low | fast_cold_high | slow_hot_high | slow_nmos_fast_pmos | fast_nmos_slow_pmos |
|---|---|---|---|---|---|---|---|---|
| tracking time constant, array (ns) | sampler_track | 5.5 or less | 3.19 | 2.75 | 1.50 | 2.45 | 2.42 | 2.10 |
| array less hold branch (ns) | sampler_track | within 1 | 0.11 | 0.06 | 0.03 | 0.06 | 0.07 | 0.05 |
| tracking error after 55 ns (LSB) | sampler_track | 0.1 or less | 0.0009 | 0.0004 | 0.0001 | 0.00002 | 0.0001 | 0.00002 |
| droop over 2 us (LSB) | sampler_track | 0.25 at fast | 0.00001 | 0.156 | 0.0004 | 0.002 | 0.0004 | 0.006 |
| six-group settling to 0.1 LSB (ns) | cdac_settle | 10 or less | 3.38 | 1.73 | 1.62 | 3.56 | 2.06 | 2.90 |
| array attenuation (%) | cdac_settle | 3 or less | 2.97 | 2.69 | 2.96 | 2.69 | 2.82 | 2.81 |
| coarse offset, nominal (mV) | coarse_lone | within 31.9 (5.1 LSB) | 0.26 | 0.32 | 0.67 | 0.38 | 0.44 | 0.38 |
| coarse decision, 1 LSB (ns) | coarse_lone | 5 or less | 1.89 | 1.51 | 0.91 | 1.46 | 1.37 | 1.39 |
| fine decision, 1 mV at 0.4 V (ns) | fine_resolve | 5 or less | 2.92 | 1.86 | 1.13 | 1.89 | 1.77 | 1.78 |
| fine decision, 1 mV at 0.1 V (ns) | fine_resolve | 5 or less | 2.27 | 1.63 | 1.03 | 1.74 | 1.61 | 1.58 |
| fine decision, 1 mV at 0.02 V (ns) | fine_resolve | 5 or less | 2.26 | 1.62 | 1.02 | 1.73 | 1.60 | 1.56 |
| t65 - t15 against 0.5 V, fast string (mV) | ladder_taps | within 6.25 (1 LSB) | -3.78 | -2.28 | -2.67 | -3.12 | -2.58 | -3.01 |
| t65 - t15 against 0.5 V, listen string (mV) | ladder_taps | within 6.25 (1 LSB) | -3.26 | -1.85 | -2.13 | -2.67 | -2.11 | -2.53 |
| bias wake-up to 10% after pd falls (us) | bias_wake | 0.5 or less | 0.19 | 0.22 | 0.14 | 0.22 | 0.19 | 0.20 |

The bias wake-up to 10% must fall inside the 0.5 us that valid stays low after pd falls at 4 MS/s. The wake run at the slow corner (doc/mousa_core.md) shows that the codes after that blanking are right. The coarse offset without mismatch is held to the 5.1 LSB share of the redundancy that the coarse offset has. The sigma over mismatch is the locked row at the slow corner and was not rerun here.

Other figures of the same runs, which have no budget at these corners:

| figure | bench | slow_cold_low | fast_hot_low | fast_cold_high | slow_hot_high | slow_nmos_fast_pmos | fast_nmos_slow_pmos |
|---|---|---|---|---|---|---|---|
| tap common mode against 0.4 V, fast string (mV) | ladder_taps | -1.08 | -0.17 | -0.63 | -1.06 | -0.51 | -0.88 |
| fine comparator tail current (uA) | bias_wake | 13.9 | 14.2 | 21.7 | 17.4 | 16.8 | 16.0 |
| fine comparator power, 4 MS/s (uW) | fine_resolve | 3.04 | 4.15 | 5.61 | 5.68 | 4.53 | 4.39 |
| ladder power, 4 MS/s (uW) | ladder_taps | 8.86 | 7.16 | 8.88 | 7.15 | 7.79 | 7.78 |
| coarse kick at the off input (fC) | coarse_lone | 0.10 | -0.54 | -1.39 | -0.99 | -0.74 | -0.58 |

## Drawn sampler, ladder and bias

Once the ladder and the bias were drawn (the ladder with wider pass gates and one rhigh unit, the bias with its reservoir wake, doc/ladder.md and doc/bias.md), ladder_taps and bias_wake ran again at the six crossings on the extracted blocks, `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`. These figures replace the ladder and bias rows above. bias_wake now times the current of a fixture of the fine comparator's bias device rather than vbias.

| figure | bench | budget | slow_cold_low | fast_hot_low | fast_cold_high | slow_hot_high | slow_nmos_fast_pmos | fast_nmos_slow_pmos |
|---|---|---|---|---|---|---|---|---|
| t65 - t15 against 0.5 V, fast string (mV) | ladder_taps | within 6.25 (1 LSB) | -3.78 | -2.29 | -2.68 | -3.12 | -2.58 | -3.01 |
| t65 - t15 against 0.5 V, listen string (mV) | ladder_taps | within 6.25 (1 LSB) | -3.32 | -1.93 | -2.20 | -2.74 | -2.17 | -2.59 |
| worst span error, both strings (LSB) | ladder_taps | | 0.60 | 0.37 | 0.43 | 0.50 | 0.41 | 0.48 |
| worst tap pair mean against 0.4 V (mV) | ladder_taps | | 1.08 | 0.18 | 0.61 | 1.06 | 0.50 | 0.88 |
| slowest tap time constant (ns) | ladder_taps | | 23.1 | 17.0 | 11.6 | 17.0 | 14.6 | 14.6 |
| bias wake, fixture current within 10% (us) | bias_wake | 0.5 or less | 0.104 | 0.229 | 0.134 | 0.201 | 0.180 | 0.110 |
| fine comparator tail current (uA) | bias_wake | | 13.95 | 14.29 | 21.83 | 17.57 | 16.89 | 16.06 |

Every row of benches/crossings.toml that these benches feed was met. The tap pair mean exceeds 1 mV at slow_cold_low (1.08 mV) and slow_hot_high (1.06 mV), where the project's own row of signoff/mousa_ladder.toml, held at the locked corners only, would miss. It comes from the strings' end switches and the reference resistors, not from the drawing, which moves the taps by under 0.01 mV (doc/ladder.md). ladder_taps took 26.6 to 29.0 CPU s a run and bias_wake 0.7 to 0.8 s.

## Failures

No block stopped working or missed its budget at any crossing, so no circuit was changed. The closest margins are these:

- The array attenuation is 2.97% at slow_cold_low and 2.96% at fast_cold_high, against 3%. Both have the fast cap corner, as does the locked fast corner (2.97%). This is the open top-plate parasitic item, with the 12 fF stand-in for the comparator gate, and the crossings do not make it worse.
- The ladder span is 3.78 mV short at slow_cold_low, 0.6 LSB of the 1 LSB for ladder ratio, tap kick and injection. At the outer thresholds only the devices near 0.15 V conduct, so both outer comparators weigh a hold against t15, which stays within 1 mV of 0.15 V at every crossing.
- The fine comparator takes 5.7 uW at slow_hot_high and 5.6 uW at fast_cold_high, and the ladder 8.9 uW at the two cold bcs crossings, over their shares of the typical power budget. The power rows are at the typical corner only, and the locked fast corner already gives 6.4 uW and 11.8 uW.
- The droop at fast_hot_low is 0.156 LSB, under the 0.25 LSB held at the fast corner.

## Worst crossing for the converter

We picked slow_cold_low for one conv_corner run at 4 MS/s. Its comparators and tracking are the slowest of the crossings (fine decision 2.92 ns, coarse 1.89 ns, tracking 3.19 ns), and it also has the largest array attenuation (2.97%), the largest ladder span error (3.78 mV), the largest tap common-mode error (1.08 mV) and the largest kick on the conducting coarse input (0.53 fC). The locked slow corner is slower still, but its slow passives shrink the attenuation and ladder errors.

`signoff sim benches/crossings.toml conv_corner --corner slow_cold_low --at listen=0 --samples 0`, on the extracted array, without mismatch:

| figure | limit | slow_cold_low |
|---|---|---|
| error_lsb | 2 LSB (conversion_corners) | 0 |
| reversals | 0 | 0 |
| unsplit_pairs | 0 | 0 |
| trip errors (LSB) | | within ±0.25 at 48, 112, 144 and 208 LSB |
| gain of the endpoint line | | 1.028 |
| power_uw | | 17.8 |
| cpu_s | | 873 |

## CPU time

CPU seconds of one signoff sim run (user and system, ngspice and signoff together), over the six crossings and both passes:

| bench | CPU s a run | first pass, six crossings |
|---|---|---|
| bias_wake | 2.6 to 3.2 | 18 |
| ladder_taps | 5.8 to 6.7 | 39 |
| fine_resolve | 21.9 to 25.1 | 145 |
| coarse_lone | 22.7 to 25.5 | 148 |
| sampler_track | 103 to 137 | 784 |
| cdac_settle | 193 to 210 | 1,222 |
