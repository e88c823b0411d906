# Sampler

The sampler is a bootstrapped NMOS switch with two outputs. One boosted gate (boost) drives the array switch from vin to the array top plate (top) and the hold switch from vin to the flash hold capacitor (hold), so the flash and the array are sampled by the same falling edge. Two instances are used, one a side. The hold capacitor is inside the block and the array is outside it.

## Ports

| port | direction | description |
|---|---|---|
| vin | input | analog input of one side, 0 to 0.8 V, from 100 ohm |
| top | output | array top plate of the same side |
| hold | output | flash hold node, 1 pF to vss inside the block |
| sample | input | 1.2 V logic from the controller, high to track, buffered inside |
| vdd | supply | 1.2 V |
| vss | supply | ground |

## Design

We use the classic bootstrap with a PMOS gate connect. While sample is low, the bootstrap capacitor (bt to bb) is charged to vdd, and boost is pulled to vss through a vdd-gated cascode. When sample rises, Xm_gn_start pulls gn low, Xm_connect joins bt to boost, and Xm_input lifts bb to vin, so boost rides about 0.8 vdd above vin. A weak keeper (Xm_gn_hold, gated by boost) then holds gn at bb for the rest of tracking. When sample falls, sb discharges boost and both switches open together.

- Array switch 0.5 um / 0.13 um. Its width is set by leakage, not by speed. At the fast corner an lv NMOS at zero gate-source voltage leaks about 1 nA per um into a top plate near 0 V, and 0.25 LSB over 2 us on 0.83 pF allows 0.65 nA. At 0.5 um the time constant is still 3.6 ns at the slow corner against the 5.5 ns that tracking to 0.1 LSB in 55 ns needs, and the switch puts about 1 fF on the top plate.
- Hold switch 0.6 um, in the ratio of the hold (1.02 pF) to the array side (0.83 pF with its parasitic), so both branches have the same time constant. A 0.3 um dummy gated by sb sits on hold to take back the hold switch's channel charge.
- Hold capacitor 1 pF (cap_cmim 25.8 um square), so that the kick of six comparators moves it little against the ladder taps.
- Bootstrap capacitor 80 fF (7.3 um square). The measured boost is 0.97 V above vin at tt, 0.88 V at slow and 1.05 V at fast.
- The discharge path (1 um, with its 1 um cascode) is stronger than Xm_charge and Xm_connect in series, and Xm_gn_start (1 um) is stronger than Xm_gn_off (0.3 um). Both ratios are needed at the slow corner (see failures below).
- sample is buffered by sg13g2_buf_1, and sb comes from sg13g2_inv_1.
- Estimated wire loads (cparasitic) are placed on boost, bt, bb, top and hold. The 3 fF on bt stands for the n-well of the three PMOS, whose bulk is bt.

By the bias at track and hold, checked by hand and not by a probe in the bench, no gate sees more than about vdd across gate and channel. As in every bootstrapped switch, boost reaches vin + vdd against the p-substrate, so the gate-to-bulk voltage of Xm_top, Xm_hold and Xm_input is up to 2 V while their channels are on. The cascode keeps the discharge device under vdd.

## Results

Bench benches/sampler_track.sp on the schematic with estimated wire loads. Two samplers are driven from a 100 ohm differential source, each top is loaded by 0.81 pF of cap_cmim plus 24 fF of cparasitic, and sample comes from a kit buffer with 0.5 ns edges and 40 MHz timing (62.5 ns of tracking). The time constants come from the 10% to 90% rise of topp and holdp for a 0 to 0.8 V step. The droop is read on topp near 0 V with vinp at 0.8 V for 2 us. power_uw is both samplers from vdd over one 250 ns period. Each run was made with `signoff sim benches/blocks.toml sampler_track --corner CORNER`.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| tau_top_ns | 2.24 | 3.58 | 1.72 | 5.5 or less |
| tau_hold_ns | 2.19 | 3.46 | 1.69 | |
| skew_ns | 0.06 | 0.12 | 0.03 | within 1 |
| settle_err_lsb (after 55 ns) | 0.00002 | 0.002 | 0.0008 | 0.1 or less |
| boost_v (boost above vin at 0.8 V) | 0.97 | 0.88 | 1.05 | |
| sw_cap_ff (switch on the top plate) | 1.00 | 0.96 | 1.06 | 4 or less |
| droop_lsb (2 us, top at 11 mV) | 0.002 | 0.00001 | 0.19 | 0.25 at fast |
| power_uw (two samplers, 4 MS/s) | 0.57 | 0.58 | 0.79 | 3 |

Not run yet: the distortion at 2 MHz (budget -60 dBc), the 500 kS/s power (budget 0.4 uW, which the 4 MS/s energy scaled by 1/8 meets), the injection on hold and the hold-to-tap common mode with the comparators attached, mismatch samples, and the real cdac in place of the array stand-in.

## Failures met

| case | cause | fix |
|---|---|---|
| Operating point failed (NaN) with vin at 0.8 V and sample low, gear with reltol 1e-4 | cap_cmim has a 55 mOhm resistor in series with its PLUS terminal, and on the floating hold node that ill-conditioned the matrix | the hold capacitor is turned round, PLUS on vss and MINUS on hold |
| Slow corner: 4.1 uW, with about 0.9 pC a cycle taken from vdd just after sample fell | the keeper Xm_gn_hold (0.3 um) held gn low while boost was half-way, so Xm_connect stayed on and Xm_charge fed the discharge path for some 25 ns | keeper cut to 0.15 um / 0.3 um, discharge path and cascode raised to 1 um |
| Slow corner, after that fix: boost never rose | Xm_gn_off, raised to 0.5 um, beat Xm_gn_start (0.5 um) when sample rose | Xm_gn_off back to 0.3 um, Xm_gn_start 1 um |

At the slow corner the bench's DC operating point still fails gmin and source stepping, and ngspice falls back to a transient operating point. The first tracking window at 10 ns sets every node before any figure is read, so the figures stand. A converter bench that starts with sample low will meet the same fallback.

## Held error on a tone

Bench sampler_sine drives both samplers, loaded by the real array and the fine comparator's gates, with 63 cycles of a -1 dBFS tone in 128 samples at 4 MS/s (1.97 MHz), and reads each held top-plate and hold difference 30 ns after the sample pin falls. benches/sine_post.tcl takes the SNDR of each record over all bins but DC and the skew of the hold against the array from the phase of the tone bin. The deck sets chgtol=1e-16, because the run stalled on vrefp at 14 us with the default.

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| sndr_top_db | 77.29 | 63.73 | 94.71 | sampler_sine (benches/blocks.toml) |
| sndr_hold_db | 77.77 | 64.00 | 94.26 | sampler_sine |
| skew_ns, hold later than array | 0.364 | 0.564 | 0.243 | sampler_sine |
