# Capacitor DAC

The cdac holds both halves of the array with their bottom-plate drivers. Each side has 128 unit capacitors on one top plate: six MSB groups of 16 units, fine groups of 16, 8, 4, 2 and 1 units, and one dummy unit whose bottom plate is tied to vrefn. The top plates are sampled by the samplers with every bottom plate at vrefp, and a control input that goes high pulls its group's bottom plates to vrefn.

## Ports

| port | direction | description |
|---|---|---|
| topp, topn | inout | top plates of the P and N halves |
| msbp0 to msbp5 | input | MSB unit j, P group of 16 units, high pulls it to vrefn |
| msbn0 to msbn5 | input | MSB unit j, N group of 16 units |
| lsbp0 to lsbp4 | input | P fine group i of 2^i units |
| lsbn0 to lsbn4 | input | N fine group i of 2^i units |
| vrefp | supply | 0.8 V reference, source of the driver PMOS |
| vrefn | supply | 0 V reference, source of the driver NMOS |
| vdd | supply | 1.2 V for the input buffers |
| vss | supply | ground, NMOS bulk and wire loads |

## Design

- Unit: one cap_cmim of 2 um by 2 um, about 6.3 fF with its fringe, so a half is about 0.81 pF. Each unit is its own instance, so that every unit draws its own mismatch. PLUS (the top plate) goes to topp or topn.
- Every control input is buffered by sg13g2_buf_1 from vdd, which then drives an inverter whose PMOS source is vrefp and whose NMOS source is vrefn. The PMOS bulk is vrefp. With its gate at 1.2 V and its source at 0.8 V the PMOS is off with 0.4 V to spare at every corner.
- Driver widths (NMOS / PMOS, l = 0.13 um): 0.5 / 1 um for the 16-unit groups, 0.3 / 0.6 um for 8 units, 0.15 / 0.3 um for 4, 2 and 1 units. A 16-unit group sees about 100 fF, so the driver's time constant is near 0.1 ns and the settling is set by the buffer and the reference resistance. Larger drivers would only add gate charge and crowbar current.
- Estimated wire loads (cparasitic): 10 fF from each top plate to vss for the TopMetal1 route over the 16 by 8 half, 0.5 fF from topp to topn for halves 10 um apart with a grounded shield, and 1 fF plus 0.4 fF a unit on each bottom-plate net.

The top-plate parasitic budget is 3% of the array. With the measured switch and the architecture's allowances it stands as follows.

| item | fF at tt |
|---|---|
| sampler array switch (sampler_track, tt, sw_cap_ff) | 1.0 |
| fine comparator input gate (allowance) | 12 |
| top-plate route (estimate) | 10 |
| P-to-N coupling, counted twice | 1.0 |
| total | 24.0 |
| 3% of a 0.81 pF half | 24.3 |

At the fast cap corner the MIM and the wiring fall by 10% while the comparator gate does not, so the total is about 3.1% of the array. The single-sided measurement below (2.97% attenuation at fast, coupling counted once) agrees.

## Results

Bench benches/cdac_settle.sp on the schematic with estimated wire loads. Each top plate is loaded by 12 fF for the comparator gate and preset to 0.4 V through a kit NMOS of 1 um, whose gate idles at -0.4 V once open so that it stays off while topp goes below 0 V. The references come through 50 ohm each and the controls through kit buffers with 0.5 ns edges. The bench first runs a mid-scale conversion at 4 MS/s timing (k = 3, then the five fine groups on alternate sides, then the return to vrefp), then the six P MSB groups at once, then each P group alone. Weights are the topp step 13 ns after each edge, in LSB of 6.25 mV. atten_pct is the shortfall of the mean MSB weight against 16 LSB. settle_ns is taken from the control pin's mid-swing to the last time topp is outside 0.1 LSB of its final value. power_uw is vdd and vrefp over the 250 ns of the mid-scale conversion. Each run was made with `signoff sim /work/runs/frontend/frontend.toml cdac_settle --corner CORNER`.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| w_msb0 to w_msb5 (LSB) | 15.549 to 15.550 | 15.569 to 15.570 | 15.525 to 15.526 | |
| w_lsb4 (LSB) | 15.550 | 15.570 | 15.526 | |
| w_lsb3 (LSB) | 7.775 | 7.785 | 7.763 | |
| w_lsb2 (LSB) | 3.887 | 3.892 | 3.881 | |
| w_lsb1 (LSB) | 1.944 | 1.946 | 1.941 | |
| w_lsb0 (LSB) | 0.972 | 0.973 | 0.970 | |
| atten_pct | 2.82 | 2.69 | 2.97 | 3 or less |
| six_step_lsb (six P groups) | 93.29 | 93.41 | 93.15 | |
| settle_ns (six-group step, 0.1 LSB) | 2.44 | 4.06 | 1.51 | 10 at slow |
| power_uw (4 MS/s, mid-scale) | 2.07 | 2.08 | 2.28 | 4 |
| vrefp_idle_na (six P groups low) | 0.13 | 0.01 | 8.5 | |

The weights have no mismatch in these runs, so their ratios are exact and only the attenuation shows. The leakage from vrefp at fast comes from the off NMOS of the groups still at vrefp, about 1 nA per um of width.

Not run yet: mismatch samples, the worst-case code for power (all six MSB groups on one side), the 500 kS/s power, and the extracted array.

## Failures met

No design failure was met in these runs. The parasitic budget is open at the fast corner, where the 12 fF allowed for the comparator gate leaves the top plate at about 3.1% of the array. A comparator gate of 10 fF or less, or a slightly larger unit, closes it.
