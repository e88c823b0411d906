# flow.tcl must stop with a clear error, and print no figure, when its tools or the flow are
# missing or it is called wrongly. None of these cases reaches the flow itself.
set here [file dirname [file normalize [info script]]]
set flow [file join $here .. flow.tcl]

set passed 0
set failed 0

# Runs flow.tcl with changed variables; returns {exit_code output}.
proc run_flow {changes args} {
  set saved {}
  foreach {name value} $changes {
    if {[info exists ::env($name)]} { dict set saved $name $::env($name) }
    set ::env($name) $value
  }
  set code [catch {exec [info nameofexecutable] $::flow {*}$args 2>@1} output options]
  foreach {name value} $changes {
    if {[dict exists $saved $name]} { set ::env($name) [dict get $saved $name] } else { unset ::env($name) }
  }
  if {$code} {
    set status [lindex [dict get $options -errorcode] 0]
    set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
  }
  return [list $code $output]
}

proc check {name result pattern} {
  lassign $result code output
  if {$code != 0 && [string match $pattern $output] && ![regexp -line {^\w+ = } $output]} {
    incr ::passed
  } else {
    incr ::failed
    puts "FAIL $name: exit $code, output '$output'"
  }
}

set scratch [file normalize [file join $here .. .. build flow_test]]
file mkdir $scratch
set bare [file join $scratch bin]
file mkdir $bare
foreach tool {make yosys klayout getconf} {
  set path [auto_execok $tool]
  if {$path ne ""} { file delete $bare/$tool; file link -symbolic $bare/$tool [lindex $path 0] }
}

check argument [run_flow [list SIGNOFF_DIR $scratch] extra] "*takes no arguments*"
check no_openroad [run_flow [list SIGNOFF_DIR $scratch PATH $bare]] "*openroad is not on PATH*"
set path [auto_execok openroad]
if {$path ne ""} { file delete $bare/openroad; file link -symbolic $bare/openroad [lindex $path 0] }
check no_iverilog [run_flow [list SIGNOFF_DIR $scratch PATH $bare]] "*iverilog is not on PATH*"
check no_kit [run_flow [list SIGNOFF_DIR $scratch PDK_ROOT [file join $scratch nokit]]] "*nokit/ihp-sg13g2/*sg13g2_stdcell.v is missing*"
check no_flow [run_flow [list SIGNOFF_DIR $scratch FLOW_HOME [file join $scratch nokit]]] "*nokit/Makefile is missing*"

# A stand-in flow folder whose make fails, and one whose make leaves nothing.
foreach {name rule} {failing "\tfalse" empty "\ttrue"} {
  set fake [file join $scratch $name]
  file mkdir [file join $fake platforms ihp-sg13g2]
  set channel [open [file join $fake Makefile] w]
  puts $channel "all:\n$rule"
  close $channel
  close [open [file join $fake platforms ihp-sg13g2 config.mk] w]
}
check make_fails [run_flow [list SIGNOFF_DIR $scratch FLOW_HOME [file join $scratch failing]]] "*synthesis to GDS failed*"
check nothing_left [run_flow [list SIGNOFF_DIR $scratch FLOW_HOME [file join $scratch empty]]] "*the flow left no 6_final.odb*"

file delete -force $scratch
puts "flow: $passed passed, $failed failed"
exit [expr {$failed > 0}]
