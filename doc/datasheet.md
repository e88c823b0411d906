# MOUSA datasheet

MOUSA is an 8-bit subranged SAR ADC for IHP SG13G2 at 1.2 V. It converts at 4 MS/s from a 40 MHz clock, or at 500 kS/s from a 5 MHz clock in listen mode, and a power-down pin turns off its ladder and bias. A six-comparator flash gives the top three bits in one step and a 6-bit SAR loop over a 64-code window gives the rest, with 16 codes of overlap on either side of each coarse subrange.

The array and its drivers are drawn, and every converter figure here is from the extracted array with the other blocks as schematics with estimated wire loads. The block figures are from schematics. Each figure names the bench and corner of the run that made it (`signoff sim signoff/mousa.toml BENCH --corner CORNER`, or benches/blocks.toml for the block benches).

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground |
| vrefp, vrefn | input | 0.8 V and 0 V references |
| vinp, vinn | input | differential input, 1.6 V peak-to-peak at 0.4 V common mode |
| clk | input | 40 MHz at 4 MS/s, 5 MHz in listen mode |
| rst_n | input | asynchronous reset, active low |
| pd | input | power-down, high to sleep |
| listen | input | high selects 500 kS/s and the ladder of four times the resistance |
| dout[7:0] | output | output code, 0 at the negative full scale |
| valid | output | high for one clock cycle when dout holds a new code |

## Operation

- One conversion takes ten clock cycles. The input is tracked for 2.5 cycles and sampled on the rising clock edge that starts the third cycle. dout and valid follow seven cycles after the sampling instant.
- The input common mode must stay within about 7 mV of 0.4 V. Each millivolt of error moves the outer coarse thresholds by 2 mV, which the overlap absorbs up to that figure.
- valid stays low after reset, after pd falls and after listen changes: two conversions (0.5 us) at 4 MS/s, one (2 us) at 500 kS/s.
- A change of listen is applied at the end of a conversion. The clock rate may change while valid is low.
- pd is synchronised by two flip-flops. Hold pd high for at least two rising clock edges before stopping the clock. The conversion in flight is then abandoned and the ladder and bias are off.

## Measured rows

| row | limit | figure | corner | from | run |
|---|---|---|---|---|---|
| conversion_typ, sixteen held inputs | 1 LSB | 0 LSB | tt | extracted array | conv_typ |
| conversion_corners, eight inputs across the coarse thresholds | 2 LSB | 1 LSB, the worst of 12 runs | tt, slow, fast, both rates, 2 samples | extracted array | conv_corner |
| conversion_corners_monotonic | 0 | 0 in every run | tt, slow, fast, both rates, 2 samples | extracted array | conv_corner |
| coarse_offset_sigma | 15 mV | 7.17 mV | slow, 40 samples | schematic | coarse_offset |
| fine_resolution, 1 mV at 0.4 V | 5 ns | 3.95 ns | slow | schematic | fine_resolve |
| power_fast, 4 MS/s | 100 uW | 19.2 uW (14.4 at slow, 28.4 at fast) | tt | extracted array | conv_typ, conv_corner |
| power_listen, 500 kS/s | 15 uW | 4.35 uW (2.92 at slow, 7.63 at fast) | tt | extracted array | conv_corner |
| powerdown_current (stretch) | 150 nA | 641 nA, missed | fast | extracted array | power_down |
| array_linearity | 1 LSB | 0.27 to 0.40 LSB | tt, slow, fast, 8 samples | extracted array | array_weights (signoff/mousa_cdac.toml) |
| model_sndr, model_sndr_stretch | 45 dB, 47 dB | not measured: the model is not built | | | |
| model_agreement | 1 LSB | not measured: the model is not built | | | |
| logic_bench, logic_reset | 0, 0 | not measured as rows: the logic bench around the model is not built | | | |
| flow_slack_slow, flow_slack_fast, flow_violations | 0 ns, 0 ns, 0 | not measured: the flow is not run | | | |

![conv_typ transfer at tt](plots/conv_typ_tt.png)

The sixteen conv_typ inputs sit half an LSB either side of each measured coarse trip point, at 127.5 and 128.5 LSB, and near both ends. The endpoint fit has a gain of 1.0251, the extracted array's attenuation seen from the input.

## Block figures

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| tracking time constant, array / hold (ns) | 2.24 / 2.19 | 3.58 / 3.46 | 1.72 / 1.69 | sampler_track |
| array attenuation, extracted, with the comparator's input devices (%) | 2.38 to 2.41 | 2.19 to 2.22 | 2.62 to 2.65 | array_weights, 8 samples |
| fine comparator noise (mV rms, .noise estimate) | 0.54 | 0.35 | 0.81 | fine_noise |
| coarse trip errors (LSB) | within ±0.25 | | | conv_typ (flash runs) |
| fine comparator offset sigma at 0.4 / 0.1 / 0.02 V common mode (mV) | | 3.04 / 3.12 / 3.16 | | fine_offset, 20 samples |
| sampler held SNDR at 1.97 MHz, -1 dBFS (dB) | 77.3 | 63.7 | 94.7 | sampler_sine |
| hold against array sampling skew (ns) | 0.36 | 0.56 | 0.24 | sampler_sine |
| vbias wake-up from power-down (us) | 0.19 | 0.34 | 0.12 | bias_wake |

## Array layout

![cdac layout](plots/cdac_layout.png)

The array with its 22 drivers and input buffers is 180.2 by 65.9 um (11,875 um2). It signs off alone in signoff/mousa_cdac.toml with no DRC error, an LVS match and array_linearity of 0.27 to 0.40 LSB over tt, slow and fast with 8 samples each (limit 1 LSB). Its extracted netlist replaces the schematic in every converter bench (doc/cdac.md).
