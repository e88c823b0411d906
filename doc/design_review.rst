Design review
=============

The plan was reviewed before design by reviewers who had no part in it and
worked concrete cases through it. A second reading of the plan against the
specification added S1 to S3, a review of the first converter added C1
to C9 and the crossed corners, and a review of the plan for the drawn
comparators and the controller's power added D1 to D5, and a review of the
plan for the drawn sampler, ladder and bias added E1 to E7. Each row gives the
failing case, its severity, the fix, and the run that covers it. A run that belongs to a part
not built yet is named as such, and the part stands in signoff/pending.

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
     - The trip search of conv_typ and conv_corner is the flash_trip bench:
       the whole flash fires together through its samplers on floating
       holds, at every corner, sample and rate, and unsplit_pairs shows
       that the converter has the same trips. At tt every trip lies within
       ±0.25 LSB of nominal (the search resolution), and the hold-to-tap
       common mode is under 0.2 mV at the outer thresholds and 2.0 to
       2.6 mV at the inner four, where both input pairs conduct.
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
       conv_sine (make sine, tt, outside CI): 64 codes of a 1.9375 MHz
       tone at -1 dBFS on the transistors, SNDR 50.2 dB against 48.8 dB on
       the model with the same run's parameters, every model code within
       1 LSB of the transistor code. The model takes each branch's tracking
       delay.
   * - R5
     - With 60 model runs of 4 CPU minutes each, CI passed 340 CPU minutes.
     - serious
     - One transient per seed characterises every block, and each bench run
       is counted against a per-run CPU budget.
     - conv_typ and conv_corner print cpu_s, flash_cpu_s, model_cpu_s and
       conversion_cpu_s; the README gives them from the clean-clone run
       (C1). A model_sndr run characterises its blocks from one flash run,
       lone comparators and an operating point of the array, 30 to 39 CPU
       s in the clean-clone run (doc/model.md).
   * - R6
     - vbias recovers in 0.6 to 0.9 us per pF while valid rose after 500 ns,
       and pd rising late in a conversion reached the bias before the
       controller.
     - serious
     - pd and listen are synchronised. listen applies at a conversion
       boundary, pd as soon as it is synchronised. valid stays low for two
       conversions (0.5 us) at 4 MS/s and one (2 us) at 500 kS/s after
       reset, pd and listen. The current of a fixture of the fine
       comparator's bias device comes within 10% of its settled value
       0.153 us after pd falls at tt and 0.113 us at slow (bias_wake,
       signoff/mousa_bias.toml, extracted bias, row E2).
     - tb/tb_mousa_ctrl.sv raises pd in every cycle and counts blanked
       conversions. wake (benches/blocks.toml, slow): pd high with the
       clock stopped for 1.1 us, then four codes right after the blanking
       against their settled twins: 0 on the schematic comparators, 1 LSB
       with every block drawn, at an input half an LSB from a code edge
       (doc/mousa_core.md).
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
     - ctrl_smoke checks that lsbp4 goes first. dac_steps switches every
       group of the extracted array through the controller (wrong_groups 0
       at tt), and tests/faults/lsbp_reversed.patch fails it.
   * - R9
     - The SNDR tally was 46.4 dB, not 48.
     - minor
     - INL and settling residue together under 0.1 LSB rms.
     - model_sndr: 48.1 dB at the worst of 60 runs (fast, seed 1), 48.7
       dB at the worst seed at tt, in the clean-clone run.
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
       and 0.24 ns. The model takes the held value against input as a
       cubic from the flash run of its own corner and seed, and each
       branch's tracking delay from two ramps (doc/model.md).
   * - C1
     - On a slower CI machine, conv_typ and one conv_corner run passed their
       40-minute time-outs, and the whole run needed 456 CPU minutes.
     - serious
     - The trip search runs on the flash alone (mousa_flash), with the pin
       cells ahead of it so that it draws the converter's own mismatch
       sample. The blanking after reset and pd falls from eight to two
       conversions at 4 MS/s. Flash runs in listen mode take 10 ns steps.
       Time-outs leave room for a machine three times slower.
     - The CPU table of the README, from the clean-clone run.
   * - C2
     - The CI budget allowed 208 CPU s for a conv_corner run whose
       conversions alone cost about 670 s.
     - serious
     - Fewer simulated conversions: no whole-converter search runs, two
       blanked conversions in place of eight.
     - As C1. Each converter run prints flash_cpu_s and conversion_cpu_s.
   * - C3
     - A circuit fault moves the model and the transistors alike, so it
       cannot fail model_agreement.
     - serious
     - The model's circuit fault fails a model_sndr row of the project's
       own at one corner and one seed.
     - tests/faults/fine_pair_slipped.patch (the fine input pair 0.3 um
       wide for 3 um) fails model_fine_noise_typ, the model's noise
       estimate at tt: 0.776 mV against 0.6 mV, caught in the clean-clone
       run.
   * - C4
     - The redundancy hides a wrong model trip from model_diff_lsb.
     - serious
     - conv_typ and conv_corner print the model's trips beside the measured
       ones, held within 1 LSB by rows of the project (model_trips_typ and
       model_trips_corners, since a goal reads only row figures).
     - model_trip_err_lsb on the drawn comparators: 0.587 LSB in conv_typ
       and at most 0.715 LSB over the 13 conv_corner runs of the clean-clone
       run. The model's first trip reading, from the preamplifier drains,
       missed by up to 1.56 LSB in three samples at tt, and a lone curve of
       ±3 LSB missed a drawn comparator 7 LSB off nominal by 1.03 LSB
       (doc/model.md).
   * - C5
     - No run showed that the codes at reltol 1e-4 are converged.
     - serious
     - The sixteen conv_typ codes at 1e-4 against 3e-5. Cheaper settings
       only where a recorded run gives the same codes.
     - conv_typ_reltol_1e-4 and conv_typ_reltol_3e-5 (benches/blocks.toml,
       tt): the same sixteen codes and trips, 18.65 and 18.70 uW. reltol
       3e-4 stalled on a time step in the converter run and was not taken
       (doc/mousa_core.md).
   * - C6
     - One unit strapped to the neighbouring group moves a weight by under
       1 LSB and passes array_linearity.
     - minor
     - inl_lsb from the differential steps, printed unrounded; the layout
       script checks each group's centroid; the layout fault is aimed at
       LVS.
     - array_weights in signoff/mousa_cdac.toml (0.27 to 0.40 LSB over
       three corners and 8 samples), and tests/faults/strapped_unit.patch
       caught by LVS.
   * - C7
     - The fine comparator's offset over common mode and cdac_settle's
       table came from decks outside the project.
     - minor
     - Both are benches of benches/blocks.toml.
     - fine_offset at slow, 20 samples (3.04 to 3.16 mV sigma), and
       cdac_settle at tt, slow and fast (doc/comp_fine.md, doc/cdac.md).
       sampler_track's table is also rerun from benches/blocks.toml.
   * - C8
     - The own check of dac_steps wrapped signoff sim.
     - minor
     - wrong_groups is a row of signoff/mousa.toml, and the lsbp_reversed
       fault names it.
     - dac_steps at tt, and the fault run of signoff run.
   * - C9
     - The trip search window of ±8 LSB failed converters that the
       redundancy corrects.
     - minor
     - The window is ±16 LSB, six bisection steps.
     - conv_typ and conv_corner.
   * - X1
     - The locked corners move process, passives, supply and temperature
       together, so a block could fail where they cross.
     - serious
     - Each block's shortest bench at six crossings (benches/crossings.toml),
       with the block budgets as rows there.
     - doc/corners.md: every block within its budget at every crossing, no
       circuit changed. conv_corner at slow_cold_low, 4 MS/s.
   * - D1
     - Clock gates enabled by the cycle counter alone never clock the switch
       states or the blanking count while pd and the start hold the counter
       at 9. pd in cycles 3 to 7 after a coarse word of 000000 leaves msbn
       set, so 96 N units go down when pd falls and valid rises before vbias
       has woken.
     - serious
     - Every gate is also enabled in reset, in power-down and while
       starting (pd_sync or not active).
     - The logic bench (row logic_bench) raises a pd pulse that pd_sync
       holds for one edge in each of cycles 3 to 7 of a conversion whose
       coarse word is 000000, at both rates, and holds the first code after
       it and its blanking. The planted fault gate_misses_pd, which leaves
       pd_sync out of the enables, gave 192 failures there and is a
       [[fault]] of signoff/mousa.toml. A pd held for several edges does
       not show the case, since not active opens the gates one edge later.
   * - D2
     - Forty samples of a bisection on the drawn bank cost five times the
       lone comparator's, and twice over if the bank's own configuration ran
       them too.
     - serious
     - The 40 samples run once, in coarse_offset_sigma on the drawn bank,
       with the trip read from the latch's imbalance in three decisions.
       The bank's own configuration holds the nominal offset at three
       corners.
     - coarse_offset at slow on the extracted bank in the clean-clone run:
       7.76 mV sigma over 40 samples, 436 CPU s for the 40 (about 2.9 CPU
       minutes at 20 s a conversion), against 45 to 53 s a sample for an
       eight-step bisection. bank_offset_bisect on samples 1 to 8 gives the
       same trips within 0.7 mV (doc/comp_bank.md).
   * - D3
     - fine_tail_phase and fine_pair_slipped patched circuits/comp_fine.sp
       only, so once the extracted layout is simulated neither moves its
       row.
     - serious
     - Each patch makes its slip alike in the schematic and in
       layout/comp_fine.tcl, so LVS still matches and the extracted netlist
       carries it.
     - The fault runs of signoff/mousa.toml in the clean-clone run:
       fine_tail_phase fails fine_resolution and fine_pair_slipped fails
       model_fine_noise_typ, both on the extracted comparator.
   * - D4
     - The fine comparator's input gate is already 11.5 fF, so a 12 fF rule
       on its input fails once its wiring is drawn, and it does not guard
       the 3% attenuation.
     - minor
     - The rule goes. top_plate_atten holds the six-group step through the
       controller, with the extracted array, fine comparator and samplers,
       within 3% at fast.
     - dac_steps at fast in the clean-clone run: 2.84% on the worse side.
       The extracted inputs carry 0.96 and 0.91 fF of wiring
       (doc/comp_fine.md).
   * - D5
     - The controller's line in the power budget was low: a count of the
       gated design gives about 75 uW at 40 MHz and 9.4 uW at 5 MHz.
     - minor
     - The controller is held to 70 and 9 uW by rows of its own, and the
       datasheet adds it to the analog figure at each rate.
     - Rows ctrl_power_fast and ctrl_power_listen of signoff/mousa.toml,
       from the routed netlist's own activity (flow bench). The gated
       controller draws 98.9 and 12.56 uW, so both rows stand in
       signoff/pending with six attempts in doc/mousa_ctrl.md (Power). The
       count behind this finding left out the clock gates' own power
       (1.0 to 1.9 uW each) and the logic (22 uW).
   * - E1
     - Comparator 5 of the drawn bank reads -8.88 mV at fast without
       mismatch, against +6.49 mV on the schematic: 1.42 LSB that the coarse
       error budget did not hold, so the measured terms summed to 16.6 LSB
       at fast against 16. Removing the wiring of ck, ckn or tg moved it to
       4.7, -4.4 and 35.5 mV.
     - serious
     - A budget line of 0.8 LSB (5 mV) for the bank's systematic offset, and
       a revised coarse comparator whose decision no longer hangs on the
       timing of its clock and tail edges, held within ±5 mV at every corner
       by a row of the project's own in signoff/mousa_bank.toml.
     - Not built yet: the coarse comparator's revision. doc/redundancy.md
       gives the line and today's figure (bank_offset, fast).
   * - E2
     - bias_wake printed the time to 10% of the vbias swing (0.34 us at
       slow), where the locked row asks for the mirror current within 10%,
       which the schematic reached in 0.49 us at slow against 0.5 us.
     - serious
     - bias_wake times the current of a fixture of the fine comparator's
       20 um / 1 um bias device. A second 0.4 pF capacitor, charged across
       vdd in power-down, is shared onto vbias when pd falls, so vbias
       starts near its settled value (doc/bias.md). The row
       bias_current_slow holds the drawn bias's current at slow at or above
       the fixture's with which mousa_fine signs off the fine comparator.
     - signoff/mousa_bias.toml on the extracted bias: bias_wake_drawn
       0.153, 0.113 and 0.115 us at tt, slow and fast, bias_current_slow
       8.726 uA against 8.662 uA. The converter's wake run at slow gave
       wake_error_lsb = 1 at an input half an LSB from a code edge
       (doc/mousa_core.md).
   * - E3
     - The held SNDR of each record cannot see a constant delay between
       hold and top (0.56 ns at slow with the real array, hold later), the
       bank's 43.4 fF hold line was left out, and the droop had been read at
       another corner and rate.
     - serious
     - Rows of the project's own in signoff/mousa_sampler.toml: skew within
       ±0.7 ns at slow, droop within 0.25 LSB over a 2 us listen conversion
       at fast, the top node's wiring within 1 fF. Each hold carries the
       hold line and the six comparators' input devices. The hold switch
       was resized with the array switch (0.5 and 0.42 um).
     - signoff/mousa_sampler.toml on the extracted sampler: sampler_skew
       0.067 ns at slow, sampler_droop 0.224 LSB at fast, top_wiring
       0.857 fF, sampler_sndr_drawn 62.96 dB at slow. doc/redundancy.md
       takes its skew line from sampler_sine.
   * - E4
     - The ladder's span error alone is 0.6 LSB at fast, so a drawn ladder
       at 0.99 LSB would pass the 1 LSB row with the line's kick and
       injection share gone. The tap common mode was in no row, and the
       taps' recovery after power-down had been run at fast only.
     - serious
     - Rows of the project's own in signoff/mousa_ladder.toml: span error
       within 0.7 LSB at every corner, the worst tap pair mean within 1 mV
       of 0.4 V, and each tap's time constant within 50 ns at slow.
       ladder_taps starts from taps drifted to 12 mV and reads them at the
       first flash decision.
     - signoff/mousa_ladder.toml on the extracted ladder: span error 0.443,
       0.366 and 0.598 LSB at tt, slow and fast, tap common mode 0.62 to
       0.68 mV. At slow the old pass gates left 2.35 mV on a tap 612 ns
       after pd fell, against the 1.2 mV that the plan claimed, and the new
       ones 2 uV (doc/ladder.md).
   * - E5
     - top_plate_atten is 2.84% at fast against 3%, about 1.2 fF a side,
       and the sampler's top exit and the core's routes carried no
       estimate.
     - serious
     - The sampler's top node carries at most 1 fF of wiring with its
       TopMetal1 exit. In the core the samplers and the fine comparator are
       to abut the array's top-plate pins.
     - top_wiring in signoff/mousa_sampler.toml (0.857 fF), and
       top_plate_atten with every block extracted (dac_steps, fast,
       clean-clone run: 2.87% against 3%). The abutment belongs to the
       core, which is not drawn yet.
   * - E6
     - The coarse comparator's noise, a .noise estimate on the drawn
       comparator, is 2.34 mV rms at tt and up to 5.83 mV at fast, four to
       six times its line, because its preamplifier drains carry no
       capacitance of their own.
     - serious
     - Separate lines for fine (0.5 LSB) and coarse (1.0 LSB) noise. The
       coarse comparator revised to 1.56 mV rms or less at every corner,
       within 5 ns for 1 LSB at slow and 5 uW for the six, and the bank
       redrawn with it.
     - Not built yet: the coarse comparator's revision. The separate lines
       are in doc/redundancy.md, and budget_coarse_noise stands in
       signoff/pending.
   * - E7
     - At slow a 1 mV kick on t55 of the fast string left 12% after 250 ns,
       a time constant near 120 ns, because neither device of a 0.5 and
       1 um pass gate is well on near 0.55 V at 1.08 V and -40 C.
     - minor
     - Pass gates eight times wider (NMOS 4 um, PMOS 8 um), for 50 ns or
       less on every tap at slow in both modes.
     - ladder_tap_settling in signoff/mousa_ladder.toml: 35.5 ns at slow,
       the listen string's t55, and 19 ns on the fast string, against 134
       and 153 ns with the old pass gates (ladder_taps, extracted).
