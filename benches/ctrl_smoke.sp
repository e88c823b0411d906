* ctrl_smoke: controller sequence through d_cosim at 4 MS/s, c = 000011 and f = 1

.param vdd=1.2

* CLOCK AND CONTROLS
* 40 MHz, rising edges at 0.25 ns + n * 25 ns; rst_n released at 33 ns, pd raised at 2.608 us
Vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 33n 0 33.5n {vdd})
Rrst rst_src rst_n 50
Vpd pd_src 0 pwl(0 0 2608n 0 2608.5n {vdd})
Rpd pd_src pd 50
Vlisten listen 0 0

* COMPARATOR OUTPUTS
* held constant: coarse code 2 (c1 c0 high) and every fine decision 1, so dout = 2 * 32 + 63 = 127
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 {vdd}
Vc0 c0 0 {vdd}
Vf f 0 {vdd}

* BRIDGES IN
Abridge_in [clk rst_n pd listen c5 c4 c3 c2 c1 c0 f]
+ [d_clk d_rst_n d_pd d_listen d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f] bridge_in
.model bridge_in adc_bridge(in_low=0.59 in_high=0.61 rise_delay=0.1n fall_delay=0.1n)

* CONTROLLER
* Vector bits are listed most significant first, in the order of the wrapper's concatenation.
Actrl [d_clk d_rst_n d_pd d_listen d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f]
+ [d_sample d_cclk d_fclk d_msbp5 d_msbp4 d_msbp3 d_msbp2 d_msbp1 d_msbp0
+  d_msbn5 d_msbn4 d_msbn3 d_msbn2 d_msbn1 d_msbn0 d_lsbp4 d_lsbp3 d_lsbp2 d_lsbp1 d_lsbp0
+  d_lsbn4 d_lsbn3 d_lsbn2 d_lsbn1 d_lsbn0 d_pd_core d_listen_core
+  d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid] null ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/mousa_ctrl_cosim.so" delay=0.1n

* BRIDGES OUT
Abridge_out [d_sample d_cclk d_fclk d_msbp5 d_msbp4 d_msbp3 d_msbp2 d_msbp1 d_msbp0
+  d_msbn5 d_msbn4 d_msbn3 d_msbn2 d_msbn1 d_msbn0 d_lsbp4 d_lsbp3 d_lsbp2 d_lsbp1 d_lsbp0
+  d_lsbn4 d_lsbn3 d_lsbn2 d_lsbn1 d_lsbn0 d_pd_core d_listen_core
+  d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid]
+ [sample cclk fclk msbp5 msbp4 msbp3 msbp2 msbp1 msbp0 msbn5 msbn4 msbn3 msbn2 msbn1 msbn0
+  lsbp4 lsbp3 lsbp2 lsbp1 lsbp0 lsbn4 lsbn3 lsbn2 lsbn1 lsbn0 pd_core listen_core
+  dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)

.tran 0.05n 2.8u 0 0.5n

.control
set num_threads=1
run
let half = 0.6
let period = 25n

* SAMPLE
* first conversion after the wake-up cycle 9, then the second one for the tracking time
meas tran t_sample_rise when v(sample)=0.6 rise=2
meas tran t_sample_fall when v(sample)=0.6 fall=2
meas tran t_sample_fall3 when v(sample)=0.6 fall=3
let td_edge = t_sample_rise - 5n
meas tran t_f9 when v(clk)=0.6 fall=1 td=$&td_edge
let td_edge = t_sample_fall - 5n
meas tran t_r2 when v(clk)=0.6 rise=1 td=$&td_edge
let sample_rise_ns = (t_sample_rise - t_f9) / 1n
let sample_fall_ns = (t_sample_fall - t_r2) / 1n
let tracking_ns = (t_sample_fall - t_sample_rise) / 1n
echo "sample_rise_ns = $&sample_rise_ns"
echo "sample_fall_ns = $&sample_fall_ns"
echo "tracking_ns = $&tracking_ns"

* COARSE CLOCK
let td_edge = t_sample_fall
meas tran t_cclk_rise when v(cclk)=0.6 rise=1 td=$&td_edge
meas tran t_cclk_fall when v(cclk)=0.6 fall=1 td=$&td_edge
let cclk_delay_cycles = (t_cclk_rise - t_sample_fall) / period
let cclk_width_ns = (t_cclk_fall - t_cclk_rise) / 1n
echo "cclk_delay_cycles = $&cclk_delay_cycles"
echo "cclk_width_ns = $&cclk_width_ns"

* FINE CLOCK
* six pulses between this sample fall and the next one
let fclk_pulses = 0
let k = 1
while k <= 7
  meas tran t_fclk when v(fclk)=0.6 rise=$&k td=$&td_edge
  if t_fclk lt t_sample_fall3
    let fclk_pulses = fclk_pulses + 1
  end
  if k = 1
    let fclk_first_cycles = (t_fclk - t_sample_fall) / period
  end
  let k = k + 1
end
echo "fclk_pulses = $&fclk_pulses"
echo "fclk_first_cycles = $&fclk_first_cycles"

* FINE SWITCH ORDER
* lsbp4 at r4 (two cycles after the sample fall), then lsbp3 to lsbp0 one cycle apart
meas tran t_lsbp4 when v(lsbp4)=0.6 rise=1 td=$&td_edge
meas tran t_lsbp3 when v(lsbp3)=0.6 rise=1 td=$&td_edge
meas tran t_lsbp2 when v(lsbp2)=0.6 rise=1 td=$&td_edge
meas tran t_lsbp1 when v(lsbp1)=0.6 rise=1 td=$&td_edge
meas tran t_lsbp0 when v(lsbp0)=0.6 rise=1 td=$&td_edge
let lsbp4_cycles = (t_lsbp4 - t_sample_fall) / period
let lsbp_steps_in_order = 0
if (t_lsbp4 lt t_lsbp3) & (t_lsbp3 lt t_lsbp2) & (t_lsbp2 lt t_lsbp1) & (t_lsbp1 lt t_lsbp0)
  let lsbp_steps_in_order = 1
end
let lsbp_span_cycles = (t_lsbp0 - t_lsbp4) / period
meas tran lsbn_max max v(lsbn4)
echo "lsbp4_cycles = $&lsbp4_cycles"
echo "lsbp_steps_in_order = $&lsbp_steps_in_order"
echo "lsbp_span_cycles = $&lsbp_span_cycles"
echo "lsbn_max_v = $&lsbn_max"

* COARSE SWITCHES
* read in cycle 5 of the same conversion
let t_read = t_sample_fall + 3.5 * period
meas tran m0 find v(msbp0) at=$&t_read
meas tran m1 find v(msbp1) at=$&t_read
meas tran m2 find v(msbp2) at=$&t_read
meas tran m3 find v(msbp3) at=$&t_read
meas tran m4 find v(msbp4) at=$&t_read
meas tran m5 find v(msbp5) at=$&t_read
let msbp_code = (m0 gt half) + 2 * (m1 gt half) + 4 * (m2 gt half) + 8 * (m3 gt half) + 16 * (m4 gt half) + 32 * (m5 gt half)
meas tran n0 find v(msbn0) at=$&t_read
meas tran n5 find v(msbn5) at=$&t_read
let msbn_ends = (n0 gt half) + 2 * (n5 gt half)
echo "msbp_code = $&msbp_code"
echo "msbn_ends = $&msbn_ends"

* OUTPUT
meas tran t_valid when v(valid)=0.6 rise=1
meas tran t_valid_fall when v(valid)=0.6 fall=1
let t_read = t_valid + 5n
meas tran d0 find v(dout0) at=$&t_read
meas tran d1 find v(dout1) at=$&t_read
meas tran d2 find v(dout2) at=$&t_read
meas tran d3 find v(dout3) at=$&t_read
meas tran d4 find v(dout4) at=$&t_read
meas tran d5 find v(dout5) at=$&t_read
meas tran d6 find v(dout6) at=$&t_read
meas tran d7 find v(dout7) at=$&t_read
let dout_code = (d0 gt half) + 2 * (d1 gt half) + 4 * (d2 gt half) + 8 * (d3 gt half) + 16 * (d4 gt half) + 32 * (d5 gt half) + 64 * (d6 gt half) + 128 * (d7 gt half)
let valid_width_ns = (t_valid_fall - t_valid) / 1n
* conversions that ended before the first valid one (first end at r9, 7 cycles after the first sample fall)
meas tran t_first_fall when v(sample)=0.6 fall=1
let blanked_conversions = (t_valid - t_first_fall - 7 * period) / (10 * period)
echo "dout_code = $&dout_code"
echo "valid_width_ns = $&valid_width_ns"
echo "blanked_conversions = $&blanked_conversions"

* WAKE AND POWER-DOWN
* rising clock edges from rst_n release to pd_core falling, and from pd rising to pd_core rising
meas tran t_rst when v(rst_n)=0.6 rise=1
meas tran t_pd_core_fall when v(pd_core)=0.6 fall=1
meas tran t_pd when v(pd)=0.6 rise=1
meas tran t_pd_core_rise when v(pd_core)=0.6 rise=1 td=2u
meas tran t_edge_a when v(clk)=0.6 rise=1 td=$&t_rst
meas tran t_edge_p when v(clk)=0.6 rise=1 td=$&t_pd
let wake_edges = 1 + floor((t_pd_core_fall - t_edge_a) / period + 0.5)
let pd_edges = 1 + floor((t_pd_core_rise - t_edge_p) / period + 0.5)
let t_after = t_pd_core_rise + 1n
meas tran sample_after_pd max v(sample) from=$&t_after to=2.8u
echo "wake_edges = $&wake_edges"
echo "pd_edges = $&pd_edges"
echo "sample_after_pd_v = $&sample_after_pd"
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc

.end
