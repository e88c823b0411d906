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

Every figure below is from the schematic with estimated wire loads (cparasitic), at the corner named, from the bench named, in one run of `.ci/run` on a clean clone (make check, then `signoff run signoff/mousa.toml` whole). The array is drawn (layout/cdac.tcl, with its own configuration signoff/mousa_cdac.toml), but the converter benches still run its schematic. The real-number model, the logic rows and the flow are not built (signoff/pending).

| row | limit | figure | run |
|---|---|---|---|
| conversion_typ | 1 LSB | 0 LSB | conv_typ, tt |
| power_fast | 100 uW | 18.7 uW | conv_typ, tt |
| conversion_corners | 2 LSB | 1 LSB, the worst of 12 runs | conv_corner, tt/slow/fast, listen 0 and 1, 2 samples |
| conversion_corners_monotonic | 0 | 0 in every run | conv_corner |
| power_listen | 15 uW | 4.28 uW | conv_corner, tt, listen 1 |
| coarse_offset_sigma | 15 mV | 7.17 mV | coarse_offset, slow, 40 samples |
| fine_resolution | 5 ns | 3.95 ns | fine_resolve, slow |
| powerdown_current (stretch) | 150 nA | 646 nA, missed (12.5 nA at tt from `signoff sim`) | power_down, fast |
| model_sndr, model_sndr_stretch, model_agreement | 45 dB, 47 dB, 1 LSB | not built | |
| logic_bench, logic_reset | 0, 0 | not built as rows | |
| flow_slack_slow, flow_slack_fast, flow_violations | 0 ns, 0 ns, 0 | not built | |

Power at 4 MS/s was 13.8 uW at slow and 27.8 uW at fast, and at 500 kS/s 2.85 and 7.56 uW (conv_corner). Trip errors of the flash with mismatch stayed within ±2.25 LSB of nominal against the 16 LSB of overlap. One run (fast, listen 1, sample 1) stalled on a time step in one search run and went through on its retry with a tighter charge tolerance (doc/mousa_core.md).

The CPU time of one ngspice thread, from the cpu_s figure of each run with eight runs sharing the 8 cores, is over the plan's budget (design review R5). In two runs of `.ci/run` on clean clones, conv_typ took 945 and 950 s at tt, and a conv_corner run 580 to 930 s, against 3 minutes at 4 MS/s and 5 minutes at 500 kS/s. `.ci/run` took 31 and 29 minutes of wall time on 8 cores.

## Use

The main job converts the sixteen inputs of conv_typ at the typical corner and prints each input with its coarse code, output code and endpoint error:

    make conv

The tests build the controller library, run our own measurement tests and the controller benches, and then `signoff run` on each configuration in signoff/:

    make check

`make conv CORNER=slow` runs the same job at another corner. `signoff sim benches/blocks.toml BENCH --corner tt` runs the block benches (sampler_track, sampler_sine, cdac_settle, fine_noise, bias_wake, ctrl_smoke), which no row uses.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It runs the benches at the corners of signoff/mousa.limits.toml, a copy of the locked limits, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row, cell and fault not met or not built yet, with its reason.

Other tools used from the machine: ngspice 45 with the kit's OSDI models, Verilator (through `ngspice vlnggen`), Icarus Verilog, Tcl 8.6 and the IHP SG13G2 kit under $PDK_ROOT. `.ci/run` installs make, Tcl and g++ from Debian and fails at once if a tool is missing.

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
| doc | block notes, design review, redundancy table |
