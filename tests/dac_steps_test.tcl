package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set post [file join $root benches dac_steps_post.tcl]

proc post {name} {
    global post cases
    exec tclsh $post [file join $cases $name] 2>@1
}

# WORSE SIDE
test steps-p-worse {the P side's 2.91% when it loses more} -body {
    post steps_p_worse.log
} -result {atten_pct = 2.910}

test steps-n-worse {the N side's 2.91% when it loses more} -body {
    post steps_n_worse.log
} -result {atten_pct = 2.910}

# BAD LOGS
test steps-gain {a side that gains fails} -body {
    post steps_p_gains.log
} -returnCodes error -match glob -result {*p side loses -0.400%*}

test steps-missing {a log without the N side fails} -body {
    post steps_missing.log
} -returnCodes error -match glob -result {*no attenn_pct*}

test steps-garbled {a side that is no number fails} -body {
    post steps_garbled.log
} -returnCodes error -match glob -result {*attenn_pct*}

test steps-no-log {a missing log fails} -body {
    post no_such.log
} -returnCodes error -match glob -result {*no simulation log*}

source [file join $root tests summary.tcl]
