package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spectrum.tcl]
set cases [file join $root tests cases]

# TEST RECORDS
# A tone about mid-scale (128 codes), harmonics given as order and level in dBc.
proc tone {count bin dbfs {harmonics {}}} {
    set pi [expr {acos(-1)}]
    set amplitude [expr {128.0 * 10.0 ** ($dbfs / 20.0)}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set angle [expr {2.0 * $pi * $bin * $n / $count + 0.3}]
        set value [expr {128.0 + $amplitude * sin($angle)}]
        foreach {order dbc} $harmonics {
            set value [expr {$value + $amplitude * 10.0 ** ($dbc / 20.0) * sin($order * $angle + 0.7)}]
        }
        lappend values $value
    }
    return $values
}

# The ideal 8-bit converter: code k for inputs from k to k + 1 LSB.
proc quantise {values} {
    lmap value $values {expr {min(255, max(0, int(floor($value))))}}
}

# Seeded Gaussian noise, Box-Muller.
proc noisy {values sigma seed} {
    set pi [expr {acos(-1)}]
    expr {srand($seed)}
    lmap value $values {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        expr {$value + $sigma * $radius * cos(2.0 * $pi * rand())}
    }
}

proc field {result key} {
    format %.2f [dict get $result $key]
}

# The quantisation error taken sample by sample, without the DFT. Its
# variance against the tone's power is the SNDR of this very record.
proc time_domain_sndr {values codes} {
    set errors [lmap value $values code $codes {expr {$code - $value}}]
    set mean [expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}]
    set variance [expr {[tcl::mathop::+ {*}[lmap deviation $errors {expr {($deviation - $mean) ** 2}}]] / [llength $errors]}]
    set amplitude [expr {128.0 * 10.0 ** (-1.0 / 20.0)}]
    expr {10.0 * log10($amplitude * $amplitude / 2.0 / $variance)}
}

# IDEAL QUANTISER
# 10 log10(6 A^2) for A = 128 * 10^(-1/20) codes and an LSB^2/12 error
# reads 48.93 dB. The record's own error sits within 0.2 dB of it.
set ideal_values [tone 4096 2039 -1.0]
set ideal_codes [quantise $ideal_values]
set ideal [spectrum::analyse $ideal_codes 2039]

test ideal-sndr {an ideal 8-bit quantiser at -1 dBFS reads 48.93 dB within 0.3 dB} -body {
    expr {abs([dict get $ideal sndr_db] - 10.0 * log10(6.0 * (128.0 * 10.0 ** (-0.05)) ** 2)) < 0.3}
} -result 1

test ideal-sndr-exact {the SNDR matches the record's quantisation error within 0.02 dB} -body {
    expr {abs([dict get $ideal sndr_db] - [time_domain_sndr $ideal_values $ideal_codes]) < 0.02}
} -result 1

test ideal-level {the tone reads -1 dBFS, ENOB (48.74 - 1.76) / 6.02} -body {
    list [field $ideal signal_dbfs] [field $ideal enob]
} -result {-1.00 7.80}

test ideal-half {half the amplitude reads 6 dB less signal and SNDR} -body {
    set half [spectrum::analyse [quantise [tone 4096 2039 -7.0206]] 2039]
    list [field $half signal_dbfs] [expr {abs([dict get $ideal sndr_db] - [dict get $half sndr_db] - 6.02) < 0.3}]
} -result {-7.02 1}

test ideal-short {a record of 1024 reads the same within 0.3 dB} -body {
    set short [spectrum::analyse [quantise [tone 1024 509 -1.0]] 509]
    expr {abs([dict get $short sndr_db] - [dict get $ideal sndr_db]) < 0.3}
} -result 1

# HARMONICS
test hd3-wrapped {a third harmonic at -40 dBc of bin 2039 lands in bin 2021} -body {
    set result [spectrum::analyse [tone 4096 2039 -1.0 {3 -40.0}] 2039]
    list [field $result sfdr_db] [field $result sndr_db] [dict get $result spur_bin]
} -result {40.00 40.00 2021}

test hd3-folded {a third harmonic of bin 1001 folds about Nyquist into bin 1093} -body {
    set result [spectrum::analyse [tone 4096 1001 -1.0 {3 -40.0}] 1001]
    list [field $result sfdr_db] [dict get $result spur_bin]
} -result {40.00 1093}

test hd3-larger {the worst of two harmonics sets the SFDR, third larger} -body {
    set result [spectrum::analyse [tone 4096 2039 -1.0 {2 -45.0 3 -40.0}] 2039]
    list [field $result sfdr_db] [field $result sndr_db] [dict get $result spur_bin]
} -result {40.00 38.81 2021}

test hd2-larger {the worst of two harmonics sets the SFDR, second larger} -body {
    set result [spectrum::analyse [tone 4096 2039 -1.0 {2 -40.0 3 -45.0}] 2039]
    list [field $result sfdr_db] [field $result sndr_db] [dict get $result spur_bin]
} -result {40.00 38.81 18}

# An alternating sequence of amplitude a has power a^2 in the Nyquist bin, twice
# that of a sine, so the SFDR is 10 log10(0.5 / 0.01^2) = 36.99 dB.
test nyquist-once {a spur at Nyquist is counted once} -body {
    set values {}
    set n 0
    foreach value [tone 4096 2039 -1.0] {
        lappend values [expr {$value + 0.01 * 128.0 * 10.0 ** (-0.05) * (-1) ** $n}]
        incr n
    }
    set result [spectrum::analyse $values 2039]
    list [field $result sfdr_db] [dict get $result spur_bin]
} -result {36.99 2048}

# NOISE
# One LSB rms of white noise on top of the quantiser's LSB^2/12 gives
# 10 log10(114.08^2 / 2 / (1 + 1/12)) = 37.78 dB.
test noise-sndr {white noise of one LSB rms reads 37.78 dB within 0.3 dB} -body {
    set result [spectrum::analyse [quantise [noisy [tone 4096 2039 -1.0] 1.0 11]] 2039]
    expr {abs([dict get $result sndr_db] - 37.78) < 0.3}
} -result 1

test noise-double {twice the noise power reads 3 dB less} -body {
    set one [spectrum::analyse [noisy [tone 4096 2039 -1.0] 1.0 11] 2039]
    set two [spectrum::analyse [noisy [tone 4096 2039 -1.0] [expr {sqrt(2.0)}] 11] 2039]
    format %.2f [expr {[dict get $one sndr_db] - [dict get $two sndr_db]}]
} -result 3.01

# BAD RECORDS
test bin-swapped {a tone analysed in the next odd bin fails} -body {
    spectrum::analyse $ideal_codes 2037
} -returnCodes error -match glob -result {*bin 2039 holds more power than bin 2037*}

test bin-mirrored {the mirrored bin N - M fails} -body {
    spectrum::analyse $ideal_codes 2057
} -returnCodes error -match glob -result {*'2057' is not between 1 and 2047*}

test bin-zero {bin 0 fails} -body {
    spectrum::analyse $ideal_codes 0
} -returnCodes error -match glob -result {*'0' is not between 1 and 2047*}

test bin-nyquist {bin N/2 fails} -body {
    spectrum::analyse $ideal_codes 2048
} -returnCodes error -match glob -result {*'2048' is not between 1 and 2047*}

test bin-garbled {a bin that is not an integer fails} -body {
    spectrum::analyse $ideal_codes 2039.0
} -returnCodes error -match glob -result {*'2039.0' is not between*}

test flat {constant codes have no tone} -body {
    spectrum::analyse [lrepeat 4096 128] 2039
} -returnCodes error -match glob -result {*flat record has no tone in bin 2039*}

test count-odd {96 samples fail} -body {
    spectrum::analyse [lrange $ideal_codes 0 95] 5
} -returnCodes error -match glob -result {*96 codes, where a power of two*}

test count-short {32 samples fail} -body {
    spectrum::analyse [lrange $ideal_codes 0 31] 5
} -returnCodes error -match glob -result {*32 codes, where a power of two of 64 or more*}

test count-empty {no samples fail} -body {
    spectrum::analyse {} 5
} -returnCodes error -match glob -result {*0 codes*}

test sample-garbled {a garbled sample fails} -body {
    spectrum::analyse [lreplace $ideal_codes 3 3 x] 2039
} -returnCodes error -match glob -result {*sample 3: 'x' is not a finite number*}

test sample-nan {a NaN sample fails} -body {
    spectrum::analyse [lreplace $ideal_codes 7 7 NaN] 2039
} -returnCodes error -match glob -result {*sample 7: 'NaN' is not a finite number*}

# CODE FILES
test read-good {codes written to a file read back and analyse alike} -body {
    set channel [file tempfile path spectrum.codes]
    puts $channel [join $ideal_codes \n]
    close $channel
    set codes [spectrum::read_codes $path]
    file delete $path
    list [expr {$codes eq $ideal_codes}] [expr {[spectrum::analyse $codes 2039] eq $ideal}]
} -result {1 1}

test read-missing {a missing file fails} -body {
    spectrum::read_codes [file join $cases no_such.codes]
} -returnCodes error -match glob -result {*no_such.codes: cannot read*}

test read-empty {an empty file fails} -body {
    spectrum::read_codes [file join $cases spectrum_empty.codes]
} -returnCodes error -match glob -result {*spectrum_empty.codes: empty file*}

test read-garbled {a garbled line fails, named} -body {
    spectrum::read_codes [file join $cases spectrum_garbled.codes]
} -returnCodes error -match glob -result {*spectrum_garbled.codes line 5: '12x' is not an integer code}

test read-real {a real value fails} -body {
    spectrum::read_codes [file join $cases spectrum_real.codes]
} -returnCodes error -match glob -result {*spectrum_real.codes line 3: '207.5' is not an integer code}

test read-blank {a blank line fails} -body {
    spectrum::read_codes [file join $cases spectrum_blank.codes]
} -returnCodes error -match glob -result {*spectrum_blank.codes line 4: blank line}

test read-high {code 256 fails} -body {
    spectrum::read_codes [file join $cases spectrum_high.codes]
} -returnCodes error -match glob -result {*spectrum_high.codes line 3: code 256 is outside 0 to 255}

test read-negative {code -1 fails} -body {
    spectrum::read_codes [file join $cases spectrum_negative.codes]
} -returnCodes error -match glob -result {*spectrum_negative.codes line 6: code -1 is outside 0 to 255}

test read-count {96 codes fail} -body {
    spectrum::read_codes [file join $cases spectrum_count.codes]
} -returnCodes error -match glob -result {*spectrum_count.codes: 96 codes, where a power of two of 64 or more is needed}

source [file join $root tests summary.tcl]
