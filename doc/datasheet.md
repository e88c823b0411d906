# MOUSA datasheet

MOUSA is an 8-bit subranged SAR ADC for IHP SG13G2 at 1.2 V, delivered as hard IP for the I/Q baseband of a low-power receiver. It converts at 4 MS/s from a 40 MHz clock, or at 500 kS/s from a 5 MHz clock in listen mode, and a power-down pin turns off its ladder and bias. A six-comparator flash gives the top three bits in one step and a 6-bit SAR loop over a 64-code window gives the rest, with 16 codes of overlap on either side of each coarse subrange, so coarse errors up to 16 codes are corrected without calibration.

Every figure below names the bench, the corner and the run that made it. Unless a row says otherwise it is from the clean-clone run of `.ci/run` (make check, then `signoff run` on both configurations). The converter benches simulate the extracted array with the other blocks as schematics with estimated wire loads. The model rows come from the real-number model, whose parameters are characterised at the same corner and seed (doc/model.md).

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
| conversion | 10 cycles, 2.5 us | 10 cycles, 20 us |
| tracking | 2.5 cycles, 62.5 ns | 2.5 cycles, 500 ns |
| sampling instant | rising edge r2 of the conversion | same |
| latency, sampling instant to dout | 7 cycles | 7 cycles |
| dout and valid | change after the rising edge r9, settled 3 ns before the next rising edge | same |
| conversions with valid low after reset, pd falling or a listen change | 2 (0.5 us) | 1 (2 us) |
| pd before the clock stops | high for two rising edges | same |

- The input common mode must stay within about 7 mV of 0.4 V. Each millivolt of error moves the outer coarse thresholds by 2 mV, which the overlap absorbs up to that figure.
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
| input common mode | 0.393 | 0.4 | 0.407 | V | coarse error budget (doc/redundancy.md) |
| supply | 1.08 | 1.2 | 1.32 | V | |
| temperature | -40 | | 85 | C | |
| code error after an endpoint fit, held inputs | | @CONV_TYP@ | @CONV_CORNER_MAX@ | LSB | conv_typ, conv_corner |
| endpoint gain | | @GAIN@ | | code/LSB | conv_typ |
| SNDR at 1.99 MHz, -1 dBFS, model, 20 seeds a corner | @SNDR_MIN@ | @SNDR_TT@ | @SNDR_MAX@ | dB | model_sndr |
| ENOB, model | @ENOB_MIN@ | @ENOB_TT@ | @ENOB_MAX@ | bit | model_sndr |
| SFDR at 1.99 MHz, model | @SFDR_MIN@ | @SFDR_TT@ | @SFDR_MAX@ | dB | model_sndr |
| power at 4 MS/s, vdd and vrefp | @P4_MIN@ | @P4_TT@ | @P4_MAX@ | uW | conv_typ, conv_corner |
| power at 500 kS/s, vdd and vrefp | @P05_MIN@ | @P05_TT@ | @P05_MAX@ | uW | conv_corner |
| current in power-down, clock stopped | | @PD_TT@ | @PD_FAST@ | nA | power_down |
| wake-up of vbias from power-down | 0.12 | 0.19 | 0.34 | us | bias_wake (benches/blocks.toml) |
| controller power at 40 MHz, typical Liberty, activity 0.1 | | @CTRL_POWER@ | | uW | flow |
| controller leakage, fast Liberty | | | @CTRL_LEAK@ | nW | flow |
| controller area (die, placed and routed) | | @CTRL_AREA@ | | um2 | flow |
| array with drivers (drawn) | | 11,875 | | um2 | layout/cdac.tcl |

The power rows count the analog supply and the references alone, as the specification sets them. The controller runs from the same vdd, and its power from the flow, mostly its 49 flip-flops and clock tree, is listed beside them. The power-down current leaves the controller out.

## Rows of the specification

| row | limit | figure | corner | from | run |
|---|---|---|---|---|---|
@ROWS@

## Plots

![conv_typ transfer at tt](plots/conv_typ_tt.png)

The conv_typ transfer at tt (doc/plots/conv_typ.gp, data copied from the run's conversions.txt). The sixteen inputs sit half an LSB either side of each measured coarse trip point, at 127.5 and 128.5 LSB, and near both ends. The model column of the data holds the model's codes of the same inputs.

![model spectrum](plots/model_spectrum.png)

The model spectrum of the worst corner and seed, and the SNDR of every seed at each corner, from the model_sndr runs of the clean-clone run (doc/plots/model_plots.tcl writes the data, doc/plots/model.gp draws it).

![model SNDR over seeds](plots/model_sndr_seeds.png)

## Near-Nyquist tone on the transistors

@SINE@

## Array layout

![cdac layout](plots/cdac_layout.png)

The array with its 22 drivers and input buffers is 180.2 by 65.9 um (11,875 um2). It signs off alone in signoff/mousa_cdac.toml with no DRC error, an LVS match and array_linearity within 1 LSB, and its extracted netlist replaces the schematic in every converter bench (doc/cdac.md).

## Block figures

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| tracking time constant, array / hold (ns) | 2.24 / 2.19 | 3.58 / 3.46 | 1.72 / 1.69 | sampler_track |
| array attenuation, extracted, with the comparator's input devices (%) | 2.38 to 2.41 | 2.19 to 2.22 | 2.62 to 2.65 | array_weights, 8 samples |
| fine comparator noise (mV rms, .noise estimate) | 0.54 | 0.35 | 0.81 | fine_noise |
| coarse comparator noise at the +208 LSB pair (mV rms, .noise estimate) | 2.89 | | | coarse_noise |
| fine comparator offset sigma at 0.4 / 0.1 / 0.02 V common mode (mV) | | 3.04 / 3.12 / 3.16 | | fine_offset, 20 samples |
| sampler held SNDR at 1.97 MHz, -1 dBFS (dB) | 77.3 | 63.7 | 94.7 | sampler_sine |
| hold against array sampling skew (ns) | 0.36 | 0.56 | 0.24 | sampler_sine |
| vbias wake-up from power-down (us) | 0.19 | 0.34 | 0.12 | bias_wake |

These block figures are from single runs of benches/blocks.toml (`signoff sim benches/blocks.toml BENCH --corner CORNER`), outside CI, on the schematics.
