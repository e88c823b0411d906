foreach name {MOUSA_FLOW MOUSA_LIBERTY MOUSA_RESULTS MOUSA_SPEF MOUSA_VCD MOUSA_SCOPE MOUSA_PERIOD} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "power.tcl: $name is not set" }
}
set period $::env(MOUSA_PERIOD)
if {![string is double -strict $period] || $period <= 0} { error "power.tcl: clock period '$period' is no time" }
foreach file [list $::env(MOUSA_LIBERTY) $::env(MOUSA_RESULTS)/6_final.odb $::env(MOUSA_SPEF) $::env(MOUSA_VCD)] {
  if {![file isfile $file]} { error "power.tcl: $file is missing" }
}
source $::env(MOUSA_FLOW)/activity.tcl

# DESIGN
read_liberty $::env(MOUSA_LIBERTY)
read_db $::env(MOUSA_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(MOUSA_FLOW)/mousa_ctrl.sdc
read_spef $::env(MOUSA_SPEF)

# The clock network takes its activity from the clock's period, not from the VCD, so the
# clock runs at the simulated rate.
create_clock -name clk -period $period [get_ports clk]

proc figure {name value} {
  puts [format "%s = %.6g" $name $value]
}

# ACTIVITY
read_vcd -scope $::env(MOUSA_SCOPE) $::env(MOUSA_VCD)
with_output_to_variable report { report_activity_annotation }
puts $report
set counts [annotation_counts $report "report_activity_annotation"]
figure annotated_pins [dict get $counts vcd]
figure unannotated_pins [dict get $counts unannotated]
figure annotated_pct [dict get $counts vcd_pct]

# POWER
set power [sta::design_power [sta::cmd_scene]]
figure power_uw [expr {[lindex $power 3] * 1e6}]
figure internal_uw [expr {[lindex $power 0] * 1e6}]
figure switching_uw [expr {[lindex $power 1] * 1e6}]
figure leakage_nw [expr {[lindex $power 2] * 1e9}]
report_power
