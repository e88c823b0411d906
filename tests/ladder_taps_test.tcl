package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set stubs [file join $root tests cases stubs]
set work [file join $root build tests]
file mkdir $work

# Runs ladder_taps at tt on a stub ladder, once a stub. Returns what signoff sim printed,
# then the deck's log, where every figure of the run is printed whole.
set runs [dict create]
proc stub_run {stub} {
    global root stubs work runs
    if {[dict exists $runs $stub]} {
        return [dict get $runs $stub]
    }
    set name stub_[file rootname $stub]
    set config [file join $work $name.toml]
    set handle [open $config w]
    puts $handle "include = \"signoff/mousa_ladder.limits.toml\""
    puts $handle "\[\[cell\]\]"
    puts $handle "name = \"ladder\""
    puts $handle "layout = \"\""
    puts $handle "schematic = \"[file join $stubs $stub]\""
    puts $handle "\[spice\]"
    puts $handle "options = \"method=gear reltol=1e-4 rshunt=1e12 xtrtol=7\""
    puts $handle "\[\[bench\]\]"
    puts $handle "name = \"ladder_taps\""
    puts $handle "deck = \"benches/ladder_taps.sp\""
    close $handle
    set here [pwd]
    cd $root
    set out [file join $work $name]
    file delete -force $out
    catch {exec signoff sim $config ladder_taps --corner tt --samples 0 --out $out 2>@1} output
    cd $here
    set log ""
    set path [file join $out spec ladder_taps tt run.log]
    if {[file exists $path]} {
        set handle [open $path]
        set log [read $handle]
        close $handle
    }
    dict set runs $stub [list $output $log]
    return [list $output $log]
}

# a figure of a run that signoff took, as the deck printed it
proc figure {run name} {
    lassign $run output log
    if {[string match "*gave no value*" $output]} {
        return none
    }
    if {![regexp -line "^$name = (\[-0-9.eE+\]+)\$" $log -> value]} {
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

# A tap of the stub settles through R into its 2 pF and the bench's load of that tap.
proc tau_ns {ohms} {
    return [expr {$ohms * 2.05e-12 * 1e9}]
}

# SPANS AND COMMON MODE
# the worst span is 3 mV (0.48 LSB) and the worst pair mean 1.5 mV, in one string or the other
test spans-fast-worse {the fast string's worse span and mean are taken} -body {
    set output [stub_run ladder_fast_worse.sp]
    list [near [figure $output span_err_lsb] 0.48 0.01] [near [figure $output cm_err_mv] 1.5 0.03] \
        [near [figure $output outer_err_fast_mv] 3.0 0.03] [near [figure $output inner_err_listen_mv] 2.0 0.03]
} -result {1 1 1 1}

test spans-listen-worse {the listen string's worse span and mean are taken} -body {
    set output [stub_run ladder_listen_worse.sp]
    list [near [figure $output span_err_lsb] 0.48 0.01] [near [figure $output cm_err_mv] 1.5 0.03] \
        [near [figure $output outer_err_listen_mv] 3.0 0.03] [near [figure $output inner_err_fast_mv] 2.0 0.03]
} -result {1 1 1 1}

# TIME CONSTANTS
test tau-listen-worse {the slower listen tap is taken} -body {
    near [figure [stub_run ladder_fast_worse.sp] tau_ns] [tau_ns 20e3] 2.0
} -result 1

test tau-fast-worse {the slower fast tap is taken} -body {
    near [figure [stub_run ladder_listen_worse.sp] tau_ns] [tau_ns 20e3] 2.0
} -result 1

test tau-each-tap {each tap reads its own time constant} -body {
    set output [stub_run ladder_fast_worse.sp]
    list [near [figure $output tau_fast_t45_ns] [tau_ns 15e3] 1.5] [near [figure $output tau_fast_t25_ns] [tau_ns 10e3] 1.0] \
        [near [figure $output tau_listen_t25_ns] [tau_ns 20e3] 2.0]
} -result {1 1 1}

# WAKE
# t55 starts 538 mV low and settles through 100 kOhm: 27.6 mV left at 612 ns
test wake-slow-tap {a slow tap is still far off at the first decision} -body {
    set output [stub_run ladder_slow_tap.sp]
    list [near [figure $output wake_mv] 27.6 1.5] [near [figure $output tau_ns] [tau_ns 100e3] 10.0]
} -result {1 1}

test wake-settled {taps that settle in 20 ns are settled at the first decision} -body {
    near [figure [stub_run ladder_fast_worse.sp] wake_mv] 0 0.01
} -result 1

# MISSING DECAY
test tau-open-tap {a tap that never decays leaves no time constant, and voids the run} -body {
    set run [stub_run ladder_open_tap.sp]
    list [regexp -line {^tau_ns = } [lindex $run 1]] [string match "*not measured*" [lindex $run 0]] [figure $run span_err_lsb]
} -result {0 1 none}

source [file join $root tests summary.tcl]
