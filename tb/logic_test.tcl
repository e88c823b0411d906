# Tests of the runner of the controller benches, on small benches written here.

source [file join [file dirname [info script]] logic.tcl]

set passed 0
set failed 0

proc expect {name ok} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}

# The error message of a script, or "" if it ran.
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ""
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# COUNTS
expect "count read" [expr {[logic::count "x\nfailures = 3\ncpu = 1\n" failures] == 3}]
expect "zero read" [expr {[logic::count "failures = 0" failures] == 0}]
expect "other name ignored" [expr {[logic::count "bench_failures = 5\nfailures = 2" failures] == 2}]
expect "missing line" [string match "no 'failures*" [error_of {logic::count "codes = 4\n" failures}]]
expect "two lines" [string match "2 'failures*" [error_of {logic::count "failures = 0\nfailures = 0\n" failures}]]
expect "garbled count" [string match "*not a count" [error_of {logic::count "failures = x1\n" failures}]]
expect "negative count" [string match "*not a count" [error_of {logic::count "failures = -1\n" failures}]]
expect "empty count" [string match "*not a count" [error_of {logic::count "failures = \n" failures}]]

# CPU OF THE CHILDREN
# The child spins until it has used 50 clock ticks of its own.
set before [logic::child_cpu]
exec tclsh << {
    set ticks [exec getconf CLK_TCK]
    while 1 {
        set channel [open /proc/self/stat]
        set stat [read $channel]
        close $channel
        set fields [split [string range $stat [string last ")" $stat]+2 end]]
        if {[lindex $fields 11] + [lindex $fields 12] >= $ticks / 2} break
    }
}
set spent [expr {[logic::child_cpu] - $before}]
expect "child cpu of 0.5 s read as $spent" [expr {$spent >= 0.45 && $spent < 0.8}]

# BENCHES
# A scratch root holds one controller, one model and two benches that print what they are given.
set scratch [file join [file normalize [file dirname [info script]]] .. build tb_test]
file delete -force $scratch
set work [file join $scratch work]
set logic::root $scratch

proc bench {body} {
    global scratch
    write [file join $scratch tb tb_mousa_ctrl.sv] "module tb_mousa_ctrl; initial begin $body end endmodule\n"
}

proc reset_test {body} {
    global scratch
    write [file join $scratch tb tb_mousa_ctrl_reset.sv] "module tb_mousa_ctrl_reset; initial begin $body end endmodule\n"
}

write [file join $scratch rtl mousa_ctrl.sv] "module mousa_ctrl; endmodule\n"
write [file join $scratch model mousa_model.sv] "module mousa_model; endmodule\n"
bench {$display("codes_checked = 7"); $display("failures = 2"); $finish;}
reset_test {$display("reset_value_errors = 1"); $display("unknown_outputs = 3"); $finish;}
set figures [logic::run $work]
expect "figures read" [expr {[dict get $figures codes_checked] == 7 && [dict get $figures unknown_outputs] == 3}]
expect "reset values counted as failures" [expr {[dict get $figures failures] == 3}]

bench {$display("codes_checked = 7"); $display("failures = 0"); $finish;}
reset_test {$display("reset_value_errors = 0"); $display("unknown_outputs = 0"); $finish;}
set figures [logic::run $work]
expect "clean benches" [expr {[dict get $figures failures] == 0 && [dict get $figures unknown_outputs] == 0}]

bench {$display("codes_checked = 7"); $display("failures = 0"); $fatal(1, "model stopped");}
expect "fatal stops the run" [string match "tb_mousa_ctrl stopped*" [error_of {logic::run $work}]]

bench {$display("codes_checked = 7"); $display("failures = 0");}
expect "no finish stops the run" [string match "*without \$finish*" [error_of {logic::run $work}]]

bench {$display("codes_checked = 7"); $finish;}
expect "missing failures line" [string match "no 'failures*" [error_of {logic::run $work}]]

bench {$display("codes_checked = 7"); $display("failures = 0"); $finish;}
reset_test {$display("reset_value_errors = 0"); $finish;}
expect "missing unknown_outputs line" [string match "no 'unknown_outputs*" [error_of {logic::run $work}]]

reset_test {$display("reset_value_errors = 0"); $display("unknown_outputs = 0"); $finish;}
write [file join $scratch rtl mousa_ctrl.sv] "module mousa_ctrl; wire\n"
expect "compile error stops the run" [string match "tb_mousa_ctrl does not compile*" [error_of {logic::run $work}]]

file delete [file join $scratch model mousa_model.sv]
write [file join $scratch rtl mousa_ctrl.sv] "module mousa_ctrl; endmodule\n"
expect "missing model stops the run" [string match "*does not compile*" [error_of {logic::run $work}]]

# COMMAND LINE
set status [catch {exec tclsh [file join [file dirname [info script]] logic.tcl] -fast 2>@1} message]
expect "unknown option" [expr {$status == 1 && [string match "*unknown option -fast*" $message]}]

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
