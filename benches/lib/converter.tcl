namespace eval converter {
    variable lsb 0.00625
    variable nominal_trips {48 80 112 144 176 208}
    variable cpu 0.0
    variable retries 0
    variable stall {[Tt]imestep too small}
}

proc converter::env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

proc converter::setup {root listen} {
    variable dir [env_value SIGNOFF_DIR]
    variable header [env_value SIGNOFF_HEADER]
    variable netlist [env_value SIGNOFF_NETLIST]
    variable vdd [env_value SIGNOFF_VDD]
    variable vrefp [env_value SIGNOFF_VREFP]
    variable project $root
    variable mode $listen
    variable cosim [file join $root build cosim mousa_ctrl_cosim.so]
    foreach file [list $header $netlist $cosim] {
        if {![file readable $file]} {
            error "missing $file"
        }
    }

    # TIMING
    # Clock edges rise at T/2 + kT and reset lets go at 1.25T. The controller leaves
    # power-down at the second edge, idles through one cycle 9 and samples at the sixth.
    variable period [expr {$listen ? 200e-9 : 25e-9}]
    variable first_sample [expr {6.5 * $period}]

    # valid stays low for 2 us after reset
    variable blanking [expr {$listen ? 1 : 8}]
}

proc converter::sample_time {conversion} {
    variable period
    variable first_sample
    return [expr {$first_sample + 10 * $conversion * $period}]
}

# Differential input in volts for an input in LSB from the negative full scale.
proc converter::differential {input} {
    variable lsb
    return [expr {($input - 128.0) * $lsb}]
}

# DECK
# levels holds one input a conversion, from conversion 0. Each level is applied from
# r3 of the conversion before, well ahead of tracking, and held past its sampling instant.
proc converter::deck {name levels reads full} {
    variable dir
    variable header
    variable netlist
    variable project
    variable period
    variable mode
    variable vdd
    variable vrefp

    set edge 1e-9
    set pwl_p {}
    set pwl_n {}
    for {set conversion 0} {$conversion < [llength $levels]} {incr conversion} {
        set level [lindex $levels $conversion]
        set half [expr {[differential $level] / 2.0}]
        set start [expr {[sample_time $conversion] - 9 * $period}]
        if {$conversion == 0} {
            set start 0.0
        } else {
            lappend pwl_p [format %.4e $start] [lindex $pwl_p end]
            lappend pwl_n [format %.4e $start] [lindex $pwl_n end]
            set start [expr {$start + $edge}]
        }
        lappend pwl_p [format %.4e $start] [format %.6f [expr {0.4 + $half}]]
        lappend pwl_n [format %.4e $start] [format %.6f [expr {0.4 - $half}]]
    }
    # a search run ends once its last coarse word is read
    set last [expr {[llength $levels] - 1}]
    set stop [expr {[sample_time $last] + ($full ? 8 : 1.5) * $period}]
    set high [expr {$period / 2.0 - 0.5e-9}]

    set text "MOUSA conversion run $name\n"
    append text ".include $header\n"
    append text ".include $netlist\n"
    append text ".include [file join $project circuits mousa_core.sp]\n"
    set handle [open [file join $project benches lib mousa_tb.sp]]
    append text [string map [list {$ROOT} $project] [read $handle]]
    close $handle
    append text "\n* STIMULUS\n"
    append text ".param vdd=$vdd vrefp=$vrefp\n"
    append text "Vclk clk_src 0 PULSE(0 {vdd} [format %.4e [expr {$period / 2.0 - 0.25e-9}]] 0.5n 0.5n [format %.4e $high] [format %.4e $period])\n"
    append text "Vrst rst_src 0 PWL(0 0 [format %.4e [expr {1.25 * $period}]] 0 [format %.4e [expr {1.25 * $period + 0.5e-9}]] {vdd})\n"
    append text "Vpd pd_src 0 0\n"
    append text "Vlisten listen_src 0 [expr {$mode ? {{vdd}} : 0}]\n"
    append text "Vinp vinp_src 0 PWL($pwl_p)\n"
    append text "Vinn vinn_src 0 PWL($pwl_n)\n"
    append text ".save v(sample) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(valid) i(Vdd) i(Vrp)\n"
    append text ".save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)\n"
    append text ".save v(xcore.topp) v(xcore.topn) v(xcore.holdp) v(xcore.holdn) v(xcore.t15) v(xcore.t65)\n"
    append text ".tran 1n [format %.4e $stop]\n"
    append text ".control\nrun\n"

    # sampling instant of the first conversion read, against the planned one
    set planned [sample_time [lindex $reads 0]]
    append text "meas tran sample_fall when v(sample)=[expr {$vdd / 2.0}] fall=last from=[format %.4e [expr {$planned - 2 * $period}]] to=[format %.4e [expr {$planned + 2 * $period}]]\n"
    append text "echo \"sample_fall $&sample_fall [format %.4e $planned]\"\n"

    foreach conversion $reads {
        set sampled [sample_time $conversion]
        set coarse_at [format %.4e [expr {$sampled + 1.25 * $period}]]
        set fields {}
        foreach bit {0 1 2 3 4 5} {
            append text "meas tran vc$bit find v(c$bit) at=$coarse_at\n"
            lappend fields "\$&vc$bit"
        }
        if {!$full} {
            # hold against tap common mode 1 ns into the decision
            set decide_at [format %.4e [expr {$sampled + 0.5 * $period + 1e-9}]]
            append text "meas tran holdp find v(xcore.holdp) at=$decide_at\n"
            append text "meas tran holdn find v(xcore.holdn) at=$decide_at\n"
            append text "meas tran tap15 find v(xcore.t15) at=$decide_at\n"
            append text "meas tran tap65 find v(xcore.t65) at=$decide_at\n"
            append text "let cm_err = (holdp + holdn - tap15 - tap65) / 2\n"
            lappend fields "\$&cm_err"
            append text "echo \"coarse $conversion [lindex $levels $conversion] [join $fields { }]\"\n"
            continue
        }
        set output_at [format %.4e [expr {$sampled + 7.5 * $period}]]
        foreach bit {7 6 5 4 3 2 1 0} {
            append text "meas tran vd$bit find v(dout$bit) at=$output_at\n"
            lappend fields "\$&vd$bit"
        }
        append text "meas tran vvalid find v(valid) at=$output_at\n"
        lappend fields "\$&vvalid"
        append text "echo \"conv $conversion [lindex $levels $conversion] [join $fields { }]\"\n"
    }

    if {!$full} {
        append text ".endc\n.end\n"
        return [write_deck $name $text]
    }

    # POWER
    # vdd and vrefp over the conversions read, whole cycles from r0
    set from [format %.4e [expr {[sample_time [lindex $reads 0]] - 2 * $period}]]
    set to [format %.4e [expr {[sample_time [lindex $reads end]] + 8 * $period}]]
    append text "meas tran idd avg i(Vdd) from=$from to=$to\n"
    append text "meas tran iref avg i(Vrp) from=$from to=$to\n"
    append text "let power = -(idd * $vdd + iref * $vrefp)\n"
    append text "echo \"power \$&power\"\n"
    append text "meas tran topp_max max v(xcore.topp) from=$from to=$to\n"
    append text "meas tran topn_max max v(xcore.topn) from=$from to=$to\n"
    append text "echo \"top_max \$&topp_max \$&topn_max\"\n"
    append text ".endc\n.end\n"
    return [write_deck $name $text]
}

proc converter::write_deck {name text} {
    variable dir
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# RUN
proc converter::simulate {name levels reads full} {
    variable dir
    variable vdd
    variable period
    set deck [deck $name $levels $reads $full]
    set log [file join $dir $name.log]
    set text [run_ngspice $deck $log]

    # Gear with the default chgtol of 1e-14 C can stall on a comparator edge at the
    # fast corner. A tolerance a hundred times tighter gets through, at 2.5 times
    # the cost, so it is used for such a run alone.
    variable stall
    if {[regexp $stall $text]} {
        variable retries
        incr retries
        set handle [open $deck]
        set plain [read $handle]
        close $handle
        set tight [string map [list "* STIMULUS\n" ".option chgtol=1e-16\n* STIMULUS\n"] $plain]
        if {$tight eq $plain} {
            error "$name: no place for the tighter tolerance in $deck"
        }
        set deck [write_deck $name.tight $tight]
        set log [file join $dir $name.tight.log]
        set text [run_ngspice $deck $log]
    }

    foreach pattern [list {[Ee]rror} $stall {failed}] {
        if {[regexp -line "^.*$pattern.*\$" $text line]} {
            error "$name: '$line' (see $log)"
        }
    }
    if {![regexp -line {^sample_fall (\S+) (\S+)$} $text -> seen planned]} {
        error "$name: no sampling instant in $log"
    }
    measure::numbers "sampling instant" [list $seen $planned]
    if {abs($seen - $planned) > 0.2 * $period} {
        error "$name: the controller sampled at $seen s, not at $planned s"
    }
    if {!$full} {
        set rows [measure::read_coarse $log $vdd]
        if {[llength $rows] != [llength $reads]} {
            error "$name: [llength $rows] coarse words read where [llength $reads] were planned"
        }
        return $rows
    }
    if {![regexp -line {^power (\S+)$} $text -> power]} {
        error "$name: no power in $log"
    }
    if {![regexp -line {^top_max (\S+) (\S+)$} $text -> top_p top_n]} {
        error "$name: no top-plate maximum in $log"
    }
    measure::numbers "power and top plates" [list $power $top_p $top_n]
    set rows [measure::read_conversions $log $vdd]
    if {[llength $rows] != [llength $reads]} {
        error "$name: [llength $rows] conversions read where [llength $reads] were planned"
    }
    return [dict create rows $rows power_uw [expr {$power * 1e6}] top_max_v [expr {max($top_p, $top_n)}]]
}

# The text of the log of one ngspice run. A run that stops on a time step is
# returned for a retry; any other failure ends the bench.
proc converter::run_ngspice {deck log} {
    variable cpu
    variable stall
    set start [clock milliseconds]
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    set cpu [expr {$cpu + ([clock milliseconds] - $start) / 1000.0}]
    if {![file readable $log]} {
        error "ngspice left no log for $deck: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$failed && ![regexp $stall $text]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    return $text
}

proc converter::cpu_seconds {} {
    variable cpu
    return $cpu
}

# TRIP SEARCH
# Bisections side by side, one conversion for each threshold a run, read from the
# first conversion after reset: the flash needs neither the bias nor valid. The
# coarse word of each conversion moves that threshold's bounds.
proc converter::find_trips {name thresholds {steps 5} {span 8.0}} {
    variable nominal_trips
    set bounds {}
    foreach index $thresholds {
        set nominal [lindex $nominal_trips $index]
        lappend bounds [list [expr {$nominal - $span}] [expr {$nominal + $span}]]
    }
    for {set step 0} {$step < $steps} {incr step} {
        set levels {}
        set reads {}
        foreach pair $bounds {
            lappend reads [llength $levels]
            lappend levels [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}]
        }
        set rows [simulate $name$step $levels $reads 0]
        variable hold_cm {}
        foreach row $rows {
            lappend hold_cm [lindex $row 3]
        }
        set next {}
        foreach pair $bounds row $rows index $thresholds {
            set above [measure::bit [lindex $row 2] $index]
            lappend next [measure::bisect {*}$pair $above]
        }
        set bounds $next
    }
    set trips {}
    foreach pair $bounds index $thresholds {
        lassign $pair low high
        set nominal [lindex $nominal_trips $index]
        if {$low <= $nominal - $span || $high >= $nominal + $span} {
            error "the trip of the $nominal LSB threshold lies outside its $span LSB search window"
        }
        lappend trips [expr {($low + $high) / 2.0}]
    }
    return $trips
}

# CONVERSIONS
# The inputs follow the blanking after reset and are read only with valid high.
proc converter::convert {name inputs} {
    variable blanking
    set levels {}
    for {set conversion 0} {$conversion < $blanking} {incr conversion} {
        lappend levels 128.0
    }
    set reads {}
    foreach input $inputs {
        lappend reads [llength $levels]
        lappend levels $input
    }
    set result [simulate $name $levels $reads 1]
    foreach row [dict get $result rows] {
        if {![lindex $row 4]} {
            error "$name: conversion [lindex $row 0] came out with valid low"
        }
    }
    return $result
}
