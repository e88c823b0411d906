# Converter top level

mousa_core is the analog top level: two samplers, the array with its drivers, the ladder, the bias, the bank of six coarse comparators and the fine comparator. Every block is drawn (the array, the bank, the fine comparator, the samplers, the ladder and the bias), and every bench simulates their extracted netlists. Only the top level's own routes carry estimated wire loads (sample, fclk and vbias), until the core is drawn. Its ports are the IP's analog and supply pins plus the nets that the controller drives and reads. The controller is RTL (rtl/mousa_ctrl.sv) and runs in ngspice through d_cosim, so the benches place it beside mousa_core.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V and ground |
| vrefp, vrefn | input | 0.8 V and 0 V references |
| vinp, vinn | input | differential input, 0 to 0.8 V each at 0.4 V common mode |
| pd_core, listen_core | input | from the controller: ladder and bias off, listen string selected |
| sample, cclk, fclk | input | from the controller: sampler, coarse and fine comparator clocks |
| msbp0..5, msbn0..5, lsbp0..4, lsbn0..4 | input | from the controller: array groups pulled to vrefn when high |
| c0..c5, f | output | coarse and fine comparator decisions, held by their latches |

Coarse comparator j reads the tap pair (t15, t65) for j = 0 up to (t65, t15) for j = 5, so it trips at 48 + 32j LSB from the negative full scale.

## Converter benches

benches/lib/mousa_tb.sp places mousa_core with everything a user would connect: the supplies, the references through 50 ohm each, the input through 100 ohm a side, and the clock, rst_n, pd and listen through 50 ohm into a kit buffer each. The controller's inputs come from the comparator outputs through one kit buffer each, its own input stage. adc_bridge and dac_bridge models with explicit 20 ps and 100 ps edges stand for the controller's flip-flops at its boundary.

conv_typ and conv_corner are command benches (benches/conv.tcl, benches/lib/converter.tcl), because each needs several ngspice runs on one netlist. mousa_core holds the samplers, the ladder and the comparator bank in a subcircuit of their own, mousa_flash, so that the trip search can run on the flash alone.

- The trip search bisects every threshold at once on mousa_flash (benches/lib/flash_tb.sp). Each top plate carries a 0.83 pF cap_cmim to vrefp in place of its array half at rest, and each comparator output the controller's input cell. Ideal sources with the bridges' 100 ps edges drive sample and cclk, one decision every five cycles, with the converter's own timing about the sampling instant (2.5 cycles of tracking, cclk half a cycle later, the word read 1.25 cycles after sampling). Six runs over ±16 LSB about the nominal threshold, the whole window that the fine loop corrects, leave each trip within ±0.25 LSB. A trip outside the window fails the bench.
- conv_typ then converts sixteen inputs on the whole converter: half an LSB either side of each of its six measured trips, 127.5 and 128.5, 8.5 and 247.5. conv_corner converts eight, half an LSB either side of the measured trips of the 48, 112, 144 and 208 LSB thresholds. unsplit_pairs counts the trips whose two inputs took the same coarse code in the whole converter, so it shows where the flash alone found a trip that the converter does not have.
- The inputs follow the two conversions (4 MS/s) or the one conversion (500 kS/s) that valid stays low after reset, and each code is read only with valid high. A level between 20% and 80% of vdd on any bit fails the run.
- error_lsb is the largest difference between a code and the line through the codes of the two end inputs, rounded to a code. reversals counts codes that fall as the input rises. power_uw is the mean power from vdd and vrefp over the conversions read. Each run also prints the gain of the endpoint line, the highest top-plate voltage, each trip's error, the hold-to-tap common mode at each decision of the last search run, each input's coarse code, tight_runs, and its CPU time: cpu_s in all, flash_cpu_s for the search, and conversion_cpu_s, the CPU of the whole-converter run for each ten cycles of simulated time.
- Each conv_typ and conv_corner run then characterises the real-number model's blocks at its own corner, sample and rate (doc/model.md) and prints the model's six trips beside the trips of its search. model_trip_err_lsb, the largest difference, is held within 1 LSB by the rows model_trips_typ and model_trips_corners. conv_typ also converts its sixteen inputs on the model, noiseless, and prints model_diff_lsb, the largest difference between a model code and the transistor code of the same input (model_agreement). model_cpu_s is the CPU of that part, which conversion_cpu_s leaves out.
- conv_sine (benches/blocks.toml, `make sine`) converts 64 codes of a 1.9375 MHz tone at -1 dBFS on the whole converter at tt, then the same tone on the model with the parameters of the same run. It prints both SNDR figures and their difference, and the largest difference between a code and the ideal code of the input at its sampling instant.
- conv_cm (benches/blocks.toml) converts the sixteen inputs of conv_typ, placed about the trips found at 0.4 V, at another input common mode, and prints each trip's move from 0.4 V and its margin to the ends of the fine window (doc/common_mode.md).
- wake (benches/blocks.toml, slow corner) takes the controller through reset into power-down, stops the clock until 1.2 us, lets pd fall and restarts the clock. Four inputs follow the two blanked conversions and are converted again right after, once vbias has settled. wake_error_lsb is the largest difference between a code and its settled twin.
  On the clock-gated controller with the drawn array and comparators, `signoff sim benches/blocks.toml wake --corner slow` gave wake_error_lsb = 1, at the row's limit: the input of 20.5 LSB read 18 right after the blanking and 17 once settled, and the other three codes matched (372.7 CPU s, 16.6 uW). Earlier runs on the schematic comparators gave 0. doc/memory.md follows the first conversion after the blanking.
  With the drawn sampler, ladder and bias (the bias with its reservoir wake, doc/bias.md) the same run gave wake_error_lsb = 1 again: 150.5 LSB read 150 right after the blanking and 151 once settled, and 20.5, 100.5 and 230.5 LSB read 18, 100 and 233 both times (417.5 CPU s, 27.6 CPU s a conversion, 16.55 uW). Every input of this run lies half an LSB from a code edge, where a few microvolts decide the code, so a difference of one code does not show a slow wake. The bias's own row holds the wake (bias_wake_drawn, 0.113 us at slow).

power_down raises pd 1 ns after the r0 of the second conversion and stops the clock after two more rising edges, the least that the controller allows, then averages the vdd and vrefp current over the last 0.5 us of 3 us.

dac_steps converts the top and the bottom of the range once each and measures the step of the differential top plate at every edge that the timing table switches. Every P group goes down in the first conversion and every N group in the second, so a step of the wrong size or sign is a group switched out of order. wrong_groups counts them, and the row wrong_groups of signoff/mousa.toml holds it at 0. The planted fault tests/faults/lsbp_reversed.patch reverses the lsbp bits in the d_cosim wrapper, which is the order slip of the design review (R8).

## Simulation settings

| setting | reason |
|---|---|
| rshunt=1e12 | the top plates reach only capacitors, gates and off switches, and the kit's cap_cmim puts 55 mOhm in series with each of 128 units, so the operating point of the whole converter came out NaN; 1 TOhm draws 1 pA at 1 V, which moves a top plate by 2.5 uV over a 2 us conversion |
| xtrtol=7 | ngspice lowers trtol to 1 once XSPICE devices are in, which made the sixteen-input run take 11 minutes instead of 7; the codes were the same and the power 0.3% apart (below) |
| reltol=1e-4 | a run at 1e-3 moved codes by one LSB and power by 18% against 1e-4 (conv_typ at tt, below) |
| .tran step 1 ns | a 0.1 ns step capped every time step at 0.1 ns |
| largest step 10 ns in flash runs at 500 kS/s | the same trips as at 1 ns at half the CPU; the whole-converter runs keep 1 ns (below) |

## Failures met

| failure | cause | fix |
|---|---|---|
| operating point of the whole converter NaN | top plates with no DC path but 128 55 mOhm resistors into capacitors | rshunt=1e12 for every bench |
| ngspice "unknown subckt" in a command bench | a command bench's netlist holds only the kit cells that the listed blocks use, and the testbench used sg13g2_buf_2 | the testbench uses sg13g2_buf_1 |
| a conversion cost about 50 s of CPU | trtol of 1, a 0.1 ns step cap, and a warm-up of two conversions in every search run | xtrtol=7, 1 ns step, search runs read from the first conversion |
| codes one LSB high and power 22.1 uW at reltol 1e-3 | coarser truncation error on the top-plate steps | reltol stays at 1e-4 |
| the op of a flash run at reltol 3e-5 went through source stepping, and the bench failed it on the line "Dynamic gmin stepping failed" | the log check took every line with "failed" for a failure | a failed gmin or source step is no failure where a later stepping or ngspice's transient operating point finds the operating point (tests/converter_test.tcl) |
| the flash runs with mismatch found other trips than the converter | agauss draws in netlist order, and the converter bench placed four pin cells ahead of the flash | every deck starts with benches/lib/pins_tb.sp, so the flash draws the same numbers in both (checked by printing delvto of three flash devices in both decks at tt, sample 1); unsplit_pairs shows it in every run |
| the first wake run sampled two cycles early with valid low | d_cosim sees no falling edge of a reset that is low from time 0, so the controller came up unreset when the clock started after 1.2 us | the wake run clocks the controller through reset into power-down before it stops the clock |
| fine_resolve's .meas param figures read failed once the deck printed its CPU time | ngspice evaluates .meas param lines again after a control section's run, and they then fail | the figures are worked out with let in the control section |
| signoff run ended in error on two goals on unsplit_pairs | a goal reads only the figures of rows, not a bench's own figures | split_pairs_typ and split_pairs_corners are rows of signoff/mousa.toml, which take the runs of conversion_typ and conversion_corners |
| "timestep too small" at 2.0 us in the second search run of conv_corner at fast, listen 1, sample 1 (full signoff run) | gear with the default chgtol of 1e-14 C stalls on a fine comparator edge | a run that stalls is run again with chgtol=1e-16; conv prints tight_runs, the count of such runs. chgtol=1e-16 for every run cost 2.5 times the CPU time of a tt search run, and 1e-15 2.3 times; abstol=1e-11, itl4=100, maxord=2 and trtol 1 did not get through, and method=trap did, but we keep gear for every run |
| every converter command bench failed on "unknown subckt ... sg13g2_buf_1" once the sampler, ladder and bias were extracted | the extracted blocks are flat, so no block brought the kit cells of the testbench (pin buffers, the fine comparator's load) into the netlist any more | the command benches list sg13g2_buf_1 and sg13g2_inv_1 among their cells |
| a flash trip run at fast, 500 kS/s, sample 1, stopped on "timestep too small" on vrefp at 1.7 us in a clean-clone run with the drawn sampler, ladder and bias, and its retry with chgtol=1e-16 stopped there too | gear at the 10 ns largest step of listen-mode flash runs; the same deck got through at 5 ns and at 1 ns with the same decisions, and with method=trap | a run that stalls with both tolerances is run once more with its largest step halved (converter::shortened, with tests), and tight_runs counts both retries |

### Convergence of the converter runs

We ran conv_typ at tt three times with only reltol changed (conv_typ_reltol_3e-5, conv_typ_reltol_1e-4 and conv_typ_reltol_3e-4 of benches/blocks.toml, on the schematic array with its wire loads before the array was drawn). All three found the same six trips (48.25, 80.25, 112.25, 143.75, 175.75 and 207.75 LSB) and gave the same sixteen codes. Power was 18.70, 18.65 and 18.71 uW. So 1e-4 is converged on the codes, and we keep it. At 3e-4 the whole-converter run stopped on a time step at 2.48 us and went through only on its retry with chgtol=1e-16, which took its CPU time from 1,376 s to 2,575 s, so 3e-4 saves nothing.

conv_listen_step_1n and conv_listen_step_10n ran conv_corner at tt and 500 kS/s with the largest step at 1 ns and at 10 ns for every run. The six flash runs found the same trips (48.25, 112.25, 143.75 and 207.75 LSB) and took half the time at 10 ns. The whole-converter run at 10 ns stopped on a time step and had to be retried, so 10 ns is kept for the flash runs alone.

conv_listen_step_5n then ran the same bench with 5 ns for every run, beside conv_listen_step_1n, both at tt on the extracted array. They found the same trips and gave the same eight codes, 4.351 against 4.352 uW, and the whole-converter run took 29.7 against 40.4 CPU s a conversion with no retry. The listen-mode converter runs now take 5 ns steps. In the clean-clone run that followed, all seven conv_corner runs at 500 kS/s (tt nominal, and two samples at each of tt, slow and fast) gave the same codes and trips with 5 ns as the clean-clone run before it with 1 ns, at 29.3 to 31.5 CPU s a conversion against 41.3 to 47.3. One of them, tt sample 1, stopped on a time step and went through on its retry with chgtol=1e-16, as a 4 MS/s run at 1 ns also did in both clean-clone runs.

conv_typ_step_2n5 ran conv_typ at tt on the extracted array with the largest step at 2.5 ns. It gave the same sixteen codes as conv_typ_reltol_1e-4 on the same array and saved 4% of the CPU, so we keep 1 ns.

### Verification cost

The landed converter benches searched the trips with five whole-converter runs and blanked eight conversions at 4 MS/s. We now search on the flash alone and blank two, so a conv_corner run at 4 MS/s simulates 10.5 conversions of the whole converter where it simulated 35.5. The CPU of one run of each bench at tt, side by side on one 8-core machine (user CPU of `signoff sim ... --samples 0`, the landed version with its time-out raised so that it could finish):

| bench | landed (CPU s) | now (CPU s) | share | flash runs (CPU s) | CPU s a conversion |
|---|---|---|---|---|---|
| conv_corner, 4 MS/s | 1,927 | 802 | 42% | 195 | 57.8 |
| conv_corner, 500 kS/s | 2,389 | 1,029 | 43% | 210 | 86.4 |
| conv_typ | 2,977 | 1,340 | 45% | 298 | 56.5 |

The landed runs shared the machine with more runs than ours did, so their CPU time may read a little high. conv_typ's sixteen inputs and conv_corner's eight are the rows' own, so the whole-converter conversions that remain are two blanked ones, the inputs and the start-up, and the share stays above the third we aimed at (signoff/pending).

The drawn comparators add their wiring to every converter run. One conv_corner run at tt, 4 MS/s, without mismatch, with the comparators as schematics (their estimated wire loads already removed) and one with the extracted bank and fine comparator, side by side on one 8-core machine with other runs beside them (`signoff sim ... conv_corner --corner tt --samples 0 --at listen=0`, the schematic run from a copy of signoff/mousa.toml without the two layout keys):

| comparators | cpu_s | flash_cpu_s | model_cpu_s | conversion_cpu_s | power_uw | error_lsb | model_trip_err_lsb |
|---|---|---|---|---|---|---|---|
| schematic | 758 | 171 | 59 | 50.5 | 19.27 | 0 | 0.12 |
| extracted | 848 | 200 | 67 | 55.6 | 21.83 | 1 | 0.57 |

The extracted comparators cost 12% more CPU, mostly in the flash, and 2.6 uW more power, from their clock and latch wiring. In this pair the model's lone coarse comparator was still the schematic. With the drawn cell extracted alone in its place the model's trip error fell to 0.40 LSB in a third run of the same bench.

The reltol check reran the sixteen-input conversion of one conv_typ run at tt with reltol 1e-4 against 1e-3, both with xtrtol=7. Fourteen of the sixteen codes differed by one, one by two (144.25 LSB) and one not at all, and the endpoint error fell from 1 to 0 LSB. The same sixteen-input deck at reltol 1e-4 with trtol 1 gave the same sixteen codes as with xtrtol=7, and 18.71 against 18.65 uW.

The drawn sampler, ladder and bias add their wiring too, and the ladder now has 80 string units and 10 dummies of one rhigh unit where the schematic had 32 units of two sizes. One conv_corner run at tt, 4 MS/s, without mismatch, with these three blocks as schematics (their estimated wire loads removed, the drawn sizes) and one with all three extracted, side by side on one 8-core machine with two more converter runs beside them (`signoff sim ... conv_corner --corner tt --samples 0 --at listen=0`, the schematic run from a copy of signoff/mousa.toml without the three layout keys, in build/):

| sampler, ladder, bias | cpu_s | flash_cpu_s | model_cpu_s | conversion_cpu_s | power_uw | error_lsb | model_trip_err_lsb |
|---|---|---|---|---|---|---|---|
| schematic | 467.1 | 104.5 | 35.7 | 31.3 | 21.81 | 0 | 0.64 |
| extracted | 559.8 | 135.1 | 41.3 | 36.7 | 21.85 | 0 | 0.63 |

The three extracted blocks cost 20% more CPU in all, 29% more in the flash runs and 17% more a conversion, with the same codes and power within 0.05 uW. An hour earlier the same bench on the first schematics of these blocks, with fewer runs beside it, took 445.1 CPU s and 27.1 s a conversion. conv_typ at tt with every block extracted met conversion_typ with 0 LSB and power_fast with 21.73 uW, and model_agreement with 1 LSB: the model read 45 and 46 where the transistors gave 44 and 45 at 46.75 and 47.75 LSB, the two inputs about the first trip, and matched the other fourteen (849.6 CPU s, 33.5 s a conversion).

## Power-down current

power_down gave 12.5 nA at tt and 646 nA at fast on the array's schematic, 641 nA at fast on the extracted array, and 640 nA at fast on the extracted array and comparators (clean-clone runs), against the 150 nA of the stretch row. The ladder and the bias are open in power-down, so the rest is leakage at 85 C. A run with each block on its own supply at fast, pd high and every control low (a scratch deck, not kept in the project) split it as follows.

| block | leakage at fast (nA) |
|---|---|
| six coarse comparators | 334 |
| array drivers and their 22 input buffers | 130 |
| fine comparator | 55 |
| two samplers | 35 |
| ladder | 11 |
| bias | 7 |
| vrefp | 12 |

The comparators and the array's buffers take three quarters of it. A supply gate in front of them and the samplers gave 118 nA at fast and passed every row in a clean-clone run, but its converter runs stalled so often that CI took 246 CPU minutes against 169 without it, so it is not adopted (doc/power_down.md, four attempts).
