package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
set cases [file join $root tests cases]

# ENDPOINT FIT
test endpoint-ideal {an ideal converter has no error} -body {
    measure::endpoint_errors {8.5 40.2 127.5 247.5} {8 40 127 247}
} -result {0 0 0 0}

test endpoint-gain {a gain error is taken out by the fit} -body {
    measure::endpoint_errors {0 100 200} {10 110 210}
} -result {0 0 0}

test endpoint-one-error {one code two high reads +2, not 1 or 4} -body {
    measure::endpoint_errors {0 50 100 150 200} {0 50 102 150 200}
} -result {0 0 2 0 0}

test endpoint-sign {a low code reads negative} -body {
    measure::endpoint_errors {0 50 100} {0 47 100}
} -result {0 -3 0}

test endpoint-order {the fit takes its ends by input, whatever the order} -body {
    measure::endpoint_errors {200 100 0} {200 97 0}
} -result {0 -3 0}

test endpoint-slope {the gain of the fit} -body {
    measure::endpoint_gain {0 128 255} {0 64 127.5}
} -result 0.5

test endpoint-flat {equal end inputs fail} -body {
    measure::endpoint_errors {5 5} {1 2}
} -returnCodes error -match glob -result {*equal*}

test endpoint-garbled {a garbled code fails} -body {
    measure::endpoint_errors {0 1 2} {0 x 2}
} -returnCodes error -match glob -result {*not a number*}

test endpoint-nan {a code of nan, which Tcl reads as a double, fails} -body {
    measure::endpoint_errors {0 1 2} {0 nan 2}
} -returnCodes error -match glob -result {*'nan' is not a number*}

test endpoint-short {unequal lists fail} -body {
    measure::endpoint_errors {0 1 2} {0 1}
} -returnCodes error -match glob -result {*inputs against*}

test endpoint-empty {no values fail} -body {
    measure::endpoint_errors {} {}
} -returnCodes error -match glob -result {*no values*}

# WORST
test worst-both-orders {the worst is found in either order} -body {
    list [measure::worst_abs {1 -3 2}] [measure::worst_abs {2 -3 1}] [measure::worst_abs {3 -1}] [measure::worst_abs {-1 3}]
} -result {3 3 3 3}

# MONOTONICITY
test reversals-none {rising codes have no reversal} -body {
    measure::reversals {0 1 2 3} {0 1 2 3}
} -result 0

test reversals-one {one falling step} -body {
    measure::reversals {0 1 2 3} {0 2 1 3}
} -result 1

test reversals-order {inputs given falling are sorted first} -body {
    list [measure::reversals {3 2 1 0} {3 2 1 0}] [measure::reversals {3 2 1 0} {3 1 2 0}]
} -result {0 1}

test reversals-equal {an equal code is no reversal} -body {
    measure::reversals {0 1 2} {5 5 6}
} -result 0

# TRIP SEARCH
test bisect-above {above the threshold, the trip lies below mid} -body {
    measure::bisect 32 64 1
} -result {32 48.0}

test bisect-below {below the threshold, the trip lies above mid} -body {
    measure::bisect 32 64 0
} -result {48.0 64}

test bisect-converges {seven steps find a known trip within a quarter LSB} -body {
    set trip 201.3
    lassign {192 224} low high
    for {set step 0} {$step < 7} {incr step} {
        set mid [expr {($low + $high) / 2.0}]
        lassign [measure::bisect $low $high [expr {$mid > $trip}]] low high
    }
    expr {abs(($low + $high) / 2.0 - $trip) <= 0.125}
} -result 1

test bisect-bad-decision {a decision that is not a bit fails} -body {
    measure::bisect 0 1 x
} -returnCodes error -match glob -result {*not 0 or 1*}

test bisect-bad-bounds {bounds out of order fail} -body {
    measure::bisect 5 1 1
} -returnCodes error -match glob -result {*out of order*}

test bit-index {comparator bits are read from c0 up} -body {
    list [measure::bit 100000 0] [measure::bit 100000 5] [measure::bit 000001 5]
} -result {1 0 1}

test bit-garbled {a garbled word fails} -body {
    measure::bit 10a001 1
} -returnCodes error -match glob -result {*not binary*}

# INPUT PLACEMENT
test typ-inputs {sixteen inputs around six trips} -body {
    measure::typ_inputs {48 80 112 144 176 208}
} -result {8.5 47.5 48.5 79.5 80.5 111.5 112.5 127.5 128.5 143.5 144.5 175.5 176.5 207.5 208.5 247.5}

test typ-inputs-count {five trips fail} -body {
    measure::typ_inputs {48 80 112 144 176}
} -returnCodes error -match glob -result {*six are needed*}

test corner-inputs {eight inputs around the 48, 112, 144 and 208 LSB trips} -body {
    measure::corner_inputs {50 110 146 206}
} -result {49.5 50.5 109.5 110.5 145.5 146.5 205.5 206.5}

test corner-inputs-count {six trips fail} -body {
    measure::corner_inputs {48 80 112 144 176 208}
} -returnCodes error -match glob -result {*four are needed*}

# TRIP MOVES
test trip-moves {outer trips moved out by 8 LSB read -8 and +8, the rest their own moves} -body {
    measure::trip_moves {48 80 112 144 176 208} {40 79.75 112 144.25 176 216}
} -result {-8 -0.25 0 0.25 0 8}

test trip-moves-count {five trips against six fail} -body {
    measure::trip_moves {48 80 112 144 176 208} {40 80 112 144 176}
} -returnCodes error -match glob -result {*5 trips against 6*}

test trip-moves-garbled {a garbled trip fails} -body {
    measure::trip_moves {48 80} {48 x}
} -returnCodes error -match glob -result {*not a number*}

test trip-moves-empty {no trips fail} -body {
    measure::trip_moves {} {}
} -returnCodes error -match glob -result {*no values*}

test largest-move-both-orders {the largest move is found in either order, with its sign} -body {
    list [measure::largest_move {-8.5 8}] [measure::largest_move {8 -8.5}] \
        [measure::largest_move {8.5 -8}] [measure::largest_move {-8 8.5}] \
        [measure::largest_move {0.25 -3 2}]
} -result {{0 -8.5} {1 -8.5} {0 8.5} {1 8.5} {1 -3}}

test largest-move-garbled {a garbled move fails} -body {
    measure::largest_move {1 nan}
} -returnCodes error -match glob -result {*not a number*}

# OVERLAP MARGIN
test margin-nominal {an ideal converter leaves 16 LSB to every trip} -body {
    measure::overlap_margins {48 80 112 144 176 208} {8.5 247.5} {8 247}
} -result {16.0 16.0 16.0 16.0 16.0 16.0}

test margin-moved {trips moved out by 8 and 18 LSB leave 8 and -2, on either side} -body {
    measure::overlap_margins {40 80 112 144 176 226} {247.5 8.5} {247 8}
} -result {8.0 16.0 16.0 16.0 16.0 -2.0}

test margin-moved-in {trips moved in by 10 LSB leave 6} -body {
    measure::overlap_margins {58 80 112 144 176 198} {8.5 247.5} {8 247}
} -result {6.0 16.0 16.0 16.0 16.0 6.0}

test margin-gain {a gain of 2 doubles a trip's distance in codes} -body {
    lindex [measure::overlap_margins {20 40 56 72 88 104} {0 120} {0 240}] 0
} -result 8.5

test margin-count {five trips fail} -body {
    measure::overlap_margins {48 80 112 144 176} {8.5 247.5} {8 247}
} -returnCodes error -match glob -result {*six are needed*}

test margin-garbled {a garbled code fails} -body {
    measure::overlap_margins {48 80 112 144 176 208} {8.5 247.5} {8 x}
} -returnCodes error -match glob -result {*not a number*}

test coarse-count {ones are counted wherever they stand} -body {
    list [measure::coarse_count 000000] [measure::coarse_count 111000] [measure::coarse_count 101000] [measure::coarse_count 111111]
} -result {0 3 2 6}

# PAIRS ABOUT THE TRIPS
test unsplit-none {every pair crosses its boundary} -body {
    measure::unsplit_pairs {50 110} {49.5 50.5 109.5 110.5} {0 1 2 3}
} -result 0

test unsplit-one {a pair on one side counts once} -body {
    measure::unsplit_pairs {50 110} {49.5 50.5 109.5 110.5} {1 1 2 3}
} -result 1

test unsplit-order {inputs in any order, a falling pair counts} -body {
    measure::unsplit_pairs {50 110} {110.5 49.5 109.5 50.5} {2 0 3 1}
} -result 1

test unsplit-missing {a trip without its pair fails} -body {
    measure::unsplit_pairs {50 112} {49.5 50.5 109.5 110.5} {0 1 2 3}
} -returnCodes error -match glob -result {*no input pair about the trip at 112*}

test unsplit-garbled {a garbled coarse count fails} -body {
    measure::unsplit_pairs {50} {49.5 50.5} {0 x}
} -returnCodes error -match glob -result {*not a number*}

# TONE
proc record {count bin harmonic {delay 0.0}} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set angle [expr {2.0 * $pi * $bin * ($n + $delay) / $count}]
        lappend values [expr {0.3 + 0.7 * sin($angle) + 0.7 * $harmonic * sin(3.0 * $angle)}]
    }
    return $values
}

test tone-hd3 {a third harmonic of 1% reads 40 dB, folded past Nyquist} -body {
    format %.2f [lindex [measure::tone [record 128 63 0.01] 63] 0]
} -result 40.00

test tone-hd3-double {a harmonic twice as large reads 6 dB less} -body {
    format %.2f [lindex [measure::tone [record 128 63 0.02] 63] 0]
} -result 33.98

test tone-skew-sign {a record taken later reads a positive skew} -body {
    set fs 4e6
    set first [lindex [measure::tone [record 128 63 0.01 0.0] 63] 1]
    set second [lindex [measure::tone [record 128 63 0.01 0.004] 63] 1]
    set late [measure::skew $first $second [expr {63.0 / 128 * $fs}]]
    set early [measure::skew $second $first [expr {63.0 / 128 * $fs}]]
    list [format %.3e $late] [format %.3e $early]
} -result {1.000e-09 -1.000e-09}

test tone-flat {a record without a tone fails} -body {
    measure::tone {0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4} 3
} -returnCodes error -match glob -result {*flat record*}

test tone-garbled {a garbled sample fails} -body {
    measure::tone {0 1 0 -1 0 1 0 x} 2
} -returnCodes error -match glob -result {*not a number*}

test tone-bin {a bin past Nyquist fails} -body {
    measure::tone [record 16 3 0.01] 8
} -returnCodes error -match glob -result {*not between*}

test tone-odd {an odd record fails} -body {
    measure::tone {0 1 0 -1 0 1 0 1 0} 2
} -returnCodes error -match glob -result {*even count*}

# LOGIC LEVELS
test level-both {low and high levels} -body {
    list [measure::logic_level 0.01 1.2] [measure::logic_level 1.19 1.2]
} -result {0 1}

test level-middle {a level near half the supply fails} -body {
    measure::logic_level 0.6 1.2
} -returnCodes error -match glob -result {*neither 0 nor 1*}

# RUN LOG
test log-read {conversion lines are read, code MSB first} -body {
    measure::read_conversions [file join $cases conv_good.log] 1.2
} -result {{0 47.5 000000 45 1} {1 48.5 100000 48 0}}

test log-missing {a missing log fails} -body {
    measure::read_conversions [file join $cases no_such.log] 1.2
} -returnCodes error -match glob -result {*no simulation log*}

test log-garbled {a garbled line fails} -body {
    measure::read_conversions [file join $cases conv_garbled.log] 1.2
} -returnCodes error -match glob -result {*not a number*}

test log-short {a short line fails} -body {
    measure::read_conversions [file join $cases conv_short.log] 1.2
} -returnCodes error -match glob -result {*unreadable*}

test log-metastable {a level in the middle fails} -body {
    measure::read_conversions [file join $cases conv_metastable.log] 1.2
} -returnCodes error -match glob -result {*neither*}

test log-empty {a log without conversions fails} -body {
    measure::read_conversions [file join $cases conv_empty.log] 1.2
} -returnCodes error -match glob -result {*no conv lines*}

test coarse-read {trip search lines are read} -body {
    measure::read_coarse [file join $cases coarse_good.log] 1.2
} -result {{0 52.0 100000 0.0012} {1 84.0 110000 -0.0004}}

test coarse-short {a coarse line with a bit missing fails} -body {
    measure::read_coarse [file join $cases coarse_short.log] 1.2
} -returnCodes error -match glob -result {*unreadable coarse line*}

# MEMORY
proc rounded {rows} {
    lmap row $rows {lmap value $row {format %.4f $value}}
}

test held-read {sampled differences in LSB from the negative full scale, the residue about zero, P less N} -body {
    rounded [measure::read_held [file join $cases held_good.log] 0.00625]
} -result {{2.0000 138.0000 128.0000 0.5123 0.5000} {3.0000 112.0000 144.0000 0.5000 -2.0000}}

test held-garbled {a held line with nan fails} -body {
    measure::read_held [file join $cases held_garbled.log] 0.00625
} -returnCodes error -match glob -result {*'nan' is not a number*}

test held-short {a held line with a field missing fails} -body {
    measure::read_held [file join $cases held_short.log] 0.00625
} -returnCodes error -match glob -result {*unreadable held line*}

test held-missing {a log without held lines fails} -body {
    measure::read_held [file join $cases conv_good.log] 0.00625
} -returnCodes error -match glob -result {*no held lines*}

test memory-moves {moves against the reference, the spread and the worst} -body {
    set result [measure::memory {blank low high self} {100.10 99.95 100.40 100.00} self]
    list [lmap {label move} [dict get $result moves] {list $label [format %.2f $move]}] \
        [format %.2f [dict get $result spread]] [dict get $result worst]
} -result {{{blank 0.10} {low -0.05} {high 0.40} {self 0.00}} 0.45 high}

test memory-order {the same values in the other order give the same spread and worst} -body {
    set result [measure::memory {self high low blank} {100.00 100.40 99.95 100.10} self]
    list [format %.2f [dict get $result spread]] [dict get $result worst]
} -result {0.45 high}

test memory-negative {a move down can be the worst, in either order} -body {
    set first [measure::memory {self low high} {100.0 99.6 100.3} self]
    set second [measure::memory {high low self} {100.3 99.6 100.0} self]
    list [dict get $first worst] [format %.2f [dict get $first spread]] [dict get $second worst]
} -result {low 0.70 low}

test memory-no-reference {values without the reference predecessor fail} -body {
    measure::memory {low high} {99.9 100.1} self
} -returnCodes error -match glob -result {*no value after the reference*}

test memory-garbled {a garbled value fails} -body {
    measure::memory {low self} {x 100.0} self
} -returnCodes error -match glob -result {*not a number*}

test memory-count {labels and values of unequal count fail} -body {
    measure::memory {low high self} {99.9 100.0} self
} -returnCodes error -match glob -result {*predecessors against*}

test memory-twice {a predecessor named twice fails} -body {
    measure::memory {low low self} {99.9 100.1 100.0} self
} -returnCodes error -match glob -result {*named twice*}

test memory-one {one value has no move} -body {
    measure::memory {self} {100.0} self
} -returnCodes error -match glob -result {*two predecessors*}

test residue-memory-path {residues of another path are left out} -body {
    set result [measure::residue_memory {blank low high self} {0.20 0.23 0.90 0.21} {5/24 5/24 5/25 5/24} self]
    list [format %.2f [dict get $result spread]] [dict get $result worst] [dict get $result count]
} -result {0.03 low 3}

test residue-memory-order {the same residues in the other order} -body {
    set result [measure::residue_memory {self high low blank} {0.21 0.90 0.23 0.20} {5/24 5/25 5/24 5/24} self]
    list [format %.2f [dict get $result spread]] [dict get $result worst] [dict get $result count]
} -result {0.03 low 3}

test residue-memory-alone {a reference with no other residue on its path fails} -body {
    measure::residue_memory {low self} {0.23 0.21} {4/24 5/24} self
} -returnCodes error -match glob -result {*two predecessors*}

test residue-memory-count {paths of unequal count fail} -body {
    measure::residue_memory {low self} {0.23 0.21} {5/24} self
} -returnCodes error -match glob -result {*paths*}

source [file join $root tests summary.tcl]
