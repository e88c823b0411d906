foreach name {MOUSA_FLOW MOUSA_LIBERTY MOUSA_RC_RULES MOUSA_RC_FACTOR MOUSA_RESULTS MOUSA_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "timing.tcl: $name is not set" }
}
set results $::env(MOUSA_RESULTS)
set spef [file rootname $::env(MOUSA_REPORT)].spef
set factor $::env(MOUSA_RC_FACTOR)
if {![string is double -strict $factor] || $factor < 0.5 || $factor > 2.0} {
  error "timing.tcl: RC factor '$factor' is not between 0.5 and 2"
}
foreach file [list $::env(MOUSA_LIBERTY) $::env(MOUSA_RC_RULES) $results/6_final.odb] {
  if {![file isfile $file]} { error "timing.tcl: $file is missing" }
}
source $::env(MOUSA_FLOW)/strobes.tcl

# DESIGN
read_liberty $::env(MOUSA_LIBERTY)
read_db $results/6_final.odb

# PARASITICS
# The flow's extraction rules give nominal wires. The slow corner takes them 11% heavier and
# the fast corner 11% lighter, about where sign-off's RC corners for IHP lie.
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(MOUSA_RC_RULES)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $spef
read_spef $spef

set ::clock_tree_built 1
read_sdc $::env(MOUSA_FLOW)/mousa_ctrl.sdc
# set_load in the SDC is timed only once the parasitics are read again
read_spef $spef

proc figure {name value} {
  puts [format "%s = %.6g" $name $value]
}

# CONSTRAINTS
if {![check_setup -verbose]} {
  error "timing.tcl: check_setup found unconstrained endpoints, unclocked registers or loops"
}

# SLACK
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "timing.tcl: no constrained $name path"
  }
}
figure setup_slack_ns $setup
figure hold_slack_ns $hold

set gate_close 1e30
set gate_open 1e30
foreach margin [strobe_margins {cclk fclk}] {
  lassign $margin port close open
  figure ${port}_close_ns $close
  figure ${port}_open_ns $open
  set gate_close [expr {min($gate_close, $close)}]
  set gate_open [expr {min($gate_open, $open)}]
}
figure gate_slack_ns [expr {min($gate_close, $gate_open)}]

# ELECTRICAL
figure slew_violations [sta::max_slew_violation_count]
figure capacitance_violations [sta::max_capacitance_violation_count]
# sta::max_fanout_violation_count crashes here, so the report is counted instead.
with_output_to_variable fanout { report_check_types -max_fanout -violators }
figure fanout_violations [regexp -all -line {\(VIOLATED\)$} $fanout]

# POWER
# Every net but the clock makes 0.1 transitions a cycle. A switch or code bit changes about
# once in the ten cycles of a conversion.
set_power_activity -global -activity 0.1 -duty 0.5
set power [sta::design_power [sta::cmd_scene]]
figure power_uw [expr {[lindex $power 3] * 1e6}]
figure leakage_nw [expr {[lindex $power 2] * 1e9}]

# DELAYS
# The gate-level bench takes the routed delays from the typical session.
if {[info exists ::env(MOUSA_SDF)] && $::env(MOUSA_SDF) ne ""} {
  write_sdf -divider . -include_typ -no_timestamp -no_version $::env(MOUSA_SDF)
}

# REPORTS
set report $::env(MOUSA_REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $report
report_power >> $report
