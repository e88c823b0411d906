# The tree builder would give the strobe gates' clock input a subtree of its own and delay
# it to match the registers, past the enable registers' outputs. Left unbuffered, that net
# switches before any enable does. The clock gates drive their groups directly.
source $::env(MOUSA_FLOW)/strobes.tcl
source $::env(MOUSA_FLOW)/clock_gates.tcl
set_cts_config -skip_nets [concat [strobe_clock_nets {cclk fclk}] [gated_clock_nets]]
