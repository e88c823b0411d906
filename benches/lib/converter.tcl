namespace eval converter {
    variable lsb 0.00625
    variable nominal_trips {48 80 112 144 176 208}
    variable cpu 0.0
    variable flash_cpu 0.0
    variable model_cpu 0.0
    variable model_spice 0.0
    variable tone {}
    variable converter_time 0.0
    variable retries 0
    variable stall {[Tt]imestep too small}
    # probes that one job adds to its converter decks
    variable extra_saves ""
    variable extra_reads ""
    variable common_mode 0.4
}

proc converter::env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

proc converter::setup {root listen {solver {}} {wake 0}} {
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
    # Clock edges rise at T/2 + kT from start and reset lets go at 1.25T. The controller
    # leaves power-down at the second edge that sees pd low, idles through one cycle 9 and
    # samples at the sixth. A wake run goes into power-down through reset, stops the
    # clock until 1.2 us, and lets pd fall just before the clock restarts.
    variable period [expr {$listen ? 200e-9 : 25e-9}]
    variable start [expr {$wake ? 1.2e-6 : 0.0}]
    variable first_sample [expr {$wake ? $start + 5.5 * $period : 6.5 * $period}]

    # conversions with valid low after reset or pd, as in the controller
    variable blanking [expr {$listen ? 1 : 2}]

    # SOLVER
    # Largest time step of the converter runs, and a reltol that overrides the
    # configuration's. Both kinds of run idle through most of a 200 ns cycle in listen
    # mode. There 10 ns steps gave the flash the same decisions at half the cost, and
    # 5 ns gave the whole converter the same codes as 1 ns for a quarter less, where
    # 10 ns stalled it.
    variable step [expr {$listen ? 5e-9 : 1e-9}]
    variable flash_step [expr {$listen ? 1e-8 : 1e-9}]
    variable reltol ""
    dict for {name value} $solver {
        set $name $value
    }
    if {[dict exists $solver step]} {
        set flash_step $step
    }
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

# The two sides of the input as PWL points. Level i holds from changes(i), with a
# 1 ns edge, and level 0 from the start. A deck with several inputs names each
# pair of sources and nodes with its own suffix.
proc converter::input_sources {levels changes {suffix ""} {common_mode 0.4}} {
    measure::numbers "common mode" [list $common_mode]
    set edge 1e-9
    set pwl_p {}
    set pwl_n {}
    foreach level $levels start $changes {
        set half [expr {[differential $level] / 2.0}]
        if {[llength $pwl_p]} {
            lappend pwl_p [format %.4e $start] [lindex $pwl_p end]
            lappend pwl_n [format %.4e $start] [lindex $pwl_n end]
            set start [expr {$start + $edge}]
        } else {
            set start 0.0
        }
        lappend pwl_p [format %.4e $start] [format %.6f [expr {$common_mode + $half}]]
        lappend pwl_n [format %.4e $start] [format %.6f [expr {$common_mode - $half}]]
    }
    return "Vinp$suffix vinp_src$suffix 0 PWL($pwl_p)\nVinn$suffix vinn_src$suffix 0 PWL($pwl_n)\n"
}

# The includes of every deck and the text of its testbench files. The pin cells of
# pins_tb.sp come first in every deck, so that the flash draws the same mismatch
# sample in a flash run as in a converter run of the same seed.
proc converter::deck_head {title bench} {
    variable header
    variable netlist
    variable project
    variable vdd
    variable vrefp
    set text "$title\n"
    append text ".include $header\n"
    append text ".include $netlist\n"
    append text ".include [file join $project circuits mousa_core.sp]\n"
    foreach file [list pins_tb.sp $bench] {
        set handle [open [file join $project benches lib $file]]
        append text [string map [list {$ROOT} $project] [read $handle]] "\n"
        close $handle
    }
    variable reltol
    if {$reltol ne ""} {
        append text ".option reltol=$reltol\n"
    }
    append text "\n* STIMULUS\n"
    append text ".param vdd=$vdd vrefp=$vrefp\n"
    return $text
}

# FLASH DECK
# The trip search runs on the flash alone, one decision every five cycles. Each keeps
# the converter's timing about its sampling instant: 2.5 cycles of tracking, cclk from
# half a cycle to one cycle after it, the word read at 1.25 cycles. The next level is
# applied at 1.5 cycles, a cycle before the next tracking starts.
proc converter::flash_deck {name levels} {
    variable period
    variable mode
    variable flash_step
    variable common_mode
    set spacing [expr {5 * $period}]
    set first [expr {3 * $period}]
    set changes {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        lappend changes [expr {$first + ($index - 1) * $spacing + 1.5 * $period}]
    }
    set last [expr {$first + ([llength $levels] - 1) * $spacing}]
    set stop [expr {$last + 1.5 * $period}]

    set text [deck_head "MOUSA flash run $name" flash_tb.sp]
    # controller outputs, ideal with the d_cosim bridges' 100 ps edges
    append text "Vsample sample 0 PULSE(0 {vdd} [format %.4e [expr {$first - 2.5 * $period}]] 0.1n 0.1n [format %.4e [expr {2.5 * $period - 0.1e-9}]] [format %.4e $spacing])\n"
    append text "Vcclk cclk 0 PULSE(0 {vdd} [format %.4e [expr {$first + 0.5 * $period}]] 0.1n 0.1n [format %.4e [expr {0.5 * $period - 0.1e-9}]] [format %.4e $spacing])\n"
    append text "Vpd_core pd_core 0 0\n"
    append text "Vlisten_core listen_core 0 [expr {$mode ? {{vdd}} : 0}]\n"
    append text [input_sources $levels $changes "" $common_mode]
    append text ".save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)\n"
    append text ".save v(xflash.holdp) v(xflash.holdn) v(xflash.t15) v(xflash.t65)\n"
    append text ".tran 1n [format %.4e $stop] 0 [format %.4e $flash_step]\n"
    append text ".control\nrun\n"
    for {set index 0} {$index < [llength $levels]} {incr index} {
        set sampled [expr {$first + $index * $spacing}]
        set fields {}
        foreach bit {0 1 2 3 4 5} {
            append text "meas tran vc$bit find v(c$bit) at=[format %.4e [expr {$sampled + 1.25 * $period}]]\n"
            lappend fields "\$&vc$bit"
        }
        # hold against tap common mode 1 ns into the decision
        set decide_at [format %.4e [expr {$sampled + 0.5 * $period + 1e-9}]]
        append text "meas tran holdp find v(xflash.holdp) at=$decide_at\n"
        append text "meas tran holdn find v(xflash.holdn) at=$decide_at\n"
        append text "meas tran tap15 find v(xflash.t15) at=$decide_at\n"
        append text "meas tran tap65 find v(xflash.t65) at=$decide_at\n"
        append text "let cm_err = (holdp + holdn - tap15 - tap65) / 2\n"
        lappend fields "\$&cm_err"
        append text "echo \"coarse $index [lindex $levels $index] [join $fields { }]\"\n"
    }
    append text ".endc\n.end\n"
    return [write_deck $name $text]
}

# CONVERTER DECK
# levels holds one input a conversion, from conversion 0. Each level is applied from
# r3 of the conversion before, well ahead of tracking, and held past its sampling instant.
proc converter::deck {name levels reads} {
    variable period
    variable start
    variable mode
    variable vdd
    variable vrefp
    variable step
    variable common_mode

    set changes {}
    for {set conversion 0} {$conversion < [llength $levels]} {incr conversion} {
        lappend changes [expr {[sample_time $conversion] - 9 * $period}]
    }
    set last [expr {[llength $levels] - 1}]
    set stop [expr {[sample_time $last] + 8 * $period}]
    set high [expr {$period / 2.0 - 0.5e-9}]
    variable converter_time
    set converter_time [expr {$converter_time + $stop}]

    set text [deck_head "MOUSA conversion run $name" mousa_tb.sp]
    set first_edge [format %.4e [expr {$period / 2.0 - 0.25e-9}]]
    if {$start > 0} {
        # Four edges take the controller through reset into power-down before the clock
        # stops, because d_cosim sees no falling edge of a reset that is low from the start.
        # The second source restarts the clock.
        append text "Vclk clk_src clk_mid PULSE(0 {vdd} $first_edge 0.5n 0.5n [format %.4e $high] [format %.4e $period] 4)\n"
        append text "Vclk2 clk_mid 0 PULSE(0 {vdd} [format %.4e [expr {$start + $first_edge}]] 0.5n 0.5n [format %.4e $high] [format %.4e $period])\n"
        append text "Vpd pd_src 0 PWL(0 {vdd} [format %.4e $start] {vdd} [format %.4e [expr {$start + 0.5e-9}]] 0)\n"
    } else {
        append text "Vclk clk_src 0 PULSE(0 {vdd} $first_edge 0.5n 0.5n [format %.4e $high] [format %.4e $period])\n"
        append text "Vpd pd_src 0 0\n"
    }
    append text "Vrst rst_src 0 PWL(0 0 [format %.4e [expr {1.25 * $period}]] 0 [format %.4e [expr {1.25 * $period + 0.5e-9}]] {vdd})\n"
    append text "Vlisten listen_src 0 [expr {$mode ? {{vdd}} : 0}]\n"
    variable tone
    if {[llength $tone]} {
        lassign $tone amplitude frequency
        append text "Vinp vinp_src 0 SIN(0.4 [format %.6f [expr {$amplitude / 2.0}]] [format %.6e $frequency])\n"
        append text "Vinn vinn_src 0 SIN(0.4 [format %.6f [expr {-$amplitude / 2.0}]] [format %.6e $frequency])\n"
    } else {
        append text [input_sources $levels $changes "" $common_mode]
    }
    append text ".save v(sample) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(valid) i(Vdd) i(Vrp)\n"
    append text ".save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)\n"
    append text ".save v(xcore.topp) v(xcore.topn)\n"
    variable extra_saves
    append text $extra_saves
    append text ".tran 1n [format %.4e $stop] 0 [format %.4e $step]\n"
    append text ".control\nrun\n"

    # sampling instant of the first conversion read, against the planned one
    set planned [sample_time [lindex $reads 0]]
    append text "meas tran sample_fall when v(sample)=[expr {$vdd / 2.0}] fall=last from=[format %.4e [expr {$planned - 2 * $period}]] to=[format %.4e [expr {$planned + 2 * $period}]]\n"
    append text "echo \"sample_fall $&sample_fall [format %.4e $planned]\"\n"

    foreach conversion $reads {
        set sampled [sample_time $conversion]
        set coarse_at [format %.4e [expr {$sampled + 1.25 * $period}]]
        set output_at [format %.4e [expr {$sampled + 7.5 * $period}]]
        set fields {}
        foreach bit {0 1 2 3 4 5} {
            append text "meas tran vc$bit find v(c$bit) at=$coarse_at\n"
            lappend fields "\$&vc$bit"
        }
        foreach bit {7 6 5 4 3 2 1 0} {
            append text "meas tran vd$bit find v(dout$bit) at=$output_at\n"
            lappend fields "\$&vd$bit"
        }
        append text "meas tran vvalid find v(valid) at=$output_at\n"
        lappend fields "\$&vvalid"
        append text "echo \"conv $conversion [lindex $levels $conversion] [join $fields { }]\"\n"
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
    variable extra_reads
    append text $extra_reads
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
# Runs a deck and returns the text of its log.
#
# Gear with the default chgtol of 1e-14 C can stall on a comparator edge at the
# fast corner. A tolerance a hundred times tighter gets through, at 2.5 times
# the cost, so it is used for such a run alone. A listen-mode flash run at fast
# stalled on vrefp with both tolerances at its 10 ns largest step and got through
# at 5 ns with the same decisions, so a second stall halves the largest step.
proc converter::run_deck {name deck} {
    variable dir
    variable stall
    set log [file join $dir $name.log]
    set text [run_ngspice $deck $log]
    if {[regexp $stall $text]} {
        variable retries
        incr retries
        set handle [open $deck]
        set plain [read $handle]
        close $handle
        if {[catch {tightened $plain} tight]} {
            error "$name: $tight in $deck"
        }
        set deck [write_deck $name.tight $tight]
        set log [file join $dir $name.tight.log]
        set text [run_ngspice $deck $log]
        if {[regexp $stall $text]} {
            incr retries
            if {[catch {shortened $tight} short]} {
                error "$name: $short in $deck"
            }
            set deck [write_deck $name.short $short]
            set log [file join $dir $name.short.log]
            set text [run_ngspice $deck $log]
        }
    }
    set line [failure $text]
    if {$line ne ""} {
        error "$name: '$line' (see $log)"
    }
    return [list $text $log]
}

# The deck with the tighter charge tolerance under its title line, which every deck has.
proc converter::tightened {text} {
    set tight [regsub {\n} $text "\n.option chgtol=1e-16\n"]
    if {$tight eq $text} {
        error "no place for the tighter tolerance"
    }
    return $tight
}

# The deck with the largest time step of its .tran card halved.
proc converter::shortened {text} {
    set pattern {(?n)^(\.tran[ \t]+\S+[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)[ \t]*$}
    if {[regexp -all $pattern $text] != 1} {
        error "no single .tran card with a largest step"
    }
    regexp $pattern $text -> head step
    if {![regexp {^([-+0-9.eE]+)([pnu]?)$} $step -> number unit]} {
        error "largest step '$step' is not a number"
    }
    measure::numbers "largest step" [list $number]
    set scale [dict get {{} 1 p 1e-12 n 1e-9 u 1e-6} $unit]
    set half [format %.4e [expr {$number * $scale / 2.0}]]
    return [regsub $pattern $text "\\1$half"]
}

# The first line of a log that voids its run, or nothing. A failed gmin or source
# step is no failure where a later stepping or ngspice's transient operating point
# found the operating point. A latch that this leaves undecided shows as a level
# between the rails, which fails the reading of the run.
proc converter::failure {text} {
    variable stall
    foreach pattern [list {[Ee]rror} $stall] {
        if {[regexp -line "^.*$pattern.*\$" $text line]} {
            return $line
        }
    }
    set found [regexp -line {^Note: (.*stepping completed|Transient op finished successfully)} $text]
    foreach line [regexp -all -inline -line {^.*failed.*$} $text] {
        if {![regexp {stepping failed} $line] || !$found} {
            return $line
        }
    }
    return ""
}

# Coarse words of a flash run, {index input word cm} for each level.
proc converter::flash {name levels} {
    variable vdd
    variable cpu
    variable flash_cpu
    set before $cpu
    lassign [run_deck $name [flash_deck $name $levels]] text log
    set flash_cpu [expr {$flash_cpu + $cpu - $before}]
    set rows [measure::read_coarse $log $vdd]
    if {[llength $rows] != [llength $levels]} {
        error "$name: [llength $rows] coarse words read where [llength $levels] were planned"
    }
    return $rows
}

proc converter::simulate {name levels reads} {
    variable vdd
    variable period
    lassign [run_deck $name [deck $name $levels $reads]] text log
    if {![regexp -line {^sample_fall (\S+) (\S+)$} $text -> seen planned]} {
        error "$name: no sampling instant in $log"
    }
    measure::numbers "sampling instant" [list $seen $planned]
    if {abs($seen - $planned) > 0.2 * $period} {
        error "$name: the controller sampled at $seen s, not at $planned s"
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
    return [dict create rows $rows power_uw [expr {$power * 1e6}] top_max_v [expr {max($top_p, $top_n)}] log $log]
}

# The text of the log of one ngspice run. A run that stops on a time step is
# returned for a retry; any other failure ends the bench.
proc converter::run_ngspice {deck log} {
    variable cpu
    variable stall
    set before [child_cpu]
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    set cpu [expr {$cpu + [child_cpu] - $before}]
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

# CPU seconds of the children that this process has waited for, from
# /proc/self/stat (cutime and cstime, in ticks of 1/100 s).
proc converter::child_cpu {} {
    if {[catch {open /proc/self/stat} handle]} {
        error "no /proc/self/stat to take the CPU time from"
    }
    set text [read $handle]
    close $handle
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]]]
    set ticks [lrange $fields 13 14]
    measure::numbers "child CPU ticks" $ticks
    return [expr {([lindex $ticks 0] + [lindex $ticks 1]) / 100.0}]
}

proc converter::cpu_seconds {} {
    variable cpu
    return $cpu
}

# CPU of the flash runs, and of the whole-converter runs for each conversion's
# worth of simulated time (ten cycles), leaving out the model's block runs.
proc converter::cpu_split {} {
    variable cpu
    variable flash_cpu
    variable model_spice
    variable converter_time
    variable period
    set conversions [expr {$converter_time / (10 * $period)}]
    if {$conversions <= 0} {
        error "no whole-converter run to share the CPU time among"
    }
    return [list $flash_cpu [expr {($cpu - $flash_cpu - $model_spice) / $conversions}]]
}

# TRIP SEARCH
# Bisections side by side on the flash alone, one decision for each threshold a run.
# The coarse word of each decision moves that threshold's bounds. The window is the
# ±16 LSB that the fine loop corrects, and six steps leave each trip within ±0.25 LSB.
proc converter::find_trips {name thresholds {steps 6} {span 16.0}} {
    variable nominal_trips
    variable hold_cm
    set bounds {}
    foreach index $thresholds {
        set nominal [lindex $nominal_trips $index]
        lappend bounds [list [expr {$nominal - $span}] [expr {$nominal + $span}]]
    }
    for {set step 0} {$step < $steps} {incr step} {
        set levels {}
        foreach pair $bounds {
            lappend levels [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}]
        }
        set rows [flash $name$step $levels]
        set hold_cm {}
        set next {}
        foreach pair $bounds row $rows index $thresholds {
            lappend hold_cm [lindex $row 3]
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
    set result [simulate $name $levels $reads]
    foreach row [dict get $result rows] {
        if {![lindex $row 4]} {
            error "$name: conversion [lindex $row 0] came out with valid low"
        }
    }
    return $result
}
