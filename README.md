# MOUSA

MOUSA is an 8-bit, 4 MS/s subranged SAR ADC in IHP SG13G2 at 1.2 V for the I/Q baseband of a low-power receiver, with a 500 kS/s listen mode and a power-down pin. It is released as open hard IP.

The differential input (1.6 V peak-to-peak at 0.4 V common mode, 6.25 mV a code) is sampled by two bootstrapped switches onto the top plates of a segmented cap_cmim array and onto a 1 pF flash hold. A bank of six dynamic comparators compares the held input with the taps of a rhigh ladder and gives the coarse code k in one step. The array then pulls k MSB groups of 16 units down on the P side and the rest on the N side, and a 6-bit SAR loop with a p-input comparator resolves a 64-code window. The output is 32k plus the fine code, so a coarse error of up to 16 codes is corrected without calibration. One conversion takes ten clock cycles.

```
 vinp ─┬─[sampler]── topp ──┬──[cdac P: 6 x 16Cu, 16 8 4 2 1 Cu, 1 Cu]── vrefp/vrefn
       │     └─ holdp ─┐    └──[comp_fine]── f ──┐
 vinn ─┴─[sampler]── topn ─┼─[cdac N: same]       │
             └─ holdn ─┤                          │
 vrefp ─[ladder: 6 taps]─┴─[comp_coarse x6]── c[5:0] ─┤
        [bias]── vbias ─> comp_fine                   │
 clk, rst_n, pd, listen ─[mousa_ctrl]<──────────────────┘
             └─> sample cclk fclk msbp/msbn[5:0] lsbp/lsbn[4:0] dout[7:0] valid
             └─> pd_core listen_core (to ladder and bias)
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone (make check, then `signoff run` on the seven configurations whole), at the corner named and from the bench named. mousa_bank, mousa_bias, mousa_cdac, mousa_fine, mousa_ladder and mousa_sampler ended in SIGNOFF PASS. mousa ended in SIGNOFF OPEN, because the controller's own power rows ctrl_power_fast and ctrl_power_listen miss and stand in signoff/pending; every row of the specification in it was met. Every analog block is drawn (layout/) and signed off alone in its own configuration, and the converter benches simulate all of them extracted: the array, the comparator bank, the fine comparator, the samplers, the ladder and the bias. Only the top level's routes of sample, fclk and vbias carry estimated wire loads (cparasitic), until the core is drawn. signoff labels the converter's rows "met on the schematic" because the testbenches' own kit cells (sg13g2_buf_1 at the pins, sg13g2_inv_1 as a load) are simulated from the kit's SPICE netlist. The model rows come from the real-number model (model/), whose parameters each run characterises at its own corner and seed (doc/model.md).

| row | limit | figure | run |
|---|---|---|---|
| conversion_typ | 1 LSB | 0 LSB | conv_typ, tt, every block extracted |
| power_fast | 100 uW | 21.7 uW | conv_typ, tt |
| conversion_corners | 2 LSB | 1 LSB, the worst of 13 runs | conv_corner, tt/slow/fast, listen 0 and 1, 2 samples |
| conversion_corners_monotonic | 0 | 0 in every run | conv_corner |
| power_listen | 15 uW | 4.70 uW | conv_corner, tt, listen 1 |
| coarse_offset_sigma | 15 mV | 7.76 mV | coarse_offset, slow, 40 samples, comparator 5 of the extracted bank |
| fine_resolution | 5 ns | 4.52 ns | fine_resolve, slow, extracted fine comparator |
| model_sndr, model_sndr_stretch | 45 dB, 47 dB | 48.06 dB, the worst of 61 runs (fast, seed 2) | model_sndr, tt/slow/fast, 20 seeds and tt nominal |
| model_agreement | 1 LSB | 1 LSB (two of sixteen inputs, 46.75 and 47.75 LSB) | conv_typ, tt, model against transistors |
| logic_bench, logic_reset | 0, 0 | 0 failures in 2064 codes, 0 unknown outputs | logic (Icarus), clock-gated controller |
| flow_slack_slow, flow_slack_fast, flow_violations | 0 ns, 0 ns, 0 | 0.286 ns, 0.096 ns, 0 | flow (OpenROAD), clock-gated controller |
| powerdown_current (stretch) | 150 nA | 640 nA, missed | power_down, fast |
| array_linearity | 1 LSB | 0.27 to 0.40 LSB over 8 samples a corner | array_weights, tt/slow/fast, extracted (signoff/mousa_cdac.toml, with DRC and LVS) |
| bank_offset_nominal | ±15 mV | -6.67, -4.63 and -8.88 mV at tt, slow and fast | bank_offset, tt/slow/fast, extracted bank without mismatch (signoff/mousa_bank.toml, with DRC and LVS) |
| fine_resolution_drawn | 5 ns | 4.52 ns | fine_resolve, slow, extracted fine comparator (signoff/mousa_fine.toml, with DRC and LVS) |
| sampler_sndr_drawn | 60 dB | 62.96 dB, the lower of the top-plate and hold records | sampler_sine, slow, extracted sampler with fixtures of the array and the bank (signoff/mousa_sampler.toml, with DRC and LVS) |
| ladder_span_drawn | 1 LSB | 0.443, 0.366 and 0.598 LSB at tt, slow and fast | ladder_taps, extracted ladder (signoff/mousa_ladder.toml, with DRC and LVS) |
| bias_wake_drawn | 0.5 us | 0.153, 0.113 and 0.115 us at tt, slow and fast | bias_wake, extracted bias with a fixture of the fine comparator's bias device (signoff/mousa_bias.toml, with DRC and LVS) |

The project's own rows of the same run: wrong_groups 0 (dac_steps, tt), top_plate_atten 2.87% (the six-group step of dac_steps at fast, against 3%), split_pairs_typ and split_pairs_corners 0 in every run, model_trips_typ 0.633 LSB and model_trips_corners 0.976 LSB (the model's coarse trips against the trip search of the same run), model_fine_noise_typ 0.52 mV (the fine comparator noise estimate at tt against its 0.6 mV budget), and ctrl_gate_level 0 (the routed controller against its RTL over a full-scale ramp at both rates). ctrl_power_fast and ctrl_power_listen hold the controller, clock-gated and measured from its routed netlist's own switching, to 70 and 9 uW. It draws 98.9 uW at 40 MHz and 12.56 uW at 5 MHz, so both rows miss and stand in signoff/pending with six recorded attempts (doc/mousa_ctrl.md, Power). With the analog rows the IP as delivered draws 120.6 uW at 4 MS/s and 17.3 uW at 500 kS/s, over the 100 and 15 uW of the specification (signoff/pending, ip_power). The configurations of the three blocks drawn last hold rows of their own too: sampler_skew 0.067 ns at slow (hold against top, within ±0.7 ns), sampler_droop 0.224 LSB at fast (within 0.25 LSB) and top_wiring 0.857 fF (within 1 fF) in mousa_sampler; ladder_span_drawing (within 0.7 LSB at every corner), ladder_tap_common_mode 0.62 to 0.68 mV (within 1 mV) and ladder_tap_settling 35.5 ns at slow (within 50 ns) in mousa_ladder; bias_current_slow 8.726 uA (at least the 8.662 uA of the fixture with which mousa_fine signs off) in mousa_bias. Every planted fault was caught: stale_last_bit and gate_misses_pd (logic, the second leaving pd_sync out of the clock gates' enables), lsbp_reversed (d_cosim wrapper), fine_tail_phase and fine_pair_slipped (circuits, each made alike in the schematic and the layout script), strapped_unit (array layout, by LVS), bank_taps_crossed (bank layout, by LVS) and ladder_unit_halved (one unit of the ladder's fast string drawn at half its length, by ladder_span_drawn, and by LVS as well, since netgen compares the summed length of the units between two taps). doc/datasheet.md gives every row with its corner and source, the key parameters and the plots.

## Verification cost

Each bench prints its CPU time (cpu_s). The table gives them from the clean-clone run of `.ci/run` on an 8-core machine, eight runs at a time.

| bench | runs | CPU s a run | CPU s in all |
|---|---|---|---|
| conv_corner, 4 MS/s | 6 | 546 to 602 | 3,426 |
| conv_corner, 500 kS/s | 7 | 533 to 660 | 4,093 |
| conv_typ, with the model on its sixteen inputs | 1 | 914 | 914 |
| model_sndr | 61 | 41.0 to 57.0 | 2,940 |
| coarse_offset, comparator 5 of the extracted bank | 40 | 7.1 to 11.9 | 340 |
| dac_steps (tt and fast), power_down, fine_resolve | 4 | 131, 123, 85, 11 | 349 |
| logic and flow (the flow with its gate-level runs and power reads) | 2 | 4, 109 | 113 |
| faults (stale_last_bit, gate_misses_pd, fine_tail_phase, fine_pair_slipped, lsbp_reversed, ladder_unit_halved; the array's and the bank's layout faults run LVS alone) | 6 | 4, 3, 9, 45, 108, 84 | 252 |
| array_weights (signoff/mousa_cdac.toml) | 24 | 8.2 to 10.6 | 219 |
| bank_offset, fine_resolve, ladder_taps, sampler_sine with sampler_droop and top_wiring, bias_wake (the other five configurations) | 13 | 0.0 to 30.0 | 143 |
| builds, make test, DRC, LVS, extraction and signoff itself | | | about 290 |
| whole `.ci/run` | | | 13,078 (218.0 CPU minutes) |

This machine was slower in this run than in the clean-clone run before it: a 4 MS/s conversion of the whole converter cost 34.9 to 40.3 CPU s (conversion_cpu_s) and one at 500 kS/s 37.3 to 43.8 s, where that run gave 23.5 to 25.5 and 25.9 to 28.6 s. Part of it is the design: the extracted sampler, ladder and bias make a conversion 17% dearer than the same blocks as schematics, side by side on one machine (doc/mousa_core.md). Every conv_typ and conv_corner run includes the model's block runs of its corner and seed (model_cpu_s, 37 to 58 s). `.ci/run` took 33.1 minutes of wall time and 218.0 CPU minutes. Scaled to the 20 s a conversion that the CPU budget of the architecture counts in, that is about 118 CPU minutes, or about 138 if the scale takes the conversion with these three blocks as schematics, against the ceiling of 150. On 2 cores of this machine it would need about 109 minutes, and on 2 cores of a machine twice as slow about 218, over CI's 120 (signoff/pending, budget_cpu). One conv_corner run (fast, 500 kS/s, sample 1) stalled in three flash runs and went through on retries (tight_runs 3), which took its flash runs from about 140 to 259 CPU s.

## Use

The main job converts the sixteen inputs of conv_typ at the typical corner on the transistors and on the model, and prints each input with its coarse code, output code, endpoint error and model code:

    make conv

It prints nothing until it ends. conv_typ took 15 minutes of one core (914 CPU s) with every block extracted, where a 4 MS/s conversion cost about 38 CPU s, so about 6 minutes where one costs 14 s and 24 where one costs 60 s.

The tests build the controller library and the GDS of the six drawn blocks, run our own measurement tests, the tests of the flow's scripts and the controller benches, and then `signoff run` on each configuration in signoff/ (the converter, the model, the controller's bench and flow, then the drawn comparator bank, bias, array, fine comparator, ladder and sampler, each alone):

    make check

`make conv CORNER=slow` runs the same job at another corner. `make sine` converts a near-Nyquist tone on the transistors and on the model (about half an hour of one core), `make logic` runs the controller benches and `make flow` the OpenROAD flow alone, and `make plots` redraws the committed PNGs from their data files. `signoff sim benches/blocks.toml BENCH --corner tt` runs the block benches (sampler_track, sampler_sine, cdac_settle, fine_noise, coarse_noise, fine_offset, coarse_lone, bank_offset, bank_offset_bisect, bias_wake, ladder_taps, ctrl_smoke, fine_memory), the wake run (wake, at slow), the memory run (memory, doc/memory.md), conv_sine, the convergence runs of the converter, and the input common-mode runs (conv_cm and conv_cm_moved, with `--at vcm=VOLTS`, doc/common_mode.md), which CI does not run. `signoff sim benches/crossings.toml BENCH --corner CORNER` runs them at the six crossed corners (doc/corners.md). A drawn block's own benches run in its configuration, for example `signoff sim signoff/mousa_ladder.toml ladder_taps --corner slow`.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It runs the benches at the corners of signoff/mousa.limits.toml and the limits files of the six drawn blocks (mousa_bank, mousa_bias, mousa_cdac, mousa_fine, mousa_ladder and mousa_sampler), copies of the locked limits, holds each figure to the specification, and for each drawn block also checks DRC and LVS and simulates the extracted netlist. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists what is not met or not built yet: the controller's power rows and the IP's power as delivered, the missed design budgets, each with its figure, and the layout of the whole converter. The stretch row powerdown_current is printed as missed by signoff itself.

Other tools used from the machine: ngspice 45 with the kit's OSDI models, Verilator (through `ngspice vlnggen`), Icarus Verilog, Magic, OpenROAD-flow-scripts with OpenROAD and Yosys ($FLOW_HOME), tcllib, Tcl 8.6 and the IHP SG13G2 kit under $PDK_ROOT. `.ci/run` installs make, Tcl and g++ from Debian and fails at once if a tool is missing, or if $PYTHON_EXE has no klayout module, which `make layout` uses to add the rhigh layers that Magic leaves out of its GDS (layout/lib/resistor_layers.py). `make plots` also needs gnuplot (Debian's gnuplot-nox), which CI does not use.

## Files

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block (comp_bank.sp holds six comp_coarse), and mousa_core.sp, the analog top level |
| rtl | mousa_ctrl.sv, its d_cosim wrapper and the Makefile that builds it |
| model | mousa_model.sv, the real-number model around the controller RTL, and tb_model.sv, its driver |
| layout | the Magic scripts of the drawn blocks, cdac.tcl (the array and its drivers), comp_bank.tcl (the six coarse comparators), comp_fine.tcl, sampler.tcl, ladder.tcl and bias.tcl, with their shared helpers and the GDS step for rhigh in lib/ (`make layout` writes build/CELL.gds) |
| flow | the controller's OpenROAD configuration, SDC and flow script, with tests of its scripts |
| benches | ngspice decks, the converter bench driver (conv.tcl), the model bench (model_sndr.tcl), the block characterisation (lib/blocks.tcl) and the measurement libraries |
| tb | Icarus benches of the controller around the model, and their runner |
| signoff | the configurations, the copies of the locked limits, and pending |
| tests | cases for our own measurements, their tests, and planted faults |
| doc | datasheet, block notes, model note, design review, redundancy table, crossed corners, power-down attempts, plots with their generators |
