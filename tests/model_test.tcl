package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build model_test]
file delete -force $work
file mkdir $work

set binary [file join $work model.vvp]
exec iverilog -g2012 -Wno-timescale -o $binary [file join $root model tb_model.sv] \
    [file join $root model mousa_model.sv] [file join $root rtl mousa_ctrl.sv] 2>@1

# Runs the model on held levels with a parameter file, or with none; returns the codes.
proc convert {name levels {params ""} {extra {}}} {
    global work binary
    set path [file join $work $name.levels]
    set handle [open $path w]
    puts $handle [join $levels "\n"]
    close $handle
    set codes [file join $work $name.codes]
    set arguments [list +levels=$path +codes=$codes {*}$extra]
    if {$params ne ""} {
        lappend arguments +params=$params
    }
    exec vvp -n $binary {*}$arguments 2>@1
    set handle [open $codes]
    set text [string trim [read $handle]]
    close $handle
    return [split $text "\n"]
}

# A parameter file from the ideal one with some lines replaced, added or left out.
proc params {name changes {drop {}}} {
    global work cases
    set handle [open [file join $cases model_ideal.params]]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set kept {}
    foreach line $lines {
        set key [lindex $line 0]
        if {$key in $drop} {
            continue
        }
        if {[dict exists $changes $key]} {
            set line "$key [dict get $changes $key]"
            dict unset changes $key
        }
        lappend kept $line
    }
    dict for {key value} $changes {
        lappend kept "$key $value"
    }
    set path [file join $work $name.params]
    set handle [open $path w]
    puts $handle [join $kept "\n"]
    close $handle
    return $path
}

set sweep {}
for {set code 0} {$code < 256} {incr code 5} {
    lappend sweep [expr {$code + 0.5}]
}
set floors [lmap level $sweep {expr {int(floor($level))}}]

# IDEAL CONVERSION
test ideal-fast {no parameter file: every code is the floor of its input} -body {
    expr {[convert ideal $sweep] eq $floors}
} -result 1

test ideal-listen {the same at 500 kS/s} -body {
    expr {[convert listen $sweep "" +listen] eq $floors}
} -result 1

test ideal-file {the ideal parameter file gives the same codes} -body {
    expr {[convert file $sweep [params same {}]] eq $floors}
} -result 1

# EQUATIONS
test gain-half {a held gain of 0.5 halves the distance from mid-scale, either side} -body {
    convert half {200.5 56.5} [params half {gain 0.5}]
} -result {164 92}

test offset-sign {a positive held offset of 3 LSB raises the code by 3} -body {
    convert offset {100.5} [params offset {offset 0.01875}]
} -result 103

test coarse-error {a coarse trip 12 LSB off is corrected by the overlap} -body {
    convert coarse {50.5 60.5} [params coarse {trip0 -0.4250}]
} -result {50 60}

test fine-offset {a fine offset of +2 LSB at every common mode lowers the code by 2} -body {
    convert fine {100.5} [params fine {fine_offset0 0.0125 fine_offset1 0.0125 fine_offset2 0.0125}]
} -result 98

test late-decision {a fine comparator slower than the half cycle keeps its old bits} -body {
    expr {[convert late $sweep [params late {fine_t1 20}]] ne $floors}
} -result 1

# BAD PARAMETER FILES
test missing-name {a file short of a name fails} -body {
    convert missing {100.5} [params missing {} {third}]
} -returnCodes error -match glob -result {*46 parameters*}

test unknown-name {an unknown name fails} -body {
    convert unknown {100.5} [params unknown {fourth 0}]
} -returnCodes error -match glob -result {*unknown parameter fourth*}

test twice {a name given twice fails} -body {
    set path [params twice {}]
    set handle [open $path a]
    puts $handle "gain 1"
    close $handle
    convert twice {100.5} $path
} -returnCodes error -match glob -result {*gain given twice*}

test garbled {a line without a number fails} -body {
    convert garbled {100.5} [params garbled {gain x}]
} -returnCodes error -match glob -result {*unreadable line*}

test no-file {a missing parameter file fails} -body {
    convert nofile {100.5} [file join $work no_such.params]
} -returnCodes error -match glob -result {*cannot read*}

source [file join $root tests summary.tcl]
