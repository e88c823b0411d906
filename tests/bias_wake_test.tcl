package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches bias_wake_post.tcl]
set work [file join $root build tests bias_wake]
file mkdir $work

# A run log and a waveform written for each case: pd falls at 1 us and the
# current is taken as settled at 3.9 us, as in the deck.
proc write_case {name samples {log "pd_fall_s = 1e-06\nsettled_s = 3.9e-06\n"}} {
    global work
    set handle [open [file join $work $name.log] w]
    puts -nonewline $handle $log
    close $handle
    set handle [open [file join $work $name.dat] w]
    foreach {time current} $samples {
        puts $handle " $time $current "
    }
    close $handle
}

proc post {name} {
    global post work
    exec tclsh $post [file join $work $name.log] [file join $work $name.dat] 2>@1
}

# Current of 8 uA reached by fn(t - 1 us), sampled every ns from 0 to 4.2 us.
proc sampled {fn} {
    set samples {}
    for {set k 0} {$k <= 4200} {incr k} {
        set time [expr {$k * 1e-9}]
        set since [expr {$time - 1e-6}]
        set current [expr {$since <= 0 ? 0.0 : 8e-6 * [$fn $since]}]
        lappend samples $time $current
    }
    return $samples
}
proc rise {since} {
    return [expr {1 - exp(-$since / 100e-9)}]
}
# up to 1.5 times in 50 ns, then down with 100 ns
proc overshoot {since} {
    if {$since < 50e-9} {
        return [expr {1.5 * $since / 50e-9}]
    }
    return [expr {1 + 0.5 * exp(-($since - 50e-9) / 100e-9)}]
}

# KNOWN ANSWERS
test wake-rise {an exponential rise of 100 ns is within 10% after ln(10) times 100 ns} -body {
    write_case rise [sampled rise]
    post rise
} -result {wake_us = 0.2303}

test wake-overshoot {an overshoot is timed on the upper edge: 50 ns plus ln(5) times 100 ns} -body {
    write_case overshoot [sampled overshoot]
    post overshoot
} -result {wake_us = 0.2109}

# LATER EXCURSION WINS
test wake-dip-last {an overshoot and then a dip below the band: the dip's end} -body {
    write_case dip_last {0 0 1e-6 0 1.05e-6 1.5e-5 1.2e-6 1.05e-5 1.5e-6 0.8e-5 1.6e-6 1e-5 4.2e-6 1e-5}
    post dip_last
} -result {wake_us = 0.5500}

test wake-overshoot-last {a dip and then an overshoot above the band: the overshoot's end} -body {
    write_case overshoot_last {0 0 1e-6 0 1.1e-6 0.95e-5 1.2e-6 0.8e-5 1.5e-6 1.2e-5 1.6e-6 1e-5 4.2e-6 1e-5}
    post overshoot_last
} -result {wake_us = 0.5500}

# BAD INPUTS
test wake-unsettled {a current still moving in the second half of the window fails} -body {
    write_case unsettled {0 0 1e-6 0 1.2e-6 1e-5 2.5e-6 1e-5 3e-6 0.5e-5 3.1e-6 1e-5 4.2e-6 1e-5}
    post unsettled
} -returnCodes error -match glob -result {*still outside 10%*}

test wake-not-off {a fixture already on when pd falls fails} -body {
    write_case not_off {0 1e-5 4.2e-6 1e-5}
    post not_off
} -returnCodes error -match glob -result {*not off when pd falls*}

test wake-no-current {a fixture that carries nothing once settled fails} -body {
    write_case no_current {0 0 4.2e-6 0}
    post no_current
} -returnCodes error -match glob -result {*carries 0.0 A*}

test wake-short {a waveform that ends before the settled time fails} -body {
    write_case short {0 0 1e-6 0 2e-6 1e-5}
    post short
} -returnCodes error -match glob -result {*does not reach 3.9e-06 s*}

test wake-order {settled before pd falls fails} -body {
    write_case order [sampled rise] "pd_fall_s = 1e-06\nsettled_s = 0.5e-06\n"
    post order
} -returnCodes error -match glob -result {*before pd falls*}

test wake-no-fall {a log without pd_fall_s fails} -body {
    write_case no_fall [sampled rise] "settled_s = 3.9e-06\n"
    post no_fall
} -returnCodes error -match glob -result {*no pd_fall_s*}

test wake-garbled {a waveform sample that is no number fails} -body {
    write_case garbled {0 0 1e-6 nan 4.2e-6 1e-5}
    post garbled
} -returnCodes error -match glob -result {*'nan' is not a number*}

test wake-columns {a waveform line of three columns fails} -body {
    write_case columns {0 0 1e-6 0 4.2e-6 {1e-5 2}}
    post columns
} -returnCodes error -match glob -result {*unreadable waveform line*}

test wake-backwards {a waveform whose time goes back fails} -body {
    write_case backwards {0 0 2e-6 1e-5 1e-6 0 4.2e-6 1e-5}
    post backwards
} -returnCodes error -match glob -result {*time goes back*}

test wake-no-wave {a missing waveform fails} -body {
    write_case missing {0 0}
    file delete [file join $work missing.dat]
    post missing
} -returnCodes error -match glob -result {*no waveform*}

source [file join $root tests summary.tcl]
