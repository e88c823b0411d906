foreach name {MOUSA_RESULTS MOUSA_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "layout.tcl: $name is not set" }
}
set odb $::env(MOUSA_RESULTS)/6_final.odb
if {![file isfile $odb]} { error "layout.tcl: $odb is missing" }
read_db $odb

proc figure {name value} {
  puts [format "%s = %.6g" $name $value]
}

# DRC
# The router's own rule check on the final layout, filler cells included, which the flow
# places after routing.
file delete $::env(MOUSA_REPORT)
drt::check_drc_cmd $::env(MOUSA_REPORT) 0 0 0 0 final
if {![file exists $::env(MOUSA_REPORT)]} { error "layout.tcl: the rule check wrote no report" }

# SIZE
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set width [expr {double([$die dx]) / $units}]
set height [expr {double([$die dy]) / $units}]
set cells 0
set fillers 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    incr fillers
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $units / $units}]
figure die_width_um $width
figure die_height_um $height
figure area_um2 [expr {$width * $height}]
figure cell_area_um2 $cell_area
figure utilisation_pct [expr {100.0 * $cell_area / $core_area}]
figure cells $cells
figure filler_cells $fillers
