# The tree builder would give the strobe gates' clock input a subtree of its own and delay
# it to match the registers, past the enable registers' outputs. Left unbuffered, that net
# switches before any enable does.
source $::env(MOUSA_FLOW)/strobes.tcl
set_cts_config -skip_nets [strobe_clock_nets {cclk fclk}]
