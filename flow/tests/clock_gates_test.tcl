# The nets of the clock gates in a small netlist, and none in one without gates.
set here [file dirname [file normalize [info script]]]
source [file join $here .. clock_gates.tcl]

set passed 0
set failed 0

proc check_error {name script pattern} {
  if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
    incr ::passed
  } else {
    incr ::failed
    puts "FAIL $name: '$message' does not match '$pattern'"
  }
}

proc check {name got expected} {
  if {$got eq $expected} {
    incr ::passed
  } else {
    incr ::failed
    puts "FAIL $name: got '$got', expected '$expected'"
  }
}

set flow_home /opt/orfs/flow
if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} { set flow_home $::env(FLOW_HOME) }
set kit [file join $flow_home platforms ihp-sg13g2]
read_lef [file join $kit lef sg13g2_tech.lef]
read_lef [file join $kit lef sg13g2_stdcell.lef]
read_liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]

read_verilog [file join $here clock_gate.v]
link_design clock_gate
check two_gates [gated_clock_nets] {gclk_a gclk_b}

read_verilog [file join $here clock_gate.v]
link_design clock_gate_open
check_error open_output {gated_clock_nets} "clock gate gate_open drives no net"

# the strobe netlist has an enable register and an AND, but no integrated gate
read_verilog [file join $here strobe.v]
link_design strobe
check no_gate [gated_clock_nets] {}

puts "clock gates: $passed passed, $failed failed"
if {$failed} { exit 1 }
