set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]

if {$argc == 0} {
    puts stderr "usage: tclsh doc/common_mode_table.tcl RUN_FOLDER ... (each spec/conv_cm/CORNER_vcm_V\[_sample_N\] of a conv_cm run)"
    exit 2
}

proc conversions {file} {
    if {![file readable $file]} {
        error "no $file"
    }
    set handle [open $file]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set inputs {}
    set codes {}
    foreach line $lines {
        if {[llength $line] != 4} {
            error "unreadable line '$line' in $file"
        }
        lappend inputs [lindex $line 0]
        lappend codes [lindex $line 2]
    }
    if {[llength $inputs] != 16} {
        error "[llength $inputs] conversions in $file where sixteen are needed"
    }
    return [list $inputs $codes]
}

set rows {}
foreach run $argv {
    if {![regexp {/(tt|slow|fast)_vcm_([0-9.]+)(?:_sample_([0-9]+))?$} [file normalize $run] -> corner vcm sample]} {
        puts stderr "not a conv_cm run folder: $run"
        exit 1
    }
    set log [file join $run command.log]
    set names {error_lsb reversals trip_move_lsb trip_move_index cpu_s tight_runs}
    foreach index {0 1 2 3 4 5} {
        lappend names trip${index}_lsb
    }
    set values [measure::named_figures $log $names]
    foreach name $names value $values {
        set figure($name) $value
    }
    set trips {}
    foreach index {0 1 2 3 4 5} {
        lappend trips $figure(trip${index}_lsb)
    }
    lassign [conversions [file join $run conversions.txt]] inputs codes
    set margins [measure::overlap_margins $trips $inputs $codes]
    set margin [tcl::mathfunc::min {*}$margins]
    set tight [lsearch $margins $margin]
    set shift [format %+.0f [expr {1e3 * ($vcm - 0.4)}]]
    set order [list [lsearch {tt slow fast} $corner] [expr {$sample eq "" ? 0 : $sample}] $vcm]
    lappend rows [list $order [format "| %s | %s | %s | %d | %+.2f (trip %d) | %.2f (trip %d) | %d | %.0f |" \
        $corner [expr {$sample eq "" ? "nominal" : $sample}] $shift $figure(error_lsb) \
        $figure(trip_move_lsb) $figure(trip_move_index) $margin $tight $figure(tight_runs) $figure(cpu_s)]]
}
puts "| corner | sample | common mode (mV from 0.4 V) | error_lsb | largest trip move (LSB) | smallest overlap margin (LSB) | tight_runs | cpu_s |"
puts "|---|---|---|---|---|---|---|---|"
foreach row [lsort -index 0 -command {apply {{a b} {
    foreach x $a y $b {
        if {$x < $y} {return -1}
        if {$x > $y} {return 1}
    }
    return 0
}}} $rows] {
    puts [lindex $row 1]
}
