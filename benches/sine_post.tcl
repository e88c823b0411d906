set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]

# 63 cycles in 128 samples at 4 MS/s, as in sampler_sine
set bin 63
set count 128
set frequency [expr {$bin * 4e6 / $count}]

if {[catch {
    set top {}
    set hold {}
    set index 0
    foreach fields [measure::log_lines [measure::run_log $argv] held 3] {
        if {[lindex $fields 0] != $index} {
            error "held sample [lindex $fields 0] where $index is due"
        }
        incr index
        lappend top [lindex $fields 1]
        lappend hold [lindex $fields 2]
    }
    if {[llength $top] != $count} {
        error "[llength $top] held samples where $count are needed"
    }
    lassign [measure::tone $top $bin] top_db top_phase
    lassign [measure::tone $hold $bin] hold_db hold_phase
    puts [format "sndr_db = %.2f" [expr {min($top_db, $hold_db)}]]
    puts [format "sndr_top_db = %.2f" $top_db]
    puts [format "sndr_hold_db = %.2f" $hold_db]
    puts [format "skew_ns = %.3f" [expr {1e9 * [measure::skew $top_phase $hold_phase $frequency]}]]
} message]} {
    puts stderr "sine_post: $message"
    exit 1
}
