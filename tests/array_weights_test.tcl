package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
set cases [file join $root tests cases]
set post [file join $root benches array_weights_post.tcl]

proc near {value expected} {
    expr {abs($value - $expected) < 1e-6}
}
set msb {16 16 16 16 16 16}
set fine {16 8 4 2 1}

# TRANSFER
test inl-ideal {binary weights lie on the line} -body {
    lassign [measure::merged_inl $msb $msb $fine $fine] inl
    near $inl 0
} -result 1

# One P MSB group half an LSB heavy lifts codes 33 to 255 by half an LSB,
# and the endpoint line of slope 254.5/254 leaves (127 - 16) / 254.5 at code 33.
test inl-p-heavy {a heavy first P group gives 111/254.5 at code 33} -body {
    lassign [measure::merged_inl {16.5 16 16 16 16 16} $msb $fine $fine] inl code
    list [near $inl [expr {111 / 254.5}]] $code
} -result {1 33}

test inl-p-light {a light first P group gives 111/253.5 at code 33} -body {
    lassign [measure::merged_inl {15.5 16 16 16 16 16} $msb $fine $fine] inl code
    list [near $inl [expr {111 / 253.5}]] $code
} -result {1 33}

test inl-last-heavy {the same error in the last group shows at code 223} -body {
    lassign [measure::merged_inl {16 16 16 16 16 16.5} $msb $fine $fine] inl code
    list [near $inl [expr {111 / 254.5}]] $code
} -result {1 223}

test inl-n-heavy {a heavy first N group moves code 1 alone, so 111/254.5 at code 33} -body {
    lassign [measure::merged_inl $msb {16.5 16 16 16 16 16} $fine $fine] inl code
    list [near $inl [expr {111 / 254.5}]] $code
} -result {1 33}

test inl-double {doubled weights change nothing, the LSB is the line's} -body {
    lassign [measure::merged_inl {32 32 32 32 32 32} {32 32 32 32 32 32} {32 16 8 4 2} {32 16 8 4 2}] inl
    near $inl 0
} -result 1

# An 8-unit fine group half an LSB heavy on both sides stretches the line to
# 255/254 of an LSB. Code 239 (k 6, f 47) has the N group of 8 switched
# before its last decision among others, so it lies 238 LSB above code 1, 238/255 low.
test inl-fine {a heavy fine group gives 238/255 at code 239} -body {
    lassign [measure::merged_inl $msb $msb {16 8.5 4 2 1} {16 8.5 4 2 1}] inl code
    list [near $inl [expr {238 / 255.0}]] $code
} -result {1 239}

test inl-sign {a negative weight fails} -body {
    measure::merged_inl {16 16 -16 16 16 16} $msb $fine $fine
} -returnCodes error -match glob -result {*not positive*}

test inl-short {a missing weight fails} -body {
    measure::merged_inl {16 16 16 16 16} $msb $fine $fine
} -returnCodes error -match glob -result {*5 where 6*}

# POST SCRIPT ON LOGS
proc run_post {log} {
    global post cases
    set figures [dict create]
    foreach line [split [exec tclsh $post [file join $cases $log] 2>@1] \n] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    return $figures
}

test post-ideal {an ideal log reads 0} -body {
    near [dict get [run_post weights_ideal.log] inl_lsb] 0
} -result 1

test post-heavy {the P steps are read with their sign turned} -body {
    set figures [run_post weights_p_heavy.log]
    list [near [dict get $figures inl_lsb] [expr {111 / 254.5}]] [dict get $figures inl_code]
} -result {1 33}

test post-light {a light group reads the other way} -body {
    near [dict get [run_post weights_p_light.log] inl_lsb] [expr {111 / 253.5}]
} -result 1

test post-double {doubled steps read 0, and the attenuation goes negative} -body {
    set figures [run_post weights_double.log]
    list [near [dict get $figures inl_lsb] 0] [dict get $figures atten_pct]
} -result {1 -100.000}

test post-swapped {a P step that goes up fails} -body {
    exec tclsh $post [file join $cases weights_swapped.log]
} -returnCodes error -match glob -result {*wrong way*}

test post-missing {a log without one step fails} -body {
    exec tclsh $post [file join $cases weights_missing.log]
} -returnCodes error -match glob -result {*no wn_l0*}

test post-garbled {a garbled step fails} -body {
    exec tclsh $post [file join $cases weights_garbled.log]
} -returnCodes error -match glob -result {*not a number*}

test post-no-log {a missing log fails} -body {
    exec tclsh $post [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no simulation log*}

source [file join $root tests summary.tcl]
