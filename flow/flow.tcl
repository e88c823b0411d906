set here [file dirname [file normalize [info script]]]
source [file join $here reports.tcl]
source [file join $here activity.tcl]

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
foreach tool {make openroad yosys klayout iverilog vvp} {
  if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
set flow_home /opt/orfs/flow
if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} { set flow_home $::env(FLOW_HOME) }
set platform [file join $flow_home platforms ihp-sg13g2]
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set models [list [file join $models sg13g2_stdcell.v] [file join $models sg13g2_udp.v]]
foreach file [list $flow_home/Makefile $platform/config.mk /opt/signoff/sdc.tcl {*}$models] {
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
foreach file {6_final.odb 6_final.gds 6_final.v 1_2_yosys.v} {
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
  set ::env(MOUSA_SDF) [expr {$corner eq "typ" ? [file join $out routed_typ.sdf] : ""}]
  set log [file join $out timing_$corner.log]
  run "timing at $corner" $log openroad -no_init -exit [file join $here timing.tcl]
  if {[catch {read_figures [read_text $log] $timing_required $log} figures]} { fail $figures }
  dict set timing $corner $figures
}

# GATE-LEVEL SIMULATION
# The routed netlist runs beside its RTL on a full-scale ramp at each rate and dumps its
# activity for the power below. The kit's cell models have zero delays, and a zero-delay
# netlist races where the tree's buffers put a flop's clock edge one evaluation behind
# another flop's new output, so the routed delays of the typical session are annotated.
set gate [file join $out gate]
file delete -force $gate
file mkdir $gate
set netlist [read_text [file join $results 6_final.v]]
if {[catch {netlist_modules $netlist} modules]} { fail "6_final.v: $modules" }
if {[lsearch -exact $modules mousa_ctrl] < 0} { fail "6_final.v holds no mousa_ctrl" }
if {[catch {escaped_dots [rename_modules $netlist $modules _routed] _DOT_} text]} { fail "6_final.v: $text" }
set routed [file join $gate mousa_ctrl_routed.v]
set channel [open $routed w]
puts -nonewline $channel $text
close $channel

set sdf [file join $gate mousa_ctrl_routed.sdf]
if {[catch {sdf_for_icarus [read_text [file join $out routed_typ.sdf]] $modules _routed _DOT_} text]} {
  fail "routed_typ.sdf: $text"
}
set channel [open $sdf w]
puts -nonewline $channel $text
close $channel

set print_log [file join $gate verilog_files.log]
run "RTL files" $print_log make -s -C $flow_home DESIGN_CONFIG=[file join $here config.mk] \
  WORK_HOME=$work print-VERILOG_FILES
if {[catch {make_variable [read_text $print_log] VERILOG_FILES} rtl]} { fail "flow's RTL files: $rtl" }
foreach file $rtl {
  if {![file isfile $file]} { fail "RTL file $file is missing" }
}

set image [file join $gate tb_mousa_ctrl_routed.vvp]
run "gate-level bench build" [file join $gate build.log] iverilog -g2012 -gspecify -ginterconnect \
  -o $image [file join $here tb_mousa_ctrl_routed.sv] {*}$rtl $routed {*}$models
foreach {rate listen} {fast 0 listen 1} {
  set raw [file join $gate $rate.raw.vcd]
  set log [file join $gate $rate.log]
  run "gate-level bench at $rate" $log vvp -n $image +listen=$listen +vcd=$raw +sdf=$sdf
  if {[catch {gate_level_figures [read_text $log] 264 $log} figures]} { fail $figures }
  if {![file isfile $raw] || [file size $raw] == 0} { fail "the gate-level bench at $rate left no VCD" }
  if {[catch {vcd_restore_dots $raw [file join $gate $rate.vcd] _DOT_} message]} { fail $message }
  file delete $raw
  dict set bench $rate $figures
}

# POWER
# Typical Liberty and wires, the activity of the gate-level bench, the clock at its rate.
set ::env(MOUSA_LIBERTY) [file join $platform lib sg13g2_stdcell_typ_1p20V_25C.lib]
set ::env(MOUSA_SPEF) [file join $out timing_typ.spef]
set ::env(MOUSA_SCOPE) tb_mousa_ctrl_routed/routed
set power_required {power_uw annotated_pins unannotated_pins annotated_pct}
foreach {rate period} {fast 25.0 listen 200.0} {
  set ::env(MOUSA_VCD) [file join $gate $rate.vcd]
  set ::env(MOUSA_PERIOD) $period
  set log [file join $out power_$rate.log]
  run "power at $rate" $log openroad -no_init -exit [file join $here power.tcl]
  set text [read_text $log]
  if {[regexp -line {^.*STA-145[0-3].*$} $text warning]} { fail "$log: $warning" }
  if {[catch {read_figures $text $power_required $log} figures]} { fail $figures }
  if {[dict get $figures annotated_pct] < 95.0} {
    fail "only [dict get $figures annotated_pct]% of the pins annotated from the VCD at $rate, see $log"
  }
  dict set power $rate $figures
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
figure power_fast_uw [dict get $power fast power_uw]
figure power_listen_uw [dict get $power listen power_uw]
figure activity_annotated_pct [expr {min([dict get $power fast annotated_pct], [dict get $power listen annotated_pct])}]
set differences 0
set codes 0
set code_errors 0
foreach rate {fast listen} {
  incr differences [dict get $bench $rate differences]
  incr codes [dict get $bench $rate codes]
  incr code_errors [dict get $bench $rate code_errors]
}
figure gate_level_differences $differences
figure gate_level_codes $codes
figure gate_level_code_errors $code_errors
figure power_estimate_uw [dict get $timing typ power_uw]
figure leakage_nw [dict get $timing fast leakage_nw]
figure cpu_s $cpu
