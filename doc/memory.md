# Memory between conversions

A code must not depend on the conversion before it. The converter has five places where one conversion could leave something for the next: the charge sampled on the top plates, the bootstrap capacitor, the bottom plates at the sampling instant, the fine comparator's reset and vbias. The memory bench converts one held input after different predecessors on the whole converter and reads the sampled value, the residue before the last fine decision and vbias in each conversion. A second bench, fine_memory, measures the fine comparator's own share.

The memory we find lives on the top plates. The sampled value moves by up to 0.0022 LSB with the predecessor, because tracking does not quite settle from the previous input. At the fast corner the off sampler switches also leak the next input onto the top plates during the conversion, which moves the last residue by up to 0.022 LSB. The fine comparator's trip moves by under 0.01 LSB with its previous decision or with vbias just after the blanking. Every figure is two orders of magnitude under the 0.25 LSB limit, so no circuit change is made. The code that came out one apart at slow with sample 1 was the solver's (The code that moved, below).

## Bench

`tclsh benches/conv.tcl memory`, the bench memory of benches/blocks.toml, runs the whole converter at 4 MS/s (extracted array and comparators, samplers, ladder and bias as schematics) through the controller in d_cosim. Two targets are converted, each in a run of its own after the two blanked conversions of 128.0 LSB:

| target (LSB) | why |
|---|---|
| 100.0 | a code edge inside a subrange (80 to 112 LSB) |
| 176.0 | a code edge on a coarse threshold |

Each run converts the target, then 0.5, target, 255.5, target, 128.0, target, target + 1, target, target, so that the target follows each predecessor once:

| label | predecessor |
|---|---|
| blank | the second blanked conversion, with vbias still about 1 mV above its settled value |
| low, high | the far ends, 0.5 and 255.5 LSB |
| mid | mid-scale, 128.0 LSB |
| near | the next code up |
| self | the target itself, the reference of every move |

Each level is applied from r3 of the conversion before, as in every converter bench, so each target is also followed by a different input. In every conversion the deck reads:

| reading | node | when |
|---|---|---|
| sampled value | topp - topn | 0.3 cycles after the sampling instant, before cclk and the first switching |
| flash hold | holdp - holdn | the same instant |
| vbias | vbias | 0.1 cycles before the first fine decision (f3) |
| residue | topp - topn | 1 ns before the last fine decision (f8) |

The sampled value and the hold are inputs in LSB of 6.25 mV from the negative full scale. The top plates follow the input with unity gain while tracking, so the sampled value needs no gain correction. The residue is in LSB at the top plates. A charge left on the top plates moves the sampled value and the residue alike.

The bench prints each target's conversions with their moves against self, and these figures:

| figure | meaning |
|---|---|
| memory_lsb | the larger of sampled_memory_lsb and residue_memory_lsb, held at or below 0.25 LSB at slow and fast with two samples (row memory) |
| sampled_memory_lsb | largest spread of a target's sampled value over its six predecessors |
| residue_memory_lsb | largest spread of a target's residue over the conversions that took the same coarse count and fine bits b5 to b1 as self |
| hold_memory_lsb | the same spread of the flash hold, which the redundancy corrects |
| code_move | largest spread of a target's codes |
| sampled_LABEL_lsb, residue_LABEL_lsb | the move after each predecessor against self, the larger of the two targets |
| vbias_blank_mv_0, _1 | vbias in the blank conversion less vbias in the self one |

The residue before the last decision sets the code edge except for the comparator's own trip, so residue_memory_lsb bounds a code edge's move but for the comparator's share. A different coarse count or different fine bits switch other groups, and such a residue is not compared.

fine_memory (benches/fine_memory.sp) runs the extracted fine comparator alone, with the bias block, 0.77 pF cap_cmim on each input through 100 ohm and the clock through sg13g2_buf_1. It searches the trip of a decision at 20 mV common mode (the last fine decision) in 14 steps over ±20 mV, to within 2.5 uV. The decision follows another 175 ns earlier, the gap from f8 to the next conversion's f3, at +30 mV or -30 mV (reset_shift_mv is the difference of the two trips). A third search lets pd fall 0.65 us before the decision, where vbias is about 0.9 mV above its settled value (wake_shift_mv, against the settled trip with the previous decision low). comparator_memory_lsb is the larger shift in LSB, held at or below 0.25 LSB by the row comparator_memory.

## Results

Runs of `signoff sim benches/blocks.toml memory --corner CORNER --samples 0` (nominal) and `--samples 2 -j 2` (samples 1 and 2, the seeds of conv_corner), on the extracted array and comparators.

| corner | sample | memory_lsb | sampled_memory_lsb | residue_memory_lsb | hold_memory_lsb | worst predecessor | code_move | vbias_blank_mv | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| slow | nominal | 0.0029 | 0.0018 | 0.0029 | 0.0016 | low (residue, 176.0) | 0 | 1.13 | 888 |
| slow | 1 | 0.0030 | 0.0018 | 0.0030 | 0.0022 | low (residue, 176.0) | 1 | 1.02 to 1.04 | 870 |
| slow | 2 | 0.0030 | 0.0019 | 0.0030 | 0.0014 | low (residue, 176.0) | 0 | 1.20 to 1.21 | 904 |
| fast | nominal | 0.0201 | 0.0022 | 0.0201 | 0.0024 | low (residue, 100.0) | 0 | 0.004 to 0.007 | 872 |
| fast | 1 | 0.0223 | 0.0022 | 0.0223 | 0.0024 | low (residue, 100.0) | 0 | 0.004 to 0.007 | 824 |
| fast | 2 | 0.0216 | 0.0022 | 0.0216 | 0.0026 | low (residue, 100.0) | 0 | 0.004 to 0.008 | 790 |

No run stopped on a time step (tight_runs 0). A conversion cost 31.7 to 36.3 CPU s (conversion_cpu_s), on an 8-core machine with other runs beside them. The row memory, at or below 0.25 LSB, is met in every run.

The move after each predecessor, the larger of the two targets (sampled value / residue, LSB):

| corner | sample | blank | low | high | mid | near |
|---|---|---|---|---|---|---|
| slow | nominal | -0.0002 / +0.0002 | -0.0010 / -0.0029 | +0.0008 / -0.0011 | -0.0002 / +0.0002 | +0.0002 / 0.0000 |
| slow | 1 | -0.0005 / -0.0003 | -0.0011 / -0.0030 | +0.0010 / -0.0011 | -0.0003 / +0.0002 | 0.0000 / 0.0000 |
| slow | 2 | -0.0003 / -0.0003 | -0.0008 / -0.0030 | +0.0011 / -0.0009 | -0.0002 / -0.0003 | 0.0000 / +0.0001 |
| fast | nominal | -0.0003 / -0.0123 | -0.0014 / +0.0108 | +0.0013 / -0.0030 | +0.0003 / +0.0003 | +0.0002 / +0.0001 |
| fast | 1 | -0.0005 / -0.0140 | -0.0016 / +0.0117 | +0.0014 / -0.0032 | +0.0003 / +0.0003 | 0.0000 / 0.0000 |
| fast | 2 | -0.0003 / -0.0121 | -0.0016 / +0.0127 | +0.0013 / -0.0028 | -0.0005 / +0.0003 | 0.0000 / +0.0001 |

At fast each residue move follows the level that comes after the target rather than the predecessor: 0.5 LSB follows blank, 255.5 LSB follows low, 128.0 LSB follows high and target + 1 follows mid.

The comparator's share, runs of `signoff sim benches/blocks.toml fine_memory --corner CORNER` with `--samples 0` and `--samples 2`:

| corner | sample | trip, previous high / low (mV) | reset_shift_mv | vbias_wake_mv | wake_shift_mv | comparator_memory_lsb | cpu_s |
|---|---|---|---|---|---|---|---|
| slow | nominal | -0.2332 / -0.2478 | +0.0146 | 0.878 | +0.0024 | 0.0023 | 155 |
| slow | 1 | -0.5237 / -0.5359 | +0.0122 | 0.897 | +0.0024 | 0.0020 | 150 |
| slow | 2 | -1.3464 / -1.3464 | 0.0000 | 0.865 | +0.0171 | 0.0027 | 142 |
| fast | nominal | -0.5237 / -0.5188 | -0.0049 | 0.000 | 0.0000 | 0.0008 | 146 |
| fast | 1 | +0.0452 / +0.1062 | -0.0610 | 0.000 | -0.0464 | 0.0098 | 139 |
| fast | 2 | +0.0232 / +0.0452 | -0.0220 | 0.000 | -0.0024 | 0.0035 | 142 |

The samples of fine_memory draw their mismatch in a netlist other than the converter's, so sample 1 here is not the fine comparator of the converter's sample 1. At fast vbias has settled 0.65 us after pd, so the woken search differs from the settled one by its timing alone, and its 46 uV at sample 1 shows how closely two searches of the same trip agree there. The reset shifts are of the same size, so at fast they are within the resolution of the simulation.

- The sampled value is lower after the low end and higher after the high end, by about 0.001 LSB each, at both corners. That is what a tracking error of the previous input looks like, about 1e-5 of the step, and is of the order of sampler_track's settling error at slow, 0.002 LSB for a full-scale step (doc/sampler.md). We did not separate the bootstrap capacitor and the bottom plates from the tracking: whatever they leave is inside this 0.002 LSB.
- At fast the residue moves by up to 0.022 LSB, ten times the sampled value's move, and it follows the level that comes next: down when 0.5 LSB follows, up when 255.5 LSB follows, and not at all when the target follows itself. The off sampler switches leak at 85 C (sampler_track's droop is 0.19 LSB over 2 us at fast), so the held charge drifts toward the next input during the 140 ns from r3 to the last decision. It is droop, not memory of the conversion before, and it stays within the droop budget.
- vbias is 1.0 to 1.2 mV above its settled value in the first conversion after the blanking at slow, and 4 to 8 uV at fast. It moves the sampled value by no more than any other predecessor, and the comparator's trip by 2 to 17 uV at slow, under 0.003 LSB (fine_memory).
- The flash hold moves about as much as the top plates, and its error is corrected by the redundancy.

## The code that moved

At slow with sample 1, target 176.0 came out 176 after blank, high, near and self, and 177 after low and mid. Only b0 differed. The residue before that decision was 0.196 to 0.199 LSB in all six conversions, and the decisions did not follow it: 0.1975 LSB gave 176 and 0.1956 LSB gave 177. The comparator's trip at this sample lies within those 20 uV, where the decision rests on what ngspice resolves.

We ran the deck of that bench's second run again in ngspice alone, once with v(f) and the comparator's latch nodes saved (the same codes), and once with `.option reltol=1e-5` after the includes in place of the configuration's 1e-4 (13.6 against 6.6 minutes of wall time, side by side). With 1e-5 all six conversions gave 177, and the sampled value and the residue moved by the same 0.0018 and 0.0029 LSB as with 1e-4. The code flip therefore comes from the solver's tolerance and not from the circuit, at an input within about 0.003 LSB of the code edge. A code read at reltol 1e-4 is not resolved closer than that to an edge, which is why the bench holds the analog moves and prints code_move only as a reading. We did not run tt. The distance of an input to its code edge changes with the corner, so the same input need not lie within the solver's tolerance of its edge there.

## Not run

- tt, and the 500 kS/s rate. At 500 kS/s tracking is eight times longer and so is the hold, so the droop toward the next input grows with it. sampler_track holds that droop at 0.19 LSB over 2 us at fast, under its 0.25 LSB target.
- Targets other than 100.0 and 176.0, and predecessors other than the six.
- A bisection of a code edge after each predecessor on the whole converter, which would cost about 60 conversions a corner. The residue and fine_memory stand in for it.
