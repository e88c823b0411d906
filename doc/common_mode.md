# Input common mode

The converter is specified at an input common mode of 0.4 V. The flash compares each held input with ladder taps between 0.15 and 0.65 V, and at the outer thresholds (48 and 208 LSB) only the two input devices whose gates sit near 0.15 V conduct. A common-mode error of the input therefore moves those thresholds by twice the error, 0.32 LSB a millivolt. The datasheet's earlier range of ±7 mV was taken from the coarse error budget (doc/redundancy.md) and was never run. We measured the range with the bench below.

## Bench

conv_cm is a command bench of benches/blocks.toml, outside CI (`tclsh benches/conv.tcl cm`). The common mode comes from `--at vcm=VOLTS`, which signoff passes as SIGNOFF_VCM. Each run works on the extracted array, comparator bank and fine comparator, with the samplers, the ladder and the bias as schematics, at 4 MS/s.

- The trips of the six coarse thresholds are found at 0.4 V on the flash alone, as conv_typ finds them (six runs over ±16 LSB).
- They are found again at the run's common mode, in seven runs over ±32 LSB, because the outer trips move by twice the error and 50 mV moves them by 16 LSB.
- The sixteen inputs of conv_typ are placed about the trips found at 0.4 V and converted on the whole converter at the run's common mode, in two runs of eight, because long converter runs stall more often. The inputs stay where the thresholds were at 0.4 V, so the run shows whether those codes stay right once the thresholds have moved.
- The model is not run.

Each run prints error_lsb (the largest code error after an endpoint fit, as conv_typ), reversals, each input's coarse code, each trip at 0.4 V and at the run's common mode (trip<j>_ref_lsb, trip<j>_lsb), their difference (trip<j>_move_lsb), the largest move with its sign and threshold (trip_move_lsb, trip_move_index), the hold-to-tap common mode at each decision of the last search run (hold_cm<j>_mv), the overlap margin of each trip (trip<j>_margin_lsb, the smallest as margin_lsb), tight_runs and cpu_s. Both trip searches end on the same quarter-LSB grid, so a move is read to ±0.5 LSB.

The overlap margin covers what the sixteen inputs cannot see. An input just above trip j takes coarse code j + 1, whose fine window starts at code 32(j + 1), and one just below takes code j, whose window ends at code 32(j + 2) - 1. We read the code of each trip from the run's endpoint line and take its distance to the nearer end of its window, in LSB of code. A nominal trip has 16 LSB on either side. A negative margin is a band of inputs next to that trip whose codes stop at the end of the window, so they come out wrong by up to the margin. The margin is also what is left for the coarse errors that a flash run does not hold, such as the comparators' noise (1.5 LSB at 4 sigma at tt) and the fine comparator's offset.

conv_cm_moved runs the same searches and places the sixteen inputs about the trips found at the run's own common mode, next to the ends of the fine window. It also prints unsplit_pairs, as conv_typ does.

## Results

Each row is one run of `signoff sim benches/blocks.toml conv_cm --corner CORNER --at vcm=VOLTS`, or of the same with `--samples 2` for samples 1 and 2 (seeds 1 and 2, the two samples that conv_corner draws), each with its own `--out` folder, at most four runs at a time on one machine. `tclsh doc/common_mode_table.tcl RUN_FOLDER ...` makes the table from each run's figures and conversions.txt. The largest trip move is signed, positive upward, and the margin is in LSB of code. No run had a reversal, and no run stalled (tight_runs 0).

| corner | sample | common mode (mV from 0.4 V) | error_lsb | largest trip move (LSB) | smallest overlap margin (LSB) | tight_runs | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | nominal | -50 | 0 | +16.00 (trip 0) | -0.70 (trip 5) | 0 | 1108 |
| tt | nominal | -25 | 0 | +8.00 (trip 0) | 7.50 (trip 5) | 0 | 1081 |
| tt | nominal | +25 | 0 | -8.00 (trip 0) | 4.51 (trip 0) | 0 | 1121 |
| tt | nominal | +50 | 0 | -16.00 (trip 0) | -3.69 (trip 0) | 0 | 1129 |
| tt | 1 | -50 | 0 | +16.00 (trip 0) | 0.33 (trip 0) | 0 | 1027 |
| tt | 1 | -25 | 0 | +8.00 (trip 0) | 8.24 (trip 4) | 0 | 1045 |
| tt | 1 | +25 | 0 | -8.00 (trip 0) | 6.34 (trip 1) | 0 | 1042 |
| tt | 1 | +50 | 0 | -16.00 (trip 0) | -1.64 (trip 5) | 0 | 1019 |
| tt | 2 | -50 | 1 | +16.00 (trip 0) | -4.29 (trip 5) | 0 | 1015 |
| tt | 2 | -25 | 1 | +8.00 (trip 0) | 3.91 (trip 5) | 0 | 1072 |
| tt | 2 | +25 | 1 | -8.00 (trip 0) | 6.05 (trip 0) | 0 | 1056 |
| tt | 2 | +50 | 1 | -16.00 (trip 0) | -2.15 (trip 0) | 0 | 1019 |
| slow | nominal | -50 | 1 | -16.50 (trip 5) | -0.19 (trip 5) | 0 | 1125 |
| slow | nominal | -25 | 1 | +8.00 (trip 0) | 7.72 (trip 4) | 0 | 1148 |
| slow | nominal | +25 | 1 | -8.00 (trip 0) | 5.02 (trip 0) | 0 | 1101 |
| slow | nominal | +50 | 0 | -16.00 (trip 0) | -3.18 (trip 0) | 0 | 1124 |
| slow | 1 | -50 | 1 | +16.00 (trip 0) | -0.09 (trip 4) | 0 | 1083 |
| slow | 1 | -25 | 1 | +8.00 (trip 0) | 6.55 (trip 4) | 0 | 1186 |
| slow | 1 | +25 | 1 | -8.00 (trip 0) | 6.07 (trip 1) | 0 | 1184 |
| slow | 1 | +50 | 1 | +16.50 (trip 5) | -2.09 (trip 1) | 0 | 1094 |
| slow | 2 | -50 | 0 | +16.00 (trip 0) | -3.26 (trip 5) | 0 | 1058 |
| slow | 2 | -25 | 0 | +8.00 (trip 0) | 4.94 (trip 5) | 0 | 1164 |
| slow | 2 | +25 | 0 | -8.00 (trip 0) | 6.56 (trip 0) | 0 | 1206 |
| slow | 2 | +50 | 0 | -16.00 (trip 0) | -1.64 (trip 0) | 0 | 1104 |

Four more runs check the bench itself, each of `signoff sim benches/blocks.toml BENCH --corner CORNER --at vcm=VOLTS` without mismatch:

| bench | corner | common mode (mV from 0.4 V) | error_lsb | smallest overlap margin (LSB) | cpu_s |
|---|---|---|---|---|---|
| conv_cm | tt | 0 | 0 | 12.71 (trip 0) | 936 |
| conv_cm | slow | 0 | 1 | 13.22 (trip 0) | 981 |
| conv_cm_moved | tt | +25 | 1 | 4.51 (trip 0) | 937 |
| conv_cm_moved | tt | +50 | 4 | -3.69 (trip 0) | 937 |

- At 0.4 V both searches find the same trips (every move 0), so the wider second search reads no move of its own. The slow run converts with error_lsb 1 at 0.4 V too, so the 1 LSB of the slow runs above does not come from the common mode.
- conv_cm_moved at +50 mV converts the input just above trip 0 (31.25 LSB) to code 32, 4 LSB above the endpoint line, and the input just above trip 1 (64.25 LSB, margin -1.86) 2 LSB high. A negative margin is therefore a real code error, about as large as the margin says. At +25 mV every code is within 1 LSB and every input pair crossed its own trip (unsplit_pairs 0).

## Trip moves

The moves are linear in the common mode. At tt without mismatch (from the nominal runs above, in LSB):

| threshold (LSB) | 48 | 80 | 112 | 144 | 176 | 208 |
|---|---|---|---|---|---|---|
| -50 mV | +16 | +12.5 | +4 | -4 | -12 | -16 |
| -25 mV | +8 | +7 | +2 | -2 | -6.5 | -8 |
| +25 mV | -8 | -7 | -3 | +2.5 | +7 | +8 |
| +50 mV | -16 | -15 | -6 | +5 | +14.5 | +16 |

- The outer thresholds move by 0.32 LSB a millivolt within the ±0.5 LSB of the reading, twice the common-mode error, as the architecture predicts. A higher common mode spreads the thresholds apart and a lower one draws them together.
- The thresholds at 80 and 176 LSB move almost as much (0.24 to 0.30 LSB a millivolt). Their taps sit at 0.25 and 0.55 V, and the device at 0.55 V conducts little, so the comparator again reads mostly one hold node against one tap.
- Only the two inner thresholds, where all four devices conduct, reject most of the common mode (0.08 to 0.12 LSB a millivolt).
- The hold-to-tap common mode of the last search run follows the input's common mode within 2.5 mV (for example -51.9 and 50.0 mV at 48 LSB for -50 and +50 mV), so the move is the comparator's, not the sampler's.

## Range

- At ±25 mV every run converted its sixteen inputs within 1 LSB, with no reversal, and every trip kept 3.9 LSB or more of its overlap. We give the input common-mode range as 0.375 to 0.425 V from these runs.
- The margin left at 25 mV covers what two mismatch samples show, not the 4-sigma coarse error budget. That budget still needs 8.5 LSB beside the trips that a run measures (coarse offset 4.97, fine offset 2.02 and coarse noise 1.50 LSB, doc/redundancy.md), and the nominal margin falls to 8.5 LSB at about +13 mV at tt (+14 mV at slow), where trip 0 (48 LSB) comes nearest the start of its window. Below 0.4 V trip 5 (208 LSB) binds, at about -22 mV at both corners. Read against that budget the range is about 0.378 to 0.413 V.
- The fast corner, the 500 kS/s rate and more than two samples were not run.

## Failure at ±50 mV

At ±50 mV the outer thresholds move by 16 LSB, the whole overlap, and the converter misses. The sixteen inputs still convert within 1 LSB, because they sit where the thresholds were at 0.4 V, but the smallest margin is negative in eleven of the twelve runs, down to -4.29 LSB (tt, sample 2, -50 mV), and 0.33 LSB in the twelfth.

- At +50 mV (tt, nominal) trip 0 moves from 46.75 to 30.75 LSB. Its code step on the endpoint line lies at 28.3, below code 32 where the window of coarse code 1 starts, so inputs from 30.75 to about 34.3 LSB take coarse code 1 and come out at code 32 where the line gives 28 to 31. conv_cm_moved converted 31.25 LSB to code 32, 4 LSB high.
- At -50 mV (tt, nominal) trip 5 moves from 205.75 to 189.75 LSB, whose code step at 191.3 lies 0.7 LSB below the window of coarse code 6, so inputs within 0.7 LSB above it come out one code high.
- The two ends differ because the trips at 0.4 V already lie 1.25 to 2.25 LSB below their nominal places and the array's endpoint gain of 1.025 stretches the codes away from mid-scale.

The cause is the coarse comparator. It is p-input, so at the outer thresholds and at 80 and 176 LSB the input device whose gate sits at 0.55 or 0.65 V conducts little, and the comparator reads one hold node against one tap. Its threshold then follows the absolute level of the hold, and the common mode moves it twice over.

We propose to reject the input common mode in the flash hold. Each hold capacitor samples the input on one plate while its comparator-side plate is held at a 0.4 V tap, added to the ladder midway between t35 and t45. At the sampling edge the switch to that tap opens first, which becomes the flash's sampling instant and must stay within 0.7 ns of the array's, and the input-side plates of the two holds are then shorted together. The hold pair then carries the differential input about the ladder's own 0.4 V, whatever the input common mode, at the cost of a second hold phase, the shorting switch and the attenuation that the hold node's parasitic adds, which the flash budget must absorb. Until then the range stays ±25 mV.
