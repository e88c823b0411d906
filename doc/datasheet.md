# MOUSA datasheet

MOUSA is an 8-bit subranged SAR ADC for IHP SG13G2 at 1.2 V, delivered as hard IP for the I/Q baseband of a low-power receiver. It converts at 4 MS/s from a 40 MHz clock, or at 500 kS/s from a 5 MHz clock in listen mode, and a power-down pin turns off its ladder and bias. A six-comparator flash gives the top three bits in one step and a 6-bit SAR loop over a 64-code window gives the rest, with 16 codes of overlap on either side of each coarse subrange, so coarse errors up to 16 codes are corrected without calibration.

Every figure below names the bench, the corner and the run that made it. Unless a row says otherwise it is from the clean-clone run of `.ci/run` (make check, then `signoff run` on the seven configurations). Every analog block is drawn, and the converter benches simulate the extracted array, comparator bank, fine comparator, samplers, ladder and bias. Only the top level's routes of sample, fclk and vbias carry estimated wire loads, until the core is drawn. A figure marked schematic comes from a run before the block was drawn. The model rows come from the real-number model, whose parameters are characterised at the same corner and seed (doc/model.md).

## Functions

- Differential input of 1.6 V peak-to-peak at 0.4 V common mode, sampled by two bootstrapped switches onto the top plates of a segmented cap_cmim array and onto a 1 pF flash hold.
- Conversion in ten clock cycles: sampling, a six-comparator flash, and six fine SAR steps. The code is 32 times the number of coarse comparators that are high plus the fine code.
- Two rates selected by listen: 4 MS/s at 40 MHz, and 500 kS/s at 5 MHz with a ladder of four times the resistance.
- Power-down by pd: the controller stops, and the ladder and the bias are opened.
- The controller (rtl/mousa_ctrl.sv) is synthesisable SystemVerilog for sg13g2_stdcell, placed and routed in the stock OpenROAD flow (flow/).

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground |
| vrefp, vrefn | input | 0.8 V and 0 V references |
| vinp, vinn | input | differential input, 1.6 V peak-to-peak at 0.4 V common mode |
| clk | input | 40 MHz at 4 MS/s, 5 MHz in listen mode |
| rst_n | input | asynchronous reset, active low |
| pd | input | power-down, high to sleep, synchronised inside |
| listen | input | high selects 500 kS/s, synchronised inside |
| dout[7:0] | output | output code, 0 at the negative full scale |
| valid | output | high for one clock cycle when dout holds a new code |

## Interface timing

| item | 4 MS/s | 500 kS/s |
|---|---|---|
| clock | 40 MHz | 5 MHz |
| conversion | 10 cycles, 250 ns | 10 cycles, 2 us |
| tracking | 2.5 cycles, 62.5 ns | 2.5 cycles, 500 ns |
| sampling instant | rising edge r2 of the conversion | same |
| latency, sampling instant to dout | 7 cycles | 7 cycles |
| dout and valid | change after the rising edge r9, settled 3 ns before the next rising edge | same |
| conversions with valid low after reset, pd falling or a listen change | 2 (0.5 us) | 1 (2 us) |
| pd before the clock stops | high for two rising edges | same |

- The input common mode must stay within 25 mV of 0.4 V. Each millivolt of common-mode error moves the outer coarse thresholds by 2 mV (0.32 LSB), and at 25 mV every trip keeps 3.9 LSB or more of its 16 LSB overlap at tt and slow, nominal and with two mismatch samples (conv_cm, `signoff sim benches/blocks.toml conv_cm --corner CORNER --at vcm=VOLTS`, and the same with `--samples 2`, doc/common_mode.md). Read against the 4-sigma coarse error budget, which two samples do not reach, the range is about 0.378 to 0.413 V. At 50 mV the outer thresholds move by the whole overlap, and codes next to them came out up to 4 LSB high (conv_cm_moved, tt, +50 mV).
- A change of listen is applied at the end of a conversion, and the clock rate may change while valid is low.
- pd is synchronised by two flip-flops. Once it has been high for two rising edges, the conversion in flight is abandoned, the ladder and bias are off, and the clock may stop. dout holds its last code.
- The controller's outputs meet the flow's SDC at the slow and fast Liberty with a 5% derate: the switch outputs 5 ns before the falling edge, the rest 3 ns before the rising edge, and c and f are read up to 6.5 ns after the falling edge (doc/mousa_ctrl.md).

## Key parameters

Minimum and maximum are over the tt, slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C) corners of the runs named.

| parameter | min | typ | max | unit | run |
|---|---|---|---|---|---|
| resolution | | 8 | | bit | |
| sample rate | | 4 / 0.5 | | MS/s | |
| input range, differential | | 1.6 | | V p-p | |
| input common mode | 0.375 | 0.4 | 0.425 | V | conv_cm, tt and slow, nominal and 2 samples (doc/common_mode.md) |
| supply | 1.08 | 1.2 | 1.32 | V | |
| temperature | -40 | | 85 | C | |
| code error after an endpoint fit, held inputs | | 0 | 1 | LSB | conv_typ, conv_corner |
| endpoint gain | | 1.025 | | code/LSB | conv_typ |
| SNDR at 1.99 MHz, -1 dBFS, model, 20 seeds a corner | 48.06 | 48.89 | 49.05 | dB | model_sndr |
| ENOB, model | 7.69 | 7.83 | 7.86 | bit | model_sndr |
| SFDR at 1.99 MHz, model | 63.1 | 70.1 | 71.9 | dB | model_sndr |
| power at 4 MS/s, vdd and vrefp | 16.3 | 21.7 | 31.5 | uW | conv_typ, conv_corner |
| power at 500 kS/s, vdd and vrefp | 3.19 | 4.70 | 8.10 | uW | conv_corner |
| current in power-down, clock stopped | | 12.5 | 640 | nA | power_down (tt on the schematic array and comparators, doc/mousa_core.md) |
| bias wake, the fine comparator's bias current within 10% of its settled value after pd falls | 0.113 | 0.153 | 0.153 | us | bias_wake (signoff/mousa_bias.toml, extracted bias) |
| controller power at 40 MHz, clock-gated, typical Liberty, activity of the routed netlist over a full-scale ramp | | 98.9 | | uW | flow, clean-clone run (doc/mousa_ctrl.md, Power) |
| controller power at 5 MHz, the same way | | 12.56 | | uW | flow |
| IP power at 4 MS/s, analog and controller | | 120.6 | | uW | conv_typ and flow |
| IP power at 500 kS/s, analog and controller | | 17.3 | | uW | conv_corner (listen 1) and flow |
| Walden figure of merit at 4 MS/s, analog / IP | | 23.9 / 133 | | fJ/step | power at tt, ENOB 7.83 of the model |
| Walden figure of merit at 500 kS/s, analog / IP | | 41.4 / 152 | | fJ/step | power at tt, ENOB 7.83 of the model at 4 MS/s |
| controller leakage, fast Liberty | | | 142 | nW | flow |
| controller area (die, placed and routed) | | 14,588 | | um2 | flow |
| array with drivers (drawn) | | 11,875 | | um2 | layout/cdac.tcl |
| comparator bank (drawn) | | 3,719 | | um2 | layout/comp_bank.tcl |
| fine comparator (drawn) | | 319.5 | | um2 | layout/comp_fine.tcl |
| sampler (drawn, placed twice) | | 1,023 | | um2 | layout/sampler.tcl |
| ladder (drawn) | | 6,794 | | um2 | layout/ladder.tcl |
| bias (drawn) | | 713 | | um2 | layout/bias.tcl |

The model's tone is -1 dBFS at the input and reads -0.8 dBFS in the codes, through the endpoint gain of 1.025 that the array's attenuation gives. The power rows count the analog supply and the references alone, as the specification sets them. The controller runs from the same vdd, and its power from the flow, mostly its 47 flip-flops, 10 clock gates and clock tree, is listed beside them with the IP's total. The Walden figure of merit is P / (2^ENOB fs), with the typical power and the model's typical ENOB near Nyquist at 4 MS/s, which no run gives at 500 kS/s. The power-down current leaves the controller out.

## Rows of the specification

| row | limit | figure | corner | from | run |
|---|---|---|---|---|---|
| conversion_typ: sixteen held inputs, endpoint fit | 1 LSB | 0 LSB | tt, 4 MS/s | transistors, every block extracted | conv_typ |
| conversion_corners: eight inputs across the coarse thresholds | 2 LSB | 1 LSB, the worst of 13 runs | tt, slow, fast, both rates, 2 samples | transistors, every block extracted | conv_corner |
| conversion_corners_monotonic | 0 | 0 in every run | as above | transistors, every block extracted | conv_corner |
| coarse_offset_sigma, untrimmed | 15 mV | 7.76 mV | slow, 40 samples | comparator 5 of the extracted bank | coarse_offset |
| fine_resolution, 1 mV at 0.4 V | 5 ns | 4.52 ns | slow | extracted fine comparator | fine_resolve |
| power_fast, 4 MS/s | 100 uW | 21.7 uW | tt | transistors, every block extracted | conv_typ |
| power_listen, 500 kS/s | 15 uW | 4.70 uW | tt | transistors, every block extracted | conv_corner, listen 1 |
| model_sndr, near Nyquist, 4 MS/s | 45 dB | 48.06 dB, the worst of 61 runs (fast, seed 2) | tt, slow, fast, 20 seeds | model | model_sndr |
| model_agreement, sixteen inputs | 1 LSB | 1 LSB, at 46.75 and 47.75 LSB | tt | model against transistors | conv_typ |
| array_linearity, drawn array alone | 1 LSB | 0.27 to 0.40 LSB over 8 samples a corner | tt, slow, fast, 8 samples | extracted array | array_weights (signoff/mousa_cdac.toml) |
| bank_offset_nominal, drawn bank alone, comparator 5 | ±15 mV | -6.67, -4.63 and -8.88 mV at tt, slow and fast | tt, slow, fast, no mismatch | extracted bank | bank_offset (signoff/mousa_bank.toml) |
| fine_resolution_drawn, drawn fine comparator alone | 5 ns | 4.52 ns | slow | extracted fine comparator | fine_resolve (signoff/mousa_fine.toml) |
| sampler_sndr_drawn, drawn samplers alone, -1 dBFS at 1.97 MHz, the lower of the top-plate and hold records | 60 dB | 62.96 dB | slow | extracted sampler, array and bank fixtures | sampler_sine (signoff/mousa_sampler.toml) |
| ladder_span_drawn, drawn ladder alone, worst threshold span error of both strings | 1 LSB | 0.443, 0.366 and 0.598 LSB at tt, slow and fast | tt, slow, fast | extracted ladder | ladder_taps (signoff/mousa_ladder.toml) |
| bias_wake_drawn, drawn bias alone, the fine comparator's bias current within 10% after pd falls | 0.5 us | 0.153, 0.113 and 0.115 us at tt, slow and fast | tt, slow, fast | extracted bias | bias_wake (signoff/mousa_bias.toml) |
| logic_bench | 0 | 0 failures in 2064 codes | RTL, no corner | clock-gated controller RTL in the model | logic |
| logic_reset | 0 | 0 unknown outputs | RTL, no corner | controller RTL | logic |
| flow_slack_slow, 5% derate | 0 ns | 0.286 ns | slow Liberty (1.08 V, 125 C) | routed layout | flow |
| flow_slack_fast, 5% derate | 0 ns | 0.096 ns | fast Liberty (1.32 V, -40 C) | routed layout | flow |
| flow_violations | 0 | 0 | | routed layout | flow |
| model_sndr_stretch (stretch) | 47 dB | 48.06 dB | tt, slow, fast, 20 seeds | model | model_sndr |
| powerdown_current (stretch), clock stopped | 150 nA | 640 nA, missed | fast | transistors, every block extracted | power_down |

The project adds rows of its own in signoff/mousa.toml, all met in the same run: split_pairs_typ and split_pairs_corners 0 (every input pair crossed its trip in the whole converter), wrong_groups 0 (dac_steps, tt), top_plate_atten 2.87% (the array's six-group step through the controller with the extracted fine comparator and samplers, at fast, at most 3%), model_trips_typ 0.633 LSB and model_trips_corners 0.976 LSB (the model's coarse trips against the trip search of the same run, at most 1 LSB), and model_fine_noise_typ 0.52 mV (the fine comparator noise estimate that the model uses at tt, at most 0.6 mV). The configurations of the drawn sampler, ladder and bias hold rows of the project's own, all met: sampler_skew 0.067 ns at slow, sampler_droop 0.224 LSB at fast and top_wiring 0.857 fF; ladder_span_drawing 0.598 LSB at worst (within 0.7), ladder_tap_common_mode 0.68 mV at worst (within 1) and ladder_tap_settling 35.5 ns at slow (within 50); bias_current_slow 8.726 uA (at least 8.662). The eight planted faults were caught: stale_last_bit and gate_misses_pd by logic_bench, fine_tail_phase by fine_resolution and fine_pair_slipped by model_fine_noise_typ (each made alike in the schematic and the layout script, so the extracted comparator carries it), lsbp_reversed by wrong_groups, strapped_unit of the array and bank_taps_crossed of the bank by LVS, and ladder_unit_halved (one fast-string unit drawn at half its length) by ladder_span_drawn with 1.90 to 2.12 LSB, and by LVS as well.

The IP as delivered also holds the controller, which runs from the same vdd. Its flip-flops sit behind kit clock gates that open only on the edges where they can change, and it draws 98.9 uW at 40 MHz and 12.56 uW at 5 MHz on the typical Liberty, with the activity of its routed netlist simulated over a full-scale ramp at each rate (flow bench). The IP as a whole draws 120.6 uW (21.7 uW analog and 98.9 uW controller) at 4 MS/s and 17.3 uW (4.70 and 12.56 uW) at 500 kS/s, over the specification's 100 and 15 uW. This stands in signoff/pending (ip_power), with the controller's own rows ctrl_power_fast and ctrl_power_listen (70 and 9 uW), which six recorded attempts did not meet (doc/mousa_ctrl.md, Power).

Design budgets that are missed, none of them a row of the specification, stand in signoff/pending with their figures: the fine comparator's noise at fast (0.79 mV rms against 0.6 mV), its offset at fast (6.87 mV sigma at 20 mV common mode against the 4 mV target) and its power at fast, the coarse comparators' power and noise, the hold-to-tap common mode at the inner thresholds, and the CPU time of the converter benches. With the measured terms the coarse error budget adds up to 18.5 LSB against the 16 LSB of redundancy (doc/redundancy.md), although every converter row passes.

## Plots

![conv_typ transfer at tt](plots/conv_typ_tt.png)

The conv_typ transfer at tt with every block extracted (doc/plots/conv_typ.gp, data copied from the clean-clone run's conversions.txt). The sixteen inputs sit half an LSB either side of each measured coarse trip point, at 127.5 and 128.5 LSB, and near both ends. The open circles are the model's codes of the same inputs, characterised in the same run. Fourteen equal the transistors' code, and the two about the first trip, at 46.75 and 47.75 LSB, read one code high (model_agreement, 1 LSB).

![model spectrum](plots/model_spectrum.png)

The model spectrum of the worst corner and seed, and the SNDR of every seed at each corner, from the model_sndr runs of the clean-clone run (doc/plots/model_plots.tcl writes the data, doc/plots/model.gp draws it).

![model SNDR over seeds](plots/model_sndr_seeds.png)

## Near-Nyquist tone on the transistors

`make sine` (conv_sine of benches/blocks.toml, tt, outside CI) converts 64 codes of a 1.9375 MHz tone at -1 dBFS (bin 31 of 64 at 4 MS/s) on the whole converter, then the same tone on the model with the parameters characterised in the same run. The figures below are from a run with the extracted array and the comparators as schematics, before the comparators were drawn, and were not run again on the drawn comparators.

| figure | transistors | model |
|---|---|---|
| SNDR (dB) | 50.2 | 48.8 |
| SFDR (dB) | 60.3 | 57.0 |

The model reads 1.5 dB lower. It adds the comparators' noise estimates, which a transient run on the transistors does not have, and 64 codes give a coarse estimate of either figure. Every model code lies within 1 LSB of the transistor code of the same sample (model_diff_lsb 1). Against the ideal code of the input at its clock edge the transistor codes differ by up to 5 LSB, which holds the endpoint gain of 1.025 (up to 2.9 LSB at the peaks) and the sampling instant, about 2 ns before the clock edge once the tracking delay is counted (up to 2.8 LSB where the tone is steepest). The run took 1,686 CPU s, 19.4 uW.

## Layout

![cdac layout](plots/cdac_layout.png)

The array with its 22 drivers and input buffers is 180.2 by 65.9 um (11,875 um2). It signs off alone in signoff/mousa_cdac.toml with no DRC error, an LVS match and array_linearity within 1 LSB (doc/cdac.md).

![comparator bank layout](plots/comp_bank_layout.png)

The bank of six coarse comparators is 99.9 by 37.2 um (3,719 um2): one comparator drawn once with its input quad common-centroid and placed six times, under shielded hold lines and the six tap lines. It signs off alone in signoff/mousa_bank.toml with no DRC error, an LVS match and bank_offset_nominal within ±15 mV (doc/comp_bank.md).

![fine comparator layout](plots/comp_fine_layout.png)

The fine comparator is 13.8 by 23.15 um (319.5 um2), its input pair in fingers common-centroid with dummies and the rest mirrored about the pair's axis. It signs off alone in signoff/mousa_fine.toml with no DRC error, an LVS match and fine_resolution_drawn within 5 ns (doc/comp_fine.md).

![sampler layout](plots/sampler_layout.png)

The sampler is 27.65 by 37 um (1,023 um2), drawn once and placed twice: the 1 pF hold capacitor above, the bootstrap capacitor and the switches below, the top and hold switches side by side on one 5.9 um boost strap under a vss shield. top leaves on TopMetal1 at the bottom edge with 0.86 fF of wiring, hold on Metal4 at the top edge. It signs off alone in signoff/mousa_sampler.toml with no DRC error, an LVS match and sampler_sndr_drawn, with the project's own rows on skew, droop and the top node's wiring (doc/sampler.md).

![ladder layout](plots/ladder_layout.png)

The ladder is 96.8 by 70.2 um (6,794 um2): both strings side by side from one rhigh unit of 2 by 7.1 um, a row of dummy units above and below, the tap pass gates and the six decoupling capacitors to the right, and the taps on Metal4 at the right edge in the order of the bank's tap lines. It signs off alone in signoff/mousa_ladder.toml with no DRC error, an LVS match and ladder_span_drawn, with the project's own rows on the span, the tap common mode and the tap time constant (doc/ladder.md).

![bias layout](plots/bias_layout.png)

The bias is 40.75 by 17.5 um (713 um2): the decoupling and the wake reservoir capacitors side by side with the devices and the rhigh string under them, and vbias leaving at the left edge between two vdd lines. It signs off alone in signoff/mousa_bias.toml with no DRC error, an LVS match and bias_wake_drawn, with the project's own row on the settled current (doc/bias.md).

The extracted netlists of all six replace their schematics in every converter bench.

## Block figures

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| tracking time constant, array / hold, extracted sampler (ns) | 2.63 / 2.62 | 4.19 / 4.14 | 2.02 / 2.03 | sampler_track, stand-in array |
| tracking error 55 ns after a full-scale step, extracted sampler (LSB) | 0.00002 | 0.0084 | 0.0008 | sampler_track |
| sampler held SNDR at 1.97 MHz, -1 dBFS, the lower record, extracted (dB) | 76.81 | 62.96 | 87.29 | sampler_sine (signoff/mousa_sampler.toml; slow in the clean-clone run) |
| hold against array sampling skew, extracted (ns) | 0.052 | 0.067 | -0.017 | sampler_sine (signoff/mousa_sampler.toml; slow in the clean-clone run) |
| droop of the held top plate over 2 us, extracted (LSB) | | | 0.224 | sampler_droop (signoff/mousa_sampler.toml), clean-clone run |
| array attenuation, extracted, with the comparator's input devices (%) | 2.38 to 2.41 | 2.19 to 2.22 | 2.62 to 2.65 | array_weights, 8 samples |
| six-group step lost to the top plate, through the controller, every block extracted (%) | 2.57 | | 2.87 | dac_steps, clean-clone run |
| ladder span error, worst of both strings, extracted (LSB) | 0.443 | 0.366 | 0.598 | ladder_taps (signoff/mousa_ladder.toml), clean-clone run |
| ladder tap pair mean against 0.4 V, worst, extracted (mV) | 0.680 | 0.648 | 0.624 | ladder_taps, clean-clone run |
| slowest ladder tap time constant, extracted (ns) | 14.6 | 35.5 | 8.8 | ladder_taps, clean-clone run |
| ladder power from vrefp, fast / listen string (uW) | 7.79 / 1.95 | 5.38 / 1.34 | 11.8 / 2.95 | ladder_taps |
| bias wake, the fine comparator's bias current within 10% after pd falls, extracted (us) | 0.153 | 0.113 | 0.115 | bias_wake (signoff/mousa_bias.toml), clean-clone run |
| fine comparator bias current, settled, extracted bias (uA) | 16.48 | 8.726 | 30.46 | bias_wake |
| fine comparator noise (mV rms, .noise estimate, extracted) | 0.52 | 0.33 | 0.78 to 0.79 | model_sndr, clean-clone run, 20 seeds at slow and fast |
| coarse comparator noise at the +208 LSB pair (mV rms, .noise estimate, drawn comparator alone) | 2.32 to 2.80 | 1.82 to 1.84 | 2.70 to 5.83 | model_sndr, clean-clone run, 20 seeds a corner |
| coarse comparator 5 offset in the drawn bank, no mismatch (mV) | -6.67 | -4.63 | -8.88 | bank_offset (signoff/mousa_bank.toml), clean-clone run |
| fine comparator offset, drawn, no mismatch, at 0.4 / 0.1 / 0.02 V common mode (mV) | -0.24 / -0.28 / -0.30 | -0.05 / -0.13 / -0.15 | -0.40 / -0.46 / -0.52 | fine_offset, no mismatch |
| fine comparator offset sigma at 0.4 / 0.1 / 0.02 V common mode, extracted (mV) | 3.96 / 4.28 / 4.78 | 3.25 / 3.50 / 3.52 | 5.26 / 6.30 / 6.87 | model_sndr, clean-clone run, the lone comparator of each of 20 seeds |
| fine comparator decision for 1 mV at 0.4 V, extracted (ns) | 2.02 | 4.52 | 1.14 | fine_resolve (signoff/mousa_fine.toml) |

Unless the run says clean-clone run or names another configuration, these block figures are from single runs of `signoff sim CONFIGURATION BENCH --corner CORNER` (benches/blocks.toml unless named), outside CI, on the drawn blocks. The fine offsets without mismatch were run on the schematic comparator before it was drawn, and were not run again.
