# Module names defined in a Verilog netlist.
proc netlist_modules {text} {
  set names {}
  foreach {match name} [regexp -all -inline -line {^\s*module\s+([A-Za-z_][A-Za-z0-9_]*)} $text] {
    lappend names $name
  }
  if {![llength $names]} { error "no module in the netlist" }
  return $names
}

# The netlist with every module renamed NAME$suffix, where it is defined and where it is
# placed, so that it can sit beside the RTL of the same names.
proc rename_modules {text names suffix} {
  foreach name $names {
    regsub -all -line "^(\\s*module\\s+)$name\\y" $text "\\1$name$suffix" text
    regsub -all -line "^(\\s*)$name\\y(\\s+\[A-Za-z_\\\\\])" $text "\\1$name$suffix\\2" text
  }
  return $text
}

# Icarus's SDF reader takes every dot in a path as a level of hierarchy, escaped or not, and
# the flattened netlist has dotted instance names (\gate.latch$_DLATCH_N_ ). The simulation
# copies name them with marker in place of each dot, and the VCD gets the dots back.
proc escaped_dots {text marker} {
  if {[string first $marker $text] >= 0} { error "the netlist already holds '$marker'" }
  set renamed ""
  set from 0
  foreach span [regexp -all -inline -indices {\\\S+} $text] {
    lassign $span begin end
    append renamed [string range $text $from [expr {$begin - 1}]]
    append renamed [string map [list . $marker] [string range $text $begin $end]]
    set from [expr {$end + 1}]
  }
  return "$renamed[string range $text $from end]"
}

# A copy of a VCD with the dots of escaped_dots back in its scope and signal names.
proc vcd_restore_dots {source target marker} {
  set input [open $source]
  set output [open $target w]
  set header ""
  while {[gets $input line] >= 0} {
    append header $line \n
    if {[string match {$enddefinitions*} $line]} break
  }
  if {![string match {*$enddefinitions*} $header]} {
    close $input
    close $output
    error "$source has no \$enddefinitions"
  }
  puts -nonewline $output [string map [list $marker .] $header]
  fcopy $input $output
  close $input
  close $output
}

# Index of the parenthesis that closes the group opening at index start. Escaped
# characters of identifiers are skipped.
proc sdf_group_end {text start} {
  set depth 0
  set length [string length $text]
  for {set index $start} {$index < $length} {incr index} {
    switch -- [string index $text $index] {
      "\\" { incr index }
      "(" { incr depth }
      ")" {
        incr depth -1
        if {$depth == 0} { return $index }
      }
    }
  }
  error "unbalanced parentheses after character $start"
}

# The SDF without the groups named, each taken out with the white space before it.
proc sdf_drop {text keywords} {
  foreach keyword $keywords {
    set kept ""
    set from 0
    while {[regexp -indices -start $from "\\s*\\($keyword\\M" $text match]} {
      set begin [lindex $match 0]
      set open [string first ( $text $begin]
      append kept [string range $text $from [expr {$begin - 1}]]
      set from [expr {[sdf_group_end $text $open] + 1}]
    }
    set text "$kept[string range $text $from end]"
  }
  return $text
}

# OpenSTA's SDF made readable by Icarus. Icarus stops on the conditions of some cells
# (COND A0 == 1'b1 & A1 == 1'b0), so the conditional delays go and the unconditional ones
# that OpenSTA writes beside them stay. It warns on timing checks, which it does not run,
# and on the empty typical value of the operating conditions. Escaped dots become marker,
# as in the netlist, and the design's cell type takes the netlist's new module name.
proc sdf_for_icarus {text names suffix marker} {
  if {![regexp {^\s*\(DELAYFILE\y} $text]} { error "no DELAYFILE" }
  sdf_group_end $text [string first ( $text]
  if {![regexp {\(IOPATH\y} $text]} { error "no IOPATH delay" }
  if {![regexp {\(DIVIDER \.\)} $text]} { error "no DIVIDER ." }
  if {[string first $marker $text] >= 0} { error "the SDF already holds '$marker'" }
  set text [sdf_drop $text {COND TIMINGCHECK VOLTAGE PROCESS TEMPERATURE}]
  set text [string map [list "\\." $marker] $text]
  foreach name $names {
    set text [string map [list "(CELLTYPE \"$name\")" "(CELLTYPE \"$name$suffix\")"] $text]
  }
  return $text
}

# The value of a make variable from the flow's print-NAME target ("NAME: value").
proc make_variable {text name} {
  set values [regexp -all -inline -line "^$name: (.*)\$" $text]
  if {[llength $values] != 2} { error "no single '$name:' line from make" }
  set value [string trim [lindex $values 1]]
  if {$value eq ""} { error "$name is empty" }
  return $value
}

# Pin counts of report_activity_annotation as a dict of vcd, unannotated and vcd_pct. The
# unannotated count is all pins less the annotated ones in unsigned arithmetic, so a count
# beyond any design means the subtraction wrapped.
proc annotation_counts {text source} {
  if {![regexp -line {^vcd\s} $text]} { error "$source: no pin annotated from the simulation" }
  foreach name {vcd unannotated} {
    set found [regexp -all -inline -line "^$name\\s+(\\S+)\\s*\$" $text]
    if {[llength $found] != 2} { error "$source: no single '$name' line" }
    set value [lindex $found 1]
    if {![string is digit -strict $value]} { error "$source: $name count '$value' is no count" }
    if {[string length $value] > 9} { error "$source: $name count $value wrapped" }
    dict set counts $name [scan $value %d]
  }
  foreach other {saif input} {
    if {[regexp -line "^$other\\s+\\d" $text]} { error "$source: activity from $other, not from the simulation" }
  }
  set pins [expr {[dict get $counts vcd] + [dict get $counts unannotated]}]
  if {$pins == 0} { error "$source: no pins" }
  dict set counts vcd_pct [expr {100.0 * [dict get $counts vcd] / $pins}]
  return $counts
}

# Counts of the gate-level bench. Icarus reports SDF trouble and goes on, so any SDF line
# stops here, and a run that did not give the whole ramp from the RTL is no measurement.
proc gate_level_figures {text ramp source} {
  foreach line [split $text \n] {
    if {[string match "SDF *" $line]} { error "$source: $line" }
  }
  set required {samples differences codes code_errors rtl_codes dump_conversions dump_ns}
  set figures [read_figures $text $required $source]
  set rtl_codes [dict get $figures rtl_codes]
  if {$rtl_codes != $ramp} { error "$source: the RTL gave $rtl_codes codes of the ramp's $ramp" }
  if {[dict get $figures dump_conversions] < $ramp || [dict get $figures dump_ns] <= 0} {
    error "$source: the dump holds [dict get $figures dump_conversions] conversions, fewer than the ramp"
  }
  return $figures
}
