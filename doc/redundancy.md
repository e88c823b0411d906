# Coarse error budget

The fine window overlaps each coarse subrange by 16 LSB on either side, so a coarse decision may be wrong by up to 16 LSB and still be corrected. The budget gives each error source a line, adds the lines linearly with every random term at 4 sigma, and asks the sum to stay within the 16 LSB. Each measured term below is its worst over the corners that were run, so the total adds terms from different corners and is pessimistic. Every block in these runs is drawn and extracted (array, comparators, samplers, ladder and bias), except where the run says schematic.

| coarse error source | line (LSB) | measured, worst corner (LSB) | run |
|---|---|---|---|
| coarse offset, 4 sigma | 5.1 | 4.97 at slow (7.76 mV sigma) | coarse_offset, 40 samples, comparator 5 of the extracted bank |
| fine offset, 4 sigma over its common-mode range | 2.6 | 2.02 at slow (3.16 mV sigma at 0.02 V) | fine_offset, 20 samples, schematic comparator (benches/blocks.toml) |
| array attenuation, 80 LSB from mid-scale | 2.4 | 2.29 at fast (2.87%) | dac_steps, fast, top_plate_atten |
| flash against array sampling instant, at 8.9 mV/ns | 1.0 | 0.10 at slow (0.067 ns, hold later) | sampler_sine, signoff/mousa_sampler.toml, extracted sampler with the array and bank fixtures |
| hold-to-tap common mode, counted twice | 0.5 | 0.31 at tt (0.98 mV at 48 LSB, 0.96 mV at 208 LSB) | conv_typ, last trip-search run |
| systematic offset of the drawn bank | 0.8 | 1.42 at fast (-8.88 mV) | bank_offset, signoff/mousa_bank.toml, no mismatch |
| ladder ratio, tap kick and injection | 1.0 | 0.60 at fast (the span alone) | ladder_taps, signoff/mousa_ladder.toml |
| fine comparator noise, 4 sigma | 0.5 | 0.50 at fast (0.79 mV rms) | model_sndr, .noise estimate on the extracted comparator, 20 seeds |
| coarse comparator noise, 4 sigma | 1.0 | 3.73 at fast (5.83 mV rms, worst seed) | model_sndr, .noise estimate on the drawn comparator extracted alone, +208 LSB pair, 20 seeds |
| total | 14.9 | 15.9 | |

The measured terms add up to 15.9 LSB, within the 16 LSB of redundancy but over the 14.9 LSB of the lines. Two terms are over their lines.

- The coarse comparators' noise is a .noise estimate at the +208 LSB pair: 2.34 mV rms at tt (1.50 LSB at 4 sigma) and up to 5.83 mV in one seed at fast. The comparator has no capacitance of its own on its preamplifier drains, so its integration is short, shortest at fast. It stands in signoff/pending (budget_coarse_noise) until the coarse comparator is revised.
- The bank's systematic offset at comparator 5 is -4.63 to -8.88 mV over the corners. It follows the timing of the clock and tail edges against the kick cancellation (doc/comp_bank.md) and is left for the same revision.

The skew line fell from 0.80 LSB (0.56 ns at slow on the first sampler with the real array) to 0.10 LSB, because the drawn sampler's hold switch was resized with its array switch (doc/sampler.md). The span figure of the ladder line is the ladder alone, and the trip errors of the whole flash (conv_typ and conv_corner print trip0_err_lsb and the rest) also carry the bank's offset and the kick.

- The hold-to-tap common mode is 2.2 to 2.7 mV at the four inner thresholds, above its 1.5 mV line (signoff/pending, budget_hold_cm). There both input pairs of the coarse comparator conduct, so a common-mode error cancels to first order, and the line counts it twice only at the outer two.
- The kT/C of the two 1 pF holds is 91 uV differential, 0.015 LSB, and is left out.
- The coarse offset sigma and the fine offsets were measured at the slow corner only. The corner rows (conv_corner) check the whole flash with mismatch at every corner and both rates.
