package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib converter.tcl]
set cases [file join $root tests cases]

proc case {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# INPUT SOURCES
test sources-default {the input sits at 0.4 V common mode unless told} -body {
    converter::input_sources {8.5} {0}
} -result "Vinp vinp_src 0 PWL(0.0000e+00 0.026562)\nVinn vinn_src 0 PWL(0.0000e+00 0.773438)\n"

test sources-common-mode {25 mV more common mode lifts both sides, the difference kept} -body {
    converter::input_sources {8.5} {0} "" 0.425
} -result "Vinp vinp_src 0 PWL(0.0000e+00 0.051562)\nVinn vinn_src 0 PWL(0.0000e+00 0.798438)\n"

test sources-garbled {a garbled common mode fails} -body {
    converter::input_sources {8.5} {0} "" 0.4x
} -returnCodes error -match glob -result {*common mode*not a number*}

# TRIP SEARCH
# The flash runs are stood in for by ideal comparators at known trips, the outer two
# moved 20 LSB out, beyond the default window of 16 LSB.
proc ideal_flash {trips name levels} {
    set rows {}
    set index 0
    foreach level $levels {
        set word ""
        foreach trip $trips {
            append word [expr {$level > $trip}]
        }
        lappend rows [list $index $level $word 0.025]
        incr index
    }
    return $rows
}

test search-wide {seven steps over 32 LSB find moved trips within a quarter LSB} -setup {
    rename converter::flash converter::flash_spice
    interp alias {} converter::flash {} ideal_flash {28.1 80.3 111.6 144.9 175.2 227.7}
} -body {
    set found [converter::find_trips trip {0 1 2 3 4 5} 7 32.0]
    set worst 0.0
    foreach trip $found expected {28.1 80.3 111.6 144.9 175.2 227.7} {
        set worst [expr {max($worst, abs($trip - $expected))}]
    }
    expr {$worst <= 0.25}
} -cleanup {
    interp alias {} converter::flash {}
    rename converter::flash_spice converter::flash
} -result 1

test search-narrow {the default window fails on a trip 20 LSB out} -setup {
    rename converter::flash converter::flash_spice
    interp alias {} converter::flash {} ideal_flash {28.1 80.3 111.6 144.9 175.2 227.7}
} -body {
    converter::find_trips trip {0 1 2 3 4 5}
} -cleanup {
    interp alias {} converter::flash {}
    rename converter::flash_spice converter::flash
} -returnCodes error -match glob -result {*48 LSB threshold lies outside*}

# COMMON-MODE JOB
test cm-garbled {a garbled common mode stops the bench} -body {
    exec tclsh [file join $root benches conv.tcl] cm 0.4x
} -returnCodes error -match glob -result {*usage*}

test cm-missing {no common mode stops the bench} -setup {
    unset -nocomplain env(SIGNOFF_VCM)
} -body {
    exec tclsh [file join $root benches conv.tcl] cm
} -returnCodes error -match glob -result {*usage*}

test cm-moved-missing {no common mode stops the moved placement too} -setup {
    unset -nocomplain env(SIGNOFF_VCM)
} -body {
    exec tclsh [file join $root benches conv.tcl] cm_moved
} -returnCodes error -match glob -result {*usage*}

# RUN LOG CHECKS
test failure-stepping {gmin failures rescued by source stepping void nothing} -body {
    converter::failure [case op_source_stepping.log]
} -result {}

test failure-op {an operating point that no stepping finds voids the run} -body {
    converter::failure [case op_failed.log]
} -result {Warning: Dynamic gmin stepping failed}

test failure-transient-op {an operating point found by ngspice's transient op voids nothing} -body {
    converter::failure [case op_transient.log]
} -result {}

test failure-stall {a time-step stall voids the run} -body {
    converter::failure [case tran_stall.log]
} -match glob -result {*Timestep too small*}

test failure-error {an error line voids the run} -body {
    converter::failure "Error: unknown subckt: x1 a b foo\ncoarse 0 48.0 1.2 0 0 0 0 0 0.0001"
} -result {Error: unknown subckt: x1 a b foo}

test failure-good {a clean log voids nothing} -body {
    converter::failure [case coarse_good.log]
} -result {}

# STALL RETRY
test tightened-title {the tolerance goes under the title line, ahead of the first card} -body {
    converter::tightened "MOUSA lone deck\n.include h.spice\nVdd vdd 0 1.2\n"
} -result "MOUSA lone deck\n.option chgtol=1e-16\n.include h.spice\nVdd vdd 0 1.2\n"

test tightened-once {only the first line break takes it} -body {
    regexp -all {chgtol} [converter::tightened "title\nA\nB\nC\n"]
} -result 1

test tightened-one-line {a deck of one line has no place for it} -body {
    converter::tightened "title only"
} -returnCodes error -result {no place for the tighter tolerance}

test shortened-half {the largest step of the .tran card is halved, nothing else} -body {
    converter::shortened "title\n.tran 1n 3.9000e-06 0 1.0000e-08\n.meas tran a find v(x) at=1e-08\n"
} -result "title\n.tran 1n 3.9000e-06 0 5.0000e-09\n.meas tran a find v(x) at=1e-08\n"

test shortened-suffix {a step with a scale suffix} -body {
    converter::shortened "title\n.tran 0.1n 4e-7 0 2n\n"
} -result "title\n.tran 0.1n 4e-7 0 1.0000e-09\n"

test shortened-no-step {a .tran card without a largest step fails} -body {
    converter::shortened "title\n.tran 1n 5u\n"
} -returnCodes error -result {no single .tran card with a largest step}

test shortened-two {two .tran cards fail} -body {
    converter::shortened "title\n.tran 1n 5u 0 1n\n.tran 1n 5u 0 2n\n"
} -returnCodes error -result {no single .tran card with a largest step}

test shortened-garbled {a garbled step fails} -body {
    converter::shortened "title\n.tran 1n 5u 0 1x\n"
} -returnCodes error -result {largest step '1x' is not a number}

# CPU TIME
test child-cpu {the CPU of a waited child is counted, not its sleep} -body {
    set before [converter::child_cpu]
    set start [clock milliseconds]
    exec sh -c {i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done; sleep 2}
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set used [expr {[converter::child_cpu] - $before}]
    expr {$used > 0.0 && $used < $wall - 1.5}
} -result 1

# CPU OF A DECK
test deck-cpu {a deck prints the CPU of its own ngspice run, less than its wall time} -body {
    set deck [file join [::tcltest::temporaryDirectory] cpu_rc.sp]
    set handle [open [file join $cases cpu_rc.sp]]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    set start [clock milliseconds]
    set log [exec ngspice -b $deck 2>@1]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    file delete $deck
    if {![regexp -line {cpu_s = ([0-9.]+)$} $log -> cpu]} {
        error "no cpu_s in the log"
    }
    expr {$cpu > 0.0 && $cpu <= $wall + 0.05}
} -result 1

test deck-cpu-alone {outside ngspice the reading fails} -body {
    exec tclsh [file join $root benches lib cpu.tcl]
} -returnCodes error -match glob -result {*no ngspice among the parent processes*}

source [file join $root tests summary.tcl]
