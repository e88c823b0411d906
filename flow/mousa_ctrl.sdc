# CLOCK
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
# Every output feeds one kit gate, such as the sg13g2_buf_1 at each analog block's input
# (2.1 to 2.5 fF over the corners).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n pd listen c[*] f}]
set_load 0.0025 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DELAYS
# Port budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# rst_n, pd and listen come from registers on clk in the digital part of the chip.
set_input_delay {*}$outside -max 5.0 [get_ports {rst_n pd listen}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n pd listen}]

# The comparators fire as cclk and fclk rise, at most 1.5 ns after the falling edge (below),
# and latch a decision within 5 ns (the fine_resolution bound at slow). Their SR latches hold
# it until the rising edge reads it, so c and f count from the falling edge.
set_input_delay {*}$outside -clock_fall -max 6.5 [get_ports {c[*] f}]
set_input_delay {*}$outside -clock_fall -min 0.5 [get_ports {c[*] f}]

# The array must settle before fclk rises at the next falling edge. It takes 3.9 ns at slow
# (cdac_settle), so the switch outputs are due 5 ns ahead of that edge.
set switches [get_ports {msbp[*] msbn[*] lsbp[*] lsbn[*]}]
set_output_delay {*}$outside -clock_fall -max 5.0 $switches
set_output_delay {*}$outside -clock_fall -min 0.0 $switches

set others [get_ports {sample pd_core listen_core dout[*] valid}]
set_output_delay {*}$outside -max 3.0 $others
set_output_delay {*}$outside -min 0.0 $others

# STROBES
# cclk and fclk are clk itself through the strobe gates, and they clock the comparators. The
# edge reaches them within 1.5 ns. A hold check against the registers means nothing here, and
# strobes.tcl checks the gates' enables instead.
set strobes [get_ports {cclk fclk}]
set_output_delay {*}$outside 0.0 $strobes
set_max_delay 1.5 -from [get_ports clk] -to $strobes
set_false_path -hold -to $strobes
