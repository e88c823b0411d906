package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set stubs [file join $root tests cases stubs]
set work [file join $root build tests]
file mkdir $work

# Runs one bench of the project at tt with one comparator swapped for a stub, and
# returns what signoff sim printed.
proc stub_run {bench cell stub {others bias}} {
    global root stubs work
    set name stub_[file rootname $stub]
    set config [file join $work $name.toml]
    set handle [open $config w]
    puts $handle "include = \"signoff/mousa.limits.toml\""
    puts $handle "\[library\]"
    puts $handle "cells = \[[join [lmap one [concat $cell $others] {string cat \" $one \"}] {, }]\]"
    puts $handle "schematic = \"circuits/{cell}.sp\""
    puts $handle "\[\[cell\]\]"
    puts $handle "name = \"$cell\""
    puts $handle "schematic = \"[file join $stubs $stub]\""
    puts $handle "\[spice\]"
    puts $handle "options = \"method=gear reltol=1e-4 rshunt=1e12 xtrtol=7\""
    puts $handle "\[\[bench\]\]"
    puts $handle "name = \"$bench\""
    puts $handle "deck = \"benches/$bench.sp\""
    close $handle
    set here [pwd]
    cd $root
    catch {exec signoff sim $config $bench --corner tt --samples 0 --out [file join $work $name] 2>@1} output
    cd $here
    return $output
}

proc figure {output name} {
    if {![regexp "\[ ,:\]$name=(\[-0-9.e+\]+)" $output -> value]} {
        return none
    }
    return $value
}

proc near {value expected tolerance} {
    if {$value eq "none"} {
        return none
    }
    expr {abs($value - $expected) <= $tolerance}
}

# FINE RESOLVE
test resolve-slower-fall {the slower polarity is taken when the fall is slower} -body {
    near [figure [stub_run fine_resolve comp_fine comp_fine_r2_f3.sp] resolve_ns] 3.0 0.1
} -result 1

test resolve-slower-rise {the slower polarity is taken when the rise is slower} -body {
    near [figure [stub_run fine_resolve comp_fine comp_fine_r3_f2.sp] resolve_ns] 3.0 0.1
} -result 1

test resolve-wrong-decision {a comparator of the wrong polarity leaves no figure} -body {
    figure [stub_run fine_resolve comp_fine comp_fine_swapped.sp] resolve_ns
} -result none

# FINE OFFSET
test fine-offset-by-common-mode {each common mode reads its own trip, with its sign} -body {
    set output [stub_run fine_offset comp_fine comp_fine_offset_cm.sp]
    list [near [figure $output offset_cm400_mv] 2.5 0.05] \
        [near [figure $output offset_cm100_mv] -1.5 0.05] \
        [near [figure $output offset_cm20_mv] 0.7 0.05]
} -result {1 1 1}

test fine-offset-out-of-range {a trip beyond the search range leaves no figure} -body {
    figure [stub_run fine_offset comp_fine comp_fine_offset_far.sp] offset_cm400_mv
} -result none

test fine-offset-dead {a comparator that never switches leaves no figure} -body {
    set output [stub_run fine_offset comp_fine comp_fine_dead.sp]
    list [figure $output offset_cm400_mv] [figure $output offset_cm100_mv] [figure $output offset_cm20_mv]
} -result {none none none}

# LONE COARSE COMPARATOR
test offset-positive {a trip 3.3 mV above the taps reads +3.3 mV} -body {
    near [figure [stub_run coarse_lone comp_coarse comp_coarse_pos.sp] offset_mv] 3.3 0.1
} -result 1

test offset-negative {a trip 2.2 mV below the taps reads -2.2 mV} -body {
    near [figure [stub_run coarse_lone comp_coarse comp_coarse_neg.sp] offset_mv] -2.2 0.1
} -result 1

test offset-dead {a comparator that never switches leaves no figure} -body {
    figure [stub_run coarse_lone comp_coarse comp_coarse_dead.sp] offset_mv
} -result none

# BANK OFFSET
# comparator 5 of the bank, read from its latch outputs
test bank-positive {a trip 3.3 mV above the taps reads +3.3 mV} -body {
    near [figure [stub_run bank_offset comp_coarse comp_coarse_latch_pos.sp comp_bank] offset_mv] 3.3 0.05
} -result 1

test bank-negative {a trip 2.2 mV below the taps reads -2.2 mV} -body {
    near [figure [stub_run bank_offset comp_coarse comp_coarse_latch_neg.sp comp_bank] offset_mv] -2.2 0.05
} -result 1

test bank-far {a trip past the search leaves no figure} -body {
    figure [stub_run bank_offset comp_coarse comp_coarse_latch_far.sp comp_bank] offset_mv
} -result none

test bank-swapped {latch outputs of the wrong polarity leave no figure} -body {
    figure [stub_run bank_offset comp_coarse comp_coarse_latch_swapped.sp comp_bank] offset_mv
} -result none

test bank-dead {latch outputs that never fall leave no figure} -body {
    figure [stub_run bank_offset comp_coarse comp_coarse_latch_dead.sp comp_bank] offset_mv
} -result none

source [file join $root tests summary.tcl]
