# Coarse error budget

The fine window overlaps each coarse subrange by 16 LSB on either side, so a coarse decision may be wrong by up to 16 LSB and still be corrected. We recomputed the plan's table from the figures measured so far. The coarse offsets come from the drawn and extracted bank, the array attenuation from the drawn array, fine comparator and samplers, and the rest from the schematic with estimated wire loads.

| source | plan (LSB) | measured (LSB) | from |
|---|---|---|---|
| coarse offset, 4 sigma | 5.1 | 4.97 (7.76 mV sigma) | coarse_offset, slow, 40 samples, extracted bank |
| coarse offset of the drawn bank, no mismatch | | 0.74 at slow, 1.42 at fast (-4.63 and -8.88 mV) | bank_offset, signoff/mousa_bank.toml |
| fine offset, 4 sigma | 2.6 | 2.02 (3.16 mV sigma at 0.02 V common mode) | fine_offset, slow, 20 samples, `signoff sim benches/blocks.toml fine_offset --corner slow --samples 20` |
| array attenuation, 80 LSB from mid-scale | 2.4 | 2.27 (2.84%) at fast | dac_steps, fast, extracted array and fine comparator |
| flash against array sampling instant | 1.4 | 0.17 (0.12 ns skew at 8.8 mV/ns) | sampler_track, slow |
| hold-to-tap common mode, counted twice | 0.5 | 0.03 at 48 and 208 LSB (0.09 and 0.07 mV) | conv_typ, tt, last search run |
| ladder ratio, tap kick, injection | 1.0 | 0.25, the search resolution: every trip lies within it | conv_typ, tt, trip errors |
| comparator noise, 4 sigma | 0.6 | 0.35 at tt, 0.52 at fast (fine); 1.85 at tt (coarse, 2.89 mV) | fine_noise and coarse_noise, .noise estimates |
| total | 13.6 | 13.5 with the fast attenuation, systematic offset and fine noise, and the coarse noise at tt | |

- The hold-to-tap common mode is 1.4 to 2.0 mV at the four inner thresholds, above the 1.5 mV of the plan. There both input pairs of the coarse comparator conduct, so a common-mode error cancels to first order, and the trip errors at tt stay within the 0.25 LSB of the search.
- The coarse comparators' noise is a .noise estimate on the lone schematic comparator at the +208 LSB pair (2.89 mV rms at tt), above the 0.6 LSB that the plan gave both comparators together. The kT/C of the two 1 pF holds is 91 uV differential, 0.015 LSB.
- The drawn bank adds a systematic offset at comparator 5 of -4.6 to -8.9 mV over the corners (0.7 to 1.4 LSB), which the plan did not have. It comes from the clock lines against the kick cancellation (doc/comp_bank.md).
- The coarse offset sigma and the fine offsets were measured at the slow corner only. The corner rows (conv_corner) check the whole flash with mismatch at every corner and both rates.
