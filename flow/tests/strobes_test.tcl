# Known answers for the strobe gate margins, on a small netlist with assigned delays.
set here [file dirname [file normalize [info script]]]
source [file join $here .. strobes.tcl]

set passed 0
set failed 0

proc check {name got expected} {
  if {abs($got - $expected) <= 1e-6} {
    incr ::passed
  } else {
    incr ::failed
    puts "FAIL $name: got $got, expected $expected"
  }
}

proc check_error {name script pattern} {
  if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
    incr ::passed
  } else {
    incr ::failed
    puts "FAIL $name: '$message' does not match '$pattern'"
  }
}

set flow_home /opt/orfs/flow
if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} { set flow_home $::env(FLOW_HOME) }
set kit [file join $flow_home platforms ihp-sg13g2]
read_lef [file join $kit lef sg13g2_tech.lef]
read_lef [file join $kit lef sg13g2_stdcell.lef]
read_liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
read_verilog [file join $here strobe.v]
link_design strobe
create_clock -name clk -period 25 [get_ports clk]
set_input_delay 1.0 -clock clk [get_ports d]
set_output_delay 0.0 -clock clk [get_ports {cclk q}]

# Every delay assigned, so the margins are exact: the enable changes 0.1 ns after the rising
# edge, and the inverter closes the gate 0.3 ns after it.
proc assign {enable inverter} {
  set_assigned_delay -cell -from [get_pins enable_reg/CLK] -to [get_pins enable_reg/Q] $enable
  set_assigned_delay -cell -from [get_pins clock_inv/A] -to [get_pins clock_inv/Y] $inverter
  foreach cell {gate out_buf q_buf} {
    foreach from [get_pins -of_objects [get_cells $cell] -filter "direction == input"] {
      set_assigned_delay -cell -from $from -to [get_pins $cell/X] 0.05
    }
  }
}

assign 0.1 0.3
check gate_found [string equal [get_full_name [strobe_gate cclk]] gate] 1
check clock_net [string equal [strobe_clock_nets cclk] clock_n] 1
lassign [lindex [strobe_margins cclk] 0] port close open
check close_late_clock $close -0.2
check open_late_clock $open [expr {12.5 + 0.3 - 0.1}]

assign 0.25 0.05
lassign [lindex [strobe_margins cclk] 0] port close open
check close_early_clock $close 0.2
check open_early_clock $open [expr {12.5 + 0.05 - 0.25}]

check_error no_port {strobe_margins fclk} "*no port fclk*"
check_error no_gate {strobe_margins q} "*from register enable_reg*"

puts "strobes: $passed passed, $failed failed"
exit [expr {$failed > 0}]
