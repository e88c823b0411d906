# Known answers for the flow's report readers.
source [file join [file dirname [file normalize [info script]]] .. reports.tcl]

set passed 0
set failed 0

proc check {name got expected} {
  if {[string is double -strict $expected] && [string is double -strict $got]} {
    set same [expr {abs($got - $expected) <= 1e-9 * max(1.0, abs($expected))}]
  } else {
    set same [expr {$got eq $expected}]
  }
  if {$same} {
    incr ::passed
  } else {
    incr ::failed
    puts "FAIL $name: got '$got', expected '$expected'"
  }
}

proc check_error {name script pattern} {
  if {[catch {uplevel 1 $script} message]} {
    check $name [string match $pattern $message] 1
  } else {
    incr ::failed
    puts "FAIL $name: no error, returned '$message'"
  }
}

# FIGURES
set text "flow: progress line\nsetup_slack_ns = 5.25\n  hold_slack_ns = -0.125\ncells = 353\n"
set figures [read_figures $text {setup_slack_ns hold_slack_ns} test]
check figures_setup [dict get $figures setup_slack_ns] 5.25
check figures_hold [dict get $figures hold_slack_ns] -0.125
check figures_cells [dict get $figures cells] 353
check figures_count [dict size $figures] 3
check_error figures_missing {read_figures $text {gate_slack_ns} test} "*no gate_slack_ns*"
check_error figures_garbled {read_figures "power_uw = 1.2.3\n" {} test} "*is no number*"
check_error figures_twice {read_figures "cells = 1\ncells = 2\n" {} test} "*printed twice*"
check_error figures_empty {read_figures "" {cells} test} "*no cells*"

# ROUTER LOG
set log {
[INFO DRT-0194] Start detail routing.
[INFO DRT-0199]   Number of violations = 83.
[INFO DRT-0199]   Number of violations = 25.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
}
check route_last [route_violations $log test] 2
set rising [string map {"= 2." "= 39."} $log]
check route_last_larger [route_violations $rising test] 39
check_error route_no_count {route_violations "\[INFO DRT-0198\] Complete detail routing.\n" test} "*no violation count*"
check_error route_unfinished {route_violations "\[INFO DRT-0199\]   Number of violations = 0.\n" test} "*did not complete*"

# DRC REPORT
set report {violation type: Metal Spacing
	srcs: net:net11 net:VSS
	bbox = (78.3850, 42.3150) - (78.5450, 42.5250) on Layer Metal1
violation type: Min Area
	srcs: net:net11
	bbox = (78.0950, 42.3150) - (78.3850, 42.5250) on Layer Metal1
}
check drc_two [report_violations $report] 2
check drc_empty [report_violations ""] 0

# WORST SLACK
check worst_hold [worst_slack {setup_slack_ns 5.0 hold_slack_ns 0.1 gate_slack_ns 0.2} test] 0.1
check worst_gate [worst_slack {setup_slack_ns 5.0 hold_slack_ns 0.3 gate_slack_ns -0.2} test] -0.2
check worst_setup [worst_slack {gate_slack_ns 0.4 hold_slack_ns 0.3 setup_slack_ns -1.5} test] -1.5
check worst_order [worst_slack {setup_slack_ns 0.3 hold_slack_ns 5.0 gate_slack_ns 0.4} test] 0.3
check_error worst_missing {worst_slack {setup_slack_ns 1.0 hold_slack_ns 1.0} test} "*no gate_slack_ns*"

# CPU
set stat "4242 (tcl sh) x) S 1 2 3 0 -1 4194304 100 200 0 0 150 30 12345 678 20 0 1 0 99 1000 50"
check cpu_children [child_cpu_seconds $stat 100] 130.23
check cpu_ticks [child_cpu_seconds $stat 1000] 13.023
check_error cpu_short {child_cpu_seconds "4242 (tclsh) S 1 2 3" 100} "*too short*"
check_error cpu_garbled {child_cpu_seconds "4242 tclsh S 1 2 3 0 -1 4 1 2 0 0 1 3 a b 20 0 1 0 99 1000 50" 100} "*no command name*"
check_error cpu_text {child_cpu_seconds "4242 (tclsh) S 1 2 3 0 -1 4 1 2 0 0 1 3 a b 20 0 1 0 99 1000 50" 100} "*is no count*"

puts "reports: $passed passed, $failed failed"
exit [expr {$failed > 0}]
