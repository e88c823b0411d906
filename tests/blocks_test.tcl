package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib blocks.tcl]
set cases [file join $root tests cases]
namespace eval converter {
    variable netlist {}
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# POLYNOMIAL FIT
test polyfit-line {a line through exact points} -body {
    lassign [blocks::polyfit {0 1 2 3} {1 3 5 7} 1] a b
    list [near $a 1 1e-9] [near $b 2 1e-9]
} -result {1 1}

test polyfit-cubic {the cubic of the held value, in both input orders} -body {
    set xs {-0.5 -0.3 -0.1 0 0.1 0.3 0.5}
    set ys {}
    foreach x $xs {
        lappend ys [expr {0.002 + 0.98 * $x - 0.01 * $x * $x + 0.04 * $x * $x * $x}]
    }
    set forward [blocks::polyfit $xs $ys 3]
    set backward [blocks::polyfit [lreverse $xs] [lreverse $ys] 3]
    set result {}
    foreach fit [list $forward $backward] {
        foreach value $fit expected {0.002 0.98 -0.01 0.04} {
            lappend result [near $value $expected 1e-9]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test polyfit-sign {a falling line has a negative slope} -body {
    lindex [blocks::polyfit {0 1 2} {4 2 0} 1] 1
} -result -2.0

test polyfit-few {two points cannot fix a cubic} -body {
    blocks::polyfit {0 1} {0 1} 3
} -returnCodes error -match glob -result {*cannot fix*}

test polyfit-same {equal abscissae fix no line} -body {
    blocks::polyfit {1 1 1} {0 1 2} 1
} -returnCodes error -match glob -result {*do not fix*}

test polyfit-garbled {a garbled ordinate fails} -body {
    blocks::polyfit {0 1 2} {0 x 2} 1
} -returnCodes error -match glob -result {*not a number*}

# CURVE INVERSION
set curve {{-3 -0.06} {-1 -0.02} {1 0.02} {3 0.06}}

test invert-inside {a reading inside the curve} -body {
    lassign [blocks::invert $curve 0.01] x outside
    list [near $x 0.5 1e-9] $outside
} -result {1 0}

test invert-negative {a negative reading gives a negative step} -body {
    lassign [blocks::invert $curve -0.04] x outside
    list [near $x -2.0 1e-9] $outside
} -result {1 0}

test invert-order {the points may come in any order} -body {
    lassign [blocks::invert [lreverse $curve] 0.01] x outside
    near $x 0.5 1e-9
} -result 1

test invert-beyond {a reading past the end extends the end segment and says so} -body {
    lassign [blocks::invert $curve 0.08] x outside
    list [near $x 4.0 1e-9] $outside
} -result {1 1}

test invert-falling {a curve that falls somewhere fails} -body {
    blocks::invert {{-1 -0.02} {0 0.01} {1 0.005}} 0.0
} -returnCodes error -match glob -result {*falls*}

test invert-short {one point is no curve} -body {
    blocks::invert {{0 0}} 0.0
} -returnCodes error -match glob -result {*cannot be inverted*}

# REGENERATION
test regeneration-known {t = 1.2 ns + 0.1 ns ln(1 mV / v), from either sign} -body {
    set pairs {}
    foreach drive {0.5e-3 -2e-3 8e-3 -20e-3} {
        lappend pairs [list $drive [expr {1.2e-9 + 0.1e-9 * log(1e-3 / abs($drive))}]]
    }
    lassign [blocks::regeneration $pairs] t1 tau
    list [near $t1 1.2 1e-9] [near $tau 0.1 1e-9]
} -result {1 1}

test regeneration-zero {a decision at zero overdrive fails} -body {
    blocks::regeneration {{0 1e-9} {1e-3 1e-9}}
} -returnCodes error -match glob -result {*zero overdrive*}

# ARRAY UNITS
test units-groups {every group of both sides with its units} -body {
    set units [blocks::array_units [file join $cases cdac_units.spice]]
    list [llength [dict get $units m0_p]] [llength [dict get $units l3_n]] [llength [dict get $units l0_p]] [dict size $units]
} -result {16 8 1 22}

test units-short {a group short of its units fails} -body {
    blocks::array_units [file join $cases cdac_short.spice]
} -returnCodes error -match glob -result {*does not hold*}

test units-crossed {a unit on the other side's top plate fails} -body {
    blocks::array_units [file join $cases cdac_crossed.spice]
} -returnCodes error -match glob -result {*joins topn to botp_m0*}

test units-missing {a missing netlist fails} -body {
    blocks::array_units [file join $cases no_such.spice]
} -returnCodes error -match glob -result {*cannot read*}

test units-other {a netlist without the array fails} -body {
    blocks::array_units [file join $cases coarse_good.log]
} -returnCodes error -match glob -result {*no cdac*}

# BANK NODES
test bank-flat {the flat extracted bank names xc5/op xc5_op} -body {
    set converter::netlist [file join $cases bank_flat.spice]
    blocks::bank_node 5 op
} -result {v(xflash.xbank.xc5_op)}

test bank-schematic {the schematic bank keeps the hierarchy} -body {
    set converter::netlist [file join $cases cdac_units.spice]
    blocks::bank_node 2 on
} -result {v(xflash.xbank.xc2.on)}

test bank-once {the netlist is read once for each path} -body {
    set handle [open [file join $cases bank_flat.spice]]
    set copy [makeFile [read $handle] bank_once.spice]
    close $handle
    set converter::netlist $copy
    set first [blocks::bank_node 1 op]
    file delete $copy
    list $first [blocks::bank_node 4 on]
} -result {v(xflash.xbank.xc1_op) v(xflash.xbank.xc4_on)}

test bank-missing {a missing netlist fails} -body {
    set converter::netlist [file join $cases no_such.spice]
    blocks::bank_node 0 op
} -returnCodes error -match glob -result {*no_such*}

source [file join $root tests summary.tcl]
