# mousa_ctrl

The controller runs one conversion in ten clock cycles. A cycle counter steps through sampling, the coarse flash and six fine comparisons, and every output is a flop except the three analog strobes, which are gated from flop enables and the clock. The output code is 32 times the number of coarse comparators that are high plus the six fine bits, so a bubble in the thermometer code costs nothing. pd and listen each pass through two synchronising flops. The same RTL (rtl/mousa_ctrl.sv) goes through Icarus, through Verilator into ngspice, and through Yosys and OpenROAD (Flow below).

## Ports

| port | dir | meaning |
|---|---|---|
| clk | in | 40 MHz at 4 MS/s, 5 MHz in listen mode |
| rst_n | in | asynchronous reset, active low |
| pd | in | power-down request, synchronised inside |
| listen | in | 1 selects 500 kS/s, synchronised inside and applied at a conversion boundary |
| c[5:0] | in | coarse comparator outputs, held by their latches, c[j] = 1 above threshold j |
| f | in | fine comparator output, held, 1 when topp > topn |
| sample | out | sampler switch, high = track |
| cclk | out | coarse comparator clock, high = evaluate |
| fclk | out | fine comparator clock, high = evaluate |
| msbp[5:0], msbn[5:0] | out | MSB group j of the P or N side pulled to vrefn when high |
| lsbp[4:0], lsbn[4:0] | out | fine group i (2^i Cu) of the P or N side pulled to vrefn when high |
| pd_core | out | high opens the ladder and the bias |
| listen_core | out | selects the listen ladder string |
| dout[7:0] | out | output code, changes only with valid |
| valid | out | high for one cycle per good conversion |

## Timing

Cycle n starts at rising edge rn and has its falling edge fn in the middle.

| edge | action |
|---|---|
| r9 of the previous conversion | b0 is read, dout and valid are registered, every msb and lsb output returns low |
| f9 of the previous conversion | sample rises |
| r2 | sample falls (62.5 ns of tracking at 4 MS/s) |
| f2 | cclk rises |
| r3 | c is read, msbp = c and msbn = ~c, cclk falls |
| f3 to f8 | fclk rises for b5 down to b0 |
| r4 to r8 | the bit is read and lsbp[4] (b5) down to lsbp[0] (b1) goes high if it is 1, else the lsbn bit, fclk falls |
| r9 | b0 is read and the next conversion starts |

cclk and fclk are a posedge enable ANDed with ~clk, so they run from fn to r(n+1) without glitches. sample is the OR of a negedge flop (f9 to f0) and a posedge flop (r0 to r2), so it has no glitch at r0. These three outputs are timing exceptions for the flow because clk is data in them.

## Power-down, listen and reset

- pd_core is the second synchroniser flop itself. pd must be high, meeting setup, at two rising clock edges before the clock stops. pd_core is then high, every msb and lsb output is low, and sample, cclk and fclk stay low. dout holds.
- A conversion whose b0 is read on that second edge is complete and is delivered, so valid can be high while the clock is stopped. It is captured once, at the next rising edge. Any conversion still in flight after that edge is abandoned without valid.
- When pd falls, pd_core falls on the second rising edge. The controller passes through one cycle 9 on the third edge and then starts at cycle 0, so the first conversion tracks for the full 2.5 cycles. The first sample fall is the sixth edge.
- A change of listen is applied at the first r9 at least three edges after it. listen_core changes on that edge, and the conversion ending there gives no valid. While pd is high, listen_core follows listen.
- valid stays low for two conversions after reset, pd or a change to 4 MS/s (0.5 us), and for one conversion after a change to 500 kS/s (2 us). We count conversions, not time. The wake run at the slow corner, where vbias wakes slowest, holds the first four codes after pd falls against the same inputs converted again once vbias has settled (doc/mousa_core.md).
- rst_n low sets every output at once: pd_core high, everything else low. Release then follows the pd wake-up sequence above.
- pd gates the switch outputs directly. A runt can appear only when a group would have gone down on the same edge, in a conversion that is then abandoned.

## Clock gates

Most flops change on one or two of the ten edges of a conversion, so their clock goes through a clock gate. mousa_clock_gate latches its enable while clk is low and ANDs it with clk. Icarus and Verilator run it as written, and synthesis, which defines SYNTHESIS, takes the kit's sg13g2_lgcp_1 in its place. Each enable is decoded from the cycle counter one cycle ahead, and every gate but the code gate is also open while the controller is idle (pd_sync high or not active), because the power-down branch clears the switches and the strobe enables and the start branch loads the blanking count on edges where the counter is held at 9.

| gate | flops | open on the edges where next_cycle is |
|---|---|---|
| strobe_gate | sample_rise, cclk_enable, fclk_enable, valid | 0, 2, 3, 9, or idle |
| msbp_gate, msbn_gate | msbp_state, msbn_state (6 each) | 3, 9, or idle |
| g_lsb_gate[i], i = 0 to 4 | lsbp_state[i], lsbn_state[i] | 8 - i, 9, or idle |
| count_gate | listen_core, blank (3) | 9, or idle |
| code_gate | dout (8) | 9 with a good conversion (deliver) |

The cycle counter, active, the pd and listen synchronisers and the negedge sample flop see every edge, 10 flops in all, and 37 flops sit behind the ten gates. The blanking count has two bits, enough for its largest value of 2. No gate drives more than eight flops, the Liberty's fanout limit, so the flow leaves the gated nets out of the clock tree (Flow). Inside each group the flop's own branch conditions stay as they were, so a gate that opened on every edge would change nothing but the power. The listen synchroniser stays on the clock: gated to the edges before r9 it would hand the start branch a stale listen right after a short pd pulse.

The strobe clock, ~(clk | pd_sync), is one module too, mousa_strobe_clock, which synthesis maps onto one sg13g2_nor2_1. cclk and fclk are its output ANDed with their enables.

## d_cosim wrapper

rtl/mousa_ctrl_cosim.v has one 11-bit input vector and one 36-bit output vector, because vlnggen reorders ports and names its library after the first .v file. d_cosim maps vector bits most significant first, so the wrapper concatenates the signals in the order that a deck lists its nodes, each bus high bit first.

| d_cosim input position | in bit | signal |
|---|---|---|
| 0 | 10 | clk |
| 1 | 9 | rst_n |
| 2 | 8 | pd |
| 3 | 7 | listen |
| 4 to 9 | 6 to 1 | c5 to c0 |
| 10 | 0 | f |

| d_cosim output position | out bit | signal |
|---|---|---|
| 0 | 35 | sample |
| 1 | 34 | cclk |
| 2 | 33 | fclk |
| 3 to 8 | 32 to 27 | msbp5 to msbp0 |
| 9 to 14 | 26 to 21 | msbn5 to msbn0 |
| 15 to 19 | 20 to 16 | lsbp4 to lsbp0 |
| 20 to 24 | 15 to 11 | lsbn4 to lsbn0 |
| 25 | 10 | pd_core |
| 26 | 9 | listen_core |
| 27 to 34 | 8 to 1 | dout7 to dout0 |
| 35 | 0 | valid |

The stock Verilator shim of ngspice 45 tests output bit i with (1 << i), an int, so bits 31 to 35 of a 36-bit output come out wrong (a test vector showed bits 32 to 35 repeating bits 0 to 3). rtl/Makefile copies the shim into build/cosim/src with 64-bit masks, and vlnggen compiles that copy because it searches ./src before its own folder. `make` in rtl/ builds build/cosim/mousa_ctrl_cosim.so (about 10 s) and works from a copy of rtl/ alone. A deck names the library as "$ROOT/build/cosim/mousa_ctrl_cosim.so", which signoff fills in. A bare ngspice run needs $ROOT replaced by hand in the .model line. Each deck holds one controller instance, since the shim keeps its output history in a static array.

## Logic bench

tb/tb_mousa_ctrl.sv runs the controller inside the real-number model of the converter (model/mousa_model.sv), ideal and noiseless, so every code comes from the model's flash, array and fine comparator switched by this RTL. The bench holds an input for each conversion, changing it half a cycle after r9 so that it never moves on the sampling edge, and compares each code with the ideal one, floor(x) clamped to 0 to 255 for an input x in LSB from the negative full scale. Coarse errors are written into model.trip. Every code is also checked against the coarse and fine decisions that the bench read on the controller's own edges.

The bench checks every output 0.5 ns after every clock edge against the timing table, requires each strobe edge to fall on the clock edge of the right direction, and counts 2 sample, 2 cclk and 12 fclk edges per conversion. valid must follow the blanking after every wake-up, and dout may change only with a good conversion.

| part | 4 MS/s | 500 kS/s |
|---|---|---|
| sweep of 264 inputs, x = -3.5 to 259.5, ideal trips | 264 | 264 |
| random inputs over the range, fixed seed, ideal trips | 200 | 200 |
| sweeps with the trips 15 LSB off, alternately up and down, both ways | 528 | |
| random inputs with each trip off by a random -15 to +15 LSB | 200 | 100 |
| pd raised in each of the ten cycles, the clock stopped high and low | 20 cases | 20 cases |
| listen raised at 4 MS/s and lowered at 500 kS/s in each of the ten cycles, and once more raised to start the 500 kS/s part | 11 cases | 10 cases |
| reset in each of the ten cycles, high half in even cycles, low half in odd | 10 cases | 10 cases |
| pd pulse seen by the controller on one edge, raised in each of cycles 3 to 7 of a conversion whose coarse word is 000000 | 5 cases | 5 cases |

Every code in the pd, listen and reset cases comes from a new random input with random trip errors. One reset at each rate wakes at the other rate. A pd pulse is raised 0.2 cycles after r3 to r7 and falls 0.7 cycles after the next edge, so pd_sync is high at exactly one rising edge, the only edge on which the power-down branch clears the switches. The input of 20.5 LSB leaves msbn at 111111, and the first code after the pulse must be right and must follow the full blanking. The run checks 2064 codes, 1344 at 4 MS/s and 720 at 500 kS/s, 1126 of them with trips moved, and 141 blanked conversions.

tb/tb_mousa_ctrl_reset.sv stays on the controller alone, because only there can c and f be unknown too. It starts with every input unknown, resets with the clock stopped and running, converts 20 times and resets in mid-conversion, and counts output bits that are not 0 or 1 and outputs away from their reset values.

tb/logic.tcl builds both with iverilog -g2012 and prints failures (the bench's failed checks plus the reset test's wrong reset values), unknown_outputs, codes_checked and cpu_s, the CPU of its child processes. A compile error, a $fatal, a run without $finish or a missing count line exits 1 and prints no count. signoff runs it as the bench logic, judged by the rows logic_bench and logic_reset. `make logic` runs it with -strict, which also exits 1 on any count above 0, and `make test` runs tb/logic_test.tcl (19 tests of the runner on small benches) and then the same. The bench has a limit of 10 ms of simulated time, counted as a failure, and signoff stops it after 5 minutes.

The fault tests/faults/stale_last_bit.patch takes the last bit of the code from a flop on f, so dout carries b1 in place of b0. tests/faults/gate_misses_pd.patch leaves pd_sync out of the enables of every gate but the code gate, so the edge on which the power-down branch first runs is gated off. signoff plants both for the row logic_bench. Applied by hand to the gated controller, `tclsh tb/logic.tcl` gave failures = 2044 for the first and 192 for the second, from the first pd pulse case on, where msbn stays at 111111 through the restart and is on the array while it samples.

We also ran the bench on scratch copies of the controller, not kept in the project.

| copy | failures | wrong codes |
|---|---|---|
| lsbp bit-reversed | 16713 | 1700 |
| msbp and msbn swapped | 29664 | 1773 |
| coarse count left out of dout | 3276 | 1638 |
| lsbp[0] never set | 4196 | 1014 |
| seven blanked conversions at 4 MS/s | 657 | 128 |
| two blanked conversions at 500 kS/s | 205 | 41 |
| no blanking after a listen change | 713 | 0 |
| fclk not gated by pd | 36 | 0 |
| fclk enable kept through pd | 144 | 0 |
| valid not cleared by pd | 48 | 0 |
| dout without reset | 1184 | 0 |

With dout left out of the reset, the reset test gave unknown_outputs = 16 and reset_value_errors = 3. Two more copies, the cycle counter reset to 0 and the negedge sample flop without reset, changed no output, since the start through cycle 9 sets both before they act.

## Flow

`tclsh flow/flow.tcl` takes the RTL through the stock OpenROAD flow for ihp-sg13g2 in $FLOW_HOME, with flow/config.mk and flow/mousa_ctrl.sdc, and writes into $SIGNOFF_DIR, or build/flow without it. `make test` runs the tests of its scripts (flow/tests), and `make flow` runs the flow alone. After the flow, the script runs the router's rule check again on the final layout, with the filler cells in place. It then times 6_final.odb in three OpenROAD sessions, each with one Liberty alone. The slow session takes the extracted wires 11% heavier and the fast one 11% lighter, since the flow's extraction rules are nominal. The typical session estimates the power at a default activity and writes the routed delays for the gate-level bench, whose activity gives the power (Power below). Any failure stops the script with an error and a non-zero exit.

- Yosys with read_slang maps the RTL into 286 cells (4,782 um2): 47 flip-flops, 10 sg13g2_lgcp_1 clock gates and the sg13g2_nor2_1 of the strobe clock.
- CORE_UTILIZATION 65 gives a die of 120.8 by 120.8 um. The platform's 17.5 um core margin holds its TopMetal1 and TopMetal2 ring. The core ends 75% full once the tree, the port buffers and the repairs are in.
- The flow repairs both corners at once, CORNERS = slow fast with the 1.08 V 125 C and 1.32 V -40 C Liberty, with a HOLD_SLACK_MARGIN of 0.1 ns. Timing repair after the tree runs in POST_CTS_TCL, after the SDC is read again with the tree built (SKIP_CTS_REPAIR_TIMING = 1).
- The tree builder takes its arguments from CTS_ARGS: register and clock-gate sinks clustered eight to a buffer, for the Liberty's fanout limit of 8, buffers from sg13g2_buf_1 and sg13g2_buf_2, no dummy loads and no balancing of the gates' insertion delay (Power, attempts). It builds five buffers on the clock for ten flops and ten gates. pre_cts.tcl leaves the nets of the clock gates out, since no gate drives more than eight flops (flow/clock_gates.tcl, tested by flow/tests/clock_gates_test.tcl).
- Routing has tracks on the cell grid (0.48 um across, 0.42 um up) on Metal1 to Metal5 and a layer adjustment of 0.3. The filler cells are fill_1 and fill_2, without decap cells.
- cclk and fclk are an enable ANDed with the inverted clock, and the enable changes just after the rising edge. In a first run the tree builder gave the gates' clock input a subtree of its own, delayed to match the registers. That input then closed after the enable had changed, 0.13 ns late for cclk and 0.14 ns for fclk at fast, so each strobe would glitch where its enable rises. flow/pre_cts.tcl tells the builder to leave that net alone. With the clock gates in the RTL, a first synthesis put clk straight into each strobe gate, so that net was the clock's root and the builder skipped the whole clock: no tree, and clk, msb_gate and end_gate over the fanout limit. The strobe clock is now one sg13g2_nor2_1 of its own (mousa_strobe_clock), and the builder skips only its output. flow/strobes.tcl measures both margins of each gate: from the gate closing to the enable's change on the rising edge, and from the enable's last change to the gate opening on the falling edge. The smaller counts as slack.

The SDC counts every port delay from the mean clock arrival at the registers (at_mean_arrival of /opt/signoff/sdc.tcl). Listen mode runs the same edges at 5 MHz, so the 40 MHz clock covers it.

| constraint | value | reason |
|---|---|---|
| clk | 25 ns | 40 MHz at 4 MS/s |
| uncertainty | 0.2 ns setup, 0.05 ns hold | clock jitter |
| derate | 0.95 early, 1.05 late | cells and wires, clock and data |
| drivers | sg13g2_buf_4 on clk, sg13g2_buf_1 on the other inputs | |
| load | 2.5 fF on every output | one sg13g2_buf_1 input, 2.1 to 2.5 fF over the corners |
| rst_n, pd, listen | 0 to 5 ns after the rising edge | registers on clk elsewhere on the chip |
| c, f | 0.5 to 6.5 ns after the falling edge | the strobe within 1.5 ns, then a latched decision within 5 ns (fine_resolution at slow). The SR latches hold it to the rising edge |
| msbp, msbn, lsbp, lsbn | due 5 ns before the falling edge | the array settles in 3.9 ns at slow (cdac_settle) before fclk rises |
| sample, pd_core, listen_core, dout, valid | due 3 ns before the rising edge | |
| cclk, fclk | within 1.5 ns of the clk edge, no hold check | clk itself through a gate, whose enables strobes.tcl checks |

| figure | slow | fast |
|---|---|---|
| setup slack (ns) | 0.463 | 0.970 |
| hold slack (ns) | 0.286 | 0.096 |
| strobe gate margin (ns) | 0.379 | 0.157 |
| slack (ns), the least of the three | 0.286 | 0.096 |
| slew, capacitance and fanout violations | 0 | 0 |

From the same run: 0 violations in detailed routing and 0 in the rule check of the final layout, 354 cells (5,298 um2 without fillers) on a die of 14,588 um2, and 142 nW of leakage at the fast Liberty. The default-activity estimate (power_estimate_uw, 0.1 transitions a cycle on every net but the clock) is 155.7 uW, and Power below gives the measurement. OpenSTA gave a single sg13g2_dfrbpq_1 with its data held 2.05 uW at 40 MHz (51 fJ a cycle), where the flop's CLK pin tables hold 21 to 35 fJ for a rise and a fall. We have not traced the difference. The setup slack at slow is the 1.5 ns bound on cclk, and the hold slack at fast is the repair margin on rst_n. The whole flow bench took 139.6 CPU s.

Run: `signoff sim signoff/mousa.toml flow`, which writes into build/signoff/mousa.sim.flow/spec/flow/tt.

The kit's minimal KLayout deck, run by hand on that run's GDS through the flow's own `drc` target (`make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/signoff/mousa.sim.flow/spec/flow/tt/orfs drc`), found only its 15 global density rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2), which the chip's fill answers. The flow's `lvs` target fails as installed and was not run.

## Power

We take the controller's power from the switching of its own routed netlist. After the timing sessions, the flow bench runs 6_final.v in Icarus with the kit's cell models (flow/tb_mousa_ctrl_routed.sv), beside the RTL and on the same inputs, over a full-scale ramp at each rate. flow/power.tcl then reads the netlist's VCD into OpenROAD (read_vcd) with the typical Liberty and the wires of the typical session, and gives the total power.

- The ramp runs from x = -3.5 to 259.5 LSB, one code a conversion, 264 codes at each rate: 40 MHz with listen low and 5 MHz with listen high. An ideal converter in the bench sets c[j] when cclk rises if the held input is above 48 + 32j LSB, and f at each rising fclk to the next bit of the code's place in its window, MSB first. Both change half a cycle before the controller reads them.
- The VCD holds the netlist's ports and the pins of every cell from one sample fall to another, so it spans whole conversions, the blanked ones after the wake included: 266 at 40 MHz and 265 at 5 MHz.
- The clock network takes its activity from the clock's period rather than from the VCD, so power.tcl sets the clock to the simulated rate (25 or 200 ns). OpenSTA warns when the VCD's clock differs from it by more than 10%, and the flow stops on that warning.
- Both designs are sampled a quarter period after every clock edge. A sample counts as a difference when any output of the netlist differs from the RTL's, and every code that the netlist delivers is also held to the ideal code of its input.
- The flow stops when a simulation, a VCD or a report line is missing, when the RTL does not deliver the whole ramp, on any SDF message from Icarus, or when fewer than 95% of the pins are annotated from the VCD (report_activity_annotation). OpenSTA computes its unannotated count in unsigned arithmetic, so a count that wrapped stops the flow too.

| figure | 4 MS/s, 40 MHz | 500 kS/s, 5 MHz |
|---|---|---|
| total power (uW) | 98.9 | 12.56 |
| sequential cells (uW) | 50.9 | 6.51 |
| clock network, tree buffers and clock gates (uW) | 28.0 | 3.51 |
| other logic (uW) | 19.9 | 2.54 |
| budget of the architecture (uW) | 70 | 9 |
| pins annotated from the VCD | 1185 of 1185 | 1185 of 1185 |
| half-cycle samples compared, differing from the RTL | 5330, 0 | 5310, 0 |
| codes delivered by the netlist, wrong | 264, 0 | 264, 0 |

The flow prints these as power_fast_uw, power_listen_uw, activity_annotated_pct (the lower of the two rates), gate_level_differences, gate_level_codes and gate_level_code_errors. The rows ctrl_power_fast (70 uW) and ctrl_power_listen (9 uW) hold the power, and ctrl_gate_level holds the differences at 0. The gated controller misses both power lines by about 40%, and both rows stand in signoff/pending with the attempts below. The default-activity estimate of timing.tcl (power_estimate_uw, 155.7 uW) counts every clock gate's output as a full clock, so it no longer says anything about the gated design.

An instance power report on the same design and VCD at 40 MHz, made outside the project's scripts, splits the total as follows: 27.7 uW in the ten flops that see every edge (the pd and listen synchronisers, the counter, active and the negedge sample flop, 2.1 to 3.9 uW each), 23.2 uW in the 37 gated flops, 13.8 uW in the ten clock gates (1.0 to 1.9 uW each, whatever their enable), 12.2 uW in the five tree buffers and 22.0 uW in the logic and the port buffers.

### Attempts on the controller's power

Each figure is the flow bench's power_fast_uw and power_listen_uw, one run of `tclsh flow/flow.tcl` on the design as it stood.

| attempt | design | 40 MHz (uW) | 5 MHz (uW) |
|---|---|---|---|
| 0 | no clock gates | 181.1 | 22.9 |
| 1 | nine gates as planned (msbp, msbn, five fine pairs, count, code), the counter, synchronisers, strobe enables and valid on every edge, the stock tree of sg13g2_buf_4 and sg13g2_buf_8 | 109.1 | 13.83 |
| 2 | as 1, tree from sg13g2_buf_1 and sg13g2_buf_2 | 104.8 | 13.29 |
| 3 | as 2, strobe enables and valid behind a tenth gate, the counter's upper bits and active behind an eleventh enabled on odd cycles, a two-bit blanking count | 106.5 | 13.49 |
| 4 | as 3, the tree builder clusters the gates eight to a buffer, without dummy loads or insertion-delay balancing | 98.3 | 12.46 |
| 5 | as 4 without the counter's gate (kept) | 98.9 | 12.56 |
| 6 | as 5 with CORE_UTILIZATION 75 and PLACE_DENSITY 0.85 (not kept) | 100.9 | 12.81 |

- The tree builder takes clock gates for macro sinks and clusters them four to a buffer. In attempt 3 it built nine tree buffers for twelve gates and six flops, and the tree cost more than the gating saved.
- The counter's gate in attempts 3 and 4 toggles its enable with cycle[0] on every edge. That gate alone took 2.9 uW, against about 2.5 uW saved in its four flops, so attempt 5 puts the counter back on the clock.
- A smaller die did not shorten the clock wires enough to pay for the denser placement.

Even with the 37 gated flops free, the every-edge flops, the gates, the tree and the logic of attempt 5 add up to 76 uW, over the 70 uW line. The line needs fewer flops on every edge and fewer gates than this controller has, for example latches in place of the switch flops or a counter with fewer clocked bits. That is a redesign beyond the clock gating, so ctrl_power_fast and ctrl_power_listen stay unmet with the figures of attempt 5.

The kit's cell models have zero delays. A zero-delay netlist can race where the clock tree's buffers, or a clock gate, put a flop's clock edge one evaluation behind another flop's new output, which would then be taken a cycle early. The bench therefore runs on the routed delays: the typical timing session writes SDF (write_sdf), and Icarus reads it with -gspecify -ginterconnect. Icarus stops on some of OpenSTA's conditional delays (COND A0 == 1'b1 & A1 == 1'b0 in sg13g2_mux2_1 and sg13g2_a21o_1) and warns on timing checks, which it does not run. flow/activity.tcl drops both, keeping the unconditional delay that OpenSTA writes beside every conditional one. In the run above the clock reaches the flops 0.34 ns after the port, and their outputs change 0.26 ns later.

Before the clock gates, the netlist also agreed with the RTL without the SDF (0 differences at 40 MHz, 177.2 uW against 181.1 uW with the delays), so no race showed on the ungated tree. The delays stay for the gated one.

Yosys flattens the modules of a clock-gated RTL into dotted instance names (\dout_gate.enable_latched$_DLATCH_N_ ), and Icarus's SDF reader takes every dot in a path as a level of hierarchy, escaped or not. The simulation's copies of the netlist and the SDF therefore carry _DOT_ in place of those dots, and the VCD gets the dots back before OpenROAD reads it.

We checked the scripts on a scratch copy of the project, not kept, whose dout register sits behind a latch-and-AND clock gate in an RTL file of its own, listed in VERILOG_FILES. The flow bench ran unchanged and gave 0 differences, 528 right codes and 1,225 of 1,225 pins annotated. The same netlist without the SDF raced at the strobe gates and gave 266 extra pulses on cclk and on fclk, one a conversion, so the ideal converter's fine bits slipped and 259 of the 264 codes at 40 MHz were wrong. The RTL read the same slipped bits and agreed with the netlist, which is why every code is also held to its ideal code.

The bench and its power reads add about 6 CPU s to the flow bench (0.1 s to build, 1.9 and 1.7 s for the two runs, 0.7 and 0.5 s for the two power reads, and about 1 s for the netlist, the SDF and the list of RTL files).

`make test` runs flow/tests/activity_test.tcl (55 tests of the netlist renaming, the SDF filter, the dotted names and the report readers) and flow/tests/routed_bench_test.tcl, which runs the bench on stand-ins for the netlist (flow/tests/routed_stub.sv). The RTL itself gives 0 differences and 264 right codes at each rate, valid dropped on odd codes gives 264 differences and 132 codes, and bit 0 of dout flipped gives 264 wrong codes and a difference in every sample.

Run: `signoff sim signoff/mousa.toml flow`, in build/signoff/mousa.sim.flow/spec/flow/tt, with cpu_s = 139.56 for the whole flow bench. The clean-clone run of `.ci/run` gave the same power, slack and gate-level figures, with cpu_s = 110.56.

## Results

| run | command | result |
|---|---|---|
| logic, Icarus 13.0 | `signoff sim signoff/mousa.toml logic` | 2016 codes right, 123 conversions blanked where expected. failures = 0, unknown_outputs = 0, cpu_s = 3.94 |
| ctrl_smoke, ngspice 45 with d_cosim and Verilator 5.046, tt | `signoff sim benches/blocks.toml ctrl_smoke --corner tt` | figures below |

ctrl_smoke holds c = 000011 and f = 1. Delays are those of the bench's bridges (0.1 ns each way and 0.1 ns in d_cosim).

| figure | value | expected |
|---|---|---|
| sample_rise_ns (after f9) | 0.35 | bridge delays |
| sample_fall_ns (after r2) | 0.35 | bridge delays |
| tracking_ns | 62.5 | 62.5 |
| cclk_delay_cycles (after sample fall) | 0.5 | 0.5 |
| cclk_width_ns | 12.5 | 12.5 |
| fclk_pulses per conversion | 6 | 6 |
| fclk_first_cycles (after sample fall) | 1.5 | 1.5 |
| lsbp4_cycles (after sample fall) | 2 | 2 |
| lsbp_steps_in_order (lsbp4 first, lsbp0 last) | 1 | 1 |
| lsbp_span_cycles | 4 | 4 |
| lsbn_max_v | 0 | 0 |
| msbp_code | 3 | 3 |
| msbn_ends (msbn0 + 2 msbn5) | 2 | 2 |
| dout_code | 127 | 127 |
| valid_width_ns | 25 | 25 |
| blanked_conversions after reset | 2 | 2 |
| wake_edges (rst_n release to pd_core low) | 2 | 2 |
| pd_edges (pd high to pd_core high) | 2 | 2 |
| sample_after_pd_v | 0 | 0 |

The flow and its timing are in Flow above. The controller drives the transistor converter at both rates in conv_typ, conv_corner and dac_steps (doc/mousa_core.md).

## Design notes

- The first bench run flagged valid high with the clock stopped when pd rose in cycle 7. That conversion ends on the edge that synchronises pd and its bits were all read, so we deliver it and the bench now expects it.
- In the smoke deck, pd first rose on a clock edge and gave pd_edges = 1. It now rises in mid-cycle. ngspice's control language reads < and > as redirections, so the deck compares with lt and gt.
