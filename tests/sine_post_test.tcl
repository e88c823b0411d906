package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches sine_post.tcl]
set scratch [file join [temporaryDirectory] sine_post_test]
file mkdir $scratch

# TEST LOGS
# 63 cycles in 128 samples at 4 MS/s of a 0.71 V differential tone, each record
# with its third harmonic in dBc and its delay in ns
proc record {index hd3_dbc delay_ns} {
    set pi [expr {acos(-1)}]
    set amplitude 0.7128
    set angle [expr {2.0 * $pi * 63.0 / 128.0 * ($index + $delay_ns * 1e-9 * 4e6) + 0.4}]
    expr {$amplitude * (sin($angle) + 10.0 ** ($hd3_dbc / 20.0) * sin(3.0 * $angle))}
}
proc write_log {name lines} {
    global scratch
    set file [file join $scratch $name]
    set handle [open $file w]
    puts $handle "Circuit: sampler held error on a near-Nyquist tone"
    foreach line $lines {
        puts $handle $line
    }
    puts $handle "cpu_s = 12.0"
    close $handle
    return $file
}
proc held_log {name top_dbc hold_dbc hold_delay_ns {count 128}} {
    set lines {}
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "held $k [record $k $top_dbc 0.0] [record $k $hold_dbc $hold_delay_ns]"
    }
    write_log $name $lines
}
proc run_post {file} {
    global post
    set figures [dict create]
    foreach line [split [exec tclsh $post $file 2>@1] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
proc near {value expected tolerance} {
    expr {abs($value - $expected) < $tolerance}
}

# KNOWN ANSWERS
# A lone third harmonic at -N dBc reads an SNDR of N dB.
test post-hold-worse {hold at -65 dBc, top at -70 dBc: sndr_db is the hold record's 65 dB} -body {
    set figures [run_post [held_log hold_worse.log -70 -65 0.0]]
    list [near [dict get $figures sndr_db] 65.0 0.02] [near [dict get $figures sndr_top_db] 70.0 0.02] \
        [near [dict get $figures sndr_hold_db] 65.0 0.02]
} -result {1 1 1}

test post-top-worse {the same records swapped: sndr_db is the top record's 65 dB} -body {
    set figures [run_post [held_log top_worse.log -65 -70 0.0]]
    list [near [dict get $figures sndr_db] 65.0 0.02] [near [dict get $figures sndr_top_db] 65.0 0.02] \
        [near [dict get $figures sndr_hold_db] 70.0 0.02]
} -result {1 1 1}

test post-skew-late {hold sampled 0.5 ns after top reads +0.5 ns} -body {
    near [dict get [run_post [held_log late.log -70 -70 0.5]] skew_ns] 0.5 0.002
} -result 1

test post-skew-early {hold sampled 0.3 ns before top reads -0.3 ns} -body {
    near [dict get [run_post [held_log early.log -70 -70 -0.3]] skew_ns] -0.3 0.002
} -result 1

# FAILURES
test post-short {127 samples fail} -body {
    exec tclsh $post [held_log short.log -70 -70 0.0 127]
} -returnCodes error -match glob -result {*127 held samples*}

test post-garbled {a sample read as nan fails} -body {
    set lines {}
    for {set k 0} {$k < 128} {incr k} {
        set top [record $k -70 0.0]
        if {$k == 40} {
            set top nan
        }
        lappend lines "held $k $top [record $k -70 0.0]"
    }
    exec tclsh $post [write_log garbled.log $lines]
} -returnCodes error -match glob -result {*not a number*}

test post-repeated {a sample index given twice fails} -body {
    set lines {}
    for {set k 0} {$k < 128} {incr k} {
        set index [expr {$k == 7 ? 6 : $k}]
        lappend lines "held $index [record $k -70 0.0] [record $k -70 0.0]"
    }
    exec tclsh $post [write_log repeated.log $lines]
} -returnCodes error -match glob -result {*held sample 6 where 7*}

test post-missing-field {a held line with one value fails} -body {
    exec tclsh $post [write_log field.log [list "held 0 0.1"]]
} -returnCodes error -match glob -result {*unreadable held line*}

test post-no-log {a missing log fails} -body {
    exec tclsh $post [file join $scratch no_such.log]
} -returnCodes error -match glob -result {*no simulation log*}

file delete -force $scratch
source [file join $root tests summary.tcl]
