set here [file dirname [file normalize [info script]]]
source [file join $here reports.tcl]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc log_tail {file} {
  if {[catch {open $file} channel]} { return "" }
  set lines [split [string trimright [read $channel]] \n]
  close $channel
  return [join [lrange $lines end-14 end] \n]
}

proc read_text {file} {
  if {![file isfile $file]} { fail "$file is missing" }
  set channel [open $file]
  set text [read $channel]
  close $channel
  return $text
}

# Runs a command with its output in a log, and stops the flow on a non-zero exit.
proc run {name log args} {
  puts "flow: $name (log $log)"
  if {[catch {exec {*}$args >& $log} message]} {
    fail "$name failed: [lindex [split $message \n] 0]\n[log_tail $log]"
  }
}

if {$argc != 0} { fail "takes no arguments; it writes into \$SIGNOFF_DIR, or build/flow without it" }

# TOOLS
foreach tool {make openroad yosys klayout} {
  if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
set flow_home /opt/orfs/flow
if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} { set flow_home $::env(FLOW_HOME) }
set platform [file join $flow_home platforms ihp-sg13g2]
foreach file [list $flow_home/Makefile $platform/config.mk /opt/signoff/sdc.tcl] {
  if {![file isfile $file]} { fail "$file is missing" }
}

if {[catch {exec getconf CLK_TCK} ticks]} { fail "getconf CLK_TCK: $ticks" }

# FOLDERS
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
  set out [file normalize $::env(SIGNOFF_DIR)]
} else {
  set out [file normalize [file join $here .. build flow]]
}
set work [file join $out orfs]
file delete -force $work
file mkdir $work
set results [file join $work results ihp-sg13g2 mousa_ctrl base]
set logs [file join $work logs ihp-sg13g2 mousa_ctrl base]

# FLOW
# One thread a tool: the block is small, and the machine is shared.
run "synthesis to GDS" [file join $out orfs.log] \
  make -C $flow_home DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work NUM_CORES=1
foreach file {6_final.odb 6_final.gds 1_2_yosys.v} {
  if {![file isfile [file join $results $file]]} { fail "the flow left no $file" }
}

# ROUTING AND SIZE
set route_log [file join $logs 5_2_route.log]
if {[catch {route_violations [read_text $route_log] $route_log} route_count]} { fail $route_count }
set ::env(MOUSA_RESULTS) $results
set ::env(MOUSA_REPORT) [file join $out final_drc.rpt]
set layout_log [file join $out layout.log]
run "rule check" $layout_log openroad -no_init -exit [file join $here layout.tcl]
set layout_required {area_um2 cell_area_um2 utilisation_pct cells die_width_um die_height_um}
if {[catch {read_figures [read_text $layout_log] $layout_required $layout_log} layout]} { fail $layout }
set drc_count [report_violations [read_text $::env(MOUSA_REPORT)]]

# TIMING
set ::env(MOUSA_FLOW) $here
set timing_required {setup_slack_ns hold_slack_ns gate_slack_ns power_uw leakage_nw
  slew_violations capacitance_violations fanout_violations}
set ::env(MOUSA_RC_RULES) [file join $platform rcx_patterns.rules]
foreach {corner liberty factor} {
  slow sg13g2_stdcell_slow_1p08V_125C.lib 1.11
  fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.89
  typ  sg13g2_stdcell_typ_1p20V_25C.lib   1.0
} {
  set ::env(MOUSA_LIBERTY) [file join $platform lib $liberty]
  set ::env(MOUSA_RC_FACTOR) $factor
  set ::env(MOUSA_REPORT) [file join $out timing_$corner.rpt]
  set log [file join $out timing_$corner.log]
  run "timing at $corner" $log openroad -no_init -exit [file join $here timing.tcl]
  if {[catch {read_figures [read_text $log] $timing_required $log} figures]} { fail $figures }
  dict set timing $corner $figures
}

# FIGURES
if {[catch {child_cpu_seconds [read_text /proc/self/stat] $ticks} cpu]} { fail "CPU time: $cpu" }

proc figure {name value} {
  puts [format "%s = %.6g" $name $value]
}
foreach corner {slow fast} {
  set figures [dict get $timing $corner]
  if {[catch {worst_slack $figures $corner} slack]} { fail $slack }
  figure slack_${corner}_ns $slack
  foreach name {setup_slack_ns hold_slack_ns gate_slack_ns} {
    figure [string map [list _ns _${corner}_ns] $name] [dict get $figures $name]
  }
}
figure violations [expr {max($route_count, $drc_count)}]
figure route_violations $route_count
figure final_drc_violations $drc_count
set electrical 0
foreach corner {slow fast} {
  foreach name {slew_violations capacitance_violations fanout_violations} {
    incr electrical [expr {int([dict get $timing $corner $name])}]
  }
}
figure electrical_violations $electrical
foreach name {area_um2 die_width_um die_height_um cell_area_um2 utilisation_pct cells} {
  figure $name [dict get $layout $name]
}
figure power_uw [dict get $timing typ power_uw]
figure leakage_nw [dict get $timing fast leakage_nw]
figure cpu_s $cpu
