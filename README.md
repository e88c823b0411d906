# MOUSA

MOUSA is an 8-bit, 4 MS/s subranged SAR ADC in IHP SG13G2 at 1.2 V for the I/Q baseband of a low-power receiver, with a 500 kS/s listen mode and a power-down pin. It is released as open hard IP.

The differential input (1.6 V peak-to-peak at 0.4 V common mode, 6.25 mV a code) is sampled by two bootstrapped switches onto the top plates of a segmented cap_cmim array and onto a 1 pF flash hold. Six dynamic comparators compare the held input with the taps of a rhigh ladder and give the coarse code k in one step. The array then pulls k MSB groups of 16 units down on the P side and the rest on the N side, and a 6-bit SAR loop with a p-input comparator resolves a 64-code window. The output is 32k plus the fine code, so a coarse error of up to 16 codes is corrected without calibration. One conversion takes ten clock cycles.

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

Every figure below comes from one run of `.ci/run` on a clean clone (make check, then `signoff run` on both configurations whole), at the corner named and from the bench named. The converter benches simulate the extracted array (layout/cdac.tcl, signed off alone in signoff/mousa_cdac.toml) with the other blocks as schematics with estimated wire loads (cparasitic), and coarse_offset and fine_resolve simulate the comparators' schematics. The real-number model, the logic rows and the flow are not built (signoff/pending).

| row | limit | figure | run |
|---|---|---|---|
| conversion_typ | 1 LSB | 0 LSB | conv_typ, tt, extracted array |
| power_fast | 100 uW | 19.2 uW | conv_typ, tt |
| conversion_corners | 2 LSB | 1 LSB, the worst of 12 runs | conv_corner, tt/slow/fast, listen 0 and 1, 2 samples |
| conversion_corners_monotonic | 0 | 0 in every run | conv_corner |
| power_listen | 15 uW | 4.35 uW | conv_corner, tt, listen 1 |
| coarse_offset_sigma | 15 mV | 7.17 mV | coarse_offset, slow, 40 samples |
| fine_resolution | 5 ns | 3.95 ns | fine_resolve, slow |
| powerdown_current (stretch) | 150 nA | 641 nA, missed | power_down, fast |
| array_linearity | 1 LSB | 0.27 to 0.40 LSB over 8 samples a corner | array_weights, tt/slow/fast, extracted (signoff/mousa_cdac.toml, with DRC and LVS) |
| model_sndr, model_sndr_stretch, model_agreement | 45 dB, 47 dB, 1 LSB | not built | |
| logic_bench, logic_reset | 0, 0 | not built as rows | |
| flow_slack_slow, flow_slack_fast, flow_violations | 0 ns, 0 ns, 0 | not built | |

The project's own rows of the same run: wrong_groups 0 (dac_steps, tt), and split_pairs_typ and split_pairs_corners 0 in every run, so every input pair crossed its threshold in the whole converter. The wake run, outside CI (benches/blocks.toml, slow, on the array's schematic before it was drawn), gave wake_error_lsb 0: four codes right after the two blanked conversions that follow pd equal their settled twins. The supply gate that brought powerdown_current to 125 nA on a copy of the converter is not adopted yet (doc/power_down.md).

## Verification cost

The trip search runs on the flash alone and the controller blanks two conversions after a wake-up at 4 MS/s, so a conv_corner run simulates 10.5 whole-converter conversions where it simulated 35.5. Side by side with the landed benches on one machine, one run each at tt, the converter benches take 41 to 45% of their former CPU, short of the third aimed at (doc/mousa_core.md, signoff/pending).

CPU of the clean-clone run of `.ci/run` on an 8-core machine, each figure the CPU of the simulator runs as the bench prints it (cpu_s):

| bench | runs | CPU s a run | CPU s in all |
|---|---|---|---|
| conv_corner, 4 MS/s | 6 | 751 to 844, and 2,249 for one run retried after a time-step stall | 6,190 |
| conv_corner, 500 kS/s | 7 | 974 to 1,053 | 7,101 |
| conv_typ | 1 | 1,282 | 1,282 |
| coarse_offset | 40 | 17 to 24 | 822 |
| dac_steps | 1 | 173 | 173 |
| power_down | 1 | 134 | 134 |
| fine_resolve | 1 | 20 | 20 |
| faults (lsbp_reversed on dac_steps, fine_tail_phase on fine_resolve) | 2 | 180 and 15 | 195 |
| array_weights (signoff/mousa_cdac.toml) | 24 | 22 to 27 | 588 |
| builds, make test, DRC, LVS, extraction and signoff itself | | | about 200 |
| whole `.ci/run` | | | 16,704 |

One 4 MS/s conversion of the whole converter cost 54 to 61 CPU s on this machine (conversion_cpu_s), against the 20 CPU s of the machine that the plan's budget counts in. `.ci/run` took 50 minutes of wall time and 278 CPU minutes, which scale to about 99 CPU minutes on that machine against the budget of 110. On 2 cores of this machine the run would take about 140 minutes, over CI's 120, and about 50 minutes on 2 cores of the faster machine.

## Use

The main job converts the sixteen inputs of conv_typ at the typical corner and prints each input with its coarse code, output code and endpoint error:

    make conv

The tests build the controller library and the array's GDS, run our own measurement tests and the controller benches, and then `signoff run` on each configuration in signoff/ (the converter, then the drawn array):

    make check

`make conv CORNER=slow` runs the same job at another corner. `signoff sim benches/blocks.toml BENCH --corner tt` runs the block benches (sampler_track, sampler_sine, cdac_settle, fine_noise, fine_offset, bias_wake, ladder_taps, ctrl_smoke), the wake run (wake, at slow) and the convergence runs of the converter, which CI does not run. `signoff sim benches/crossings.toml BENCH --corner CORNER` runs them at the six crossed corners (doc/corners.md).

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It runs the benches at the corners of signoff/mousa.limits.toml and signoff/mousa_cdac.limits.toml, copies of the locked limits, holds each figure to the specification, and for the drawn array also checks DRC and LVS and simulates the extracted netlist. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row, cell and fault not met or not built yet, with its reason.

Other tools used from the machine: ngspice 45 with the kit's OSDI models, Verilator (through `ngspice vlnggen`), Icarus Verilog, Magic, Tcl 8.6 and the IHP SG13G2 kit under $PDK_ROOT. `.ci/run` installs make, Tcl and g++ from Debian and fails at once if a tool is missing.

## Files

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block, and mousa_core.sp, the analog top level |
| rtl | mousa_ctrl.sv, its d_cosim wrapper and the Makefile that builds it |
| layout | cdac.tcl, the Magic script that draws the array and its drivers (`make layout` writes build/cdac.gds) |
| benches | ngspice decks, the converter bench driver (conv.tcl) and its measurement library |
| tb | Icarus benches of the controller |
| signoff | the configurations, the copies of the locked limits, and pending |
| tests | cases for our own measurements, their tests, and planted faults |
| doc | datasheet, block notes, design review, redundancy table, crossed corners, power-down attempts |
