# The comparator strobes cclk and fclk are a register enable ANDed with the inverted clock.
# The gate opens as the clock falls and closes as it rises, and the enable may change only
# after the rising edge. If the tree delays the gate's clock input past the enable register,
# the strobe glitches where its enable rises.

# The pin that drives a load pin, through the timing graph's wire edge (a port has no net
# in the timer).
proc strobe_driver {pin} {
  set drivers {}
  set edges [[lindex [$pin vertices] 0] in_edge_iterator]
  while {[$edges has_next]} {
    set edge [$edges next]
    if {[$edge role] eq "wire"} { lappend drivers [$edge from_pin] }
  }
  $edges finish
  if {[llength $drivers] != 1} {
    error "[get_full_name $pin] has [llength $drivers] drivers"
  }
  return [lindex $drivers 0]
}

# The first cell with more than one input, walking back from the port through buffers.
proc strobe_gate {port_name} {
  set ports [get_ports -quiet $port_name]
  if {[llength $ports] != 1} { error "no port $port_name" }
  set pin [sta::get_port_pin [lindex $ports 0]]
  for {set depth 0} {$depth < 8} {incr depth} {
    set cell [get_cells -of_objects [strobe_driver $pin]]
    set inputs [get_pins -of_objects $cell -filter "direction == input"]
    if {[llength $inputs] > 1} { return $cell }
    set pin [lindex $inputs 0]
  }
  error "no gate within 8 cells of port $port_name"
}

# The gate's inputs as {clock_pins data_pins}.
proc strobe_inputs {port_name} {
  set cell [strobe_gate $port_name]
  set clocks {}
  set data {}
  foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
    if {[get_property $pin is_register_clock]} {
      error "$port_name comes from register [get_full_name $cell], not from a strobe gate"
    }
    if {[sta::is_clock $pin]} { lappend clocks $pin } else { lappend data $pin }
  }
  if {[llength $clocks] != 1 || [llength $data] < 1} {
    error "gate [get_full_name $cell] of $port_name has [llength $clocks] clock inputs and [llength $data] others"
  }
  return [list $clocks $data]
}

# Nets from the clock to the strobe gates, which the tree builder must leave alone.
proc strobe_clock_nets {port_names} {
  set nets {}
  foreach port_name $port_names {
    lassign [strobe_inputs $port_name] clocks data
    lappend nets [get_full_name [get_nets -of_objects [lindex $clocks 0]]]
  }
  return [lsort -unique $nets]
}

# Arrivals at a pin in ns, as {clock_edge through_clock side arrival} for every path.
proc strobe_arrivals {pin} {
  sta::worst_slack_cmd max
  set found {}
  set vertex [lindex [$pin vertices] 0]
  foreach edge {rise fall} {
    foreach side {min max} {
      set paths [$vertex path_iterator $edge $side]
      while {[$paths has_next]} {
        set path [$paths next]
        if {![regexp {^\S+ \S+ [v^](?:min|max) \S+ ([v^])( \(clock (?:prop|ideal)\))?} [$path tag] -> mark tagged]} {
          continue
        }
        lappend found [list $mark [expr {$tagged ne ""}] $side [sta::time_sta_ui [$path arrival]]]
      }
      $paths finish
    }
  }
  return $found
}

proc strobe_pick {arrivals mark clock side} {
  set times {}
  foreach arrival $arrivals {
    lassign $arrival found_mark found_clock found_side time
    if {$found_mark eq $mark && $found_clock == $clock && $found_side eq $side} { lappend times $time }
  }
  return $times
}

# Margins in ns of each strobe gate, as {port close open}. The close margin is the earliest
# enable change after a rising edge less the latest closing of the clock input on that edge.
# The open margin is the earliest opening on the falling edge less the latest enable change.
proc strobe_margins {port_names} {
  set margins {}
  foreach port_name $port_names {
    lassign [strobe_inputs $port_name] clocks data
    set clock_arrivals [strobe_arrivals [lindex $clocks 0]]
    set closing [strobe_pick $clock_arrivals ^ 1 max]
    set opening [strobe_pick $clock_arrivals v 1 min]
    set early {}
    set late {}
    foreach pin $data {
      set data_arrivals [strobe_arrivals $pin]
      lappend early {*}[strobe_pick $data_arrivals ^ 0 min]
      lappend late {*}[strobe_pick $data_arrivals ^ 0 max]
    }
    foreach {name list} [list "closing clock" $closing "opening clock" $opening "enable" $early] {
      if {![llength $list]} { error "$port_name: no $name arrival at its gate" }
    }
    set close [expr {[tcl::mathfunc::min {*}$early] - [tcl::mathfunc::max {*}$closing]}]
    set open [expr {[tcl::mathfunc::min {*}$opening] - [tcl::mathfunc::max {*}$late]}]
    lappend margins [list $port_name $close $open]
  }
  return $margins
}
