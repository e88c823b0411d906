# Coarse error budget

The fine window overlaps each coarse subrange by 16 LSB on either side, so a coarse decision may be wrong by up to 16 LSB and still be corrected. We recomputed the plan's table from the figures measured so far. Every figure is from the schematic with estimated wire loads.

| source | plan (LSB) | measured (LSB) | from |
|---|---|---|---|
| coarse offset, 4 sigma | 5.1 | 4.59 (7.17 mV sigma) | coarse_offset, slow, 40 samples |
| fine offset, 4 sigma | 2.6 | 2.02 (3.16 mV sigma at 0.02 V common mode) | fine_offset, slow, 20 samples, `signoff sim benches/blocks.toml fine_offset --corner slow --samples 20` |
| array attenuation, 80 LSB from mid-scale | 2.4 | 1.65 (2.06%) at tt, 2.38 (2.97%) at fast | dac_steps, tt; cdac_settle, fast, with a 12 fF stand-in for the comparator gate |
| flash against array sampling instant | 1.4 | 0.17 (0.12 ns skew at 8.8 mV/ns) | sampler_track, slow |
| hold-to-tap common mode, counted twice | 0.5 | 0.03 at 48 and 208 LSB (0.09 and 0.07 mV) | conv_typ, tt, last search run |
| ladder ratio, tap kick, injection | 1.0 | 0.25, the search resolution: every trip lies within it | conv_typ, tt, trip errors |
| comparator noise, 4 sigma | 0.6 | 0.35 at tt, 0.52 at fast (fine comparator only) | fine_noise, .noise estimate |
| total | 13.6 | 9.1 with the tt figures, 10.0 with the fast attenuation and noise | |

- The hold-to-tap common mode is 1.4 to 2.0 mV at the four inner thresholds, above the 1.5 mV of the plan. There both input pairs of the coarse comparator conduct, so a common-mode error cancels to first order, and the trip errors at tt stay within the 0.25 LSB of the search.
- The noise of the coarse comparators has not been estimated. The kT/C of the two 1 pF holds is 91 uV differential, 0.015 LSB.
- The coarse and fine offsets were measured at the slow corner only. The corner rows (conv_corner) check the whole flash with mismatch at every corner and both rates.
