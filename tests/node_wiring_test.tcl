package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root benches node_wiring.tcl]

proc wiring {args} {
    global script
    set output [exec tclsh $script {*}$args 2>@1]
    if {![regexp {^wiring_ff = (\S+)\ncpu_s = \S+$} $output -> value]} {
        error "unexpected output '$output'"
    }
    return $value
}
proc near {value expected} {
    expr {abs($value - $expected) < 1e-4}
}

# KNOWN ANSWERS
# top carries 0.3 fF to vss, 0.15 fF to vin and 0.05 fF to boost; top_stub and the
# comparator's own top are other nets
test wiring-top {the three capacitors on top add to 0.5 fF} -body {
    near [wiring top sampler [file join $cases wiring_good.spice]] 0.5
} -result 1

test wiring-either-end {a node on the second or the first terminal counts alike} -body {
    near [wiring vin sampler [file join $cases wiring_good.spice]] 0.35
} -result 1

test wiring-other-cell {the same name in another subcircuit is read there alone} -body {
    near [wiring top comp_fine [file join $cases wiring_good.spice]] 9.0
} -result 1

test wiring-suffix {a value with a scale suffix reads in femtofarads} -body {
    near [wiring boost sampler [file join $cases wiring_good.spice]] 0.25
} -result 1

# FAILURES
test wiring-no-node {a netlist without the node fails} -body {
    wiring top sampler [file join $cases wiring_no_node.spice]
} -returnCodes error -match glob -result {*no node top*}

test wiring-garbled {a garbled value fails} -body {
    wiring top sampler [file join $cases wiring_garbled.spice]
} -returnCodes error -match glob -result {*not a number*}

test wiring-bare {a netlist with no wiring on the node fails and never reads zero} -body {
    wiring top sampler [file join $cases wiring_bare.spice]
} -returnCodes error -match glob -result {*no wiring capacitor*}

test wiring-no-cell {a netlist without the subcircuit fails} -body {
    wiring top ladder [file join $cases wiring_good.spice]
} -returnCodes error -match glob -result {*no subcircuit ladder*}

test wiring-no-file {a missing netlist fails} -body {
    wiring top sampler [file join $cases no_such.spice]
} -returnCodes error -match glob -result {*no extracted netlist*}

test wiring-no-env {without a netlist named or SIGNOFF_NETLIST set it fails} -body {
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    wiring top
} -returnCodes error -match glob -result {*SIGNOFF_NETLIST*}

source [file join $root tests summary.tcl]
