# Figures printed as "name = number", one a line, into a dict. Every name in required must
# be there, and a name given twice or a value that is no number is an error.
proc read_figures {text required source} {
  set figures [dict create]
  foreach line [split $text \n] {
    if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
    if {![string is double -strict $value]} {
      error "$source: $name = $value is no number"
    }
    if {[dict exists $figures $name]} { error "$source: $name printed twice" }
    dict set figures $name $value
  }
  foreach name $required {
    if {![dict exists $figures $name]} { error "$source: no $name" }
  }
  return $figures
}

# The router's last count of violations in a detailed-routing log.
proc route_violations {text source} {
  set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\d+)} $text]
  if {![llength $counts]} { error "$source: no violation count from the router" }
  if {![regexp {DRT-0198\] Complete detail routing} $text]} {
    error "$source: detailed routing did not complete"
  }
  return [lindex $counts end]
}

# Violations listed in a DRC report of the router's format, one "violation type:" each.
proc report_violations {text} {
  return [regexp -all -line {^violation type:} $text]
}

# The smaller of setup, hold and strobe gate slack.
proc worst_slack {figures source} {
  set worst ""
  foreach name {setup_slack_ns hold_slack_ns gate_slack_ns} {
    if {![dict exists $figures $name]} { error "$source: no $name" }
    set value [dict get $figures $name]
    if {$worst eq "" || $value < $worst} { set worst $value }
  }
  return $worst
}

# CPU seconds of waited-for children from a /proc/PID/stat line: cutime and cstime are the
# 16th and 17th fields, counted past the parenthesised command name, which may hold spaces.
proc child_cpu_seconds {stat ticks} {
  set close [string last ")" $stat]
  if {$close < 0} { error "no command name in the stat line" }
  set fields [string trim [string range $stat [expr {$close + 1}] end]]
  if {[llength $fields] < 15} { error "stat line too short: [llength $fields] fields after the name" }
  set cutime [lindex $fields 13]
  set cstime [lindex $fields 14]
  foreach value [list $cutime $cstime $ticks] {
    if {![string is integer -strict $value] || $value < 0} { error "stat field '$value' is no count" }
  }
  if {$ticks == 0} { error "zero clock ticks a second" }
  return [expr {double($cutime + $cstime) / $ticks}]
}
