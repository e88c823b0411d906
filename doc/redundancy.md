# Coarse error budget

The fine window overlaps each coarse subrange by 16 LSB on either side, so a coarse decision may be wrong by up to 16 LSB and still be corrected. The budget gives each error source a line, adds the lines linearly with every random term at 4 sigma, and asks the sum to stay within the 16 LSB. Each measured term below is its worst over the corners that were run, so the total adds terms from different corners and is pessimistic. Every block in these runs is drawn and extracted (array, comparators, samplers, ladder and bias), except where the run says schematic, and every figure is from the clean-clone run of `.ci/run` unless another configuration is named.

| coarse error source | line (LSB) | measured, worst corner (LSB) | run |
|---|---|---|---|
| coarse offset, 4 sigma | 5.1 | 4.97 at slow (7.76 mV sigma) | coarse_offset, 40 samples, comparator 5 of the extracted bank |
| fine offset, 4 sigma over its common-mode range | 2.6 | 4.40 at fast (6.87 mV sigma at 20 mV common mode); 3.06 at tt, 2.25 at slow | model_sndr, the lone extracted comparator of each run, 20 seeds a corner |
| array attenuation, 80 LSB from mid-scale | 2.4 | 2.29 at fast (2.87%) | dac_steps, fast, top_plate_atten |
| flash against array sampling instant, at 8.9 mV/ns | 1.0 | 0.10 at slow (0.067 ns, hold later) | sampler_sine, signoff/mousa_sampler.toml, extracted sampler with the array and bank fixtures |
| hold-to-tap common mode, counted twice | 0.5 | 0.45 at tt (1.42 mV at 48 LSB, 1.39 mV at 208 LSB) | conv_typ, last trip-search run |
| systematic offset of the drawn bank | 0.8 | 1.42 at fast (-8.88 mV) | bank_offset, signoff/mousa_bank.toml, no mismatch |
| ladder ratio, tap kick and injection | 1.0 | 0.60 at fast (the span alone) | ladder_taps, signoff/mousa_ladder.toml |
| fine comparator noise, 4 sigma | 0.5 | 0.50 at fast (0.79 mV rms) | model_sndr, .noise estimate on the extracted comparator, 20 seeds |
| coarse comparator noise, 4 sigma | 1.0 | 3.73 at fast (5.83 mV rms, worst seed) | model_sndr, .noise estimate on the drawn comparator extracted alone, +208 LSB pair, 20 seeds |
| total | 14.9 | 18.5 | |

The measured terms add up to 18.5 LSB, over the 16 LSB of redundancy and the 14.9 LSB of the lines. Three terms are over their lines. Every converter row still passes, with two mismatch samples at each corner and both rates, because the terms seldom line up, but the design rule is not met.

- The coarse comparators' noise is a .noise estimate at the +208 LSB pair: 2.34 mV rms at tt (1.50 LSB at 4 sigma) and up to 5.83 mV in one seed at fast. The comparator has no capacitance of its own on its preamplifier drains, so its integration is short, shortest at fast. It stands in signoff/pending (budget_coarse_noise) until the coarse comparator is revised.
- The bank's systematic offset at comparator 5 is -4.63 to -8.88 mV over the corners. It follows the timing of the clock and tail edges against the kick cancellation (doc/comp_bank.md) and is left for the same revision.
- The fine comparator's offset had been measured at slow only, where it meets its 4 mV target (3.16 mV sigma on the schematic, 3.52 mV in the model runs on the extracted comparator). The model runs characterise it at every corner, and at fast it reaches 5.26 mV sigma at 0.4 V and 6.87 mV at 20 mV common mode, where the pair carries three times the current of slow. It stands in signoff/pending (budget_fine_offset).

The skew line fell from 0.80 LSB (0.56 ns at slow on the first sampler with the real array) to 0.10 LSB, because the drawn sampler's hold switch was resized with its array switch (doc/sampler.md). The span figure of the ladder line is the ladder alone, and the trip errors of the whole flash (conv_typ and conv_corner print trip0_err_lsb and the rest) also carry the bank's offset and the kick.

- The hold-to-tap common mode is 2.6 to 3.0 mV at the four inner thresholds, above its 1.5 mV line (signoff/pending, budget_hold_cm). There both input pairs of the coarse comparator conduct, so a common-mode error cancels to first order, and the line counts it twice only at the outer two.
- The kT/C of the two 1 pF holds is 91 uV differential, 0.015 LSB, and is left out.
- The coarse offset sigma was measured at the slow corner only, as its row sets. The corner rows (conv_corner) check the whole flash with mismatch at every corner and both rates.
