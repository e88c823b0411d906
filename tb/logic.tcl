# Builds and runs the controller benches with Icarus and prints their counts.

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable iverilog {iverilog -g2012 -Wall -Wno-timescale}
}

# The single "name = N" line of a log, as an integer.
proc logic::count {text name} {
    set values [regexp -all -inline -line "^$name = (\\S*)\$" $text]
    set found [expr {[llength $values] / 2}]
    if {$found == 0} {
        error "no '$name = N' line"
    }
    if {$found > 1} {
        error "$found '$name = N' lines"
    }
    set value [lindex $values 1]
    if {![string is digit -strict $value]} {
        error "'$name = $value' is not a count"
    }
    return [scan $value %d]
}

# The $finish line shows that vvp ended the bench on its own.
proc logic::finished {text} {
    return [regexp -line {\$finish called at} $text]
}

proc logic::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CPU of the waited-for children, from /proc/self/stat (cutime and cstime in clock ticks).
proc logic::child_cpu {} {
    set stat [read_file /proc/self/stat]
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    return [expr {double($ticks) / [exec getconf CLK_TCK]}]
}

# BUILD AND RUN
proc logic::compile {work top sources} {
    variable iverilog
    set image [file join $work $top.vvp]
    set log [file join $work $top.compile.log]
    file delete $image
    if {[catch {exec {*}$iverilog -o $image {*}$sources >$log 2>@1}]} {
        error "$top does not compile:\n[string trim [read_file $log]]"
    }
    return $image
}

proc logic::simulate {work top image} {
    set log [file join $work $top.log]
    set failed [catch {exec vvp -n $image >$log 2>@1} message]
    set text [read_file $log]
    if {$failed} {
        set tail [join [lrange [split [string trim $text] \n] end-5 end] \n]
        error "$top stopped: $message\n$tail"
    }
    if {![finished $text]} {
        error "$top ended without \$finish, see $log"
    }
    return $text
}

proc logic::run {work} {
    variable root
    file mkdir $work
    set rtl [file join $root rtl mousa_ctrl.sv]
    set model [file join $root model mousa_model.sv]

    set image [compile $work tb_mousa_ctrl [list [file join $root tb tb_mousa_ctrl.sv] $model $rtl]]
    set bench [simulate $work tb_mousa_ctrl $image]
    set image [compile $work tb_mousa_ctrl_reset [list [file join $root tb tb_mousa_ctrl_reset.sv] $rtl]]
    set reset [simulate $work tb_mousa_ctrl_reset $image]

    foreach line [split $bench \n] {
        if {[string match "FAIL *" $line]} {
            puts $line
        }
    }
    foreach line [split $reset \n] {
        if {[regexp {unknown outputs|expected} $line]} {
            puts $line
        }
    }

    # The reset test's wrong reset values count as failed checks too.
    set figures [dict create]
    dict set figures codes_checked [count $bench codes_checked]
    dict set figures failures [expr {[count $bench failures] + [count $reset reset_value_errors]}]
    dict set figures unknown_outputs [count $reset unknown_outputs]
    return $figures
}

# A run that stops short exits 1 and prints no count. Counts above 0 still exit 0, so that
# signoff judges them, unless -strict is given.
proc logic::main {arguments} {
    variable root
    set strict 0
    foreach argument $arguments {
        switch -- $argument {
            -strict {set strict 1}
            default {
                puts stderr "logic: unknown option $argument (only -strict)"
                exit 1
            }
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build tb]
    }

    if {[catch {run $work} figures]} {
        puts stderr "logic: $figures"
        puts stderr "logic: no counts printed"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts [format "cpu_s = %.2f" [child_cpu]]
    if {$strict && ([dict get $figures failures] != 0 || [dict get $figures unknown_outputs] != 0)} {
        puts stderr "logic: the benches found failures"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic::main $argv
}
