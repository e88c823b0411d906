# Coarse error budget

The fine window overlaps each coarse subrange by 16 LSB on either side, so a coarse decision may be wrong by up to 16 LSB and still be corrected. We recomputed the plan's table from the figures measured so far. The coarse offsets come from the drawn and extracted bank, the array attenuation from the drawn array, fine comparator and samplers, and the rest from the schematic with estimated wire loads.

| source | plan (LSB) | measured (LSB) | from |
|---|---|---|---|
| coarse offset, 4 sigma | 5.1 | 4.97 (7.76 mV sigma) | coarse_offset, slow, 40 samples, extracted bank |
| coarse offset of the drawn bank, no mismatch | | 0.74 at slow, 1.42 at fast (-4.63 and -8.88 mV) | bank_offset, signoff/mousa_bank.toml |
| fine offset, 4 sigma | 2.6 | 2.02 (3.16 mV sigma at 0.02 V common mode) | fine_offset, slow, 20 samples, `signoff sim benches/blocks.toml fine_offset --corner slow --samples 20` |
| array attenuation, 80 LSB from mid-scale | 2.4 | 2.27 (2.84%) at fast | dac_steps, fast, extracted array and fine comparator, clean-clone run |
| flash against array sampling instant | 1.4 | 0.17 (0.12 ns skew at 8.8 mV/ns) | sampler_track, slow |
| hold-to-tap common mode, counted twice | 0.5 | 0.31 at 48 and 208 LSB (0.98 and 0.96 mV) | conv_typ, tt, last search run, clean-clone run |
| ladder ratio, tap kick, injection | 1.0 | 1.18: the trips at tt lie 0.75 to 2.25 LSB below nominal, and the worst, at 208 LSB, holds 1.07 LSB of the bank's own offset | conv_typ, tt, trip errors, clean-clone run |
| comparator noise, 4 sigma | 0.6 | 0.50 at fast (fine, 0.79 mV); 1.50 at tt (coarse, 2.34 mV) | model_sndr runs of the clean-clone run, .noise estimates on the extracted comparators |
| total | 13.6 | 14.3 with the fast attenuation, bank offset and fine noise, and the coarse noise at tt | |

- The hold-to-tap common mode is 2.2 to 2.7 mV at the four inner thresholds on the drawn bank, above the 1.5 mV of the plan. There both input pairs of the coarse comparator conduct, so a common-mode error cancels to first order, and the inner trip errors at tt (0.75 to 1.75 LSB) are no larger than the outer ones.
- The coarse comparators' noise is a .noise estimate on the drawn comparator extracted alone, at the +208 LSB pair (2.34 mV rms at tt, up to 5.8 mV in one seed at fast), above the 0.6 LSB that the plan gave both comparators together. The kT/C of the two 1 pF holds is 91 uV differential, 0.015 LSB.
- The drawn bank adds a systematic offset at comparator 5 of -4.6 to -8.9 mV over the corners (0.7 to 1.4 LSB), which the plan did not have. It comes from the clock lines against the kick cancellation (doc/comp_bank.md).
- The coarse offset sigma and the fine offsets were measured at the slow corner only. The corner rows (conv_corner) check the whole flash with mismatch at every corner and both rates.
