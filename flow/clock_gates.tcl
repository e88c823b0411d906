# Nets driven by the kit's integrated clock gates. Each gate drives one group of at most
# eight flops, within the Liberty's fanout limit, so the tree builder leaves these nets
# alone: a subtree on each would cost more power than its skew saves.
proc gated_clock_nets {} {
  set nets {}
  foreach cell [get_cells -quiet -filter "ref_name =~ sg13g2_lgcp_*" *] {
    set pins [get_pins -quiet [get_full_name $cell]/GCLK]
    if {[llength $pins] != 1} { error "clock gate [get_full_name $cell] has no GCLK pin" }
    # an open pin gives the string NULL, not an empty list
    set net [get_nets -quiet -of_objects [lindex $pins 0]]
    if {[llength $net] != 1 || $net eq "NULL"} { error "clock gate [get_full_name $cell] drives no net" }
    lappend nets [get_full_name $net]
  }
  return [lsort -unique $nets]
}
