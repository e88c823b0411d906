Design review
=============

The plan was reviewed before design by reviewers who had no part in it and
worked concrete cases through it. A second reading of the plan against the
specification added S1 to S3. Each row gives the failing case, its severity,
the fix, and the run that covers it. A run that belongs to a part not built
yet is named as such, and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 207.5 LSB only the two flash devices near 0.15 V conduct, so a
       common-mode shift of the hold moves the outer threshold twice over.
       Six comparator kicks on a 200 fF hold moved it by up to 10 LSB.
     - serious
     - 1 pF hold with a half-size dummy switch. Tap decoupling of 0.33 pF, a
       third of the hold, because a hold node carries six comparator inputs
       and a tap two. The coarse comparator opens its tail once decided and
       cancels its own kick with MOS capacitors on its inputs.
     - conv_typ at tt: every trip point within ±0.25 LSB of nominal (the
       search resolution), hold-to-tap common mode 0.09 and 0.07 mV at the
       outer thresholds and up to 2.0 mV at the inner four, where both input
       pairs conduct. conv_corner with mismatch: trips within ±2.25 LSB.
       flash_trip is not built as its own bench.
   * - R2
     - Fine comparator offset and noise were missing from the redundancy
       table. A coarse trip at 31.5 LSB with +1.9 LSB fine offset loses
       codes 30 and 31.
     - serious
     - Lines for fine offset (4 mV sigma target) and noise. The table closes
       at 13.6 LSB with coarse comparators designed to 8 mV.
     - Fine offset sigma 3.0 to 3.2 mV over 0.4 to 0.02 V common mode at
       slow, 20 samples (fine_offset), and coarse offset 7.2 mV sigma at
       slow, 40 samples
       (doc/comp_fine.md, doc/comp_coarse.md). The table recomputed from
       measured figures is in doc/redundancy.md.
   * - R3
     - Interleaved P and N top plates on TopMetal1 put about 65 fF between
       them, so the gain falls to 0.79.
     - serious
     - Two mirrored halves 10 um apart with a grounded shield, unit near
       6 fF, fine comparator gate at most 12 fF.
     - dac_steps through the controller: 2.06% at tt with the real
       comparator gate. cdac_settle with a 12 fF stand-in: 2.82% at tt,
       2.69% slow, 2.97% fast against the 3% budget. The array is not drawn
       yet.
   * - R4
     - The flash hold and the array tracked with 0.6 and 6 ns time
       constants, 7.6 LSB apart at the 144 LSB threshold of a Nyquist tone.
     - serious
     - The hold branch is a scaled copy of the array branch.
     - sampler_track: 2.24 and 2.19 ns at tt, skew 0.06 ns (0.12 ns slow).
       The conv_sine run on transistors is not built yet.
   * - R5
     - With 60 model runs of 4 CPU minutes each, CI passed 340 CPU minutes.
     - serious
     - One transient per seed characterises every block, and each bench run
       is counted against a per-run CPU budget.
     - conv_typ and conv_corner print cpu_s: 945 to 950 s for conv_typ,
       580 to 930 s for a conv_corner run in .ci/run, over the 3 and 5
       minute budgets (signoff/pending). The model is not built yet.
   * - R6
     - vbias recovers in 0.6 to 0.9 us per pF while valid rose after 500 ns,
       and pd rising late in a conversion reached the bias before the
       controller.
     - serious
     - pd and listen are synchronised. listen applies at a conversion
       boundary, pd as soon as it is synchronised. valid stays low for 2 us
       after reset, pd and listen. vbias wakes to within 10% in 0.19 us at
       tt and 0.34 us slow (bias_wake in benches/blocks.toml).
     - tb/tb_mousa_ctrl.sv raises pd in every cycle and counts blanked
       conversions. The wake run on transistors is not built yet.
   * - R7
     - Bottom-plate reset and sample on one edge could lift a top plate
       toward 1.6 V.
     - minor
     - Bottom plates return at r9, sample rises at f9.
     - conv_typ prints top_max_v.
   * - R8
     - d_cosim maps vector bits most significant first. With lsbp listed
       from lsbp0 the fine loop never converges.
     - minor
     - The wrapper's vectors are listed most significant first and the
       bench reads them so.
     - ctrl_smoke checks that lsbp4 goes first. The dac_steps bench on the
       transistor array is not built yet.
   * - R9
     - The SNDR tally was 46.4 dB, not 48.
     - minor
     - INL and settling residue together under 0.1 LSB rms.
     - model_sndr, not built yet.
   * - R10
     - Inputs at the nominal thresholds miss the real trip points.
     - minor
     - conv_typ finds its own trip points and places its inputs half an LSB
       either side.
     - conv_typ.
   * - S1
     - conv_corner inputs at the nominal thresholds cannot see a wrong
       threshold. A listen string whose lowest tap sits at 0.215 V moves the
       48 LSB trip to 69 LSB and every row still passes.
     - serious
     - conv_corner finds the trip points of its own flash at each corner,
       sample and rate, and places its inputs half an LSB either side of
       them. It prints each trip's error and each input's coarse code.
     - conv_corner at every corner, both rates.
   * - S2
     - With pd applied only at a conversion boundary, a clock stopped two
       cycles after pd leaves the ladder and bias on.
     - serious
     - pd takes effect as soon as it is synchronised, two rising edges,
       and the conversion in flight is abandoned.
     - power_down raises pd just after a conversion boundary and stops the
       clock after two rising edges. tb/tb_mousa_ctrl.sv does the same in
       every cycle.
   * - S3
     - No bench measures the sampler's dynamic distortion, so a 1.6 ns
       spread of the tracking time constant could cost 4 dB of SNDR while
       the model reports 48 dB.
     - serious
     - Drive the transistor sampler, loaded by the array, with the 1.99 MHz
       tone at each corner, and give the model its held error against input
       value and slope.
     - sampler_sine (benches/blocks.toml): both samplers with the array and
       the fine comparator gate, 63 cycles in 128 samples at 4 MS/s
       (1.97 MHz, -1 dBFS). Held SNDR 77.3 dB at tt, 63.7 dB slow, 94.7 dB
       fast against the -60 dBc budget; hold against array skew 0.36, 0.56
       and 0.24 ns. Passing the held error to the model waits for the model
       (signoff/pending).
