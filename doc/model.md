# Real-number model

The model (model/mousa_model.sv) is real-number SystemVerilog around the controller RTL itself, so the model and the transistors share one sequence. It runs in Icarus. Every analog block is an equation of a few lines, and every number in those equations comes from a block simulation of the same corner and mismatch seed (benches/lib/blocks.tcl). model/tb_model.sv drives it with held levels or a coherent tone and writes its codes.

## Equations

Voltages are differential unless named otherwise, in volts. The input and its slope belong to the rising clock edge on which sample falls.

| block | model | parameters |
|---|---|---|
| sampler, array branch | held = offset + gain·vin + second·vin² + third·vin³ − track_delay·dvin/dt | offset, gain, second, third, track_delay |
| sampler, hold branch | held_flash = vin − hold_delay·dvin/dt, its static error is in the trips | hold_delay |
| top plates | topp = top_cm + held/2, topn = top_cm − held/2 | top_cm |
| coarse comparator j | c_j = held_flash + n > trip_j, n gaussian | trip0..5, coarse_noise |
| array | a group switched down lowers its own top plate by its weight | weight_p0..10, weight_n0..10 (msb0..5, then lsb4..0) |
| fine comparator | f = topp − topn − offset(cm) + n > 0, offset interpolated in cm = (topp + topn)/2 | fine_cm0..2, fine_offset0..2, fine_noise |
| decision time | t = t1 + tau·ln(1 mV / overdrive) | coarse_t1, coarse_tau, fine_t1, fine_tau |

A decision that takes longer than the clock's high phase is lost at the comparator's reset, and its SR latch keeps the decision before it, so a late decision is late in the model too. The noise is drawn with $dist_normal from the +seed of the run.

The parameter file holds one `name value` pair a line. The model stops on a missing, repeated or unknown name, so a stale file cannot run. With no file the parameters are ideal and noiseless, which the logic bench uses.

## Characterisation

A whole-converter trip search costs far more than a model run may, so each parameter comes from the cheapest simulation that gives it. Every deck goes through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the extracted array.

| deck | gives | CPU s at tt / slow / fast, sample 1 |
|---|---|---|
| flash run: the converter's deck head (pin cells, samplers, ladder, six comparators, array loads), a warm-up decision at mid-scale, then one decision at each nominal threshold, 2.5 cycles apart, largest step 5 ns (10 ns in listen mode) | each comparator's latch reading at its threshold, hold-to-tap common mode, tap pairs, top plates at seven inputs | 19.0 / 19.2 / 17.6 |
| three lone coarse comparators (outer, middle and inner tap pairs, the drawn cell extracted alone) on 1 pF holds, six offsets of ±1, ±3 and ±8 LSB | the latch reading against overdrive, decision time | 3.8 / 3.6 / 3.5 |
| lone fine comparator on its two array sides, six bisection steps over ±32 mV at 400, 100 and 20 mV common mode, then 1 mV and 10 mV above the offset | fine offsets, decision time | 4.0 / 3.9 / 3.7 |
| fine_noise and coarse_noise decks (.noise) | comparator noise estimates | 0.9 + 0.9 / 0.9 + 0.9 / 0.8 + 0.8 |
| array at its operating point with a small signal on vrefp | unit capacitances with this seed's mismatch, attenuation of each side | 1.1 / 1.3 / 1.3 |
| two samplers with their loads, a rest input and two ramps of either sign | tracking delay of each branch | 0.7 / 0.6 / 0.6 |

The CPU column is from the model_sndr runs of a clean-clone run before the comparators were drawn, with eight runs sharing the machine, when a whole run, the tone on the model included, took 29.7 to 39.6 CPU s over the 61 runs. In the clean-clone run on the drawn comparators the same machine kind ran slower (a 4 MS/s conversion cost 52.6 to 64.2 CPU s against 27.7 to 30.8), and a whole run took 57.8 to 94.6 CPU s, about 20 to 32 s at the 20 s a conversion that the budget counts in. With the supply gate of the fourth power-down attempt the flash run took longer, and a clean-clone run with the gate gave 34.1 to 42.6 s (doc/power_down.md).

- The flash run draws its mismatch exactly as the trip search of conv_typ and conv_corner, because it uses the same deck head, so its comparators are the same sample. A lone comparator draws other numbers, so it gives only the shape of the latch reading against overdrive. Its own zero is taken out, and the flash comparator's reading is placed on that curve to give its trip. The lone comparator is the bank's own drawn cell, extracted alone without the hold and tap lines, so its latch carries the same wiring as the bank's.
- The latch reading is the differential output of the latch at the moment its common mode has fallen to 85% of the supply. It carries the latch's own offset. Our first choice, the difference of the preamplifier drains 0.8 ns after the clock, left the latch out and missed the trip search by up to 1.56 LSB in three samples at tt; the latch reading missed it by 0.71 LSB at most in the same samples (the trip search resolves ±0.25 LSB).
- The first decision of any run comes out of the operating point and read 0.2 LSB off in the flash run, so every run starts with a decision that is not used.
- The held value against input is fitted as a cubic to the top plates at the seven inputs of the flash run, whose array loads are lumped cap_cmim. The tracking delay comes from ramps at the steepest slope of a −1 dBFS tone at 1.99 MHz.
- The fine comparator's noise and the coarse comparators' noise are .noise estimates of the preamplifier over its integration time. ngspice has no periodic noise analysis, so every figure that uses them says so.

## Checks

- model_agreement: conv_typ converts its sixteen inputs on the transistors and on the model, noiseless, with the parameters characterised in the same run, and prints model_diff_lsb.
- model_trips_typ and model_trips_corners (own rows): the redundancy hides a wrong model trip from model_diff_lsb, so conv_typ and every conv_corner run print the model's trips beside those of the trip search, and the largest difference must stay within 1 LSB.
- model_sndr: 4096 codes of a tone in bin 2039 (1.991 MHz) at −1 dBFS, 20 seeds at each corner. The spectrum is benches/lib/spectrum.tcl (tcllib's DFT, tests in tests/spectrum_test.tcl).
- model_fine_noise_typ (own row): the fine comparator's noise estimate used by the model at tt, held to its 0.6 mV budget. The circuit fault tests/faults/fine_pair_slipped.patch draws the input pair 0.3 um wide for 3 um and moves it from 0.54 to 0.78 mV, so one model run catches it. The fault moves the model and the transistors alike, so model_agreement could not catch it.
- conv_sine (make sine, outside CI): 64 codes of a 1.9375 MHz tone on the transistors at tt against the same tone on the model.

## Failures met

| failure | cause | fix |
|---|---|---|
| every seed gave the same SNDR, that of an ideal quantiser | Icarus compared the parameter names of a `case` on strings as vectors of the wrong width, printed VVP ERROR and went on with ideal parameters | the names are matched with an if chain, and a model run fails on any ERROR or FATAL line in its log |
| the held levels of model_agreement came one conversion late | the driver changed vin on the falling edge of sample, the same time step in which the model reads it | the driver changes the level as cclk rises, half a cycle clear of the sampling edge |
| model trips up to 1.56 LSB from the trip search | the preamplifier drains leave out the latch's own offset | the latch reading at its common-mode fall (0.71 LSB at most in the same samples) |
| the first decision of the flash run read 0.2 LSB off | it comes out of the operating point, not out of a previous decision | a warm-up decision at mid-scale ahead of the six |
| model trips 0.16 to 0.94 LSB below the trip search at tt, once the bank was drawn | the lone comparator was the schematic, and the drawn latch moves the decision by about 3 mV after the reading | the lone comparator is the drawn cell, extracted alone (0.40 LSB in a conv_corner run at tt that had read 0.57 LSB) |
| model trip 1.03 LSB from the trip search at fast, seed 2, in a clean-clone run | that comparator tripped 7.25 LSB from nominal, and the lone curve, read at ±1 and ±3 LSB, was extrapolated to it | the lone curve reads ±8 LSB as well (0.50 LSB for the same trip; model_trips_typ 0.587 and model_trips_corners 0.715 LSB in the clean-clone run) |
| one model_sndr run (tt, seed 4) failed in a clean-clone run | its lone fine deck stalled on a time step, and the retry put its tighter charge tolerance before a `* STIMULUS` line that only the converter's decks have | the retry puts the tolerance under the title line of any deck (converter::tightened, with tests) |
| a lone coarse curve fell between two offsets at one seed | the latch was read 1 ns after the clock, where the inner comparators had only started to regenerate | the reading is timed by the latch's own common mode |
| the fine decision time had no crossing at slow | the 6 ns transient ended before a 1 mV decision at slow | 14 ns, still within the 12.5 ns half cycle after the clock edge at 2 ns |
| the lone fine deck failed at fast, seed 2, in a clean-clone run once the bias was drawn, and with it three conv_corner runs and one model_sndr run | the drawn bias has more devices, so the comparator behind it drew other mismatch numbers for each seed, and seed 2 came to -15.5 mV at 20 mV common mode, the last step of the ±16 mV search, which the bench rejects as possibly outside it; over 20 seeds at fast the offset has 6.8 mV sigma at 20 mV | six bisection steps over ±32 mV, the same 0.5 mV resolution (-16.5 mV for that seed, model_sndr 48.06 dB) |
