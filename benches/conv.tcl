set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib converter.tcl]

proc usage {} {
    puts stderr "usage: tclsh benches/conv.tcl \[-reltol R\] \[-step S\] typ | corner \[LISTEN\] | wake  (LISTEN 0 or 1, else \$SIGNOFF_LISTEN)"
    exit 2
}

# SOLVER OVERRIDES
# for convergence checks: -reltol for every run, -step for the flash and converter runs alike
set solver {}
while {[string match -* [lindex $argv 0]]} {
    set option [lindex $argv 0]
    set value [lindex $argv 1]
    if {$option ni {-reltol -step} || ![string is double -strict $value] || $value <= 0} {
        usage
    }
    dict set solver [string range $option 1 end] $value
    set argv [lrange $argv 2 end]
}

set job [lindex $argv 0]
set wake 0
switch -- $job {
    typ {
        if {[llength $argv] != 1} {
            usage
        }
        set listen 0
        set thresholds {0 1 2 3 4 5}
    }
    corner {
        if {[llength $argv] == 2} {
            set listen [lindex $argv 1]
        } elseif {[llength $argv] == 1 && [info exists env(SIGNOFF_LISTEN)]} {
            set listen $env(SIGNOFF_LISTEN)
        } else {
            usage
        }
        # signoff passes a value given with --at as a real (1.0)
        if {![string is double -strict $listen] || ($listen != 0 && $listen != 1)} {
            usage
        }
        set listen [expr {int($listen)}]
        set thresholds {0 2 3 5}
    }
    wake {
        if {[llength $argv] != 1} {
            usage
        }
        set listen 0
        set wake 1
    }
    default {
        usage
    }
}

# Four inputs right after the blanking that follows pd, then the same four again
# once vbias has settled, so each code is held against its settled twin.
proc wake_run {} {
    set inputs {20.5 100.5 150.5 230.5}
    set result [converter::convert wake [concat $inputs $inputs]]
    set codes {}
    foreach row [dict get $result rows] {
        lappend codes [lindex $row 3]
    }
    set differences {}
    foreach input $inputs first [lrange $codes 0 3] settled [lrange $codes 4 end] {
        puts [format "wake input %.1f: code %d, settled %d" $input $first $settled]
        lappend differences [expr {$first - $settled}]
    }
    puts [format "wake_error_lsb = %d" [measure::worst_abs $differences]]
    puts [format "power_uw = %.3f" [dict get $result power_uw]]
}

proc conversion_run {job thresholds} {
    # TRIP SEARCH
    set trips [converter::find_trips trip $thresholds]

    # CONVERSIONS
    if {$job eq "typ"} {
        set inputs [measure::typ_inputs $trips]
    } else {
        set inputs [measure::corner_inputs $trips]
    }
    set result [converter::convert main $inputs]
    set codes {}
    set coarse {}
    foreach row [dict get $result rows] {
        lappend codes [lindex $row 3]
        lappend coarse [measure::coarse_count [lindex $row 2]]
    }
    set errors [measure::endpoint_errors $inputs $codes]

    set table [open [file join $converter::dir conversions.txt] w]
    puts $table [format "%9s %6s %5s %6s" input_lsb coarse code error]
    foreach input $inputs k $coarse code $codes error $errors {
        puts $table [format "%9.3f %6d %5d %6d" $input $k $code $error]
    }
    close $table

    # FIGURES
    puts [format "error_lsb = %d" [measure::worst_abs $errors]]
    if {$job eq "corner"} {
        puts [format "reversals = %d" [measure::reversals $inputs $codes]]
    }
    puts [format "power_uw = %.3f" [dict get $result power_uw]]
    puts [format "gain = %.4f" [measure::endpoint_gain $inputs $codes]]
    puts [format "top_max_v = %.4f" [dict get $result top_max_v]]
    foreach trip $trips index $thresholds cm $converter::hold_cm {
        set nominal [lindex $converter::nominal_trips $index]
        puts [format "trip%d_err_lsb = %.3f" $index [expr {$trip - $nominal}]]
        puts [format "hold_cm%d_mv = %.3f" $index [expr {1e3 * $cm}]]
    }
    set index 0
    foreach k $coarse {
        puts [format "coarse%02d = %d" $index $k]
        incr index
    }
    puts [format "unsplit_pairs = %d" [measure::unsplit_pairs $trips $inputs $coarse]]
}

if {[catch {
    converter::setup $root $listen $solver $wake
    if {$wake} {
        wake_run
    } else {
        conversion_run $job $thresholds
    }
    puts [format "cpu_s = %.1f" [converter::cpu_seconds]]
    lassign [converter::cpu_split] flash conversion
    puts [format "flash_cpu_s = %.1f" $flash]
    puts [format "conversion_cpu_s = %.1f" $conversion]
    puts [format "tight_runs = %d" $converter::retries]
} message]} {
    puts stderr "conv: $message"
    exit 1
}
