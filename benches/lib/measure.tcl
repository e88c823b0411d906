namespace eval measure {}

# INPUT CHECKS
proc measure::numbers {what values} {
    if {[llength $values] == 0} {
        error "$what: no values"
    }
    foreach value $values {
        # Tcl reads nan and inf as doubles
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$what: '$value' is not a number"
        }
    }
}

proc measure::pairs {inputs codes} {
    numbers inputs $inputs
    numbers codes $codes
    if {[llength $inputs] != [llength $codes]} {
        error "[llength $inputs] inputs against [llength $codes] codes"
    }
    if {[llength $inputs] < 2} {
        error "an endpoint fit needs two inputs at least"
    }
    set pairs {}
    foreach input $inputs code $codes {
        lappend pairs [list $input $code]
    }
    return [lsort -real -index 0 $pairs]
}

# ENDPOINT FIT
# The ideal code lies on the line through the codes of the lowest and the
# highest input, rounded to a code. Returns the signed error of each input,
# in the order given.
proc measure::endpoint_errors {inputs codes} {
    lassign [endpoint_line $inputs $codes] x0 c0 slope
    set errors {}
    foreach input $inputs code $codes {
        set ideal [expr {round($c0 + ($input - $x0) * $slope)}]
        lappend errors [expr {$code - $ideal}]
    }
    return $errors
}

proc measure::endpoint_gain {inputs codes} {
    return [lindex [endpoint_line $inputs $codes] 2]
}

# The line through the codes of the lowest and the highest input, as {x0 c0 slope}.
proc measure::endpoint_line {inputs codes} {
    set sorted [pairs $inputs $codes]
    lassign [lindex $sorted 0] x0 c0
    lassign [lindex $sorted end] x1 c1
    if {$x1 == $x0} {
        error "the end inputs are equal, so the fit has no slope"
    }
    return [list $x0 $c0 [expr {double($c1 - $c0) / ($x1 - $x0)}]]
}

proc measure::worst_abs {values} {
    numbers values $values
    set worst 0
    foreach value $values {
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
}

# MONOTONICITY
# Counts the code steps that go down as the input goes up.
proc measure::reversals {inputs codes} {
    set sorted [pairs $inputs $codes]
    set count 0
    set last [lindex $sorted 0 1]
    foreach pair [lrange $sorted 1 end] {
        set code [lindex $pair 1]
        if {$code < $last} {
            incr count
        }
        set last $code
    }
    return $count
}

# TRIP SEARCH
# One bisection step of a trip point: above is the comparator's decision
# (1 when the input was above its threshold), so the trip lies below mid.
proc measure::bisect {low high above} {
    numbers bounds [list $low $high]
    if {$above ni {0 1}} {
        error "decision '$above' is not 0 or 1"
    }
    if {$high <= $low} {
        error "bisection bounds $low and $high are out of order"
    }
    set mid [expr {($low + $high) / 2.0}]
    if {$above} {
        return [list $low $mid]
    }
    return [list $mid $high]
}

# Reads a thermometer word c0..c5 and tells whether comparator index is high.
proc measure::bit {word index} {
    if {![regexp {^[01]+$} $word]} {
        error "comparator word '$word' is not binary"
    }
    if {$index < 0 || $index >= [string length $word]} {
        error "comparator $index is not in word '$word'"
    }
    return [string index $word $index]
}

# Inputs for the sixteen-input run: half an LSB either side of each
# measured trip point, the two around mid-scale and the two near the ends.
proc measure::typ_inputs {trips} {
    numbers trips $trips
    if {[llength $trips] != 6} {
        error "[llength $trips] trip points where six are needed"
    }
    set inputs {8.5}
    foreach trip [lrange $trips 0 2] {
        lappend inputs [expr {$trip - 0.5}] [expr {$trip + 0.5}]
    }
    lappend inputs 127.5 128.5
    foreach trip [lrange $trips 3 5] {
        lappend inputs [expr {$trip - 0.5}] [expr {$trip + 0.5}]
    }
    lappend inputs 247.5
    return $inputs
}

# Inputs for the eight-input corner run: half an LSB either side of the
# measured trips of the 48, 112, 144 and 208 LSB thresholds.
proc measure::corner_inputs {trips} {
    numbers trips $trips
    if {[llength $trips] != 4} {
        error "[llength $trips] trip points where four are needed"
    }
    set inputs {}
    foreach trip $trips {
        lappend inputs [expr {$trip - 0.5}] [expr {$trip + 0.5}]
    }
    return $inputs
}

# Counts the trips whose inputs half an LSB below and above took the same
# coarse count, so that the pair never crossed its subrange boundary.
proc measure::unsplit_pairs {trips inputs coarse} {
    numbers trips $trips
    numbers inputs $inputs
    numbers "coarse counts" $coarse
    if {[llength $inputs] != [llength $coarse]} {
        error "[llength $inputs] inputs against [llength $coarse] coarse counts"
    }
    set count 0
    foreach trip $trips {
        set below ""
        set above ""
        foreach input $inputs k $coarse {
            if {abs($input - ($trip - 0.5)) < 1e-6} {
                set below $k
            } elseif {abs($input - ($trip + 0.5)) < 1e-6} {
                set above $k
            }
        }
        if {$below eq "" || $above eq ""} {
            error "no input pair about the trip at $trip LSB"
        }
        if {$above <= $below} {
            incr count
        }
    }
    return $count
}

# Each trip's move in LSB from its place in a reference search, such as
# the same flash at 0.4 V common mode.
proc measure::trip_moves {reference trips} {
    numbers "reference trips" $reference
    numbers trips $trips
    if {[llength $reference] != [llength $trips]} {
        error "[llength $trips] trips against [llength $reference] reference trips"
    }
    set moves {}
    foreach from $reference to $trips {
        lappend moves [expr {$to - $from}]
    }
    return $moves
}

# The index and signed value of the largest move; the first wins a tie.
proc measure::largest_move {moves} {
    numbers moves $moves
    set worst 0
    set index 0
    foreach move $moves {
        if {abs($move) > abs([lindex $moves $worst])} {
            set worst $index
        }
        incr index
    }
    return [list $worst [lindex $moves $worst]]
}

# OVERLAP MARGIN
# Room left to each trip within the fine window, in LSB of code. An input just above
# trip j takes coarse code j + 1, whose window starts at code 32(j + 1); one just below
# takes j, whose window ends at code 32(j + 2) - 1. The trip's code is read from the
# endpoint line, whose rounding puts the code step half an LSB above the line.
# A negative margin is a band of inputs whose codes stop at the window's end.
proc measure::overlap_margins {trips inputs codes} {
    numbers trips $trips
    if {[llength $trips] != 6} {
        error "[llength $trips] trip points where six are needed"
    }
    lassign [endpoint_line $inputs $codes] x0 c0 slope
    set margins {}
    set index 0
    foreach trip $trips {
        set step [expr {$c0 + ($trip - $x0) * $slope + 0.5}]
        set low [expr {32 * ($index + 1)}]
        set high [expr {32 * ($index + 2)}]
        lappend margins [expr {min($step - $low, $high - $step)}]
        incr index
    }
    return $margins
}

proc measure::coarse_count {word} {
    if {![regexp {^[01]{6}$} $word]} {
        error "comparator word '$word' is not six bits"
    }
    return [regexp -all 1 $word]
}

# TONE
# Coherent tone in bin of a record: signal to noise and distortion over every
# other bin but DC, in dB, and the phase of the tone in radians.
proc measure::tone {values bin} {
    numbers samples $values
    set count [llength $values]
    if {$count < 8 || $count % 2} {
        error "a record of $count samples: an even count of eight or more is needed"
    }
    if {![string is integer -strict $bin] || $bin < 1 || $bin >= $count / 2} {
        error "bin '$bin' is not between 1 and [expr {$count / 2 - 1}]"
    }
    if {[tcl::mathfunc::max {*}$values] == [tcl::mathfunc::min {*}$values]} {
        error "a flat record has no tone"
    }
    set pi [expr {acos(-1)}]
    set signal 0.0
    set rest 0.0
    for {set k 1} {$k <= $count / 2} {incr k} {
        set re 0.0
        set im 0.0
        set index 0
        foreach value $values {
            set angle [expr {2.0 * $pi * $k * $index / $count}]
            set re [expr {$re + $value * cos($angle)}]
            set im [expr {$im - $value * sin($angle)}]
            incr index
        }
        set power [expr {$re * $re + $im * $im}]
        if {$k == $count / 2} {
            set power [expr {$power / 2.0}]
        }
        if {$k == $bin} {
            set signal $power
            set phase [expr {atan2($im, $re)}]
        } else {
            set rest [expr {$rest + $power}]
        }
    }
    if {$signal <= 0.0 || $rest <= 0.0} {
        error "the record has no tone in bin $bin or nothing beside it"
    }
    return [list [expr {10.0 * log10($signal / $rest)}] $phase]
}

# Time by which the second record samples the tone later than the first, from
# the phases of their tone bins, frequency in Hz.
proc measure::skew {phase_first phase_second frequency} {
    numbers "phases and frequency" [list $phase_first $phase_second $frequency]
    set pi [expr {acos(-1)}]
    set difference [expr {$phase_second - $phase_first}]
    while {$difference > $pi} {
        set difference [expr {$difference - 2.0 * $pi}]
    }
    while {$difference <= -$pi} {
        set difference [expr {$difference + 2.0 * $pi}]
    }
    return [expr {$difference / (2.0 * $pi * $frequency)}]
}

# LOGIC LEVELS
# A level between 20% and 80% of the supply is neither bit: the run is void.
proc measure::logic_level {volts supply} {
    numbers level [list $volts $supply]
    if {$volts < 0.2 * $supply} {
        return 0
    }
    if {$volts > 0.8 * $supply} {
        return 1
    }
    error "level $volts V is neither 0 nor 1 at a $supply V supply"
}

# The bits of a list of levels, first level first, as a string.
proc measure::bits {levels supply} {
    set word ""
    foreach volts $levels {
        append word [logic_level $volts $supply]
    }
    return $word
}

# RUN LOG
# Reads "coarse I INPUT C0..C5 CM" lines of a trip search run, levels in
# volts. Returns {index input word cm} for each.
proc measure::read_coarse {file supply} {
    set rows {}
    foreach fields [log_lines $file coarse 9] {
        lassign $fields index input
        set word [bits [lrange $fields 2 7] $supply]
        lappend rows [list [expr {int($index)}] $input $word [lindex $fields 8]]
    }
    return $rows
}

# The numeric fields of every line that starts with the word key, count of them each.
proc measure::log_lines {file key count} {
    if {![file readable $file]} {
        error "no simulation log $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {![string match "$key *" $line]} {
            continue
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] != $count} {
            error "unreadable $key line '$line'"
        }
        numbers "$key line" $fields
        lappend found $fields
    }
    if {[llength $found] == 0} {
        error "no $key lines in $file"
    }
    return $found
}

# Reads "conv I INPUT C0..C5 D7..D0 VALID" lines, levels in volts, as written
# by the converter decks. Returns {index input word code valid} for each,
# the word being c0..c5.
proc measure::read_conversions {file supply} {
    set rows {}
    foreach fields [log_lines $file conv 17] {
        lassign $fields index input
        set word [bits [lrange $fields 2 7] $supply]
        scan [bits [lrange $fields 8 15] $supply] %b code
        set valid [logic_level [lindex $fields 16] $supply]
        lappend rows [list [expr {int($index)}] $input $word $code $valid]
    }
    return $rows
}

# The run's log: the one named as the post's argument, else the bench's own.
proc measure::run_log {argv} {
    global env
    if {[llength $argv] > 0} {
        return [lindex $argv 0]
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set: run this through signoff"
    }
    return [file join $env(SIGNOFF_DIR) run.log]
}

# NAMED FIGURES
# Reads "name = number" lines, as ngspice echoes them, for each name asked.
# A name printed twice keeps its last value.
proc measure::named_figures {file names} {
    if {![file readable $file]} {
        error "no simulation log $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            dict set found $name $value
        }
    }
    set values {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no $name in $file"
        }
        numbers $name [dict get $found $name]
        lappend values [dict get $found $name]
    }
    return $values
}

# MERGED-SWITCHING TRANSFER
# Weights are the differential top-plate steps in LSB, as positive numbers:
# msb_p and msb_n for MSB groups 0 to 5, fine_p and fine_n for fine groups
# 4 down to 0. With k coarse comparators high, MSB groups below k go down on
# P and the rest on N. Fine decision b5 switches nothing; b(i) high pulls the
# P group i-1 down, low the N group, then b(i-1) is decided. Code 32k + f
# leaves f - 1 at the decision of the lowest set bit of f, so its transition
# lies where the input cancels the steps switched before that decision.
# Returns the worst transition of every k and f against the endpoint line
# through codes 1 and 255, in LSB of that line, and its code.
proc measure::merged_inl {msb_p msb_n fine_p fine_n} {
    foreach {what list count} [list "P MSB" $msb_p 6 "N MSB" $msb_n 6 "P fine" $fine_p 5 "N fine" $fine_n 5] {
        if {[llength $list] != $count} {
            error "$what weights: [llength $list] where $count are needed"
        }
        numbers "$what weights" $list
        foreach weight $list {
            if {$weight <= 0} {
                error "$what weight $weight is not positive"
            }
        }
    }
    set levels {}
    for {set k 0} {$k <= 6} {incr k} {
        set msb 0.0
        for {set j 0} {$j < 6} {incr j} {
            if {$j < $k} {
                set msb [expr {$msb - [lindex $msb_p $j]}]
            } else {
                set msb [expr {$msb + [lindex $msb_n $j]}]
            }
        }
        for {set f 1} {$f < 64} {incr f} {
            set lowest 0
            while {!(($f >> $lowest) & 1)} {incr lowest}
            set fine 0.0
            for {set i 5} {$i > $lowest} {incr i -1} {
                if {($f >> $i) & 1} {
                    set fine [expr {$fine - [lindex $fine_p [expr {5 - $i}]]}]
                } else {
                    set fine [expr {$fine + [lindex $fine_n [expr {5 - $i}]]}]
                }
            }
            lappend levels [list [expr {32 * $k + $f}] [expr {-$msb - $fine}]]
        }
    }
    set first [lindex $levels 0 1]
    set last [lindex $levels end 1]
    if {$last <= $first} {
        error "the transfer does not rise from code 1 to code 255"
    }
    set lsb [expr {($last - $first) / 254.0}]
    set worst 0.0
    set worst_code 1
    foreach level $levels {
        lassign $level code input
        set error [expr {($input - $first) / $lsb - ($code - 1)}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set worst_code $code
        }
    }
    return [list [expr {abs($worst)}] $worst_code]
}

# MEMORY
# Reads "held I TOPP TOPN HOLDP HOLDN VBIAS RESP RESN" lines, levels in volts.
# Returns {index top hold vbias residue} for each: the sampled top and hold
# differences as inputs in LSB from the negative full scale, vbias in volts, and
# the residue's top-plate difference in LSB.
proc measure::read_held {file lsb} {
    numbers lsb [list $lsb]
    if {$lsb <= 0} {
        error "LSB of $lsb V is not positive"
    }
    set rows {}
    foreach fields [log_lines $file held 8] {
        lassign $fields index top_p top_n hold_p hold_n vbias residue_p residue_n
        set top [expr {($top_p - $top_n) / $lsb + 128.0}]
        set hold [expr {($hold_p - $hold_n) / $lsb + 128.0}]
        set residue [expr {($residue_p - $residue_n) / $lsb}]
        lappend rows [list [expr {int($index)}] $top $hold $vbias $residue]
    }
    return $rows
}

# Sampled values of one input after different predecessors, each named by a
# label. Returns the move of each against the value after the reference
# predecessor, the largest move between any two (max less min), and the label
# of the largest move against the reference.
proc measure::memory {labels values reference} {
    numbers "sampled values" $values
    if {[llength $labels] != [llength $values]} {
        error "[llength $labels] predecessors against [llength $values] values"
    }
    if {[llength $values] < 2} {
        error "a move needs two predecessors at least"
    }
    if {[llength [lsort -unique $labels]] != [llength $labels]} {
        error "a predecessor is named twice in '$labels'"
    }
    set at [lsearch -exact $labels $reference]
    if {$at < 0} {
        error "no value after the reference predecessor '$reference'"
    }
    set base [lindex $values $at]
    set moves {}
    set worst_label $reference
    set worst 0.0
    foreach label $labels value $values {
        set move [expr {$value - $base}]
        lappend moves $label $move
        if {abs($move) > abs($worst)} {
            set worst $move
            set worst_label $label
        }
    }
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [dict create moves $moves spread $spread worst $worst_label]
}

# Residues before the last fine decision of one held input, each with the path
# that led to it (coarse count and the fine bits before b0). Only residues of the
# reference's path are compared, because another path switches other groups.
# Returns the memory of those, as measure::memory does, and their count.
proc measure::residue_memory {labels residues paths reference} {
    if {[llength $paths] != [llength $labels]} {
        error "[llength $labels] predecessors against [llength $paths] paths"
    }
    set at [lsearch -exact $labels $reference]
    if {$at < 0} {
        error "no residue after the reference predecessor '$reference'"
    }
    set path [lindex $paths $at]
    set kept_labels {}
    set kept {}
    foreach label $labels residue $residues other $paths {
        if {$other eq $path} {
            lappend kept_labels $label
            lappend kept $residue
        }
    }
    set result [memory $kept_labels $kept $reference]
    dict set result count [llength $kept]
    return $result
}
