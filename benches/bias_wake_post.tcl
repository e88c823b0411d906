set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]

# Reads "time current" lines as wrdata writes them, in time order.
proc read_wave {file} {
    if {![file readable $file]} {
        error "no waveform $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set times {}
    set currents {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "unreadable waveform line '$line'"
        }
        measure::numbers "waveform line" $line
        lassign $line time current
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            error "time goes back to $time s"
        }
        lappend times $time
        lappend currents $current
    }
    if {[llength $times] < 2} {
        error "no waveform in $file"
    }
    return [list $times $currents]
}

proc value_at {times currents at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "the waveform does not reach $at s"
    }
    set index 0
    while {[lindex $times $index+1] < $at} {
        incr index
    }
    lassign [lrange $times $index $index+1] t0 t1
    lassign [lrange $currents $index $index+1] i0 i1
    if {$t1 == $t0} {
        return $i1
    }
    return [expr {$i0 + ($i1 - $i0) * ($at - $t0) / ($t1 - $t0)}]
}

# WAKE
# Time from pd falling until the current stays within 10% of its value at settled_at,
# interpolated onto the edge of the band that the last sample outside it crossed.
proc wake {times currents fall settled_at} {
    if {$settled_at <= $fall} {
        error "settled at $settled_at s, before pd falls at $fall s"
    }
    set settled [value_at $times $currents $settled_at]
    if {$settled <= 0} {
        error "the fixture carries $settled A once settled"
    }
    set low [expr {0.9 * $settled}]
    set high [expr {1.1 * $settled}]
    if {[value_at $times $currents $fall] >= $low} {
        error "the fixture is not off when pd falls"
    }
    set last -1
    set index 0
    foreach time $times current $currents {
        if {$time >= $fall && $time <= $settled_at && ($current < $low || $current > $high)} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        error "no sample outside 10% after pd falls"
    }
    set t0 [lindex $times $last]
    set i0 [lindex $currents $last]
    set t1 [lindex $times $last+1]
    set i1 [lindex $currents $last+1]
    set edge [expr {$i0 > $high ? $high : $low}]
    set crossing [expr {$t1 == $t0 ? $t1 : $t0 + ($t1 - $t0) * ($edge - $i0) / ($i1 - $i0)}]
    # the second half of the window must be settled, or its end is no settled value
    if {$crossing > $fall + ($settled_at - $fall) / 2} {
        error "the fixture's current is still outside 10% at [format %.3g $t0] s"
    }
    return [expr {$crossing - $fall}]
}

# The deck prints pd_fall_s and settled_s and writes the fixture's current to wake.dat.
# A log and a waveform given as arguments are read in their place.
if {[catch {
    if {[llength $argv] == 2} {
        lassign $argv log data
    } else {
        set log [measure::run_log {}]
        set data [file join [file dirname $log] wake.dat]
    }
    lassign [measure::named_figures $log {pd_fall_s settled_s}] fall settled_at
    lassign [read_wave $data] times currents
    puts [format "wake_us = %.4f" [expr {1e6 * [wake $times $currents $fall $settled_at]}]]
} message]} {
    puts stderr "bias_wake_post: $message"
    exit 1
}
