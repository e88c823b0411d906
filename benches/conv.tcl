set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib converter.tcl]
source [file join $root benches lib blocks.tcl]
source [file join $root benches lib spectrum.tcl]

proc usage {} {
    puts stderr "usage: tclsh benches/conv.tcl \[-reltol R\] \[-step S\] typ | corner \[LISTEN\] | cm \[VOLTS\] | cm_moved \[VOLTS\] | wake | memory | sine  (LISTEN 0 or 1, else \$SIGNOFF_LISTEN; VOLTS else \$SIGNOFF_VCM)"
    exit 2
}

# SOLVER OVERRIDES
# for convergence checks: -reltol for every run, -step for the flash and converter runs alike
set solver {}
while {[string match -* [lindex $argv 0]]} {
    set option [lindex $argv 0]
    set value [lindex $argv 1]
    if {$option ni {-reltol -step} || ![string is double -strict $value] || $value <= 0} {
        usage
    }
    dict set solver [string range $option 1 end] $value
    set argv [lrange $argv 2 end]
}

set job [lindex $argv 0]
set wake 0
switch -- $job {
    typ {
        if {[llength $argv] != 1} {
            usage
        }
        set listen 0
        set thresholds {0 1 2 3 4 5}
    }
    corner {
        if {[llength $argv] == 2} {
            set listen [lindex $argv 1]
        } elseif {[llength $argv] == 1 && [info exists env(SIGNOFF_LISTEN)]} {
            set listen $env(SIGNOFF_LISTEN)
        } else {
            usage
        }
        # signoff passes a value given with --at as a real (1.0)
        if {![string is double -strict $listen] || ($listen != 0 && $listen != 1)} {
            usage
        }
        set listen [expr {int($listen)}]
        set thresholds {0 2 3 5}
    }
    cm -
    cm_moved {
        if {[llength $argv] == 2} {
            set common_mode [lindex $argv 1]
        } elseif {[llength $argv] == 1 && [info exists env(SIGNOFF_VCM)]} {
            set common_mode $env(SIGNOFF_VCM)
        } else {
            usage
        }
        if {![string is double -strict $common_mode] || $common_mode < 0.2 || $common_mode > 0.6} {
            usage
        }
        set listen 0
    }
    wake {
        if {[llength $argv] != 1} {
            usage
        }
        set listen 0
        set wake 1
    }
    sine - memory {
        if {[llength $argv] != 1} {
            usage
        }
        set listen 0
    }
    default {
        usage
    }
}

# Four inputs right after the blanking that follows pd, then the same four again
# once vbias has settled, so each code is held against its settled twin.
proc wake_run {} {
    set inputs {20.5 100.5 150.5 230.5}
    set result [converter::convert wake [concat $inputs $inputs]]
    set codes {}
    foreach row [dict get $result rows] {
        lappend codes [lindex $row 3]
    }
    set differences {}
    foreach input $inputs first [lrange $codes 0 3] settled [lrange $codes 4 end] {
        puts [format "wake input %.1f: code %d, settled %d" $input $first $settled]
        lappend differences [expr {$first - $settled}]
    }
    puts [format "wake_error_lsb = %d" [measure::worst_abs $differences]]
    puts [format "power_uw = %.3f" [dict get $result power_uw]]
}

# MEMORY
# Each target is converted right after the blanking (vbias still settling), then after
# both ends, mid-scale, the next code up and itself. The sampled value is read on the
# top plates and the flash holds 0.3 cycles after the sampling instant, ahead of cclk
# and of the first switching, vbias just before the first fine decision, and the
# residue on the top plates just before the last one. The next level arrives at r3, so
# the residue also holds what leaks from it onto the top plates during the conversion.
# The residue's move bounds a code edge's move but for the comparator's own share,
# which fine_memory measures.
proc memory_sequence {target} {
    set levels [list $target]
    set labels {blank}
    foreach label {low high mid near} level [list 0.5 255.5 128.0 [expr {$target + 1.0}]] {
        lappend levels $level $target
        lappend labels $label
    }
    lappend levels $target
    lappend labels self
    return [list $levels $labels]
}

proc memory_probes {first count} {
    set period $converter::period
    set text ""
    for {set conversion $first} {$conversion < $first + $count} {incr conversion} {
        set sampled [converter::sample_time $conversion]
        set held_at [format %.4e [expr {$sampled + 0.3 * $period}]]
        set bias_at [format %.4e [expr {$sampled + 1.4 * $period}]]
        set fields {}
        foreach {name node} {tp xcore.topp tn xcore.topn hp xcore.xflash.holdp hn xcore.xflash.holdn} {
            append text "meas tran $name find v($node) at=$held_at\n"
            lappend fields "\$&$name"
        }
        append text "meas tran vb find v(xcore.vbias) at=$bias_at\n"
        lappend fields "\$&vb"
        set last_at [format %.4e [expr {$sampled + 6.5 * $period - 1e-9}]]
        foreach {name node} {rp xcore.topp rn xcore.topn} {
            append text "meas tran $name find v($node) at=$last_at\n"
            lappend fields "\$&$name"
        }
        append text "echo \"held $conversion [join $fields { }]\"\n"
    }
    return $text
}

proc memory_run {} {
    set targets {100.0 176.0}
    set converter::extra_saves ".save v(xcore.xflash.holdp) v(xcore.xflash.holdn) v(xcore.vbias)\n"
    set spreads [dict create sampled {} residue {} hold {}]
    set code_moves {}
    set worst_moves [dict create]
    set power {}
    set index 0
    foreach target $targets {
        lassign [memory_sequence $target] levels labels
        set converter::extra_reads [memory_probes $converter::blanking [llength $levels]]
        set result [converter::convert memory$index $levels]
        lappend power [dict get $result power_uw]
        set held [measure::read_held [dict get $result log] $converter::lsb]
        if {[llength $held] != [llength $levels]} {
            error "memory$index: [llength $held] held values read where [llength $levels] were planned"
        }

        # the target's conversions, in the order of the labels
        set tops {}
        set holds {}
        set codes {}
        set paths {}
        set biases {}
        set residues {}
        foreach row [dict get $result rows] values $held level $levels {
            if {[lindex $row 0] != [lindex $values 0]} {
                error "memory$index: conversion [lindex $row 0] read against held values of [lindex $values 0]"
            }
            if {$level == $target} {
                set code [lindex $row 3]
                lappend codes $code
                lappend paths "[measure::coarse_count [lindex $row 2]]/[expr {$code >> 1}]"
                lappend tops [lindex $values 1]
                lappend holds [lindex $values 2]
                lappend biases [lindex $values 3]
                lappend residues [lindex $values 4]
            }
        }
        set top [measure::memory $labels $tops self]
        set hold [measure::memory $labels $holds self]
        set residue [measure::residue_memory $labels $residues $paths self]
        foreach label $labels value $tops hold_value $holds code $codes vbias $biases last $residues {
            set move [dict get $top moves $label]
            if {[dict exists $residue moves $label]} {
                set residue_move [format %+.4f [dict get $residue moves $label]]
            } else {
                set residue_move "on another path"
            }
            puts [format "memory target %.1f after %s: top %.4f LSB, move %+.4f, hold %.4f LSB, move %+.4f, last residue %+.4f LSB, move %s, code %d, vbias %.5f V" \
                $target $label $value $move $hold_value [dict get $hold moves $label] $last $residue_move $code $vbias]
            foreach {kind change} [list sampled $move residue [string map {"on another path" 0} $residue_move]] {
                if {![dict exists $worst_moves $kind $label] || abs($change) > abs([dict get $worst_moves $kind $label])} {
                    dict set worst_moves $kind $label $change
                }
            }
        }
        puts [format "# target %.1f: largest sampled move %.4f LSB after %s, largest residue move %.4f LSB after %s over %d conversions of one path" \
            $target [dict get $top spread] [dict get $top worst] [dict get $residue spread] [dict get $residue worst] [dict get $residue count]]
        dict lappend spreads sampled [dict get $top spread]
        dict lappend spreads residue [dict get $residue spread]
        dict lappend spreads hold [dict get $hold spread]
        lappend code_moves [expr {[tcl::mathfunc::max {*}$codes] - [tcl::mathfunc::min {*}$codes]}]
        puts [format "vbias_blank_mv_%d = %.3f" $index [expr {1e3 * ([lindex $biases 0] - [lindex $biases end])}]]
        incr index
    }
    set converter::extra_saves ""
    set converter::extra_reads ""

    # FIGURES
    set sampled [measure::worst_abs [dict get $spreads sampled]]
    set residue [measure::worst_abs [dict get $spreads residue]]
    puts [format "memory_lsb = %.4f" [expr {max($sampled, $residue)}]]
    puts [format "sampled_memory_lsb = %.4f" $sampled]
    puts [format "residue_memory_lsb = %.4f" $residue]
    puts [format "hold_memory_lsb = %.4f" [measure::worst_abs [dict get $spreads hold]]]
    puts [format "code_move = %d" [measure::worst_abs $code_moves]]
    dict for {kind moves} $worst_moves {
        dict for {label move} $moves {
            if {$label ne "self"} {
                puts [format "%s_%s_lsb = %.4f" $kind $label $move]
            }
        }
    }
    puts [format "power_uw = %.3f" [measure::worst_abs $power]]
}

proc conversion_run {job thresholds} {
    # TRIP SEARCH
    set trips [converter::find_trips trip $thresholds]

    # CONVERSIONS
    if {$job eq "typ"} {
        set inputs [measure::typ_inputs $trips]
    } else {
        set inputs [measure::corner_inputs $trips]
    }
    set result [converter::convert main $inputs]
    set codes {}
    set coarse {}
    foreach row [dict get $result rows] {
        lappend codes [lindex $row 3]
        lappend coarse [measure::coarse_count [lindex $row 2]]
    }
    set errors [measure::endpoint_errors $inputs $codes]

    # MODEL
    # The model's blocks characterised at this corner, sample and rate; at typical it also
    # converts the same inputs, noiseless, for the code-by-code comparison.
    set start [converter::child_cpu]
    set spice [converter::cpu_seconds]
    lassign [blocks::characterise model] params report
    set model_trips {}
    foreach index $thresholds {
        lappend model_trips [lindex [dict get $report trips] $index]
    }
    set model_codes {}
    if {$job eq "typ"} {
        dict set params coarse_noise 0.0
        dict set params fine_noise 0.0
        set levels [file join $converter::dir inputs.txt]
        set handle [open $levels w]
        puts $handle [join $inputs "\n"]
        close $handle
        set model_codes [blocks::run_model typ $params [list +levels=$levels]]
        if {[llength $model_codes] != [llength $codes]} {
            error "the model gave [llength $model_codes] codes for [llength $codes] inputs"
        }
    }
    set converter::model_cpu [expr {[converter::child_cpu] - $start}]
    set converter::model_spice [expr {[converter::cpu_seconds] - $spice}]

    set table [open [file join $converter::dir conversions.txt] w]
    puts $table [format "%9s %6s %5s %6s %6s" input_lsb coarse code error model]
    foreach input $inputs k $coarse code $codes error $errors model $model_codes {
        puts $table [format "%9.3f %6d %5d %6d %6s" $input $k $code $error $model]
    }
    close $table

    # FIGURES
    puts [format "error_lsb = %d" [measure::worst_abs $errors]]
    if {$job eq "corner"} {
        puts [format "reversals = %d" [measure::reversals $inputs $codes]]
    }
    puts [format "power_uw = %.3f" [dict get $result power_uw]]
    puts [format "gain = %.4f" [measure::endpoint_gain $inputs $codes]]
    puts [format "top_max_v = %.4f" [dict get $result top_max_v]]
    foreach trip $trips index $thresholds cm $converter::hold_cm {
        set nominal [lindex $converter::nominal_trips $index]
        puts [format "trip%d_err_lsb = %.3f" $index [expr {$trip - $nominal}]]
        puts [format "hold_cm%d_mv = %.3f" $index [expr {1e3 * $cm}]]
    }
    set index 0
    foreach k $coarse {
        puts [format "coarse%02d = %d" $index $k]
        incr index
    }
    puts [format "unsplit_pairs = %d" [measure::unsplit_pairs $trips $inputs $coarse]]

    # MODEL FIGURES
    if {$job eq "typ"} {
        set differences {}
        foreach code $codes model $model_codes {
            lappend differences [expr {$model - $code}]
        }
        puts [format "model_diff_lsb = %d" [measure::worst_abs $differences]]
    }
    set trip_differences {}
    foreach trip $trips model $model_trips index $thresholds {
        puts [format "model_trip%d_lsb = %.3f" $index $model]
        puts [format "trip%d_lsb = %.3f" $index $trip]
        lappend trip_differences [expr {$model - $trip}]
    }
    puts [format "model_trip_err_lsb = %.3f" [measure::worst_abs $trip_differences]]
    puts [format "model_trips_extrapolated = %d" [dict get $report outside]]
    puts "# comparator noise from .noise, an estimate: ngspice has no periodic noise analysis"
    puts [format "fine_noise_mv = %.4f" [dict get $report fine_noise_mv]]
    puts [format "coarse_noise_mv = %.4f" [dict get $report coarse_noise_mv]]
}

# INPUT COMMON MODE
# The trips found at 0.4 V place conv_typ's sixteen inputs, which then convert at the
# run's common mode, so a code goes wrong where a moved threshold left its overlap.
# cm_moved places them about the trips found at the run's common mode instead, next
# to the ends of the fine window. The search at the run's common mode has twice the
# window, because the outer trips move by twice the common-mode error.
proc common_mode_run {common_mode placement} {
    set thresholds {0 1 2 3 4 5}
    set reference [converter::find_trips trip $thresholds]
    set converter::common_mode $common_mode
    set trips [converter::find_trips trip_cm $thresholds 7 32.0]
    set moves [measure::trip_moves $reference $trips]

    # CONVERSIONS
    # two runs of eight, because long converter runs stall more often
    if {$placement eq "moved"} {
        set inputs [measure::typ_inputs $trips]
    } else {
        set inputs [measure::typ_inputs $reference]
    }
    set rows {}
    foreach name {main0 main1} part [list [lrange $inputs 0 7] [lrange $inputs 8 end]] {
        set result [converter::convert $name $part]
        lappend rows {*}[dict get $result rows]
    }
    set codes {}
    set coarse {}
    foreach row $rows {
        lappend codes [lindex $row 3]
        lappend coarse [measure::coarse_count [lindex $row 2]]
    }
    set errors [measure::endpoint_errors $inputs $codes]
    set margins [measure::overlap_margins $trips $inputs $codes]

    set table [open [file join $converter::dir conversions.txt] w]
    puts $table [format "%9s %6s %5s %6s" input_lsb coarse code error]
    foreach input $inputs k $coarse code $codes error $errors {
        puts $table [format "%9.3f %6d %5d %6d" $input $k $code $error]
    }
    close $table

    # FIGURES
    puts [format "error_lsb = %d" [measure::worst_abs $errors]]
    puts [format "reversals = %d" [measure::reversals $inputs $codes]]
    puts [format "gain = %.4f" [measure::endpoint_gain $inputs $codes]]
    foreach index $thresholds from $reference trip $trips move $moves cm $converter::hold_cm margin $margins {
        puts [format "trip%d_ref_lsb = %.3f" $index $from]
        puts [format "trip%d_lsb = %.3f" $index $trip]
        puts [format "trip%d_move_lsb = %.3f" $index $move]
        puts [format "trip%d_margin_lsb = %.3f" $index $margin]
        puts [format "hold_cm%d_mv = %.3f" $index [expr {1e3 * $cm}]]
    }
    lassign [measure::largest_move $moves] worst move
    puts [format "trip_move_lsb = %.3f" $move]
    puts [format "trip_move_index = %d" [lindex $thresholds $worst]]
    puts [format "margin_lsb = %.3f" [tcl::mathfunc::min {*}$margins]]
    if {$placement eq "moved"} {
        puts [format "unsplit_pairs = %d" [measure::unsplit_pairs $trips $inputs $coarse]]
    }
    set index 0
    foreach k $coarse {
        puts [format "coarse%02d = %d" $index $k]
        incr index
    }
}

# NEAR-NYQUIST TONE
# 64 codes of a tone in bin 31 (1.9375 MHz) at -1 dBFS on the transistors, the same tone
# on the model with this run's block parameters, and each transistor code against the
# ideal code of the input at its sampling instant.
proc sine_run {} {
    set samples 64
    set bin 31
    set amplitude [expr {0.8 * pow(10.0, -1.0 / 20.0)}]
    set frequency [expr {$bin / ($samples * 10.0 * $converter::period)}]
    set converter::tone [list $amplitude $frequency]
    set levels {}
    for {set index 0} {$index < $samples} {incr index} {
        lappend levels 128.0
    }
    set result [converter::convert sine $levels]
    set codes {}
    set errors {}
    set index 0
    foreach row [dict get $result rows] {
        set code [lindex $row 3]
        lappend codes $code
        set time [converter::sample_time [expr {$converter::blanking + $index}]]
        set input [expr {$amplitude * sin(2.0 * acos(-1) * $frequency * $time)}]
        set ideal [expr {min(255, max(0, int(floor($input / $converter::lsb + 128.0))))}]
        lappend errors [expr {$code - $ideal}]
        incr index
    }
    set transistors [spectrum::analyse $codes $bin]

    lassign [blocks::characterise model] params report
    set model_codes [blocks::run_model sine $params [list +samples=$samples +bin=$bin +amplitude=$amplitude]]
    set model [spectrum::analyse $model_codes $bin]

    set table [open [file join $converter::dir sine.txt] w]
    puts $table [format "%6s %5s %5s %5s" sample code error model]
    set index 0
    set differences {}
    foreach code $codes error $errors model_code $model_codes {
        puts $table [format "%6d %5d %5d %5d" $index $code $error $model_code]
        lappend differences [expr {$model_code - $code}]
        incr index
    }
    close $table
    set sndr [dict get $transistors sndr_db]
    set model_sndr [dict get $model sndr_db]
    puts [format "sndr_db = %.3f" $sndr]
    puts [format "sfdr_db = %.3f" [dict get $transistors sfdr_db]]
    puts [format "model_sndr_db = %.3f" $model_sndr]
    puts [format "model_sfdr_db = %.3f" [dict get $model sfdr_db]]
    puts [format "sndr_difference_db = %.3f" [expr {$model_sndr - $sndr}]]
    puts [format "ideal_error_lsb = %d" [measure::worst_abs $errors]]
    puts [format "model_diff_lsb = %d" [measure::worst_abs $differences]]
    puts [format "power_uw = %.3f" [dict get $result power_uw]]
}

if {[catch {
    converter::setup $root $listen $solver $wake
    if {$job eq "sine"} {
        sine_run
    } elseif {$job eq "cm"} {
        common_mode_run $common_mode reference
    } elseif {$job eq "cm_moved"} {
        common_mode_run $common_mode moved
    } elseif {$wake} {
        wake_run
    } elseif {$job eq "memory"} {
        memory_run
    } else {
        conversion_run $job $thresholds
    }
    puts [format "cpu_s = %.1f" [converter::child_cpu]]
    lassign [converter::cpu_split] flash conversion
    puts [format "flash_cpu_s = %.1f" $flash]
    puts [format "model_cpu_s = %.1f" $converter::model_cpu]
    puts [format "conversion_cpu_s = %.1f" $conversion]
    puts [format "tight_runs = %d" $converter::retries]
} message]} {
    puts stderr "conv: $message"
    exit 1
}
