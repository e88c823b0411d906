package require math::fourier

namespace eval spectrum {
    # peak of a full-scale 8-bit sine, in codes
    variable full_scale 128.0
}

# RECORD CHECKS
# Arithmetic on NaN raises its own error in Tcl, so it is caught here.
proc spectrum::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} small] && $small}
}

proc spectrum::check_count {what count} {
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "$what: $count codes, where a power of two of 64 or more is needed"
    }
}

# One code a line, integers 0 to 255, no blank lines.
proc spectrum::read_codes {path} {
    if {[catch {open $path} channel]} {
        error "$path: cannot read the code record ($channel)"
    }
    set codes {}
    set line 0
    try {
        while {[gets $channel text] >= 0} {
            incr line
            set text [string trim $text]
            if {$text eq ""} {
                error "$path line $line: blank line"
            }
            if {![regexp {^-?[0-9]+$} $text]} {
                error "$path line $line: '$text' is not an integer code"
            }
            scan $text %lld code
            if {$code < 0 || $code > 255} {
                error "$path line $line: code $code is outside 0 to 255"
            }
            lappend codes $code
        }
    } finally {
        close $channel
    }
    if {$line == 0} {
        error "$path: empty file, no codes"
    }
    check_count $path [llength $codes]
    return $codes
}

# ONE-SIDED POWER
# Power of bins 0 to N/2 in codes squared, DC set to 0.
proc spectrum::powers {codes} {
    set count [llength $codes]
    set half [expr {$count / 2}]
    set transform [math::fourier::dft $codes]
    set power {0.0}
    for {set k 1} {$k <= $half} {incr k} {
        lassign [lindex $transform $k] real imaginary
        set image [expr {$k == $half ? 1.0 : 2.0}]
        lappend power [expr {$image * ($real * $real + $imaginary * $imaginary) / double($count * $count)}]
    }
    return $power
}

# SPECTRUM OF A COHERENT TONE
# The record holds a whole number of periods, so no window. Codes may be
# real values. Powers are one-sided, P(k) = 2 |X(k)|^2 / N^2 for 0 < k < N/2,
# and the Nyquist bin has no image, so P(N/2) = |X(N/2)|^2 / N^2.
proc spectrum::analyse {codes bin} {
    variable full_scale
    set index 0
    foreach code $codes {
        if {![finite $code]} {
            error "sample $index: '$code' is not a finite number"
        }
        incr index
    }
    set count [llength $codes]
    check_count record $count
    set half [expr {$count / 2}]
    if {![string is integer -strict $bin] || $bin < 1 || $bin >= $half} {
        error "tone bin '$bin' is not between 1 and [expr {$half - 1}]"
    }
    if {[tcl::mathfunc::max {*}$codes] == [tcl::mathfunc::min {*}$codes]} {
        error "a flat record has no tone in bin $bin"
    }

    set power [powers $codes]

    # signal, noise and largest spur
    set signal [lindex $power $bin]
    set noise 0.0
    set spur 0.0
    set spur_bin 0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k == $bin} {
            continue
        }
        set share [lindex $power $k]
        set noise [expr {$noise + $share}]
        if {$share > $spur} {
            set spur $share
            set spur_bin $k
        }
    }
    if {$spur >= $signal} {
        error "bin $spur_bin holds more power than bin $bin, so the tone is not in bin $bin"
    }
    if {$noise <= 0.0} {
        error "nothing beside the tone in bin $bin"
    }

    set sndr [expr {10.0 * log10($signal / $noise)}]
    return [dict create \
        sndr_db $sndr \
        sfdr_db [expr {10.0 * log10($signal / $spur)}] \
        enob [expr {($sndr - 1.76) / 6.02}] \
        signal_dbfs [expr {10.0 * log10($signal / ($full_scale * $full_scale / 2.0))}] \
        spur_bin $spur_bin]
}
